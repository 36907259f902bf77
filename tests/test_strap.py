# Poly straps of the second routing model, and crossing counts read back from a drawn layout.

import math
from pathlib import Path

import pytest

from grapl import cell, place, route2, settings
from grapl.build import BUDGETS
from grapl.model import Not
from grapl.place import Column, Finger
from grapl.row import Nets, Row, elements_of, nets_of
from grapl.settings import Settings
from grapl.shapes import nm
from grapl.solve import Budget, Infeasible, solve
from grapl.template import NDIFF_BOTTOM, PDIFF_TOP, diff_band

CASES = Path(__file__).parent / "cases" / "cells"
BUDGET = Budget(z3_rlimit=20_000_000, cpsat_conflicts=100_000)
# poly.2
POLY_SPACE = nm(0.21)


def finger(device, gate, left, right, width=0.42, length=0.15):
    return Finger(device, gate, left, right, 0, nm(width), nm(length))


def split(name, diffusion, n_gate="S", p_gate="T", n_width=0.42, p_width=0.42):
    left, right = diffusion
    return Column(name, finger(f"XP{name}", p_gate, left, right, p_width),
                  finger(f"XN{name}", n_gate, left, right, n_width, 0.25))


def row_of(order, feeds=False):
    p = [(column.p.left, column.p.right) if column.p else None for column in order]
    n = [(column.n.left, column.n.right) if column.n else None for column in order]
    return elements_of(Row(order, p, n), feeds)


# straps a row offers

def test_neighbouring_split_columns_on_one_net_each_get_both_straps():
    elements = row_of([split("C1", ("a", "m")), split("C2", ("m", "b"))])
    assert [element.kind for element in elements] == ["contact", "gate", "contact", "gate", "contact"]
    assert route2.poly_straps(elements) == [("S", 1, 3, nm(0.93)), ("T", 1, 3, nm(1.42))]


def test_a_second_n_gate_on_another_net_leaves_the_p_strap_alone():
    elements = row_of([split("C1", ("a", "m")), split("C2", ("m", "b"), n_gate="R")])
    assert route2.poly_straps(elements) == [("T", 1, 3, nm(1.42))]


def test_a_strap_crosses_a_break():
    elements = row_of([split("C1", ("a", "m")), split("C2", ("c", "d"))], feeds=True)
    assert [element.kind for element in elements[2:5]] == ["contact", "feed", "contact"]
    assert route2.poly_straps(elements) == [("S", 1, 5, nm(0.93)), ("T", 1, 5, nm(1.42))]


@pytest.mark.parametrize("wide_first", [True, False])
def test_a_wide_n_finger_refuses_the_n_strap(wide_first):
    # A split column's two contacts fit only with at most 0.85 um of finger width in all, so
    # the p fingers are 0.30 um. The wide column's n licon sits at 1.06 um, and a strap at the
    # narrow column's 0.93 um would stand 0.855 - 0.785 = 0.07 um from the wide diffusion.
    sides = [("a", "m"), ("m", "b")]
    names = ["W", "N"] if wide_first else ["N", "W"]
    order = [split(name, diffusion, n_width=0.55 if name == "W" else 0.42, p_width=0.30)
             for name, diffusion in zip(names, sides)]
    assert route2.poly_straps(row_of(order)) == [("T", 1, 3, nm(1.54))]

    # poly.4 (0.075 um) from the wide finger's diffusion, just past and just at the limit
    assert diff_band("n", nm(0.55))[1] == nm(0.785)
    assert not route2._strap_fits(order, nm(0.93), [])
    assert route2._strap_fits(order, nm(0.935), [])


# the routing model with a strap

def strap_row():
    # S gates both split columns and the inverter-like column C3, T only the split columns
    order = [split("C1", ("a", "m")), split("C2", ("m", "b")),
             Column("C3", finger("XP3", "S", "b", "VPWR"), finger("XN3", "S", "b", "VGND", length=0.25))]
    elements = row_of(order, feeds=True)
    return elements, nets_of("gr_t", elements, Nets.of(order, []))


def routed_strap_row(forced=(), refused=()):
    """The routes of strap_row with the named literals held true (forced) or false (refused)."""
    elements, nets = strap_row()
    straps = route2.poly_straps(elements)
    assert ("S", 1, 3, nm(0.93)) in straps
    model, decode = route2.model("gr_t", nets, len(elements), route2.rail_li1(elements), straps)
    for name in forced:
        model.clause([model.vars[name]])
    for name in refused:
        model.clause([Not(model.vars[name])])
    return decode(solve(model, BUDGET, confirm=True))


def test_a_forced_strap_takes_one_licon_away():
    # The model would also let both gates keep a licon (the listed miss below), but the
    # solvers' answer drops one.
    found = routed_strap_row(forced=["S.strap1.3"])["S"]
    assert found.straps == [(1, 3, nm(0.93))]
    assert len({1, 3} - set(found.licons)) == 1
    assert 5 in found.licons

    # S has only gate terminals, so its held terminals are its licons
    held = sorted(found.licons)
    assert found.levels
    assert set(found.levels) == set(range(held[0], held[-1]))


def test_no_strap_keeps_both_licons():
    found = routed_strap_row(refused=["S.strap1.3"])["S"]
    assert found.straps == []
    assert {1, 3, 5} <= set(found.licons)
    assert set(found.levels) == {1, 2, 3, 4}


def test_a_strap_beside_two_licons_is_refused():
    with pytest.raises(Infeasible):
        routed_strap_row(forced=["S.strap1.3", "S.e1.licon930", "S.e3.licon930"])


# the drawn strap

def forcing_straps(monkeypatch):
    """Patch route2.model so that every strap a row offers is held; returns the decoded routes
    of each row routed, the drawn one last."""
    original = route2.model
    decoded = []

    def model(cell_name, nets, count, fixed=(), straps=()):
        built, decode = original(cell_name, nets, count, fixed, straps)
        for net, first, second, _ in straps:
            built.clause([built.vars[f"{net}.strap{first}.{second}"]])

        def kept(solution):
            routes = decode(solution)
            decoded.append(routes)
            return routes

        return built, kept

    monkeypatch.setattr(route2, "model", model)
    return decoded


def gate_centres(drawing, order):
    """The x of each column's gate poly, in placement order."""
    found = {}
    for box in drawing.on("poly"):
        # only gates reach past the diffusion rows, by poly.8
        if box.y0 < NDIFF_BOTTOM or box.y1 > PDIFF_TOP:
            found.setdefault((box.x0 + box.x1) / 2, set()).add(box.net)
    expected = [{finger.gate for finger in (column.p, column.n) if finger} for column in order]
    assert [nets for _, nets in sorted(found.items())] == expected
    return sorted(found)


def spacing(first, second):
    dx = max(0, second.x0 - first.x1, first.x0 - second.x1)
    dy = max(0, second.y0 - first.y1, first.y0 - second.y1)
    return math.hypot(dx, dy)


def test_a_drawn_strap_joins_its_gates(monkeypatch):
    decoded = forcing_straps(monkeypatch)
    found = Settings("strap_tg2", "second", 14, True, BUDGETS, {}, "not measured: the test's budgets")
    layout = cell.generate(CASES / "strap_tg2.spice", BUDGETS, settings=found)
    drawing = layout.drawing
    routes = decoded[-1]

    elements = elements_of(layout.placement, feeds=True)
    gates = [index for index, element in enumerate(elements) if element.kind == "gate"]
    x_of = dict(zip(gates, gate_centres(drawing, layout.placement.order)))
    halves = {index: elements[index].column.finger("n").length / 2 for index in gates}

    straps = sorted((name, *strap) for name, found_route in routes.items() for strap in found_route.straps)
    assert [name for name, *_ in straps] == ["S", "T"]
    poly = drawing.on("poly")
    for name, first, second, y in straps:
        # one poly box of the net from gate centre to gate centre at the strap's height
        joining = [box for box in poly if box.net == name and box.x0 <= x_of[first] and box.x1 >= x_of[second]
                   and box.y0 <= y - route2.POLY_HALF and box.y1 >= y + route2.POLY_HALF]
        assert joining, name

        # no licon of the net over the gate that the strap serves
        licons = routes[name].licons
        served = {first, second} - set(licons)
        assert len(served) == 1
        assert licons[({first, second} - served).pop()] == y
        for index in (first, second):
            own = [box for box in drawing.on("licon") if box.net == name
                   and box.x0 < x_of[index] + halves[index] and box.x1 > x_of[index] - halves[index]]
            assert bool(own) == (index in licons), (name, index)

        # poly.2 from every poly box of another net
        for strap in joining:
            for box in poly:
                if box.net != name:
                    assert spacing(strap, box) >= POLY_SPACE, (name, box)


# crossing counts read from a drawn layout (R18)

@pytest.fixture(scope="module")
def dpl_xor2():
    found = settings.load("dpl_xor2", CASES / "settings.toml")
    return cell.generate(CASES / "dpl_xor2.spice", found.budgets, settings=found)


ROUTED_Y = (nm(0.3), nm(2.4))
RAIL_NETS = set(place.RAILS)


def nets_crossing(drawing, x, layers):
    """Nets of the boxes on these layers that cross x between 0.3 and 2.4 um, rails aside."""
    low, high = ROUTED_Y
    found = set()
    for layer in layers:
        for box in drawing.on(layer):
            if box.x0 < x < box.x1 and box.y0 < high and box.y1 > low:
                assert box.net is not None, box
                found.add(box.net)
    return found - RAIL_NETS


def test_nets_crossing_a_cut_are_drawn_across_it(dpl_xor2):
    placement = dpl_xor2.placement
    order = placement.order
    counts = place.cut_counts(order)

    # In the row drawn now, cut 1 (between the b_n/a_n split column and the xn inverter) is
    # the first with the most nets, four: A, a_n, b_n and xn. Its row breaks there.
    cut = counts.index(max(counts))
    assert counts[cut] >= 2
    left = set().union(*(column.nets() for column in order[:cut + 1]))
    right = set().union(*(column.nets() for column in order[cut + 1:]))
    expected = left & right & set(place.cut_nets(order))
    assert not expected & RAIL_NETS and len(expected) == counts[cut]

    centres = gate_centres(dpl_xor2.drawing, order)
    middle = (centres[cut] + centres[cut + 1]) / 2
    assert nets_crossing(dpl_xor2.drawing, middle, ["li1", "met1", "poly"]) == expected


def test_nets_passing_a_split_column_cross_it_on_met1(dpl_xor2):
    placement = dpl_xor2.placement
    order = placement.order
    position = next(index for index, column in enumerate(order) if column.split)
    through = set(place.passing(order, placement.p, placement.n)[position])
    assert through

    column = order[position]
    gates = {column.p.gate, column.n.gate}
    x = gate_centres(dpl_xor2.drawing, order)[position]
    on_met1 = nets_crossing(dpl_xor2.drawing, x, ["met1"])
    # The column's own gate nets cross its x on met1 as well: the via pads over their
    # licons' li1 and the runs that leave them. passing counts them at the column, not
    # through it, so they are taken out here.
    assert through <= on_met1
    assert on_met1 - gates == through
    # the split column's gate pads leave no li1 track to the nets passing it
    assert nets_crossing(dpl_xor2.drawing, x, ["li1"]) <= gates
