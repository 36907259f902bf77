"""Routing of a placed cell: one run a net, on a channel track in li1 or met1, or in met1 over a row.

The cell is a row of elements (contact columns and gate columns) left to right. Every net
that needs wiring picks one option: a run, vertical li1 from each terminal to it (a strap's
stub, a gate's bar from its licon, a riser across the channel), and for a port a pin place
whose grid point the block's router reaches on met1. At most one net fills each li1 or met1
place. The objective counts met1 runs and risers, and upright li1 of two nets facing each
other across neighbouring columns, which costs width.
"""

from dataclasses import dataclass, field
from itertools import product

from grapl.model import Model, Not
from grapl.rules import rule
from grapl.shapes import nm
from grapl.template import (HALF_LI, MCON_HALF, ROW_MET1, TRACKS, blocked, gate_piece, grid_points,
                            stub, zones)


@dataclass(frozen=True)
class Terminal:
    element: int
    kind: str  # "n" or "p" for a diffusion strap, "gate" for a gate contact, "edge" for a window side
    reach: tuple | None = None  # a gate licon's lowest and highest y


@dataclass
class Net:
    name: str
    terminals: list
    direction: str | None = None  # "input", "output" or None for an inner net
    pin_optional: bool = False  # its pin may lie outside the columns routed

    @property
    def elements(self):
        return sorted({terminal.element for terminal in self.terminals})

    @property
    def span(self):
        return min(self.elements), max(self.elements)


@dataclass(frozen=True)
class Option:
    track: int | None
    jumper: bool
    pin: int | None  # the column of a port's pin: a gate column for an input, a strap column for an output
    bar: tuple | None  # y extent of the pin's li1
    li1: frozenset = field(compare=False)
    met1: frozenset = field(compare=False)
    row: str | None = None  # a met1 run over the n or p row
    risers: int = 0  # terminals it reaches with li1 across the channel
    access: int | None = None  # y of the grid point the block's router reaches the pin at
    upright: frozenset = field(default=frozenset(), compare=False)  # li1 places of its stubs, bars, pads


@dataclass(frozen=True)
class Route:
    net: str
    track: int | None
    jumper: bool
    pin: int | None
    bar: tuple | None = None
    row: str | None = None
    li1: frozenset = field(default=frozenset(), compare=False)  # the li1 places it fills
    access: int | None = None
    met1: frozenset = field(default=frozenset(), compare=False)  # the met1 places it fills


# pairs of router grid rows an input's pin bar may cover: inside the channel, or reaching over
# a row, where the router's pad keeps clear of the channel's met1
PIN_BARS = [(nm(0.51), nm(0.85)), (nm(0.85), nm(1.19)), (nm(1.19), nm(1.53)), (nm(1.87), nm(2.21))]

# The block's router reaches a pin through an mcon at one grid point, with a met1 pad of up to
# 0.29 um square. Our met1 keeps m1.2 from that pad, and a via pad of ours reaches 0.115 um
# each side of its run.
ROUTER_PAD = MCON_HALF + nm(rule("m1.5"))
ACCESS_CLEAR = ROUTER_PAD + nm(rule("m1.2")) + MCON_HALF + nm(rule("791_m1.4"))


def access_places(element, y):
    """met1 places that must stay empty for the router to reach a pin at grid row y."""
    found = {(element, track) for track, level in enumerate(TRACKS) if abs(level - y) < ACCESS_CLEAR}
    found |= {(element, row) for row, level in ROW_MET1.items() if abs(level - y) < ACCESS_CLEAR}
    return found


def level_y(track, row):
    """The y of a route's run: a channel track, or met1 over a row."""
    return ROW_MET1[row] if row is not None else TRACKS[track]


def piece(terminal, track, row=None):
    """The y extent of a terminal's li1 for a run on a channel track or over a row.

    A strap carries its stub to the track, or its via where the run is over its own row. A
    strap of the other row rises across the channel to the run, and a gate's li1 joins its
    licon, as near the run as the column allows, to the run.
    """
    y = level_y(track, row)
    if terminal.kind == "gate":
        return gate_piece(terminal.reach, y)
    if row is None:
        return stub(terminal.kind, track)
    if terminal.kind == row:
        return stub(terminal.kind, None)
    if row == "n":
        return y - HALF_LI, stub("p", None)[1]
    return stub("n", None)[0], y + HALF_LI


def places(found):
    """li1 places a vertical piece fills: channel tracks and row strap zones."""
    return set(blocked(*found)) | zones(*found)


def pin_places(net, track, row):
    """(pin column, y extent of its li1, access row) of every pin a port may have on a run."""
    found = []
    if net.direction == "input":
        for terminal in (t for t in net.terminals if t.kind == "gate"):
            extent = piece(terminal, track, row)
            for first, second in PIN_BARS:
                bar = (min(first - MCON_HALF, extent[0]), max(second + MCON_HALF, extent[1]))
                found.extend((terminal.element, bar, access) for access in (first, second))
    else:
        straps = [t for t in net.terminals if t.kind in ("n", "p")]
        for pin in sorted({t.element for t in straps}):
            extents = [piece(t, track, row) for t in straps if t.element == pin]
            points = grid_points(min(e[0] for e in extents), max(e[1] for e in extents))
            if len(points) >= 2:
                bar = (points[0] - MCON_HALF, points[-1] + MCON_HALF)
                found.extend((pin, bar, access) for access in points)
    return found


def spare_pins(found, taken_li1, taken_met1, fixed=frozenset()):
    """The routed pin and every other the routed cell leaves room for, for compaction to choose.

    An input's other pin is a bar at another of its gate columns on li1 places no other net
    fills; an output's is another of its straps. Either needs its access clear of all met1.
    """
    net = found.net
    route_ = found.route
    spare = [(route_.pin, route_.bar, route_.access)]
    own = access_places(route_.pin, route_.access)
    for pin, bar, access in pin_places(net, route_.track, route_.row):
        if (pin, bar, access) in spare:
            continue
        li1 = {(pin, place) for place in places(bar)} if net.direction == "input" else set()
        if li1 & fixed or any(taken_li1.get(place, set()) - {net.name} for place in li1):
            continue
        keep_out = access_places(pin, access)
        if any(taken_met1.get(place, set()) - ({net.name} if place in own else set()) for place in keep_out):
            continue
        spare.append((pin, bar, access))
    return spare


def options(net, fixed=frozenset()):
    """Every (level, layer, pin column) choice of a net, with the places it fills.

    fixed holds li1 places that no net may take (the rails' straps). Options that would take
    one are left out.
    """
    gates = [t for t in net.terminals if t.kind == "gate"]
    straps = [t for t in net.terminals if t.kind in ("n", "p")]
    ends = sorted({t.element for t in net.terminals if t.kind != "edge"})
    if net.direction == "input" and not gates and not net.pin_optional:
        raise ValueError(f"input {net.name} drives no gate")
    if net.direction == "output" and not straps and not net.pin_optional:
        raise ValueError(f"output {net.name} has no diffusion strap")

    low, high = net.span
    levels = [(track, None) for track in range(len(TRACKS))] + [(None, row) for row in ("n", "p")]
    result = []
    for track, row in levels:
        pieces = [(terminal.element, piece(terminal, track, row)) for terminal in straps + gates]

        pins = pin_places(net, track, row) if net.direction else [(None, None, None)]
        if net.pin_optional and net.direction is not None:
            pins.append((None, None, None))

        layers = (False, True) if row is None else (True,)
        for jumper, (pin, bar, access) in product(layers, pins):
            li1 = set()
            met1 = set()
            upright = set()
            if row is not None:
                met1.update((element, row) for element in range(low, high + 1))
            elif jumper:
                li1.update((element, track) for element in ends)
                met1.update((element, track) for element in range(low, high + 1))
                # via pads of two nets in one column may not sit on neighbouring tracks
                for element in ends:
                    met1.update({("pads", element, track - 1), ("pads", element, track)})
            else:
                li1.update((element, track) for element in range(low, high + 1))
            for element, extent in pieces:
                upright.update((element, place) for place in places(extent))
            if bar is not None:
                upright.update((pin, place) for place in places(bar))
            li1 |= upright
            if li1 & fixed:
                continue
            if access is not None:
                keep_out = access_places(pin, access)
                if keep_out & met1:
                    continue
                met1.update(keep_out)
            risers = sum(1 for terminal in straps + gates if row is not None and terminal.kind != row)
            result.append(Option(track, jumper, pin, bar, frozenset(li1), frozenset(met1), row, risers,
                                 access, frozenset(upright)))
    return result


# Costs in the routing objective. A met1 run over a row takes no channel track, so it costs
# less than a channel jumper, but each li1 riser it needs across the channel adds as much again.
# Upright li1 of two nets facing each other across neighbouring columns (a crowded place)
# holds them li.3 apart instead of at their contact pitch, about 0.08 to 0.16 um of width.
JUMPER_COST = 8
ROW_COST = 4
RISER_COST = 4
CROWD_COST = 3


def cost(option):
    if option.row is not None:
        return ROW_COST + RISER_COST * option.risers
    return JUMPER_COST if option.jumper else 0


def crowding(m, choices, fixed):
    """Literals that hold where upright li1 of two nets faces across neighbouring columns at one
    place, which keeps those columns li.3 apart rather than at their contact pitch."""
    filled = {}
    for name, found in sorted(choices.items()):
        for literal, option in found:
            for place in sorted(option.upright, key=str):
                filled.setdefault(place, {}).setdefault(name, []).append(literal)
    marks = {}
    for (element, where), by_net in sorted(filled.items(), key=lambda item: str(item[0])):
        for name, literals in sorted(by_net.items()):
            mark = m.bool(f"up_{name}_{element}_{where}")
            marks[element, where, name] = mark
            for literal in literals:
                m.clause([Not(literal), mark])

    crowded = []
    places_ = sorted({(element, where) for element, where, _ in marks} | set(fixed), key=str)
    for element, where in places_:
        left = [name for e, w, name in marks if (e, w) == (element, where)] + \
            (["(rail)"] if (element, where) in fixed else [])
        right = [name for e, w, name in marks if (e, w) == (element + 1, where)] + \
            (["(rail)"] if (element + 1, where) in fixed else [])
        pairs = [(a, b) for a in left for b in right if a != b]
        if not pairs:
            continue
        crowd = m.bool(f"crowd_{element}_{where}")
        crowded.append(crowd)
        for a, b in pairs:
            clause = [crowd]
            if a != "(rail)":
                clause.append(Not(marks[element, where, a]))
            if b != "(rail)":
                clause.append(Not(marks[element + 1, where, b]))
            m.clause(clause)
    return crowded


def model(cell, nets, fixed=frozenset()):
    """Build the routing model; decode(solution) gives a Route per net."""
    m = Model(cell, "route")
    choices = {}
    for net in nets:
        choices[net.name] = []
        for index, option in enumerate(options(net, fixed)):
            literal = m.bool(f"{net.name}.o{index}")
            choices[net.name].append((literal, option))
        m.exactly_one([literal for literal, _ in choices[net.name]])

    # one net per li1 or met1 place; options of one net exclude each other already
    filling = {}
    for name, found in choices.items():
        for literal, option in found:
            for place in option.li1:
                filling.setdefault(("li1", place), {}).setdefault(name, []).append(literal)
            for place in option.met1:
                filling.setdefault(("met1", place), {}).setdefault(name, []).append(literal)
    names = [net.name for net in nets]
    for place, by_net in sorted(filling.items(), key=lambda item: str(item[0])):
        if len(by_net) > 1:
            m.linear([(1, literal) for name in sorted(by_net) for literal in by_net[name]], "<=", 1)

    crowded = crowding(m, choices, fixed)
    m.minimize([(cost(option), literal) for name in names for literal, option in choices[name]
                if cost(option)] + [(CROWD_COST, literal) for literal in crowded])

    def decode(solution):
        routes = {}
        for name in names:
            chosen = [option for literal, option in choices[name] if solution[literal]]
            if len(chosen) != 1:
                raise ValueError(f"{cell}: route: net {name} has {len(chosen)} options chosen")
            option = chosen[0]
            routes[name] = Route(name, option.track, option.jumper, option.pin, option.bar, option.row,
                                 option.li1, option.access, option.met1)
        return routes

    return m, decode
