"""Solves one Model with z3 and with CP-SAT, and insists that both find the same optimum.

z3 answers "is there a solution with objective <= k" for a rising k and returns the
first sat bound, with the unsat answer one below it as the proof. CP-SAT minimises the
same model directly. Asked to confirm, CP-SAT answers first, and z3 checks only the bound
below its optimum and the optimum itself. Both run on one thread with a fixed seed and a
counted budget, so a rebuild draws the same layout, and every failure names the cell, the
model and the solver.
"""

from dataclasses import dataclass, field

import z3
from ortools.sat.python import cp_model

from grapl.model import Model, Not, Var, literal_value

# bounds tried one at a time before the step starts doubling
UNIT_STEPS = 3

# what CP-SAT claims of a model it proved has no solution
INFEASIBLE = "infeasible"


@dataclass
class Budget:
    z3_rlimit: int
    cpsat_conflicts: int


class SolveError(Exception):
    pass


class Infeasible(SolveError):
    """Both solvers proved that the model has no solution; counts holds what the proofs used."""

    def __init__(self, message, counts=None):
        super().__init__(message)
        self.counts = counts or {}


@dataclass
class Solution:
    cost: int
    values: dict
    z3_calls: int
    z3_rlimit: int
    cpsat_conflicts: int
    cpsat_branches: int
    trace: list = field(default_factory=list)    # (bound, "sat" or "unsat") per z3 call

    def __getitem__(self, var_or_name) -> int:
        if isinstance(var_or_name, (Var, Not)):
            return literal_value(var_or_name, self.values)
        return self.values[var_or_name]


def _where(model, solver):
    return f"{model.cell}: {model.name}: {solver}"


# z3

def _z3_linear(terms, op, rhs, variables, ctx):
    if all(var.is_bool for _, var in terms):
        # pseudo-Boolean form, with negative coefficients moved onto negated literals
        pairs = []
        for coef, var in terms:
            if coef > 0:
                pairs.append((variables[var.name], coef))
            elif coef < 0:
                pairs.append((z3.Not(variables[var.name]), -coef))
                rhs -= coef
        if not pairs:
            return z3.BoolVal({"<=": 0 <= rhs, ">=": 0 >= rhs, "==": rhs == 0}[op], ctx)
        if op == "<=":
            return z3.PbLe(pairs, rhs)
        if op == ">=":
            return z3.PbGe(pairs, rhs)
        return z3.PbEq(pairs, rhs)

    parts = []
    for coef, var in terms:
        value = variables[var.name]
        if var.is_bool:
            parts.append(z3.If(value, z3.IntVal(coef, ctx), z3.IntVal(0, ctx)))
        else:
            parts.append(z3.IntVal(coef, ctx) * value)
    total = z3.Sum(parts) if parts else z3.IntVal(0, ctx)
    bound = z3.IntVal(rhs, ctx)
    if op == "<=":
        return total <= bound
    if op == ">=":
        return total >= bound
    return total == bound


def to_z3(model: Model, bound=None, ctx=None):
    """Returns (solver, variables by name, bound constraint maker) for `model`.

    With `bound`, the objective is also held at or below it.
    """
    ctx = ctx or z3.Context()
    solver = z3.Solver(ctx=ctx)
    variables = {}
    for name, var in model.vars.items():
        if var.is_bool:
            variables[name] = z3.Bool(name, ctx)
        else:
            variables[name] = z3.Int(name, ctx)
            solver.add(variables[name] >= var.lo, variables[name] <= var.hi)

    def literal(item):
        if isinstance(item, Not):
            return z3.Not(variables[item.var.name])
        return variables[item.name]

    for terms, op, rhs, only_if in model.linears:
        constraint = _z3_linear(terms, op, rhs, variables, ctx)
        if only_if:
            constraint = z3.Implies(z3.And([literal(item) for item in only_if]), constraint)
        solver.add(constraint)

    for literals in model.clauses:
        solver.add(z3.Or([literal(item) for item in literals]) if literals else z3.BoolVal(False, ctx))

    for literals in model.exactly_ones:
        if literals:
            solver.add(z3.PbEq([(literal(item), 1) for item in literals], 1))
        else:
            solver.add(z3.BoolVal(False, ctx))

    # Circuits: one successor and one predecessor per node, and positions that rise by
    # one along every chosen arc except those into node 0, so no subtour survives.
    for index, (nodes, arcs) in enumerate(model.circuits):
        position = [z3.Int(f"__circuit{index}_position{node}", ctx) for node in range(nodes)]
        solver.add(position[0] == 0)
        for node in range(1, nodes):
            solver.add(position[node] >= 1, position[node] <= nodes - 1)
        for node in range(nodes):
            leaving = [(literal(item), 1) for tail, _, item in arcs if tail == node]
            entering = [(literal(item), 1) for _, head, item in arcs if head == node]
            solver.add(z3.PbEq(leaving, 1), z3.PbEq(entering, 1))
        for tail, head, item in arcs:
            if head != 0:
                solver.add(z3.Implies(literal(item), position[head] == position[tail] + 1))

    def bounded(limit):
        return _z3_linear(model.objective, "<=", limit - model.constant, variables, ctx)

    if bound is not None:
        solver.add(bounded(bound))
    return solver, variables, bounded


def _z3_values(model, solver, variables):
    found = solver.model()
    values = {}
    for name, var in model.vars.items():
        value = found.eval(variables[name], model_completion=True)
        if var.is_bool:
            values[name] = 1 if z3.is_true(value) else 0
        else:
            values[name] = value.as_long()
    return values


def _rlimit_count(solver, where):
    statistics = solver.statistics()
    if "rlimit count" not in statistics.keys():
        raise SolveError(f"{where}: the solver statistics have no rlimit count")
    return statistics.get_key_value("rlimit count")


def _solve_z3(model, budget, seed, floor=None, claim=None, hint=None):
    where = _where(model, "z3")
    # z3 takes rlimit as a 32-bit count
    if budget.z3_rlimit >= 2**32:
        raise SolveError(f"{where}: budget of {budget.z3_rlimit} rlimit is above z3's limit of {2**32 - 1}")
    z3.set_param("smt.random_seed", seed)
    z3.set_param("sat.random_seed", seed)
    solver, variables, bounded = to_z3(model)
    solver.set("random_seed", seed)
    solver.set("threads", 1)

    lowest = model.lower_bound() if floor is None else max(model.lower_bound(), floor)
    highest = model.upper_bound()
    state = {"used": 0, "calls": 0, "trace": []}

    def check(limit, given=None):
        remaining = budget.z3_rlimit - state["used"]
        # An rlimit of 0 means no limit to z3, so an empty budget stops here.
        if remaining <= 0:
            raise SolveError(f"{where}: budget of {budget.z3_rlimit} rlimit spent before bound {limit}")
        before = _rlimit_count(solver, where)
        solver.push()
        solver.add(bounded(limit))
        for name, value in (given or {}).items():
            variable = variables[name]
            ctx = variable.ctx
            solver.add(variable == (z3.BoolVal(bool(value), ctx) if model.vars[name].is_bool
                                    else z3.IntVal(value, ctx)))
        solver.set("rlimit", remaining)
        answer = solver.check()
        state["used"] += _rlimit_count(solver, where) - before
        state["calls"] += 1
        # z3 checks its limit only now and then, so a call may run a little past it
        # and still answer. The count is held to the budget here as well.
        if answer == z3.unknown or state["used"] > budget.z3_rlimit:
            reason = solver.reason_unknown() if answer == z3.unknown else "over budget"
            solver.pop()
            if state["used"] >= budget.z3_rlimit or reason in ("canceled", "max. resource limit exceeded"):
                raise SolveError(f"{where}: budget of {budget.z3_rlimit} rlimit spent at bound {limit}")
            raise SolveError(f"{where}: unknown at bound {limit} ({reason})")
        values = _z3_values(model, solver, variables) if answer == z3.sat else None
        solver.pop()
        state["trace"].append((limit, "sat" if values is not None else "unsat"))
        return values

    # A claimed optimum c is confirmed by unsat at c - 1 (unless the floor or the bounds already
    # prove it) and sat at c; any other answer carries on as a search of z3's own. A claim that
    # the model is infeasible is confirmed by unsat at the last bound.
    last_unsat = None
    limit = lowest
    if claim is INFEASIBLE:
        limit = highest
    elif claim is not None:
        if lowest <= claim - 1 < highest:
            values = check(claim - 1)
            if values is not None:
                highest = model.cost(values)
                limit = lowest
            else:
                last_unsat = claim - 1
                limit = claim
        elif claim - 1 < lowest:
            limit = lowest
    # Finding a row that meets the claim can cost z3 far more than the proof below it, so z3
    # first checks the other solver's answer against its own encoding. Where that answer does
    # not hold in z3, z3 searches on its own, and the caller reports the disagreement.
    if hint is not None and limit == claim:
        values = check(limit, hint)
        if values is not None and model.cost(values) == claim and not model.violations(values):
            return claim, values, state["calls"], state["used"], state["trace"]
    step = 1
    while True:
        values = check(limit)
        if values is not None:
            break
        if limit >= highest:
            raise Infeasible(f"{where}: unsat at the last bound {highest}",
                             {"z3_calls": state["calls"], "z3_rlimit": state["used"]})
        last_unsat = limit
        if state["calls"] >= UNIT_STEPS:
            step *= 2
        limit = min(limit + step, highest)
    best = values
    first_sat = model.cost(values)

    # bisect between the last unsat and the first sat bound
    while last_unsat is not None and first_sat - last_unsat > 1:
        middle = (last_unsat + first_sat) // 2
        values = check(middle)
        if values is None:
            last_unsat = middle
        else:
            best = values
            first_sat = model.cost(values)

    broken = model.violations(best)
    if broken:
        raise SolveError(f"{where}: the solution breaks the model: {broken[0]}")
    return first_sat, best, state["calls"], state["used"], state["trace"]


# CP-SAT

def to_cpsat(model: Model):
    """Returns (CpModel, variables by name) for `model`."""
    cp = cp_model.CpModel()
    variables = {}
    for name, var in model.vars.items():
        if var.is_bool:
            variables[name] = cp.NewBoolVar(name)
        else:
            variables[name] = cp.NewIntVar(var.lo, var.hi, name)

    def literal(item):
        if isinstance(item, Not):
            return variables[item.var.name].Not()
        return variables[item.name]

    def expression(terms):
        return sum((coef * variables[var.name] for coef, var in terms), 0)

    for terms, op, rhs, only_if in model.linears:
        total = expression(terms)
        if op == "<=":
            constraint = cp.Add(total <= rhs)
        elif op == ">=":
            constraint = cp.Add(total >= rhs)
        else:
            constraint = cp.Add(total == rhs)
        if only_if:
            constraint.OnlyEnforceIf([literal(item) for item in only_if])

    for literals in model.clauses:
        cp.AddBoolOr([literal(item) for item in literals])
    for literals in model.exactly_ones:
        cp.AddExactlyOne([literal(item) for item in literals])
    for _, arcs in model.circuits:
        cp.AddCircuit([(tail, head, literal(item)) for tail, head, item in arcs])

    if model.objective:
        cp.Minimize(expression(model.objective) + model.constant)
    return cp, variables


def _solve_cpsat(model, budget, seed):
    where = _where(model, "cp-sat")
    cp, variables = to_cpsat(model)
    invalid = cp.Validate()
    if invalid:
        raise SolveError(f"{where}: model invalid: {invalid}")

    solver = cp_model.CpSolver()
    solver.parameters.num_workers = 1
    solver.parameters.random_seed = seed
    solver.parameters.max_number_of_conflicts = budget.cpsat_conflicts
    status = solver.Solve(cp)
    conflicts = solver.NumConflicts()
    branches = solver.NumBranches()

    if status == cp_model.INFEASIBLE:
        raise Infeasible(f"{where}: infeasible", {"cpsat_conflicts": conflicts, "cpsat_branches": branches})
    if status == cp_model.FEASIBLE:
        raise SolveError(f"{where}: optimum not proved within {budget.cpsat_conflicts} conflicts")
    if status == cp_model.MODEL_INVALID:
        raise SolveError(f"{where}: model invalid")
    if status != cp_model.OPTIMAL:
        raise SolveError(f"{where}: {solver.StatusName(status).lower()} within {budget.cpsat_conflicts} conflicts")

    values = {name: int(solver.Value(variable)) for name, variable in variables.items()}
    broken = model.violations(values)
    if broken:
        raise SolveError(f"{where}: the solution breaks the model: {broken[0]}")
    cost = model.cost(values)
    if model.objective and round(solver.ObjectiveValue()) != cost:
        raise SolveError(f"{where}: reported objective {solver.ObjectiveValue()} differs from {cost}")
    return cost, values, conflicts, branches


def solve(model: Model, budget: Budget, seed: int = 1, floor: int | None = None,
          confirm: bool = False) -> Solution:
    """The optimum of model, which both solvers must reach.

    floor is a bound below which an earlier proof holds for this model too, and z3 starts there.
    CP-SAT solves the whole model, so a wrong floor shows as a disagreement. With confirm, CP-SAT
    solves first and z3 proves its optimum from both sides (unsat one below, sat at it) instead
    of rising from the lowest bound.
    """
    if confirm:
        return _confirmed(model, budget, seed, floor)
    start = {} if floor is None else {"floor": floor}
    try:
        cost, values, calls, used, trace = _solve_z3(model, budget, seed, **start)
    except Infeasible as unsat:
        # CP-SAT must prove it too, so that a caller may trust the Infeasible
        try:
            _solve_cpsat(model, budget, seed)
        except Infeasible as proof:
            unsat.counts.update(proof.counts)
            raise unsat from None
        raise SolveError(f"{model.cell}: {model.name}: z3 and cp-sat disagree: "
                         f"z3 is unsat at every bound, cp-sat found a solution") from None
    cpsat_cost, _, conflicts, branches = _solve_cpsat(model, budget, seed)
    if cost != cpsat_cost:
        raise SolveError(f"{model.cell}: {model.name}: z3 and cp-sat disagree: "
                         f"z3 cost {cost}, cp-sat cost {cpsat_cost}")
    return Solution(cost, values, calls, used, conflicts, branches, trace)


def _confirmed(model, budget, seed, floor):
    try:
        cpsat_cost, cpsat_values, conflicts, branches = _solve_cpsat(model, budget, seed)
    except Infeasible as proof:
        try:
            cost, _, _, _, _ = _solve_z3(model, budget, seed, floor=floor, claim=INFEASIBLE)
        except Infeasible as unsat:
            unsat.counts.update(proof.counts)
            raise unsat from None
        raise SolveError(f"{model.cell}: {model.name}: z3 and cp-sat disagree: "
                         f"cp-sat is infeasible, z3 found cost {cost}") from None
    try:
        cost, values, calls, used, trace = _solve_z3(model, budget, seed, floor=floor, claim=cpsat_cost,
                                                     hint=cpsat_values)
    except Infeasible:
        raise SolveError(f"{model.cell}: {model.name}: z3 and cp-sat disagree: "
                         f"z3 is unsat at every bound, cp-sat found cost {cpsat_cost}") from None
    if cost != cpsat_cost:
        raise SolveError(f"{model.cell}: {model.name}: z3 and cp-sat disagree: "
                         f"z3 cost {cost}, cp-sat cost {cpsat_cost}")
    return Solution(cost, values, calls, used, conflicts, branches, trace)
