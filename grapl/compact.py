"""One-dimensional compaction of a placed and routed cell on the 0.005 um grid.

Each element (a contact column or a gate column) carries its shapes in local x, and only its
x is free. Every pair of shapes in two elements that a spacing rule binds gives one
non-overlap constraint, labelled with the rule's name. The objective is the width in
sites first, then the smallest sum of x, so every column packs as far left as the rules let it.
"""

import math
from dataclasses import dataclass

from grapl.model import Model, Not
from grapl.rules import rule
from grapl.shapes import GRID
from grapl.template import NPC_EDGE, NPC_ENCLOSURE, NPC_MARGIN, RAIL_OFFSET, SITE


@dataclass(frozen=True)
class Shape:
    layer: str
    x0: int
    y0: int
    x1: int
    y1: int
    net: str | None = None
    kind: str = ""
    runs: frozenset = frozenset()  # diffusion runs the shape belongs to or crosses
    band: tuple | None = None  # y range of its net's trunk, where the trunk joins it to its neighbours
    variant: tuple | None = None  # (choice, 0 or 1): drawn only where compaction picks that value
    joins: frozenset = frozenset()  # further trunk bands that join it to its neighbours

    def bands(self):
        return ({self.band} if self.band is not None else set()) | set(self.joins)


@dataclass(frozen=True)
class Spacing:
    rule: str
    first: tuple  # (layer, kind or None)
    second: tuple
    joined: str | None  # "runs": exempt when the runs meet, "band": same net compared outside its trunk,
    # "step": exempt when the runs meet and the diffusion reaches no higher (or lower) than the gate's own


SPACINGS = [
    Spacing("poly.2", ("poly", None), ("poly", None), "band"),
    Spacing("licon.2", ("licon", None), ("licon", None), None),
    Spacing("licon.11", ("licon", "diff"), ("poly", "gate"), None),
    Spacing("difftap.3", ("diff", None), ("diff", None), "runs"),
    Spacing("poly.4", ("poly", "gate"), ("diff", None), "runs"),
    Spacing("poly.4", ("poly", "field"), ("diff", None), "step"),
    Spacing("poly.4", ("poly", "pad"), ("diff", None), None),
    Spacing("poly.4", ("poly", "strap"), ("diff", None), None),
    Spacing("licon.14", ("licon", "poly"), ("diff", None), None),
    Spacing("licon.9+psdm.5a", ("licon", "poly"), ("diff", "pdiff"), None),
    Spacing("li.3", ("li1", None), ("li1", None), "band"),
    Spacing("ct.2", ("mcon", None), ("mcon", None), None),
    Spacing("m1.2", ("met1", None), ("met1", None), "band"),
]

# half the spacing to a neighbouring cell's shapes
EDGE = {
    "poly": "poly.2",
    "diff": "difftap.3",
    "licon": "licon.2",
    "li1": "li.3",
    "mcon": "ct.2",
    "met1": "m1.2",
}


@dataclass(frozen=True)
class Constraint:
    rule: str
    left: int
    right: int
    distance: int  # nm: x[right] - x[left] >= distance
    conditions: tuple = ()  # variants under which it holds


@dataclass(frozen=True)
class Grid:
    """One way to put a pin on the router's grid: element index's x within tolerance of a grid
    line, under a variant (or always)."""
    index: int
    tolerance: int = 0
    variant: tuple | None = None


def units(length):
    return -(-length // GRID)


def matches(shape, selector):
    layer, kind = selector
    return shape.layer == layer and (kind is None or shape.kind == kind)


def outside_band(shape, band=None):
    pieces = []
    low, high = band or shape.band
    if shape.y0 < low:
        pieces.append((shape.y0, min(shape.y1, low)))
    if shape.y1 > high:
        pieces.append((max(shape.y0, high), shape.y1))
    return pieces


def npc_past_edge_band(shape):
    """A gate licon whose npc, NPC_ENCLOSURE round it, reaches above or below NPC_EDGE."""
    if shape.layer != "licon" or shape.kind != "poly":
        return False
    return shape.y0 - NPC_ENCLOSURE < NPC_EDGE[0] or shape.y1 + NPC_ENCLOSURE > NPC_EDGE[1]


def gap(first, second, spacing):
    """Least x distance from first's right edge to second's left edge, or None when free."""
    y_gap = max(first[0], second[0]) - min(first[1], second[1])
    if y_gap >= spacing:
        return None
    if y_gap <= 0:
        return spacing
    return units(math.ceil(math.sqrt(spacing * spacing - y_gap * y_gap))) * GRID


def pair_distance(left, right, spacing):
    """Least x[right element] - x[left element] for one shape pair under one rule, or None."""
    # a name joined by + is the sum of its rules, as Magic's deck writes them
    value = sum(round(rule(part) * 1000) for part in spacing.rule.split("+"))
    if spacing.joined == "runs" and left.runs & right.runs:
        return None
    if spacing.joined == "step" and left.runs & right.runs \
            and min(left.y1, right.y1) <= max(left.y0, right.y0):
        return None
    common = left.bands() & right.bands() if left.net is not None and left.net == right.net else set()
    if spacing.joined == "band" and common:
        # joined by a trunk: only the parts outside it are compared, through the trunk that asks least
        distances = [_distance(left, right, value, [(a, b) for a in outside_band(left, band)
                                                    for b in outside_band(right, band)])
                     for band in sorted(common)]
        if any(distance is None for distance in distances):
            return None
        return min(distances)
    return _distance(left, right, value, [((left.y0, left.y1), (right.y0, right.y1))])


def _distance(left, right, value, spans):
    best = None
    for first, second in spans:
        needed = gap(first, second, value)
        if needed is not None:
            distance = left.x1 - right.x0 + needed
            best = distance if best is None else max(best, distance)
    return best


def constraints(elements, spacings=SPACINGS):
    """Non-overlap constraints between the shapes of every pair of elements."""
    found = {}
    for i, left_shapes in enumerate(elements):
        for j in range(i + 1, len(elements)):
            for spacing in spacings:
                for a, b in ((spacing.first, spacing.second), (spacing.second, spacing.first)):
                    for left in left_shapes:
                        if not matches(left, a):
                            continue
                        for right in elements[j]:
                            if not matches(right, b):
                                continue
                            distance = pair_distance(left, right, spacing)
                            if distance is None:
                                continue
                            conditions = tuple(sorted(v for v in (left.variant, right.variant) if v))
                            key = (spacing.rule, i, j, conditions)
                            if key not in found or found[key].distance < distance:
                                found[key] = Constraint(spacing.rule, i, j, distance, conditions)
                    if spacing.first == spacing.second:
                        break
    return sorted(found.values(), key=lambda c: (c.left, c.right, c.rule, c.conditions))


def model(cell, elements, on_grid=(), max_sites=64, spacings=SPACINGS, packed=True, fixed=None):
    """Build the compaction model; decode(solution) gives (x of each element in nm, sites),
    decode.variants(solution) the value picked for every variant, and decode.choices(solution)
    every choice (variants and grid picks) by name.

    on_grid holds, for each pin, its Grid choices (an element index alone stands for Grid(index));
    exactly one of them lands on the grid. With packed, the objective is the width in sites and
    then the sum of x, else the width alone. fixed holds choices, by name, to hold as given.
    """
    m = Model(cell, "compact")
    limit = max_sites * SITE // GRID
    xs = [m.int(f"x{index}", 0, limit) for index in range(len(elements))]
    sites = m.int("sites", 1, max_sites)

    choices = {}
    for shapes in elements:
        for shape in shapes:
            if shape.variant and shape.variant[0] not in choices:
                choices[shape.variant[0]] = m.bool(f"variant_{shape.variant[0]}")
    for group in on_grid:
        for candidate in group:
            if isinstance(candidate, Grid) and candidate.variant and candidate.variant[0] not in choices:
                choices[candidate.variant[0]] = m.bool(f"variant_{candidate.variant[0]}")

    def holds(variant):
        literal = choices[variant[0]]
        return literal if variant[1] else Not(literal)

    # neighbours keep their order even with no shape between them
    for index in range(len(elements) - 1):
        m.linear([(1, xs[index + 1]), (-1, xs[index])], ">=", 0)

    for constraint in constraints(elements, spacings):
        m.linear([(1, xs[constraint.right]), (-1, xs[constraint.left])], ">=",
                 units(constraint.distance), only_if=[holds(v) for v in constraint.conditions])

    # half a spacing from both cell edges
    for index, shapes in enumerate(elements):
        for shape in shapes:
            if shape.layer not in EDGE:
                continue
            margin = round(rule(EDGE[shape.layer]) * 1000) // 2
            condition = [holds(shape.variant)] if shape.variant else []
            m.linear([(1, xs[index])], ">=", units(margin - shape.x0), only_if=condition)
            m.linear([(SITE // GRID, sites), (-1, xs[index])], ">=", units(shape.x1 + margin),
                     only_if=condition)

    # A gate licon whose npc reaches past the kit's edge band keeps that npc npc.2 from both
    # cell edges, where a kit neighbour's npc may reach its own edge (template.npc_shapes).
    for index, shapes in enumerate(elements):
        for shape in shapes:
            if not npc_past_edge_band(shape):
                continue
            margin = NPC_MARGIN + NPC_ENCLOSURE
            condition = [holds(shape.variant)] if shape.variant else []
            m.linear([(1, xs[index])], ">=", units(margin - shape.x0), only_if=condition)
            m.linear([(SITE // GRID, sites), (-1, xs[index])], ">=", units(shape.x1 + margin),
                     only_if=condition)

    # one column of each pin on the router's li1 grid
    wanted = {}
    picks = list(choices.values())
    for group, candidates in enumerate(on_grid):
        candidates = [c if isinstance(c, Grid) else Grid(c) for c in candidates]
        chosen = [m.bool(f"pin{group}.{number}") for number in range(len(candidates))]
        picks.extend(chosen)
        m.exactly_one(chosen)
        for number, (literal, candidate) in enumerate(zip(chosen, candidates)):
            if candidate.variant:
                m.clause([Not(literal), holds(candidate.variant)])
                if candidate.variant[1]:
                    wanted.setdefault(candidate.variant[0], []).append(literal)
            step = m.int(f"grid{group}.{number}", 0, max_sites)
            terms = [(1, xs[candidate.index]), (-(SITE // GRID), step)]
            slack = candidate.tolerance // GRID
            m.linear(terms, ">=", RAIL_OFFSET // GRID - slack, only_if=[literal])
            m.linear(terms, "<=", RAIL_OFFSET // GRID + slack, only_if=[literal])

    # a variant that only a pin asks for is taken only where that pin is
    for key in sorted(wanted):
        m.clause([Not(choices[key])] + wanted[key])

    for literal in picks:
        if fixed is not None and literal.name in fixed:
            m.linear([(1, literal)], "==", fixed[literal.name])

    if packed:
        weight = len(elements) * limit + 1
        m.minimize([(weight, sites)] + [(1, x) for x in xs])
    else:
        m.minimize([(1, sites)])

    def decode(solution):
        return [solution[x] * GRID for x in xs], solution[sites]

    def variants(solution):
        return {key: solution[literal] for key, literal in choices.items()}

    def chosen(solution):
        return {literal.name: solution[literal] for literal in picks}

    decode.variants = variants
    decode.choices = chosen
    return m, decode
