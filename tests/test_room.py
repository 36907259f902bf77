# Placement under the second routing model's room: counts at columns and gaps (R18), and the width budget.

import itertools
from pathlib import Path

import pytest

from grapl import joint, route2, schematic
from grapl.build import BUDGETS
from grapl.model import Not
from grapl.place import Column, Finger, Room, breaks_of, cut_nets, model, oriented, passing, room_faults
from grapl.row import CellError
from grapl.shapes import nm
from grapl.solve import Budget, Infeasible, solve
from grapl.template import SITE

CASES = Path(__file__).parent / "cases" / "cells"
BUDGET = Budget(z3_rlimit=5_000_000, cpsat_conflicts=10_000)


def finger(device, gate, left, right, length=0.15):
    return Finger(device, gate, left, right, 0, nm(0.42), nm(length))


def free_of(order):
    return {column.name: route2.levels_left(column) for column in order}


def unflipped(order):
    return [oriented(column.p, 0) for column in order], [oriented(column.n, 0) for column in order]


def faults(order, free, gap_levels=9, met1_rows=6, ports=()):
    """room_faults of a row with every finger as given."""
    room = Room(tuple(free[column.name] for column in order), gap_levels, len(order), met1_rows,
                len(route2.access_rows(route2.ROWS[0])), frozenset(ports))
    return room_faults(order, *unflipped(order), free, room)


# count at a split column

def crowded_row(seventh, middle=None):
    # n1 to n5 reach L and R, n6 (and n7) L2 and R2, and all of them pass the middle column
    split = Column("S", finger("XPS", "B", "u", "v"), finger("XNS", "A", "w", "z"))
    extra = "n7" if seventh else "VPWR"
    return [
        Column("L2", finger("XP2", "n6", extra, "VPWR"), None),
        Column("L", finger("XP1", "n1", "n2", "n3"), finger("XN1", "n1", "n4", "n5")),
        middle or split,
        Column("R", finger("XP3", "n1", "n2", "n3"), finger("XN3", "n1", "n4", "n5")),
        Column("R2", finger("XP4", "n6", extra, "VPWR"), None),
    ]


def test_six_nets_pass_a_split_column():
    order = crowded_row(seventh=False)
    free = free_of(order)
    assert order[2].split and free["S"] == 6
    assert len(passing(order, *unflipped(order))[2]) == 6
    assert faults(order, free) == []


def test_seven_nets_do_not_pass_a_split_column():
    order = crowded_row(seventh=True)
    assert faults(order, free_of(order)) == [("column", 2, 7, 6)]


# a contact whose straps are one net

def one_net_contact():
    # m is on both straps to the left of the column, and on no other column
    return Column("M", finger("XPM", "g", "m", "q"), finger("XNM", "g", "m", "r"))


def test_nets_crossing_a_one_net_contact_take_met1():
    order = crowded_row(seventh=False, middle=one_net_contact())
    free = free_of(order)
    assert faults(order, free) == []
    order = crowded_row(seventh=True, middle=one_net_contact())
    # the column itself leaves 8 levels, so only the contact is over
    assert free["M"] == 8
    assert faults(order, free) == [("contact", 2, 7, 6)]


def test_a_port_alone_on_a_one_net_contact_keeps_its_access_rows():
    order = crowded_row(seventh=False, middle=one_net_contact())
    free = free_of(order)
    assert faults(order, free, met1_rows=7) == []
    assert faults(order, free, met1_rows=7, ports={"m"}) == [("contact", 2, 6, 5)]
    assert faults(order, free, met1_rows=8, ports={"m"}) == []
    assert faults(order, free, ports={"m"}) == [("contact", 2, 6, 4)]


# unequal counts in both orders

def test_the_column_over_its_limit_is_found_in_both_orders():
    # a to f reach both ends, so six nets pass C1 and five pass C2, whose gate is a
    ends = [Column(name, finger(f"XP{name}", "a", "b", "c"), finger(f"XN{name}", "d", "e", "f"))
            for name in ("E1", "E2")]
    first = Column("C1", finger("XP1", "x", "s1", "t1"), None)
    second = Column("C2", finger("XP2", "a", "s2", "t2"), None)
    free = {"E1": 9, "E2": 9, "C1": 5, "C2": 5}
    order = [ends[0], first, second, ends[1]]
    assert [len(nets) for nets in passing(order, *unflipped(order))][1:3] == [6, 5]
    assert faults(order, free) == [("column", 1, 6, 5)]
    order = [ends[0], second, first, ends[1]]
    assert [len(nets) for nets in passing(order, *unflipped(order))][1:3] == [5, 6]
    assert faults(order, free) == [("column", 2, 6, 5)]


def test_the_gap_over_its_limit_is_found_in_both_orders():
    # x and y join the first two columns, z the last two
    first = Column("first", finger("XP1", "x", "VPWR", "y"), None)
    second = Column("second", finger("XP2", "z", "y", "x"), None)
    third = Column("third", finger("XP3", "g", "z", "VPWR"), None)
    free = {"first": 9, "second": 9, "third": 9}
    assert faults([first, second, third], free, gap_levels=1) == [("gap", 0, 2, 1)]
    assert faults([third, second, first], free, gap_levels=1) == [("gap", 1, 2, 1)]
    assert faults([first, second, third], free, gap_levels=2) == []


def test_a_room_for_another_row_fails():
    order = crowded_row(seventh=False)
    with pytest.raises(ValueError, match="gr_t: place: room gives 4 columns, the row has 5"):
        model("gr_t", order, room=Room((9, 9, 9, 9), 9, 4))
    free = free_of(order)
    del free["S"]
    with pytest.raises(KeyError):
        faults(order, free)


# the placement model against a plain reading of the room

FOUR = [
    Column("S", finger("XP1", "B", "u", "v"), finger("XN1", "A", "u", "v")),
    Column("P", finger("XP2", "A", "u", "w"), finger("XN2", "A", "x", "w")),
    Column("Q", finger("XP3", "B", "w", "y"), finger("XN3", "C", "x", "y")),
    Column("R", finger("XP4", "C", "y", "Z"), finger("XN4", "C", "Z", "x")),
]
# limits small enough that each condition alone refuses some rows
FREE = {"S": 1, "P": 5, "Q": 3, "R": 5}
GAP_LEVELS = 4
MAX_BREAKS = 2
MET1_ROWS = 3
# the output Z reaches R alone, so a contact of Z on both straps also keeps its pin's access rows
PORTS = frozenset({"Z"})


def room_of(free, ports=PORTS, gap_levels=GAP_LEVELS, max_breaks=MAX_BREAKS, met1_rows=MET1_ROWS):
    return Room(tuple(free[column.name] for column in FOUR), gap_levels, max_breaks, met1_rows,
                len(route2.access_rows(route2.ROWS[0])), ports)


def all_rows(cells):
    for order in itertools.permutations(range(len(cells))):
        fingers = [(index, row) for index in order for row in ("p", "n") if cells[index].finger(row)]
        for bits in itertools.product((0, 1), repeat=len(fingers)):
            yield list(order), dict(zip(fingers, bits))


def oriented_rows(cells, order, flips):
    p = [oriented(cells[index].p, flips.get((index, "p"), 0)) for index in order]
    n = [oriented(cells[index].n, flips.get((index, "n"), 0)) for index in order]
    return p, n


def faults_of(order, flips, free, ports=PORTS):
    """Why a row of FOUR breaks the room, read from the row itself."""
    placed = [FOUR[index] for index in order]
    p, n = oriented_rows(FOUR, order, flips)
    kinds = {fault[0] for fault in room_faults(placed, p, n, free, room_of(free, ports))}
    if len(breaks_of(p, n)) > MAX_BREAKS:
        kinds.add("breaks")
    return tuple(sorted(kinds))


def row_values(built, cells, order, flips):
    """Values of every model variable for one row, each auxiliary at the least value the row allows."""
    count = len(cells)
    values = {name: 0 for name in built.vars}
    nodes = [count] + order + [count]
    for tail, head in zip(nodes, nodes[1:]):
        values[f"next_{tail}_{head}"] = 1
    for (index, row), bit in flips.items():
        values[f"flip_{row}_{index}"] = bit
    for position, index in enumerate(order):
        values[f"at_{index}_{position}"] = 1
    for position in breaks_of(*oriented_rows(cells, order, flips)):
        values[f"break_{order[position]}_{order[position + 1]}"] = 1
    for name in built.vars:
        if name.startswith("cut_above_"):
            values[name] = 1
    for net in cut_nets(cells):
        touching = [position for position, index in enumerate(order) if net in cells[index].nets()]
        for position in range(count - 1):
            left = min(touching) <= position
            right = max(touching) > position
            values[f"left_{net}_{position}"] = int(left)
            values[f"right_{net}_{position}"] = int(right)
            values[f"cross_{net}_{position}"] = int(left and right)
        for position in range(1, count - 1):
            if f"through_{net}_{position}" in values:
                values[f"through_{net}_{position}"] = int(min(touching) < position < max(touching))
    return values


def test_the_model_keeps_exactly_the_rows_within_the_room():
    built, _ = model("gr_t", FOUR, room=room_of(FREE))
    seen = {}
    by_port = 0
    for order, flips in all_rows(FOUR):
        # the model keeps the first column in the left half, as a row and its mirror route alike
        if order.index(0) >= (len(FOUR) + 1) // 2:
            continue
        kinds = faults_of(order, flips, FREE)
        kept = not built.violations(row_values(built, FOUR, order, flips))
        assert kept == (not kinds), (order, flips, kinds)
        seen[kinds] = seen.get(kinds, 0) + 1
        by_port += kinds != faults_of(order, flips, FREE, frozenset())
    # rows kept, rows refused for each reason alone, and rows refused for Z's pin
    assert all(seen.get(kinds) for kinds in [(), ("breaks",), ("column",), ("gap",), ("contact",)]), seen
    assert by_port


def solved_row(room):
    built, decode = model("gr_t", FOUR, room=room)
    return decode(solve(built, BUDGET, confirm=True))


def test_a_tighter_column_moves_the_row_until_none_is_left():
    # From the levels that the columns really leave, each round sets the most crowded column
    # of the solved row one below its count, so that row is refused. The model must move to
    # another row within the tighter room, or prove that none is left, as the plain reading
    # predicts.
    free = free_of(FOUR)
    wide = {"gap_levels": 9, "max_breaks": len(FOUR) - 1, "met1_rows": 6}
    rows = []
    for order, flips in all_rows(FOUR):
        placed = [FOUR[index] for index in order]
        p, n = oriented_rows(FOUR, order, flips)
        other = room_faults(placed, p, n, dict.fromkeys(free, 99), room_of(free, **wide))
        if not other:
            rows.append({column.name: len(nets) for column, nets in zip(placed, passing(placed, p, n))})

    placement = solved_row(room_of(free, **wide))
    moved = 0
    for _ in range(sum(free.values()) + len(free)):
        assert room_faults(placement.order, placement.p, placement.n, free, room_of(free, **wide)) == []
        through = {column.name: len(nets)
                   for column, nets in zip(placement.order, passing(placement.order, placement.p, placement.n))}
        crowded = max(sorted(through), key=through.get)
        free[crowded] = through[crowded] - 1
        if not any(all(counts[name] <= free[name] for name in free) for counts in rows):
            with pytest.raises(Infeasible, match="gr_t: place"):
                solved_row(room_of(free, **wide))
            assert moved
            return
        again = solved_row(room_of(free, **wide))
        assert (again.order, again.p, again.n) != (placement.order, placement.p, placement.n)
        placement = again
        moved += 1
    pytest.fail(f"rows are still left with free {free}")


# width budget

def p_columns(diffusion):
    """p-only columns of l = 0.29 um on their own gates, with the given (left, right) nets."""
    return [Column(f"C{index}", finger(f"XP{index}", f"g{index}", left, right, 0.29), None)
            for index, (left, right) in enumerate(diffusion)]


# every neighbour pair breaks, so any row holds two breaks
APART = [("a", "b"), ("c", "d"), ("e", "f")]
# C0 and C1 share b, so a row may hold one break
SHARING = [("a", "b"), ("b", "c"), ("e", "f")]


def test_least_width_fills_the_budget_exactly_at_one_break():
    cells = p_columns(APART)
    # 3 x 0.29 + 0.21 + (2 x 0.285 + 0.27) + 2 x (0.285 + 0.135) = 2.76 um, six sites
    assert route2.least_width(cells, 1) == 6 * SITE
    assert route2.least_width(cells, 2) > 6 * SITE
    assert route2.room(cells, 6).max_breaks == 1
    assert route2.least_width(cells, 2) <= 8 * SITE
    assert route2.room(cells, 7).max_breaks == 1
    assert route2.room(cells, 8).max_breaks == 2


def placed_within(diffusion, sites):
    cells = p_columns(diffusion)
    built, decode = model("gr_t", cells, room=route2.room(cells, sites))
    return decode(solve(built, BUDGET, confirm=True))


def test_a_row_one_break_over_the_budget_is_refused():
    with pytest.raises(Infeasible, match="gr_t: place"):
        placed_within(APART, 6)
    assert len(placed_within(APART, 8).breaks) == 2


def test_a_row_at_the_budget_is_kept():
    assert len(placed_within(SHARING, 6).breaks) == 1


# endings of the placement and routing loop

def nand2():
    return schematic.read(CASES / "nand2.spice")


def test_a_loop_that_refuses_every_row_is_undecided():
    answers = []

    def refuse(answer):
        answers.append(answer)
        return "refused by the test"

    counts = {}
    with pytest.raises(CellError) as raised:
        joint.place_and_route(nand2(), ["A", "B", "Y"], BUDGETS, counts, rounds=2, kind="second",
                              width_sites=10, accept=refuse)
    assert type(raised.value) is joint.Undecided
    message = str(raised.value)
    assert message.startswith("nand2: undecided: 2 placement rounds spent with 2 nogoods; ")
    place_counts, route_counts = counts["place"], counts["route"]
    assert f"place 2 solved and 0 infeasible, {place_counts['z3_rlimit']} rlimit" in message
    assert f"route 2 solved and 0 infeasible, {route_counts['z3_rlimit']} rlimit" in message
    assert f"{route_counts['cpsat_conflicts']} conflicts, 2 refused" in message
    assert len(answers) == 2 and route_counts["refused"] == 2


def test_a_budget_too_narrow_for_any_row_is_unroutable():
    # nand2's two columns need 1.55 um without a break: four sites, not three
    counts = {}
    with pytest.raises(joint.Unroutable) as raised:
        joint.place_and_route(nand2(), ["A", "B", "Y"], BUDGETS, counts, kind="second", width_sites=3)
    assert str(raised.value).startswith("nand2: proved: no row within 3 sites routes")
    # refused first with the spare levels, then with the counts alone
    assert counts["place"]["infeasible"] == 2
    answer = joint.place_and_route(nand2(), ["A", "B", "Y"], BUDGETS, {}, kind="second", width_sites=4)
    assert answer.placement.breaks == []


def test_the_second_model_needs_a_width_budget():
    with pytest.raises(CellError, match="nand2: the second routing model needs a width budget"):
        joint.place_and_route(nand2(), ["A", "B", "Y"], BUDGETS, {}, kind="second")


# a transmission gate in a split column keeps its two nets uncrossed

def transmission_row():
    gate = Column("T", finger("XPT", "B", "u", "v"), finger("XNT", "A", "u", "v", 0.25))
    other = Column("O", finger("XPO", "u", "VPWR", "w"), finger("XNO", "u", "VGND", "w", 0.25))
    return [gate, other]


@pytest.mark.parametrize("p_flip, n_flip, crossed", [(0, 0, False), (1, 1, False), (0, 1, True), (1, 0, True)])
def test_a_crossed_transmission_gate_is_a_fault(p_flip, n_flip, crossed):
    order = transmission_row()
    free = free_of(order)
    p = [oriented(order[0].p, p_flip), oriented(order[1].p, 0)]
    n = [oriented(order[0].n, n_flip), oriented(order[1].n, 0)]
    room = Room(tuple(free[column.name] for column in order), 9, 2, 6, 2, frozenset())
    found = [fault for fault in room_faults(order, p, n, free, room) if fault[0] == "crossed"]
    assert found == ([("crossed", 0, 2, 0)] if crossed else [])


def test_the_model_never_crosses_a_transmission_gate():
    cells = transmission_row()
    room = Room(tuple(route2.levels_left(column) for column in cells), 9, 2, 6, 2, frozenset())
    built, decode = model("tg", cells, room=room)
    solution = solve(built, BUDGET, confirm=True)
    placed = decode(solution)
    position = [column.name for column in placed.order].index("T")
    assert placed.p[position] == placed.n[position]

    # with the flips forced apart there is no row
    built, _ = model("tg", cells, room=room)
    built.clause([built.vars["flip_p_0"]])
    built.clause([Not(built.vars["flip_n_0"])])
    with pytest.raises(Infeasible):
        solve(built, BUDGET, confirm=True)
