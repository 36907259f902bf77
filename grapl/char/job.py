"""One cell at one corner: plan, deck, ngspice run and results file."""

import sys
import time
from pathlib import Path

from grapl import function as functions
from grapl.char import deck, results, runner
from grapl.char.runner import CharError


def say(text):
    """One progress line in one write, so that lines of parallel runs never interleave."""
    sys.stdout.write(text + "\n")
    sys.stdout.flush()


def netlist_path(out, cell):
    return Path(out) / "extracted" / f"{cell}.spice"


def shown(path):
    """A path relative to the working folder where it lies inside it."""
    path = Path(path)
    try:
        return str(path.resolve().relative_to(Path.cwd().resolve()))
    except ValueError:
        return str(path)


def characterise(cell, corner, out, function=None, netlist=None, log=say, rows=None, columns=None):
    """Characterise cell at corner and write out/char/CORNER/CELL.json.

    The run folder is out/char/run/CORNER/CELL. A stale results file is removed first, so a
    run that fails never leaves figures behind. rows and columns run a part of the grid (see
    deck.make_plan); its tables are then smaller than 5 by 5, and the Liberty writer refuses
    such a results file.
    """
    out = Path(out)
    target = out / "char" / corner.name / f"{cell}.json"
    target.unlink(missing_ok=True)
    netlist = Path(netlist) if netlist else netlist_path(out, cell)
    if not netlist.is_file():
        raise CharError(cell, corner.name, f"{netlist}: no extracted netlist")
    if function is None:
        try:
            function = functions.load(cell)
        except functions.FunctionError as error:
            raise CharError(cell, corner.name, str(error)) from None

    plan = deck.make_plan(cell, corner, function, rows, columns)
    folder = runner.prepare(out / "char" / "run" / corner.name / cell, cell, corner.name)
    deck.write_deck(plan, netlist, folder)
    log(f"char {cell} {corner.name}: start, at most {1 + len(plan.points)} transients")
    started = time.monotonic()
    try:
        text, seconds = runner.run_ngspice(folder, cell, corner.name)
        printed = runner.read_results(text, cell, corner.name)
        result = results.assemble(plan, printed, shown(netlist), seconds)
    except CharError as error:
        log(f"char {cell} {corner.name}: FAILED after {time.monotonic() - started:.1f} s, {error}")
        raise
    path = results.write(result, out)
    verdict = "settled" if result["settled"] else "levels MISS, no timing"
    log(f"char {cell} {corner.name}: done in {result['seconds']:.1f} s, {result['transients']} transients, "
        f"{verdict}, {shown(path)}")
    return result
