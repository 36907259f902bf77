"""The row of contact and gate elements that routing and compaction see.

A placed row of columns becomes a list of elements from left to right: a contact element
for every diffusion strip (two where the row breaks) and a gate element for every column.
The same code serves a whole cell and a window of it, where nets that reach columns outside
the window enter at its sides.
"""

from dataclasses import dataclass, field

from grapl import place, route
from grapl.template import contact_range, split_contacts

RAILS = {"n": "VGND", "p": "VPWR"}


class CellError(Exception):
    pass


@dataclass
class Strip:
    row: str
    net: str
    run: str
    start: bool = False
    end: bool = False
    contacted: bool = False


@dataclass
class Element:
    kind: str  # "contact", "gate" or "feed"
    strips: dict = field(default_factory=dict)  # row -> Strip
    column: place.Column | None = None
    runs: dict = field(default_factory=dict)  # row -> run crossed by the gate


@dataclass
class Row:
    """Columns in order with their oriented fingers, (left net, right net) or None per row."""
    order: list
    p: list
    n: list


def elements_of(placement, feeds=False):
    """Contact and gate columns left to right, with breaks split into two contact columns.

    With feeds, an empty feed-through column stands between the two, where a net of the second
    routing model may change level.
    """
    result = []
    current = {"n": None, "p": None}
    count = {"n": 0, "p": 0}

    def new_run(row):
        count[row] += 1
        current[row] = f"{row}{count[row]}"
        return current[row]

    columns = placement.order
    for slot in range(len(columns) + 1):
        facing = {}
        for row, nets in (("n", placement.n), ("p", placement.p)):
            left = nets[slot - 1][1] if slot > 0 and nets[slot - 1] else None
            right = nets[slot][0] if slot < len(columns) and nets[slot] else None
            facing[row] = (left, right)
        shared = {row: left is not None and left == right for row, (left, right) in facing.items()}
        broken = any((left or right) and not shared[row] for row, (left, right) in facing.items())

        if not broken:
            element = Element("contact")
            for row, (left, _) in facing.items():
                if shared[row]:
                    element.strips[row] = Strip(row, left, current[row])
            result.append(element)
        else:
            ending = Element("contact")
            starting = Element("contact")
            for row, (left, right) in facing.items():
                if shared[row]:
                    ending.strips[row] = Strip(row, left, current[row])
                    continue
                if left is not None:
                    ending.strips[row] = Strip(row, left, current[row], end=True)
                    current[row] = None
                if right is not None:
                    starting.strips[row] = Strip(row, right, new_run(row), start=True)
            ends = any(left is not None for left, _ in facing.values())
            starts = any(right is not None for _, right in facing.values())
            if ends:
                result.append(ending)
            if feeds and ends and starts:
                result.append(Element("feed"))
            if starts:
                result.append(starting)

        if slot < len(columns):
            column = columns[slot]
            gate = Element("gate", column=column)
            for row in ("n", "p"):
                if getattr(column, row) is not None:
                    gate.runs[row] = current[row]
            result.append(gate)
    return result


@dataclass(frozen=True)
class Contact:
    """A gate licon of a column: its net, the rows whose fingers it gates, and where it may sit."""
    net: str
    rows: tuple
    reach: tuple  # lowest and highest y of the licon's centre
    split: bool = False


def contacts_of(column):
    """The gate contacts of a column: one, or two for a split-poly column (n below, p above)."""
    if column.split:
        found = split_contacts(column.n.width, column.p.width)
        if found is None:
            raise CellError(f"column {column.name}: its n and p gate contacts do not fit between the rows")
        n_y, p_y = found
        return [Contact(column.n.gate, ("n",), (n_y, n_y), True),
                Contact(column.p.gate, ("p",), (p_y, p_y), True)]
    rows = tuple(row for row in ("n", "p") if column.finger(row) is not None)
    gate = column.finger(rows[0]).gate
    reach = contact_range(column.n.width if column.n else None, column.p.width if column.p else None)
    return [Contact(gate, rows, reach)]


@dataclass
class Nets:
    """What every placement of one cell's columns shares: its ports and which nets are always wired.

    A net is firm when every strip it holds is contacted in any placement: a gate net, a port,
    or a net on diffusion in both rows or on three finger sides or more. Only a net on exactly
    two finger sides of one row can vanish into a shared strip.
    """
    ports: list
    firm: set
    pin_kind: dict  # port -> "output" (a strap) or "input" (a gate bar)

    @classmethod
    def of(cls, columns, ports):
        gates = set()
        sides = {}
        rows = {}
        for column in columns:
            for row in ("p", "n"):
                finger = column.finger(row)
                if finger is None:
                    continue
                gates.add(finger.gate)
                for net in (finger.left, finger.right):
                    sides[net] = sides.get(net, 0) + 1
                    rows.setdefault(net, set()).add(row)
        firm = set(gates) | set(ports)
        firm |= {net for net, count in sides.items() if count >= 3 or len(rows[net]) > 1}
        firm -= set(RAILS.values())
        pin_kind = {port: "output" if port in sides else "input" for port in ports}
        return cls(list(ports), firm, pin_kind)


@dataclass
class Outside:
    """Nets of a window that reach columns outside it.

    A firm net that reaches outside is wired there in any placement; the window's question may
    still leave out its side terminal (enters_left, enters_right), which only makes it easier.
    """
    enters_left: set
    enters_right: set
    dropped: set  # two-sided nets with one side outside, left out of the window's question
    elsewhere: set  # firm nets with a column outside, whose pins may lie there


def nets_of(cell, elements, info, outside=None):
    """Mark contacted strips and collect the nets that need routing."""
    ports = info.ports
    terminals = {}
    for index, element in enumerate(elements):
        if element.kind == "gate":
            for contact in contacts_of(element.column):
                terminals.setdefault(contact.net, []).append(route.Terminal(index, "gate", contact.reach))
        for row, strip in element.strips.items():
            terminals.setdefault(strip.net, []).append(route.Terminal(index, row))

    window = outside is not None
    entering = set()
    dropped = set()
    elsewhere = set()
    if window:
        entering = outside.enters_left | outside.enters_right
        dropped = outside.dropped
        elsewhere = outside.elsewhere

    for element in elements:
        for row, strip in element.strips.items():
            if strip.net in RAILS.values():
                if strip.net != RAILS[row]:
                    raise CellError(f"{cell}: {strip.net} on the {row} row is not drawn yet")
                strip.contacted = True
            elif strip.net in dropped:
                strip.contacted = False
            elif strip.net in elsewhere or len(terminals[strip.net]) > 1 or strip.net in ports:
                strip.contacted = True
            elif (strip.start or strip.end) and not window:
                raise CellError(f"{cell}: net {strip.net} has one terminal and no port")

    names = sorted(set(terminals) | entering)
    nets = []
    for name in names:
        found = terminals.get(name, [])
        if name in RAILS.values():
            if any(t.kind == "gate" for t in found):
                raise CellError(f"{cell}: gate tied to {name} is not drawn yet")
            continue
        if name in dropped:
            continue
        contacted = [t for t in found
                     if t.kind == "gate" or elements[t.element].strips[t.kind].contacted]
        if window:
            if name in outside.enters_left:
                contacted.append(route.Terminal(-1, "edge"))
            if name in outside.enters_right:
                contacted.append(route.Terminal(len(elements), "edge"))
        if len(contacted) < 2 and name not in ports:
            continue
        direction = info.pin_kind.get(name)
        nets.append(route.Net(name, contacted, direction, pin_optional=name in elsewhere))
    return nets


def fixed_places(elements):
    """li1 places the rails' straps take, which no routed net may enter."""
    return frozenset((index, row) for index, element in enumerate(elements)
                     for row, strip in element.strips.items()
                     if strip.net == RAILS[row] and strip.contacted)


def outside_of(placement, start, end, info):
    """The nets of the columns at positions start to end that reach columns outside them."""
    order = placement.order
    left_nets = set().union(*(column.nets() for column in order[:start]))
    right_nets = set().union(*(column.nets() for column in order[end + 1:]))
    inside_nets = set().union(*(column.nets() for column in order[start:end + 1]))

    enters_left = {net for net in info.firm if net in left_nets and (net in inside_nets or net in right_nets)}
    enters_right = {net for net in info.firm if net in right_nets and (net in inside_nets or net in left_nets)}
    dropped = {net for net in inside_nets - info.firm - set(RAILS.values())
               if net in left_nets or net in right_nets}
    elsewhere = {net for net in info.firm if net in left_nets or net in right_nets}
    return Outside(enters_left, enters_right, dropped, elsewhere)


def window(placement, start, end, flips=None, feeds=False):
    """The elements of the columns at positions start to end, with their fingers turned as
    placed or, where flips gives them, as (p flip, n flip) relative to the placement."""
    p = list(placement.p[start:end + 1])
    n = list(placement.n[start:end + 1])
    for offset, (p_flip, n_flip) in (flips or {}).items():
        if p_flip and p[offset]:
            p[offset] = p[offset][::-1]
        if n_flip and n[offset]:
            n[offset] = n[offset][::-1]
    return elements_of(Row(placement.order[start:end + 1], p, n), feeds)
