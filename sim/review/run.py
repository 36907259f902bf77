"""Benches of review cases 1, 2 and 5, each in its own folder under build/review, one ngspice thread a run."""

import json
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

import spice  # noqa: E402
from measure import MeasureError, charge, crossing, energy, rail_error, settled_level, worst  # noqa: E402

VDD = 0.5
TT = "tt_025C_0v50"
SS = "ss_n40C_0v50"
FEMTO = 1e15
NANO = 1e9


# case 1: energy and delay with ideal and buffered inputs

CASE1_EDGES = {"rise": (2e-6, 5e-6), "fall": (5e-6, 8e-6)}
CASE1_SETS = {
    "tg20 ideal": ("i", False),
    "tg20 buffered": ("b", True),
    "tg24 ideal": ("r", False),
    "tg24 buffered": ("s", True),
}


def settled_current(time, current, start, stop, span=0.05):
    # mean over the last SPAN of the window, taken as the static current of the new state
    begin = stop - span * (stop - start)
    inside = (time >= begin) & (time <= stop)
    if not np.any(inside):
        raise MeasureError(f"no samples before {stop:g} s")
    return float(np.mean(current[inside]))


def source_figures(time, voltage, current, start, stop):
    # charge and energy over the window with the static part taken out
    static = settled_current(time, current, start, stop)
    static_voltage = float(np.interp(stop, time, voltage))
    length = stop - start
    return {
        "charge_fC": (charge(time, current, start, stop) - static * length) * FEMTO,
        "energy_fJ": (energy(time, voltage, current, start, stop) - static_voltage * static * length) * FEMTO,
        "static_fJ": static_voltage * static * length * FEMTO,
    }


def case1():
    wave = spice.run("case1_tg_energy.spice", "case1", TT)
    time = wave["time"]
    flat = np.full_like(time, VDD)
    result = {}
    for label, (tag, buffered) in CASE1_SETS.items():
        sources = {"VPWR": (f"i(vpwr_{tag})", flat)}
        if buffered:
            sources["VBUF"] = (f"i(vbuf_{tag})", flat)
        for pin in ("a", "b", "cin"):
            node = f"v({pin}_{tag}i)" if buffered else f"v({pin}_{tag})"
            sources[f"{pin.upper()} source"] = (f"i(v{pin}_{tag})", wave[node])

        figures = {}
        for name, (probe, voltage) in sources.items():
            # ngspice gives a source's current into its + node, so the delivered current is its negative
            current = -wave[probe]
            per_edge = {edge: source_figures(time, voltage, current, *window) for edge, window in CASE1_EDGES.items()}
            per_edge["mean_fJ"] = (per_edge["rise"]["energy_fJ"] + per_edge["fall"]["energy_fJ"]) / 2
            figures[name] = per_edge
        if buffered:
            # the buffer's output current into the CIN pin, through its ammeter
            figures["CIN pin"] = {
                edge: {"charge_fC": charge(time, wave[f"i(vm_{tag})"], *window) * FEMTO}
                for edge, window in CASE1_EDGES.items()
            }

        delays = {}
        ramp = f"v(cin_{tag}i)" if buffered else f"v(cin_{tag})"
        for edge, (start, _) in CASE1_EDGES.items():
            other = "fall" if edge == "rise" else "rise"
            at_ramp = crossing(time, wave[ramp], VDD / 2, edge, start)
            at_pin = crossing(time, wave[f"v(cin_{tag})"], VDD / 2, edge, start)
            at_cout = crossing(time, wave[f"v(cout_{tag})"], VDD / 2, edge, start)
            at_sum = crossing(time, wave[f"v(sum_{tag})"], VDD / 2, other, start)
            delays[edge] = {
                "cout_from_ramp_ns": (at_cout - at_ramp) * NANO,
                "sum_from_ramp_ns": (at_sum - at_ramp) * NANO,
                "cout_from_pin_ns": (at_cout - at_pin) * NANO,
                "sum_from_pin_ns": (at_sum - at_pin) * NANO,
            }
        total = sum(entry["mean_fJ"] for entry in figures.values() if "mean_fJ" in entry)
        result[label] = {"sources": figures, "delays": delays, "total_mean_fJ": total}

    # hand checks: an ideal ramp onto 10 fF takes C V = 5 fC and gives C V^2 / 2 = 1.25 fJ on the
    # rise, and through 10 Mohm its 50 % delay is tau ln(2 (tau / T)(e^(T / tau) - 1)) - T / 2
    current = -wave["i(vcal)"]
    tau, ramp = 10e6 * 10e-15, 20e-9
    hand_delay = tau * np.log(2 * tau / ramp * (np.exp(ramp / tau) - 1)) - ramp / 2
    result["hand check"] = {
        edge: {
            "charge_fC": charge(time, current, *window) * FEMTO,
            "energy_fJ": energy(time, wave["v(cal)"], current, *window) * FEMTO,
            "rc_delay_ns": (crossing(time, wave["v(rc_out)"], VDD / 2, edge, window[0])
                            - crossing(time, wave["v(rc_in)"], VDD / 2, edge, window[0])) * NANO,
        }
        for edge, window in CASE1_EDGES.items()
    }
    result["hand check"]["rc_delay_hand_ns"] = hand_delay * NANO
    return result


def print_case1(result):
    print("case 1: TG adder, A=1 B=0, CIN toggled, tt 25 C 0.5 V, 10 fF on COUT and SUM")
    for label, entry in result.items():
        if label == "hand check":
            continue
        print(f"  {label}: total {entry['total_mean_fJ']:.2f} fJ per transition")
        for name, figures in entry["sources"].items():
            if "mean_fJ" in figures:
                print(f"    {name:11s} rise {figures['rise']['charge_fC']:7.2f} fC {figures['rise']['energy_fJ']:6.2f} fJ"
                      f"  fall {figures['fall']['charge_fC']:7.2f} fC {figures['fall']['energy_fJ']:6.2f} fJ"
                      f"  mean {figures['mean_fJ']:5.2f} fJ (static {figures['rise']['static_fJ']:.3f}"
                      f"/{figures['fall']['static_fJ']:.3f} fJ taken out)")
            else:
                print(f"    {name:11s} rise {figures['rise']['charge_fC']:7.2f} fC  fall {figures['fall']['charge_fC']:7.2f} fC")
        for edge, delay in entry["delays"].items():
            print(f"    CIN {edge}: COUT {delay['cout_from_ramp_ns']:.1f} ns, SUM {delay['sum_from_ramp_ns']:.1f} ns from the ramp;"
                  f" COUT {delay['cout_from_pin_ns']:.1f} ns, SUM {delay['sum_from_pin_ns']:.1f} ns from the pin")
    check = result["hand check"]
    print(f"  hand check, ramp onto 10 fF: rise {check['rise']['charge_fC']:.3f} fC {check['rise']['energy_fJ']:.4f} fJ,"
          f" fall {check['fall']['charge_fC']:.3f} fC {check['fall']['energy_fJ']:.4f} fJ (C V = 5 fC, C V^2/2 = 1.25 fJ)")
    print(f"  hand check, ramp through 10 Mohm onto 10 fF: delay rise {check['rise']['rc_delay_ns']:.2f} ns,"
          f" fall {check['fall']['rc_delay_ns']:.2f} ns (hand {check['rc_delay_hand_ns']:.2f} ns)")


# case 2: four-bit chains against one stage alone

CASE2_EDGES = {"rise": (2e-6, 6e-6), "fall": (6e-6, 10e-6)}


def chain_figures(wave, tag, stages, buffered):
    time = wave["time"]
    # charge into the first CIN: the ideal source's delivered current, or the buffer's ammeter
    current = wave[f"i(vm_{tag})"] if buffered else -wave[f"i(vcin_{tag})"]
    figures = {}
    for edge, (start, stop) in CASE2_EDGES.items():
        swing = VDD if edge == "rise" else -VDD
        taken = charge(time, current, start, stop)
        marks = [crossing(time, wave[f"v(c{stage}_{tag})"], VDD / 2, edge, start) for stage in range(stages + 1)]
        entry = {
            "charge_fC": taken * FEMTO,
            "capacitance_fF": taken / swing * FEMTO,
            "stage_ns": [(marks[stage + 1] - marks[stage]) * NANO for stage in range(stages)],
            "total_ns": (marks[-1] - marks[0]) * NANO,
        }
        if buffered:
            entry["from_ramp_ns"] = (marks[-1] - crossing(time, wave[f"v(cin_{tag}i)"], VDD / 2, edge, start)) * NANO
        figures[edge] = entry
    return figures


def truth_table():
    # every vector held 5 us, and the end level within 10 % of the rail it should be at
    wave = spice.run("tg_truth.spice", "tg_truth", TT)
    time = wave["time"]
    worst_error = {}
    for cell, key in (("fa_tg20", "t"), ("fa_tg24", "r")):
        errors = []
        for vector in range(8):
            due = expected(vector)
            for node, value in (("sum", due["sum"]), ("cout", due["cout"])):
                level = settled_level(time, wave[f"v({node}_{key})"], vector * 5e-6, (vector + 1) * 5e-6, CASE5_TOLERANCE)[0]
                errors.append({"vector": f"{vector:03b}", "node": node, "error": rail_error(level, value, VDD)})
        worst_error[cell] = worst(errors, lambda row: row["error"])
    return worst_error


def case2():
    result = {"truth table": truth_table()}
    # first pass finds each stage's pin capacitance alone, the second loads a lone stage with it
    loads = {"cnext_fa_tg20": "1f", "cnext_fa_tg24": "1f"}
    first = spice.run("case2_tg_chain.spice", "case2_pass1", TT, loads)
    for cell, key in (("fa_tg20", "t"), ("fa_tg24", "r")):
        alone = chain_figures(first, f"{key}ao", 1, False)
        loads[f"cnext_{cell}"] = f"{alone['rise']['capacitance_fF']:.3f}f"
    wave = spice.run("case2_tg_chain.spice", "case2", TT, loads)
    for cell, key in (("fa_tg20", "t"), ("fa_tg24", "r")):
        entry = {
            "chain ideal": chain_figures(wave, f"{key}ci", 4, False),
            "chain buffered": chain_figures(wave, f"{key}cb", 4, True),
            "alone open": chain_figures(wave, f"{key}ao", 1, False),
            "alone 10 fF": chain_figures(wave, f"{key}af", 1, False),
            "alone next pin": chain_figures(wave, f"{key}an", 1, False),
            "next pin load": loads[f"cnext_{cell}"],
        }
        for edge in CASE2_EDGES:
            # what a Liberty-based timer adds up: three stages loaded by one pin, the last by 10 fF
            entry.setdefault("table sum", {})[edge] = (
                3 * entry["alone next pin"][edge]["stage_ns"][0] + entry["alone 10 fF"][edge]["stage_ns"][0]
            )
        result[cell] = entry
    return result


def print_case2(result):
    print("case 2: four-bit chains, A=1 B=0 in every stage, 10 fF on the last COUT, tt 25 C 0.5 V")
    for cell, row in result["truth table"].items():
        print(f"  {cell} function over all eight vectors: worst {row['node']} at {row['vector']},"
              f" {row['error'] * 1e3:.1f} mV from its rail ({'within' if row['error'] <= 0.1 * VDD else 'outside'} 10 %)")
    for cell, entry in result.items():
        if cell == "truth table":
            continue
        print(f"  {cell} (next-pin load {entry['next pin load']}F)")
        for label in ("alone open", "alone 10 fF", "alone next pin", "chain ideal", "chain buffered"):
            for edge, figures in entry[label].items():
                stages = ", ".join(f"{value:.1f}" for value in figures["stage_ns"])
                extra = f", {figures['from_ramp_ns']:.1f} ns from the buffer's input" if "from_ramp_ns" in figures else ""
                print(f"    {label:15s} {edge}: CIN takes {figures['charge_fC']:6.2f} fC ({figures['capacitance_fF']:5.2f} fF),"
                      f" stages {stages} ns, total {figures['total_ns']:.1f} ns{extra}")
        print(f"    table sum: rise {entry['table sum']['rise']:.1f} ns, fall {entry['table sum']['fall']:.1f} ns")


# case 5: CPL pass-node and output levels

CASE5_SIZES = [(0.42, 8.0), (0.42, 4.0), (0.42, 1.0), (0.42, 0.5), (0.42, 0.3), (0.42, 0.15),
               (1.0, 0.15), (2.0, 0.15), (4.0, 0.15), (8.0, 0.15)]
CASE5_HOLD = 2e-3
CASE5_TOLERANCE = 0.005
PASS_NODES = ("p", "pb", "s", "sb", "co", "cob")
OUTPUTS = ("sum", "cout")


def expected(vector):
    a, b, c = (vector >> 2) & 1, (vector >> 1) & 1, vector & 1
    p = a ^ b
    total = p ^ c
    carry = (a & b) | (c & p)
    return {"p": p, "pb": 1 - p, "s": total, "sb": 1 - total, "co": carry, "cob": 1 - carry,
            "sum": total, "cout": carry}


def level_figures(wave, suffix):
    time = wave["time"]
    rows = []
    for vector in range(8):
        start, stop = vector * CASE5_HOLD, (vector + 1) * CASE5_HOLD
        for node, value in expected(vector).items():
            level, settle, settled = settled_level(time, wave[f"v({node}_{suffix})"], start, stop, CASE5_TOLERANCE)
            rows.append({"vector": f"{vector:03b}", "node": node, "expected": value, "level": level,
                         "error": rail_error(level, value, VDD), "settle_s": settle, "settled": settled})
    passes = [row for row in rows if row["node"] in PASS_NODES]
    figures = {
        "worst pass": worst(passes, lambda row: row["error"]),
        "slowest": worst(rows, lambda row: row["settle_s"]),
        "unsettled": sum(not row["settled"] for row in rows),
        "within 10 %": all(row["error"] <= 0.1 * VDD for row in rows),
    }
    # each pass-node pair's weakest high and strongest low, and each output's worst level
    for group in ("p", "s", "co"):
        members = [row for row in passes if row["node"].rstrip("b") == group]
        figures[f"{group} high"] = worst([row for row in members if row["expected"] == 1], lambda row: -row["level"])
        figures[f"{group} low"] = worst([row for row in members if row["expected"] == 0], lambda row: row["level"])
    for node in OUTPUTS:
        figures[node] = worst([row for row in rows if row["node"] == node], lambda row: row["error"])
    return figures


def case5():
    probes = " ".join(f"v({node}_{suffix})" for suffix in ("n", "u") for node in (*PASS_NODES, *OUTPUTS))
    sweep = []
    outputs = []
    for index, (width, length) in enumerate(CASE5_SIZES):
        sweep += [f"alterparam wpu={width}", f"alterparam lpu={length}", "reset",
                  "tran 1u 16m 0 5u", f"wrdata wave{index}.dat {probes}", "destroy all"]
        outputs.append(f"wave{index}.dat")
    result = {}
    for corner, ramp in ((TT, "20n"), (SS, "1u")):
        waves = spice.run("case5_cpl_levels.spice", f"case5_{corner}", corner,
                          {"ramp": ramp, "sweep": "\n".join(sweep)}, tuple(outputs))
        # the 26-device core does not depend on the pull-up size, so the first run serves
        entry = {"without pull-ups": level_figures(waves[0], "n")}
        time = waves[0]["time"]
        entry["held 011"] = {
            f"v({node}_n)": settled_level(time, waves[0][f"v({node}_n)"], 3 * CASE5_HOLD, 4 * CASE5_HOLD, CASE5_TOLERANCE)[0]
            for node in (*PASS_NODES, *OUTPUTS)
        }
        for (width, length), wave in zip(CASE5_SIZES, waves):
            entry[f"pull-ups W={width} L={length}"] = level_figures(wave, "u")
        result[corner] = entry

    # cross-check: the held vector 011 of the core against its operating point
    nodes = [f"v({node}_n)" for node in (*PASS_NODES, *OUTPUTS)]
    for corner in (TT, SS):
        point = spice.run("case5_cpl_dc.spice", f"case5_dc_{corner}", corner,
                          {"va": "0", "vb": "0.5", "vc": "0.5"}, printed_names=nodes)
        held = result[corner]["held 011"]
        result[corner]["operating point 011"] = {
            "largest difference V": max(abs(point[name] - held[name]) for name in nodes),
            "co held V": held["v(co_n)"],
            "co operating point V": point["v(co_n)"],
        }

    passing = [
        (width * length, width, length) for width, length in CASE5_SIZES
        if all(result[corner][f"pull-ups W={width} L={length}"]["within 10 %"]
               and not result[corner][f"pull-ups W={width} L={length}"]["unsettled"] for corner in (TT, SS))
    ]
    result["chosen"] = None if not passing else {"W": min(passing)[1], "L": min(passing)[2]}
    return result


def print_case5(result):
    print("case 5: CPL adder levels, every vector held 2 ms, settled within 5 mV over the last quarter")
    for corner in (TT, SS):
        print(f"  {corner}")
        for label, figures in result[corner].items():
            if label == "held 011":
                continue
            if label == "operating point 011":
                print(f"    vector 011 without pull-ups: held CO {figures['co held V']:.4f} V, operating point"
                      f" {figures['co operating point V']:.4f} V, largest node difference {figures['largest difference V'] * 1e3:.2f} mV")
                continue
            pairs = ", ".join(f"{group} {figures[group + ' high']['level']:.3f}/{figures[group + ' low']['level']:.3f}"
                              for group in ("p", "s", "co"))
            outputs = ", ".join(f"{node} {figures[node]['level']:.3f} V at {figures[node]['vector']} (due {figures[node]['expected']})"
                                for node in OUTPUTS)
            slow = figures["slowest"]
            print(f"    {label:24s} pass high/low {pairs} | worst {outputs} | slowest {slow['settle_s'] * 1e6:.0f} us,"
                  f" unsettled {figures['unsettled']}, {'within' if figures['within 10 %'] else 'outside'} 10 %")
    chosen = result["chosen"]
    print("  chosen pull-up: " + ("none reaches 10 % at both corners" if chosen is None
                                   else f"W={chosen['W']} L={chosen['L']}, 32 devices (26 without pull-ups)"))


CASES = {
    "case1": (case1, print_case1),
    "case2": (case2, print_case2),
    "case5": (case5, print_case5),
}


def main(argv):
    names = argv or list(CASES)
    unknown = [name for name in names if name not in CASES]
    if unknown:
        raise SystemExit(f"unknown case {', '.join(unknown)}; choose from {', '.join(CASES)}")
    summary_path = spice.BUILD / "summary.json"
    summary = json.loads(summary_path.read_text()) if summary_path.is_file() else {}
    failed = []
    for name in names:
        measure, show = CASES[name]
        try:
            summary[name] = measure()
        except MeasureError as error:
            print(f"{name}: ERROR {error}")
            summary[name] = {"error": str(error)}
            failed.append(name)
            continue
        show(summary[name])
    spice.BUILD.mkdir(parents=True, exist_ok=True)
    summary_path.write_text(json.dumps(summary, indent=1, default=float))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
