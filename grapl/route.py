"""Channel routing of a placed cell on li1 tracks, with met1 jumpers where li1 cannot serve.

The cell is a row of elements (contact columns and gate columns) left to right. Every net
that needs wiring gets one horizontal trunk on a channel track, vertical li1 stubs from its
diffusion straps to that track, and li1 pads on its gate contacts. A trunk may instead run on
met1, through li1-to-met1 stacks at its terminals. Each net picks one option (track, layer,
pin column); two options conflict when they would put two nets on one li1 or met1 place.
A net whose straps all lie in one row may also join them on met1 over that row, where no
channel track is used. The objective counts a channel jumper as two and a run over a row as one.
"""

from dataclasses import dataclass, field
from itertools import product

from grapl.model import Model, Not
from grapl.shapes import nm
from grapl.template import MCON_HALF, TRACKS, band, blocked, grid_points, stub


@dataclass(frozen=True)
class Terminal:
    element: int
    kind: str  # "n" or "p" for a diffusion strap, "gate" for a gate contact


@dataclass
class Net:
    name: str
    terminals: list
    direction: str | None = None  # "input", "output" or None for an inner net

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
    pin: int | tuple | None  # an input's gate column, or every strap column that can hold an output's pin
    bar: tuple | None  # y extent of an input's pin bar
    li1: frozenset = field(compare=False)
    met1: frozenset = field(compare=False)
    row: str | None = None  # a met1 run over the n or p row, joining straps of that row only


@dataclass(frozen=True)
class Route:
    net: str
    track: int | None
    jumper: bool
    pin: int | tuple | None
    bar: tuple | None = None
    row: str | None = None

    @property
    def pin_columns(self):
        """The columns one of which compaction puts on the li1 grid."""
        if self.pin is None:
            return ()
        return self.pin if isinstance(self.pin, tuple) else (self.pin,)


# pairs of router grid rows an input's pin bar may cover, both inside the channel
PIN_BARS = [(nm(0.85), nm(1.19)), (nm(1.19), nm(1.53))]


def options(net, gate_tracks):
    """Every (track, layer, pin column) choice of a net, with the places it fills."""
    gates = sorted({t.element for t in net.terminals if t.kind == "gate"})
    straps = [t for t in net.terminals if t.kind != "gate"]
    tracks = gate_tracks if gates else range(len(TRACKS))
    if net.direction == "input" and not gates:
        raise ValueError(f"input {net.name} drives no gate")
    if net.direction == "output" and not straps:
        raise ValueError(f"output {net.name} has no diffusion strap")

    low, high = net.span
    result = []
    for track in tracks:
        if net.direction == "input":
            pins = []
            for pin in gates:
                for first, second in PIN_BARS:
                    y0 = min(first - MCON_HALF, band(track)[0])
                    y1 = max(second + MCON_HALF, band(track)[1])
                    pins.append((pin, (y0, y1)))
        elif net.direction == "output":
            # the stubs are drawn anyway, so every column that can hold the pin stays a candidate
            columns = []
            for pin in sorted({t.element for t in straps}):
                extents = [stub(t.kind, track) for t in straps if t.element == pin]
                y0 = min(e[0] for e in extents)
                y1 = max(e[1] for e in extents)
                if len(grid_points(y0, y1)) >= 2:
                    columns.append(pin)
            pins = [(tuple(columns), None)] if columns else []
        else:
            pins = [(None, None)]

        for jumper, (pin, bar) in product((False, True), pins):
            li1 = set()
            met1 = set()
            if jumper:
                li1.update((element, track) for element in net.elements)
                met1.update((element, track) for element in range(low, high + 1))
                # via pads of two nets in one column may not sit on neighbouring tracks
                for element in net.elements:
                    met1.update({("pads", element, track - 1), ("pads", element, track)})
            else:
                li1.update((element, track) for element in range(low, high + 1))
            for terminal in straps:
                li1.update((terminal.element, k) for k in blocked(*stub(terminal.kind, track)))
            if bar is not None:
                li1.update((pin, k) for k in blocked(*bar))
            result.append(Option(track, jumper, pin, bar, frozenset(li1), frozenset(met1)))

    # an inner net on one row can join its straps over that row on met1
    rows = {t.kind for t in net.terminals}
    if net.direction is None and len(rows) == 1 and rows <= {"n", "p"}:
        row = rows.pop()
        li1 = {(t.element, k) for t in straps for k in blocked(*stub(row, None))}
        met1 = {(element, row) for element in range(low, high + 1)}
        result.append(Option(None, True, None, None, frozenset(li1), frozenset(met1), row))
    return result


def cost(option):
    """li1 is free; met1 over a row takes no channel track, so it costs less than a channel jumper."""
    if option.row is not None:
        return 1
    return 2 if option.jumper else 0


def model(cell, nets, gate_tracks):
    """Build the routing model; decode(solution) gives a Route per net."""
    m = Model(cell, "route")
    choices = {}
    for net in nets:
        choices[net.name] = []
        for index, option in enumerate(options(net, gate_tracks)):
            literal = m.bool(f"{net.name}.o{index}")
            choices[net.name].append((literal, option))
        m.exactly_one([literal for literal, _ in choices[net.name]])

    # one net per li1 or met1 place
    names = [net.name for net in nets]
    for i, first in enumerate(names):
        for second in names[i + 1:]:
            for literal_a, option_a in choices[first]:
                for literal_b, option_b in choices[second]:
                    if option_a.li1 & option_b.li1 or option_a.met1 & option_b.met1:
                        m.clause([Not(literal_a), Not(literal_b)])

    m.minimize([(cost(option), literal) for name in names for literal, option in choices[name]
                if cost(option)])

    def decode(solution):
        routes = {}
        for name in names:
            chosen = [option for literal, option in choices[name] if solution[literal]]
            if len(chosen) != 1:
                raise ValueError(f"{cell}: route: net {name} has {len(chosen)} options chosen")
            option = chosen[0]
            routes[name] = Route(name, option.track, option.jumper, option.pin, option.bar, option.row)
        return routes

    return m, decode
