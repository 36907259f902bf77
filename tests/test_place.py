"""Placement model: columns, hand-worked rows, and gr_fa_1 within its counted budget."""

from pathlib import Path

import pytest

from grapl import place as placing
from grapl.place import (DEFAULT_BUDGET, Column, Finger, breaks_of, columns, cut_counts,
                         cut_nets, model, place)
from grapl.schematic import Device, Schematic, read
from grapl.solve import Budget, SolveError, solve

ROOT = Path(__file__).resolve().parent.parent
PFET = "sky130_fd_pr__pfet_01v8"
NFET = "sky130_fd_pr__nfet_01v8"


def cell(name, *devices):
    built = [Device(device[0], PFET if device[0].startswith("XMP") else NFET, *device[1:4],
                    "VPB" if device[0].startswith("XMP") else "VNB", 0.42, 0.15,
                    device[4] if len(device) > 4 else 1)
             for device in devices]
    return Schematic(name, ["VGND", "VNB", "VPB", "VPWR"], built, "<test>")


def nand2(second_drain="n1"):
    # name, drain, gate, source (nf)
    return cell("gr_nand2_t",
                ("XMP1", "Y", "A", "VPWR"), ("XMP2", "Y", "B", "VPWR"),
                ("XMN1", "Y", "A", "n1"), ("XMN2", second_drain, "B", "VGND"))


def test_columns_pair_by_gate():
    found = columns(nand2())
    assert [column.name for column in found] == ["XMP1/XMN1", "XMP2/XMN2"]
    assert found[0].p == Finger("XMP1", "A", "VPWR", "Y")
    assert found[0].n == Finger("XMN1", "A", "n1", "Y")


def test_columns_fingers_alternate():
    found = columns(cell("gr_inv_t", ("XMP1", "Y", "A", "VPWR", 3), ("XMN1", "Y", "A", "VGND", 2)))
    assert [column.name for column in found] == ["XMP1.0/XMN1.0", "XMP1.1/XMN1.1", "XMP1.2"]
    assert [(column.p.left, column.p.right) for column in found] == [("VPWR", "Y"), ("Y", "VPWR"), ("VPWR", "Y")]
    assert [(column.n.left, column.n.right) for column in found[:2]] == [("VGND", "Y"), ("Y", "VGND")]
    assert found[2].n is None


def test_columns_unpaired_stand_alone():
    found = columns(cell("gr_t", ("XMP1", "Y", "A", "VPWR"), ("XMN1", "Y", "B", "VGND"), ("XMN2", "Y", "A", "VGND")))
    assert [(column.name, column.p is None, column.n is None) for column in found] == [
        ("XMP1/XMN2", False, False), ("XMN1", True, False)]


def test_breaks_of():
    shared = [("a", "b"), ("b", "c")]
    assert breaks_of(shared, shared) == []
    assert breaks_of(shared, [("a", "b"), ("c", "b")]) == [0]
    assert breaks_of(shared, [("a", "b"), None]) == [0]
    assert breaks_of([None, None], [("a", "b"), ("b", "c")]) == []


def test_cut_counts_in_both_orders():
    # nets x and y join the first two columns, z the last two
    first = Column("first", Finger("P1", "x", "VPWR", "y"), None)
    second = Column("second", Finger("P2", "z", "y", "x"), None)
    third = Column("third", Finger("P3", "g", "z", "VPWR"), None)
    assert cut_nets([first, second, third]) == ["x", "y", "z"]
    assert cut_counts([first, second, third]) == [2, 1]
    assert cut_counts([third, second, first]) == [1, 2]
    assert cut_counts([first]) == []


def test_two_columns_by_hand():
    # The p fingers are VPWR-Y twice, so they share Y (first unflipped, second
    # flipped) or VPWR (the other way round) in either order. The n fingers are
    # n1-Y (A) and VGND-n1 (B). In the order A, B they share n1 only with both flipped,
    # giving Y-n1 then n1-VGND; in the order B, A only with neither flipped, giving
    # VGND-n1 then n1-Y. No break either way. Y and n1 cross the one cut, A and B do
    # not, so the cost is 0 breaks * 3 + 2 = 2.
    placement, solution = place(nand2(), Budget(z3_rlimit=5_000_000, cpsat_conflicts=10_000))
    assert placement.cost == solution.cost == 2
    assert placement.breaks == [] and placement.max_cut == 2
    if placement.order[0].name == "XMP1/XMN1":
        assert placement.n == [("Y", "n1"), ("n1", "VGND")]
    else:
        assert placement.n == [("VGND", "n1"), ("n1", "Y")]
    assert placement.p[0][1] == placement.p[1][0]


def test_two_columns_with_a_forced_break():
    # XMN2 now joins VGND to m, which meets neither strip of XMN1 (n1, Y) in any flip,
    # so the n row breaks. Only Y still reaches both columns, so the cost is
    # 1 break * 3 + 1 = 4.
    placement, solution = place(nand2(second_drain="m"), Budget(z3_rlimit=5_000_000, cpsat_conflicts=10_000))
    assert placement.cost == solution.cost == 4
    assert placement.breaks == [0] and placement.max_cut == 1


def test_single_column():
    placement, solution = place(cell("gr_inv_t", ("XMP1", "Y", "A", "VPWR"), ("XMN1", "Y", "A", "VGND")),
                                Budget(z3_rlimit=1_000_000, cpsat_conflicts=1_000))
    assert placement.cost == 0 and placement.breaks == []
    assert placement.p == [("VPWR", "Y")] or placement.p == [("Y", "VPWR")]


def test_no_columns():
    with pytest.raises(ValueError, match="gr_t: place: no columns"):
        model("gr_t", [])


def test_decoded_cost_must_match(monkeypatch):
    placement, decode = model("gr_nand2_t", columns(nand2()))
    solution = solve(placement, Budget(z3_rlimit=5_000_000, cpsat_conflicts=10_000))
    solution.cost += 1
    with pytest.raises(SolveError, match="gr_nand2_t: place: the decoded row costs 2, the solvers 3"):
        decode(solution)


def test_small_budget_fails():
    schematic = read(ROOT / "cells" / "gr_fa_1.spice")
    with pytest.raises(SolveError, match="gr_fa_1: place: z3: budget of 100000 rlimit spent"):
        place(schematic, Budget(z3_rlimit=100_000, cpsat_conflicts=60_000))


def test_full_adder_within_budget():
    schematic = read(ROOT / "cells" / "gr_fa_1.spice")
    found = columns(schematic)
    assert len(found) == 14 and all(column.p and column.n for column in found)

    placement, solution = place(schematic, DEFAULT_BUDGET)
    print(f"gr_fa_1 place: cost {solution.cost}, {solution.z3_calls} z3 calls, "
          f"{solution.z3_rlimit} rlimit, {solution.cpsat_conflicts} CP-SAT conflicts")
    assert solution.z3_rlimit <= DEFAULT_BUDGET.z3_rlimit
    assert solution.cpsat_conflicts <= DEFAULT_BUDGET.cpsat_conflicts

    # Both solvers prove a row without breaks impossible, and the best single-break
    # rows have 6 nets over their widest cut. The weight is 15 cut nets + 1.
    assert len(placement.breaks) == 1 and placement.max_cut == 6
    assert placing.weight_of(found) == 16 and solution.cost == 22
    assert placement.cost == solution.cost == 1 * placing.weight_of(found) + placement.max_cut
    assert sorted(column.name for column in placement.order) == sorted(column.name for column in found)
    for position in range(13):
        if position not in placement.breaks:
            assert placement.p[position][1] == placement.p[position + 1][0]
            assert placement.n[position][1] == placement.n[position + 1][0]


def nand3():
    return cell("gr_nand3_t",
                ("XMP1", "Y", "A", "VPWR"), ("XMP2", "Y", "B", "VPWR"), ("XMP3", "Y", "C", "VPWR"),
                ("XMN1", "Y", "A", "n1"), ("XMN2", "n1", "B", "n2"), ("XMN3", "n2", "C", "VGND"))


def test_an_excluded_order_and_its_mirror_are_not_placed_again():
    budget = Budget(z3_rlimit=5_000_000, cpsat_conflicts=10_000)
    first, _ = place(nand3(), budget)
    order = [column.name for column in first.order]
    second, _ = place(nand3(), budget, excluded=[order])
    again = [column.name for column in second.order]
    assert again not in (order, list(reversed(order)))
    assert second.cost >= first.cost


def test_excluding_both_orders_of_two_columns_leaves_nothing():
    from grapl.solve import Infeasible
    with pytest.raises(Infeasible, match="gr_nand2_t: place"):
        place(nand2(), Budget(z3_rlimit=5_000_000, cpsat_conflicts=10_000),
              excluded=[["XMP1/XMN1", "XMP2/XMN2"]])


def test_excluding_an_unknown_column_fails():
    with pytest.raises(KeyError, match="XMP9"):
        place(nand2(), DEFAULT_BUDGET, excluded=[["XMP9/XMN9", "XMP2/XMN2"]])
