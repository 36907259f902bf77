"""Build cells: python -m grapl.build [--out build] [--mag] [--source cells] [--functions TABLE] CELL ..."""

import argparse
import json
import sys
from pathlib import Path

from grapl import cell, compact, function, lef, magic, schematic
from grapl.place import DEFAULT_BUDGET
from grapl.solve import Budget, SolveError

# Budgets for the routing and compaction models, per solve. The largest solves of the first
# four cells are gr_fa_1's: routing took 5,584,297 rlimit and 1,701 CP-SAT conflicts, and the
# two compaction solves 2,020,738 rlimit between them (build/solve/NAME.json gives the totals).
BUDGETS = {
    "place": DEFAULT_BUDGET,
    "route": Budget(z3_rlimit=20_000_000, cpsat_conflicts=100_000),
    "compact": Budget(z3_rlimit=20_000_000, cpsat_conflicts=100_000),
}


def build(name, out, spacings=compact.SPACINGS, mag=False, source=Path("cells"), functions=function.TABLE):
    path = Path(source) / f"{name}.spice"
    ports = schematic.read(path).ports

    # pin directions come from the function, and a port it leaves out stops the build before solving
    cell_function = function.load(name, functions)
    lef.directions(cell_function, ports)

    layout = cell.generate(path, BUDGETS, spacings)
    for folder in ("gds", "mag", "lef", "solve"):
        (out / folder).mkdir(parents=True, exist_ok=True)

    layout.drawing.write_gds(out / "gds" / f"{name}.gds")
    if mag:
        magic.write_mag(layout.drawing, out / "mag" / f"{name}.mag", ports=ports)
    lef.write(layout, out / "lef" / f"{name}.lef", ports, cell_function)
    summary = {"cell": name, "width_um": layout.width / 1000, "sites": layout.width // 460,
               "placement_rounds": layout.rounds, "routing_nogoods": layout.nogoods, "solves": layout.solves}
    (out / "solve" / f"{name}.json").write_text(json.dumps(summary, indent=2) + "\n")
    return layout


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m grapl.build")
    parser.add_argument("--out", default="build")
    parser.add_argument("--mag", action="store_true", help="also write the Magic view")
    parser.add_argument("--source", default="cells", help="folder of the schematics")
    parser.add_argument("--functions", default=str(function.TABLE), help="function table")
    parser.add_argument("cells", nargs="+")
    args = parser.parse_args(argv)
    status = 0
    for name in args.cells:
        try:
            layout = build(name, Path(args.out), mag=args.mag, source=Path(args.source),
                           functions=Path(args.functions))
        except (cell.CellError, SolveError, schematic.SchematicError, magic.MagError, ValueError) as error:
            print(f"error: {error}", file=sys.stderr)
            status = 1
            continue
        print(f"{name}: {layout.width / 1000:.2f} x 2.72 um")
    return status


if __name__ == "__main__":
    sys.exit(main())
