# Routing model: options, occupancy, pin access, crowding and solved routes on small channels.

import pytest

from grapl import route
from grapl.model import Model
from grapl.route import ACCESS_CLEAR, CROWD_COST, JUMPER_COST, RISER_COST, ROW_COST, Option
from grapl.solve import Budget, solve
from grapl.template import HALF_LI, LI_SPACE, MCON_HALF, ROW_MET1, TRACKS, blocked, contact_range, grid_points

BUDGET = Budget(z3_rlimit=5_000_000, cpsat_conflicts=10_000)

# a column with a 0.42 um nfet and a 0.55 um pfet
REACH = contact_range(420, 550)


def gate_net(name, elements, direction=None):
    return route.Net(name, [route.Terminal(e, "gate", REACH) for e in elements], direction)


def solved(nets, fixed=frozenset()):
    model, decode = route.model("test", nets, fixed)
    solution = solve(model, BUDGET)
    return solution.cost, decode(solution)


def test_blocked_just_clear_and_just_inside():
    top = TRACKS[1] - HALF_LI - LI_SPACE
    assert 1 not in blocked(0, top)
    assert 1 in blocked(0, top + 5)
    bottom = TRACKS[1] + HALF_LI + LI_SPACE
    assert 1 not in blocked(bottom, bottom + 100)
    assert 1 in blocked(bottom - 5, bottom + 100)


def test_grid_points_need_a_whole_mcon():
    y = 1190
    assert grid_points(y - MCON_HALF, y + MCON_HALF) == [y]
    assert grid_points(y - MCON_HALF + 5, y + MCON_HALF) == []
    assert grid_points(y - MCON_HALF, y + MCON_HALF - 5) == []


def test_contact_range_of_the_first_cells():
    # licon.14 above the 0.42 um nfet, licon.9 + psdm.5a below the 0.55 um pfet
    assert REACH == (235 + 420 + 85 + 190, 2160 - 550 - 85 - 235)


def test_a_gate_licon_sits_on_its_track_or_as_near_as_the_column_allows():
    terminal = route.Terminal(3, "gate", REACH)
    assert route.piece(terminal, 0) == (TRACKS[0] - HALF_LI, TRACKS[0] + HALF_LI)
    low, high = route.piece(terminal, 2)
    assert (low, high) == (REACH[1] - HALF_LI, TRACKS[2] + HALF_LI)
    assert blocked(low, high) == {1, 2}
    # over the n row the licon sits as low as it can, and the li1 runs down to the met1's via
    assert route.piece(terminal, None, "n") == (ROW_MET1["n"] - HALF_LI, REACH[0] + HALF_LI)


def test_output_pin_options_hold_their_access_row():
    net = route.Net("X", [route.Terminal(3, "p")], "output")
    found = route.options(net)
    assert found
    for option in found:
        extent = route.piece(route.Terminal(3, "p"), option.track, option.row)
        points = grid_points(*extent)
        assert len(points) >= 2 and option.access in points and option.pin == 3
    # a p strap alone holds one grid row, so a run over its own row gives it no pin
    assert not [option for option in found if option.row == "p"]


def test_access_keeps_met1_clear_just_past_its_reach():
    assert route.access_places(4, TRACKS[1] - ACCESS_CLEAR) == {(4, "n")} | {
        (4, track) for track, y in enumerate(TRACKS) if abs(y - (TRACKS[1] - ACCESS_CLEAR)) < ACCESS_CLEAR}
    assert (4, 1) not in route.access_places(4, TRACKS[1] - ACCESS_CLEAR)
    assert (4, 1) in route.access_places(4, TRACKS[1] - ACCESS_CLEAR + 5)
    assert route.access_places(4, 850) == {(4, 0), (4, "n")}
    assert route.access_places(4, 1190) == {(4, 0), (4, 1)}


def test_a_pin_keeps_its_access_clear_of_its_own_met1():
    net = gate_net("A", [1, 5], "input")
    offered = [option for option in route.options(net) if option.jumper]
    assert offered
    for option in offered:
        keep_out = route.access_places(option.pin, option.access)
        run = {(element, option.row if option.row else option.track) for element in range(1, 6)}
        assert keep_out <= option.met1 and not keep_out & run


def test_input_without_a_gate_fails():
    with pytest.raises(ValueError, match="drives no gate"):
        route.options(route.Net("A", [route.Terminal(0, "n")], "input"))


def test_output_without_a_strap_fails():
    with pytest.raises(ValueError, match="no diffusion strap"):
        route.options(gate_net("X", [1], "output"))


def test_options_through_a_rail_strap_are_left_out():
    # a p strap that rises to met1 over the n row would cross the VGND strap at its column
    net = route.Net("x", [route.Terminal(2, "p"), route.Terminal(6, "n")])
    rises = [option for option in route.options(net) if option.row == "n"]
    assert rises and not [option for option in route.options(net, frozenset({(2, "n")})) if option.row == "n"]


def test_full_column_forces_a_crossing_net_onto_met1():
    nets = [
        route.Net("x", [route.Terminal(4, "n"), route.Terminal(4, "p")]),
        route.Net("y", [route.Terminal(2, "n"), route.Terminal(6, "p")]),
    ]
    cost, routes = solved(nets)
    assert routes["y"].jumper and not routes["x"].jumper
    # a channel jumper, or met1 over the n row with one riser to the p strap
    assert cost == min(JUMPER_COST, ROW_COST + RISER_COST)


def test_one_row_net_may_run_over_its_row():
    nets = [
        route.Net("x", [route.Terminal(4, "n"), route.Terminal(4, "p")]),
        route.Net("y", [route.Terminal(2, "n"), route.Terminal(6, "n")]),
    ]
    cost, routes = solved(nets)
    assert cost == ROW_COST
    assert routes["y"].row == "n"


def crowd_cost(first, second, fixed=frozenset()):
    model = Model("test", "route")
    choices = {}
    for name, upright in (("a", first), ("b", second)):
        literal = model.bool(f"{name}.o0")
        model.exactly_one([literal])
        choices[name] = [(literal, Option(0, False, None, None, frozenset(), frozenset(), upright=frozenset(upright)))]
    crowded = route.crowding(model, choices, fixed)
    model.minimize([(CROWD_COST, literal) for literal in crowded])
    return solve(model, BUDGET).cost


def test_upright_li1_facing_across_neighbouring_columns_costs():
    assert crowd_cost({(2, 0)}, {(3, 0)}) == CROWD_COST
    assert crowd_cost({(3, 0)}, {(2, 0)}) == CROWD_COST
    assert crowd_cost({(2, 0)}, {(3, 1)}) == 0
    assert crowd_cost({(2, 0)}, {(4, 0)}) == 0
    assert crowd_cost({(2, "n")}, set(), fixed=frozenset({(3, "n")})) == CROWD_COST
