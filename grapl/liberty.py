"""Liberty views of the grapl cells, written from the characterisation results and read back.

The writer takes every build/char/CORNER/CELL.json of one corner, the cell's function from
cells/functions.toml and its area from its LEF, and writes build/lib/grapl__CORNER.lib with 5 by 5
NLDM delay, slew and internal energy tables. The reader parses such a file back into plain Python
data in SI units, and stops at the first thing it cannot read, naming the file and line.
"""

import argparse
import json
import math
import re
import sys
from pathlib import Path

from grapl import function as functions
from grapl.char.runner import CharError, load_corners

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ROOT / "signoff" / "corners.toml"
GRID = 5

# library units and their size in SI units
TIME_UNIT, TIME = "1ns", 1e-9
VOLTAGE_UNIT, VOLTAGE = "1V", 1.0
CURRENT_UNIT = "1uA"
CAPACITANCE = 1e-12
LEAKAGE_UNIT, LEAKAGE = "1pW", 1e-12
ENERGY = VOLTAGE * CAPACITANCE

THRESHOLDS = {
    "input_threshold_pct_rise": 50,
    "input_threshold_pct_fall": 50,
    "output_threshold_pct_rise": 50,
    "output_threshold_pct_fall": 50,
    "slew_lower_threshold_pct_rise": 20,
    "slew_lower_threshold_pct_fall": 20,
    "slew_upper_threshold_pct_rise": 80,
    "slew_upper_threshold_pct_fall": 80,
    "slew_derate_from_library": 1.0,
}

SUPPLIES = {"VPWR": "primary_power", "VGND": "primary_ground", "VPB": "nwell", "VNB": "pwell"}
HIGH_SUPPLIES = {"VPWR", "VPB"}

TIMING_TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
ENERGY_TABLES = {"rise_power": "rise_energy", "fall_power": "fall_energy"}
SENSES = ("positive_unate", "negative_unate", "non_unate")


class LibertyError(ValueError):
    pass


def corners(path=CORNERS):
    """{name: {"process", "vdd", "temp"}} from the locked corner file."""
    try:
        found = load_corners(path)
    except CharError as error:
        raise LibertyError(str(error)) from None
    return {name: {"process": corner.process, "vdd": corner.vdd, "temp": corner.temp}
            for name, corner in found.items()}


def lef_area(path, cell):
    """Width times height of the macro's SIZE, in um2."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise LibertyError(f"{path}: no LEF for {cell}") from None
    macro = re.search(rf"(?ms)^\s*MACRO\s+{re.escape(cell)}\s*$(.*?)^\s*END\s+{re.escape(cell)}\s*$", text)
    if not macro:
        raise LibertyError(f"{path}: no MACRO {cell}")
    size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", macro.group(1), re.M)
    if not size:
        raise LibertyError(f"{path}: MACRO {cell} has no SIZE")
    try:
        width, height = float(size.group(1)), float(size.group(2))
    except ValueError:
        raise LibertyError(f"{path}: MACRO {cell} SIZE is not two numbers") from None
    if not (width > 0 and height > 0):
        raise LibertyError(f"{path}: MACRO {cell} has an empty SIZE")
    return width * height


# results files

def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise LibertyError(f"{where} is {value!r}, not a finite number")
    return float(value)


def _grid(value, where):
    if not isinstance(value, list) or len(value) != GRID:
        raise LibertyError(f"{where} is not a list of {GRID} rows")
    rows = []
    for index, row in enumerate(value):
        if not isinstance(row, list) or len(row) != GRID:
            raise LibertyError(f"{where} row {index} does not hold {GRID} values")
        rows.append([_number(item, f"{where}[{index}]") for item in row])
    return rows


def _index(value, where):
    if not isinstance(value, list) or len(value) != GRID:
        raise LibertyError(f"{where} does not hold {GRID} values")
    points = [_number(item, where) for item in value]
    if points[0] <= 0 or any(later <= earlier for earlier, later in zip(points, points[1:])):
        raise LibertyError(f"{where} does not rise from above zero: {points}")
    return points


def _state(value, inputs, where):
    if not isinstance(value, dict) or sorted(value) != sorted(inputs) or any(value[pin] not in (0, 1) for pin in inputs):
        raise LibertyError(f"{where} is {value!r}, not a 0 or 1 for each of {', '.join(inputs)}")
    return tuple(value[pin] for pin in inputs)


def _states_once(found, inputs, where):
    every = {tuple((index >> shift) & 1 for shift in reversed(range(len(inputs)))) for index in range(2 ** len(inputs))}
    if len(found) != len(set(found)) or set(found) != every:
        raise LibertyError(f"{where} does not hold every input state exactly once")


def arc_sense(function, pin, output, when):
    """Sense of pin to output over the side states that when allows; None where it allows none."""
    senses = set()
    for side in function.side_states(pin, output):
        if when is not None and not functions.evaluate(when, {**side, pin: 0}):
            continue
        senses.add(function.value(output, {**side, pin: 1}) > function.value(output, {**side, pin: 0}))
    if not senses:
        return None
    return {frozenset({True}): "positive_unate", frozenset({False}): "negative_unate"}.get(frozenset(senses), "non_unate")


def read_results(path, corner, conditions, function):
    """One results file, checked against its corner, the corner file and the cell's function."""
    path = Path(path)
    try:
        results = json.loads(path.read_text())
    except FileNotFoundError:
        raise LibertyError(f"{path}: no results file") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise LibertyError(f"{path}: {error}") from None
    if not isinstance(results, dict):
        raise LibertyError(f"{path}: not a JSON object")
    needed = {"cell", "corner", "process", "vdd", "temp", "settled", "levels", "index", "capacitance", "leakage", "arcs"}
    missing = needed - set(results)
    if missing:
        raise LibertyError(f"{path}: no {', '.join(sorted(missing))}")

    cell = function.cell
    if results["cell"] != cell or results["corner"] != corner:
        raise LibertyError(f"{path}: holds {results['cell']} at {results['corner']}, not {cell} at {corner}")
    if results["process"] != conditions["process"]:
        raise LibertyError(f"{path}: process {results['process']!r}, the corner has {conditions['process']!r}")
    for key in ("vdd", "temp"):
        value = _number(results[key], f"{path}: {key}")
        if abs(value - conditions[key]) > 1e-9:
            raise LibertyError(f"{path}: {key} {value:g}, the corner has {conditions[key]:g}")
    if not isinstance(results["settled"], bool):
        raise LibertyError(f"{path}: settled is {results['settled']!r}, not true or false")

    inputs = function.inputs
    levels = results["levels"]
    if not isinstance(levels, list):
        raise LibertyError(f"{path}: levels is not a list")
    states = []
    for number, level in enumerate(levels):
        where = f"{path}: levels[{number}]"
        if not isinstance(level, dict) or not isinstance(level.get("ok"), bool):
            raise LibertyError(f"{where} has no ok verdict")
        states.append(_state(level.get("state"), inputs, f"{where} state"))
    _states_once(states, inputs, f"{path}: levels")
    if results["settled"] and not all(level["ok"] for level in levels):
        raise LibertyError(f"{path}: settled is true, and a level is not ok")
    if not results["settled"] and all(level["ok"] for level in levels):
        raise LibertyError(f"{path}: settled is false, and every level is ok")

    # a cell that did not settle has no grid, and so may have no index
    index = results["index"]
    slew = load = None
    if index is not None or results["settled"]:
        if not isinstance(index, dict):
            raise LibertyError(f"{path}: index is {index!r}, not an object")
        slew = _index(index.get("slew"), f"{path}: index.slew")
        load = _index(index.get("load"), f"{path}: index.load")

    capacitance = results["capacitance"]
    if not isinstance(capacitance, dict) or sorted(capacitance) != sorted(inputs):
        raise LibertyError(f"{path}: capacitance does not name exactly the inputs {', '.join(inputs)}")
    pins = {}
    for pin in inputs:
        entry = capacitance[pin]
        if not isinstance(entry, dict):
            raise LibertyError(f"{path}: capacitance of {pin} is not an object")
        pins[pin] = {edge: _number(entry.get(edge), f"{path}: capacitance.{pin}.{edge}") for edge in ("rise", "fall")}
        if min(pins[pin].values()) <= 0:
            raise LibertyError(f"{path}: capacitance of {pin} is not above zero")

    leakage = results["leakage"]
    if not isinstance(leakage, list):
        raise LibertyError(f"{path}: leakage is not a list")
    leaks = []
    for number, entry in enumerate(leakage):
        where = f"{path}: leakage[{number}]"
        if not isinstance(entry, dict):
            raise LibertyError(f"{where} is not an object")
        leaks.append((_state(entry.get("state"), inputs, f"{where} state"), _number(entry.get("power"), f"{where} power")))
    _states_once([state for state, _ in leaks], inputs, f"{path}: leakage")

    arcs = results["arcs"]
    if not isinstance(arcs, list):
        raise LibertyError(f"{path}: arcs is not a list")
    if not results["settled"] and arcs:
        raise LibertyError(f"{path}: settled is false, and it holds arcs")
    checked = []
    for number, arc in enumerate(arcs):
        checked.append(_arc(arc, function, f"{path}: arcs[{number}]"))
    keys = [(arc["pin"], arc["output"], arc["when"]) for arc in checked]
    if len(keys) != len(set(keys)):
        raise LibertyError(f"{path}: an arc is given twice")
    if results["settled"]:
        for output in function.outputs:
            for pin in inputs:
                if function.sense(pin, output) and not any(arc["pin"] == pin and arc["output"] == output for arc in checked):
                    raise LibertyError(f"{path}: no arc from {pin} to {output}")

    return {
        "cell": cell, "corner": corner, "settled": results["settled"],
        "slew": slew, "load": load, "capacitance": pins,
        "leakage": sorted(leaks, key=lambda item: item[0]), "arcs": checked,
    }


def _arc(arc, function, where):
    if not isinstance(arc, dict):
        raise LibertyError(f"{where} is not an object")
    pin, output, when = arc.get("pin"), arc.get("output"), arc.get("when")
    if pin not in function.inputs or output not in function.outputs:
        raise LibertyError(f"{where} runs from {pin!r} to {output!r}, not from an input to an output")
    tree = None
    if when is not None:
        if not isinstance(when, str):
            raise LibertyError(f"{where} has when {when!r}, not a string")
        others = [other for other in function.inputs if other != pin]
        try:
            tree = functions.parse(when, others)
        except functions.FunctionError as error:
            raise LibertyError(f"{where} when: {error}") from None
    sense = arc_sense(function, pin, output, tree)
    if sense is None:
        raise LibertyError(f"{where}: {pin} never moves {output} under when {when!r}")
    if arc.get("sense") != sense:
        raise LibertyError(f"{where} has sense {arc.get('sense')!r}, and the function gives {sense}")
    checked = {"pin": pin, "output": output, "sense": sense, "when": when}
    for key in (*TIMING_TABLES, *ENERGY_TABLES.values()):
        checked[key] = _grid(arc.get(key), f"{where} {key}")
    for key in ("rise_transition", "fall_transition"):
        if min(min(row) for row in checked[key]) <= 0:
            raise LibertyError(f"{where} {key} holds a slew of zero or less")
    return checked


# writing

def figure(value):
    return f"{value:.6g}"


def _series(values, scale):
    return ", ".join(figure(value / scale) for value in values)


def _when(state, inputs):
    return "&".join(pin if bit else f"!{pin}" for pin, bit in zip(inputs, state))


class _Text:
    def __init__(self):
        self.lines = []
        self.depth = 0

    def line(self, text):
        self.lines.append("    " * self.depth + text)

    def attribute(self, name, value):
        self.line(f"{name} : {value};")

    def quoted(self, name, value):
        self.line(f'{name} : "{value}";')

    def open(self, text):
        self.line(text + " {")
        self.depth += 1

    def close(self):
        self.depth -= 1
        self.line("}")


def _table(text, kind, template, slew, load, rows, scale):
    text.open(f'{kind} ("{template}")')
    text.line(f'index_1 ("{_series(slew, TIME)}");')
    text.line(f'index_2 ("{_series(load, CAPACITANCE)}");')
    quoted = [f'"{_series(row, scale)}"' for row in rows]
    text.line("values (" + quoted[0] + (", \\" if len(quoted) > 1 else ");"))
    for number, row in enumerate(quoted[1:], start=2):
        text.line("        " + row + (", \\" if number < len(quoted) else ");"))
    text.close()


def _templates(text, cell, slew, load):
    for group, name, first in (("lu_table_template", f"delay_{cell}", "input_net_transition"),
                               ("power_lut_template", f"energy_{cell}", "input_transition_time")):
        text.open(f'{group} ("{name}")')
        text.quoted("variable_1", first)
        text.quoted("variable_2", "total_output_net_capacitance")
        text.line(f'index_1 ("{_series(slew, TIME)}");')
        text.line(f'index_2 ("{_series(load, CAPACITANCE)}");')
        text.close()


def _cell(text, cell, function, area):
    name = function.cell
    inputs = function.inputs
    text.open(f'cell ("{name}")')
    text.attribute("area", figure(area))
    text.quoted("cell_footprint", name)
    mean = sum(power for _, power in cell["leakage"]) / len(cell["leakage"])
    text.attribute("cell_leakage_power", figure(mean / LEAKAGE))
    for state, power in cell["leakage"]:
        text.open("leakage_power ()")
        text.quoted("when", _when(state, inputs))
        text.attribute("value", figure(power / LEAKAGE))
        text.close()

    for supply, kind in SUPPLIES.items():
        text.open(f'pg_pin ("{supply}")')
        text.quoted("pg_type", kind)
        text.quoted("voltage_name", supply)
        if kind.startswith("primary"):
            text.quoted("related_bias_pin", "VPB" if supply in HIGH_SUPPLIES else "VNB")
        else:
            text.quoted("physical_connection", "device_layer")
        text.close()

    for pin in inputs:
        rise, fall = cell["capacitance"][pin]["rise"], cell["capacitance"][pin]["fall"]
        text.open(f'pin ("{pin}")')
        text.quoted("direction", "input")
        text.attribute("capacitance", figure((rise + fall) / 2 / CAPACITANCE))
        text.attribute("rise_capacitance", figure(rise / CAPACITANCE))
        text.attribute("fall_capacitance", figure(fall / CAPACITANCE))
        text.quoted("related_power_pin", "VPWR")
        text.quoted("related_ground_pin", "VGND")
        text.close()

    for output in function.outputs:
        text.open(f'pin ("{output}")')
        text.quoted("direction", "output")
        text.quoted("function", function.liberty(output))
        text.quoted("related_power_pin", "VPWR")
        text.quoted("related_ground_pin", "VGND")
        for arc in (arc for arc in cell["arcs"] if arc["output"] == output):
            text.open("timing ()")
            text.quoted("related_pin", arc["pin"])
            text.quoted("timing_sense", arc["sense"])
            text.quoted("timing_type", "combinational")
            if arc["when"] is not None:
                text.quoted("when", arc["when"])
            for kind in TIMING_TABLES:
                _table(text, kind, f"delay_{name}", cell["slew"], cell["load"], arc[kind], TIME)
            text.close()
        for arc in (arc for arc in cell["arcs"] if arc["output"] == output):
            text.open("internal_power ()")
            text.quoted("related_pin", arc["pin"])
            if arc["when"] is not None:
                text.quoted("when", arc["when"])
            for kind, key in ENERGY_TABLES.items():
                _table(text, kind, f"energy_{name}", cell["slew"], cell["load"], arc[key], ENERGY)
            text.close()
        text.close()
    text.close()


def render(corner, conditions, cells):
    """cells: (results, function, area) for each cell, in the order written."""
    library = f"grapl__{corner}"
    text = _Text()
    text.line(f"/* grapl cells at {corner}, generated by grapl/liberty.py from the characterisation results */")
    text.open(f'library ("{library}")')
    text.line('technology ("cmos");')
    text.quoted("delay_model", "table_lookup")
    text.quoted("time_unit", TIME_UNIT)
    text.quoted("voltage_unit", VOLTAGE_UNIT)
    text.quoted("current_unit", CURRENT_UNIT)
    text.quoted("pulling_resistance_unit", "1kohm")
    text.quoted("leakage_power_unit", LEAKAGE_UNIT)
    text.line('capacitive_load_unit (1, "pf");')
    text.quoted("in_place_swap_mode", "match_footprint")
    for key, value in THRESHOLDS.items():
        text.attribute(key, figure(value))

    # Liberty's process is a derating factor, not a corner name, so it is 1 at every corner as in
    # the kit's libraries. The corner is named by the library and its operating conditions.
    text.attribute("nom_process", "1")
    text.attribute("nom_temperature", figure(conditions["temp"]))
    text.attribute("nom_voltage", figure(conditions["vdd"]))
    text.open(f'operating_conditions ("{corner}")')
    text.attribute("process", "1")
    text.attribute("temperature", figure(conditions["temp"]))
    text.attribute("voltage", figure(conditions["vdd"]))
    text.quoted("tree_type", "balanced_tree")
    text.close()
    text.quoted("default_operating_conditions", corner)
    for supply in SUPPLIES:
        volts = conditions["vdd"] if supply in HIGH_SUPPLIES else 0
        text.line(f'voltage_map ("{supply}", {figure(volts)});')

    for results, _, _ in cells:
        if results["arcs"]:
            _templates(text, results["cell"], results["slew"], results["load"])
    for results, function, area in cells:
        _cell(text, results, function, area)
    text.close()
    return "\n".join(text.lines) + "\n"


def write_library(corner, out, functions_path=functions.TABLE, corners_path=CORNERS):
    """build/char/CORNER/*.json to build/lib/grapl__CORNER.lib; returns the path written."""
    out = Path(out)
    known = corners(corners_path)
    if corner not in known:
        raise LibertyError(f"{corners_path}: no corner {corner}")
    folder = out / "char" / corner
    paths = sorted(folder.glob("*.json"))
    if not paths:
        raise LibertyError(f"{folder}: no characterisation results")
    cells = []
    for path in paths:
        try:
            function = functions.load(path.stem, functions_path)
        except functions.FunctionError as error:
            raise LibertyError(f"{path}: {error}") from None
        results = read_results(path, corner, known[corner], function)
        cells.append((results, function, lef_area(out / "lef" / f"{path.stem}.lef", path.stem)))
    target = out / "lib" / f"grapl__{corner}.lib"
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(render(corner, known[corner], cells))
    return target


# reading

class Group:
    def __init__(self, kind, args, line):
        self.kind, self.args, self.line = kind, args, line
        self.simple = {}      # name -> (value, line)
        self.complex = []     # (name, args, line)
        self.groups = []

    def all(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def complexes(self, name):
        return [(args, line) for key, args, line in self.complex if key == name]


LEXEME = re.compile(r'''
    (?P<space>[ \t\r\f]+|\\[ \t]*\r?\n)
  | (?P<newline>\n)
  | (?P<comment>/\*.*?\*/)
  | (?P<string>"[^"\n]*")
  | (?P<word>[A-Za-z0-9_.+\-!&|^*'$\[\]]+)
  | (?P<mark>[(){}:;,])
''', re.X | re.S)


def _lexemes(text, path):
    found, position, line = [], 0, 1
    while position < len(text):
        match = LEXEME.match(text, position)
        if not match:
            raise LibertyError(f"{path}:{line}: can't read {text[position:position + 20]!r}")
        kind = match.lastgroup
        if kind in ("string", "word", "mark"):
            value = match.group()[1:-1] if kind == "string" else match.group()
            found.append((kind, value, line))
        line += match.group().count("\n")
        position = match.end()
    return found, line


def parse(text, path="<text>"):
    """The library group of a Liberty text, as a tree of Group."""
    lexemes, last = _lexemes(text, path)
    position = 0

    def peek():
        return lexemes[position] if position < len(lexemes) else ("end", "the end of the file", last)

    def take(kind=None, value=None):
        nonlocal position
        lexeme = peek()
        if (kind and lexeme[0] != kind) or (value and lexeme[1] != value):
            raise LibertyError(f"{path}:{lexeme[2]}: expected {value or kind}, found {lexeme[1]!r}")
        position += 1
        return lexeme

    def value():
        kind, text, line = peek()
        if kind not in ("word", "string"):
            raise LibertyError(f"{path}:{line}: expected a value, found {text!r}")
        return take()[1]

    def body(group):
        while True:
            kind, name, line = peek()
            if kind == "end":
                raise LibertyError(f"{path}:{group.line}: {group.kind} ({', '.join(group.args)}) is never closed")
            if (kind, name) == ("mark", "}"):
                take()
                return
            take("word")
            if peek()[1] == ":":
                take()
                found = value()
                take("mark", ";")
                if name in group.simple:
                    raise LibertyError(f"{path}:{line}: {name} is given twice in {group.kind}")
                group.simple[name] = (found, line)
                continue
            take("mark", "(")
            args = []
            while peek()[1] != ")":
                if args:
                    take("mark", ",")
                args.append(value())
            take("mark", ")")
            if peek()[1] == "{":
                take()
                inner = Group(name, args, line)
                body(inner)
                group.groups.append(inner)
            else:
                take("mark", ";")
                group.complex.append((name, args, line))

    kind, name, line = peek()
    if name != "library":
        raise LibertyError(f"{path}:{line}: expected library, found {name!r}")
    take()
    take("mark", "(")
    library = Group("library", [value()], line)
    take("mark", ")")
    take("mark", "{")
    body(library)
    kind, name, line = peek()
    if kind != "end":
        raise LibertyError(f"{path}:{line}: {name!r} after the end of the library")
    return library


PREFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3}


def _number_at(text, path, line):
    try:
        value = float(text)
    except ValueError:
        raise LibertyError(f"{path}:{line}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise LibertyError(f"{path}:{line}: {text!r} is not a finite number")
    return value


def _simple(group, name, path):
    if name not in group.simple:
        raise LibertyError(f"{path}:{group.line}: {group.kind} ({', '.join(group.args)}) has no {name}")
    return group.simple[name]


def _float(group, name, path):
    text, line = _simple(group, name, path)
    return _number_at(text, path, line)


def _optional(group, name):
    return group.simple[name][0] if name in group.simple else None


def _unit(group, name, symbol, path):
    text, line = _simple(group, name, path)
    match = re.fullmatch(rf"(\d+(?:\.\d*)?)\s*([fpnumk]?){symbol}", text)
    if not match:
        raise LibertyError(f"{path}:{line}: {name} {text!r} is not a {symbol} unit")
    return float(match.group(1)) * PREFIXES[match.group(2)]


def _load_unit(library, path):
    found = library.complexes("capacitive_load_unit")
    if len(found) != 1:
        raise LibertyError(f"{path}:{library.line}: library has {len(found)} capacitive_load_unit, not one")
    args, line = found[0]
    if len(args) != 2 or args[1].lower() not in ("ff", "pf"):
        raise LibertyError(f"{path}:{line}: capacitive_load_unit {args} is not (number, ff or pf)")
    return _number_at(args[0], path, line) * PREFIXES[args[1].lower()[0]]


def _series_at(text, path, line):
    return [_number_at(item.strip(), path, line) for item in text.split(",")]


def _index_of(group, key, path):
    found = group.complexes(key)
    if len(found) > 1:
        raise LibertyError(f"{path}:{found[1][1]}: {key} is given twice")
    if not found:
        return None
    args, line = found[0]
    if len(args) != 1:
        raise LibertyError(f"{path}:{line}: {key} holds {len(args)} strings, not one")
    return _series_at(args[0], path, line), line


VARIABLES = {"input_net_transition": "slew", "input_transition_time": "slew", "total_output_net_capacitance": "load"}


def _templates_of(library, path):
    templates = {}
    for kind in ("lu_table_template", "power_lut_template"):
        for group in library.all(kind):
            if len(group.args) != 1:
                raise LibertyError(f"{path}:{group.line}: {kind} needs one name")
            axes = []
            for number in (1, 2):
                variable, line = _simple(group, f"variable_{number}", path)
                if variable not in VARIABLES:
                    raise LibertyError(f"{path}:{line}: variable_{number} {variable!r} is not one this library uses")
                axes.append(VARIABLES[variable])
            if axes != ["slew", "load"]:
                raise LibertyError(f"{path}:{group.line}: {kind} {group.args[0]} is not slew by load")
            indices = [_index_of(group, f"index_{number}", path) for number in (1, 2)]
            templates[group.args[0]] = [found[0] if found else None for found in indices]
    return templates


def _read_table(group, templates, scales, path):
    if len(group.args) != 1 or group.args[0] not in templates:
        raise LibertyError(f"{path}:{group.line}: {group.kind} names no known template")
    axes = []
    for number, default in zip((1, 2), templates[group.args[0]]):
        found = _index_of(group, f"index_{number}", path)
        axis = found[0] if found else default
        if axis is None:
            raise LibertyError(f"{path}:{group.line}: {group.kind} has no index_{number}")
        axes.append(axis)
    found = group.complexes("values")
    if len(found) != 1:
        raise LibertyError(f"{path}:{group.line}: {group.kind} has {len(found)} values, not one")
    args, line = found[0]
    rows = [_series_at(row, path, line) for row in args]
    if len(rows) != len(axes[0]) or any(len(row) != len(axes[1]) for row in rows):
        shape = " and ".join(str(len(row)) for row in rows)
        raise LibertyError(f"{path}:{line}: {group.kind} has rows of {shape} values, "
                           f"and its index is {len(axes[0])} by {len(axes[1])}")
    time, capacitance, scale = scales
    return {
        "slew": [value * time for value in axes[0]],
        "load": [value * capacitance for value in axes[1]],
        "values": [[value * scale for value in row] for row in rows],
    }


def _one(group, kind, path):
    found = group.all(kind)
    if len(found) != 1:
        raise LibertyError(f"{path}:{group.line}: {group.kind} has {len(found)} {kind} tables, not one")
    return found[0]


def _read_pin(group, templates, units, path):
    if len(group.args) != 1:
        raise LibertyError(f"{path}:{group.line}: pin needs one name")
    direction = _simple(group, "direction", path)[0]
    pin = {"direction": direction,
           "related_power_pin": _optional(group, "related_power_pin"),
           "related_ground_pin": _optional(group, "related_ground_pin")}
    if direction == "input":
        for key in ("capacitance", "rise_capacitance", "fall_capacitance"):
            pin[key] = _float(group, key, path) * units["capacitance"]
    elif direction == "output":
        pin["function"] = _simple(group, "function", path)[0]
    else:
        raise LibertyError(f"{path}:{group.simple['direction'][1]}: direction {direction!r} is not input or output")
    delay = (units["time"], units["capacitance"], units["time"])
    energy = (units["time"], units["capacitance"], units["energy"])
    pin["timing"] = []
    for timing in group.all("timing"):
        sense, line = _simple(timing, "timing_sense", path)
        if sense not in SENSES:
            raise LibertyError(f"{path}:{line}: timing_sense {sense!r} is not a unate sense")
        arc = {"related_pin": _simple(timing, "related_pin", path)[0], "sense": sense,
               "type": _optional(timing, "timing_type"), "when": _optional(timing, "when")}
        for kind in TIMING_TABLES:
            arc[kind] = _read_table(_one(timing, kind, path), templates, delay, path)
        pin["timing"].append(arc)
    pin["internal_power"] = []
    for power in group.all("internal_power"):
        entry = {"related_pin": _simple(power, "related_pin", path)[0], "when": _optional(power, "when")}
        for kind, key in ENERGY_TABLES.items():
            entry[key] = _read_table(_one(power, kind, path), templates, energy, path)
        pin["internal_power"].append(entry)
    return pin


def _read_cell(group, templates, units, path):
    if len(group.args) != 1:
        raise LibertyError(f"{path}:{group.line}: cell needs one name")
    cell = {
        "area": _float(group, "area", path),
        "footprint": _simple(group, "cell_footprint", path)[0],
        "leakage": _float(group, "cell_leakage_power", path) * units["leakage"],
        "leakage_states": [],
        "pg_pins": {},
        "pins": {},
    }
    for leakage in group.all("leakage_power"):
        cell["leakage_states"].append({"when": _simple(leakage, "when", path)[0],
                                       "power": _float(leakage, "value", path) * units["leakage"]})
    for pg_pin in group.all("pg_pin"):
        if len(pg_pin.args) != 1:
            raise LibertyError(f"{path}:{pg_pin.line}: pg_pin needs one name")
        cell["pg_pins"][pg_pin.args[0]] = _simple(pg_pin, "pg_type", path)[0]
    for pin in group.all("pin"):
        found = _read_pin(pin, templates, units, path)
        if pin.args[0] in cell["pins"]:
            raise LibertyError(f"{path}:{pin.line}: pin {pin.args[0]} is given twice")
        cell["pins"][pin.args[0]] = found
    return cell


def read(path):
    """A Liberty file in plain data: units, conditions and cells, with every figure in SI units."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise LibertyError(f"{path}: cannot read: {error}") from None
    library = parse(text, path)
    units = {
        "time": _unit(library, "time_unit", "s", path),
        "voltage": _unit(library, "voltage_unit", "V", path),
        "leakage": _unit(library, "leakage_power_unit", "W", path),
        "capacitance": _load_unit(library, path),
    }
    units["energy"] = units["voltage"] * units["capacitance"]
    conditions = {key: _float(library, f"nom_{key}", path) for key in ("process", "temperature", "voltage")}
    conditions["voltage"] *= units["voltage"]
    voltage_map = {}
    for args, line in library.complexes("voltage_map"):
        if len(args) != 2:
            raise LibertyError(f"{path}:{line}: voltage_map needs a name and a voltage")
        voltage_map[args[0]] = _number_at(args[1], path, line) * units["voltage"]
    templates = _templates_of(library, path)
    cells = {}
    for group in library.all("cell"):
        found = _read_cell(group, templates, units, path)
        if group.args[0] in cells:
            raise LibertyError(f"{path}:{group.line}: cell {group.args[0]} is given twice")
        cells[group.args[0]] = found
    return {
        "name": library.args[0], "path": str(path), "units": units,
        "nom_process": conditions["process"], "nom_temperature": conditions["temperature"],
        "nom_voltage": conditions["voltage"], "voltage_map": voltage_map,
        "thresholds": {key: _float(library, key, path) for key in THRESHOLDS},
        "cells": cells,
    }


def _entry(table, slew_index, load, where):
    loads = table["load"]
    matches = [j for j, value in enumerate(loads) if math.isclose(value, load, rel_tol=1e-6)]
    if len(matches) != 1:
        raise LibertyError(f"{where}: no load of {load:g} F in the index {loads}")
    return table["values"][slew_index][matches[0]]


def summary(library, slew_index=2, load=10e-15):
    """Per cell: the slowest delay over every arc and edge, the mean internal energy per output
    transition and the largest leakage state, with delay and energy at one slew index and load."""
    found = {}
    for name, cell in library["cells"].items():
        where = f"{library['path']}: {name}"
        delays, energies = [], []
        for pin in cell["pins"].values():
            for arc in pin["timing"]:
                for kind in ("cell_rise", "cell_fall"):
                    delays.append((_entry(arc[kind], slew_index, load, where), arc["related_pin"], kind))
            for power in pin["internal_power"]:
                energies += [_entry(power[key], slew_index, load, where) for key in ENERGY_TABLES.values()]
        if not cell["leakage_states"]:
            raise LibertyError(f"{where}: no leakage state")
        worst = max(delays, default=None, key=lambda entry: entry[0])
        found[name] = {
            "worst_delay": worst[0] if worst else None,
            "worst_arc": f"{worst[1]} {worst[2]}" if worst else None,
            "energy": sum(energies) / len(energies) if energies else None,
            "leakage_max": max(state["power"] for state in cell["leakage_states"]),
        }
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m grapl.liberty")
    parser.add_argument("--out", default="build")
    parser.add_argument("corners", nargs="+")
    args = parser.parse_args(argv)
    status = 0
    for corner in args.corners:
        try:
            path = write_library(corner, args.out)
            library = read(path)
        except (LibertyError, functions.FunctionError) as error:
            print(f"error: {error}", file=sys.stderr)
            status = 1
            continue
        timed = sum(1 for cell in library["cells"].values() if any(pin["timing"] for pin in cell["pins"].values()))
        print(f"{path}: {len(library['cells'])} cells, {timed} with timing")
    return status


if __name__ == "__main__":
    sys.exit(main())
