# Summed solver counts against separate solves, and the narrowest placement kept in either order.

from pathlib import Path

import pytest

from grapl import cell, compact, place, route, schematic
from grapl.build import BUDGETS
from grapl.solve import Infeasible, solve

CELLS = Path(__file__).parent.parent / "cells"
KEYS = ("z3_calls", "z3_rlimit", "cpsat_conflicts", "cpsat_branches")


def separate_solves(path):
    """Each model of the cell solved on its own, in the generator's order, with its counts listed."""
    sch = schematic.read(path)
    geometry = cell.row_widths(sch.name, sch)
    allowed = cell.gate_tracks(geometry.n_width, geometry.p_width)
    ports = [port for port in sch.ports if port not in cell.RAILS.values() and port not in cell.WELLS]
    by_name = {device.name: device for device in sch.devices}
    found = {"place": [], "route": [], "compact": []}
    proofs = []
    excluded = []
    for _ in range(cell.PLACEMENT_TRIES):
        placement, placed = place.place(sch, BUDGETS["place"], excluded)
        found["place"].append({key: getattr(placed, key) for key in KEYS})
        excluded.append([column.name for column in placement.order])
        elements = cell.elements_of(placement)
        nets = cell.nets_of(sch.name, elements, ports)
        route_model, decode_routes = route.model(sch.name, nets, allowed)
        try:
            routed = solve(route_model, BUDGETS["route"])
        except Infeasible as proof:
            proofs.append(dict(proof.counts))
            continue
        found["route"].append({key: getattr(routed, key) for key in KEYS})
        chosen = decode_routes(routed)
        routes = {net.name: cell.Routed(chosen[net.name], net) for net in nets}
        shapes = cell.element_shapes(elements, routes, geometry, cell.gate_lengths(elements, by_name))
        on_grid = [r.route.pin_columns for _, r in sorted(routes.items()) if r.route.pin_columns]
        compact_model, _ = compact.model(sch.name, shapes, on_grid)
        compacted = solve(compact_model, BUDGETS["compact"])
        found["compact"].append({key: getattr(compacted, key) for key in KEYS})
    return found, proofs


@pytest.fixture(scope="module")
def xor2():
    return cell.generate(CELLS / "gr_xor2_1.spice", BUDGETS), separate_solves(CELLS / "gr_xor2_1.spice")


def test_xor2_has_an_infeasible_routing(xor2):
    _, (_, proofs) = xor2
    assert proofs, "the case needs a placement whose routing is proved infeasible"
    for proof in proofs:
        assert proof["z3_calls"] > 1 and proof["z3_rlimit"] > 0


@pytest.mark.parametrize("model", ["place", "route", "compact"])
def test_counts_are_the_sum_of_separate_solves(xor2, model):
    layout, (found, proofs) = xor2
    expected = {key: sum(solved[key] for solved in found[model]) for key in KEYS}
    if model == "route":
        for proof in proofs:
            for key, value in proof.items():
                expected[key] += value
    summed = layout.solves[model]
    assert {key: summed[key] for key in KEYS} == expected
    assert summed["solves"] == len(found[model])
    assert summed["infeasible"] == (len(proofs) if model == "route" else 0)


# compacted widths forced apart, so that the narrowest comes first in one run and second in the other

WIDE = 20


@pytest.mark.parametrize("extra", [(3, 1, 4, 2), (1, 3, 4, 2)])
def test_narrowest_placement_is_kept(monkeypatch, extra):
    real_model = compact.model
    widths = []

    def model(*args, **kwargs):
        built, decode = real_model(*args, **kwargs)

        def forced(solution):
            xs, sites = decode(solution)
            assert sites < WIDE
            widths.append(WIDE + extra[len(widths)])
            return xs, widths[-1]
        return built, forced

    monkeypatch.setattr(cell.compact, "model", model)
    layout = cell.generate(CELLS / "gr_xor2_1.spice", BUDGETS)
    assert widths == [WIDE + value for value in extra]
    assert layout.width == (WIDE + 1) * cell.SITE
    assert layout.drawing.bbox("areaid_sc")[2] == layout.width
