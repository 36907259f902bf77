"""reports/block.md from the blocks' 0.5 V runs, Liberty comparisons and ORFS figures.

python -m grapl.blockreport --run "TEXT" [TOP ...] reads BUILD/TOP/sim/CORNER/result.json and
sta.json and the flow's final metrics, and writes one table per top. A missing or failed result
stops it, so the report never shows a figure that its run did not pass.
"""

import argparse
import json
import sys
from pathlib import Path

from grapl.blocknet import NetlistError, top_instances

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt_025C_0v50", "ss_n40C_0v50")

# what each port prefix of block/adders.v is
ADDERS = {
    "fa": ("gr_fa_1", "ripple-carry"),
    "csfa": ("gr_fa_1", "carry-select"),
    "dpl": ("gr_fa_dpl_1", "ripple-carry"),
    "csdpl": ("gr_fa_dpl_1", "carry-select"),
    "fa2": ("gr_fa_2", "ripple-carry"),
    "csfa2": ("gr_fa_2", "carry-select"),
    "tg": ("gr_fa_tg_1", "ripple-carry"),
    "cstg": ("gr_fa_tg_1", "carry-select"),
    "cpl": ("gr_fa_cpl_1", "ripple-carry"),
    "cscpl": ("gr_fa_cpl_1", "carry-select"),
    "xm": ("gr_xor2_1, gr_maj3_1, gr_ha_1 on bit 0", "ripple-carry"),
}


class ReportError(Exception):
    pass


def load(path):
    if not path.is_file():
        raise ReportError(f"no {path}")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: {error}") from None


def delay_text(nanoseconds):
    if nanoseconds >= 10_000:
        return f"{nanoseconds / 1000:.1f} us"
    if nanoseconds >= 1000:
        return f"{nanoseconds / 1000:.2f} us"
    return f"{nanoseconds:.0f} ns"


def flow_figures(folder, top):
    metrics = load(folder / "orfs" / "logs" / "sky130hd" / top / "base" / "6_report.json")
    key = "finish__design__"
    try:
        return {
            "cells": metrics[key + "instance__count__stdcell"],
            "taps": metrics[key + "instance__count__class:tap_cell"],
            "fill": metrics.get(key + "instance__count__class:fill_cell", 0),
            "cell_area": metrics[key + "instance__area__stdcell"],
            "core_area": metrics[key + "core__area"],
            "die_area": metrics[key + "die__area"],
            "utilisation": metrics[key + "instance__utilization"],
        }
    except KeyError as error:
        raise ReportError(f"the flow's final metrics of {top} lack {error}") from None


def top_section(top, folder):
    results = {}
    for corner in CORNERS:
        result = load(folder / "sim" / corner / "result.json")
        if not result.get("pass"):
            raise ReportError(f"the {top} run at {corner} did not pass")
        results[corner] = result
    flow = flow_figures(folder, top)
    prefixes = list(results[CORNERS[0]]["adders"])
    for corner in CORNERS[1:]:
        if list(results[corner]["adders"]) != prefixes:
            raise ReportError(f"the {top} runs hold different adders")
    unknown = [prefix for prefix in prefixes if prefix not in ADDERS]
    if unknown:
        raise ReportError(f"{top}: adder prefix {unknown[0]} is not known to the report")

    try:
        final = top_instances(folder / "6_final.v", top)
    except NetlistError as error:
        raise ReportError(str(error)) from None
    ours = sum(1 for cell, _ in final.values() if cell.startswith("gr_"))
    lines = [f"## {top}", "",
             f"{flow['cells']} cells ({ours} of ours, {len(final) - ours} ties and {flow['taps']} taps) and "
             f"{flow['fill']} fill cells, "
             f"{flow['cell_area']:.0f} um^2 of cells on a core of {flow['core_area']:.0f} um^2 "
             f"({flow['utilisation'] * 100:.1f} % used), die {flow['die_area']:.0f} um^2.", "",
             "| adder | full adder | form | vectors | corner | worst delay | path | energy per addition |",
             "| --- | --- | --- | --- | --- | --- | --- | --- |"]
    for prefix in prefixes:
        cell, form = ADDERS[prefix]
        for corner in CORNERS:
            entry = results[corner]["adders"][prefix]
            worst = entry["worst"]
            path = f"{worst['from']} {worst['edge_in']} to {worst['to']} {worst['edge_out']}"
            lines.append(f"| {prefix}_ | {cell} | {form} | {entry['vectors']} | {corner} | "
                         f"{delay_text(worst['delay_ns'])} | {path} | {entry['energy_fJ']:.1f} fJ |")
    lines.append("")

    sta_lines = []
    for corner in CORNERS:
        sta = load(folder / "sim" / corner / "sta.json")
        for arc in sta["arcs"]:
            verdict = "within" if arc["fault"] is None else f"outside: {arc['fault']}"
            sta_lines.append(f"| {corner} | {arc['from']} {arc['edge']} to {arc['to']} | "
                             f"{delay_text(arc['ngspice_ns'])} | {delay_text(arc['liberty_ns'])} | "
                             f"{arc['ratio']:.3f} | {verdict} |")
    lines += [f"The carry ripple of fa_ against the sum of its cells' Liberty delays (OpenSTA on the routed "
              f"database with the flow's extracted wires, the bench's input slew and 10 fF), tolerance "
              f"{sta['tolerance'] * 100:.0f} %:", "",
              "| corner | arc | ngspice | Liberty sum | ratio | |", "| --- | --- | --- | --- | --- | --- |",
              *sta_lines, ""]
    return lines, results


def side_by_side(results):
    """Ripple-carry beside carry-select for every full adder that has both, and their ratios."""
    rows, notes = [], []
    for prefix, (cell, form) in ADDERS.items():
        if form != "ripple-carry" or prefix not in results[CORNERS[0]]["adders"]:
            continue
        select = "cs" + prefix
        if select not in results[CORNERS[0]]["adders"]:
            continue
        cells = [f"| {cell} "]
        for corner in CORNERS:
            ripple = results[corner]["adders"][prefix]["worst"]["delay_ns"]
            chosen = results[corner]["adders"][select]["worst"]["delay_ns"]
            cells.append(f"| {delay_text(ripple)} | {delay_text(chosen)} ")
        rows.append("".join(cells) + "|")
        slower = [results[corner]["adders"][select]["worst"]["delay_ns"] /
                  results[corner]["adders"][prefix]["worst"]["delay_ns"] for corner in CORNERS]
        energy = (results[CORNERS[0]]["adders"][select]["energy_fJ"] /
                  results[CORNERS[0]]["adders"][prefix]["energy_fJ"])
        notes.append(f"With {cell} the carry-select adder's worst delay is {slower[0]:.2f} times the "
                     f"ripple-carry adder's at tt and {slower[1]:.2f} times at ss, and it takes {energy:.1f} "
                     f"times the energy per addition at tt.")
    return rows, notes


def report(tops, run, build=ROOT / "build"):
    lines = ["# Adder blocks at 0.5 V", "",
             f"Written by `python -m grapl.blockreport` from the run named here: {run}. The block and its "
             f"bench are described in doc/block.md. Each adder is driven alone through buf2 drivers, with "
             f"10 fF on every output, and every sum and carry is checked against block/adders.v in "
             f"iverilog. The worst delay is from a block input pin to an output, and the energy is "
             f"from the block's supply per applied vector, less its leakage.", ""]
    last = None
    for top in tops:
        section, results = top_section(top, Path(build) / top)
        lines += section
        last = results
    absent = sorted({cell for prefix, (cell, _) in ADDERS.items() if prefix not in last[CORNERS[0]]["adders"]})
    if absent:
        lines += [f"No adder of {', '.join(absent)} is in build/{tops[-1]}, because those cells are not drawn "
                  f"yet (signoff/pending).", ""]
    rows, notes = side_by_side(last)
    if rows:
        lines += [f"## Ripple-carry against carry-select", "",
                  f"Worst delay in build/{tops[-1]}:", "",
                  "| full adder | ripple-carry, tt | carry-select, tt | ripple-carry, ss | carry-select, ss |",
                  "| --- | --- | --- | --- | --- |", *rows, "", *notes, "",
                  "In four bits the carry-select adder's chains are as long as the ripple-carry adder's, and "
                  "its multiplexer (two gr_xor2_1 and the COUT of a gr_ha_1) adds to every path, while the "
                  "second chain and the five multiplexers add to its energy.", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m grapl.blockreport")
    parser.add_argument("--run", required=True, help="the command, date and commit that made the results")
    parser.add_argument("--out", type=Path, default=ROOT / "reports" / "block.md")
    parser.add_argument("--build", type=Path, default=ROOT / "build", help="the run's build folder")
    parser.add_argument("tops", nargs="*", default=["central", "block"])
    args = parser.parse_args(argv)
    try:
        text = report(args.tops, args.run, args.build)
    except ReportError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    args.out.write_text(text)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
