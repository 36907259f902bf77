# Second routing model: level changes, li1 places, via pads, pin access, and the placement's room.

import pytest

from grapl import route2
from grapl.place import Column, Finger
from grapl.route import ACCESS_CLEAR, Net, Terminal
from grapl.route2 import LEVELS, ROWS, TRACKS
from grapl.shapes import nm
from grapl.solve import Budget, Infeasible, solve
from grapl.template import HALF_LI, LI_SPACE, SITE, split_contacts

BUDGET = Budget(z3_rlimit=20_000_000, cpsat_conflicts=100_000)


def gate(element, low, high=None):
    return Terminal(element, "gate", (low, low if high is None else high))


def level(layer, um):
    return LEVELS.index((layer, nm(um)))


def solved(nets, count, levels=(), forced=()):
    """The cost and routes of the nets, with (net, gap, level) held and any other literal named in forced."""
    model, decode = route2.model("test", nets, count)
    for name, gap, index in levels:
        model.clause([model.vars[f"{name}.g{gap}.L{index}"]])
    for name in forced:
        model.clause([model.vars[name]])
    solution = solve(model, BUDGET, confirm=True)
    return solution.cost, decode(solution)


def routed(nets, count, levels=(), forced=()):
    return solved(nets, count, levels, forced)[1]


def apart(first, second):
    """Whether two li1 extents stand at least li.3 apart."""
    return first[1] + LI_SPACE <= second[0] or second[1] + LI_SPACE <= first[0]


def height(index):
    return LEVELS[index][1]


# level change at a crowded column

def crowded_row():
    # x starts at a licon on 0.85 um and ends at one on 1.53 um. y's licons at 1.19 um in the
    # end columns keep x low on the left and high on the right, so x must change level at
    # element 1, between a's n strap and b's p strap.
    return [
        Net("x", [gate(0, nm(0.85)), gate(2, nm(1.53))]),
        Net("y", [gate(0, nm(1.19)), gate(2, nm(1.19))]),
        Net("a", [Terminal(1, "n")]),
        Net("b", [Terminal(1, "p")]),
    ]


def test_a_net_changes_level_at_a_crowded_column():
    # routing asks for any routing, so x may change level in li1 or in a met1 jog
    _, routes = solved(crowded_row(), 3)
    x = routes["x"]
    assert height(x.levels[0]) <= nm(0.85) and height(x.levels[1]) >= nm(1.53)
    assert (1 in x.verticals) != (1 in x.jogs)

    _, routes = solved(crowded_row(), 3, forced=["x.e1.vert"])
    x = routes["x"]
    assert height(x.levels[0]) <= nm(0.85) and height(x.levels[1]) >= nm(1.53)
    assert x.levels[0] != x.levels[1]
    vertical = x.verticals[1]
    assert vertical == (TRACKS[0] - HALF_LI, TRACKS[2] + HALF_LI)

    others = [extent for name, route in routes.items() if name != "x"
              for element, extent in route.li1 if element == 1]
    assert others
    for extent in others:
        assert apart(extent, vertical), extent
    # a's strap stands exactly li.3 below the vertical
    assert max(extent[1] for element, extent in routes["a"].li1 if element == 1) == vertical[0] - LI_SPACE

    # y crosses the vertical on met1, with no li1 of its own there
    assert LEVELS[routes["y"].levels[0]][0] == "met1" and 1 not in routes["y"].verticals

    # x may change level in a met1 jog instead, with a via at each end
    _, jogged = solved(crowded_row(), 3, forced=["x.e1.jog"])
    x = jogged["x"]
    assert 1 not in x.verticals and x.levels[0] != x.levels[1]
    low, high = x.jogs[1]
    assert {(1, k) for k in range(low, high + 1)} <= x.met1


def test_a_licon_in_the_way_of_the_level_change_is_refused():
    # z's licon at 1.19 um stands in the li1 that x's vertical needs. x's other way, a met1
    # jog from 0.85 to 1.53 um, crosses the row at 1.19 um, which y must then hold at element
    # 1: x's licons keep y at 1.19 um in both end columns, and z keeps it off li1.
    blocker = Net("z", [gate(1, nm(1.19))])
    without_x = [net for net in crowded_row() if net.name != "x"]
    assert routed(without_x + [blocker], 3)
    with pytest.raises(Infeasible, match="test: route2"):
        routed(crowded_row() + [blocker], 3)


# li1 places at a split column

def split_row():
    # g1 and g2 take the n and p gate contacts of a split column at element 2, t passes it
    n_y, p_y = split_contacts(nm(0.42), nm(0.42))
    return [
        Net("g1", [Terminal(1, "n"), gate(2, n_y)]),
        Net("g2", [gate(2, p_y), Terminal(3, "p")]),
        Net("t", [gate(0, nm(1.19)), gate(4, nm(1.19))]),
    ]


def test_gate_pads_on_either_side_of_a_track_share_a_column():
    assert split_contacts(nm(0.42), nm(0.42)) == (nm(0.93), nm(1.42))
    routes = routed(split_row(), 5)
    assert routes["g1"].licons[2] == nm(0.93) and routes["g2"].licons[2] == nm(1.42)
    assert apart(routes["g1"].verticals[2], routes["g2"].verticals[2])
    assert all(LEVELS[routes["t"].levels[gap]][0] == "met1" for gap in (1, 2))


def test_li1_on_the_middle_track_at_the_split_column_is_refused():
    middle = level("li1", 1.19)
    # away from the split column the track is free
    assert routed(split_row(), 5, [("t", 0, middle)])
    for gap in (1, 2):
        with pytest.raises(Infeasible):
            routed(split_row(), 5, [("t", gap, middle)])


# via pads on neighbouring rows

def test_one_net_may_not_hold_vias_on_neighbouring_rows():
    # x's licon at element 1 needs a vertical there, with a via at each met1 level
    net = Net("x", [Terminal(0, "n"), gate(1, nm(1.19)), Terminal(2, "p")])
    with pytest.raises(Infeasible):
        routed([net], 3, [("x", 0, level("met1", 1.19)), ("x", 1, level("met1", 1.53))])
    routes = routed([net], 3, [("x", 0, level("met1", 1.19)), ("x", 1, level("met1", 1.87))])
    assert {(1, 2), (1, 4)} <= routes["x"].vias


def test_a_change_between_neighbouring_rows_away_from_terminals_is_a_jog():
    net = Net("x", [Terminal(0, "n"), Terminal(2, "p")])
    routes = routed([net], 3, [("x", 0, level("met1", 1.19)), ("x", 1, level("met1", 1.53))])
    x = routes["x"]
    assert x.jogs == {1: (2, 3)} and 1 not in x.verticals
    assert not {via for via in x.vias if via[0] == 1}
    assert {(1, 2), (1, 3)} <= x.met1


def test_two_nets_may_not_hold_vias_on_neighbouring_rows():
    # x's via pad on 0.51 um and y's on 0.85 um at element 1; their li1 stands exactly li.3 apart
    nets = [Net("x", [Terminal(0, "n"), Terminal(1, "n")]),
            Net("y", [gate(1, nm(0.85), nm(1.19)), gate(2, nm(0.85), nm(1.19))])]
    low = ("x", 0, level("met1", 0.51))
    with pytest.raises(Infeasible):
        routed(nets, 3, [low, ("y", 1, level("met1", 0.85))])
    routes = routed(nets, 3, [low, ("y", 1, level("met1", 1.19))])
    assert (1, 0) in routes["x"].vias and (1, 2) in routes["y"].vias


# pin access

def test_access_rows_just_inside_and_just_past_the_keep_out():
    assert route2.access_rows(nm(0.51)) == [0, 1]
    assert route2.access_rows(nm(2.21)) == [4, 5]
    assert 2 not in route2.access_rows(ROWS[2] - ACCESS_CLEAR)
    assert 2 in route2.access_rows(ROWS[2] - ACCESS_CLEAR + 5)


def test_a_pin_keeps_its_access_rows_free_of_met1():
    pin = Net("A", [gate(1, nm(0.93), nm(1.42))], "input")
    passing = Net("m", [Terminal(0, "n"), Terminal(2, "n")])
    low_access = "A.pin1.510.510"
    for um in (0.51, 0.85):
        with pytest.raises(Infeasible):
            routed([pin, passing], 3, [("m", 0, level("met1", um))], [low_access])
    routes = routed([pin, passing], 3, [("m", 0, level("met1", 1.19))], [low_access])
    assert (routes["A"].pin, routes["A"].access) == (1, nm(0.51))
    # with its access at 2.21 um, the pin leaves 0.51 um to others
    assert routed([pin, passing], 3, [("m", 0, level("met1", 0.51))], ["A.pin1.1870.2210"])


def test_a_pin_keeps_its_access_rows_free_of_its_own_met1():
    pin = Net("A", [gate(1, nm(0.93), nm(1.42)), gate(2, nm(0.93), nm(1.42))], "input")
    with pytest.raises(Infeasible):
        routed([pin], 3, [("A", 1, level("met1", 0.85))], ["A.pin1.510.510"])
    assert routed([pin], 3, [("A", 1, level("met1", 1.19))], ["A.pin1.510.510"])


# levels a column leaves

def finger(device, gate_net, width):
    return Finger(device, gate_net, "u", "v", 0, nm(width), nm(0.15))


def test_levels_left_by_a_split_column():
    column = Column("S", finger("XP1", "B", 0.42), finger("XN1", "A", 0.42))
    assert column.split
    assert route2.levels_left(column) == 6


def test_levels_left_by_a_column_on_one_gate():
    column = Column("G", finger("XP1", "A", 0.42), finger("XN1", "A", 0.42))
    # its licon on 1.19 um stands exactly li.3 from the tracks at 0.85 and 1.53 um
    assert route2.levels_left(column) == 8


@pytest.mark.parametrize("n_width, p_width, left", [(0.55, 0.675, 7), (0.675, 0.55, 8), (0.68, 0.55, 8),
                                                    (0.685, 0.55, 7)])
def test_levels_left_by_a_column_with_a_short_reach(n_width, p_width, left):
    # With the narrower n finger the licon reaches 1.06 to 1.165 um and comes within li.3 of
    # two tracks wherever it sits. With the fingers swapped it reaches 1.185 to 1.29 um and may
    # sit on 1.19 um, exactly li.3 from the outer tracks, until a wider n finger moves the
    # reach's low end past 1.19 um.
    column = Column("G", finger("XP1", "A", p_width), finger("XN1", "A", n_width))
    assert route2.levels_left(column) == left


# least width and room

def three_columns(p_length=0.15, n_length=0.25):
    return [Column(f"C{index}", Finger(f"XP{index}", f"g{index}", "a", "b", 0, nm(0.42), nm(p_length)),
                   Finger(f"XN{index}", f"g{index}", "c", "d", 0, nm(0.42), nm(n_length)))
            for index in range(3)]


@pytest.mark.parametrize("p_length, n_length", [(0.15, 0.25), (0.25, 0.15)])
def test_least_width_of_three_columns_by_hand(p_length, n_length):
    cells = three_columns(p_length, n_length)
    # licon.11 + licon + licon.5c on each side of a break or at an edge
    contact = 0.055 + 0.17 + 0.06
    gates = 3 * 0.25
    one_break = gates + 1 * 0.21 + 1 * (2 * contact + 0.27) + 2 * (contact + 0.27 / 2)
    no_break = gates + 2 * 0.21 + 2 * (contact + 0.27 / 2)
    assert route2.least_width(cells, 1) == nm(one_break) == nm(2.64)
    assert route2.least_width(cells, 0) == nm(no_break) == nm(2.01)


def test_room_with_no_break_that_fits():
    cells = three_columns()
    # 2.01 um without a break, 2.64 um with one
    assert route2.room(cells, 4).max_breaks == -1
    assert 4 * SITE < route2.least_width(cells, 0) <= 5 * SITE
    assert route2.room(cells, 5).max_breaks == 0
    assert route2.room(cells, 6).max_breaks == 1
    found = route2.room(cells, 6)
    assert found.free == tuple(route2.levels_left(column) for column in cells)
    assert found.gap_levels == len(LEVELS) == 9


# side entry of a window

@pytest.mark.parametrize("side", ["left", "right"])
def test_a_window_edge_terminal_enters_from_the_side(side):
    # w's straps and the li1 between them fill the whole of element 'wall', so e, which
    # enters beside it, must cross it on met1
    wall, inner, edge = (0, 1, -1) if side == "left" else (1, 0, 2)
    nets = [Net("e", [Terminal(edge, "edge"), gate(inner, nm(1.19))]),
            Net("w", [Terminal(wall, "n"), Terminal(wall, "p")])]
    routes = routed(nets, 2)
    e = routes["e"]
    outside = -1 if side == "left" else 1
    assert set(e.levels) == {outside, 0}
    # on met1 at the wall, in one row or in a met1 jog between two
    assert LEVELS[e.levels[outside]][0] == LEVELS[e.levels[0]][0] == "met1"
    assert wall not in e.verticals and inner in e.verticals
    assert (wall, e.levels[0] - len(TRACKS)) in e.met1


# missing or garbled input

def test_a_port_with_no_column_in_the_row_fails():
    edges = [Terminal(-1, "edge"), Terminal(3, "edge")]
    with pytest.raises(ValueError, match="test: route2: port A has no column for its pin"):
        route2.model("test", [Net("A", edges, "input")], 3)
    # its pin may lie outside the columns routed
    assert routed([Net("A", edges, "input", pin_optional=True)], 3)


def test_a_terminal_of_no_known_kind_fails():
    with pytest.raises((TypeError, ValueError)):
        route2.model("test", [Net("g", [Terminal(0, "q"), Terminal(1, "n")])], 3)


def test_an_empty_gate_reach_fails():
    net = Net("g", [gate(0, nm(1.2), nm(1.0)), Terminal(1, "n")])
    with pytest.raises(ValueError):
        routed([net], 2)


def test_a_strap_beyond_the_row_fails():
    net = Net("g", [Terminal(0, "n"), Terminal(7, "n")])
    with pytest.raises(ValueError):
        routed([net], 3)
