#!/usr/bin/env python3
"""Hand figures for the characteriser's arcs, worked from single devices of the cell netlist.

One ngspice deck per corner holds every run: drive sweeps of the output inverter (C dV / I for
the delay), each device of one input state alone at its own bias (leakage), the gate charge of
the devices on one pin (pin capacitance), and a second simulation of one grid point whose supply
currents are written out and integrated here (internal energy). Run as a script, it compares
them with characterised results and prints the ratios.
"""

import argparse
import json
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import drive  # noqa: E402
import sizing  # noqa: E402
from grapl import function as functions  # noqa: E402
from grapl.char import deck as chardeck  # noqa: E402
from grapl.char import runner  # noqa: E402
from grapl.char.job import characterise  # noqa: E402
from grapl.char.runner import CharError  # noqa: E402
from sizing import MeasureError  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
SENTINEL = "HAND DONE"
RAILS = {"vpwr": 1, "vpb": 1, "vgnd": 0, "vnb": 0}

# The leakage sum is taken at the characteriser's gmin, at a gmin a thousand times lower and at
# ngspice's default, to show which of them the figure depends on.
GMINS = {"char": chardeck.GMIN, "low": chardeck.GMIN / 1000, "default": 1e-12}

# The delay is compared as its growth between two loads, which is C dV / I of the output inverter
# alone, because the first stage and the input ramp add nearly the same time at both loads.
DELAY_LOADS = (chardeck.LOADS[3], chardeck.LOADS[4])

# The load growth of the delay matched C dV / I(V) within 1 % on the schematic and the extracted
# gr_maj3_1 at both corners, and its rise and fall differ by 12 % at tt, so a 5 % band catches a
# swapped edge at both corners.
DELAY_BAND = (0.95, 1.05)

# Pin capacitance and leakage are held to a sum over devices within sizing.HAND_BAND (0.7 to 1.4),
# which a factor of 2 leaves.

# The rise energy is the small difference between what the supply gave and C vdd^2 (1.2e-16 J of
# 1e-14 J on the schematic of gr_maj3_1 at 40 fF), so the two integrations' step noise shows there
# as 2 %. A 10 % band still catches a dropped leakage term, which is about half that rise energy at tt.
ENERGY_BAND = (0.9, 1.1)

# the leakage sum at the characteriser's gmin against the sum at a thousandth of it
GMIN_BAND = (0.99, 1.01)

CHARGE_RAMP = 1e-9
CHARGE_STOP = 20e-9


# netlist

@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str

    @property
    def pfet(self):
        return drive.is_pfet(self.model)


@dataclass(frozen=True)
class Netlist:
    path: Path
    cell: str
    ports: tuple
    devices: tuple
    wires: tuple        # (name, node, node, farads)


def read_netlist(path, cell):
    """Devices and wiring capacitors of .subckt cell, nodes in lower case.

    Only fet instances and two-node capacitors are understood. Any other element fails, because
    the hand figures would leave it out.
    """
    path = Path(path)
    inside, ports, devices, wires = False, None, [], []
    for line in drive.netlist_lines(path):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            inside = len(fields) > 1 and fields[1].lower() == cell.lower()
            if inside:
                ports = tuple(port for port in fields[2:] if "=" not in port)
            continue
        if keyword == ".ends":
            if inside:
                break
            continue
        if not inside:
            continue
        if keyword.startswith("x") and len(fields) >= 6 and "fet" in fields[5]:
            devices.append(Device(fields[0], *(node.lower() for node in fields[1:5]), fields[5]))
        elif keyword.startswith("c") and len(fields) == 4:
            try:
                farads = float(fields[3])
            except ValueError:
                raise MeasureError(f"{path}: garbled capacitor {line.strip()!r}") from None
            wires.append((fields[0], fields[1].lower(), fields[2].lower(), farads))
        else:
            raise MeasureError(f"{path}: no hand figure for the element {line.strip()!r}")
    if ports is None:
        raise MeasureError(f"{path}: no .subckt {cell}")
    if not devices:
        raise MeasureError(f"{path}: .subckt {cell} holds no devices")
    return Netlist(path, cell, ports, tuple(devices), tuple(wires))


# switch levels

def switch_levels(netlist, state):
    """Logic level of every node in an input state.

    A node takes the level of the rail or input that devices which are on tie it to. A node that
    no such path reaches takes the level of its neighbours across off devices when they all
    agree, because no current then flows through it. A node between two levels is left out.
    """
    driven = dict(RAILS) | {pin.lower(): bit for pin, bit in state.items()}
    nodes = {node for device in netlist.devices for node in (device.drain, device.source)}
    levels = dict(driven)
    for _ in range(len(nodes) + 1):
        parent = {}

        def root(node):
            while parent.get(node, node) != node:
                node = parent[node]
            return node

        for device in netlist.devices:
            gate = levels.get(device.gate)
            if gate is not None and gate == (0 if device.pfet else 1):
                first, second = root(device.drain), root(device.source)
                if first != second:
                    parent[first] = second
        groups = {}
        for node in nodes | set(driven):
            groups.setdefault(root(node), set()).add(node)
        found = dict(driven)
        for members in groups.values():
            seen = {driven[node] for node in members if node in driven}
            if len(seen) > 1:
                raise MeasureError(f"{netlist.cell}: nodes {', '.join(sorted(members))} are tied to both "
                                   f"rails in state {state}")
            if seen:
                level = seen.pop()
                found |= {node: level for node in members}
        found |= quiet_nodes(netlist, found, nodes)
        if found == levels:
            return levels
        levels = found
    raise MeasureError(f"{netlist.cell}: the switch levels of state {state} never settle")


def quiet_nodes(netlist, levels, nodes):
    quiet = {}
    for node in sorted(nodes - set(levels)):
        across = set()
        for device in netlist.devices:
            if node == device.drain:
                across.add(levels.get(device.source))
            elif node == device.source:
                across.add(levels.get(device.drain))
        if len(across) == 1 and None not in across:
            quiet[node] = across.pop()
    return quiet


# deck parts

def leakage_lines(netlist, state, vdd):
    """Every device that draws current in the state, alone at its own bias.

    A device's terminals at vdd hang on a source of its own, so that the current of that source
    is the device's share of the leakage, channel and junctions together.
    """
    levels = switch_levels(netlist, state)
    elements, names = [], []
    for index, device in enumerate(netlist.devices):
        terminals = (device.drain, device.gate, device.source, device.body)
        floating = [node for node in terminals if node not in levels]
        if floating:
            raise MeasureError(f"{netlist.cell}: {', '.join(floating)} lies between the rails in state "
                               f"{state}, so its leakage is a stack's and not a sum of devices")
        if len({levels[node] for node in terminals}) == 1:
            continue
        high = f"leak{index}"
        nodes = [high if levels[node] else "0" for node in terminals]
        fields = drive.device_line(netlist.path, device.name)
        elements += [f"v{high} {high} 0 {vdd:g}",
                     f"x{high} {' '.join(nodes)} {device.model} {' '.join(fields[6:])}"]
        names.append((device.name, high))
    if not names:
        raise MeasureError(f"{netlist.cell}: no device draws current in state {state}")
    return elements, names


def leakage_control(names, gmin, tag):
    lines = [f"option gmin={gmin:g}", "op"]
    for name, high in names:
        lines += [f"let {high}_{tag} = -i(v{high})", f'echo "RESULT leak.{tag}.{name} $&{high}_{tag}"']
    return lines


def output_stage(netlist, output):
    """The pull-up and the pull-down of output, each one device straight to its rail."""
    node = output.lower()
    stage = {}
    for device in netlist.devices:
        if node not in (device.drain, device.source):
            continue
        other = device.source if device.drain == node else device.drain
        rail = "vpwr" if device.pfet else "vgnd"
        if other != rail:
            raise MeasureError(f"{netlist.cell}: {device.name} ties {output} to {other}, not to {rail}, "
                               "so the output is not driven by an inverter")
        edge = "rise" if device.pfet else "fall"
        if edge in stage:
            raise MeasureError(f"{netlist.cell}: {output} has more than one {edge} device")
        stage[edge] = device
    if set(stage) != {"rise", "fall"}:
        raise MeasureError(f"{netlist.cell}: {output} needs one pull-up and one pull-down")
    return stage


def pin_lines(netlist, pin, vdd):
    """The devices whose gate is pin, alone, their gates on one ramped source and every other
    terminal on the device's own rail."""
    node = pin.lower()
    gated = [device for device in netlist.devices if device.gate == node]
    if not gated:
        raise MeasureError(f"{netlist.cell}: no gate on pin {pin}")
    lines = [f"vgate gate 0 dc 0 pwl(0 0 {CHARGE_RAMP:g} {vdd:g})"]
    for index, device in enumerate(gated):
        rail = "high" if device.pfet else "0"
        fields = drive.device_line(netlist.path, device.name)
        lines.append(f"xgate{index} {rail} gate {rail} {rail} {device.model} {' '.join(fields[6:])}")
    wires = [wire for wire in netlist.wires if node in (wire[1], wire[2]) and wire[1] != wire[2]]
    return lines, [device.name for device in gated], wires


# second simulation of one grid point

@dataclass(frozen=True)
class GridPoint:
    pin: str
    output: str
    row: int            # position in the results' slew index
    column: int         # position in the results' load index


def point_times(result, point):
    """The characteriser's grid transient (see its deck): the pin rises at up and falls at down,
    and each half is judged over its own window."""
    slew = result["index"]["slew"][point.row]
    load = result["index"]["load"][point.column]
    scale = max(1.0, load / chardeck.LOADS[chardeck.MIDDLE])
    ramp = slew / 0.6
    hold = ramp + result["speed"] * chardeck.GRID_SETTLE * scale
    step = result["speed"] * scale / chardeck.GRID_POINTS
    return {"ramp": ramp, "up": ramp, "down": ramp + hold, "stop": ramp + 2 * hold, "step": step, "load": load}


def port_node(ports, port, index):
    for name in ports:
        if name.upper() == port.upper():
            return f"{name.lower()}_{index}"
    raise MeasureError(f"the netlist has no port {port}")


def energy_lines(netlist, function, result, point, vdd):
    """One copy of the cell per side state of the pin, each on its own supplies, and the
    operating points and transient that the second integration needs."""
    times = point_times(result, point)
    sides = function.side_states(point.pin, point.output)
    pwl = (f"pwl(0 0 {times['up']:.9e} 0 {times['up'] + times['ramp']:.9e} {vdd:g} "
           f"{times['down']:.9e} {vdd:g} {times['down'] + times['ramp']:.9e} 0)")
    ports = netlist.ports
    elements, probes = [], []
    for index, side in enumerate(sides):
        elements += [f"vvpwr_{index} {port_node(ports, 'VPWR', index)} 0 {vdd:g}",
                     f"vvpb_{index} {port_node(ports, 'VPB', index)} 0 {vdd:g}",
                     f"vvgnd_{index} {port_node(ports, 'VGND', index)} 0 0",
                     f"vvnb_{index} {port_node(ports, 'VNB', index)} 0 0",
                     f"vpin_{index} {port_node(ports, point.pin, index)} 0 dc 0 {pwl}"]
        for other, bit in side.items():
            elements.append(f"vside_{index}_{other.lower()} {port_node(ports, other, index)} 0 {bit * vdd:g}")
        for output in function.outputs:
            elements.append(f"cload_{index}_{output.lower()} {port_node(ports, output, index)} 0 "
                            f"{times['load']:g}")
        elements.append(f"xcell_{index} {' '.join(f'{port.lower()}_{index}' for port in ports)} {netlist.cell}")
        probes += [f"i(vvpwr_{index})", f"i(vvpb_{index})"]

    control = []
    for level, half in ((1, "up"), (0, "down")):
        control += [f"alter vpin_{index} dc = {level * vdd:g}" for index in range(len(sides))]
        control.append("op")
        for index in range(len(sides)):
            control += [f"let held_{half}_{index} = -i(vvpwr_{index}) - i(vvpb_{index})",
                        f'echo "RESULT held.{half}.{index} $&held_{half}_{index}"']
    control += [f"tran {times['step']:.9e} {times['stop'] + times['step']:.9e} 0 {times['step']:.9e}",
                f"wrdata energy.txt {' '.join(probes)}"]
    return elements, control, sides, probes, times


# one deck per corner

@dataclass
class Hand:
    corner: object
    sweeps: dict = field(default_factory=dict)      # "rise" or "fall" -> (voltage, current into X)
    stage: dict = field(default_factory=dict)       # "rise" or "fall" -> device
    leakage: dict = field(default_factory=dict)     # gmin tag -> {device: current}
    gate_charge: float = 0.0
    gated: list = field(default_factory=list)
    wires: list = field(default_factory=list)
    energy: dict = field(default_factory=dict)      # (side index, "up" or "down") -> (drawn, held, window)
    sides: list = field(default_factory=list)


def measure(netlist, function, corner, folder, output, pin, state, result=None, point=None):
    """Run the hand deck of one corner in folder. With a result and a grid point, the deck also
    simulates that point again for the energy."""
    vdd = corner.vdd
    try:
        folder = runner.prepare(folder, netlist.cell, corner.name)
        header = runner.models_header(corner, netlist.cell)
    except CharError as error:
        raise MeasureError(str(error)) from None
    hand = Hand(corner)

    stage = output_stage(netlist, output)
    hand.stage = stage
    leak_elements, leak_names = leakage_lines(netlist, state, vdd)
    gate_elements, hand.gated, hand.wires = pin_lines(netlist, pin, vdd)
    elements = [*drive.rail_lines(vdd), *leak_elements, *gate_elements]
    control = ["set wr_singlescale", "set wr_vecnames", "option numdgt=9"]
    for edge, device in stage.items():
        elements += drive.drive_lines(netlist.path, [(device.name, 0 if device.pfet else 1)], edge == "rise", vdd, edge)
        control += drive.sweep_lines(vdd, edge)
    control += [f"tran {CHARGE_RAMP / 100:g} {CHARGE_STOP:g} 0 {CHARGE_RAMP / 100:g}",
                f"meas tran gate_charge integ i(vgate) from=0 to={CHARGE_STOP:g}",
                "let gate_charge = -gate_charge",
                'echo "RESULT gate_charge $&gate_charge"']
    if point is not None:
        energy_elements, energy_control, hand.sides, probes, times = energy_lines(
            netlist, function, result, point, vdd)
        elements += energy_elements
        control += energy_control
    for tag, gmin in GMINS.items():
        control += leakage_control(leak_names, gmin, tag)

    lines = [f"* grapl hand figures: {netlist.cell} at {corner.name}", *header.splitlines(),
             f".option scale=1e-6 gmin={chardeck.GMIN:g}", f'.include "{Path(netlist.path).resolve()}"',
             *elements, ".control", *control, f'echo "{SENTINEL}"', ".endc", ".end"]
    (folder / "hand.spice").write_text("\n".join(lines) + "\n")
    try:
        log, _ = runner.run_ngspice(folder, netlist.cell, corner.name, deck="hand.spice", sentinel=SENTINEL)
        values = runner.read_results(log, netlist.cell, corner.name)
    except CharError as error:
        raise MeasureError(str(error)) from None

    for edge in stage:
        hand.sweeps[edge] = drive.read_sweep(folder, edge)
    hand.gate_charge = take(values, "gate_charge")
    for tag in GMINS:
        hand.leakage[tag] = {name: take(values, f"leak.{tag}.{name}") for name, _ in leak_names}
    if point is not None:
        wave = sizing.read_wrdata(folder / "energy.txt", probes)
        windows = {"up": (times["up"], times["down"]), "down": (times["down"], times["stop"])}
        for index in range(len(hand.sides)):
            drawn = -(wave[f"i(vvpwr_{index})"] + wave[f"i(vvpb_{index})"])
            for half, (start, stop) in windows.items():
                hand.energy[(index, half)] = (sizing.integral(wave["time"], drawn, start, stop),
                                              take(values, f"held.{half}.{index}"), stop - start)
    return hand


def take(values, key):
    if key not in values:
        raise MeasureError(f"no result {key} in the hand deck's log")
    return values[key]


# comparisons

def ratio_row(kind, simulated, hand, band, **extra):
    """A compared figure. band None marks a row that is shown and not judged."""
    numbers = all(isinstance(value, (int, float)) and not isinstance(value, bool) for value in (simulated, hand))
    if not numbers or not np.isfinite(simulated) or not np.isfinite(hand) or hand <= 0:
        raise MeasureError(f"{kind}: cannot compare {simulated!r} with {hand!r}")
    ratio = simulated / hand
    agrees = None if band is None else bool(band[0] <= ratio <= band[1])
    return {"kind": kind, "simulated": simulated, "hand": hand, "ratio": ratio, "agrees": agrees, **extra}


def arc_of(result, pin, output):
    arcs = [arc for arc in result["arcs"] if arc["pin"] == pin and arc["output"] == output]
    if len(arcs) != 1:
        raise MeasureError(f"{result['cell']} at {result['corner']}: no single arc from {pin} to {output}")
    return arcs[0]


def column_of(result, load):
    loads = result["index"]["load"]
    matches = [index for index, value in enumerate(loads) if abs(value - load) <= 1e-6 * load]
    if len(matches) != 1:
        raise MeasureError(f"{result['cell']} at {result['corner']}: load {load:g} F is not in the index {loads}")
    return matches[0]


def delay_rows(result, hand, pin, output, row=0):
    """Growth of cell_rise and cell_fall from the first to the second of DELAY_LOADS, against
    the time the output inverter's own current takes to move that extra load to vdd / 2."""
    arc = arc_of(result, pin, output)
    vdd = result["vdd"]
    first, second = (column_of(result, load) for load in DELAY_LOADS)
    rows = []
    for edge in ("rise", "fall"):
        table = arc[f"cell_{edge}"]
        grown = table[row][second] - table[row][first]
        voltage, current = hand.sweeps[edge]
        start = 0.0 if edge == "rise" else vdd
        estimate = sizing.swept_delay(DELAY_LOADS[1] - DELAY_LOADS[0], voltage, current, start, vdd / 2)
        rows.append(ratio_row(f"delay {edge}", grown, estimate, DELAY_BAND, device=hand.stage[edge].name))
    return rows


def capacitance_rows(result, hand, pin):
    vdd = result["vdd"]
    wiring = sum(wire[3] for wire in hand.wires)
    estimate = hand.gate_charge / vdd + wiring
    return [ratio_row(f"capacitance {edge}", result["capacitance"][pin][edge], estimate, sizing.HAND_BAND,
                      gates=hand.gate_charge / vdd, wiring=wiring, devices=" ".join(hand.gated))
            for edge in ("rise", "fall")]


def leakage_rows(result, hand, state):
    """The characterised leakage of state against the sum over its devices at a gmin far below
    the characteriser's, and the same sum at the characteriser's gmin, which must not move.
    The sum at ngspice's default gmin is shown beside them and not judged."""
    rows = [row for row in result["leakage"] if row["state"] == state]
    if len(rows) != 1:
        raise MeasureError(f"{result['cell']} at {result['corner']}: no single leakage row for {state}")
    vdd = result["vdd"]
    totals = {tag: vdd * sum(hand.leakage[tag].values()) for tag in GMINS}
    devices = " ".join(name for name, value in hand.leakage["low"].items() if value > 0)
    return [
        ratio_row("leakage", rows[0]["power"], totals["low"], sizing.HAND_BAND, devices=devices),
        ratio_row("leakage sum at the char gmin", totals["char"], totals["low"], GMIN_BAND),
        ratio_row("leakage at gmin 1e-12", rows[0]["power"], totals["default"], None),
    ]


def energy_rows(result, hand, function, point):
    """rise_energy and fall_energy at the grid point against the integral of the written supply
    currents, less the held state's leakage and the load's C vdd^2 on a rise, meaned over the
    side states as the characteriser does."""
    arc = arc_of(result, point.pin, point.output)
    vdd = result["vdd"]
    load = result["index"]["load"][point.column]
    sums = {"rise": [], "fall": []}
    for index, side in enumerate(hand.sides):
        for half, level in (("up", 1), ("down", 0)):
            moved = chardeck.edges_between(function, {**side, point.pin: 1 - level}, {**side, point.pin: level})
            drawn, held, window = hand.energy[(index, half)]
            rising = sum(1 for edge in moved.values() if edge == "rise")
            energy = vdd * (drawn - held * window) - rising * load * vdd * vdd
            sums[moved[point.output]].append(energy / len(moved))
    rows = []
    for edge in ("rise", "fall"):
        if not sums[edge]:
            raise MeasureError(f"no {edge} of {point.output} from {point.pin} in the second simulation")
        estimate = sum(sums[edge]) / len(sums[edge])
        rows.append(ratio_row(f"energy {edge}", arc[f"{edge}_energy"][point.row][point.column], estimate,
                              ENERGY_BAND))
    return rows


# script

def compare(cell, corner, netlist_path, function, result, folder, output, pin, state, point):
    netlist = read_netlist(netlist_path, cell)
    hand = measure(netlist, function, corner, folder, output, pin, state, result, point)
    return [*delay_rows(result, hand, pin, output), *capacitance_rows(result, hand, pin),
            *leakage_rows(result, hand, state), *energy_rows(result, hand, function, point)]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("cell", nargs="?", default="gr_maj3_1")
    parser.add_argument("--netlist", help="default: build/extracted/CELL.spice")
    parser.add_argument("--results", help="folder of CORNER/CELL.json to compare (default: characterise "
                        "a reduced grid of the netlist)")
    parser.add_argument("--out", default=str(ROOT / "build" / "hand"))
    parser.add_argument("--corners", nargs="+")
    parser.add_argument("--output", default="X")
    parser.add_argument("--pin", default="A")
    parser.add_argument("--state", default="011", help="leakage state, one bit a pin in the function's order")
    args = parser.parse_args(argv)

    netlist = Path(args.netlist or ROOT / "build" / "extracted" / f"{args.cell}.spice")
    function = functions.load(args.cell)
    if len(args.state) != len(function.inputs) or set(args.state) - {"0", "1"}:
        parser.error(f"--state needs one bit for each of {', '.join(function.inputs)}")
    state = {pin: int(bit) for pin, bit in zip(function.inputs, args.state)}
    corners = runner.load_corners()
    out = Path(args.out)

    failed = False
    for name in args.corners or list(corners):
        corner = corners[name]
        if args.results:
            result = json.loads((Path(args.results) / name / f"{args.cell}.json").read_text())
        else:
            result = characterise(args.cell, corner, out, function=function, netlist=netlist,
                                  rows=(0,), columns=tuple(chardeck.LOADS.index(load) for load in DELAY_LOADS))
        point = GridPoint(args.pin, args.output, 0, column_of(result, DELAY_LOADS[1]))
        rows = compare(args.cell, corner, netlist, function, result, out / "run" / name / args.cell,
                       args.output, args.pin, state, point)
        print(f"{args.cell} at {name}, {netlist}")
        for row in rows:
            failed |= row["agrees"] is False
            verdict = {True: "agrees", False: "DISAGREES", None: "shown only"}[row["agrees"]]
            print(f"  {row['kind']:30} simulated {row['simulated']:.4g}  hand {row['hand']:.4g}  "
                  f"ratio {row['ratio']:.4g}  {verdict}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
