# Routing proofs as placement nogoods: the window explain() gives is refused, and nothing less is.

from dataclasses import replace
from pathlib import Path

import pytest

from grapl import cell, joint, place, route, schematic
from grapl.build import BUDGETS
from grapl.row import Nets, outside_of

CELLS = Path(__file__).parent.parent / "cells"


@pytest.fixture()
def refused_row(monkeypatch):
    # without met1 over the rows or on the top channel track, the first row of gr_xor2_1 does not route
    real = route.options
    monkeypatch.setattr(route, "options", lambda net, fixed=frozenset(): [
        option for option in real(net, fixed) if option.row is None and not (option.jumper and option.track == 2)])
    sch = schematic.read(CELLS / "gr_xor2_1.spice")
    ports = [port for port in sch.ports if port not in cell.RAILS.values() and port not in cell.WELLS]
    placement, _ = place.place(sch, BUDGETS["place"], pairable=joint.pairable, confirm=True)
    info = Nets.of(place.columns(sch, joint.pairable), ports)
    return placement, info


def check(placement, info, start, end, outside=None):
    return joint.refused("gr_xor2_1", placement, start, end, info, BUDGETS["route"], {}, outside)


def test_the_whole_row_is_refused(refused_row):
    placement, info = refused_row
    assert check(placement, info, 0, len(placement.order) - 1)


def test_the_nogood_window_is_refused_and_no_smaller_one_is(refused_row):
    placement, info = refused_row
    counts = {}
    nogood = joint.explain("gr_xor2_1", placement, info, BUDGETS["route"], counts)
    names = [column.name for column in placement.order]
    start = names.index(nogood.window[0][0])
    end = start + len(nogood.window) - 1
    assert names[start:end + 1] == [name for name, _, _ in nogood.window]
    assert counts["route"]["infeasible"] >= 1

    outside = replace(outside_of(placement, start, end, info),
                      enters_left=set(nogood.enters_left), enters_right=set(nogood.enters_right))
    assert check(placement, info, start, end, outside)
    if end > start:
        assert not check(placement, info, start + 1, end)
        assert not check(placement, info, start, end - 1)
    for side in ("enters_left", "enters_right"):
        for net in sorted(getattr(outside, side)):
            fewer = replace(outside, **{side: getattr(outside, side) - {net}})
            assert not check(placement, info, start, end, fewer), (side, net)


def test_the_nogood_leaves_out_the_refused_row(refused_row):
    placement, info = refused_row
    nogood = joint.explain("gr_xor2_1", placement, info, BUDGETS["route"], {})
    sch = schematic.read(CELLS / "gr_xor2_1.spice")
    again, _ = place.place(sch, BUDGETS["place"], nogoods=[nogood], pairable=joint.pairable, confirm=True)
    assert (again.order, again.p, again.n) != (placement.order, placement.p, placement.n)
