"""The block's carry delay from ngspice against the sum of its cells' Liberty delays.

OpenSTA, in a fresh OpenROAD session, times one ripple-carry adder's carry path on the routed
database with the flow's extracted wires, our Liberty at the bench's corner, the input slew that
the bench measured at the block's pin and the bench's output load. Each edge of the ngspice run
must lie within TOLERANCE of the Liberty sum for the same edge, which is tight enough to catch a
factor of 2, and at ss, where the carry's rise and fall differ by 29 %, a swapped edge.
"""

import argparse
import json
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TOLERANCE = 0.2
KIT_LIB = "platforms/sky130hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
EDGES = {"^": "rise", "v": "fall"}


class StaError(Exception):
    pass


def sta_script(odb, spef, libs, arcs, load_pf):
    """Tcl for one OpenROAD session; arcs are (from, to, input edge, 20-80 slew in ns)."""
    lines = [f"read_db {{{odb}}}"]
    lines += [f"read_liberty {{{lib}}}" for lib in libs]
    lines += [f"read_spef {{{spef}}}",
              "create_clock -name vclk -period 1e9",
              "set_input_delay 0 -clock vclk [all_inputs]",
              "set_output_delay 0 -clock vclk [all_outputs]",
              f"set_load {load_pf} [all_outputs]"]
    for source, target, edge, slew in arcs:
        if edge not in ("rise", "fall"):
            raise StaError(f"edge {edge} of {source} is neither rise nor fall")
        lines += [f"set_input_transition -{edge} {slew} [get_ports {{{source}}}]",
                  f'puts "ARC {source} {edge} {target}"',
                  f"report_checks -{edge}_from [get_ports {{{source}}}] -to [get_ports {{{target}}}] "
                  f"-digits 4 -fields {{slew cap}}",
                  'puts "END ARC"']
    return "\n".join(lines) + "\n"


def parse_report(text, arcs):
    """{(from, to, input edge): (delay in ns, output edge)} from the session's printout."""
    found = {}
    for match in re.finditer(r"^ARC (\S+) (rise|fall) (\S+)\n(.*?)^END ARC", text, re.S | re.M):
        source, edge, target, body = match.groups()
        arrival = re.findall(r"^\s*([\d.]+)\s+data arrival time", body, re.M)
        ends = re.findall(r"\s([v^])\s+" + re.escape(target) + r" \(out\)", body)
        starts = re.findall(r"\s([v^])\s+" + re.escape(source) + r" \(in\)", body)
        if len(arrival) != 1 or len(ends) != 1 or len(starts) != 1:
            raise StaError(f"no single timed path from {source} ({edge}) to {target} in the report")
        if EDGES[starts[0]] != edge:
            raise StaError(f"the path from {source} starts on a {EDGES[starts[0]]}, not a {edge}")
        found[(source, target, edge)] = (float(arrival[0]), EDGES[ends[0]])
    missing = [arc[:3] for arc in arcs if tuple(arc[:3]) not in found]
    if missing:
        raise StaError(f"no report for {missing[0]}")
    return found


def run_sta(odb, spef, libs, arcs, load_pf, workdir):
    script = Path(workdir) / "sta.tcl"
    script.write_text(sta_script(odb, spef, libs, arcs, load_pf))
    done = subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(script)],
                          capture_output=True, text=True, cwd=workdir)
    (Path(workdir) / "sta.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"^\[?ERROR|^Error", done.stdout + done.stderr, re.M):
        raise StaError(f"OpenSTA failed, see {Path(workdir) / 'sta.log'}")
    return parse_report(done.stdout, arcs)


def compare(spice, sta, tolerance=TOLERANCE):
    """Rows of (arc, ngspice ns, Liberty ns, ratio, fault or None) for every ngspice arc.

    spice maps (from, to, input edge) to (delay in ns, output edge), as does sta.
    """
    rows = []
    for arc, (delay, edge) in sorted(spice.items()):
        if arc not in sta:
            raise StaError(f"no Liberty sum for {arc}")
        liberty, liberty_edge = sta[arc]
        if liberty <= 0 or delay <= 0:
            raise StaError(f"{arc}: a delay that is not positive ({delay} ns against {liberty} ns)")
        ratio = delay / liberty
        fault = None
        if edge != liberty_edge:
            fault = f"ngspice ends on a {edge}, Liberty on a {liberty_edge}"
        elif not 1 / (1 + tolerance) <= ratio <= 1 + tolerance:
            fault = f"ratio {ratio:.3f} outside 1/{1 + tolerance:g} to {1 + tolerance:g}"
        rows.append((arc, delay, liberty, ratio, fault))
    return rows


def ripple_arcs(result, prefix):
    """The ripple arcs of one adder in a bench's result: carry-in to carry-out, each edge."""
    adders = result.get("adders")
    if not isinstance(adders, dict) or prefix not in adders:
        raise StaError(f"the bench's result has no adder {prefix}")
    found = {}
    for arc in adders[prefix].get("arcs", []):
        if arc["from"] == f"{prefix}_ci" and arc["to"] == f"{prefix}_co" and arc["edge_in"] == arc["edge_out"]:
            key = (arc["from"], arc["to"], arc["edge_in"])
            delay = float(arc["delay_ns"])
            if key not in found or delay > found[key][0]:
                found[key] = (delay, arc["edge_out"], float(arc["slew_in_ns"]))
    if {edge for _, _, edge in found} != {"rise", "fall"}:
        raise StaError(f"the bench's result has no carry ripple of {prefix} on both edges")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="the block's carry delay against the Liberty sum")
    parser.add_argument("top")
    parser.add_argument("--adder", default="fa", help="port prefix of a ripple-carry adder with a carry-in")
    parser.add_argument("--corners", nargs="+", default=["tt_025C_0v50", "ss_n40C_0v50"])
    parser.add_argument("--load-pf", type=float, default=0.01)
    args = parser.parse_args(argv)
    folder = ROOT / "build" / args.top
    flow_lib = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / KIT_LIB
    failed = False
    for corner in args.corners:
        run = folder / "sim" / corner
        try:
            result_path = run / "result.json"
            if not result_path.is_file():
                raise StaError(f"no bench result {result_path}")
            ripples = ripple_arcs(json.loads(result_path.read_text()), args.adder)
            arcs = [(*key, slew) for key, (_, _, slew) in sorted(ripples.items())]
            with tempfile.TemporaryDirectory(dir=run) as workdir:
                sta = run_sta(folder / "6_final.odb", folder / "6_final.spef",
                              [ROOT / "lib" / f"grapl__{corner}.lib", flow_lib], arcs, args.load_pf, workdir)
                (run / "sta.log").write_text((Path(workdir) / "sta.log").read_text())
            rows = compare({key: value[:2] for key, value in ripples.items()}, sta)
        except (StaError, OSError, KeyError, ValueError) as error:
            print(f"{args.top} {corner}: {error}", file=sys.stderr)
            failed = True
            continue
        table = []
        for (source, target, edge), delay, liberty, ratio, fault in rows:
            table.append({"from": source, "to": target, "edge": edge, "ngspice_ns": delay, "liberty_ns": liberty,
                          "ratio": ratio, "fault": fault})
            print(f"{args.top} {corner} {source} {edge} -> {target}: ngspice {delay:.1f} ns, Liberty sum "
                  f"{liberty:.1f} ns, ratio {ratio:.3f}{'  ' + fault if fault else ''}")
            failed |= fault is not None
        (run / "sta.json").write_text(json.dumps({"tolerance": TOLERANCE, "arcs": table}, indent=1) + "\n")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
