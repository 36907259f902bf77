"""Run one review bench in ngspice, in its own folder under build/review, through the characteriser's runner."""

from pathlib import Path
from string import Template

from grapl.char import runner
from grapl.char.runner import CharError
from measure import MeasureError, read_wrdata

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
BUILD = ROOT / "build" / "review"
SENTINEL = "BENCH DONE"


def corner_of(name):
    try:
        corners = runner.load_corners()
    except CharError as error:
        raise MeasureError(str(error)) from None
    if name not in corners:
        raise MeasureError(f"no locked corner {name}")
    return corners[name]


def result_lines(names):
    """Deck lines that print each vector of NAMES as a RESULT line under its own name."""
    lines = []
    for index, name in enumerate(names):
        lines += [f"let printed{index} = {name}", f'echo "RESULT {name} $&printed{index}"']
    return "\n".join(lines)


def printed(values, names, where="log"):
    """The values of NAMES among the RESULT values of a run."""
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError(f"{where}: no printed value for {', '.join(missing)}")
    return {name: values[name] for name in names}


def run(bench, folder, corner, values=None, outputs=("wave.dat",), printed_names=None):
    """Fill BENCH's placeholders, run it in build/review/FOLDER and return its waveforms.

    A bench that writes several waveform files names them in OUTPUTS, and gets a list back.
    A bench that prints an operating point names its vectors in PRINTED_NAMES (its deck takes
    them as $results) and gets their values.
    """
    run_dir = BUILD / folder
    try:
        runner.prepare(run_dir, bench, corner)
        models = runner.models_header(corner_of(corner), bench)
    except CharError as error:
        raise MeasureError(str(error)) from None
    (run_dir / "models.spice").write_text(f"* models for {corner}\n{models}")
    fields = {"models": "models.spice", "cells": str(HERE / "cells.spice"), "data": "wave.dat"}
    if printed_names is not None:
        fields["results"] = result_lines(printed_names)
    fields.update(values or {})
    deck = Template((HERE / bench).read_text()).substitute(fields)
    (run_dir / "bench.spice").write_text(deck)

    try:
        log, _ = runner.run_ngspice(run_dir, bench, corner, deck="bench.spice", sentinel=SENTINEL)
        found = runner.read_results(log, bench, corner)
    except CharError as error:
        raise MeasureError(f"{run_dir}: {error}") from None
    if printed_names is not None:
        return printed(found, printed_names, run_dir)
    waves = [read_wrdata(run_dir / name) for name in outputs]
    return waves[0] if outputs == ("wave.dat",) else waves
