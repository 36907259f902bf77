"""Per-cell generator settings from a TOML table: routing model, width budget and solver budgets.

Every cell table names its routing model and, for the place, route and compact solves, the
largest counts measured and the budgets that the build will pass to the solvers. A budget is
accepted only when it equals expected_budget of its measured count under the file's margin and
floor, so the table can't drift from the margin it states.
"""

import tomllib
from dataclasses import dataclass
from pathlib import Path

from grapl.solve import Budget

ROUTINGS = ("first", "second")
STAGES = ("place", "route", "compact")
COUNTS = ("z3_rlimit", "cpsat_conflicts")
CELL_KEYS = {"routing", "width_sites", "split", "measured_in", *STAGES}
FILE_KEYS = ("margin", "floor")

# z3 takes rlimit as an unsigned 32-bit count
Z3_RLIMIT_LIMIT = 2**32 - 1


class SettingsError(Exception):
    pass


@dataclass(frozen=True)
class Settings:
    cell: str
    routing: str
    width_sites: int | None
    split: bool
    budgets: dict   # stage -> Budget passed to the solver
    measured: dict  # stage -> Budget of the largest single solve
    measured_in: str


def _round_up(value):
    """value rounded up to two significant figures."""
    if value < 100:
        return value
    unit = 10 ** (len(str(value)) - 2)
    return -(-value // unit) * unit


def expected_budget(measured: int, margin: int, floor: int) -> int:
    return max(floor, _round_up(margin * measured))


def _is_integer(value):
    return isinstance(value, int) and not isinstance(value, bool)


# reading

def _read(path, where):
    try:
        return tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise SettingsError(f"{where}: no settings file") from None
    except tomllib.TOMLDecodeError as error:
        raise SettingsError(f"{where}: {error}") from None


def _counts(table, name, least, fail):
    """A Budget from a table of exactly z3_rlimit and cpsat_conflicts, each an integer >= least."""
    if not isinstance(table, dict):
        fail(f"{name} is not a table")
    unknown = sorted(set(table) - set(COUNTS))
    if unknown:
        fail(f"{name} has unknown key {', '.join(unknown)}")
    for count in COUNTS:
        if count not in table:
            fail(f"{name} has no {count}")
        value = table[count]
        if not _is_integer(value):
            fail(f"{name}.{count} = {value!r} is not an integer")
        if value < least:
            fail(f"{name}.{count} = {value} is below {least}")
    return Budget(**{count: table[count] for count in COUNTS})


def _file_terms(document, fail):
    margin = document.get("margin")
    if margin is None:
        fail("no margin")
    if not _is_integer(margin) or margin < 1:
        fail(f"margin = {margin!r} is not a positive integer")
    if "floor" not in document:
        fail("no floor")
    return margin, _counts(document["floor"], "floor", 1, fail)


def _stage(entry, stage, margin, floor, fail):
    if stage not in entry:
        fail(f"no {stage} entry")
    parts = entry[stage]
    if not isinstance(parts, dict):
        fail(f"{stage} is not a table")
    unknown = sorted(set(parts) - {"measured", "budget"})
    if unknown:
        fail(f"{stage} has unknown key {', '.join(unknown)}")
    for part in ("measured", "budget"):
        if part not in parts:
            fail(f"{stage} has no {part}")
    measured = _counts(parts["measured"], f"{stage}.measured", 0, fail)
    budget = _counts(parts["budget"], f"{stage}.budget", 1, fail)

    for count in COUNTS:
        given = getattr(budget, count)
        if count == "z3_rlimit" and given > Z3_RLIMIT_LIMIT:
            fail(f"{stage}.budget.z3_rlimit = {given} is above z3's limit of {Z3_RLIMIT_LIMIT}")
        expected = expected_budget(getattr(measured, count), margin, getattr(floor, count))
        if given != expected:
            fail(f"{stage}.budget.{count} = {given}, but margin {margin} on measured "
                 f"{getattr(measured, count)} with floor {getattr(floor, count)} gives {expected}")
    return measured, budget


def load(cell, path) -> Settings:
    path = Path(path)
    where = f"{path}: {cell}"

    def fail(message):
        raise SettingsError(f"{where}: {message}")

    document = _read(path, where)
    if cell in FILE_KEYS or cell not in document:
        fail("no settings table for the cell")
    entry = document[cell]
    if not isinstance(entry, dict):
        fail("settings are not a table")
    margin, floor = _file_terms(document, fail)

    unknown = sorted(set(entry) - CELL_KEYS)
    if unknown:
        fail(f"unknown key {', '.join(unknown)}")

    # routing model and width
    routing = entry.get("routing")
    if routing is None:
        fail("no routing")
    if routing not in ROUTINGS:
        fail(f"routing = {routing!r} is neither 'first' nor 'second'")
    width_sites = entry.get("width_sites")
    if width_sites is None and routing == "second":
        fail("second-model routing needs width_sites")
    if width_sites is not None and (not _is_integer(width_sites) or width_sites < 1):
        fail(f"width_sites = {width_sites!r} is not a positive integer")
    split = entry.get("split", True)
    if not isinstance(split, bool):
        fail(f"split = {split!r} is not true or false")
    measured_in = entry.get("measured_in")
    if not isinstance(measured_in, str) or not measured_in.strip():
        fail("measured_in must name the run that measured the counts")

    # solver budgets
    budgets, measured = {}, {}
    for stage in STAGES:
        measured[stage], budgets[stage] = _stage(entry, stage, margin, floor, fail)

    return Settings(cell, routing, width_sites, split, budgets, measured, measured_in)


def check_table(path) -> list:
    """Settings of every cell table in the file, or one SettingsError that lists every bad cell."""
    path = Path(path)
    document = _read(path, str(path))
    cells = [name for name, value in document.items() if name not in FILE_KEYS and isinstance(value, dict)]
    stray = sorted(name for name, value in document.items() if name not in FILE_KEYS and not isinstance(value, dict))
    if stray:
        raise SettingsError(f"{path}: unknown top-level key {', '.join(stray)}")
    if not cells:
        raise SettingsError(f"{path}: no cell tables")

    found, faults = [], []
    for cell in cells:
        try:
            found.append(load(cell, path))
        except SettingsError as error:
            faults.append(str(error))
    if faults:
        raise SettingsError("\n".join(faults))
    return found
