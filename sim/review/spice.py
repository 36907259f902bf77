"""Run one review bench in ngspice, in its own folder under build/review, on one thread."""

import os
import re
import subprocess
from pathlib import Path
from string import Template

from measure import MeasureError, read_wrdata

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
BUILD = ROOT / "build" / "review"

CORNERS = {
    "tt_025C_0v50": ("tt", 25),
    "ss_n40C_0v50": ("ss", -40),
}


def models_text(corner):
    process, temp = CORNERS[corner]
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise MeasureError("PDK_ROOT is not set")
    library = Path(pdk_root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not library.is_file():
        raise MeasureError(f"{library}: no model library")
    return f"* models for {corner}\n.lib {library} {process}\n.temp {temp}\n"


def run(bench, folder, corner, values=None, outputs=("wave.dat",), printed=None):
    """Fill BENCH's placeholders, run it in build/review/FOLDER and return its waveforms.

    A bench that writes several waveform files names them in OUTPUTS, and gets a list back.
    A bench that prints an operating point names its vectors in PRINTED and gets their values.
    """
    run_dir = BUILD / folder
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / "models.spice").write_text(models_text(corner))
    (run_dir / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    fields = {"models": "models.spice", "cells": str(HERE / "cells.spice"), "data": "wave.dat"}
    fields.update(values or {})
    deck = Template((HERE / bench).read_text()).substitute(fields)
    (run_dir / "bench.spice").write_text(deck)
    for stale in (*outputs, "run.log"):
        (run_dir / stale).unlink(missing_ok=True)

    env = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(
        ["ngspice", "-b", "bench.spice"], cwd=run_dir, env=env,
        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
    )
    (run_dir / "run.log").write_text(result.stdout)
    if result.returncode != 0:
        raise MeasureError(f"{run_dir}: ngspice exit {result.returncode}, see run.log")
    for line in result.stdout.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "timestep too small" in lowered or "could not find" in lowered:
            raise MeasureError(f"{run_dir}: {line.strip()}")
    if printed is not None:
        return read_printed(result.stdout, printed, run_dir)
    waves = [read_wrdata(run_dir / name) for name in outputs]
    return waves[0] if outputs == ("wave.dat",) else waves


def read_printed(log, names, where="log"):
    """Values of NAMES from ngspice `print` lines (name = value)."""
    values = {}
    for line in log.splitlines():
        match = re.match(r"^\s*(\S+)\s+=\s+(\S+)\s*$", line)
        if match and match.group(1) in names:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise MeasureError(f"{where}: {line.strip()}") from None
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError(f"{where}: no printed value for {', '.join(missing)}")
    return values
