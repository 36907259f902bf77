"""The 0.5 V run of a routed adder block: python -m grapl.blocksim TOP.

Each adder of the block's Magic extraction is driven, one at a time, through buf2 drivers with a
fixed list of vectors (the longest carry ripples, then random operands from a fixed seed), while
the other adders hold their inputs. ngspice writes every pin and the block's supply current to a
raw file, and we check each settled output against the RTL run by iverilog, then take the worst
50 % delay, its path and the energy per addition.
"""

import argparse
import json
import random
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from grapl.char.deck import GMIN, read_subckt_ports
from grapl.char.runner import CharError, load_corners, models_header, prepare, run_ngspice

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "block" / "adders.v"
BUFFER = ROOT / "benches" / "buf2.spice"
DECK = "block.spice"
RAW = "block.raw"
RESULT = "result.json"
SENTINEL = "GRAPL BLOCKSIM END"

SEED = 1
RANDOM_VECTORS = 32
LOAD = 10e-15

# Fractions of vdd and of the window. An output is right when its level at the end of the window
# is within BAND of its rail, and settled when it last crossed 50 % in the first SETTLE of the
# window. Leakage is the mean supply current over the last LEAK of the window.
BAND = 0.1
SETTLE = 0.5
LEAK = 0.1
SLEW = (0.2, 0.8)


@dataclass(frozen=True)
class Timing:
    ramp: float     # 0 to 100 % of the straight ramp into each driver
    window: float   # each vector


# The ramps are the study's. In the central block the last output crossing came 3.4 us into a
# window at tt and 262 us at ss (a glitch of the carry-select adder's top sum and carry), so the
# settle limit at half a window leaves 1.5 and 1.9 times that.
TIMING = {
    "tt_025C_0v50": Timing(ramp=20e-9, window=10e-6),
    "ss_n40C_0v50": Timing(ramp=1e-6, window=1e-3),
}

# ngspice's default chgtol (1e-14 C) is more than a 10 fF load holds at 0.5 V, and its default
# abstol (1 pA) is near the edge currents at ss -40 C, so its step control let the step grow through
# the middle of a ripple: delays came out 2 % long at tt and up to 39 % at ss. With the values below
# the step follows the edges, and the step cap of a window over STEPS only bounds the quiet part.
# Against a cap of a window over 2000, the first five windows gave the same delays within 0.25 %
# and energies within 0.2 % at both corners. KLU took about 40 % less time than ngspice's default
# solver, with the same results.
CHGTOL = 1e-18
ABSTOL = 1e-15
TRTOL = 2
STEPS = 20
OPTIONS = f".option klu scale=1e-6 gmin={GMIN:g} chgtol={CHGTOL:g} abstol={ABSTOL:g} trtol={TRTOL:g}"


class BlockSimError(Exception):
    pass


# ports and adders

@dataclass(frozen=True)
class Port:
    name: str
    direction: str      # input or output
    bits: tuple         # bit indices in declared order (3, 2, 1, 0), or () for a scalar

    @property
    def width(self):
        return len(self.bits) or 1

    def pins(self):
        """Bit names as the extraction spells them (fa_a[0]), in declared order."""
        if not self.bits:
            return [self.name]
        return [f"{self.name}[{bit}]" for bit in self.bits]


def node(pin):
    """Deck node of a block pin: fa_a[0] -> fa_a_0."""
    return re.sub(r"\[(\d+)\]$", r"_\1", pin).lower()


DECLARATION = re.compile(r"^\s*(input|output|inout)\s+(?:wire\s+)?(?:\[\s*(\d+)\s*:\s*(\d+)\s*\]\s*)?"
                         r"([A-Za-z_]\w*)\s*;")


def read_ports(path, top):
    """Ports of module top in a synthesised netlist, in declared order."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise BlockSimError(f"{path}: {error.strerror or error}") from None
    start = re.search(rf"^module\s+{re.escape(top)}\s*\(", text, re.MULTILINE)
    if not start:
        raise BlockSimError(f"{path} has no module {top}")
    end = text.find("endmodule", start.end())
    if end < 0:
        raise BlockSimError(f"{path}: module {top} has no endmodule")
    ports = []
    for line in text[start.end():end].splitlines():
        match = DECLARATION.match(line)
        if not match:
            continue
        direction, high, low, name = match.groups()
        if direction == "inout":
            raise BlockSimError(f"{path}: {top} has an inout port {name}, which the bench cannot drive")
        bits = ()
        if high is not None:
            high, low = int(high), int(low)
            step = 1 if low >= high else -1
            bits = tuple(range(high, low + step, step))
        ports.append(Port(name, direction, bits))
    if not ports:
        raise BlockSimError(f"{path}: module {top} declares no ports")
    return ports


@dataclass
class Adder:
    prefix: str
    inputs: list        # Port, in declared order
    outputs: list

    def port(self, role):
        name = f"{self.prefix}_{role}"
        return next((port for port in self.inputs + self.outputs if port.name == name), None)

    @property
    def has_carry_in(self):
        return self.port("ci") is not None

    def input_pins(self):
        return [pin for port in self.inputs for pin in port.pins()]

    def output_pins(self):
        return [pin for port in self.outputs for pin in port.pins()]


ROLES = {"a": "input", "b": "input", "ci": "input", "s": "output", "co": "output"}


def group_adders(ports):
    """Ports grouped into adders by the prefix before the first underscore (fa_a -> fa)."""
    adders = {}
    for port in ports:
        prefix, _, role = port.name.partition("_")
        if role not in ROLES:
            raise BlockSimError(f"port {port.name} is not an adder port (PREFIX_a, _b, _ci, _s or _co)")
        if ROLES[role] != port.direction:
            raise BlockSimError(f"port {port.name} is an {port.direction}, "
                                f"an adder's {role} is an {ROLES[role]}")
        adder = adders.setdefault(prefix, Adder(prefix, [], []))
        (adder.inputs if port.direction == "input" else adder.outputs).append(port)
    for adder in adders.values():
        missing = [f"{adder.prefix}_{role}" for role in ("a", "b", "s", "co") if adder.port(role) is None]
        if missing:
            raise BlockSimError(f"adder {adder.prefix} has no port {', '.join(missing)}")
        if adder.port("a").width != adder.port("b").width:
            raise BlockSimError(f"adder {adder.prefix}: a and b differ in width")
    return list(adders.values())


# vectors

def ripple_start(adder):
    """a all ones, b and ci zero: a carry entering at bit 0 runs through every bit."""
    state = {port.name: 0 for port in adder.inputs}
    state[f"{adder.prefix}_a"] = (1 << adder.port("a").width) - 1
    return state


def lowest_bit(port):
    """Value of port with only its lowest-numbered bit set (b[0])."""
    if not port.bits:
        return 1
    return 1 << (port.width - 1 - port.bits.index(min(port.bits)))


def adder_vectors(adder, seed=SEED, count=RANDOM_VECTORS):
    """The adder's vectors in order, each a dict of input port -> value; the first is the start.

    Carry-in toggles 0 -> 1 -> 0 and b[0] toggles 0 -> 1 -> 0 with a all ones, which are the longest
    ripples in both directions, through the chain of a ripple-carry adder and through the chains
    of a carry-select adder. Then count random operands, each different from the one before.
    """
    start = ripple_start(adder)
    vectors = [start]
    if adder.has_carry_in:
        carry = f"{adder.prefix}_ci"
        vectors += [{**start, carry: 1}, dict(start)]
    b = adder.port("b")
    vectors += [{**start, b.name: lowest_bit(b)}, dict(start)]

    draw = random.Random(f"{seed}:{adder.prefix}")
    wanted = len(vectors) + count
    while len(vectors) < wanted:
        vector = {port.name: draw.getrandbits(port.width) for port in adder.inputs}
        if vector != vectors[-1]:
            vectors.append(vector)
    return vectors


@dataclass(frozen=True)
class Window:
    index: int
    adder: str | None       # the adder whose inputs change, None for the first window
    vector: int             # index into that adder's vectors
    state: dict             # every input port -> value
    start: float
    stop: float


def plan_windows(adders, vectors, timing):
    """One window per vector: first every adder at its start, then each adder's vectors in turn."""
    state = {}
    for adder in adders:
        state.update(vectors[adder.prefix][0])
    windows = [Window(0, None, 0, dict(state), 0.0, timing.window)]
    for adder in adders:
        for number, vector in enumerate(vectors[adder.prefix][1:], start=1):
            state.update(vector)
            index = len(windows)
            windows.append(Window(index, adder.prefix, number, dict(state), index * timing.window,
                                  (index + 1) * timing.window))
    return windows


def pin_values(ports, state):
    """Bit of every pin, from port values (bit order as declared, first bit most significant)."""
    values = {}
    for port in ports:
        value = state[port.name]
        pins = port.pins()
        for position, pin in enumerate(pins):
            values[pin] = (value >> (len(pins) - 1 - position)) & 1
    return values


# model

def defines(rtl):
    """Every define that the RTL tests, so that every adder it knows is compiled."""
    return sorted(set(re.findall(r"`ifn?def\s+(\w+)", Path(rtl).read_text())))


def model_bench(top, ports, adders, windows):
    """A Verilog testbench that prints the outputs after every window's state and the truth table
    of every adder."""
    outputs = [port for port in ports if port.direction == "output"]
    lines = ["`timescale 1ns/1ps", "module grapl_blocksim;"]
    for port in ports:
        kind = "reg" if port.direction == "input" else "wire"
        size = f"[{port.bits[0]}:{port.bits[-1]}] " if port.bits else ""
        lines.append(f"    {kind} {size}{port.name};")
    lines.append(f"    {top} dut ({', '.join(f'.{port.name}({port.name})' for port in ports)});")
    lines += ["    integer k;", "    initial begin"]
    shown = " ".join("%b" for _ in outputs)
    names = ", ".join(port.name for port in outputs)
    for window in windows:
        for port in ports:
            if port.direction == "input":
                lines.append(f"        {port.name} = {port.width}'d{window.state[port.name]};")
        lines.append(f'        #1 $display("W {window.index} {shown}", {names});')
    for adder in adders:
        width = sum(port.width for port in adder.inputs)
        joined = ", ".join(port.name for port in adder.inputs)
        shown_adder = " ".join("%b" for _ in adder.outputs)
        names_adder = ", ".join(port.name for port in adder.outputs)
        lines += [f"        for (k = 0; k < {1 << width}; k = k + 1) begin",
                  f"            {{{joined}}} = k;",
                  f'            #1 $display("T {adder.prefix} %0d {shown_adder}", k, {names_adder});',
                  "        end"]
    lines += ['        $display("END");', "        $finish(0);", "    end", "endmodule", ""]
    return "\n".join(lines)


def bits_of(text, port, where):
    if len(text) != port.width or set(text) - {"0", "1"}:
        raise BlockSimError(f"model: {where} gives {port.name} = {text!r}, "
                            f"not {port.width} bits of 0 and 1")
    return int(text, 2)


def read_model(text, ports, adders, windows):
    """(outputs per window, truth table per adder) from the testbench's printout."""
    outputs = [port for port in ports if port.direction == "output"]
    states, tables = {}, {adder.prefix: {} for adder in adders}
    ended = False
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if ended:
            raise BlockSimError(f"model: line {number} follows END: {line!r}")
        if fields == ["END"]:
            ended = True
        elif fields[0] == "W" and len(fields) == 2 + len(outputs) and fields[1].isdigit():
            index = int(fields[1])
            if index in states:
                raise BlockSimError(f"model: window {index} printed twice")
            states[index] = {port.name: bits_of(value, port, f"window {index}")
                             for port, value in zip(outputs, fields[2:])}
        elif fields[0] == "T" and len(fields) >= 3 and fields[1] in tables and fields[2].isdigit():
            adder = next(adder for adder in adders if adder.prefix == fields[1])
            if len(fields) != 3 + len(adder.outputs):
                raise BlockSimError(f"model: garbled line {number}: {line!r}")
            tables[adder.prefix][int(fields[2])] = {
                port.name: bits_of(value, port, f"{adder.prefix} state {fields[2]}")
                for port, value in zip(adder.outputs, fields[3:])}
        else:
            raise BlockSimError(f"model: garbled line {number}: {line!r}")
    if not ended:
        raise BlockSimError("model: the testbench did not reach its end")
    if sorted(states) != [window.index for window in windows]:
        raise BlockSimError("model: the testbench did not print every window once")
    for adder in adders:
        size = 1 << sum(port.width for port in adder.inputs)
        if sorted(tables[adder.prefix]) != list(range(size)):
            raise BlockSimError(f"model: the truth table of {adder.prefix} is not whole")
    return [states[window.index] for window in windows], tables


def run_model(folder, top, ports, adders, windows, rtl=RTL):
    """Expected outputs after every window and each adder's truth table, from iverilog on the RTL."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    rtl = Path(rtl).resolve()
    if not rtl.is_file():
        raise BlockSimError(f"{rtl}: no RTL")
    (folder / "bench.v").write_text(model_bench(top, ports, adders, windows))
    compile_line = ["iverilog", "-g2012", "-s", "grapl_blocksim", "-o", "bench.vvp",
                    *(f"-D{name}" for name in defines(rtl)), str(rtl), "bench.v"]
    for command in (compile_line, ["vvp", "-n", "bench.vvp"]):
        try:
            done = subprocess.run(command, cwd=folder, capture_output=True, text=True, errors="replace")
        except FileNotFoundError:
            raise BlockSimError(f"model: {command[0]} is not installed") from None
        (folder / f"{command[0]}.log").write_text(done.stdout + done.stderr)
        if done.returncode != 0 or (command[0] == "iverilog" and done.stderr.strip()):
            message = (done.stderr or done.stdout).strip().splitlines()
            raise BlockSimError(f"model: {command[0]} failed: {message[0] if message else done.returncode}")
    return read_model(done.stdout, ports, adders, windows)


def table_key(adder, state):
    """Index of state in the adder's truth table ({a, b, ci} concatenated as in the testbench)."""
    key = 0
    for port in adder.inputs:
        key = (key << port.width) | state[port.name]
    return key


def cones(adder, table):
    """Output pin -> the input pins that it depends on in the model."""
    inputs = adder.input_pins()
    width = len(inputs)
    found = {pin: set() for pin in adder.output_pins()}
    for key, outputs in table.items():
        here = pin_values(adder.outputs, outputs)
        for position, pin in enumerate(inputs):
            there = pin_values(adder.outputs, table[key ^ (1 << (width - 1 - position))])
            for output, bit in here.items():
                if there[output] != bit:
                    found[output].add(pin)
    return found


# deck

def write_deck(folder, top, corner, timing, netlist, ports, windows, order):
    """block.spice in folder: the extraction, a buf2 and a straight-ramp source on every input, and
    10 fF on every output, with every pin and the supply current written to the raw file."""
    vdd = corner.vdd
    pins = [pin for port in ports for pin in port.pins()]
    inputs = [port for port in ports if port.direction == "input"]
    outputs = [port for port in ports if port.direction == "output"]
    names = {pin: node(pin) for pin in pins}
    names.update({"VDD": "vdd", "VSS": "vss"})
    taken = {"0", "vbuf"}
    if len(set(names.values())) != len(names) or any(name in taken or name.startswith("src_")
                                                     for name in names.values()):
        raise BlockSimError(f"{top}: pin names do not map to distinct deck nodes")
    missing = sorted(set(names) - set(order))
    extra = sorted(set(order) - set(names))
    if missing:
        raise BlockSimError(f"{netlist}: the extraction has no port {', '.join(missing)}")
    if extra:
        raise BlockSimError(f"{netlist}: ports {', '.join(extra)} are not ports of {top}")

    lines = [f"* grapl block run: {top} at {corner.name}",
             models_header(corner, top).rstrip("\n"),
             OPTIONS,
             f'.include "{BUFFER}"',
             f'.include "{Path(netlist).resolve()}"',
             "",
             f"vdd vdd 0 {vdd:g}",
             "vss vss 0 0",
             f"vbuf vbuf 0 {vdd:g}",
             ""]
    for pin in [pin for port in inputs for pin in port.pins()]:
        points = []
        level = None
        for window in windows:
            bit = pin_values(inputs, window.state)[pin]
            if level is None:
                points.append((0.0, bit * vdd))
            elif bit != level:
                points += [(window.start, level * vdd), (window.start + timing.ramp, bit * vdd)]
            level = bit
        text = " ".join(f"{moment:.9e} {value:g}" for moment, value in points)
        lines += [f"vsrc_{names[pin]} src_{names[pin]} 0 pwl({text})",
                  f"xdrv_{names[pin]} src_{names[pin]} {names[pin]} vbuf 0 buf2"]
    lines.append(f"xblock {' '.join(names[port] for port in order)} {top}")
    for pin in [pin for port in outputs for pin in port.pins()]:
        lines.append(f"cload_{names[pin]} {names[pin]} 0 {LOAD:g}")
    lines.append("")
    lines += [f".save v({names[pin]})" for pin in pins]
    lines.append(".save i(vdd)")

    step = timing.window / STEPS
    stop = windows[-1].stop
    lines += ["", ".control", "set filetype=binary",
              f"tran {step:.6e} {stop:.9e} 0 {step:.6e}",
              f"write {RAW}",
              f'echo "{SENTINEL}"', ".endc", ".end", ""]
    path = Path(folder) / DECK
    path.write_text("\n".join(lines))
    return path


def subckt_ports(netlist, top):
    path = Path(netlist)
    if not path.is_file():
        raise BlockSimError(f"{path}: no extracted netlist")
    ports = read_subckt_ports(path, top)
    if ports is None:
        raise BlockSimError(f"{path}: no .subckt {top}")
    return ports


# raw file

def read_raw(path):
    """Vectors of an ngspice binary raw file of one real transient, by lower-case name.

    Node voltages are keyed by node (fa_a_0), branch currents as i(source).
    """
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise BlockSimError(f"{path}: {error.strerror or error}") from None
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise BlockSimError(f"{path}: no binary section, so not a raw file")
    try:
        header = data[:marker].decode("ascii").splitlines()
    except UnicodeDecodeError:
        raise BlockSimError(f"{path}: garbled header") from None
    fields, names = {}, []
    listing = False
    for line in header:
        if listing:
            parts = line.split()
            if len(parts) < 3 or not parts[0].isdigit() or int(parts[0]) != len(names):
                raise BlockSimError(f"{path}: garbled variable line {line!r}")
            names.append(parts[1].lower())
            continue
        key, _, value = line.partition(":")
        if key == "Variables":
            listing = True
        else:
            fields[key.strip()] = value.strip()
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise BlockSimError(f"{path}: no variable or point count") from None
    if fields.get("Flags") != "real":
        raise BlockSimError(f"{path}: flags {fields.get('Flags')!r}, a transient needs real")
    if count != len(names) or not names or names[0] != "time":
        raise BlockSimError(f"{path}: {len(names)} variables listed, {count} counted, first {names[:1]}")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != count * points * 8:
        raise BlockSimError(f"{path}: {len(body)} bytes of data, {count} variables at {points} points "
                            f"need {count * points * 8}")
    values = np.frombuffer(body, dtype="<f8").reshape(points, count)
    if points < 2 or not np.all(np.isfinite(values)):
        raise BlockSimError(f"{path}: fewer than two points, or a value that is not finite")
    if np.any(np.diff(values[:, 0]) <= 0):
        raise BlockSimError(f"{path}: time does not rise")
    vectors = {}
    for column, name in enumerate(names):
        match = re.fullmatch(r"v\((.+)\)", name)
        name = match.group(1) if match else name
        match = re.fullmatch(r"(.+)#branch", name)
        name = f"i({match.group(1)})" if match else name
        if name in vectors:
            raise BlockSimError(f"{path}: vector {name} listed twice")
        vectors[name] = values[:, column].copy()
    return vectors


# measurement

def crossings(moments, values, level):
    """(time, rising) of every crossing of level, by linear interpolation."""
    above = values >= level
    index = np.nonzero(above[1:] != above[:-1])[0]
    first, second = values[index], values[index + 1]
    moment = moments[index] + (level - first) / (second - first) * (moments[index + 1] - moments[index])
    return list(zip(moment.tolist(), above[index + 1].tolist()))


def within(found, start, stop):
    return [(moment, rising) for moment, rising in found if start <= moment <= stop]


def level_at(moments, values, moment):
    return float(np.interp(moment, moments, values))


def level_right(level, bit, vdd):
    """Within BAND * vdd of the rail that bit names."""
    return abs(level - bit * vdd) <= BAND * vdd


def integral(moments, values, start, stop):
    """Trapezoidal integral of values over [start, stop]."""
    inside = (moments > start) & (moments < stop)
    points = np.concatenate(([start], moments[inside], [stop]))
    samples = np.concatenate(([level_at(moments, values, start)], values[inside],
                              [level_at(moments, values, stop)]))
    return float(np.sum((samples[1:] + samples[:-1]) * np.diff(points)) / 2)


def energy(moments, current, vdd, start, stop, leak=LEAK):
    """Energy from a supply (current out of it) over [start, stop], less its settled leakage: the
    mean current over the last `leak` of the span, held over the whole span."""
    tail = stop - leak * (stop - start)
    settled = integral(moments, current, tail, stop) / (stop - tail)
    return vdd * (integral(moments, current, start, stop) - settled * (stop - start))


def edge_name(rising):
    return "rise" if rising else "fall"


def input_edge(moments, values, vdd, window, pin):
    """(50 % time, rising, 20-80 % slew) of a pin that switches once in the window."""
    found = within(crossings(moments, values, vdd / 2), window.start, window.stop)
    if len(found) != 1:
        raise BlockSimError(f"input pin {pin} crosses 50 % {len(found)} times in window {window.index}, "
                            f"where it switches once")
    moment, rising = found[0]
    low, high = (level * vdd for level in SLEW)
    first, last = (low, high) if rising else (high, low)
    near = within(crossings(moments, values, first), window.start, window.stop)
    far = within(crossings(moments, values, last), window.start, window.stop)
    near = [when for when, edge in near if edge == rising]
    far = [when for when, edge in far if edge == rising]
    if not near or not far:
        raise BlockSimError(f"input pin {pin} does not pass 20 % and 80 % in window {window.index}")
    return moment, rising, far[0] - near[0]


def output_edge(moments, values, vdd, window):
    """(time, rising) of the last 50 % crossing in the window, or None."""
    found = within(crossings(moments, values, vdd / 2), window.start, window.stop)
    return found[-1] if found else None


def worst_of(arcs):
    """The arc with the longest delay; the first one listed among equals."""
    worst = None
    for arc in arcs:
        if worst is None or arc["delay_ns"] > worst["delay_ns"]:
            worst = arc
    return worst


@dataclass
class Outcome:
    """What one adder's vectors gave."""
    prefix: str
    vectors: list = field(default_factory=list)
    arcs: list = field(default_factory=list)


def check_window(window, expected, before, waves, vdd, adders):
    """Problems with each adder's outputs at the end of window, by prefix, each a line of text."""
    moments = waves["time"]
    settle_by = window.start + SETTLE * (window.stop - window.start)
    problems = {}
    for adder in adders:
        found_here = problems.setdefault(adder.prefix, [])
        want = pin_values(adder.outputs, expected)
        had = pin_values(adder.outputs, before) if before is not None else None
        for pin, bit in want.items():
            values = waves[node(pin)]
            level = level_at(moments, values, window.stop)
            if not level_right(level, bit, vdd):
                found_here.append(f"{pin} ends at {level:.3f} V, the model gives {bit}")
            last = output_edge(moments, values, vdd, window)
            if had is not None and had[pin] != bit and last is None:
                found_here.append(f"{pin} never crosses 50 %, the model moves it to {bit}")
            elif last is not None and last[0] > settle_by:
                found_here.append(f"{pin} last crosses 50 % at {(last[0] - window.start) * 1e9:.1f} ns "
                                  f"into the window, after {SETTLE * 100:g} % of it")
    return problems


def arcs_of(window, previous, adder, expected, before, waves, vdd, cone):
    """Every arc of a window whose outputs passed: each changed input pin to each changed output
    that depends on it in the model."""
    moments = waves["time"]
    old, new = pin_values(adder.inputs, previous.state), pin_values(adder.inputs, window.state)
    changed = [pin for pin, bit in new.items() if old[pin] != bit]
    edges = {pin: input_edge(moments, waves[node(pin)], vdd, window, pin) for pin in changed}
    now, then = pin_values(adder.outputs, expected), pin_values(adder.outputs, before)
    arcs = []
    for output in adder.output_pins():
        if now[output] == then[output]:
            continue
        moment, rising = output_edge(moments, waves[node(output)], vdd, window)
        if rising != bool(now[output]):
            raise BlockSimError(f"{output} last crosses 50 % the wrong way in window {window.index}")
        for pin in changed:
            if pin not in cone[output]:
                continue
            start, input_rising, slew = edges[pin]
            arcs.append({"vector": window.vector, "from": pin, "to": output,
                         "edge_in": edge_name(input_rising), "edge_out": edge_name(rising),
                         "delay_ns": (moment - start) * 1e9, "slew_in_ns": slew * 1e9})
    return arcs


def measure(waves, vdd, adders, windows, expected, tables):
    """Per adder, every vector's verdict and energy and every arc, and the problems of adders that
    held their inputs while another switched. The first window checks every adder's start vector."""
    needed = ["time", "i(vdd)"] + [node(pin) for adder in adders
                                   for pin in adder.input_pins() + adder.output_pins()]
    absent = [name for name in needed if name not in waves]
    if absent:
        raise BlockSimError(f"the raw file has no vector {', '.join(absent[:6])}")
    moments, current = waves["time"], -waves["i(vdd)"]
    if moments[-1] < windows[-1].stop * (1 - 1e-9):
        raise BlockSimError(f"the raw file ends at {moments[-1]:.6g} s, before the last window")
    outcomes = {adder.prefix: Outcome(adder.prefix) for adder in adders}
    cone = {adder.prefix: cones(adder, tables[adder.prefix]) for adder in adders}
    held = []

    for window in windows:
        before = expected[window.index - 1] if window.index else None
        problems = check_window(window, expected[window.index], before, waves, vdd, adders)
        for adder in adders:
            own = problems[adder.prefix]
            if window.adder not in (None, adder.prefix):
                held += [f"{adder.prefix} in window {window.index}: {problem}" for problem in own]
                continue
            record = {"vector": window.vector, "window": window.index,
                      "inputs": {port.name: window.state[port.name] for port in adder.inputs},
                      "outputs": {port.name: expected[window.index][port.name] for port in adder.outputs},
                      "energy_fJ": None, "pass": not own, "problems": own}
            outcomes[adder.prefix].vectors.append(record)
            if window.adder is None:
                continue
            record["energy_fJ"] = energy(moments, current, vdd, window.start, window.stop) * 1e15
            if not own:
                outcomes[adder.prefix].arcs += arcs_of(window, windows[window.index - 1], adder,
                                                       expected[window.index], before, waves, vdd,
                                                       cone[adder.prefix])
    return outcomes, held


# one corner

def summary(outcome):
    vectors = outcome.vectors
    energies = [vector["energy_fJ"] for vector in vectors if vector["energy_fJ"] is not None]
    return {"vectors": len(vectors),
            "passed": sum(vector["pass"] for vector in vectors),
            "worst": worst_of(outcome.arcs),
            "energy_fJ": sum(energies) / len(energies) if energies else None,
            "arcs": outcome.arcs,
            "checks": vectors}


RULES = {
    "level": f"end of the window within {BAND * 100:g} % of vdd of the model's rail",
    "settle": f"last 50 % crossing of every output in the first {SETTLE * 100:g} % of the window, and "
              f"at least one crossing where the model moves the output",
    "delay": "block input pin 50 % to the output's last 50 % crossing in the window, from every "
             "changed input on which the output depends in the model",
    "slew": "input pin 20 % to 80 %",
    "energy": f"from VDD of the block over the window, less the mean current of its last "
              f"{LEAK * 100:g} % held over the whole window, averaged over the adder's vectors after the start",
    "vectors": "the start vector, checked in the first window with every other adder's, and each vector "
               "applied after it",
}


def run_corner(top, corner, sim, netlist, ports, adders, vectors, model, log):
    """ngspice run of one corner in sim/CORNER; writes result.json and returns it."""
    timing = TIMING.get(corner.name)
    if timing is None:
        raise BlockSimError(f"{corner.name}: no ramp and window for this corner")
    folder = Path(sim) / corner.name
    try:
        prepare(folder, top, corner.name)
    except CharError as error:
        raise BlockSimError(str(error)) from None
    windows = plan_windows(adders, vectors, timing)
    expected, tables = model
    if len(expected) != len(windows):
        raise BlockSimError("the model and the corner's windows differ in number")
    write_deck(folder, top, corner, timing, netlist, ports, windows, subckt_ports(netlist, top))
    log(f"blocksim {top} {corner.name}: start, {len(windows)} windows of {timing.window * 1e6:g} us")
    try:
        _, seconds = run_ngspice(folder, top, corner.name, DECK, SENTINEL)
    except CharError as error:
        raise BlockSimError(f"{error} (log in {folder / 'ngspice.log'})") from None
    waves = read_raw(folder / RAW)
    outcomes, held = measure(waves, corner.vdd, adders, windows, expected, tables)
    summaries = {prefix: summary(outcome) for prefix, outcome in outcomes.items()}
    for prefix, entry in summaries.items():
        if entry["passed"] == entry["vectors"] and entry["worst"] is None:
            raise BlockSimError(f"{corner.name}: no output of {prefix} changed in any vector")
        if entry["passed"] == entry["vectors"] and not entry["energy_fJ"] > 0:
            raise BlockSimError(f"{corner.name}: the energy of {prefix} is not above zero")
    passed = not held and all(entry["passed"] == entry["vectors"] for entry in summaries.values())
    result = {"top": top, "corner": corner.name, "process": corner.process, "vdd": corner.vdd,
              "temp": corner.temp, "netlist": str(netlist), "seed": SEED, "ramp_ns": timing.ramp * 1e9,
              "window_ns": timing.window * 1e9, "load_fF": LOAD * 1e15, "seconds": round(seconds, 1),
              "rules": RULES, "pass": passed, "held": held, "adders": summaries}
    (folder / RESULT).write_text(json.dumps(result, indent=1) + "\n")
    log(f"blocksim {top} {corner.name}: done in {seconds:.1f} s, {'pass' if passed else 'FAIL'}")
    return result


def table(result):
    lines = [f"{result['top']} at {result['corner']}: ngspice {result['seconds']} s",
             f"{'adder':8}{'vectors':>8}{'pass':>6}{'worst ns':>11}  {'path':44}{'energy fJ':>10}"]
    for prefix, entry in result["adders"].items():
        worst = entry["worst"]
        path = (f"{worst['from']} {worst['edge_in']} -> {worst['to']} {worst['edge_out']}"
                if worst else "none")
        delay = f"{worst['delay_ns']:.2f}" if worst else "none"
        energy_text = f"{entry['energy_fJ']:.2f}" if entry["energy_fJ"] is not None else "none"
        lines.append(f"{prefix:8}{entry['vectors']:>8}{entry['passed']:>6}{delay:>11}  {path:44}"
                     f"{energy_text:>10}")
    for prefix, entry in result["adders"].items():
        for check in entry["checks"]:
            for problem in check["problems"]:
                lines.append(f"FAIL {prefix} vector {check['vector']}: {problem}")
    lines += [f"FAIL held: {problem}" for problem in result["held"]]
    return "\n".join(lines)


def say(text):
    sys.stdout.write(text + "\n")
    sys.stdout.flush()


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m grapl.blocksim")
    parser.add_argument("top")
    parser.add_argument("--sim", help="run folder (default build/TOP/sim)")
    parser.add_argument("--netlist", help="the extraction (default SIM/TOP.spice)")
    parser.add_argument("--synth", help="synthesised netlist (default build/TOP/synth.v)")
    parser.add_argument("--rtl", default=str(RTL))
    parser.add_argument("--corners", nargs="+", help="a subset of the locked corners")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice processes at once (default 2)")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")
    sim = Path(args.sim or f"build/{args.top}/sim")
    netlist = Path(args.netlist or sim / f"{args.top}.spice")
    synth = Path(args.synth or f"build/{args.top}/synth.v")

    try:
        corners = load_corners()
        chosen = args.corners or list(corners)
        unknown = [name for name in chosen if name not in corners]
        if unknown:
            raise BlockSimError(f"no locked corner {', '.join(unknown)}")
        for name in chosen:
            (sim / name / RESULT).unlink(missing_ok=True)
        ports = read_ports(synth, args.top)
        adders = group_adders(ports)
        vectors = {adder.prefix: adder_vectors(adder) for adder in adders}
        # The windows are the same list at every corner, only their times differ.
        windows = plan_windows(adders, vectors, Timing(1.0, 1.0))
        model = run_model(sim / "model", args.top, ports, adders, windows, args.rtl)
    except (BlockSimError, CharError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    results, failures = [], []
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = [(name, pool.submit(run_corner, args.top, corners[name], sim, netlist, ports, adders,
                                      vectors, model, say)) for name in chosen]
        for name, future in futures:
            try:
                results.append(future.result())
            except (BlockSimError, CharError) as error:
                failures.append(f"{name}: {error}")
    for result in results:
        print(table(result))
    for failure in failures:
        print(f"error: {failure}", file=sys.stderr)
    bad = [result["corner"] for result in results if not result["pass"]]
    if bad:
        print(f"error: wrong or unsettled outputs at {', '.join(bad)}", file=sys.stderr)
    return 1 if failures or bad else 0


if __name__ == "__main__":
    sys.exit(main())
