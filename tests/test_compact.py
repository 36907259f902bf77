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
