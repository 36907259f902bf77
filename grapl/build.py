"""Build cells: python -m grapl.build [--out build] [--mag] [--source cells] [--functions TABLE] CELL ..."""

import argparse
import json
import sys
from pathlib import Path

from grapl import cell, compact, function, joint, lef, magic, schematic, settings
from grapl.place import DEFAULT_BUDGET
from grapl.solve import Budget, SolveError

# Budgets of the tests that solve models outside a cell's own settings. Every cell the build
# draws takes its budgets from its row of the settings table (cells/settings.toml).
BUDGETS = {
    "place": DEFAULT_BUDGET,
    "route": Budget(z3_rlimit=20_000_000, cpsat_conflicts=100_000),
    "compact": Budget(z3_rlimit=20_000_000, cpsat_conflicts=100_000),
}


def build(name, out, spacings=compact.SPACINGS, mag=False, source=Path("cells"), functions=function.TABLE,
          table=None):
    path = Path(source) / f"{name}.spice"
    ports = schematic.read(path).ports
    found = settings.load(name, Path(table) if table else Path(source) / "settings.toml")

    # pin directions come from the function, and a port it leaves out stops the build before solving
    cell_function = function.load(name, functions)
    lef.directions(cell_function, ports)

    for folder in ("gds", "mag", "lef", "solve"):
        (out / folder).mkdir(parents=True, exist_ok=True)
    try:
        layout = cell.generate(path, found.budgets, spacings, found)
    except joint.Ended as ended:
        # the counts of a loop that ended without a row, for the settings table and the review
        result = "proved" if isinstance(ended, joint.Unroutable) else "undecided"
        summary = {"cell": name, "routing": found.routing, "result": result, "error": str(ended),
                   "solves": ended.counts}
        (out / "solve" / f"{name}.json").write_text(json.dumps(summary, indent=2) + "\n")
        raise

    layout.drawing.write_gds(out / "gds" / f"{name}.gds")
    if mag:
        magic.write_mag(layout.drawing, out / "mag" / f"{name}.mag", ports=ports)
    lef.write(layout, out / "lef" / f"{name}.lef", ports, cell_function)
    summary = {"cell": name, "routing": found.routing, "result": "routed", "width_um": layout.width / 1000,
               "sites": layout.width // 460, "placement_rounds": layout.rounds, "routing_nogoods": layout.nogoods,
               "solves": layout.solves}
    (out / "solve" / f"{name}.json").write_text(json.dumps(summary, indent=2) + "\n")
    return layout


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m grapl.build")
    parser.add_argument("--out", default="build")
    parser.add_argument("--mag", action="store_true", help="also write the Magic view")
    parser.add_argument("--source", default="cells", help="folder of the schematics")
    parser.add_argument("--functions", default=str(function.TABLE), help="function table")
    parser.add_argument("--settings", default=None, help="settings table (default: SOURCE/settings.toml)")
    parser.add_argument("cells", nargs="+")
    args = parser.parse_args(argv)
    status = 0
    for name in args.cells:
        try:
            layout = build(name, Path(args.out), mag=args.mag, source=Path(args.source),
                           functions=Path(args.functions), table=args.settings)
        except (cell.CellError, SolveError, schematic.SchematicError, magic.MagError, settings.SettingsError,
                ValueError) as error:
            print(f"error: {error}", file=sys.stderr)
            status = 1
            continue
        print(f"{name}: {layout.width / 1000:.2f} x 2.72 um")
    return status


if __name__ == "__main__":
    sys.exit(main())
