"""The second routing model, for pass-transistor cells: levels on the block router's grid rows.

A net runs between its outermost held terminals on one of nine levels in each gap (li1 on the
channel tracks at 0.85, 1.19 and 1.53 um, met1 on the router's rows from 0.51 to 2.21 um) and
may change level at any element, through one vertical li1 piece with an mcon at each met1 level
or through a met1 jog. Neighbouring split-poly gates on one net may share a poly strap, so that
only one of them needs a licon. The model asks for any routing that keeps every li1 place, met1
row and pair of neighbouring via rows to one net, with no cost to prove.
"""

from dataclasses import dataclass, field
from itertools import product

from grapl import place
from grapl.model import Model, Not
from grapl.row import RAILS, contacts_of
from grapl.route import ACCESS_CLEAR
from grapl.rules import rule
from grapl.shapes import nm
from grapl.template import HALF_LI, LI_SPACE, LICON, MCON_HALF, SITE, SPLIT_PAD_Y, diff_band, stub

TRACKS = [nm(0.85), nm(1.19), nm(1.53)]
ROWS = [nm(0.51) + k * nm(0.34) for k in range(6)]

# (layer, y) of every level, li1 tracks first
LEVELS = [("li1", y) for y in TRACKS] + [("met1", y) for y in ROWS]

# Two li1 shapes of different nets at one column conflict where their extents, each grown by
# half of li.3, overlap. Grown extents overlap where one holds the other's lower end, so the
# places of a column are the grown lower ends of every shape that may stand there.
HALF_SPACE = LI_SPACE // 2

# pairs of router grid rows that a pin's li1 bar covers
PIN_BARS = [(ROWS[k], ROWS[k + 1]) for k in range(len(ROWS) - 1)]


def grown(extent):
    return extent[0] - HALF_SPACE, extent[1] + HALF_SPACE


def filled(extent, points):
    """The places (points) a piece of li1 from extent[0] to extent[1] fills."""
    low, high = grown(extent)
    return {point for point in points if low <= point < high}


def level_extent(level):
    """The li1 a level needs where a vertical piece meets it: its track, or the li1 under an mcon."""
    _, y = LEVELS[level]
    return y - HALF_LI, y + HALF_LI


def licon_candidates(reach):
    """Where a gate licon may sit: the ends of its reach and every level between them."""
    low, high = reach
    found = {low, high} | {y for _, y in LEVELS if low < y < high}
    return sorted(found)


def access_rows(y):
    """met1 rows the router's pad at grid row y keeps clear at its column."""
    return [k for k, row in enumerate(ROWS) if abs(row - y) < ACCESS_CLEAR]


@dataclass(frozen=True)
class Route2:
    net: str
    levels: dict  # gap (left element) -> level index
    verticals: dict  # element -> (y0, y1) of its li1 piece
    vias: frozenset  # (element, met1 row index)
    licons: dict  # element -> y of the net's gate licon there
    pin: int | None = None
    bar: tuple | None = None
    access: int | None = None
    li1: frozenset = field(default=frozenset(), compare=False)  # (element, (y0, y1)) of its li1
    met1: frozenset = field(default=frozenset(), compare=False)  # (element, row index) it fills
    jogs: dict = field(default_factory=dict, compare=False)  # element -> (lowest, highest) met1 row of a jog
    straps: list = field(default_factory=list, compare=False)  # (first, second gate element, y) of poly straps

    def used(self, element):
        """Level indices the net runs on at an element."""
        return used_at(self.levels, element)


def used_at(levels, element):
    return sorted({level for gap, level in levels.items() if gap in (element - 1, element)})


def model(cell, nets, count, fixed=(), straps=()):
    """Build the routing model of a row of count elements; decode(solution) gives a Route2 per net.

    fixed holds (element, y0, y1) of the li1 that the rails' straps take, and straps the poly
    straps the row allows, as (net, first gate element, second gate element, y). A gate joined
    by a strap to one with its own licon needs no licon.
    """
    m = Model(cell, "route2")
    true = m.bool("true")
    m.clause([true])

    met1_fill = {}  # (element, row) -> {net: literal}
    pad_pairs = {}  # (element, k) -> {net: literal}, rows k and k + 1
    found = []
    access_needs = []  # (pin literal, element, rows)

    for net in nets:
        name = net.name
        low, high = net.span
        lev = {}
        for gap in range(low, high):
            lev[gap] = [m.bool(f"{name}.g{gap}.L{level}") for level in range(len(LEVELS))]

        # the levels at each element
        on = {}
        for element in range(max(low, 0), min(high, count - 1) + 1):
            for level in range(len(LEVELS)):
                sides = [lev[gap][level] for gap in (element - 1, element) if gap in lev]
                if not sides:
                    continue
                literal = m.bool(f"{name}.e{element}.L{level}")
                for side in sides:
                    m.clause([Not(side), literal])
                m.clause([Not(literal)] + sides)
                on[element, level] = literal
                if level >= len(TRACKS):
                    met1_fill.setdefault((element, level - len(TRACKS)), {})[name] = literal

        # attach points at each element: (literal, y0, y1)
        attaches = {}
        terminal_at = set()
        gate_choices = {}
        for terminal in net.terminals:
            element = terminal.element
            if terminal.kind == "edge":
                if element not in (-1, count):
                    raise ValueError(f"{cell}: route2: net {name} enters at element {element}, not at a side")
                continue
            if terminal.kind not in ("n", "p", "gate") or not 0 <= element < count:
                raise ValueError(f"{cell}: route2: net {name} has a {terminal.kind} terminal at element "
                                 f"{element} of a row of {count}")
            if terminal.kind == "gate" and terminal.reach[0] > terminal.reach[1]:
                raise ValueError(f"{cell}: route2: net {name} has a gate licon at element {element} "
                                 f"with no room ({terminal.reach[0]} to {terminal.reach[1]} nm)")
            terminal_at.add(element)
            if terminal.kind in ("n", "p"):
                attaches.setdefault(element, []).append((true, *stub(terminal.kind, None)))
                continue
            choices = []
            for y in licon_candidates(terminal.reach):
                literal = m.bool(f"{name}.e{element}.licon{y}")
                choices.append((literal, y))
                attaches.setdefault(element, []).append((literal, y - HALF_LI, y + HALF_LI))
            gate_choices[element] = choices

        # Which terminals hold the net's li1: every strap and edge, and each gate with a licon.
        # A gate without one is joined by a poly strap to a neighbour that has one.
        held = {}
        for terminal in net.terminals:
            if terminal.kind != "gate":
                held[terminal.element] = true
        joined = [(first, second, y) for strap_net, first, second, y in straps if strap_net == name]
        served = {}
        strap_literals = {}
        for first, second, y in joined:
            literal = m.bool(f"{name}.strap{first}.{second}")
            strap_literals[first, second] = (literal, y)
            for one, other in ((first, second), (second, first)):
                served.setdefault(one, []).append((m.bool(f"{name}.e{one}.by{other}"), other, literal))
        for element, choices in gate_choices.items():
            if element in held:
                m.exactly_one([literal for literal, _ in choices])
                continue
            if element not in served:
                held[element] = true
                m.exactly_one([literal for literal, _ in choices])
                continue
            holds = m.bool(f"{name}.e{element}.held")
            held[element] = holds
            m.linear([(1, literal) for literal, _ in choices] + [(-1, holds)], "==", 0)
        for element, ways in served.items():
            m.clause([held[element]] + [way for way, _, _ in ways])
            for way, other, literal in ways:
                m.clause([Not(way), literal])
                m.clause([Not(way), held[other]])
                m.clause([Not(way), Not(held[element])])
        for (first, second), (literal, _) in strap_literals.items():
            by = [way for way, other, _ in served[first] if other == second]
            by += [way for way, other, _ in served[second] if other == first]
            m.clause([Not(literal)] + by)

        # a gap holds one level where the net has held terminals on both sides of it
        points_at = sorted(held)
        for gap in lev:
            left_held = [held[element] for element in points_at if element <= gap]
            right_held = [held[element] for element in points_at if element > gap]
            used = m.bool(f"{name}.g{gap}.used")
            m.linear([(1, literal) for literal in lev[gap]] + [(-1, used)], "==", 0)
            m.clause([Not(used)] + left_held)
            m.clause([Not(used)] + right_held)
            for first in left_held:
                for second in right_held:
                    m.clause([Not(first), Not(second), used])

        # a port's pin: a bar over two grid rows at one of its terminal columns
        pins = []
        if net.direction is not None:
            for element in sorted(terminal_at):
                for bar in PIN_BARS:
                    for access in bar:
                        literal = m.bool(f"{name}.pin{element}.{bar[0]}.{access}")
                        pins.append((literal, element, bar, access))
                        attaches.setdefault(element, []).append((literal, bar[0] - MCON_HALF, bar[1] + MCON_HALF))
                        access_needs.append((literal, element, access_rows(access)))
            if net.pin_optional:
                pins.append((m.bool(f"{name}.pin_elsewhere"), None, None, None))
            if not pins:
                raise ValueError(f"{cell}: route2: port {name} has no column for its pin")
            m.exactly_one([literal for literal, *_ in pins])

        # Where a vertical li1 piece stands: at every terminal, pin and change of level. A change
        # between two met1 rows where the net has no terminal or pin may be a met1 jog instead,
        # which fills the met1 rows between them at that column and needs no via.
        vertical = {}
        jogs = {}
        for element in range(max(low, 0), min(high, count - 1) + 1):
            if held.get(element) is true:
                vertical[element] = true
                continue
            literal = m.bool(f"{name}.e{element}.vert")
            if element in held:
                m.clause([Not(held[element]), literal])
            for pin_literal, pin_element, _, _ in pins:
                if pin_element == element:
                    m.clause([Not(pin_literal), literal])
            changes = _changes(m, name, element, lev)
            jog = None
            if changes and not any(pin_element == element for _, pin_element, _, _ in pins):
                jog = m.bool(f"{name}.e{element}.jog")
                m.clause([Not(jog), Not(literal)])
                m.clause([Not(jog)] + changes)
                for gap in (element - 1, element):
                    for level in range(len(TRACKS)):
                        m.clause([Not(jog), Not(lev[gap][level])])
                jogs[element] = jog
            if element - 1 in lev and element in lev:
                for level in range(len(LEVELS)):
                    m.clause([Not(lev[element - 1][level]), lev[element][level], literal]
                             + ([jog] if jog is not None else []))
            vertical[element] = literal
            # a vertical piece only where something needs it, and a pin only where the net is
            m.clause([Not(literal)] + [pin_literal for pin_literal, pin_element, _, _ in pins
                                       if pin_element == element] + changes
                     + ([held[element]] if element in held else []))
            present = ([held[element]] if element in held else []) + \
                [on[element, level] for level in range(len(LEVELS)) if (element, level) in on]
            m.clause([Not(literal)] + present)

        # met1 a jog fills: every row between the two it joins
        for element, jog in jogs.items():
            for k in range(len(ROWS)):
                downs = [on[element, len(TRACKS) + j] for j in range(k + 1) if (element, len(TRACKS) + j) in on]
                ups = [on[element, len(TRACKS) + j] for j in range(k, len(ROWS)) if (element, len(TRACKS) + j) in on]
                if not downs or not ups:
                    continue
                fill = m.bool(f"{name}.e{element}.jog{k}")
                own = met1_fill.get((element, k), {}).get(name)
                if own is not None:
                    m.clause([Not(own), fill])
                m.clause([Not(jog), Not(_any(m, f"{name}.e{element}.jog{k}.down", downs, true)),
                          Not(_any(m, f"{name}.e{element}.jog{k}.up", ups, true)), fill])
                met1_fill.setdefault((element, k), {})[name] = fill

        # an mcon where a met1 level meets the vertical piece, and at most one net's via pad
        # on each pair of neighbouring rows at a column
        for element, vert in vertical.items():
            pads = {}
            for k in range(len(ROWS)):
                level = len(TRACKS) + k
                if (element, level) not in on:
                    continue
                pad = m.bool(f"{name}.e{element}.via{k}")
                m.clause([Not(vert), Not(on[element, level]), pad])
                m.clause([Not(pad), vert])
                m.clause([Not(pad), on[element, level]])
                pads[k] = pad
            for k in range(len(ROWS) - 1):
                held = [pads[j] for j in (k, k + 1) if j in pads]
                if len(held) == 2:
                    m.clause([Not(held[0]), Not(held[1])])
                if held:
                    pad_pairs.setdefault((element, k), {})[name] = _any(m, f"{name}.e{element}.pads{k}", held, true)
        found.append((net, lev, on, attaches, vertical, gate_choices, pins, jogs, strap_literals))

    # the places of each column: the grown lower end of every li1 piece that may stand there
    points = {}
    for net, lev, on, attaches, vertical, _, _, _, _ in found:
        for element, listed in attaches.items():
            points.setdefault(element, set()).update(grown((y0, y1))[0] for _, y0, y1 in listed)
        for element, level in on:
            if level < len(TRACKS) or element in attaches or element in vertical:
                points.setdefault(element, set()).add(grown(level_extent(level))[0])
    for element, y0, y1 in fixed:
        points.setdefault(element, set()).add(grown((y0, y1))[0])

    li1_fill = {}  # (element, point) -> {net: literal}
    for net, lev, on, attaches, vertical, _, _, _, _ in found:
        name = net.name
        for element, vert in vertical.items():
            listed = list(attaches.get(element, []))
            listed += [(on[element, level], *level_extent(level)) for level in range(len(LEVELS))
                       if (element, level) in on]
            for point in sorted(points.get(element, ())):
                downs = [literal for literal, y0, y1 in listed if grown((y0, y1))[0] <= point]
                ups = [literal for literal, y0, y1 in listed if grown((y0, y1))[1] > point]
                tracks = [on[element, level] for level in range(len(TRACKS))
                          if (element, level) in on and point in filled(level_extent(level), [point])]
                if not (downs and ups) and not tracks:
                    continue
                fill = m.bool(f"{name}.e{element}.y{point}")
                li1_fill.setdefault((element, point), {})[name] = fill
                if downs and ups:
                    down = _any(m, f"{name}.e{element}.y{point}.down", downs, true)
                    up = _any(m, f"{name}.e{element}.y{point}.up", ups, true)
                    m.clause([Not(vert), Not(down), Not(up), fill])
                for literal in tracks:
                    m.clause([Not(literal), fill])

    # one net a place
    rails = {}
    for element, y0, y1 in fixed:
        for point in filled((y0, y1), points.get(element, ())):
            rails.setdefault(element, set()).add(point)
    for (element, point), by_net in sorted(li1_fill.items()):
        literals = [by_net[name] for name in sorted(by_net)]
        if point in rails.get(element, ()):
            for literal in literals:
                m.clause([Not(literal)])
        elif len(literals) > 1:
            m.linear([(1, literal) for literal in literals], "<=", 1)
    for key, by_net in sorted(list(met1_fill.items()) + list(pad_pairs.items()), key=str):
        if len(by_net) > 1:
            m.linear([(1, by_net[name]) for name in sorted(by_net)], "<=", 1)
    # the router's pad at a pin keeps every met1 row near it clear at that column
    for pin_literal, element, rows in access_needs:
        for k in rows:
            for literal in met1_fill.get((element, k), {}).values():
                m.clause([Not(pin_literal), Not(literal)])

    m.minimize([])

    def decode(solution):
        routes = {}
        for net, lev, on, attaches, vertical, gate_choices, pins, jogs, strap_literals in found:
            levels = {}
            for gap, literals in lev.items():
                chosen = [level for level, literal in enumerate(literals) if solution[literal]]
                if len(chosen) > 1:
                    raise ValueError(f"{cell}: route2: net {net.name} has {len(chosen)} levels at gap {gap}")
                if chosen:
                    levels[gap] = chosen[0]
            pin = next(((element, bar, access) for literal, element, bar, access in pins if solution[literal]),
                       (None, None, None))
            licons = {element: y for element, choices in gate_choices.items()
                      for literal, y in choices if solution[literal]}
            joined = [(first, second, y) for (first, second), (literal, y) in sorted(strap_literals.items())
                      if solution[literal]]
            verticals = {}
            vias = set()
            li1 = set()
            met1 = set()
            for element, vert in vertical.items():
                used = sorted({level for gap, level in levels.items() if gap in (element - 1, element)})
                met1 |= {(element, level - len(TRACKS)) for level in used if level >= len(TRACKS)}
                li1 |= {(element, level_extent(level)) for level in used if level < len(TRACKS)}
                if not solution[vert]:
                    continue
                extents = [(y0, y1) for literal, y0, y1 in attaches.get(element, []) if solution[literal]]
                extents += [level_extent(level) for level in used]
                y0, y1 = min(e[0] for e in extents), max(e[1] for e in extents)
                verticals[element] = (y0, y1)
                li1.add((element, (y0, y1)))
                vias |= {(element, level - len(TRACKS)) for level in used if level >= len(TRACKS)}
            jogged = {}
            for element, jog in jogs.items():
                if solution[jog]:
                    rows = [level - len(TRACKS) for level in used_at(levels, element)]
                    jogged[element] = (min(rows), max(rows))
                    met1 |= {(element, k) for k in range(min(rows), max(rows) + 1)}
            routes[net.name] = Route2(net.name, levels, verticals, frozenset(vias), licons, *pin,
                                      frozenset(li1), frozenset(met1), jogged, joined)
        return routes

    return m, decode


def _changes(m, name, element, lev):
    """Literals that hold where the net changes level at element."""
    if element - 1 not in lev or element not in lev:
        return []
    found = []
    for level in range(len(LEVELS)):
        literal = m.bool(f"{name}.e{element}.leaves{level}")
        # leaves[level] only where the net comes in on level and goes out on another
        m.clause([Not(literal), lev[element - 1][level]])
        m.clause([Not(literal), Not(lev[element][level])])
        found.append(literal)
    return found


def _any(m, name, literals, true):
    """A literal that each of literals implies (true itself where one of them is)."""
    if any(literal is true for literal in literals):
        return true
    if len(literals) == 1:
        return literals[0]
    found = m.bool(name)
    for literal in literals:
        m.clause([Not(literal), found])
    return found


def rail_li1(elements):
    """(element, y0, y1) of the li1 that the rails' straps take, which no routed net may enter."""
    return frozenset((index, *stub(row, None, rail=True)) for index, element in enumerate(elements)
                     for row, strip in element.strips.items()
                     if strip.net == RAILS[row] and strip.contacted)


def levels_left(column):
    """Levels that a column's own gate contacts leave free for nets passing it (R18)."""
    reaches = [contact.reach for contact in contacts_of(column)]
    best = None
    for ys in product(*(licon_candidates(reach) for reach in reaches)):
        blocked = set()
        for y in ys:
            pad = (y - HALF_LI, y + HALF_LI)
            blocked |= {index for index in range(len(TRACKS)) if _near(pad, level_extent(index))}
        if best is None or len(blocked) < best:
            best = len(blocked)
    return len(LEVELS) - best


def _near(first, second):
    """Whether two li1 pieces of different nets at one column stand closer than li.3."""
    return first[0] < second[1] + LI_SPACE and second[0] < first[1] + LI_SPACE


# least pitches of the row, from the rule table
GATE_SIDE = nm(rule("licon.11"))
SHARED_GAP = nm(rule("poly.2"))
RUN_END = nm(rule("licon.5c"))
BREAK = nm(rule("difftap.3"))


def least_width(cells, breaks):
    """A lower bound on the width of any row of these columns with this many breaks.

    Gates of one run stand at least poly.2 apart, a break puts a contact, licon.5c of
    diffusion and difftap.3 between them with licon.11 to each gate, and each edge takes
    half of difftap.3 beyond its run's end.
    """
    gates = sum(max(finger.length for finger in (column.p, column.n) if finger is not None)
                for column in cells)
    contact = GATE_SIDE + LICON + RUN_END
    shared = len(cells) - 1 - breaks
    return gates + shared * SHARED_GAP + breaks * (2 * contact + BREAK) + 2 * (contact + BREAK // 2)


def room(cells, width_sites, ports=(), spare=0):
    """The second model's room for a row of these columns within width_sites, with spare levels
    kept free at every gate column (0 for the counts themselves)."""
    budget = width_sites * SITE
    if least_width(cells, 0) > budget:
        max_breaks = -1
    else:
        max_breaks = max(breaks for breaks in range(len(cells)) if least_width(cells, breaks) <= budget)
    free = tuple(max(0, levels_left(column) - spare) for column in cells)
    return place.Room(free, len(LEVELS), max_breaks, len(ROWS), len(access_rows(ROWS[0])), frozenset(ports))


POLY_SPACE = nm(rule("poly.2"))
POLY_HALF = nm(rule("poly.1a")) // 2
POLY_TO_DIFF = nm(rule("poly.4"))


def poly_straps(elements):
    """(net, first, second gate element, y) of every poly strap a row allows.

    A strap joins split-poly gate contacts of one net and row in neighbouring gate columns, at
    their licons' height. It keeps poly.4 from the diffusion of both columns and poly.2 from
    their other gate pads.
    """
    gates = [index for index, element in enumerate(elements) if element.kind == "gate"]
    found = []
    for first, second in zip(gates, gates[1:]):
        columns = [elements[first].column, elements[second].column]
        for one in contacts_of(columns[0]):
            for other in contacts_of(columns[1]):
                if not (one.split and other.split) or one.net != other.net or one.rows != other.rows \
                        or one.reach != other.reach:
                    continue
                y = one.reach[0]
                if _strap_fits(columns, y, [contact for column in columns for contact in contacts_of(column)
                                            if contact.net != one.net]):
                    found.append((one.net, first, second, y))
    return found


def _strap_fits(columns, y, others):
    for column in columns:
        for row in ("n", "p"):
            finger = column.finger(row)
            if finger is None:
                continue
            low, high = diff_band(row, finger.width)
            if y - POLY_HALF < high + POLY_TO_DIFF and low - POLY_TO_DIFF < y + POLY_HALF:
                return False
    return all(abs(contact.reach[0] - y) >= POLY_HALF + SPLIT_PAD_Y + POLY_SPACE for contact in others)
