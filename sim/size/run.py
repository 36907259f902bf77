#!/usr/bin/env python3
"""Sizing runs of the grapl cells and their candidates at 0.5 V, beside the kit's cells.

Writes one ngspice deck per cell and corner under build/size/, runs each in its own
folder on one thread, two at a time, and prints the settled levels, worst delays, slews,
energy per output transition and leakage of every output. With --hand it also compares two
single-stage arcs of gr_xor2_1 (delay, slew and energy) and one of its leakage states with
figures worked from DC runs of the devices that drive them, and with --second it runs the
characteriser's settle transient on our cells as a second simulation of slew and leakage.
"""

import argparse
import json
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, replace
from functools import lru_cache
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import numpy as np  # noqa: E402

import drive  # noqa: E402
import sizing  # noqa: E402
from grapl import function as functions  # noqa: E402
from grapl.char import deck as chardeck  # noqa: E402
from grapl.char import runner  # noqa: E402
from grapl.char.deck import euler_sequence as arc_sequence  # noqa: E402
from grapl.char.job import characterise  # noqa: E402
from grapl.char.runner import CharError  # noqa: E402
from grapl.schematic import spice_number  # noqa: E402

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


@dataclass(frozen=True)
class Cell:
    name: str
    subckt: str
    netlist: str
    function: str       # its entry in cells/functions.toml
    hold: dict
    probes: tuple = field(default=())

    @property
    def logic(self):
        return logic_of(self.function)

    @property
    def pins(self):
        return tuple(self.logic.inputs)

    @property
    def outputs(self):
        return tuple(self.logic.outputs)


@lru_cache(maxsize=None)
def logic_of(name):
    try:
        return functions.load(name)
    except functions.FunctionError as error:
        raise sizing.MeasureError(str(error)) from None


# Hold times per vector. The kit cells' hvt pull-ups are about 25 times weaker at tt and
# 400 times weaker at ss -40 C than our pfet_01v8, and the l = 0.15 um nfets up to 40
# times weaker than l = 0.25 um, so those get longer holds. The full adder's sum passes
# three stages, so its candidates are held twice as long as the two-stage cells.
OUR_HOLD = {"tt_025C_0v50": 4e-6, "ss_n40C_0v50": 200e-6}
ADDER_HOLD = {"tt_025C_0v50": 8e-6, "ss_n40C_0v50": 400e-6}
SHORT_L_HOLD = {"tt_025C_0v50": 20e-6, "ss_n40C_0v50": 2e-3}
KIT_HOLD = {"tt_025C_0v50": 100e-6, "ss_n40C_0v50": 20e-3}

CANDIDATES = "sim/size/candidates"


def candidate(name, base, hold, probes):
    return Cell(name, base, f"{CANDIDATES}/{name}.spice", base, hold, probes)


DPL_PROBES = ("x", "x_n", "sumb", "coutb")

CELLS = {cell.name: cell for cell in (
    Cell("gr_xor2_1", "gr_xor2_1", "cells/gr_xor2_1.spice", "gr_xor2_1", OUR_HOLD, ("nor",)),
    candidate("gr_xor2_1_12t", "gr_xor2_1", OUR_HOLD, ("a_n", "b_n")),
    candidate("gr_xor2_1_l015", "gr_xor2_1", SHORT_L_HOLD, ("nor",)),
    Cell("gr_maj3_1", "gr_maj3_1", "cells/gr_maj3_1.spice", "gr_maj3_1", OUR_HOLD, ("maj_n",)),
    candidate("gr_maj3_1_l015", "gr_maj3_1", SHORT_L_HOLD, ("maj_n",)),
    Cell("gr_ha_1", "gr_ha_1", "cells/gr_ha_1.spice", "gr_ha_1", OUR_HOLD, ("nand", "sumb")),
    candidate("gr_ha_1_16t", "gr_ha_1", OUR_HOLD, ("nand", "nor")),
    candidate("gr_ha_1_14t_nor", "gr_ha_1", OUR_HOLD, ("nand", "nor")),
    Cell("gr_fa_1", "gr_fa_1", "cells/gr_fa_1.spice", "gr_fa_1", ADDER_HOLD, ("coutb", "sumb")),
    candidate("gr_fa_1_today", "gr_fa_1", SHORT_L_HOLD, ("coutb", "sumb")),
    candidate("gr_fa_1_inv", "gr_fa_1", ADDER_HOLD, ("coutb", "sumb")),
    candidate("gr_fa_1_stack", "gr_fa_1", ADDER_HOLD, ("coutb", "sumb")),
    candidate("gr_fa_1_carry", "gr_fa_1", ADDER_HOLD, ("coutb", "sumb")),
    candidate("gr_fa_1_carry2", "gr_fa_1", ADDER_HOLD, ("coutb", "sumb")),
    candidate("gr_fa_1_pull", "gr_fa_1", ADDER_HOLD, ("coutb", "sumb")),
    Cell("gr_fa_dpl_1", "gr_fa_dpl_1", "cells/gr_fa_dpl_1.spice", "gr_fa_dpl_1", ADDER_HOLD, DPL_PROBES),
    candidate("gr_fa_dpl_1_first", "gr_fa_dpl_1", ADDER_HOLD, DPL_PROBES),
    candidate("gr_fa_dpl_1_ppass2", "gr_fa_dpl_1", ADDER_HOLD, DPL_PROBES),
    candidate("gr_fa_dpl_1_ppass2x", "gr_fa_dpl_1", ADDER_HOLD, DPL_PROBES),
    candidate("gr_fa_dpl_1_inv", "gr_fa_dpl_1", ADDER_HOLD, DPL_PROBES),
    candidate("gr_fa_dpl_1_in", "gr_fa_dpl_1", ADDER_HOLD, DPL_PROBES),
    candidate("gr_fa_dpl_1_in_ppass2", "gr_fa_dpl_1", ADDER_HOLD, DPL_PROBES),
    candidate("gr_fa_dpl_1_in_ppass2x", "gr_fa_dpl_1", ADDER_HOLD, DPL_PROBES),
    candidate("gr_fa_dpl_1_inv55", "gr_fa_dpl_1", ADDER_HOLD, DPL_PROBES),
    candidate("gr_fa_dpl_1_in55", "gr_fa_dpl_1", ADDER_HOLD, DPL_PROBES),
    Cell("kit_xor2_1", "sky130_fd_sc_hd__xor2_1", KIT_SPICE, "gr_xor2_1", KIT_HOLD),
    Cell("kit_maj3_1", "sky130_fd_sc_hd__maj3_1", KIT_SPICE, "gr_maj3_1", KIT_HOLD),
    Cell("kit_ha_1", "sky130_fd_sc_hd__ha_1", KIT_SPICE, "gr_ha_1", KIT_HOLD),
    Cell("kit_fa_1", "sky130_fd_sc_hd__fa_1", KIT_SPICE, "gr_fa_1", KIT_HOLD),
)}

PRODUCT = ("gr_xor2_1", "gr_maj3_1", "gr_ha_1", "gr_fa_1", "gr_fa_dpl_1")

# the runs that the datasheets quote, by cell family
GROUPS = {
    "first": ["gr_xor2_1", "gr_xor2_1_12t", "gr_xor2_1_l015", "gr_maj3_1", "gr_maj3_1_l015",
              "kit_xor2_1", "kit_maj3_1"],
    "ha": ["gr_ha_1", "gr_ha_1_16t", "gr_ha_1_14t_nor", "kit_ha_1"],
    "fa": ["gr_fa_1", "gr_fa_1_today", "gr_fa_1_inv", "gr_fa_1_stack", "gr_fa_1_carry",
           "gr_fa_1_carry2", "gr_fa_1_pull", "kit_fa_1"],
    "dpl": ["gr_fa_dpl_1", "gr_fa_dpl_1_first", "gr_fa_dpl_1_ppass2", "gr_fa_dpl_1_ppass2x",
            "gr_fa_dpl_1_inv", "gr_fa_dpl_1_inv55", "gr_fa_dpl_1_in", "gr_fa_dpl_1_in55",
            "gr_fa_dpl_1_in_ppass2", "gr_fa_dpl_1_in_ppass2x", "kit_fa_1"],
}


# input vectors

def bits_of(vector, inputs):
    return tuple((vector >> bit) & 1 for bit in range(inputs))


def expected(cell, vector):
    """Output levels of cell in a vector, whose bit k drives the k-th input."""
    state = dict(zip(cell.pins, bits_of(vector, len(cell.pins))))
    return {output: cell.logic.value(output, state) for output in cell.outputs}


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
    outputs = [f"v({output.lower()})" for output in cell.outputs]
    probes = [f"v(xdut.{probe})" for probe in cell.probes]
    return [*pins, *outputs, "ivpwr", *probes]


def instance_nodes(cell, netlist, corner):
    """Deck nodes of the cell's ports in the order of its .subckt line."""
    try:
        ports = chardeck.subckt_ports(netlist, cell.subckt, corner.name)
        return chardeck.nodes_for(ports, cell.logic, cell.name, corner.name)
    except CharError as error:
        raise sizing.MeasureError(str(error)) from None


def write_deck(cell, corner, folder, hold, maxstep):
    sequence = arc_sequence(len(cell.pins))
    stop = len(sequence) * hold
    netlist = expand(cell.netlist)
    nodes = " ".join(instance_nodes(cell, netlist, corner))

    lines = [
        f"* grapl sizing bench: {cell.name} at {corner.name}",
        *header(corner),
        f'.include "{netlist}"',
        "",
        f"vpwr vpwr 0 {corner.vdd}",
        f"vpb vpb 0 {corner.vdd}",
        "vgnd vgnd 0 0",
        "vnb vnb 0 0",
    ]
    for bit, pin in enumerate(cell.pins):
        name = pin.lower()
        lines.append(f"v{name} {name} 0 dc 0 pwl({pwl(sequence, bit, hold, corner.ramp, corner.vdd)})")
    lines.append(f"xdut {nodes} {cell.subckt}")
    for output in cell.outputs:
        lines.append(f"cload_{output.lower()} {output.lower()} 0 {LOAD:g}")
    lines += [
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
        lines.append("op")
        for output in cell.outputs:
            lines += [f"let level_{output.lower()} = v({output.lower()})",
                      f'echo "RESULT level.{vector}.{output} $&level_{output.lower()}"']
        lines += [
            "let level_i = -i(vpwr)",
            "let level_b = -i(vpb)",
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

def worst_of(edges):
    """Worst delay, rise, fall, balance and slew of a set of edges."""
    rises = [edge for edge in edges if edge.rising]
    falls = [edge for edge in edges if not edge.rising]
    worst_rise = sizing.worst_delay(rises).delay if rises else None
    worst_fall = sizing.worst_delay(falls).delay if falls else None
    slews = [edge.slew for edge in edges]
    return {
        "worst_delay": sizing.worst_delay(edges).delay,
        "worst_rise": worst_rise,
        "worst_fall": worst_fall,
        "balance": sizing.balance(worst_rise, worst_fall),
        "worst_slew": None if None in slews else max(slews),
    }


def mean(values):
    return sum(values) / len(values) if values else None


def analyse(cell, corner, sequence, hold, values, wave_path):
    inputs = len(cell.pins)
    vdd = corner.vdd
    states = range(1 << inputs)
    levels = sizing.read_levels(values, states, cell.outputs)

    level_rows = []
    for vector in states:
        wanted = expected(cell, vector)
        found = {output: levels[vector][output] for output in cell.outputs}
        level_rows.append({
            "vector": "".join(str(bit) for bit in bits_of(vector, inputs)),
            "expected": wanted,
            "outputs": found,
            "ok": all(sizing.level_ok(found[output], wanted[output], vdd) for output in cell.outputs),
            "margin": min(sizing.level_margin(found[output], wanted[output], vdd) for output in cell.outputs),
            "leakage": vdd * (levels[vector]["IVPWR"] + levels[vector]["IVPB"]),
        })

    names = wave_vectors(cell)
    raw = sizing.read_wrdata(wave_path, names)
    wave = {"time": raw["time"], "ivpwr": raw["ivpwr"]}
    for output in cell.outputs:
        wave[output] = raw[f"v({output.lower()})"]

    # internal nodes at the end of every hold
    for row in level_rows:
        row["probes"] = {probe: [] for probe in cell.probes}
    for index, vector in enumerate(sequence):
        for probe in cell.probes:
            settled = sizing.sample(raw["time"], raw[f"v(xdut.{probe})"], (index + 1) * hold)
            level_rows[vector]["probes"][probe].append(settled)

    arcs, held, edges = [], [], []
    for index in range(1, len(sequence)):
        before, after = sequence[index - 1], sequence[index]
        bit = (before ^ after).bit_length() - 1
        step = sizing.Step(cell.pins[bit], bool((after >> bit) & 1), before, after,
                            index * hold, corner.ramp, (index + 1) * hold)
        old, new = expected(cell, before), expected(cell, after)
        moved = [output for output in cell.outputs if old[output] != new[output]]
        for output in cell.outputs:
            if output not in moved:
                settled = sizing.sample(wave["time"], wave[output], step.stop)
                held.append(sizing.level_ok(settled, new[output], vdd))
        if not moved:
            continue

        # A step that moves several outputs shares its energy among them, as the characteriser does.
        energy = sizing.step_energy(wave, step, vdd, levels[after]["IVPWR"]) / len(moved)
        side = " ".join(f"{pin}={(before >> other) & 1}"
                        for other, pin in enumerate(cell.pins) if other != bit)
        for output in moved:
            edge = sizing.measure_edge(wave, step, output, bool(new[output]), vdd)
            edges.append(edge)
            arcs.append({
                "pin": step.pin,
                "input": "rise" if step.rising_input else "fall",
                "side": side,
                "output": output,
                "edge": "rise" if edge.rising else "fall",
                "delay": edge.delay,
                "slew": edge.slew,
                "settled": edge.settled,
                "settled_ok": edge.settled_ok,
                "energy": energy,
                "step": index,
            })

    rise_energy = [arc["energy"] for arc in arcs if arc["edge"] == "rise"]
    fall_energy = [arc["energy"] for arc in arcs if arc["edge"] == "fall"]
    leakage = [row["leakage"] for row in level_rows]
    per_output = {output: worst_of([edge for edge in edges if edge.output == output])
                  for output in cell.outputs}
    lows = [row["outputs"][output] for row in level_rows for output in cell.outputs
            if not row["expected"][output]]
    highs = [row["outputs"][output] for row in level_rows for output in cell.outputs
             if row["expected"][output]]

    return {
        "cell": cell.name,
        "corner": corner.name,
        "hold": hold,
        "levels": level_rows,
        "levels_ok": all(row["ok"] for row in level_rows),
        "probe_distance": {probe: max(min(value, vdd - value) for row in level_rows
                                      for value in row["probes"][probe]) for probe in cell.probes},
        "level_margin": min(row["margin"] for row in level_rows),
        "highest_low": max(lows),
        "lowest_high": min(highs),
        "settled_ok": all(arc["settled_ok"] for arc in arcs) and all(held),
        "arcs": arcs,
        "all_crossed": all(edge.delay is not None for edge in edges),
        **worst_of(edges),
        "outputs": per_output,
        "energy_rise": mean(rise_energy),
        "energy_fall": mean(fall_energy),
        "energy": mean(rise_energy + fall_energy),
        "leakage_min": min(leakage),
        "leakage_max": max(leakage),
        "leakage_mean": sum(leakage) / len(leakage),
        "devices": device_figures(cell),
        "wave": str(wave_path),
    }


# devices

def device_figures(cell):
    """Count, gate area and fingers of the cell's devices, read from its .subckt.

    W is the total over nf fingers, as in BSIM4, and the benches' scale makes every size a
    micrometre figure whether it is written 0.42 or 420000u.
    """
    inside, found = False, None
    for line in drive.netlist_lines(expand(cell.netlist)):
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            inside = len(fields) > 1 and fields[1].lower() == cell.subckt.lower()
            if inside:
                found = {"count": 0, "area": 0.0, "width": 0.0, "p_fingers": 0, "n_fingers": 0}
            continue
        if keyword == ".ends":
            if inside:
                break
            continue
        if not inside or not keyword.startswith(("x", "m")):
            continue
        if len(fields) < 6 or "fet" not in fields[5]:
            raise sizing.MeasureError(f"{cell.netlist}: {cell.subckt} holds {line.strip()!r}, not a fet")
        sizes = {}
        for token in fields[6:]:
            key, _, text = token.partition("=")
            sizes[key.lower()] = spice_number(text)
        if sizes.get("w") is None or sizes.get("l") is None or ("nf" in sizes and sizes["nf"] is None):
            raise sizing.MeasureError(f"{cell.netlist}: {fields[0]} has no readable w, l or nf")
        fingers = int(sizes.get("nf", 1))
        found["count"] += 1
        found["area"] += sizes["w"] * sizes["l"]
        found["width"] += sizes["w"]
        found["p_fingers" if drive.is_pfet(fields[5]) else "n_fingers"] += fingers
    if not found or not found["count"]:
        raise sizing.MeasureError(f"{cell.netlist}: no devices in .subckt {cell.subckt}")
    return found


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
        if len(matches) != 1 or (matches[0]["edge"] == "rise") != arc.rising_output:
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

# Sizes that the datasheets compare, as (model, w, l, nf): the nfet at three lengths, the pfet
# at four widths and one longer length, two-finger devices, and the lvt nfet that the row
# template allows.
DEVICE_SIZES = (
    ("sky130_fd_pr__nfet_01v8", 0.42, 0.15, 1),
    ("sky130_fd_pr__nfet_01v8", 0.55, 0.15, 1),
    ("sky130_fd_pr__nfet_01v8", 0.65, 0.15, 1),
    ("sky130_fd_pr__nfet_01v8", 0.42, 0.25, 1),
    ("sky130_fd_pr__nfet_01v8", 0.55, 0.25, 1),
    ("sky130_fd_pr__nfet_01v8", 0.65, 0.25, 1),
    ("sky130_fd_pr__nfet_01v8", 0.42, 0.3, 1),
    ("sky130_fd_pr__nfet_01v8_lvt", 0.42, 0.15, 1),
    ("sky130_fd_pr__pfet_01v8", 0.42, 0.15, 1),
    ("sky130_fd_pr__pfet_01v8", 0.55, 0.15, 1),
    ("sky130_fd_pr__pfet_01v8", 0.65, 0.15, 1),
    ("sky130_fd_pr__pfet_01v8", 1.0, 0.15, 1),
    ("sky130_fd_pr__pfet_01v8", 1.1, 0.15, 2),
    ("sky130_fd_pr__nfet_01v8", 0.84, 0.25, 2),
    ("sky130_fd_pr__pfet_01v8", 0.55, 0.18, 1),
    ("sky130_fd_pr__pfet_01v8", 0.65, 0.18, 1),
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
    for index, (model, width, length, fingers) in enumerate(DEVICE_SIZES):
        pmos = "pfet" in model
        rail = "high" if pmos else "low"
        for state, gate in (("on", "low" if pmos else "high"), ("off", rail)):
            name = f"{state}{index}"
            lines.append(f"vd{name} d{name} 0 {0 if pmos else vdd}")
            lines.append(f"x{name} d{name} {gate} {rail} {rail} {model} w={width} l={length} nf={fingers}")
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
    return [{"model": model, "w": width, "l": length, "nf": fingers,
             "on": values[f"on{index}"], "off": values[f"off{index}"]}
            for index, (model, width, length, fingers) in enumerate(DEVICE_SIZES)]


# second simulation

# The characteriser's settle transient drives the bench's ramps into the same 10 fF loads, so
# its slowest 20-80 % transition is the bench's worst slew measured by other code, and its
# operating points give the leakage of every state again. The two runs step at hold / 400
# with different holds and agreed within 0.03 % on gr_ha_1 and gr_fa_1. The band catches a
# factor of 2, and a slew taken from the wrong edge at ss, where the rises of both cells take
# three times as long as their falls.
SECOND_BAND = (0.95, 1.05)


def second_run(cell, corner_name):
    """Characterise the cell's netlist at one grid point; its settle transient and leakage are what we compare."""
    corner = runner.load_corners()[corner_name]
    try:
        return characterise(cell.subckt, corner, BUILD / f"second_{cell.name}", function=cell.logic,
                            netlist=expand(cell.netlist), log=lambda text: None,
                            rows=(chardeck.MIDDLE,), columns=(chardeck.MIDDLE,))
    except CharError as error:
        raise sizing.MeasureError(str(error)) from None


def second_check(bench, char, pins):
    """Ratios of the bench's worst slew and leakage in each state to the characteriser's."""
    if not char["settled"] or char["speed"] is None:
        raise sizing.MeasureError(f"{bench['cell']} at {bench['corner']}: the characteriser's levels did not settle")
    if bench["worst_slew"] is None:
        raise sizing.MeasureError(f"{bench['cell']} at {bench['corner']}: the bench has no worst slew")
    rows = [{"figure": "worst slew", "bench": bench["worst_slew"], "second": char["speed"]}]
    leakage = {"".join(str(row["state"][pin]) for pin in pins): row["power"] for row in char["leakage"]}
    for level in bench["levels"]:
        if level["vector"] not in leakage:
            raise sizing.MeasureError(f"{bench['cell']}: the characteriser has no state {level['vector']}")
        rows.append({"figure": f"leakage {level['vector']}", "bench": level["leakage"],
                     "second": leakage[level["vector"]]})
    for row in rows:
        row["ratio"] = row["bench"] / row["second"] if row["second"] > 0 else None
        row["ok"] = bool(sizing.agrees(row["bench"], row["second"], SECOND_BAND))
    return {"cell": bench["cell"], "corner": bench["corner"], "rows": rows,
            "capacitance": char["capacitance"]}


# report

def ns(value):
    return "none" if value is None else f"{value * 1e9:.1f}"


def energy(value):
    return "none" if value is None else f"{value * 1e15:.2f}"


def print_columns(rows):
    widths = [max(len(str(row[column])) for row in rows) for column in range(len(rows[0]))]
    for row in rows:
        print("  ".join(str(value).ljust(width) for value, width in zip(row, widths)))


def print_table(results):
    header = ("cell", "corner", "levels", "low max mV", "high min mV", "settled", "delay ns",
              "rise ns", "fall ns", "balance", "slew ns", "E fJ", "E rise", "E fall",
              "leak fW min", "max", "devices", "W*L um2", "p/n fingers")
    rows = [header]
    for result in results:
        devices = result["devices"]
        rows.append((
            result["cell"], result["corner"],
            "ok" if result["levels_ok"] else "MISS",
            f"{result['highest_low'] * 1e3:.2f}", f"{result['lowest_high'] * 1e3:.1f}",
            "ok" if result["settled_ok"] and result["all_crossed"] else "MISS",
            ns(result["worst_delay"]), ns(result["worst_rise"]), ns(result["worst_fall"]),
            "none" if result["balance"] is None else f"{result['balance']:.2f}",
            ns(result["worst_slew"]),
            energy(result["energy"]), energy(result["energy_rise"]), energy(result["energy_fall"]),
            f"{result['leakage_min'] * 1e15:.1f}", f"{result['leakage_max'] * 1e15:.1f}",
            devices["count"], f"{devices['area']:.3f}", f"{devices['p_fingers']}/{devices['n_fingers']}",
        ))
    print_columns(rows)

    several = [result for result in results if len(result["outputs"]) > 1]
    if several:
        rows = [("cell", "corner", "output", "delay ns", "rise ns", "fall ns", "slew ns")]
        for result in several:
            for output, worst in result["outputs"].items():
                rows.append((result["cell"], result["corner"], output, ns(worst["worst_delay"]),
                             ns(worst["worst_rise"]), ns(worst["worst_fall"]), ns(worst["worst_slew"])))
        print()
        print_columns(rows)


def find_failures(results, hand, second=()):
    """Misses that make the run fail: a level or settling miss of one of our cells (the
    kit cells and candidates are only reported), any hand figure that disagrees, and any
    figure of the second simulation that disagrees."""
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
    for check in second:
        for row in check["rows"]:
            if not row["ok"]:
                failures.append(f"{check['cell']} at {check['corner']}: {row['figure']} disagrees "
                                f"with the characteriser's")
    return failures


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--cells", nargs="*", choices=sorted(CELLS),
                        help="cells to run (default: the group's)")
    parser.add_argument("--group", choices=sorted(GROUPS),
                        help="the cells of one family with their candidates and kit cell (default: first)")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=list(CORNERS))
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--refine", type=int, default=1,
                        help="divide the largest time step by this factor")
    parser.add_argument("--hand", action="store_true",
                        help="compare two gr_xor2_1 arcs with C V / 2 / I")
    parser.add_argument("--second", action="store_true",
                        help="compare our cells' worst slew and leakage with the characteriser's")
    parser.add_argument("--arcs", action="store_true", help="print every arc")
    parser.add_argument("--variant", nargs="+", default=[], metavar="LABEL=CELL:NETLIST",
                        help="run another netlist of a cell under its own label")
    parser.add_argument("--devices", action="store_true",
                        help="print on and off currents of the device sizes compared")
    args = parser.parse_args()
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")

    if args.devices:
        BUILD.mkdir(parents=True, exist_ok=True)
        tables = {corner: device_currents(CORNERS[corner]) for corner in args.corners}
        print("model                         w     l     nf  " +
              "  ".join(f"{corner} on nA  off fA" for corner in args.corners))
        for index, (model, width, length, fingers) in enumerate(DEVICE_SIZES):
            figures = "  ".join(f"{tables[corner][index]['on'] * 1e9:>19.3f} "
                                f"{tables[corner][index]['off'] * 1e15:>7.1f}" for corner in args.corners)
            print(f"{model:28}  {width:<4}  {length:<4}  {fingers:<2}  {figures}")
        return 0

    cells = list(args.cells) if args.cells is not None else list(GROUPS[args.group or "first"])
    for text in args.variant:
        label, _, rest = text.partition("=")
        base, _, netlist = rest.partition(":")
        if not label or base not in CELLS or not netlist:
            raise SystemExit(f"bad variant {text!r}")
        CELLS[label] = replace(CELLS[base], name=label, netlist=netlist)
        cells.append(label)

    BUILD.mkdir(parents=True, exist_ok=True)
    jobs = [(CELLS[name], CORNERS[corner]) for name in cells for corner in args.corners]
    checked = [(CELLS[name], corner) for name in cells if name in PRODUCT for corner in args.corners]
    if args.second and not checked:
        raise SystemExit("--second needs one of our cells among the cells")
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = [pool.submit(run_one, cell, corner, args.refine) for cell, corner in jobs]
        seconds = [pool.submit(second_run, cell, corner) for cell, corner in checked] if args.second else []
        results = [future.result() for future in futures]
        characterised = [future.result() for future in seconds]

    print_table(results)
    if args.arcs:
        for result in results:
            print(f"\n{result['cell']} {result['corner']}")
            for arc in result["arcs"]:
                print(f"  {arc['pin']:3} {arc['input']:4} {arc['side']:12} {arc['output']:4} {arc['edge']:4} "
                      f"delay {ns(arc['delay']):>8} ns  slew {ns(arc['slew']):>8} ns  "
                      f"E {arc['energy'] * 1e15:6.2f} fJ  settled {arc['settled']:.4f} V")
            for row in result["levels"]:
                levels = "  ".join(f"{output} {value:.5f} V" for output, value in row["outputs"].items())
                probes = "".join(f"  {probe} {min(values):.5f}..{max(values):.5f} V"
                                 for probe, values in row["probes"].items())
                print(f"  state {row['vector']}  {levels}  leakage {row['leakage'] * 1e15:.1f} fW{probes}")
            for probe, distance in result["probe_distance"].items():
                print(f"  {probe} settles at most {distance * 1e3:.2f} mV from its nearer rail")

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

    report["second"] = []
    for (cell, corner), char in zip(checked if args.second else [], characterised):
        bench = next(result for result in results if result["cell"] == cell.name and result["corner"] == corner)
        check = second_check(bench, char, cell.pins)
        report["second"].append(check)
        for row in check["rows"]:
            scale = 1e9 if row["figure"] == "worst slew" else 1e15
            unit = "ns" if row["figure"] == "worst slew" else "fW"
            print(f"second {cell.name} {corner} {row['figure']}: bench {row['bench'] * scale:.4g} {unit}, "
                  f"characteriser {row['second'] * scale:.4g} {unit} (ratio {row['ratio']:.4f})")
        capacitance = "  ".join(f"{pin} {edges['rise'] * 1e15:.2f}/{edges['fall'] * 1e15:.2f} fF"
                                for pin, edges in check["capacitance"].items())
        print(f"second {cell.name} {corner} pin capacitance rise/fall: {capacitance}")

    suffix = "" if args.refine == 1 else f"_refine{args.refine}"
    name = f"results_{args.group}" if args.group else "results"
    (BUILD / f"{name}{suffix}.json").write_text(json.dumps(report, indent=1))

    failures = find_failures(results, report.get("hand", []), report["second"])
    for failure in failures:
        print(f"FAIL {failure}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
