# Compaction model: spacing between shape pairs, edges, grid and packing.

import math

import pytest

from grapl import compact
from grapl.compact import Shape, Spacing
from grapl.solve import Budget, solve
from grapl.template import SITE

BUDGET = Budget(z3_rlimit=5_000_000, cpsat_conflicts=10_000)
POLY = Spacing("poly.2", ("poly", None), ("poly", None), None)
LI = Spacing("li.3", ("li1", None), ("li1", None), "band")


def poly(y0=0, y1=1000, half=75):
    return Shape("poly", -half, y0, half, y1, "g", "gate")


def test_overlapping_in_y_takes_the_whole_spacing():
    assert compact.pair_distance(poly(), poly(), POLY) == 75 + 75 + 210


def test_corner_to_corner_takes_the_euclidean_distance():
    gap = 100
    needed = compact.pair_distance(poly(0, 1000), poly(1000 + gap, 2000), POLY)
    assert needed == 150 + math.ceil(math.sqrt(210 ** 2 - gap ** 2) / 5) * 5


def test_clear_in_y_needs_nothing():
    assert compact.pair_distance(poly(0, 1000), poly(1210, 2000), POLY) is None
    assert compact.pair_distance(poly(0, 1000), poly(1205, 2000), POLY) is not None


def test_same_net_on_one_trunk_is_compared_outside_the_band():
    band = (1185, 1355)
    stub_ = Shape("li1", -85, 255, 85, 1355, "a", "strap", band=band)
    pad = Shape("li1", -165, 1185, 165, 1355, "a", "pad", band=band)
    assert compact.pair_distance(stub_, pad, LI) is None
    other = Shape("li1", -165, 1185, 165, 1355, "b", "pad")
    assert compact.pair_distance(stub_, other, LI) == 85 + 165 + 170


def test_diffusion_of_one_run_is_exempt():
    rule = Spacing("difftap.3", ("diff", None), ("diff", None), "runs")
    a = Shape("diff", -145, 235, 145, 655, None, "diff", frozenset({"n1"}))
    b = Shape("diff", -145, 235, 145, 655, None, "diff", frozenset({"n1"}))
    c = Shape("diff", -145, 235, 145, 655, None, "diff", frozenset({"n2"}))
    assert compact.pair_distance(a, b, rule) is None
    assert compact.pair_distance(a, c, rule) == 145 + 145 + 270


@pytest.mark.parametrize("order", [0, 1])
def test_the_larger_of_two_rules_binds_in_either_order(order):
    licon = Shape("licon", -85, 335, 85, 505, "s", "diff")
    gate = Shape("poly", -75, 105, 75, 2000, "g", "gate")
    wide = Spacing("poly.2", ("licon", "diff"), ("poly", "gate"), None)
    narrow = Spacing("licon.11", ("licon", "diff"), ("poly", "gate"), None)
    spacings = [wide, narrow] if order == 0 else [narrow, wide]
    found = compact.constraints([[licon], [gate]], spacings)
    assert max(c.distance for c in found) == 85 + 75 + 210


def test_model_packs_left_and_rounds_up_to_sites():
    elements = [[poly()], [poly()]]
    model, decode = compact.model("test", elements)
    xs, sites = decode(solve(model, BUDGET))
    assert xs[0] == 75 + 105
    assert xs[1] - xs[0] == 360
    assert sites == math.ceil((xs[1] + 75 + 105) / SITE)


def test_pin_column_lands_on_the_li1_grid():
    elements = [[poly()], [Shape("li1", -85, 0, 85, 500, "p", "strap")]]
    model, decode = compact.model("test", elements, on_grid=[(1,)])
    xs, _ = decode(solve(model, BUDGET))
    assert (xs[1] - 230) % 460 == 0


def test_a_joined_rule_name_takes_the_sum_of_its_rules():
    rule = Spacing("licon.9+psdm.5a", ("licon", "poly"), ("diff", "pdiff"), None)
    licon = Shape("licon", -85, 1000, 85, 1170, "g", "poly")
    diff = Shape("diff", -75, 1000, 75, 1500, None, "pdiff")
    assert compact.pair_distance(licon, diff, rule) == 85 + 75 + 110 + 125


def test_a_wider_neighbour_in_the_run_keeps_poly4_from_a_gate_beyond_its_own_diffusion():
    rule = Spacing("poly.4", ("poly", "field"), ("diff", None), "step")
    field = Shape("poly", -75, 655, 75, 930, "g", "field", frozenset({"n1"}))
    narrower = Shape("diff", -145, 235, 145, 655, None, "ndiff", frozenset({"n1"}))
    wider = Shape("diff", -145, 235, 145, 785, None, "ndiff", frozenset({"n1"}))
    other_run = Shape("diff", -145, 235, 145, 655, None, "ndiff", frozenset({"n2"}))
    assert compact.pair_distance(field, narrower, rule) is None
    assert compact.pair_distance(field, wider, rule) == 75 + 145 + 75
    assert compact.pair_distance(field, other_run, rule) == 75 + 145 + 75


def test_variants_hold_their_constraints_only_when_chosen():
    # the second element's li1 is narrow (variant 1) or wide (variant 0); the narrow one packs closer
    wide = Shape("li1", -165, 0, 165, 170, "b", "pad", variant=("pad1", 0))
    narrow = Shape("li1", -85, 0, 85, 170, "b", "pad", variant=("pad1", 1))
    elements = [[Shape("li1", -85, 0, 85, 170, "a", "strap")], [wide, narrow]]
    found = compact.constraints(elements)
    assert {(c.distance, c.conditions) for c in found} == {(420, (("pad1", 0),)), (340, (("pad1", 1),))}
    model, decode = compact.model("test", elements)
    solution = solve(model, BUDGET)
    xs, _ = decode(solution)
    assert decode.variants(solution) == {"pad1": 1}
    assert xs[1] - xs[0] == 340


@pytest.mark.parametrize("offset, tolerance, expected", [(80, 80, 310), (85, 80, 610), (0, 0, 230), (5, 0, 690)])
def test_a_pin_lands_within_its_tolerance_of_the_grid(offset, tolerance, expected):
    # the pin column cannot stand left of 230 + offset, and may stand off a grid line by its tolerance
    elements = [[Shape("li1", -85, 0, 85, 500, "p", "strap")]]
    model, decode = compact.model("test", elements, on_grid=[[compact.Grid(0, tolerance)]])
    model.linear([(1, model.vars["x0"])], ">=", (230 + offset) // 5)
    xs, _ = decode(solve(model, BUDGET))
    assert xs[0] == expected


def test_a_pin_variant_is_taken_only_where_its_pin_is():
    shapes = [Shape("li1", -85, 0, 85, 500, "p", "pin", variant=("pin0", 0)),
              Shape("li1", -165, 0, 165, 500, "p", "pin", variant=("pin0", 1))]
    on_grid = [[compact.Grid(0, 0, ("pin0", 0)), compact.Grid(0, 80, ("pin0", 1))]]
    model, decode = compact.model("test", [shapes], on_grid=on_grid)
    solution = solve(model, BUDGET)
    chosen = [value for name, value in solution.values.items() if name.startswith("pin0.")]
    assert sum(chosen) == 1
    assert decode.variants(solution)["pin0"] == solution["pin0.1"]


def test_the_width_model_leaves_packing_to_a_second_model_with_its_choices_held():
    wide = Shape("li1", -165, 0, 165, 170, "b", "pad", variant=("pad1", 0))
    narrow = Shape("li1", -85, 0, 85, 170, "b", "pad", variant=("pad1", 1))
    elements = [[Shape("li1", -85, 0, 85, 170, "a", "strap")], [wide, narrow]]
    width_model, decode = compact.model("test", elements, packed=False)
    width = solve(width_model, BUDGET)
    assert width.cost == decode(width)[1] == 2
    held = dict(decode.choices(width), variant_pad1=0)
    packed_model, decode = compact.model("test", elements, fixed=held)
    xs, sites = decode(solve(packed_model, BUDGET))
    assert decode.variants(solve(packed_model, BUDGET)) == {"pad1": 0}
    assert xs[1] - xs[0] == 420 and sites == 2


# shapes of the second routing model, joined through any of their nets' trunk bands

def li1(net, y0, y1, band=None, joins=()):
    return Shape("li1", -85, y0, 85, y1, net, "strap", band=band, joins=frozenset(joins))


def test_a_shared_band_in_joins_compares_outside_it():
    trunk = (1105, 1275)
    left = li1("x", 765, 1275, joins=[trunk, (765, 935)])
    right = li1("x", 1105, 1615, joins=[trunk])
    # outside the trunk the two pieces are 0.17 um apart in y, so they need nothing in x
    assert compact.pair_distance(left, right, LI) is None
    # with no band in common they are two pieces of li1 that overlap in y
    assert compact.pair_distance(left, li1("x", 1105, 1615, joins=[(1445, 1615)]), LI) == 85 + 85 + 170


def test_two_shared_bands_take_the_one_that_asks_least():
    low, high = (765, 935), (1445, 1615)
    vertical = (765, 1615)
    # a pad on the low band beside a vertical piece from the low band to the high one: joined
    # through the low band nothing stands out of it, through the high band all of it does
    through_low = compact.pair_distance(li1("x", *vertical, joins=[low]), li1("x", *low, joins=[low]), LI)
    through_high = compact.pair_distance(li1("x", *vertical, joins=[high]), li1("x", *low, joins=[high]), LI)
    assert through_low is None and through_high == 85 + 85 + 170
    for bands in ([low, high], [high, low]):
        assert compact.pair_distance(li1("x", *vertical, joins=bands), li1("x", *low, joins=bands), LI) is None


def test_other_nets_never_join():
    band = (1105, 1275)
    assert compact.pair_distance(li1("x", 1105, 1275, joins=[band]), li1("y", 1105, 1275, joins=[band]), LI) \
        == 85 + 85 + 170


def gate_licon(y0, net="g"):
    return Shape("licon", -85, y0, 85, y0 + 170, net, "poly")


def test_a_gate_licon_past_the_npc_edge_band_keeps_npc2_and_its_enclosure_from_both_edges():
    # licon on the 0.93 um track: its npc from 0.745 um reaches below the band (0.975 um)
    model, decode = compact.model("test", [[gate_licon(845)]])
    xs, sites = decode(solve(model, BUDGET))
    assert xs[0] == 270 + 100 + 85
    assert sites * SITE - xs[0] >= 270 + 100 + 85
    assert sites == 2


def test_a_gate_licon_inside_the_npc_edge_band_keeps_only_half_of_licon2():
    # npc from 0.975 to 1.345 um: just inside the band, then 5 nm past it at each end
    model, decode = compact.model("test", [[gate_licon(1075)]])
    xs, _ = decode(solve(model, BUDGET))
    assert xs[0] == 85 + 85
    for y0 in (1070, 1080):
        model, decode = compact.model("test", [[gate_licon(y0)]])
        assert decode(solve(model, BUDGET))[0][0] == 270 + 100 + 85


def test_only_gate_licons_take_the_npc_margin():
    assert compact.npc_past_edge_band(gate_licon(845))
    assert not compact.npc_past_edge_band(Shape("licon", -85, 845, 85, 1015, "d", "diff"))
    assert not compact.npc_past_edge_band(Shape("poly", -85, 845, 85, 1015, "g", "poly"))
