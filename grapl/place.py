"""Orders a cell's gate columns and flips its fingers so that neighbours share diffusion.

Each column is a vertical poly line over a p finger, an n finger or both. The order is a
Hamiltonian circuit through the columns and one extra node for the row ends, with a
successor literal per ordered pair and a flip literal per finger. The cost counts the
breaks in diffusion first, and among equal break counts the largest number of nets that
cross any cut between neighbouring columns, which bounds the tracks routing needs. For the
second routing model the row has no cost and holds that model's counts and width budget
instead. Windows of columns that routing has proved it cannot serve come back as nogoods
(grapl.joint).
"""

from dataclasses import dataclass
from itertools import product

from grapl.model import Model, Not
from grapl.shapes import nm
from grapl.solve import Budget, SolveError, solve

# Set from the two largest cells placed so far, solved as the generator solves them (seed 1,
# z3 confirming CP-SAT's row): gr_fa_1 (14 columns, cost 22) took 9,287 CP-SAT conflicts and
# 5,286,361 rlimit, and gr_fa_dpl_1 (13 columns, cost 47) 49,836 conflicts and 21,268,582
# rlimit (test_full_adder_within_budget and test_dpl_adder_within_budget print them).
DEFAULT_BUDGET = Budget(z3_rlimit=60_000_000, cpsat_conflicts=150_000)

ROWS = ("p", "n")

# rail nets reach the rails, not the li1 tracks, so they never count in a cut
RAILS = ("VPWR", "VGND", "VPB", "VNB")


@dataclass(frozen=True)
class Finger:
    device: str
    gate: str
    left: str
    right: str
    index: int = 0
    width: int = 0  # nm, of this finger alone
    length: int = 0


@dataclass(frozen=True)
class Column:
    name: str
    p: Finger | None
    n: Finger | None

    def finger(self, row):
        return self.p if row == "p" else self.n

    @property
    def split(self):
        """Whether the poly is cut between the rows, the two fingers having different gate nets."""
        return self.p is not None and self.n is not None and self.p.gate != self.n.gate

    def nets(self):
        found = set()
        for finger in (self.p, self.n):
            if finger is not None:
                found.update((finger.gate, finger.left, finger.right))
        return found


# a nogood's flip where either value is refused
ANY = "any"


@dataclass(frozen=True)
class Nogood:
    """A run of neighbouring columns, with their flips, that no routing can serve.

    window holds (column name, p flip, n flip) from left to right, a flip being None where the
    column has no finger in that row and ANY where either value is refused. The proof holds
    wherever the window stands with every net of enters_left touching a column to its left and
    every net of enters_right one to its right. Which nets reach columns outside the window at
    all follows from its columns alone, so it needs no condition.
    """
    window: tuple
    enters_left: frozenset = frozenset()
    enters_right: frozenset = frozenset()

    def mirrored(self):
        def turned(flip):
            return flip if flip in (None, ANY) else 1 - flip

        window = tuple((name, turned(p), turned(n)) for name, p, n in reversed(self.window))
        return Nogood(window, self.enters_right, self.enters_left)


@dataclass
class Placement:
    order: list
    p: list
    n: list
    breaks: list
    cost: int
    max_cut: int = 0


def columns(schematic, pairable=None, splittable=None):
    """Gate columns of a schematic.

    A p and an n finger on one gate net share a column where pairable(p, n) allows, and with
    splittable, a p and an n finger on different gate nets share a split-poly column where
    splittable(p, n) allows. Pairs that pass the same two nets (transmission gates) come
    first, then pairs on one gate, then split pairs that share one diffusion net, each in
    schematic order. Each pair saves a column and the breaks that two single-finger columns
    force.
    """
    fingers = {"p": [], "n": []}
    for device in schematic.devices:
        for index in range(device.nf):
            # fingers alternate, so neighbours within a device share a strip
            if index % 2 == 0:
                left, right = device.source, device.drain
            else:
                left, right = device.drain, device.source
            fingers[device.kind].append(Finger(device.name, device.gate, left, right, index,
                                               nm(device.w / device.nf), nm(device.l)))

    fingered = {device.name for device in schematic.devices if device.nf > 1}

    def label(finger):
        return f"{finger.device}.{finger.index}" if finger.device in fingered else finger.device

    # Greedy pairing in schematic order. Each p finger takes the first free n finger that
    # passes the same two nets on other gates (a transmission gate, in a split-poly column),
    # else one of its own gate, the first that shares a net with it if any does.
    free = list(fingers["n"])
    partners = {}
    for p_finger in fingers["p"]:
        both = [n_finger for n_finger in free if splittable is not None and n_finger.gate != p_finger.gate
                and shares_net(p_finger, n_finger) == 2 and splittable(p_finger, n_finger)]
        fits = [n_finger for n_finger in free if n_finger.gate == p_finger.gate
                and (pairable is None or pairable(p_finger, n_finger))]
        sharing = [n_finger for n_finger in fits if shares_net(p_finger, n_finger)]
        partner = (both or sharing or fits or [None])[0]
        if partner is not None:
            free.remove(partner)
            partners[p_finger] = partner

    # then the single fingers across gate nets
    if splittable is not None:
        for p_finger in fingers["p"]:
            if p_finger in partners:
                continue
            partner = next((n_finger for n_finger in free
                            if shares_net(p_finger, n_finger) and splittable(p_finger, n_finger)), None)
            if partner is not None:
                free.remove(partner)
                partners[p_finger] = partner

    result = []
    for p_finger in fingers["p"]:
        partner = partners.get(p_finger)
        if partner is None:
            result.append(Column(label(p_finger), p_finger, None))
        else:
            result.append(Column(f"{label(p_finger)}/{label(partner)}", p_finger, partner))
    for n_finger in free:
        result.append(Column(label(n_finger), None, n_finger))
    return result


def shares_net(p_finger, n_finger):
    """How many diffusion nets two fingers have in common, rails aside."""
    return len({p_finger.left, p_finger.right} & {n_finger.left, n_finger.right} - set(RAILS))


def oriented(finger, flipped):
    if finger is None:
        return None
    return (finger.right, finger.left) if flipped else (finger.left, finger.right)


def breaks_of(p, n):
    """Positions i where columns i and i+1 do not share a strip in a row either one has."""
    found = []
    for position in range(len(p) - 1):
        for row in (p, n):
            here, there = row[position], row[position + 1]
            if here is None and there is None:
                continue
            if here is None or there is None or here[1] != there[0]:
                found.append(position)
                break
    return found


def cut_nets(cells):
    """Nets that may cross a cut: off the rails and on at least two columns."""
    counts = {}
    for column in cells:
        for net in column.nets():
            if net not in RAILS:
                counts[net] = counts.get(net, 0) + 1
    return sorted(net for net, count in counts.items() if count >= 2)


def cut_counts(order):
    """Number of nets with a terminal on both sides of each cut between neighbours."""
    nets = set(cut_nets(order))
    counts = []
    for cut in range(len(order) - 1):
        left = set().union(*(column.nets() for column in order[:cut + 1]))
        right = set().union(*(column.nets() for column in order[cut + 1:]))
        counts.append(len(left & right & nets))
    return counts


def trail_cover(fingers):
    """Least number of trails that use every finger once, in the graph whose nodes are nets and
    whose edges are the fingers: in each connected part, half its odd-degree nets, or one."""
    parent = {}

    def root(net):
        while parent.setdefault(net, net) != net:
            net = parent[net]
        return net

    degree = {}
    for finger in fingers:
        for net in (finger.left, finger.right):
            degree[net] = degree.get(net, 0) + 1
        parent[root(finger.left)] = root(finger.right)
    odd = {}
    for net, count in degree.items():
        odd[root(net)] = odd.get(root(net), 0) + count % 2
    return sum(max(1, count // 2) for count in odd.values())


def break_floor(cells):
    """A lower bound on the breaks of any row of these columns.

    Neighbours with fingers in different rows always break, so a run without a break holds
    columns of one kind only (both rows, p alone or n alone), and its fingers form one trail
    in each row they fill. Each kind therefore needs at least as many runs as the trail cover
    of its fingers, and the row has one break fewer than runs.
    """
    kinds = {"both": [], "p": [], "n": []}
    for column in cells:
        kind = "both" if column.p is not None and column.n is not None else ("p" if column.p else "n")
        kinds[kind].append(column)
    runs = 0
    if kinds["both"]:
        runs += max(trail_cover([c.p for c in kinds["both"]]), trail_cover([c.n for c in kinds["both"]]))
    runs += trail_cover([c.p for c in kinds["p"]]) if kinds["p"] else 0
    runs += trail_cover([c.n for c in kinds["n"]]) if kinds["n"] else 0
    return max(0, runs - 1)


def weight_of(cells):
    # one break must outweigh any cut, so the weight is above the largest possible cut
    return max(len(cells), len(cut_nets(cells))) + 1


@dataclass(frozen=True)
class Room:
    """What the second routing model leaves a row: the levels each column's own gate contacts
    leave free, the levels at a gap, and the most breaks the width budget holds."""
    free: tuple  # by column index
    gap_levels: int
    max_breaks: int
    met1_rows: int = 0  # levels left at a contact whose n and p straps are one net
    access_rows: int = 0  # met1 rows that a pin's router pad keeps clear at its column
    ports: frozenset = frozenset()


def model(cell: str, columns, nogoods=(), room=None):
    """Build the placement model; nogoods holds the windows that routing has refused.

    Without room, the cost is the breaks and then the widest cut. With room (the second
    routing model), any row that holds its counts and its break budget will do, so the model
    asks only for one.
    """
    cells = list(columns)
    if not cells:
        raise ValueError(f"{cell}: place: no columns")
    count = len(cells)
    ends = count
    placement = Model(cell, "place")

    # successors, with the row ends as one extra node
    successor = {}
    for tail in range(count + 1):
        for head in range(count + 1):
            if tail != head:
                successor[tail, head] = placement.bool(f"next_{tail}_{head}")
    placement.circuit([(tail, head, literal) for (tail, head), literal in successor.items()])

    flip = {}
    for index, column in enumerate(cells):
        for row in ROWS:
            if column.finger(row) is not None:
                flip[row, index] = placement.bool(f"flip_{row}_{index}")

    # positions along the row
    at = {(index, position): placement.bool(f"at_{index}_{position}")
          for index in range(count) for position in range(count)}
    for index in range(count):
        placement.exactly_one([at[index, position] for position in range(count)])
    for position in range(count):
        placement.exactly_one([at[index, position] for index in range(count)])
    for index in range(count):
        placement.clause([Not(successor[ends, index]), at[index, 0]])
        placement.clause([Not(successor[index, ends]), at[index, count - 1]])
        for other in range(count):
            if other == index:
                continue
            arc = successor[index, other]
            placement.clause([Not(arc), Not(at[index, count - 1])])
            for position in range(count - 1):
                placement.clause([Not(arc), Not(at[index, position]), at[other, position + 1]])

    # A row and its mirror image cost the same and route alike, so the first column is kept in
    # the left half.
    for position in range((count + 1) // 2, count):
        placement.clause([Not(at[0, position])])

    # breaks between neighbours
    breaks = []
    for (tail, head), arc in successor.items():
        if ends in (tail, head):
            continue
        rows = [row for row in ROWS if (cells[tail].finger(row), cells[head].finger(row)) != (None, None)]
        forced = any(cells[tail].finger(row) is None or cells[head].finger(row) is None for row in rows)
        conflicts = []
        if not forced:
            for row in rows:
                for tail_flip in (0, 1):
                    for head_flip in (0, 1):
                        facing = oriented(cells[tail].finger(row), tail_flip)[1]
                        meeting = oriented(cells[head].finger(row), head_flip)[0]
                        if facing != meeting:
                            conflicts.append((row, tail_flip, head_flip))
        if not forced and not conflicts:
            continue
        broken = placement.bool(f"break_{tail}_{head}")
        breaks.append(broken)
        if forced:
            placement.clause([Not(arc), broken])
            continue
        for row, tail_flip, head_flip in conflicts:
            tail_literal = Not(flip[row, tail]) if tail_flip else flip[row, tail]
            head_literal = Not(flip[row, head]) if head_flip else flip[row, head]
            placement.clause([Not(arc), tail_literal, head_literal, broken])

    # nets crossing each cut
    nets = cut_nets(cells)
    # The largest cut is held in unary (level j true when the cut is above j), so every
    # constraint stays pseudo-Boolean. An integer here made z3's proofs 50 times slower.
    levels = [placement.bool(f"cut_above_{level}") for level in range(len(nets))]
    for level in range(1, len(nets)):
        placement.clause([Not(levels[level]), levels[level - 1]])
    crossing = {position: [] for position in range(count - 1)}
    # Both directions are held, so that a nogood may rely on a net touching no column outside
    # its window as well as on one touching a column there.
    left = {}
    right = {}
    for net in nets:
        touching = [index for index, column in enumerate(cells) if net in column.nets()]
        for position in range(count - 1):
            left[net, position] = placement.bool(f"left_{net}_{position}")
            for index in touching:
                placement.clause([Not(at[index, position]), left[net, position]])
            reasons = [at[index, position] for index in touching]
            if position > 0:
                placement.clause([Not(left[net, position - 1]), left[net, position]])
                reasons.append(left[net, position - 1])
            placement.clause([Not(left[net, position])] + reasons)
        for position in reversed(range(count - 1)):
            right[net, position] = placement.bool(f"right_{net}_{position}")
            for index in touching:
                placement.clause([Not(at[index, position + 1]), right[net, position]])
            reasons = [at[index, position + 1] for index in touching]
            if position < count - 2:
                placement.clause([Not(right[net, position + 1]), right[net, position]])
                reasons.append(right[net, position + 1])
            placement.clause([Not(right[net, position])] + reasons)
        for position in range(count - 1):
            cross = placement.bool(f"cross_{net}_{position}")
            placement.clause([Not(left[net, position]), Not(right[net, position]), cross])
            crossing[position].append(cross)
    for position, crosses in crossing.items():
        placement.linear([(1, cross) for cross in crosses] + [(-1, level) for level in levels], "<=", 0)

    # windows that routing has refused, in both orientations
    index_of = {column.name: index for index, column in enumerate(cells)}
    for nogood in nogoods:
        for seen in (nogood, nogood.mirrored()):
            for clause in _nogood_clauses(seen, index_of, successor, flip, at, left, right, count, cell):
                placement.clause(clause)

    # The floor is implied by the constraints above. Stated, it spares both solvers proving it.
    placement.linear([(1, broken) for broken in breaks], ">=", break_floor(cells))

    if room is not None:
        _room_constraints(placement, cells, room, breaks, left, right, crossing, at, nets, flip)
        placement.minimize([])
        weight = 0
    else:
        weight = weight_of(cells)
        placement.minimize([(weight, broken) for broken in breaks] + [(1, level) for level in levels])

    def decode(solution):
        order = []
        node = ends
        for _ in range(count):
            node = next(head for head in range(count + 1) if head != node and solution[successor[node, head]])
            order.append(node)
        p = [oriented(cells[index].p, solution[flip["p", index]] if ("p", index) in flip else 0)
             for index in order]
        n = [oriented(cells[index].n, solution[flip["n", index]] if ("n", index) in flip else 0)
             for index in order]
        placed = [cells[index] for index in order]
        found = breaks_of(p, n)
        widest = max(cut_counts(placed), default=0)
        cost = 0 if room is not None else len(found) * weight + widest
        if cost != solution.cost:
            raise SolveError(f"{cell}: place: the decoded row costs {cost}, the solvers {solution.cost}")
        return Placement(placed, p, n, found, cost, widest)

    return placement, decode


def _room_constraints(placement, cells, room, breaks, left, right, crossing, at, nets, flip):
    """The second routing model's counts (R18) and the width budget's break limit.

    At a gate column, the nets with a terminal on each side and none at the column may number
    no more than the levels its gate contacts leave free, and at a gap the nets crossing it no
    more than the levels there. A net with a terminal at the column is charged by its own pad,
    not counted again, so the condition refuses no row that routes.
    """
    count = len(cells)
    if len(room.free) != count:
        raise ValueError(f"{placement.cell}: place: room gives {len(room.free)} columns, the row has {count}")
    placement.linear([(1, broken) for broken in breaks], "<=", room.max_breaks)
    for position, crosses in crossing.items():
        if len(crosses) > room.gap_levels:
            placement.linear([(1, cross) for cross in crosses], "<=", room.gap_levels)
    # A contact whose n and p straps are one net is filled in li1 from strap to strap, so the
    # nets crossing it take met1, and where that net is a port with no other column, its pin's
    # router pad takes access_rows of them as well.
    for index, column in enumerate(cells):
        if column.p is None or column.n is None:
            continue
        for side, cut_of in ((0, lambda position: position - 1), (1, lambda position: position)):
            for p_flip, n_flip in product((0, 1), repeat=2):
                net = oriented(column.p, p_flip)[side]
                if net != oriented(column.n, n_flip)[side] or net in RAILS:
                    continue
                alone = net in room.ports and sum(net in other.nets() for other in cells) == 1
                limit = room.met1_rows - (room.access_rows if alone else 0)
                others = [other for other in nets if other != net]
                if len(others) <= limit:
                    continue
                flips = [flip["p", index] if p_flip else Not(flip["p", index]),
                         flip["n", index] if n_flip else Not(flip["n", index])]
                for position in range(count):
                    cut = cut_of(position)
                    if not 0 <= cut < count - 1:
                        continue
                    placement.linear([(1, cross) for other, cross in zip(nets, crossing[cut]) if other != net],
                                     "<=", limit, only_if=[at[index, position]] + flips)

    # A split column whose fingers pass the same two nets must not cross them. Its gate pads
    # fill the three li1 tracks, so the two nets would have to swap rows in met1 at the column.
    for index, column in enumerate(cells):
        if not column.split:
            continue
        if {column.p.left, column.p.right} == {column.n.left, column.n.right}:
            for p_flip in (0, 1):
                for n_flip in (0, 1):
                    if oriented(column.p, p_flip) != oriented(column.n, n_flip):
                        placement.clause([Not(flip["p", index]) if p_flip else flip["p", index],
                                          Not(flip["n", index]) if n_flip else flip["n", index]])

    # at a gate column: every net with a terminal on each side and none at the column, a net
    # on the column's own diffusion having its terminal at that side
    through = {}
    for net in nets:
        for position in range(1, count - 1):
            literal = placement.bool(f"through_{net}_{position}")
            placement.clause([Not(left[net, position - 1]), Not(right[net, position]), literal])
            through[net, position] = literal
    for index, column in enumerate(cells):
        gates = {finger.gate for finger in (column.p, column.n) if finger is not None}
        rows = [row for row in ROWS if column.finger(row) is not None]
        for flips in product((0, 1), repeat=len(rows)):
            sides = [oriented(column.finger(row), flipped) for row, flipped in zip(rows, flips)]
            on_left = {side[0] for side in sides} - set(RAILS)
            on_right = {side[1] for side in sides} - set(RAILS)
            condition = [flip[row, index] if flipped else Not(flip[row, index]) for row, flipped in zip(rows, flips)]
            for position in range(count):
                fixed = 0
                terms = []
                for net in sorted((set(nets) | on_left | on_right) - gates):
                    if net in on_left and net in on_right:
                        fixed += 1
                    elif net in on_left:
                        if position < count - 1 and (net, position) in right:
                            terms.append(right[net, position])
                    elif net in on_right:
                        if position > 0 and (net, position - 1) in left:
                            terms.append(left[net, position - 1])
                    elif 0 < position < count - 1:
                        terms.append(through[net, position])
                limit = room.free[index] - fixed
                if len(terms) <= limit:
                    continue
                placement.linear([(1, term) for term in terms], "<=", limit,
                                 only_if=[at[index, position]] + condition)


def passing(order, p, n):
    """For each gate column of a placed row, the nets with a terminal on each side of it and none
    at it: a column's own diffusion net has its terminal on that side, and its gate nets are
    at the column."""
    found = []
    for position, column in enumerate(order):
        left = set().union(*(other.nets() for other in order[:position]))
        right = set().union(*(other.nets() for other in order[position + 1:]))
        sides = [side for side in (p[position], n[position]) if side is not None]
        left |= {side[0] for side in sides}
        right |= {side[1] for side in sides}
        gates = {finger.gate for finger in (column.p, column.n) if finger is not None}
        found.append(sorted((left & right) - gates - set(RAILS)))
    return found


def room_faults(order, p, n, free, room):
    """Where a placed row breaks the second model's counts: (kind, position, count, limit) for
    each column, gap and one-net contact over its limit, in order along the row. free gives
    each column's free levels by name; p and n are the oriented fingers, as in Placement."""
    faults = []
    for position, (column, through) in enumerate(zip(order, passing(order, p, n))):
        if len(through) > free[column.name]:
            faults.append(("column", position, len(through), free[column.name]))
    counts = cut_counts(order)
    for position, crossing in enumerate(counts):
        if crossing > room.gap_levels:
            faults.append(("gap", position, crossing, room.gap_levels))
    nets = set(cut_nets(order))
    for position, column in enumerate(order):
        if p[position] is None or n[position] is None:
            continue
        if column.split and set(p[position]) == set(n[position]) and p[position] != n[position]:
            faults.append(("crossed", position, 2, 0))
        for side, cut in ((0, position - 1), (1, position)):
            net = p[position][side]
            if net != n[position][side] or net in RAILS or not 0 <= cut < len(order) - 1:
                continue
            alone = net in room.ports and sum(net in other.nets() for other in order) == 1
            limit = room.met1_rows - (room.access_rows if alone else 0)
            left = set().union(*(other.nets() for other in order[:cut + 1]))
            right = set().union(*(other.nets() for other in order[cut + 1:]))
            crossing = len((left & right & nets) - {net})
            if crossing > limit:
                faults.append(("contact", position, crossing, limit))
    return sorted(faults, key=lambda fault: (fault[1], fault[0]))


def _nogood_clauses(nogood, index_of, successor, flip, at, left, right, count, cell):
    """Clauses that leave out every placement the nogood covers."""
    try:
        indices = [index_of[name] for name, _, _ in nogood.window]
    except KeyError as error:
        raise ValueError(f"{cell}: place: nogood names no column {error.args[0]}") from None
    same = []
    for tail, head in zip(indices, indices[1:]):
        same.append(Not(successor[tail, head]))
    for index, (_, p_flip, n_flip) in zip(indices, nogood.window):
        for row, value in (("p", p_flip), ("n", n_flip)):
            if ((row, index) in flip) != (value is not None):
                raise ValueError(f"{cell}: place: nogood gives column {index} a wrong {row} flip")
            if value not in (None, ANY):
                same.append(Not(flip[row, index]) if value else flip[row, index])
    if not (nogood.enters_left or nogood.enters_right):
        return [same]

    for net in sorted(nogood.enters_left | nogood.enters_right):
        if count > 1 and (net, 0) not in left:
            raise ValueError(f"{cell}: place: nogood net {net} reaches fewer than two columns")
    size = len(indices)
    found = []
    for start in range(count - size + 1):
        end = start + size - 1
        clause = list(same) + [Not(at[indices[0], start])]
        possible = True
        for net in sorted(nogood.enters_left):
            if start == 0:
                possible = False
                break
            clause.append(Not(left[net, start - 1]))
        for net in sorted(nogood.enters_right):
            if end == count - 1:
                possible = False
                break
            clause.append(Not(right[net, end]))
        if possible:
            found.append(clause)
    return found


def place(schematic, budget=DEFAULT_BUDGET, nogoods=(), pairable=None, floor=None, confirm=False,
          splittable=None, room=None):
    cells = columns(schematic, pairable, splittable)
    placement, decode = model(schematic.name, cells, nogoods, room(cells) if room else None)
    solution = solve(placement, budget, floor=floor, confirm=confirm)
    return decode(solution), solution
