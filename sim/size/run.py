#!/usr/bin/env python3
"""Sizing runs of gr_xor2_1 and gr_maj3_1 at 0.5 V, beside the kit's xor2_1 and maj3_1.

Writes one ngspice deck per cell and corner under build/size/, runs each in its own
folder on one thread, two at a time, and prints the settled levels, worst delays, slews,
energy per output transition and leakage. With --hand it also compares two single-stage
arcs of gr_xor2_1 (delay, slew and energy) and one of its leakage states with figures
worked from DC runs of the devices that drive them.
"""

import argparse
import json
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, replace
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import numpy as np  # noqa: E402

import drive  # noqa: E402
import sizing  # noqa: E402
from grapl.char import runner  # noqa: E402
from grapl.char.deck import euler_sequence as arc_sequence  # noqa: E402
from grapl.char.runner import CharError  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
BUILD = ROOT / "build" / "size"
LOAD = 10e-15
KIT_SPICE = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
SENTINEL = "BENCH DONE"
OPTIONS = ".option scale=1e-6 gmin=1e-18"


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    vdd: float
    ramp: float


# input ramps of the study, per locked corner
RAMPS = {"tt_025C_0v50": 20e-9, "ss_n40C_0v50": 1e-6}


def sizing_corners():
    locked = runner.load_corners()
    missing = sorted(set(RAMPS) - set(locked))
    if missing:
        raise SystemExit(f"no locked corner {', '.join(missing)}")
    return {name: Corner(name, corner.process, corner.temp, corner.vdd, RAMPS[name])
            for name, corner in locked.items() if name in RAMPS}


CORNERS = sizing_corners()


def xor(bits):
    return bits[0] ^ bits[1]


def majority(bits):
    return int(bits[0] + bits[1] + bits[2] >= 2)


@dataclass(frozen=True)
class Cell:
    name: str
    subckt: str
    netlist: str
    pins: tuple
    function: object
    hold: dict
    probes: tuple = field(default=())


# Hold times per vector. The kit cells' hvt pull-ups are about 25 times weaker at tt and
# 400 times weaker at ss -40 C than our pfet_01v8, and the l = 0.15 um nfets up to 40
# times weaker than l = 0.25 um, so those get longer holds.
OUR_HOLD = {"tt_025C_0v50": 4e-6, "ss_n40C_0v50": 200e-6}
SHORT_L_HOLD = {"tt_025C_0v50": 20e-6, "ss_n40C_0v50": 2e-3}
KIT_HOLD = {"tt_025C_0v50": 100e-6, "ss_n40C_0v50": 20e-3}

CELLS = {
    "gr_xor2_1": Cell("gr_xor2_1", "gr_xor2_1", "cells/gr_xor2_1.spice",
                      ("A", "B"), xor, OUR_HOLD, ("nor",)),
    "gr_xor2_1_12t": Cell("gr_xor2_1_12t", "gr_xor2_1", "sim/size/candidates/gr_xor2_1_12t.spice",
                          ("A", "B"), xor, OUR_HOLD, ("a_n", "b_n")),
    "gr_xor2_1_l015": Cell("gr_xor2_1_l015", "gr_xor2_1", "sim/size/candidates/gr_xor2_1_l015.spice",
                           ("A", "B"), xor, SHORT_L_HOLD, ("nor",)),
    "gr_maj3_1": Cell("gr_maj3_1", "gr_maj3_1", "cells/gr_maj3_1.spice",
                      ("A", "B", "C"), majority, OUR_HOLD, ("maj_n",)),
    "gr_maj3_1_l015": Cell("gr_maj3_1_l015", "gr_maj3_1", "sim/size/candidates/gr_maj3_1_l015.spice",
                           ("A", "B", "C"), majority, SHORT_L_HOLD, ("maj_n",)),
    "kit_xor2_1": Cell("kit_xor2_1", "sky130_fd_sc_hd__xor2_1", KIT_SPICE,
                       ("A", "B"), xor, KIT_HOLD),
    "kit_maj3_1": Cell("kit_maj3_1", "sky130_fd_sc_hd__maj3_1", KIT_SPICE,
                       ("A", "B", "C"), majority, KIT_HOLD),
}

PRODUCT = ("gr_xor2_1", "gr_maj3_1")

DEFAULT_CELLS = ["gr_xor2_1", "gr_xor2_1_12t", "gr_xor2_1_l015", "gr_maj3_1", "gr_maj3_1_l015",
                 "kit_xor2_1", "kit_maj3_1"]


# input vectors

def bits_of(vector, inputs):
    return tuple((vector >> bit) & 1 for bit in range(inputs))


def expand(path):
    if "$PDK_ROOT" in path:
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise SystemExit("PDK_ROOT is not set")
        path = path.replace("$PDK_ROOT", pdk_root)
    resolved = Path(path) if Path(path).is_absolute() else ROOT / path
    if not resolved.is_file():
        raise SystemExit(f"missing file {resolved}")
    return resolved


# deck

def pwl(sequence, bit, hold, ramp, vdd):
    points = [(0.0, 0.0)]
    level = 0
    for index, vector in enumerate(sequence[1:], start=1):
        new = (vector >> bit) & 1
        if new != level:
            start = index * hold
            points.append((start, level * vdd))
            points.append((start + ramp, new * vdd))
            level = new
    return " ".join(f"{time:.6e} {value:g}" for time, value in points)


def wave_vectors(cell):
    pins = [f"v({pin.lower()})" for pin in cell.pins]
    probes = [f"v(xdut.{probe})" for probe in cell.probes]
    return [*pins, "v(x)", "ivpwr", *probes]


def write_deck(cell, corner, folder, hold, maxstep):
    sequence = arc_sequence(len(cell.pins))
    stop = len(sequence) * hold
    nodes = " ".join(pin.lower() for pin in cell.pins)

    lines = [
        f"* grapl sizing bench: {cell.name} at {corner.name}",
        *header(corner),
        f'.include "{expand(cell.netlist)}"',
        "",
        f"vpwr vpwr 0 {corner.vdd}",
        f"vpb vpb 0 {corner.vdd}",
        "vgnd vgnd 0 0",
        "vnb vnb 0 0",
    ]
    for bit, pin in enumerate(cell.pins):
        name = pin.lower()
        lines.append(f"v{name} {name} 0 dc 0 pwl({pwl(sequence, bit, hold, corner.ramp, corner.vdd)})")
    lines += [
        f"xdut {nodes} vgnd vnb vpb vpwr x {cell.subckt}",
        f"cload x 0 {LOAD:g}",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
        "",
        "* settled levels in every input state",
    ]
    for vector in range(1 << len(cell.pins)):
        for bit, pin in enumerate(cell.pins):
            lines.append(f"alter v{pin.lower()} dc={((vector >> bit) & 1) * corner.vdd}")
        lines += [
            "op",
            "let level_x = v(x)",
            "let level_i = -i(vpwr)",
            "let level_b = -i(vpb)",
            f'echo "RESULT level.{vector}.X $&level_x"',
            f'echo "RESULT level.{vector}.IVPWR $&level_i"',
            f'echo "RESULT level.{vector}.IVPB $&level_b"',
        ]
    for pin in cell.pins:
        lines.append(f"alter v{pin.lower()} dc=0")
    lines += [
        "",
        "* every single-input arc",
        f"tran {maxstep:.6e} {stop:.6e} 0 {maxstep:.6e}",
        "let ivpwr = -i(vpwr)",
        f"wrdata wave.txt {' '.join(wave_vectors(cell))}",
        f'echo "{SENTINEL}"',
        ".endc",
        ".end",
    ]
    deck = folder / "bench.spice"
    deck.write_text("\n".join(lines) + "\n")
    return deck, sequence


# The characteriser's runner prepares the folder, runs ngspice and reads the RESULT lines;
# its errors become MeasureError here, so that every sizing figure fails the same way.

def header(corner):
    try:
        return [*runner.models_header(corner, "sizing bench").splitlines(), OPTIONS]
    except CharError as error:
        raise sizing.MeasureError(str(error)) from None


def prepare(folder):
    try:
        runner.prepare(folder, folder.name, "sizing bench")
    except CharError as error:
        raise sizing.MeasureError(str(error)) from None


def ngspice(folder, deck):
    """Run deck in folder; the values of its RESULT lines."""
    try:
        log, _ = runner.run_ngspice(folder, folder.name, "sizing bench", deck=deck.name, sentinel=SENTINEL)
        return runner.read_results(log, folder.name, "sizing bench")
    except CharError as error:
        raise sizing.MeasureError(str(error)) from None


# analysis

def analyse(cell, corner, sequence, hold, values, wave_path):
    inputs = len(cell.pins)
    vdd = corner.vdd
    states = range(1 << inputs)
    levels = sizing.read_levels(values, states, ["X"])

    level_rows = []
    for vector in states:
        bits = bits_of(vector, inputs)
        expected = cell.function(bits)
        value = levels[vector]["X"]
        level_rows.append({
            "vector": "".join(str(bit) for bit in bits),
            "expected": expected,
            "x": value,
            "ok": sizing.level_ok(value, expected, vdd),
            "margin": sizing.level_margin(value, expected, vdd),
            "leakage": vdd * (levels[vector]["IVPWR"] + levels[vector]["IVPB"]),
        })

    names = wave_vectors(cell)
    raw = sizing.read_wrdata(wave_path, names)
    wave = {"time": raw["time"], "x": raw["v(x)"], "ivpwr": raw["ivpwr"]}

    arcs, held = [], []
    for index in range(1, len(sequence)):
        before, after = sequence[index - 1], sequence[index]
        bit = (before ^ after).bit_length() - 1
        step = sizing.Step(cell.pins[bit], bool((after >> bit) & 1), before, after,
                            index * hold, corner.ramp, (index + 1) * hold)
        old = cell.function(bits_of(before, inputs))
        new = cell.function(bits_of(after, inputs))
        if old == new:
            settled = sizing.sample(wave["time"], wave["x"], step.stop)
            held.append(sizing.level_ok(settled, new, vdd))
            continue
        edge = sizing.measure_edge(wave, step, "x", bool(new), vdd)
        energy = sizing.step_energy(wave, step, vdd, levels[after]["IVPWR"])
        side = " ".join(f"{pin}={(before >> other) & 1}"
                        for other, pin in enumerate(cell.pins) if other != bit)
        arcs.append({
            "pin": step.pin,
            "input": "rise" if step.rising_input else "fall",
            "side": side,
            "output": "rise" if edge.rising else "fall",
            "delay": edge.delay,
            "slew": edge.slew,
            "settled": edge.settled,
            "settled_ok": edge.settled_ok,
            "energy": energy,
            "step": index,
        })

    edges = [sizing.Edge("x", arc["output"] == "rise", arc["delay"], arc["slew"],
                          arc["settled"], arc["settled_ok"]) for arc in arcs]
    rises = [edge for edge in edges if edge.rising]
    falls = [edge for edge in edges if not edge.rising]
    worst = sizing.worst_delay(edges)
    worst_rise = sizing.worst_delay(rises)
    worst_fall = sizing.worst_delay(falls)
    slews = [edge.slew for edge in edges]
    rise_energy = [arc["energy"] for arc in arcs if arc["output"] == "rise"]
    fall_energy = [arc["energy"] for arc in arcs if arc["output"] == "fall"]
    leakage = [row["leakage"] for row in level_rows]

    return {
        "cell": cell.name,
        "corner": corner.name,
        "hold": hold,
        "levels": level_rows,
        "levels_ok": all(row["ok"] for row in level_rows),
        "level_margin": min(row["margin"] for row in level_rows),
        "highest_low": max(row["x"] for row in level_rows if not row["expected"]),
        "lowest_high": min(row["x"] for row in level_rows if row["expected"]),
        "settled_ok": all(arc["settled_ok"] for arc in arcs) and all(held),
        "arcs": arcs,
        "all_crossed": all(edge.delay is not None for edge in edges),
        "worst_delay": worst.delay,
        "worst_rise": worst_rise.delay,
        "worst_fall": worst_fall.delay,
        "balance": sizing.balance(worst_rise.delay, worst_fall.delay),
        "worst_slew": None if None in slews else max(slews),
        "energy_rise": sum(rise_energy) / len(rise_energy),
        "energy_fall": sum(fall_energy) / len(fall_energy),
        "energy": (sum(rise_energy) + sum(fall_energy)) / len(arcs),
        "leakage_min": min(leakage),
        "leakage_max": max(leakage),
        "leakage_mean": sum(leakage) / len(leakage),
        "wave": str(wave_path),
    }


def run_one(cell, corner, refine):
    hold = cell.hold[corner.name]
    maxstep = hold / 400 / refine
    suffix = "" if refine == 1 else f"_refine{refine}"
    folder = BUILD / f"{cell.name}_{corner.name}{suffix}"
    prepare(folder)
    deck, sequence = write_deck(cell, corner, folder, hold, maxstep)
    values = ngspice(folder, deck)
    return analyse(cell, corner, sequence, hold, values, folder / "wave.txt")


# hand check

@dataclass(frozen=True)
class HandArc:
    pin: str
    rising_input: bool
    side: str
    rising_output: bool
    devices: tuple    # series path from X to the rail, each (name, gate level)


# The two single-stage arcs of gr_xor2_1: X falls through the A-B stack, and rises
# through XP4 and XP5 while nor is held low by A.
HAND_ARCS = (
    HandArc("A", True, "B=1", False, (("XN4", 1), ("XN5", 1))),
    HandArc("B", False, "A=1", True, (("XP5", 0), ("XP4", 0))),
)


def drive_sweep(cell, arc, corner, folder):
    """DC sweep of the arc's series path, its output node swept from 0 to vdd."""
    prepare(folder)
    vdd = corner.vdd
    lines = [
        f"* grapl drive sweep: {cell.name} {arc.pin} {'rise' if arc.rising_input else 'fall'} "
        f"{arc.side} at {corner.name}",
        *header(corner),
        *drive.rail_lines(vdd),
        *drive.drive_lines(expand(cell.netlist), arc.devices, arc.rising_output, vdd, "arc"),
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
        *drive.sweep_lines(vdd, "arc"),
        f'echo "{SENTINEL}"',
        ".endc",
        ".end",
    ]
    deck = folder / "drive.spice"
    deck.write_text("\n".join(lines) + "\n")
    ngspice(folder, deck)
    return drive.read_sweep(folder, "arc")


# In state A=0 B=0 of gr_xor2_1, nor is high and X low, so VPWR leaks through the two
# NOR pull-downs and the output pull-up XP5, each with the full supply across it.
HAND_LEAKAGE = ("00", ("XN1", "XN2", "XP5"))


def off_current(cell, names, corner, folder):
    """Sum of the off currents of the named devices at |Vgs| = 0 and |Vds| = vdd."""
    prepare(folder)
    vdd = corner.vdd
    elements, control = drive.off_lines(expand(cell.netlist), names, vdd, "hand")
    lines = [
        f"* grapl off current: {cell.name} {' '.join(names)} at {corner.name}",
        *header(corner),
        *drive.rail_lines(vdd),
        *elements,
        ".control",
        "op",
        *control,
        f'echo "{SENTINEL}"',
        ".endc",
        ".end",
    ]
    deck = folder / "off.spice"
    deck.write_text("\n".join(lines) + "\n")
    return drive.off_total(ngspice(folder, deck), names, "hand")


def hand_check(result, corner):
    """Single-stage arcs of gr_xor2_1 against C V / 2 / I and against C dV / I(V),
    with their slews, energies and one leakage state."""
    cell = CELLS["gr_xor2_1"]
    vdd = corner.vdd
    rows = []
    for arc in HAND_ARCS:
        matches = [row for row in result["arcs"]
                   if row["pin"] == arc.pin and row["side"] == arc.side
                   and (row["input"] == "rise") == arc.rising_input]
        if len(matches) != 1 or (matches[0]["output"] == "rise") != arc.rising_output:
            raise sizing.MeasureError(f"no single {arc.pin} {arc.side} arc in {cell.name}")
        simulated = matches[0]["delay"]
        if simulated is None:
            raise sizing.MeasureError(f"{arc.pin} {arc.side} arc never crossed")

        folder = BUILD / f"drive_{arc.pin}_{corner.name}"
        voltage, current = drive_sweep(cell, arc, corner, folder)
        if arc.rising_output:
            on_current = abs(float(np.interp(0.0, voltage, current)))
            swept = sizing.swept_delay(LOAD, voltage, current, 0.0, vdd / 2)
        else:
            on_current = abs(float(np.interp(vdd, voltage, current)))
            swept = sizing.swept_delay(LOAD, voltage, current, vdd, vdd / 2)
        estimate = sizing.hand_delay(LOAD, vdd, on_current)
        low, high = 0.2 * vdd, 0.8 * vdd
        slew = sizing.swept_delay(LOAD, voltage, current, *((low, high) if arc.rising_output else (high, low)))
        rows.append({
            "arc": f"{arc.pin} {'rise' if arc.rising_input else 'fall'} {arc.side}",
            "output": "rise" if arc.rising_output else "fall",
            "path": " ".join(name for name, _ in arc.devices),
            "on_current": on_current,
            "estimate": estimate,
            "swept": swept,
            "simulated": simulated,
            "ratio": simulated / estimate,
            "ratio_swept": simulated / swept,
            "slew_estimate": slew,
            "slew": matches[0]["slew"],
            "energy": matches[0]["energy"],
            "load_energy": LOAD * vdd * vdd if arc.rising_output else 0.0,
        })

    state, names = HAND_LEAKAGE
    level = next(row for row in result["levels"] if row["vector"] == state)
    estimate = vdd * off_current(cell, names, corner, BUILD / f"off_{state}_{corner.name}")
    leakage = {"state": state, "devices": " ".join(names), "estimate": estimate,
               "simulated": level["leakage"], "ratio": level["leakage"] / estimate}
    return rows, leakage


# device currents

# Sizes that the datasheets compare: the nfet at three lengths, the pfet at four widths
# and one longer length, and the lvt nfet that the row template allows.
DEVICE_SIZES = (
    ("sky130_fd_pr__nfet_01v8", 0.42, 0.15),
    ("sky130_fd_pr__nfet_01v8", 0.55, 0.15),
    ("sky130_fd_pr__nfet_01v8", 0.65, 0.15),
    ("sky130_fd_pr__nfet_01v8", 0.42, 0.25),
    ("sky130_fd_pr__nfet_01v8", 0.55, 0.25),
    ("sky130_fd_pr__nfet_01v8", 0.65, 0.25),
    ("sky130_fd_pr__nfet_01v8", 0.42, 0.3),
    ("sky130_fd_pr__nfet_01v8_lvt", 0.42, 0.15),
    ("sky130_fd_pr__pfet_01v8", 0.42, 0.15),
    ("sky130_fd_pr__pfet_01v8", 0.55, 0.15),
    ("sky130_fd_pr__pfet_01v8", 0.65, 0.15),
    ("sky130_fd_pr__pfet_01v8", 1.0, 0.15),
    ("sky130_fd_pr__pfet_01v8", 0.55, 0.18),
    ("sky130_fd_pr__pfet_01v8", 0.65, 0.18),
)


def device_currents(corner):
    """On current (|Vgs| = |Vds| = vdd) and off current (Vgs = 0, |Vds| = vdd) of every
    size in DEVICE_SIZES, from one ngspice .op."""
    folder = BUILD / f"devices_{corner.name}"
    prepare(folder)
    vdd = corner.vdd
    lines = [
        f"* grapl device currents at {corner.name}",
        *header(corner),
        *drive.rail_lines(vdd),
    ]
    probes = []
    for index, (model, width, length) in enumerate(DEVICE_SIZES):
        pmos = "pfet" in model
        rail = "high" if pmos else "low"
        for state, gate in (("on", "low" if pmos else "high"), ("off", rail)):
            name = f"{state}{index}"
            lines.append(f"vd{name} d{name} 0 {0 if pmos else vdd}")
            lines.append(f"x{name} d{name} {gate} {rail} {rail} {model} w={width} l={length}")
            probes.append(name)
    lines += [".control", "op"]
    for name in probes:
        lines += [f"let i_{name} = abs(i(vd{name}))", f'echo "RESULT current.{name} $&i_{name}"']
    lines += [f'echo "{SENTINEL}"', ".endc", ".end"]
    deck = folder / "devices.spice"
    deck.write_text("\n".join(lines) + "\n")
    printed = ngspice(folder, deck)

    values = {}
    for name in probes:
        if f"current.{name}" not in printed:
            raise sizing.MeasureError(f"no current of {name} in {folder}")
        values[name] = printed[f"current.{name}"]
    return [{"model": model, "w": width, "l": length,
             "on": values[f"on{index}"], "off": values[f"off{index}"]}
            for index, (model, width, length) in enumerate(DEVICE_SIZES)]


# report

def ns(value):
    return "none" if value is None else f"{value * 1e9:.1f}"


def print_table(results):
    header = ("cell", "corner", "levels", "low max mV", "high min mV", "settled", "delay ns",
              "rise ns", "fall ns", "balance", "slew ns", "E fJ", "E rise", "E fall",
              "leak fW min", "max")
    rows = [header]
    for result in results:
        rows.append((
            result["cell"], result["corner"],
            "ok" if result["levels_ok"] else "MISS",
            f"{result['highest_low'] * 1e3:.2f}", f"{result['lowest_high'] * 1e3:.1f}",
            "ok" if result["settled_ok"] and result["all_crossed"] else "MISS",
            ns(result["worst_delay"]), ns(result["worst_rise"]), ns(result["worst_fall"]),
            "none" if result["balance"] is None else f"{result['balance']:.2f}",
            ns(result["worst_slew"]),
            f"{result['energy'] * 1e15:.2f}", f"{result['energy_rise'] * 1e15:.2f}",
            f"{result['energy_fall'] * 1e15:.2f}",
            f"{result['leakage_min'] * 1e15:.1f}", f"{result['leakage_max'] * 1e15:.1f}",
        ))
    widths = [max(len(str(row[column])) for row in rows) for column in range(len(header))]
    for row in rows:
        print("  ".join(str(value).ljust(width) for value, width in zip(row, widths)))


def find_failures(results, hand):
    """Misses that make the run fail: a level or settling miss of one of our cells (the
    kit cells and candidates are only reported), and any hand figure that disagrees."""
    failures = []
    for result in results:
        if result["cell"] in PRODUCT and not (result["levels_ok"] and result["settled_ok"]
                                              and result["all_crossed"]):
            failures.append(f"{result['cell']} at {result['corner']} misses its levels or never settles")
    for check in hand:
        for row in check["arcs"]:
            for simulated, estimate, what in ((row["simulated"], row["estimate"], "delay against C V/2/I"),
                                              (row["simulated"], row["swept"], "delay"),
                                              (row["slew"], row["slew_estimate"], "slew")):
                if not sizing.agrees(simulated, estimate):
                    failures.append(f"{check['corner']} {row['arc']}: {what} disagrees with the hand figure")
            if row["output"] == "rise" and not sizing.agrees(row["energy"], row["load_energy"]):
                failures.append(f"{check['corner']} {row['arc']}: energy disagrees with C V^2")
        leakage = check["leakage"]
        if not sizing.agrees(leakage["simulated"], leakage["estimate"]):
            failures.append(f"{check['corner']} leakage in state {leakage['state']} disagrees")
    return failures


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--cells", nargs="*", default=DEFAULT_CELLS, choices=sorted(CELLS))
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=list(CORNERS))
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--refine", type=int, default=1,
                        help="divide the largest time step by this factor")
    parser.add_argument("--hand", action="store_true",
                        help="compare two gr_xor2_1 arcs with C V / 2 / I")
    parser.add_argument("--arcs", action="store_true", help="print every arc")
    parser.add_argument("--variant", nargs="+", default=[], metavar="LABEL=CELL:NETLIST",
                        help="run another netlist of a cell under its own label")
    parser.add_argument("--devices", action="store_true",
                        help="print on and off currents of the device sizes compared")
    args = parser.parse_args()

    if args.devices:
        BUILD.mkdir(parents=True, exist_ok=True)
        tables = {corner: device_currents(CORNERS[corner]) for corner in args.corners}
        print("model                         w     l     " +
              "  ".join(f"{corner} on nA  off fA" for corner in args.corners))
        for index, (model, width, length) in enumerate(DEVICE_SIZES):
            figures = "  ".join(f"{tables[corner][index]['on'] * 1e9:>19.3f} "
                                f"{tables[corner][index]['off'] * 1e15:>7.1f}" for corner in args.corners)
            print(f"{model:28}  {width:<4}  {length:<4}  {figures}")
        return 0

    for text in args.variant:
        label, _, rest = text.partition("=")
        base, _, netlist = rest.partition(":")
        if not label or base not in CELLS or not netlist:
            raise SystemExit(f"bad variant {text!r}")
        CELLS[label] = replace(CELLS[base], name=label, netlist=netlist)
        args.cells.append(label)

    BUILD.mkdir(parents=True, exist_ok=True)
    jobs = [(CELLS[name], CORNERS[corner]) for name in args.cells for corner in args.corners]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = [pool.submit(run_one, cell, corner, args.refine) for cell, corner in jobs]
        results = [future.result() for future in futures]

    print_table(results)
    if args.arcs:
        for result in results:
            print(f"\n{result['cell']} {result['corner']}")
            for arc in result["arcs"]:
                print(f"  {arc['pin']} {arc['input']:4} {arc['side']:8} X {arc['output']:4} "
                      f"delay {ns(arc['delay']):>8} ns  slew {ns(arc['slew']):>8} ns  "
                      f"E {arc['energy'] * 1e15:6.2f} fJ  settled {arc['settled']:.4f} V")
            for row in result["levels"]:
                print(f"  state {row['vector']}  X {row['x']:.5f} V  "
                      f"leakage {row['leakage'] * 1e15:.1f} fW")

    report = {"results": results}
    if args.hand:
        if not any(result["cell"] == "gr_xor2_1" for result in results):
            raise SystemExit("--hand needs gr_xor2_1 among the cells")
        report["hand"] = []
        for result in results:
            if result["cell"] != "gr_xor2_1":
                continue
            corner = CORNERS[result["corner"]]
            rows, leakage = hand_check(result, corner)
            report["hand"].append({"corner": corner.name, "arcs": rows, "leakage": leakage})
            for row in rows:
                print(f"hand {corner.name} {row['arc']} X {row['output']} via {row['path']}: "
                      f"I_on {row['on_current'] * 1e9:.3f} nA, C V/2/I {ns(row['estimate'])} ns, "
                      f"C dV/I(V) {ns(row['swept'])} ns, simulated {ns(row['simulated'])} ns "
                      f"(ratios {row['ratio']:.2f}, {row['ratio_swept']:.2f}); "
                      f"slew C dV/I(V) {ns(row['slew_estimate'])} ns, simulated {ns(row['slew'])} ns; "
                      f"energy {row['energy'] * 1e15:.2f} fJ, load C V^2 {row['load_energy'] * 1e15:.2f} fJ")
            print(f"hand {corner.name} leakage in state {leakage['state']}: off currents of "
                  f"{leakage['devices']} give {leakage['estimate'] * 1e15:.2f} fW, "
                  f"simulated {leakage['simulated'] * 1e15:.2f} fW (ratio {leakage['ratio']:.2f})")

    suffix = "" if args.refine == 1 else f"_refine{args.refine}"
    (BUILD / f"results{suffix}.json").write_text(json.dumps(report, indent=1))

    failures = find_failures(results, report.get("hand", []))
    for failure in failures:
        print(f"FAIL {failure}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
