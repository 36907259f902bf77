"""Placement and routing as one question, answered by both solvers.

The placement model proposes a row; when both solvers prove that the row cannot be routed,
the smallest window of neighbouring columns whose own routing is still infeasible becomes a
nogood in the placement model, and the question is asked again. A nogood leaves out every row
that holds the same window with at least the same nets entering it. In the first routing model
the row drawn is the cheapest one that routes; in the second it is the first that routes
within the cell's width budget. The loop ends routed, proved or undecided.
"""

from dataclasses import dataclass, field, replace
from itertools import product

from grapl import place, route, route2
from grapl.row import CellError, Nets, elements_of, fixed_places, nets_of, outside_of, window
from grapl.solve import Infeasible, SolveError, solve
from grapl.template import contact_range, split_contacts

# Rounds of placement and routing before the build gives up; a count, so that a rebuild
# stops at the same place.
ROUNDS = 60

# levels the second model's first placements keep free at every gate column beyond the counts
SPARE_LEVELS = 2


@dataclass
class Answer:
    placement: place.Placement
    elements: list
    nets: list
    routes: dict  # net -> route.Route
    nogoods: list = field(default_factory=list)


def pairable(p_finger, n_finger):
    """A p and an n finger share a column only where a gate licon fits between them."""
    low, high = contact_range(n_finger.width, p_finger.width)
    return low <= high


def splittable(p_finger, n_finger):
    """A p and an n finger on different gate nets share a split-poly column where both gate
    contacts fit between them."""
    return split_contacts(n_finger.width, p_finger.width) is not None


def tally(counts, model, solution, proof=None):
    """Add one solve's counts to the cell's totals, and keep the largest single solve's; with no
    solution, the counts of an infeasibility proof."""
    total = counts.setdefault(model, {"solves": 0, "infeasible": 0, "z3_calls": 0, "z3_rlimit": 0,
                                      "cpsat_conflicts": 0, "cpsat_branches": 0, "largest_z3_rlimit": 0,
                                      "largest_cpsat_conflicts": 0})
    if solution is None:
        total["infeasible"] += 1
        for key, value in (proof or {}).items():
            total[key] += value
        for key in ("z3_rlimit", "cpsat_conflicts"):
            total[f"largest_{key}"] = max(total[f"largest_{key}"], (proof or {}).get(key, 0))
        return
    total["largest_z3_rlimit"] = max(total["largest_z3_rlimit"], solution.z3_rlimit)
    total["largest_cpsat_conflicts"] = max(total["largest_cpsat_conflicts"], solution.cpsat_conflicts)
    total["solves"] += 1
    total["z3_calls"] += solution.z3_calls
    total["z3_rlimit"] += solution.z3_rlimit
    total["cpsat_conflicts"] += solution.cpsat_conflicts
    total["cpsat_branches"] += solution.cpsat_branches


def routing_model(kind, cell, nets, elements):
    """The routing model of a row: the first (one run a net) or the second (levels on the router's rows)."""
    if kind == "first":
        return route.model(cell, nets, fixed_places(elements))
    if kind == "second":
        return route2.model(cell, nets, len(elements), route2.rail_li1(elements), route2.poly_straps(elements))
    raise ValueError(f"{cell}: no routing model named {kind!r}")


class Ended(CellError):
    """A loop that ended without a row; counts holds the cell's solve counts."""

    def __init__(self, message, counts):
        super().__init__(message)
        self.counts = counts


class Unroutable(Ended):
    """Both solvers proved that no row within the cell's budget routes."""


class Undecided(Ended):
    """The loop stopped on its round limit or a spent solver budget, which proves nothing."""


def summary(counts):
    """The solve counts of a cell so far, one model a clause."""
    parts = []
    for model, total in sorted(counts.items()):
        parts.append(f"{model} {total['solves']} solved and {total['infeasible']} infeasible, "
                     f"{total['z3_rlimit']} rlimit, {total['cpsat_conflicts']} conflicts")
        if "refused" in total:
            parts[-1] += f", {total['refused']} refused as too wide"
        if "refused_sites" in total:
            parts[-1] += f", the narrowest of them {min(total['refused_sites'])} sites"
    return "; ".join(parts)


def place_and_route(sch, ports, budgets, counts, rounds=ROUNDS, kind="first", width_sites=None, split=True,
                    accept=None):
    """The first row that places and routes, as an Answer.

    With the second routing model, placement holds the counts and the width budget
    (width_sites), and accept(answer) may refuse a routed row, returning its reason; the row
    then goes back to placement as a nogood. The loop ends in a routed row, in Unroutable
    (placement proved infeasible with its nogoods) or in Undecided (rounds or a budget spent).
    """
    cell = sch.name
    splitting = splittable if split else None
    info = Nets.of(place.columns(sch, pairable, splitting), ports)
    # In the second model placement first asks for rows that keep SPARE_LEVELS free at every
    # gate column beyond the counts, which routes far more often, and asks with the counts
    # alone once no such row is left. Only that second question's unsat answer is a proof.
    spares = [None]
    if kind == "second":
        if width_sites is None:
            raise CellError(f"{cell}: the second routing model needs a width budget")
        spares = [SPARE_LEVELS, 0]
    budget_words = f"within {width_sites} sites" if width_sites else "in the first routing model"

    def room_of(spare):
        if spare is None:
            return None
        return lambda cells: route2.room(cells, width_sites, ports, spare)

    # Nogoods only take rows away, so each round's optimum is at least the last one, and z3's
    # proofs below it still hold.
    nogoods = []
    floor = None
    for _ in range(rounds):
        try:
            placement, placed = place.place(sch, budgets["place"], nogoods=nogoods, pairable=pairable,
                                            floor=floor, confirm=True, splittable=splitting,
                                            room=room_of(spares[0]))
        except Infeasible as proof:
            tally(counts, "place", None, proof.counts)
            if len(spares) > 1:
                spares.pop(0)
                continue
            raise Unroutable(f"{cell}: proved: no row {budget_words} routes: {proof}, with "
                             f"{len(nogoods)} nogoods (z3 and cp-sat agree); {summary(counts)}", counts) from None
        except SolveError as error:
            raise Undecided(f"{cell}: undecided: {error}, after {len(nogoods)} nogoods; "
                            f"{summary(counts)}", counts) from None
        tally(counts, "place", placed)
        floor = placed.cost

        elements = elements_of(placement, feeds=kind == "second")
        nets = nets_of(cell, elements, info)
        route_model, decode = routing_model(kind, cell, nets, elements)
        try:
            routed = solve(route_model, budgets["route"], confirm=True)
        except Infeasible as proof:
            tally(counts, "route", None, proof.counts)
            try:
                nogoods.append(explain(cell, placement, info, budgets["route"], counts, kind))
            except SolveError as error:
                raise Undecided(f"{cell}: undecided: {error}, while explaining a refused row after "
                                f"{len(nogoods)} nogoods; {summary(counts)}", counts) from None
            continue
        except SolveError as error:
            raise Undecided(f"{cell}: undecided: {error}, after {len(nogoods)} nogoods; "
                            f"{summary(counts)}", counts) from None
        tally(counts, "route", routed)
        answer = Answer(placement, elements, nets, decode(routed), nogoods)
        reason = accept(answer) if accept else None
        if reason is None:
            return answer
        counts.setdefault("route", {}).setdefault("refused", 0)
        counts["route"]["refused"] += 1
        nogoods.append(place.Nogood(flips_of(placement, 0, len(placement.order) - 1)))
    raise Undecided(f"{cell}: undecided: {rounds} placement rounds spent with {len(nogoods)} nogoods; "
                    f"{summary(counts)}", counts)


def flips_of(placement, start, end, turned=None):
    """(column name, p flip, n flip) of the placed columns, with turned ones reversed and
    either flip of a fingered row given as ANY where any turns it."""
    found = []
    for offset, position in enumerate(range(start, end + 1)):
        column = placement.order[position]
        chosen = []
        for row_index, (row, oriented) in enumerate((("p", placement.p[position]),
                                                    ("n", placement.n[position]))):
            finger = column.finger(row)
            if finger is None:
                chosen.append(None)
                continue
            value = 0 if oriented == (finger.left, finger.right) else 1
            extra = (turned or {}).get(offset, (0, 0))[row_index]
            chosen.append(place.ANY if extra == place.ANY else value ^ extra)
        found.append((column.name, *chosen))
    return tuple(found)


def refused(cell, placement, start, end, info, budget, counts, outside=None, turned=None, kind="first"):
    """Whether both solvers prove that the window from start to end cannot be routed.

    outside may leave out entering nets, and turned flips columns of the window, as in
    window(); the counts of either answer go to the route totals.
    """
    outside = outside or outside_of(placement, start, end, info)
    elements = window(placement, start, end, turned, feeds=kind == "second")
    nets = nets_of(cell, elements, info, outside)
    route_model, _ = routing_model(kind, f"{cell} window {start}-{end}", nets, elements)
    try:
        found = solve(route_model, budget, confirm=True)
    except Infeasible as proof:
        tally(counts, "route", None, proof.counts)
        return True
    tally(counts, "route", found)
    return False


def explain(cell, placement, info, budget, counts, kind="first"):
    """The nogood of the smallest window whose routing is infeasible, with the fewest nets entering.

    Each side of the window is found by bisection, because a window inside a refused one is
    easier to route and the whole row is known to be refused. Then each entering net is left
    out where the window stays refused without it, and a window of one column is tried in its
    other flips, so that the nogood covers as many rows as the proof allows.
    """
    count = len(placement.order)

    def refused_(start, end, outside=None, turned=None):
        return refused(cell, placement, start, end, info, budget, counts, outside, turned, kind)

    low, high = 0, count - 1  # the start lies in low..high, and low is refused
    while low < high:
        middle = (low + high + 1) // 2
        if refused_(middle, count - 1):
            low = middle
        else:
            high = middle - 1
    start = low
    low, high = start, count - 1  # the end lies in low..high, and high is refused
    while low < high:
        middle = (low + high) // 2
        if refused_(start, middle):
            high = middle
        else:
            low = middle + 1
    end = high

    outside = outside_of(placement, start, end, info)
    if (start, end) == (0, count - 1) and not refused_(start, end, outside):
        raise CellError(f"{cell}: route: the row refused routing, yet it routes as a window")
    for side in ("enters_left", "enters_right"):
        for net in sorted(getattr(outside, side)):
            fewer = replace(outside, **{side: getattr(outside, side) - {net}})
            if refused_(start, end, fewer):
                outside = fewer

    turned = None
    if start == end:
        column = placement.order[start]
        rows = [index for index, row in enumerate(("p", "n")) if column.finger(row) is not None]
        others = [tuple(bits[rows.index(index)] if index in rows else 0 for index in range(2))
                  for bits in product((0, 1), repeat=len(rows)) if any(bits)]
        if all(refused_(start, end, outside, {0: other}) for other in others):
            turned = {0: (place.ANY, place.ANY)}

    return place.Nogood(flips_of(placement, start, end, turned), frozenset(outside.enters_left),
                        frozenset(outside.enters_right))
