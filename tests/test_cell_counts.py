# Summed solver counts against separate solves, and a refused row that comes back as a nogood.

from pathlib import Path

import pytest

from grapl import cell, compact, joint, place, route, schematic
from grapl.build import BUDGETS
from grapl.row import Nets, elements_of, fixed_places, nets_of
from grapl.solve import solve

CELLS = Path(__file__).parent.parent / "cells"
KEYS = ("z3_calls", "z3_rlimit", "cpsat_conflicts", "cpsat_branches")


def ports_of(sch):
    return [port for port in sch.ports if port not in cell.RAILS.values() and port not in cell.WELLS]


def separate_solves(path):
    """Each model of a cell that routes at its first placement, solved on its own in the generator's order."""
    sch = schematic.read(path)
    placement, placed = place.place(sch, BUDGETS["place"], pairable=joint.pairable, confirm=True)
    info = Nets.of(place.columns(sch, joint.pairable), ports_of(sch))
    elements = elements_of(placement)
    nets = nets_of(sch.name, elements, info)
    route_model, decode = route.model(sch.name, nets, fixed_places(elements))
    routed = solve(route_model, BUDGETS["route"], confirm=True)
    chosen = decode(routed)
    routes = {net.name: cell.Routed(chosen[net.name], net) for net in nets}
    choices = cell.pin_choices(routes, fixed_places(elements))
    shapes = cell.element_shapes(elements, routes, choices)
    on_grid = cell.pin_grid(choices)
    width_model, decode = compact.model(sch.name, shapes, on_grid, packed=False)
    width = solve(width_model, BUDGETS["compact"], confirm=True)
    packed_model, _ = compact.model(sch.name, shapes, on_grid, fixed=decode.choices(width))
    packed = solve(packed_model, BUDGETS["compact"], confirm=True)
    return {"place": [placed], "route": [routed], "compact": [width, packed]}, placement


@pytest.fixture(scope="module")
def xor2():
    return cell.generate(CELLS / "gr_xor2_1.spice", BUDGETS), separate_solves(CELLS / "gr_xor2_1.spice")


@pytest.mark.parametrize("model", ["place", "route", "compact"])
def test_counts_are_those_of_separate_solves(xor2, model):
    layout, (found, _) = xor2
    assert layout.rounds == 1 and layout.nogoods == 0
    summed = layout.solves[model]
    assert {key: summed[key] for key in KEYS} == {key: sum(getattr(solved, key) for solved in found[model])
                                                  for key in KEYS}
    assert summed["solves"] == len(found[model]) and summed["infeasible"] == 0


# Without met1 over the rows or on the top channel track, the first rows of gr_xor2_1 cannot be
# routed; the generator must refuse each with a nogood and draw a later one. Without any met1,
# no row routes at all.

def without(kind):
    real = route.options

    def options(net, fixed=frozenset()):
        found = real(net, fixed)
        if kind == "rows":
            return [option for option in found if option.row is None and not (option.jumper and option.track == 2)]
        return [option for option in found if not option.jumper]
    return options


def test_a_refused_row_becomes_a_nogood(monkeypatch):
    first, _ = place.place(schematic.read(CELLS / "gr_xor2_1.spice"), BUDGETS["place"],
                           pairable=joint.pairable, confirm=True)
    monkeypatch.setattr(route, "options", without("rows"))
    layout = cell.generate(CELLS / "gr_xor2_1.spice", BUDGETS)
    assert layout.rounds >= 2 and layout.nogoods == layout.rounds - 1
    assert (layout.placement.order, layout.placement.p, layout.placement.n) != (first.order, first.p, first.n)
    assert layout.placement.cost >= first.cost
    assert layout.solves["place"]["solves"] == layout.rounds and layout.solves["place"]["infeasible"] == 0
    # each refused row's proof and at least its window's
    assert layout.solves["route"]["infeasible"] >= 2 * layout.nogoods and layout.solves["route"]["solves"] >= 1
    assert layout.solves["compact"]["solves"] == 2


def test_a_cell_no_row_routes_fails_on_the_last_unsat_placement(monkeypatch):
    monkeypatch.setattr(route, "options", without("met1"))
    with pytest.raises(joint.Unroutable, match=r"^gr_xor2_1: proved: no row in the first routing model routes: "
                                               r"gr_xor2_1: place: z3: unsat at the last bound \d+, with \d+ nogoods "
                                               r"\(z3 and cp-sat agree\); place \d+ solved and 1 infeasible, \d+ rlimit, "
                                               r"\d+ conflicts; route \d+ solved and \d+ infeasible"):
        cell.generate(CELLS / "gr_xor2_1.spice", BUDGETS)


# the row restricted as above routes at its fourth placement
@pytest.mark.parametrize("rounds, routes", [(1, False), (3, False), (4, True)])
def test_the_rounds_are_a_count(monkeypatch, rounds, routes):
    monkeypatch.setattr(route, "options", without("rows"))
    sch = schematic.read(CELLS / "gr_xor2_1.spice")
    counts = {}
    if not routes:
        with pytest.raises(joint.Undecided, match=f"^gr_xor2_1: undecided: {rounds} placement rounds spent "
                                                  f"with {rounds} nogoods; place {rounds} solved and 0 infeasible"):
            joint.place_and_route(sch, ports_of(sch), BUDGETS, counts, rounds)
    else:
        answer = joint.place_and_route(sch, ports_of(sch), BUDGETS, counts, rounds)
        assert len(answer.nogoods) == rounds - 1
