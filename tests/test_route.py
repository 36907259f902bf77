# Routing model: options, occupancy and solved routes on small channels.

import pytest

from grapl import route
from grapl.solve import Budget, SolveError, solve
from grapl.template import HALF_LI, LI_SPACE, MCON_HALF, TRACKS, blocked, grid_points, stub

BUDGET = Budget(z3_rlimit=5_000_000, cpsat_conflicts=10_000)


def gate_net(name, elements, direction=None):
    return route.Net(name, [route.Terminal(e, "gate") for e in elements], direction)


def solved(nets, gate_tracks=(0, 1)):
    model, decode = route.model("test", nets, gate_tracks)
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


def test_output_pin_on_a_p_strap_needs_two_grid_rows():
    net = route.Net("X", [route.Terminal(3, "p")], "output")
    tracks = {option.track for option in route.options(net, (0, 1))}
    for track in range(len(TRACKS)):
        assert (track in tracks) == (len(grid_points(*stub("p", track))) >= 2)
    assert tracks and tracks != set(range(len(TRACKS)))


def test_input_without_a_gate_fails():
    with pytest.raises(ValueError, match="drives no gate"):
        route.options(route.Net("A", [route.Terminal(0, "n")], "input"), (0, 1))


def test_output_without_a_strap_fails():
    with pytest.raises(ValueError, match="no diffusion strap"):
        route.options(gate_net("X", [1], "output"), (0, 1))


def test_gate_nets_stay_on_gate_tracks():
    net = gate_net("g", [1, 3])
    assert {option.track for option in route.options(net, (1,))} == {1}


def test_two_overlapping_gate_nets_share_the_gate_tracks_on_li1():
    cost, routes = solved([gate_net("a", [1, 5]), gate_net("b", [3, 7])])
    assert cost == 0
    assert {routes["a"].track, routes["b"].track} == {0, 1}


def test_third_overlapping_gate_net_has_no_room():
    nets = [gate_net("a", [1, 5]), gate_net("b", [1, 5]), gate_net("c", [1, 5])]
    with pytest.raises(SolveError, match="test: route"):
        solved(nets)


def test_full_column_forces_a_crossing_net_onto_met1():
    nets = [
        route.Net("x", [route.Terminal(4, "n"), route.Terminal(4, "p")]),
        route.Net("y", [route.Terminal(2, "n"), route.Terminal(6, "p")]),
    ]
    cost, routes = solved(nets)
    assert cost == 2
    assert routes["y"].jumper and routes["y"].row is None and not routes["x"].jumper


def test_one_row_net_may_run_over_its_row():
    nets = [
        route.Net("x", [route.Terminal(4, "n"), route.Terminal(4, "p")]),
        route.Net("y", [route.Terminal(2, "n"), route.Terminal(6, "n")]),
    ]
    cost, routes = solved(nets)
    assert cost == 1
    assert routes["y"].row == "n"
