"""ngspice runs for characterisation: corners, model headers, run folders, the log scan and printed results.

Every run gets its own folder with the kit's spinit and one thread. A run counts as good only when
ngspice exits 0, its log holds no error, failed measure or convergence message, and the deck's end
sentinel is the last thing it echoed. Results are plain `RESULT key value` lines, read strictly.
"""

import math
import os
import re
import shutil
import subprocess
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CORNERS = ROOT / "signoff" / "corners.toml"
MODELS = Path("sky130A") / "libs.tech" / "combined" / "sky130.lib.spice"
SPINIT = Path("sky130A") / "libs.tech" / "combined" / "spinit"
SENTINEL = "GRAPL CHAR END"
DECK = "char.spice"
LOG = "ngspice.log"


class CharError(Exception):
    """A characterisation run that cannot give figures, named by cell and corner."""

    def __init__(self, cell, corner, message):
        super().__init__(f"{cell} at {corner}: {message}")
        self.cell = cell
        self.corner = corner


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


# corners

def load_corners(path=CORNERS):
    """The [[corner]] entries of the locked corners file, by name, in file order."""
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise CharError("library", "every corner", f"{path}: no corners file") from None
    except tomllib.TOMLDecodeError as error:
        raise CharError("library", "every corner", f"{path}: {error}") from None
    entries = table.get("corner")
    if not entries or not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
        raise CharError("library", "every corner", f"{path}: no [[corner]] entry")
    found = {}
    for number, entry in enumerate(entries, start=1):
        name = entry.get("name")
        if not isinstance(name, str) or not name.strip():
            raise CharError("library", "every corner", f"{path}: [[corner]] entry {number} has no name")
        try:
            corner = Corner(name, entry["process"], entry["vdd"], entry["temp"])
        except KeyError as error:
            raise CharError("library", name, f"{path}: corner needs process, vdd and temp ({error})") from None
        numbers = all(isinstance(value, (int, float)) and not isinstance(value, bool)
                      for value in (corner.vdd, corner.temp))
        if not numbers or corner.vdd <= 0:
            raise CharError("library", name, f"{path}: vdd and temp must be numbers, vdd above zero")
        if name in found:
            raise CharError("library", name, f"{path}: corner listed twice")
        found[name] = corner
    return found


def pdk_file(relative, cell, corner):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CharError(cell, corner, "PDK_ROOT is not set")
    path = Path(root) / relative
    if not path.is_file():
        raise CharError(cell, corner, f"{path}: no such kit file")
    return path


def models_header(corner, cell="library"):
    models = pdk_file(MODELS, cell, corner.name)
    return f'.lib "{models}" {corner.process}\n.temp {corner.temp:g}\n'


# run folder

def prepare(folder, cell, corner):
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    spinit = pdk_file(SPINIT, cell, corner).read_text()
    (folder / ".spiceinit").write_text(spinit.rstrip("\n") + "\nset num_threads=1\n")
    return folder


# log scan

FAULTS = (
    (re.compile(r"^\s*error\b", re.IGNORECASE), "error"),
    (re.compile(r"timestep too small", re.IGNORECASE), "convergence"),
    (re.compile(r"could not find", re.IGNORECASE), "missing"),
    (re.compile(r"\bfailed\b", re.IGNORECASE), "failed"),
)


# A failed gmin or source stepping is only a warning when ngspice then finds the transient's
# operating point by its own time stepping, which the kit's hvt cells need at ss -40 C.
STEPPING = re.compile(r"^\s*Warning: (Dynamic gmin|True gmin|source) stepping failed\s*$", re.IGNORECASE)
RECOVERED = "Note: Transient op finished successfully"


def _recovered(lines, index):
    for line in lines[index + 1:]:
        text = line.strip()
        if text == RECOVERED:
            return True
        if STEPPING.match(line) or text.startswith("Note: Starting") or text == "Note: Transient op started":
            continue
        return False
    return False


def scan_log(text, returncode, cell, corner, sentinel=SENTINEL):
    """Raise CharError on the first sign that the run did not finish cleanly."""
    if returncode != 0:
        raise CharError(cell, corner, f"ngspice exited with {returncode}")
    lines = text.splitlines()
    for number, line in enumerate(lines, start=1):
        if STEPPING.match(line) and _recovered(lines, number - 1):
            continue
        for pattern, _ in FAULTS:
            if pattern.search(line):
                raise CharError(cell, corner, f"ngspice log line {number}: {line.strip()}")
    echoed = [line.strip() for line in text.splitlines()
              if line.strip() == sentinel or line.startswith("RESULT")]
    if sentinel not in echoed:
        raise CharError(cell, corner, "the deck's end sentinel is missing, so the run was cut short")
    if echoed.count(sentinel) != 1 or echoed[-1] != sentinel:
        raise CharError(cell, corner, "the end sentinel is not the last line the deck echoed")


def read_results(text, cell, corner):
    """Every `RESULT key value` line, as {key: float}. A garbled, repeated or non-finite line fails."""
    values = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.startswith("RESULT"):
            continue
        fields = line.split()
        if len(fields) != 3 or fields[0] != "RESULT":
            raise CharError(cell, corner, f"garbled result on log line {number}: {line.strip()!r}")
        key, text_value = fields[1], fields[2]
        try:
            value = float(text_value)
        except ValueError:
            raise CharError(cell, corner, f"garbled result on log line {number}: {line.strip()!r}") from None
        if not math.isfinite(value):
            raise CharError(cell, corner, f"result {key} is not finite ({text_value})")
        if key in values:
            raise CharError(cell, corner, f"result {key} printed twice")
        values[key] = value
    return values


# ngspice

def run_ngspice(folder, cell, corner, deck=DECK, sentinel=SENTINEL):
    """Run ngspice -b on deck in folder, on one thread. Returns the log text and the wall time."""
    folder = Path(folder)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    started = time.monotonic()
    try:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, env=environment,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                errors="replace")
    except FileNotFoundError:
        raise CharError(cell, corner, "ngspice is not installed") from None
    seconds = time.monotonic() - started
    (folder / LOG).write_text(result.stdout)
    scan_log(result.stdout, result.returncode, cell, corner, sentinel)
    return result.stdout, seconds
