"""Solver wrapper: optima agreed by z3 and CP-SAT, and every way a solve must fail."""

import itertools

import pytest
import z3

from grapl import solve as solving
from grapl.model import Model, Not
from grapl.solve import Budget, SolveError, solve, to_cpsat, to_z3

PLENTY = Budget(z3_rlimit=50_000_000, cpsat_conflicts=100_000)


def cover_model(first_cost, second_cost):
    # pick at least one of two items at the given costs
    model = Model("gr_test", "place")
    first = model.bool("first")
    second = model.bool("second")
    model.clause([first, second])
    model.minimize([(first_cost, first), (second_cost, second)])
    return model


def test_small_known_optimum():
    # two of three items at 3, 2 and 4: the cheapest pair is the first two, at 5
    model = Model("gr_test", "place")
    items = [model.bool(name) for name in ("x", "y", "z")]
    model.linear([(1, item) for item in items], ">=", 2)
    model.minimize([(3, items[0]), (2, items[1]), (4, items[2])])
    solution = solve(model, PLENTY)
    assert solution.cost == 5
    assert (solution["x"], solution["y"], solution["z"]) == (1, 1, 0)
    assert solution[items[2]] == 0 and solution[Not(items[2])] == 1
    assert solution.z3_calls == len(solution.trace)
    assert 0 < solution.z3_rlimit <= PLENTY.z3_rlimit


@pytest.mark.parametrize("first_cost, second_cost, chosen", [(1, 2, "first"), (2, 1, "second")])
def test_least_in_both_orders(first_cost, second_cost, chosen):
    solution = solve(cover_model(first_cost, second_cost), PLENTY)
    assert solution.cost == 1
    assert solution[chosen] == 1


def test_proof_one_below_the_optimum():
    # a large objective, so the bounds gallop and then bisect
    model = Model("gr_test", "compact")
    width = model.int("width", 0, 1000)
    model.linear([(1, width)], ">=", 537)
    model.minimize([(1, width)])
    solution = solve(model, PLENTY)
    assert solution.cost == 537 and solution["width"] == 537
    answers = dict(solution.trace)
    assert answers[536] == "unsat"
    assert all(answer == "sat" for bound, answer in solution.trace if bound >= 537)
    assert all(answer == "unsat" for bound, answer in solution.trace if bound < 537)
    assert [bound for bound, _ in solution.trace[:6]] == [0, 1, 2, 4, 8, 16]
    assert solution.z3_calls < 30


def test_negative_lower_bound():
    model = Model("gr_test", "compact")
    offset = model.int("offset", -50, 50)
    model.linear([(1, offset)], ">=", -7)
    model.minimize([(1, offset)], constant=3)
    solution = solve(model, PLENTY)
    assert solution.cost == -4
    assert solution.trace[0] == (-47, "unsat")


def test_optimum_at_the_lower_bound():
    model = Model("gr_test", "compact")
    width = model.int("width", 4, 9)
    model.minimize([(2, width)])
    solution = solve(model, PLENTY)
    assert solution.cost == 8 and solution.trace == [(8, "sat")]


def test_without_objective():
    model = Model("gr_test", "route")
    a = model.bool("a")
    model.clause([Not(a)])
    solution = solve(model, PLENTY)
    assert solution.cost == 0 and solution["a"] == 0


def test_conditional_constraint():
    model = Model("gr_test", "route")
    jump = model.bool("jump")
    track = model.int("track", 0, 5)
    model.linear([(1, track)], ">=", 4, only_if=[Not(jump)])
    model.minimize([(3, jump), (1, track)])
    # with the jump 3 + 0, without it 0 + 4
    solution = solve(model, PLENTY)
    assert solution.cost == 3 and solution["jump"] == 1 and solution["track"] == 0


def unsat_model():
    model = Model("gr_xor2_1", "place")
    a = model.bool("a")
    model.clause([a])
    model.clause([Not(a)])
    model.minimize([(12, a)])
    return model


def test_unsat_names_cell_model_and_solver():
    with pytest.raises(SolveError, match=r"^gr_xor2_1: place: z3: unsat at the last bound 12$"):
        solve(unsat_model(), PLENTY)


def test_cpsat_infeasible(monkeypatch):
    monkeypatch.setattr(solving, "_solve_z3", lambda model, budget, seed: (0, {}, 1, 1, []))
    with pytest.raises(SolveError, match=r"^gr_xor2_1: place: cp-sat: infeasible$"):
        solve(unsat_model(), PLENTY)


def pigeons(holes):
    # one more pigeon than holes: unsat for z3 and a search for CP-SAT
    model = Model("gr_test", "place")
    sits = {(pigeon, hole): model.bool(f"p{pigeon}h{hole}")
            for pigeon in range(holes + 1) for hole in range(holes)}
    for pigeon in range(holes + 1):
        model.clause([sits[pigeon, hole] for hole in range(holes)])
    for hole in range(holes):
        for one, other in itertools.combinations(range(holes + 1), 2):
            model.clause([Not(sits[one, hole]), Not(sits[other, hole])])
    return model


def test_z3_budget_of_one_step():
    with pytest.raises(SolveError, match=r"^gr_test: place: z3: budget of 1 rlimit spent at bound 0$"):
        solve(pigeons(6), Budget(z3_rlimit=1, cpsat_conflicts=100_000))


def test_z3_budget_exactly_spent():
    model = cover_model(2, 3)
    used = solve(model, PLENTY).z3_rlimit
    assert solve(model, Budget(z3_rlimit=used, cpsat_conflicts=100_000)).z3_rlimit == used
    with pytest.raises(SolveError, match=f"z3: budget of {used - 1} rlimit spent"):
        solve(model, Budget(z3_rlimit=used - 1, cpsat_conflicts=100_000))


def test_z3_budget_above_its_counter():
    with pytest.raises(SolveError, match="z3: budget of 4294967296 rlimit is above"):
        solve(cover_model(1, 2), Budget(z3_rlimit=2**32, cpsat_conflicts=100_000))
    assert solve(cover_model(1, 2), Budget(z3_rlimit=2**32 - 1, cpsat_conflicts=100_000)).cost == 1


def test_z3_empty_budget():
    with pytest.raises(SolveError, match="z3: budget of 0 rlimit spent before bound"):
        solve(cover_model(1, 2), Budget(z3_rlimit=0, cpsat_conflicts=100_000))


def test_cpsat_budget_of_one_step(monkeypatch):
    monkeypatch.setattr(solving, "_solve_z3", lambda model, budget, seed: (0, {}, 1, 1, []))
    with pytest.raises(SolveError, match=r"^gr_test: place: cp-sat: unknown within 1 conflicts$"):
        solve(pigeons(8), Budget(z3_rlimit=50_000_000, cpsat_conflicts=1))


def test_cpsat_optimum_not_proved():
    # eight pigeons in eight holes at uneven costs: one conflict finds a solution
    # but cannot prove it optimal, and a full budget finds the optimum of 4
    model = Model("gr_test", "place")
    holes = 8
    sits = {(pigeon, hole): model.bool(f"p{pigeon}h{hole}") for pigeon in range(holes) for hole in range(holes)}
    for pigeon in range(holes):
        model.exactly_one([sits[pigeon, hole] for hole in range(holes)])
    for hole in range(holes):
        model.linear([(1, sits[pigeon, hole]) for pigeon in range(holes)], "<=", 1)
    model.minimize([((pigeon * hole) % 7, sits[pigeon, hole]) for pigeon in range(holes) for hole in range(holes)])
    with pytest.raises(SolveError, match=r"^gr_test: place: cp-sat: optimum not proved within 1 conflicts$"):
        solving._solve_cpsat(model, Budget(z3_rlimit=1, cpsat_conflicts=1), 1)
    solution = solve(model, PLENTY)
    assert solution.cost == 4

    # the measured count is enough, one fewer is not
    used = solution.cpsat_conflicts
    assert solving._solve_cpsat(model, Budget(z3_rlimit=1, cpsat_conflicts=used), 1)[0] == 4
    with pytest.raises(SolveError, match=f"within {used - 1} conflicts"):
        solving._solve_cpsat(model, Budget(z3_rlimit=1, cpsat_conflicts=used - 1), 1)


@pytest.mark.parametrize("side, message", [
    ("_solve_cpsat", "z3 cost 1, cp-sat cost 2"),
    ("_solve_z3", "z3 cost 0, cp-sat cost 1"),
])
def test_disagreement_names_both_costs(monkeypatch, side, message):
    if side == "_solve_cpsat":
        monkeypatch.setattr(solving, side, lambda model, budget, seed: (2, {}, 0, 0))
    else:
        monkeypatch.setattr(solving, side, lambda model, budget, seed: (0, {}, 1, 1, []))
    with pytest.raises(SolveError, match=f"^gr_test: place: z3 and cp-sat disagree: {message}$"):
        solve(cover_model(1, 2), PLENTY)


def test_broken_solution_is_refused(monkeypatch):
    monkeypatch.setattr(solving, "_z3_values", lambda model, solver, variables: {"first": 0, "second": 0})
    with pytest.raises(SolveError, match="z3: the solution breaks the model"):
        solve(cover_model(1, 2), PLENTY)


def tour_model(distance):
    nodes = len(distance)
    model = Model("gr_test", "place")
    arcs = {(tail, head): model.bool(f"arc_{tail}_{head}")
            for tail in range(nodes) for head in range(nodes) if tail != head}
    model.circuit([(tail, head, literal) for (tail, head), literal in arcs.items()])
    model.minimize([(distance[tail][head], literal) for (tail, head), literal in arcs.items()])
    return model, arcs


def test_circuit_of_one_node():
    model = Model("gr_test", "place")
    loop = model.bool("loop")
    model.circuit([(0, 0, loop)])
    model.minimize([(5, loop)])
    solution = solve(model, PLENTY)
    assert solution.cost == 5 and solution["loop"] == 1


def test_circuit_of_two_nodes():
    model, arcs = tour_model([[0, 3], [4, 0]])
    solution = solve(model, PLENTY)
    assert solution.cost == 7
    assert all(solution[literal] == 1 for literal in arcs.values())


def test_circuit_without_subtours():
    # two clusters of three nodes: cheap inside (1), dear between (10). Two triangles
    # would cost 6, so a wrong subtour cut shows; the best tour is checked by enumeration.
    nodes = 6
    distance = [[0 if tail == head else 1 if tail // 3 == head // 3 else 10 + (tail + 2 * head) % 3
                 for head in range(nodes)] for tail in range(nodes)]
    best = min(sum(distance[tour[index]][tour[(index + 1) % nodes]] for index in range(nodes))
               for tour in ([0] + list(rest) for rest in itertools.permutations(range(1, nodes))))
    model, arcs = tour_model(distance)
    solution = solve(model, PLENTY)
    assert solution.cost == best == 24
    chosen = {tail: head for (tail, head), literal in arcs.items() if solution[literal]}
    node, seen = 0, []
    for _ in range(nodes):
        node = chosen[node]
        seen.append(node)
    assert sorted(seen) == list(range(nodes))


def test_translators():
    model = cover_model(1, 2)
    solver, variables, bounded = to_z3(model, bound=0)
    assert solver.check() == z3.unsat
    solver, variables, bounded = to_z3(model, bound=1)
    assert solver.check() == z3.sat
    assert set(variables) == {"first", "second"}

    cp, variables = to_cpsat(model)
    assert cp.Validate() == "" and set(variables) == {"first", "second"}


def test_infeasible_carries_both_solvers_counts():
    from grapl.solve import Infeasible
    with pytest.raises(Infeasible) as caught:
        solve(unsat_model(), PLENTY)
    assert caught.value.counts["z3_calls"] >= 1 and caught.value.counts["z3_rlimit"] > 0
    assert "cpsat_conflicts" in caught.value.counts


def test_z3_unsat_but_cpsat_solves_is_a_disagreement(monkeypatch):
    from grapl.solve import Infeasible

    def unsat(model, budget, seed):
        raise Infeasible("gr_xor2_1: place: z3: unsat at the last bound 12")

    model = Model("gr_xor2_1", "place")
    model.minimize([(1, model.bool("a"))])
    monkeypatch.setattr(solving, "_solve_z3", unsat)
    with pytest.raises(SolveError, match="z3 and cp-sat disagree") as caught:
        solve(model, PLENTY)
    assert not isinstance(caught.value, Infeasible)


# Confirmed solves: CP-SAT first, then z3 proves the same optimum from both sides.

def width_model(least):
    model = Model("gr_test", "compact")
    width = model.int("width", 0, 1000)
    model.linear([(1, width)], ">=", least)
    model.minimize([(1, width)])
    return model


def test_confirmed_optimum_takes_two_z3_calls():
    solution = solve(width_model(537), PLENTY, confirm=True)
    assert solution.cost == 537 and solution["width"] == 537
    assert solution.trace == [(536, "unsat"), (537, "sat")]
    assert solution.z3_calls == 2 and solution.z3_rlimit > 0


def test_confirmed_optimum_at_the_lower_bound_takes_one():
    solution = solve(width_model(0), PLENTY, confirm=True)
    assert solution.cost == 0 and solution.trace == [(0, "sat")]


def test_a_floor_stands_for_the_proof_below_it():
    solution = solve(width_model(537), PLENTY, floor=537, confirm=True)
    assert solution.trace == [(537, "sat")]
    rising = solve(width_model(537), PLENTY, floor=530)
    assert rising.trace[0] == (530, "unsat") and rising.cost == 537


@pytest.mark.parametrize("claimed, message", [(538, "z3 cost 537, cp-sat cost 538"),
                                              (536, "z3 cost 537, cp-sat cost 536")])
def test_a_claim_z3_cannot_confirm_is_a_disagreement(monkeypatch, claimed, message):
    monkeypatch.setattr(solving, "_solve_cpsat", lambda model, budget, seed: (claimed, {}, 0, 0))
    with pytest.raises(SolveError, match=f"^gr_test: compact: z3 and cp-sat disagree: {message}$"):
        solve(width_model(537), PLENTY, confirm=True)


def test_confirmed_infeasible_needs_both_proofs(monkeypatch):
    with pytest.raises(solving.Infeasible, match=r"^gr_xor2_1: place: z3: unsat at the last bound 12$") as caught:
        solve(unsat_model(), PLENTY, confirm=True)
    assert caught.value.counts["z3_calls"] == 1 and "cpsat_conflicts" in caught.value.counts

    def infeasible(model, budget, seed):
        raise solving.Infeasible("gr_test: compact: cp-sat: infeasible", {"cpsat_conflicts": 0})
    monkeypatch.setattr(solving, "_solve_cpsat", infeasible)
    with pytest.raises(SolveError, match=r"^gr_test: compact: z3 and cp-sat disagree: "
                                         r"cp-sat is infeasible, z3 found cost 537$"):
        solve(width_model(537), PLENTY, confirm=True)


def test_confirmed_solve_keeps_its_budget():
    with pytest.raises(SolveError, match=r"^gr_test: place: z3: budget of 1 rlimit spent at bound 0$"):
        solve(pigeons(6), Budget(z3_rlimit=1, cpsat_conflicts=100_000), confirm=True)


def two_rows_model():
    # two ways to reach the optimum of 2: a and b, or c alone with its weight
    model = Model("gr_test", "place")
    a, b, c = model.bool("a"), model.bool("b"), model.bool("c")
    model.clause([a, c])
    model.clause([b, c])
    model.minimize([(1, a), (1, b), (2, c)])
    return model


@pytest.mark.parametrize("hint", [{"a": 1, "b": 1, "c": 0}, {"a": 0, "b": 0, "c": 1}])
def test_z3_takes_the_cpsat_row_it_confirms(monkeypatch, hint):
    monkeypatch.setattr(solving, "_solve_cpsat", lambda model, budget, seed: (2, dict(hint), 0, 0))
    solution = solve(two_rows_model(), PLENTY, confirm=True)
    assert solution.cost == 2 and solution.values == hint
    assert solution.trace == [(1, "unsat"), (2, "sat")] and solution.z3_calls == 2


@pytest.mark.parametrize("hint", [{"a": 0, "b": 1, "c": 0}, {"a": 1, "b": 1, "c": 1}])
def test_a_hint_z3_refuses_leaves_z3_its_own_search(monkeypatch, hint):
    # the first breaks a clause, the second costs 4
    monkeypatch.setattr(solving, "_solve_cpsat", lambda model, budget, seed: (2, dict(hint), 0, 0))
    solution = solve(two_rows_model(), PLENTY, confirm=True)
    assert solution.cost == 2 and solution.values != hint
    assert solution.trace[-1] == (2, "sat") and solution.z3_calls == 3
