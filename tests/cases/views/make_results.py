"""Writes the synthetic characterisation results in char/ that the Liberty and Verilog tests read.

The tables come from a linear delay model (intrinsic delay, input slew share and drive resistance
times load) with made-up but plausible 0.5 V figures, not from ngspice. gr_maj3_1 is written as a
cell that did not settle, with one level at 0.31 V where 0 V is expected, and so has no arcs
and no index.
Run from the repository root: python tests/cases/views/make_results.py
"""

import json
from pathlib import Path

from grapl.function import load
from grapl.liberty import corners

HERE = Path(__file__).resolve().parent

# ss at -40 C is about 60 times slower than tt at 0.5 V
SLOWDOWN = {"tt": 1.0, "ss": 60.0}
LEAKAGE_SCALE = {"tt": 1.0, "ss": 4e-4}

SLEW = [0.1e-9, 0.3e-9, 1e-9, 3e-9, 10e-9]
LOAD = [0.5e-15, 2e-15, 5e-15, 12e-15, 30e-15]

# per pin: intrinsic delay (s), drive resistance for a rise and a fall (ohm), rise and fall capacitance (F)
PINS = {
    "A": {"delay": 0.42e-9, "rise": 95e3, "fall": 71e3, "cap": (1.93e-15, 1.71e-15)},
    "B": {"delay": 0.47e-9, "rise": 101e3, "fall": 77e3, "cap": (2.12e-15, 1.98e-15)},
    "C": {"delay": 0.39e-9, "rise": 88e3, "fall": 69e3, "cap": (1.84e-15, 1.66e-15)},
}


def table(rule):
    return [[rule(slew, load) for load in LOAD] for slew in SLEW]


def arc(pin, output, sense, when, slowdown, vdd, extra=1.0):
    figures = PINS[pin]
    delay = figures["delay"] * slowdown * extra
    rise, fall = figures["rise"] * slowdown * extra, figures["fall"] * slowdown * extra
    return {
        "pin": pin, "output": output, "sense": sense, "when": when,
        "cell_rise": table(lambda slew, load: delay + 0.21 * slew + 0.69 * rise * load),
        "rise_transition": table(lambda slew, load: 0.3 * delay + 0.08 * slew + 1.52 * rise * load),
        "cell_fall": table(lambda slew, load: 0.8 * delay + 0.17 * slew + 0.69 * fall * load),
        "fall_transition": table(lambda slew, load: 0.25 * delay + 0.07 * slew + 1.38 * fall * load),
        "rise_energy": table(lambda slew, load: 0.61e-15 + 0.9e-6 * slew / slowdown + 0.05 * load * vdd ** 2),
        "fall_energy": table(lambda slew, load: 0.44e-15 + 0.7e-6 * slew / slowdown + 0.03 * load * vdd ** 2),
    }


def results(cell, corner, conditions, settled):
    function = load(cell)
    process, vdd = conditions["process"], conditions["vdd"]
    slowdown = SLOWDOWN[process]
    output = next(iter(function.outputs))
    levels = []
    for state in function.states():
        expected = function.value(output, state)
        level = vdd * expected + (1 - 2 * expected) * 1.1e-5
        if not settled and state == {"A": 1, "B": 0, "C": 0}:
            level = 0.31
        ok = abs(level - vdd * expected) <= 0.1 * vdd
        levels.append({"state": state, "outputs": {output: level}, "expected": {output: expected},
                       "settled": ok, "ok": ok})
    leakage = [{"state": state, "power": (2.1e-11 + 0.37e-11 * number) * LEAKAGE_SCALE[process]}
               for number, state in enumerate(function.states())]
    arcs = []
    if settled:
        for pin in function.inputs:
            arcs.append(arc(pin, output, function.sense(pin, output), None, slowdown, vdd))
        arcs.append(arc("A", output, "positive_unate", "!B", slowdown, vdd, extra=0.93))
    return {
        "cell": cell, "corner": corner, "process": process, "vdd": vdd, "temp": conditions["temp"],
        "netlist": f"build/extracted/{cell}.spice", "gmin": 1e-15,
        "settled": settled, "levels": levels,
        "index": {"slew": [slew * slowdown for slew in SLEW], "load": LOAD} if settled else None,
        "capacitance": {pin: {"rise": PINS[pin]["cap"][0] * (1 - 0.04 * (process == "ss")),
                              "fall": PINS[pin]["cap"][1] * (1 - 0.04 * (process == "ss"))}
                        for pin in function.inputs},
        "leakage": leakage, "arcs": arcs,
        "transients": 0, "seconds": 0.0,
        "generated_by": "tests/cases/views/make_results.py",
    }


def main():
    for corner, conditions in corners().items():
        folder = HERE / "char" / corner
        folder.mkdir(parents=True, exist_ok=True)
        for cell, settled in (("gr_xor2_1", True), ("gr_maj3_1", False)):
            text = json.dumps(results(cell, corner, conditions, settled), indent=1)
            (folder / f"{cell}.json").write_text(text + "\n")


if __name__ == "__main__":
    main()
