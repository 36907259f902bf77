"""The characterisation deck of one cell at one corner, and the plan that says what it prints.

One deck holds the whole job in one .control block, so the models load once: a settle transient
through every input vector (levels, pin charge and the cell's speed), an operating point per state
for leakage, then the 5 x 5 grid for every input pin and side state, each point one transient in
which the pin rises and falls. The grid runs only when every level settled on its rail, because an
output that misses its rail has no edges to measure.
"""

from dataclasses import dataclass, field
from itertools import product
from pathlib import Path

from grapl.char.runner import SENTINEL, CharError, models_header

SUPPLIES = {"VPWR": "vpwr", "VPB": "vpb", "VGND": "vgnd", "VNB": "vnb"}

# Output loads of the library, the same at both corners. The inputs of gr_xor2_1 and gr_maj3_1
# are 1.2 to 2.9 fF, so 2.5 fF is one pin on a short net, 10 fF (the study's load) a fanout of
# three with its wire, and 40 fF the longest net we expect in the 4-bit adder block. Doubling
# steps keep the interpolation between points smooth.
LOADS = (2.5e-15, 5e-15, 10e-15, 20e-15, 40e-15)
MIDDLE = 2

# Input slews are these multiples of the cell's own slowest 20-80 % output transition at the
# middle load, rounded up to two digits. The output transitions of gr_xor2_1 and gr_maj3_1 over
# LOADS span 0.35 to 3.5 times that figure, so the index covers what a cell like it drives.
SLEW_STEPS = (0.25, 0.5, 1, 2, 4)

# At ss -40 C an extracted nfet_01v8 (w 0.42, l 0.25) leaks 0.07 fA, and gmin adds its own current
# at every node: with gmin 1e-15 the leakage of gr_xor2_1 read 3 to 5 times that at 1e-18, while
# 1e-18 and 1e-21 agreed within 0.3 % at both corners. Every op and transient of gr_xor2_1 and
# gr_maj3_1 converges at 1e-18.
GMIN = 1e-18

# Settling, as fractions of vdd: a level is settled when it stays within SETTLE of its end value
# over the last quarter of its hold, and right when it is within BAND of the rail it should be on.
SETTLE = 0.01
BAND = 0.1


@dataclass(frozen=True)
class Timing:
    hold: float     # each vector of the settle transient
    ramp: float     # 0-100 % input ramp of the settle transient


# Holds are about 16 times the slowest settle delay of gr_xor2_1 (308 ns at tt, 28 us at ss, on its
# extracted netlist), which leaves room for cells twice as slow. The ramps are the study's.
TIMING = {
    "tt_025C_0v50": Timing(hold=5e-6, ramp=20e-9),
    "ss_n40C_0v50": Timing(hold=500e-6, ramp=1e-6),
}

# Each grid half lasts the input ramp plus GRID_SETTLE times the cell's speed, scaled up with
# loads above the middle one, and the step is capped at that scaled speed over GRID_POINTS. Against
# 80 points, 40 kept delays within 0.3 % and transitions within 0.8 % on gr_xor2_1 at tt and
# gr_maj3_1 at ss, where 20 points gave 1 % and 2.2 %.
GRID_SETTLE = 20
GRID_POINTS = 40
SETTLE_POINTS = 400


def label(values):
    return "".join(f"{pin}{bit}" for pin, bit in values.items())


def number(value):
    return f"{value:.9e}"


# plan

@dataclass(frozen=True)
class Visit:
    index: int
    state: dict
    start: float
    stop: float


@dataclass(frozen=True)
class Step:
    index: int          # the visit that this step begins
    pin: str
    rising: bool
    side: dict
    edges: dict         # output -> "rise" or "fall"


@dataclass(frozen=True)
class Point:
    pin: str
    side: dict
    slew: int
    load: int
    edges: dict         # "up" or "down" (the pin's edge) -> {output: "rise" or "fall"}

    @property
    def key(self):
        return f"grid.{self.pin}.{label(self.side) or 'none'}.{self.slew}.{self.load}"


@dataclass
class Plan:
    cell: str
    corner: object
    function: object
    timing: Timing
    visits: list
    steps: list
    sides: dict         # pin -> side states that move some output
    points: list = field(default_factory=list)
    rows: tuple = tuple(range(len(SLEW_STEPS)))     # grid rows run, by index into SLEW_STEPS
    columns: tuple = tuple(range(len(LOADS)))       # grid columns run, by index into LOADS

    @property
    def vdd(self):
        return self.corner.vdd


def euler_sequence(count):
    """Input vectors from all-low and back that change every input in both directions from
    every state of the others exactly once (an Euler circuit of the directed cube)."""
    if count < 1:
        raise ValueError("a cell needs at least one input")
    unused = {vector: [vector ^ (1 << bit) for bit in range(count)] for vector in range(1 << count)}
    stack, circuit = [0], []
    while stack:
        vector = stack[-1]
        if unused[vector]:
            stack.append(unused[vector].pop(0))
        else:
            circuit.append(stack.pop())
    return circuit[::-1]


def state_of(vector, inputs):
    """Vector bit k drives inputs[k]."""
    return {pin: (vector >> bit) & 1 for bit, pin in enumerate(inputs)}


def edges_between(function, before, after):
    edges = {}
    for output in function.outputs:
        old, new = function.value(output, before), function.value(output, after)
        if old != new:
            edges[output] = "rise" if new else "fall"
    return edges


def side_states(function, pin):
    """Side states of pin that move at least one output, in the order of states()."""
    others = [other for other in function.inputs if other != pin]
    found = []
    for bits in product((0, 1), repeat=len(others)):
        side = dict(zip(others, bits))
        if edges_between(function, {**side, pin: 0}, {**side, pin: 1}):
            found.append(side)
    return found


def grid_part(chosen, size, what, cell, corner):
    """Indices of a reduced grid, checked; None gives every index."""
    if chosen is None:
        return tuple(range(size))
    chosen = tuple(chosen)
    numbers = all(isinstance(index, int) and not isinstance(index, bool) and 0 <= index < size for index in chosen)
    if not chosen or not numbers or list(chosen) != sorted(set(chosen)):
        raise CharError(cell, corner, f"grid {what} {list(chosen)} must be distinct rising indices below {size}")
    return chosen


def make_plan(cell, corner, function, rows=None, columns=None):
    """The whole job of cell at corner. rows and columns pick a part of the grid by index,
    for runs that need only a few points (the hand comparisons); the default is every point."""
    if corner.name not in TIMING:
        raise CharError(cell, corner.name, "no settle hold and ramp for this corner")
    rows = grid_part(rows, len(SLEW_STEPS), "rows", cell, corner.name)
    columns = grid_part(columns, len(LOADS), "columns", cell, corner.name)
    timing = TIMING[corner.name]
    inputs = function.inputs
    sequence = euler_sequence(len(inputs))

    visits, steps = [], []
    for index, vector in enumerate(sequence):
        visits.append(Visit(index, state_of(vector, inputs), index * timing.hold, (index + 1) * timing.hold))
        if index == 0:
            continue
        before, after = visits[index - 1].state, visits[index].state
        pin = next(pin for pin in inputs if before[pin] != after[pin])
        side = {other: after[other] for other in inputs if other != pin}
        steps.append(Step(index, pin, bool(after[pin]), side, edges_between(function, before, after)))

    sides = {pin: side_states(function, pin) for pin in inputs}
    points = []
    for pin in inputs:
        for side in sides[pin]:
            up = edges_between(function, {**side, pin: 0}, {**side, pin: 1})
            down = edges_between(function, {**side, pin: 1}, {**side, pin: 0})
            for slew, load in product(rows, columns):
                points.append(Point(pin, side, slew, load, {"up": up, "down": down}))
    return Plan(cell, corner, function, timing, visits, steps, sides, points, rows, columns)


# netlist

def subckt_ports(netlist, cell, corner):
    """Ports of the .subckt named cell, in order."""
    path = Path(netlist)
    if not path.is_file():
        raise CharError(cell, corner, f"{path}: no extracted netlist")
    ports = read_subckt_ports(path, cell)
    if ports is None:
        raise CharError(cell, corner, f"{path}: no .subckt {cell}")
    return ports


def read_subckt_ports(path, name):
    """Ports of the first .subckt called name (any case) in a SPICE file, or None."""
    lines = Path(path).read_text().splitlines()
    for index, line in enumerate(lines):
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1].lower() == name.lower():
            ports = fields[2:]
            for more in lines[index + 1:]:
                if not more.startswith("+"):
                    break
                ports += more[1:].split()
            return [port for port in ports if "=" not in port]
    return None


def nodes_for(ports, function, cell, corner):
    """The deck's node for each port: the pin name in lower case, or the supply's own node."""
    pins = {pin.upper(): pin.lower() for pin in (*function.inputs, *function.outputs)}
    supplies = dict(SUPPLIES)
    nodes = []
    for port in ports:
        key = port.upper()
        if key in supplies:
            nodes.append(supplies.pop(key))
        elif key in pins:
            nodes.append(pins.pop(key))
        else:
            raise CharError(cell, corner, f"port {port} is neither a pin of the function nor a supply")
    missing = sorted(supplies) + sorted(pins)
    if missing:
        raise CharError(cell, corner, f"the netlist has no port {', '.join(missing)}")
    return nodes


# deck text

class Deck:
    """Lines of the deck, with a fresh vector name for every printed figure."""

    def __init__(self):
        self.lines = []
        self.count = 0

    def add(self, *lines):
        self.lines.extend(lines)

    def vector(self):
        self.count += 1
        return f"r{self.count}"

    def measure(self, key, text):
        name = self.vector()
        self.add(f"meas tran {name} {text}", f'echo "RESULT {key} $&{name}"')
        return name

    def negated(self, key, text):
        """A measure printed with its sign turned, for currents out of a source."""
        name = self.vector()
        self.add(f"meas tran {name} {text}", f"let {name} = -{name}", f'echo "RESULT {key} $&{name}"')
        return name

    def text(self):
        return "\n".join(self.lines) + "\n"


def settle_pwl(plan, pin):
    vdd, ramp = plan.vdd, plan.timing.ramp
    points = [(0.0, plan.visits[0].state[pin] * vdd)]
    for visit in plan.visits[1:]:
        before = plan.visits[visit.index - 1].state[pin]
        if visit.state[pin] != before:
            points.append((visit.start, before * vdd))
            points.append((visit.start + ramp, visit.state[pin] * vdd))
    return " ".join(f"{number(moment)} {level:g}" for moment, level in points)


def crossing_pair(node, edge, low, high, after):
    """trig/targ text of a 20-80 % transition of node after time `after` (a number or $&name)."""
    if edge == "rise":
        return (f"trig v({node}) val={low:g} rise=1 td={after} "
                f"targ v({node}) val={high:g} rise=1 td={after}")
    return (f"trig v({node}) val={high:g} fall=1 td={after} "
            f"targ v({node}) val={low:g} fall=1 td={after}")


def write_settle(deck, plan):
    function, vdd, hold = plan.function, plan.vdd, plan.timing.hold
    interval = hold / SETTLE_POINTS
    # One step past the last hold, because ngspice's last point may fall just short of tstop.
    stop = plan.visits[-1].stop + interval
    deck.add("", "* settle: every vector held in turn",
             f"tran {number(interval)} {number(stop)} 0 {number(interval)}")

    miss = []
    for visit in plan.visits:
        quarter = visit.stop - hold / 4
        for output in function.outputs:
            node = output.lower()
            key = f"settle.{visit.index}.{output}"
            end = deck.measure(f"{key}.end", f"find v({node}) at={number(visit.stop)}")
            high = deck.measure(f"{key}.max", f"max v({node}) from={number(quarter)} to={number(visit.stop)}")
            low = deck.measure(f"{key}.min", f"min v({node}) from={number(quarter)} to={number(visit.stop)}")
            if function.value(output, visit.state):
                wrong = f"({end} lt {(1 - BAND) * vdd:g})"
            else:
                wrong = f"({end} gt {BAND * vdd:g})"
            miss.append(f"(({high} - {end}) gt {SETTLE * vdd:g}) + (({end} - {low}) gt {SETTLE * vdd:g}) + {wrong}")

    deck.add("* charge into the switching pin over its step")
    for step in plan.steps:
        visit = plan.visits[step.index]
        deck.negated(f"charge.{step.index}", f"integ i(vin_{step.pin.lower()}) "
                     f"from={number(visit.start)} to={number(visit.stop)}")

    deck.add("* gate for the grid: every level settled and on its rail", "let misses = 0")
    for term in miss:
        deck.add(f"let misses = misses + {term}")

    low, high = 0.2 * vdd, 0.8 * vdd
    deck.add("if misses eq 0", "set grapl_grid = 1", 'echo "RESULT gate 1"')
    speeds = []
    for step in plan.steps:
        start = number(plan.visits[step.index].start)
        for output, edge in step.edges.items():
            speeds.append(deck.measure(f"speed.{step.index}.{output}",
                                       crossing_pair(output.lower(), edge, low, high, start)))
    if not speeds:
        raise CharError(plan.cell, plan.corner.name, "no step of the settle sequence moves an output")
    deck.add(f"let transitions = vector({len(speeds)})")
    for index, name in enumerate(speeds):
        deck.add(f"let transitions[{index}] = {name}")
    # Round the slowest transition up to two digits, so that the index values print exactly.
    deck.add("let speed = vecmax(transitions)",
             "let decade = 10^floor(log10(speed))",
             "let base = ceil(speed / decade * 10) / 10 * decade",
             'echo "RESULT speed $&speed"',
             'set grapl_speed = "$&speed"')
    for index, factor in enumerate(SLEW_STEPS):
        deck.add(f"let slew{index} = base * {factor:g}",
                 f'echo "RESULT slew.{index} $&slew{index}"',
                 f'set grapl_slew{index} = "$&slew{index}"')
    deck.add("else", "set grapl_grid = 0", 'echo "RESULT gate 0"', "end", "destroy all")


def write_leakage(deck, plan):
    function, vdd = plan.function, plan.vdd
    deck.add("", "* leakage: operating point of every state")
    for state in function.states():
        key = f"op.{label(state)}"
        for pin, bit in state.items():
            deck.add(f"alter vin_{pin.lower()} dc = {bit * vdd:g}")
        deck.add("op")
        for source in ("vpwr", "vpb"):
            name = deck.vector()
            deck.add(f"let {name} = -i({source})", f'echo "RESULT {key}.{source} $&{name}"')
        for output in function.outputs:
            name = deck.vector()
            deck.add(f"let {name} = v({output.lower()})", f'echo "RESULT {key}.{output} $&{name}"')
        deck.add("destroy all")


def write_point(deck, plan, point):
    function, vdd = plan.function, plan.vdd
    scale = max(1.0, LOADS[point.load] / LOADS[MIDDLE])
    deck.add("", f"* {point.pin} with {label(point.side) or 'no side'}, slew {point.slew}, load {point.load}",
             f"let g_ramp = $grapl_slew{point.slew} / 0.6",
             f"let g_hold = g_ramp + $grapl_speed * {GRID_SETTLE * scale:g}",
             f"let g_step = $grapl_speed * {scale / GRID_POINTS:g}",
             "let g_up = g_ramp",
             "let g_top = g_up + g_ramp",
             "let g_down = g_up + g_hold",
             "let g_bottom = g_down + g_ramp",
             "let g_stop = g_down + g_hold",
             "let g_end = g_stop + g_step",
             f"alter @vin_{point.pin.lower()}[pwl] = [ 0 0 $&g_up 0 $&g_top {vdd:g} $&g_down {vdd:g} $&g_bottom 0 ]")
    for pin, bit in point.side.items():
        deck.add(f"alter @vin_{pin.lower()}[pwl] = [ 0 {bit * vdd:g} 1 {bit * vdd:g} ]")
    for output in function.outputs:
        deck.add(f"alter @cload_{output.lower()}[capacitance] = {LOADS[point.load]:g}")
    deck.add("tran $&g_step $&g_end 0 $&g_step")

    node = point.pin.lower()
    low, high, half = 0.2 * vdd, 0.8 * vdd, 0.5 * vdd
    windows = {"up": ("g_up", "g_down", "rise"), "down": ("g_down", "g_stop", "fall")}
    for direction, (start, stop, sense) in windows.items():
        for output, edge in point.edges[direction].items():
            key = f"{point.key}.{output}.{edge}"
            deck.measure(f"{key}.delay", f"trig v({node}) val={half:g} {sense}=1 "
                         f"targ v({output.lower()}) val={half:g} {edge}=1 td=$&{start}")
            deck.measure(f"{key}.transition", crossing_pair(output.lower(), edge, low, high, f"$&{start}"))
        for source in ("vpwr", "vpb"):
            deck.negated(f"{point.key}.{direction}.{source}",
                         f"integ i({source}) from=$&{start} to=$&{stop}")
        window = deck.vector()
        deck.add(f"let {window} = {stop} - {start}", f'echo "RESULT {point.key}.{direction}.window $&{window}"')
        for output in function.outputs:
            deck.measure(f"{point.key}.{direction}.{output}", f"find v({output.lower()}) at=$&{stop}")
    deck.add("destroy all")


def write_deck(plan, netlist, folder):
    """Write char.spice for the plan into folder; the netlist is included where it lies."""
    cell, corner, function = plan.cell, plan.corner, plan.function
    netlist = Path(netlist).resolve()
    nodes = nodes_for(subckt_ports(netlist, cell, corner.name), function, cell, corner.name)

    deck = Deck()
    deck.add(f"* grapl characterisation: {cell} at {corner.name}",
             models_header(corner, cell).rstrip("\n"),
             f".option scale=1e-6 gmin={GMIN:g}",
             f'.include "{netlist}"',
             "",
             f"vpwr vpwr 0 {corner.vdd:g}",
             f"vpb vpb 0 {corner.vdd:g}",
             "vgnd vgnd 0 0",
             "vnb vnb 0 0")
    for pin in function.inputs:
        deck.add(f"vin_{pin.lower()} {pin.lower()} 0 dc 0 pwl({settle_pwl(plan, pin)})")
    deck.add(f"xdut {' '.join(nodes)} {cell}")
    for output in function.outputs:
        deck.add(f"cload_{output.lower()} {output.lower()} 0 {LOADS[MIDDLE]:g}")

    deck.add("", ".control")
    write_settle(deck, plan)
    write_leakage(deck, plan)
    deck.add("", "* grid, only when every level settled", "if $grapl_grid eq 1")
    for point in plan.points:
        write_point(deck, plan, point)
    deck.add("end", "", f'echo "{SENTINEL}"', ".endc", ".end")

    path = Path(folder) / "char.spice"
    path.write_text(deck.text())
    return path
