"""Solver-neutral model: variables, argument checks, bounds and the solution check."""

import pytest

from grapl.model import Model, Not, literal_value


def test_variables():
    model = Model("gr_test", "place")
    flag = model.bool("flag")
    count = model.int("count", -3, 7)
    assert flag.is_bool and not count.is_bool
    assert (count.lo, count.hi) == (-3, 7)
    assert model.int("unit", 0, 1).is_bool


def test_names_are_unique():
    model = Model("gr_test", "place")
    model.bool("x")
    with pytest.raises(ValueError, match="gr_test: place: variable 'x' is defined twice"):
        model.int("x", 0, 4)


@pytest.mark.parametrize("lo, hi", [(0.0, 3), (0, 2.5), (True, 3)])
def test_integer_bounds_only(lo, hi):
    with pytest.raises(TypeError):
        Model("gr_test", "place").int("x", lo, hi)


def test_empty_range():
    model = Model("gr_test", "place")
    model.int("x", 4, 4)
    with pytest.raises(ValueError, match="empty range"):
        model.int("y", 5, 4)


def test_negation():
    model = Model("gr_test", "place")
    flag = model.bool("flag")
    assert Not(Not(flag)) is flag
    assert Not(flag) == Not(flag)
    assert literal_value(Not(flag), {"flag": 1}) == 0
    assert literal_value(Not(flag), {"flag": 0}) == 1
    with pytest.raises(TypeError):
        Not(model.int("count", 0, 3))


def test_refused_arguments():
    model = Model("gr_test", "place")
    x = model.int("x", 0, 9)
    flag = model.bool("flag")
    stranger = Model("gr_test", "route").bool("flag")
    with pytest.raises(ValueError, match="unknown operator"):
        model.linear([(1, x)], "<", 3)
    with pytest.raises(TypeError):
        model.linear([(1.5, x)], "<=", 3)
    with pytest.raises(TypeError):
        model.linear([(1, x)], "<=", 3.0)
    with pytest.raises(ValueError, match="not a variable of this model"):
        model.linear([(1, stranger)], "<=", 3)
    with pytest.raises(TypeError, match="not a boolean literal"):
        model.clause([x])
    with pytest.raises(TypeError, match="not a boolean literal"):
        model.linear([(1, x)], "<=", 3, only_if=[x])
    with pytest.raises(ValueError, match="not a variable of this model"):
        model.clause([flag, stranger])


def test_circuit_arguments():
    model = Model("gr_test", "place")
    arcs = {(tail, head): model.bool(f"a{tail}{head}") for tail in range(3) for head in range(3)}
    with pytest.raises(ValueError, match="self-loop"):
        model.circuit([(0, 0, arcs[0, 0]), (0, 1, arcs[0, 1]), (1, 0, arcs[1, 0])])
    with pytest.raises(ValueError, match="given twice"):
        model.circuit([(0, 1, arcs[0, 1]), (0, 1, arcs[1, 1]), (1, 0, arcs[1, 0])])
    with pytest.raises(ValueError, match="node 1 lacks an arc"):
        model.circuit([(0, 2, arcs[0, 2]), (2, 0, arcs[2, 0])])
    with pytest.raises(ValueError, match="bad node"):
        model.circuit([(0, -1, arcs[0, 1]), (1, 0, arcs[1, 0])])
    with pytest.raises(ValueError, match="at least one arc"):
        model.circuit([])
    model.circuit([(0, 0, arcs[0, 0])])
    assert model.circuits[0][0] == 1


def test_bounds_from_ranges():
    model = Model("gr_test", "compact")
    x = model.int("x", 0, 4)
    y = model.int("y", 1, 3)
    model.minimize([(3, x), (-2, y)], 5)
    # lowest 5 + 3*0 - 2*3, highest 5 + 3*4 - 2*1
    assert (model.lower_bound(), model.upper_bound()) == (-1, 15)
    assert model.cost({"x": 2, "y": 2}) == 7


def test_negated_terms_move_to_the_constant():
    model = Model("gr_test", "place")
    flag = model.bool("flag")
    model.minimize([(4, Not(flag))])
    assert (model.lower_bound(), model.upper_bound()) == (0, 4)
    assert model.cost({"flag": 0}) == 4 and model.cost({"flag": 1}) == 0

    model.linear([(2, Not(flag))], ">=", 2)
    assert model.violations({"flag": 1}) and not model.violations({"flag": 0})


def test_objective_once():
    model = Model("gr_test", "place")
    flag = model.bool("flag")
    model.minimize([(1, flag)])
    with pytest.raises(ValueError, match="objective is set twice"):
        model.minimize([(2, flag)])


def test_no_objective():
    model = Model("gr_test", "place")
    model.bool("flag")
    assert (model.lower_bound(), model.upper_bound()) == (0, 0)


def test_violations():
    model = Model("gr_test", "route")
    a = model.bool("a")
    b = model.bool("b")
    x = model.int("x", 0, 10)
    model.linear([(1, x)], ">=", 6, only_if=[a, Not(b)])
    model.clause([a, b])
    model.exactly_one([a, b])

    assert model.violations({"a": 1, "b": 0, "x": 6}) == []
    assert model.violations({"a": 0, "b": 1, "x": 0}) == []      # enforcement off
    assert len(model.violations({"a": 1, "b": 0, "x": 5})) == 1
    assert len(model.violations({"a": 1, "b": 1, "x": 0})) == 1  # exactly-one only
    assert len(model.violations({"a": 0, "b": 0, "x": 0})) == 2  # clause and exactly-one
    assert model.violations({"a": 1, "b": 0, "x": 11}) == ["x = 11 is outside 0..10"]
    assert model.violations({"a": 1, "b": 0}) == ["x has no integer value"]


def test_circuit_violations():
    model = Model("gr_test", "place")
    arcs = {(tail, head): model.bool(f"a{tail}{head}")
            for tail in range(4) for head in range(4) if tail != head}
    model.circuit([(tail, head, literal) for (tail, head), literal in arcs.items()])

    def values(chosen):
        return {f"a{tail}{head}": int((tail, head) in chosen) for tail, head in arcs}

    assert model.violations(values({(0, 2), (2, 1), (1, 3), (3, 0)})) == []
    assert "not one tour" in model.violations(values({(0, 1), (1, 0), (2, 3), (3, 2)}))[0]
    assert "exactly one successor" in model.violations(values({(0, 1), (1, 2), (2, 3)}))[0]
    assert "exactly one successor" in model.violations(values({(0, 1), (0, 2), (1, 2), (2, 3), (3, 0)}))[0]
