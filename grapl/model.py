"""Solver-neutral integer models for placement, routing and compaction.

A Model holds integer and boolean variables, linear constraints (optionally
enforced by literals), clauses, exactly-one groups, Hamiltonian circuits and one
integer objective to minimise. grapl.solve translates the same Model into z3 and
into CP-SAT, so the two solvers always answer the same question.
"""


class Var:
    __slots__ = ("name", "lo", "hi")

    def __init__(self, name, lo, hi):
        self.name = name
        self.lo = lo
        self.hi = hi

    @property
    def is_bool(self):
        return self.lo == 0 and self.hi == 1

    def __repr__(self):
        return f"Var({self.name!r}, {self.lo}, {self.hi})"


class Not:
    __slots__ = ("var",)

    def __new__(cls, literal):
        if isinstance(literal, Not):
            return literal.var
        if not isinstance(literal, Var) or not literal.is_bool:
            raise TypeError(f"Not() needs a boolean variable, not {literal!r}")
        negated = super().__new__(cls)
        negated.var = literal
        return negated

    def __eq__(self, other):
        return isinstance(other, Not) and other.var is self.var

    def __hash__(self):
        return hash(("not", id(self.var)))

    def __repr__(self):
        return f"Not({self.var.name!r})"


def literal_value(literal, values):
    if isinstance(literal, Not):
        return 1 - values[literal.var.name]
    return values[literal.name]


def _is_int(value):
    return isinstance(value, int) and not isinstance(value, bool)


class Model:
    def __init__(self, cell: str, name: str):
        self.cell = cell
        self.name = name
        self.vars = {}
        self.linears = []       # (terms, op, rhs, only_if)
        self.clauses = []
        self.exactly_ones = []
        self.circuits = []      # (node count, arcs)
        self.objective = []
        self.constant = 0
        self._has_objective = False

    def __repr__(self):
        return f"Model({self.cell!r}, {self.name!r}, {len(self.vars)} variables)"

    # variables

    def _add(self, name, lo, hi):
        if not isinstance(name, str) or not name:
            raise ValueError(f"{self.cell}: {self.name}: variable name {name!r} is not a string")
        if name in self.vars:
            raise ValueError(f"{self.cell}: {self.name}: variable {name!r} is defined twice")
        if not (_is_int(lo) and _is_int(hi)):
            raise TypeError(f"{self.cell}: {self.name}: {name} has non-integer bounds {lo!r}, {hi!r}")
        if lo > hi:
            raise ValueError(f"{self.cell}: {self.name}: {name} has an empty range {lo}..{hi}")
        var = Var(name, lo, hi)
        self.vars[name] = var
        return var

    def bool(self, name: str) -> Var:
        return self._add(name, 0, 1)

    def int(self, name: str, lo: int, hi: int) -> Var:
        return self._add(name, lo, hi)

    # argument checks

    def _own(self, var):
        if not isinstance(var, Var) or self.vars.get(var.name) is not var:
            raise ValueError(f"{self.cell}: {self.name}: {var!r} is not a variable of this model")
        return var

    def _literal(self, literal):
        if isinstance(literal, Not):
            self._own(literal.var)
            return literal
        if isinstance(literal, Var) and literal.is_bool:
            self._own(literal)
            return literal
        raise TypeError(f"{self.cell}: {self.name}: {literal!r} is not a boolean literal")

    def _terms(self, terms):
        # A negated literal c*Not(b) is stored as c - c*b, so the translators see plain variables.
        plain = []
        offset = 0
        for term in terms:
            coef, var = term
            if not _is_int(coef):
                raise TypeError(f"{self.cell}: {self.name}: coefficient {coef!r} is not an integer")
            if isinstance(var, Not):
                self._own(var.var)
                offset += coef
                plain.append((-coef, var.var))
            else:
                plain.append((coef, self._own(var)))
        return plain, offset

    # constraints

    def linear(self, terms, op, rhs, only_if=()):
        if op not in ("<=", ">=", "=="):
            raise ValueError(f"{self.cell}: {self.name}: unknown operator {op!r}")
        if not _is_int(rhs):
            raise TypeError(f"{self.cell}: {self.name}: right-hand side {rhs!r} is not an integer")
        plain, offset = self._terms(terms)
        literals = tuple(self._literal(literal) for literal in only_if)
        self.linears.append((tuple(plain), op, rhs - offset, literals))

    def clause(self, literals):
        self.clauses.append(tuple(self._literal(literal) for literal in literals))

    def exactly_one(self, literals):
        self.exactly_ones.append(tuple(self._literal(literal) for literal in literals))

    def circuit(self, arcs):
        arcs = [(tail, head, self._literal(literal)) for tail, head, literal in arcs]
        for tail, head, _ in arcs:
            if not (_is_int(tail) and _is_int(head)) or min(tail, head) < 0:
                raise ValueError(f"{self.cell}: {self.name}: arc {tail!r}->{head!r} has a bad node")
        if not arcs:
            raise ValueError(f"{self.cell}: {self.name}: a circuit needs at least one arc")
        nodes = 1 + max(max(tail, head) for tail, head, _ in arcs)
        tails = set()
        heads = set()
        pairs = set()
        for tail, head, _ in arcs:
            if (tail, head) in pairs:
                raise ValueError(f"{self.cell}: {self.name}: arc {tail}->{head} is given twice")
            # CP-SAT reads a self-loop as a node that may be left out, which z3's
            # encoding does not model, so self-loops are only taken for one node.
            if tail == head and nodes > 1:
                raise ValueError(f"{self.cell}: {self.name}: self-loop {tail}->{head} in a circuit of {nodes} nodes")
            pairs.add((tail, head))
            tails.add(tail)
            heads.add(head)
        for node in range(nodes):
            if node not in tails or node not in heads:
                raise ValueError(f"{self.cell}: {self.name}: circuit node {node} lacks an arc in or out")
        self.circuits.append((nodes, tuple(arcs)))

    # objective

    def minimize(self, terms, constant=0):
        if self._has_objective:
            raise ValueError(f"{self.cell}: {self.name}: the objective is set twice")
        if not _is_int(constant):
            raise TypeError(f"{self.cell}: {self.name}: objective constant {constant!r} is not an integer")
        plain, offset = self._terms(terms)
        self.objective = plain
        self.constant = constant + offset
        self._has_objective = True

    def lower_bound(self) -> int:
        return self.constant + sum(min(coef * var.lo, coef * var.hi) for coef, var in self.objective)

    def upper_bound(self) -> int:
        return self.constant + sum(max(coef * var.lo, coef * var.hi) for coef, var in self.objective)

    def cost(self, values) -> int:
        return self.constant + sum(coef * values[var.name] for coef, var in self.objective)

    # solution check

    def violations(self, values):
        """Describe every constraint that `values` (name -> int) breaks."""
        found = []
        for name, var in self.vars.items():
            value = values.get(name)
            if not _is_int(value):
                found.append(f"{name} has no integer value")
            elif not var.lo <= value <= var.hi:
                found.append(f"{name} = {value} is outside {var.lo}..{var.hi}")
        if found:
            return found

        for terms, op, rhs, only_if in self.linears:
            if not all(literal_value(literal, values) for literal in only_if):
                continue
            total = sum(coef * values[var.name] for coef, var in terms)
            held = {"<=": total <= rhs, ">=": total >= rhs, "==": total == rhs}[op]
            if not held:
                names = " + ".join(f"{coef}*{var.name}" for coef, var in terms)
                found.append(f"{names} = {total}, not {op} {rhs}")

        for literals in self.clauses:
            if not any(literal_value(literal, values) for literal in literals):
                found.append(f"clause {literals} has no true literal")

        for literals in self.exactly_ones:
            count = sum(literal_value(literal, values) for literal in literals)
            if count != 1:
                found.append(f"exactly-one group {literals} has {count} true")

        for nodes, arcs in self.circuits:
            successors = {}
            for tail, head, literal in arcs:
                if literal_value(literal, values):
                    successors.setdefault(tail, []).append(head)
            if any(len(successors.get(node, ())) != 1 for node in range(nodes)):
                found.append(f"circuit of {nodes} nodes has a node without exactly one successor")
                continue
            seen = [0]
            while len(seen) <= nodes:
                following = successors[seen[-1]][0]
                if following == 0:
                    break
                seen.append(following)
            if len(seen) != nodes or len(set(seen)) != nodes:
                found.append(f"circuit of {nodes} nodes is not one tour through every node")
        return found
