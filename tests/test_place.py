"""Placement model: columns, hand-worked rows, and gr_fa_1 within its counted budget."""

import itertools
from pathlib import Path

import pytest

from grapl import place as placing
from grapl.place import (ANY, DEFAULT_BUDGET, Column, Finger, Nogood, breaks_of, columns, cut_counts,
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
    # each finger carries its own width and length, in nm
    assert found[0].p == Finger("XMP1", "A", "VPWR", "Y", 0, 420, 150)
    assert found[0].n == Finger("XMN1", "A", "n1", "Y", 0, 420, 150)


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

    placement, solution = place(schematic, DEFAULT_BUDGET, confirm=True)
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


def whole_row(placement, flips=True):
    """A nogood that names every column of a placed row, with its flips or with either flip."""
    window = []
    for column, p, n in zip(placement.order, placement.p, placement.n):
        chosen = []
        for finger, oriented in ((column.p, p), (column.n, n)):
            if finger is None:
                chosen.append(None)
            elif not flips:
                chosen.append(ANY)
            else:
                chosen.append(0 if oriented == (finger.left, finger.right) else 1)
        window.append((column.name, *chosen))
    return Nogood(tuple(window))


def test_a_refused_row_and_its_mirror_are_not_placed_again():
    budget = Budget(z3_rlimit=5_000_000, cpsat_conflicts=10_000)
    first, _ = place(nand3(), budget)
    order = [column.name for column in first.order]
    second, _ = place(nand3(), budget, nogoods=[whole_row(first, flips=False)])
    again = [column.name for column in second.order]
    assert again not in (order, list(reversed(order)))
    assert second.cost >= first.cost


def test_refusing_both_orders_of_two_columns_leaves_nothing():
    from grapl.solve import Infeasible
    first, _ = place(nand2(), Budget(z3_rlimit=5_000_000, cpsat_conflicts=10_000))
    with pytest.raises(Infeasible, match="gr_nand2_t: place"):
        place(nand2(), Budget(z3_rlimit=5_000_000, cpsat_conflicts=10_000),
              nogoods=[whole_row(first, flips=False)])


def test_a_nogood_naming_an_unknown_column_fails():
    with pytest.raises(ValueError, match="gr_nand2_t: place: nogood names no column XMP9/XMN9"):
        place(nand2(), DEFAULT_BUDGET, nogoods=[Nogood((("XMP9/XMN9", 0, 0),))])


def test_a_nogood_with_a_flip_for_a_missing_finger_fails():
    cells = columns(cell("gr_t", ("XMP1", "Y", "A", "VPWR"), ("XMN1", "Y", "B", "VGND")))
    with pytest.raises(ValueError, match="gr_t: place: nogood gives column 1 a wrong p flip"):
        model("gr_t", cells, nogoods=[Nogood((("XMN1", 0, 0),))])


def test_a_nogood_entering_on_a_net_of_one_column_fails():
    with pytest.raises(ValueError, match="gr_nand3_t: place: nogood net A reaches fewer than two columns"):
        model("gr_nand3_t", columns(nand3()), nogoods=[Nogood((("XMP2/XMN2", ANY, ANY),), frozenset({"A"}))])


# Every row of the three-column nand3, with the model's own values for it, so that a nogood's
# clauses can be held against a plain reading of what it covers.

def all_rows(cells):
    for order in itertools.permutations(range(len(cells))):
        fingers = [(index, row) for index in order for row in ("p", "n") if cells[index].finger(row)]
        for bits in itertools.product((0, 1), repeat=len(fingers)):
            yield list(order), dict(zip(fingers, bits))


def row_values(built, cells, order, flips):
    count = len(cells)
    values = {name: 0 for name in built.vars}
    nodes = [count] + order + [count]
    for tail, head in zip(nodes, nodes[1:]):
        values[f"next_{tail}_{head}"] = 1
    for (index, row), bit in flips.items():
        values[f"flip_{row}_{index}"] = bit
    for position, index in enumerate(order):
        values[f"at_{index}_{position}"] = 1
    for name in built.vars:
        if name.startswith(("break_", "cut_above_")):
            values[name] = 1
    for net in cut_nets(cells):
        touching = [position for position, index in enumerate(order) if net in cells[index].nets()]
        for position in range(count - 1):
            left = min(touching) <= position
            right = max(touching) > position
            values[f"left_{net}_{position}"] = int(left)
            values[f"right_{net}_{position}"] = int(right)
            values[f"cross_{net}_{position}"] = int(left and right)
    return values


def covers(nogood, cells, order, flips):
    names = [cells[index].name for index in order]
    size = len(nogood.window)
    for start in range(len(order) - size + 1):
        end = start + size - 1
        if names[start:end + 1] != [name for name, _, _ in nogood.window]:
            continue
        same = all(wanted in (None, ANY) or flips[order[start + offset], row] == wanted
                   for offset, (_, p, n) in enumerate(nogood.window) for row, wanted in (("p", p), ("n", n)))
        left = set().union(*(cells[index].nets() for index in order[:start]))
        right = set().union(*(cells[index].nets() for index in order[end + 1:]))
        if same and nogood.enters_left <= left and nogood.enters_right <= right:
            return True
    return False


NOGOODS = {
    "window of two with flips": Nogood((("XMP1/XMN1", 1, 0), ("XMP2/XMN2", 0, 1))),
    "column entered from the left": Nogood((("XMP3/XMN3", 0, ANY),), frozenset({"Y"})),
    "column entered from both sides": Nogood((("XMP2/XMN2", ANY, 1),), frozenset({"Y"}), frozenset({"Y"})),
    "window of two entered from the right": Nogood((("XMP3/XMN3", ANY, ANY), ("XMP2/XMN2", 1, ANY)),
                                                    enters_right=frozenset({"n1"})),
}


@pytest.mark.parametrize("name", sorted(NOGOODS))
def test_nogood_clauses_leave_out_exactly_the_rows_covered(name):
    nogood = NOGOODS[name]
    cells = columns(nand3())
    built, _ = model("gr_nand3_t", cells, nogoods=[nogood])
    plain, _ = model("gr_nand3_t", cells)
    kept = left_out = 0
    for order, flips in all_rows(cells):
        if plain.violations(row_values(plain, cells, order, flips)):
            continue
        covered = covers(nogood, cells, order, flips) or covers(nogood.mirrored(), cells, order, flips)
        allowed = not built.violations(row_values(built, cells, order, flips))
        assert allowed != covered, (order, flips)
        kept += allowed
        left_out += covered
    assert kept and left_out


def dpl_pair():
    # two pass pairs of a DPL XNOR: the nfets gated by A and a_n, the pfets by B and b_n
    return cell("gr_dpl_t",
                ("XMP1", "xn", "B", "a_n"), ("XMP2", "xn", "b_n", "A"),
                ("XMN1", "xn", "A", "B"), ("XMN2", "xn", "a_n", "b_n"))


def test_split_columns_pair_fingers_that_share_a_diffusion_net():
    assert [column.name for column in columns(dpl_pair())] == ["XMP1", "XMP2", "XMN1", "XMN2"]
    found = columns(dpl_pair(), splittable=lambda p, n: True)
    assert [column.name for column in found] == ["XMP1/XMN1", "XMP2/XMN2"]
    assert all(column.split for column in found)
    assert (found[0].p.gate, found[0].n.gate) == ("B", "A")


def test_split_columns_need_a_shared_net_and_room():
    # XMN2's nets are apart from XMP1's, so XMP1 takes nothing
    apart = cell("gr_apart_t", ("XMP1", "y", "B", "VPWR"), ("XMN2", "z", "a_n", "VGND"))
    assert [column.name for column in columns(apart, splittable=lambda p, n: True)] == ["XMP1", "XMN2"]
    refused = columns(dpl_pair(), splittable=lambda p, n: p.device != "XMP1")
    assert [column.name for column in refused] == ["XMP1", "XMP2/XMN1", "XMN2"]


def test_a_gate_pair_comes_before_a_split_pair():
    found = columns(cell("gr_t", ("XMP1", "y", "A", "VPWR"), ("XMN1", "y", "B", "VGND"), ("XMN2", "y", "A", "VGND")),
                    splittable=lambda p, n: True)
    assert [(column.name, column.split) for column in found] == [("XMP1/XMN2", False), ("XMN1", False)]


def fingers(*edges):
    return [Finger(f"X{index}", "g", left, right) for index, (left, right) in enumerate(edges)]


@pytest.mark.parametrize("edges, cover", [
    ((("a", "b"),), 1),
    ((("a", "b"), ("b", "c")), 1),
    ((("a", "b"), ("b", "c"), ("b", "d")), 2),  # a, c, d and b are odd
    ((("a", "b"), ("c", "d")), 2),  # two parts
    ((("a", "b"), ("b", "a")), 1),  # a cycle
    ((("a", "b"), ("b", "c"), ("b", "d"), ("b", "e")), 2),  # b is even
])
def test_trail_cover(edges, cover):
    assert placing.trail_cover(fingers(*edges)) == cover
    assert placing.trail_cover(fingers(*reversed(edges))) == cover


def test_break_floor_counts_the_kinds_of_column():
    p_only = Column("p", Finger("XMP1", "A", "VPWR", "y"), None)
    n_only = Column("n", None, Finger("XMN1", "B", "VGND", "z"))
    both = Column("b", Finger("XMP2", "C", "VPWR", "w"), Finger("XMN2", "C", "VGND", "w"))
    assert placing.break_floor([both]) == 0
    assert placing.break_floor([p_only, n_only]) == 1
    assert placing.break_floor([p_only, both, n_only]) == 2
    assert placing.break_floor([n_only, both, p_only]) == 2


@pytest.mark.parametrize("name", ["nand3", "dpl_pair"])
def test_break_floor_is_never_above_the_optimum(name):
    schematic = nand3() if name == "nand3" else dpl_pair()
    found = columns(schematic, splittable=lambda p, n: True)
    placement, _ = place(schematic, Budget(z3_rlimit=5_000_000, cpsat_conflicts=10_000),
                         splittable=lambda p, n: True)
    assert placing.break_floor(found) <= len(placement.breaks)


def test_dpl_adder_within_budget():
    from grapl import joint
    schematic = read(ROOT / "cells" / "gr_fa_dpl_1.spice")
    found = columns(schematic, joint.pairable, joint.splittable)
    # five inverters, and every pass pair in a split-poly column: four of the XOR stage, two
    # of the sum, and the carry's two transmission gates
    assert len(found) == 13 and sum(column.split for column in found) == 8
    placement, solution = place(schematic, DEFAULT_BUDGET, pairable=joint.pairable, splittable=joint.splittable,
                                confirm=True)
    print(f"gr_fa_dpl_1 place: cost {solution.cost}, {solution.z3_calls} z3 calls, "
          f"{solution.z3_rlimit} rlimit, {solution.cpsat_conflicts} CP-SAT conflicts")
    assert solution.z3_rlimit <= DEFAULT_BUDGET.z3_rlimit
    assert solution.cpsat_conflicts <= DEFAULT_BUDGET.cpsat_conflicts
    assert placing.break_floor(found) <= len(placement.breaks)
    assert placement.cost == solution.cost == len(placement.breaks) * placing.weight_of(found) + placement.max_cut


@pytest.mark.parametrize("order", [("XMN1", "XMN2"), ("XMN2", "XMN1")])
def test_a_transmission_gate_pair_comes_before_a_gate_pair(order):
    # XMP1 (gate sn) passes a to y; XMN1 shares its gate and one net, XMN2 (gate s) both nets
    devices = {"XMN1": ("XMN1", "z", "sn", "a"), "XMN2": ("XMN2", "y", "s", "a")}
    schematic = cell("gr_tg_t", ("XMP1", "y", "sn", "a"), *(devices[name] for name in order))
    found = columns(schematic, splittable=lambda p, n: True)
    assert found[0].name == "XMP1/XMN2" and found[0].split


@pytest.mark.parametrize("order", [("XMN1", "XMN2"), ("XMN2", "XMN1")])
def test_a_gate_pair_that_shares_a_net_comes_first(order):
    devices = {"XMN1": ("XMN1", "z", "A", "VGND"), "XMN2": ("XMN2", "y", "A", "VGND")}
    schematic = cell("gr_inv_t", ("XMP1", "y", "A", "VPWR"), *(devices[name] for name in order))
    assert columns(schematic)[0].name == "XMP1/XMN2"
