"""DC decks of single devices taken out of a cell netlist: drive sweeps of a series path and off currents.

Each builder returns deck lines for one part of a deck, with node and source names tagged so that
several parts can share one deck and one load of the models. The caller writes the header, the
shared rail sources (rail_lines) and the .control block, and runs the deck.
"""

from pathlib import Path

from grapl.waves import WaveError as MeasureError
from grapl.waves import read_wrdata


def netlist_lines(netlist):
    """Lines of a netlist with their + continuations joined on."""
    path = Path(netlist)
    if not path.is_file():
        raise MeasureError(f"{path}: no netlist")
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def device_line(netlist, name):
    """Fields of the device line called name (name, drain, gate, source, body, model, sizes...)."""
    path = Path(netlist)
    for line in netlist_lines(path):
        fields = line.split()
        if fields and fields[0] == name:
            if len(fields) < 6:
                raise MeasureError(f"{path}: device {name} has no model")
            return fields
    raise MeasureError(f"no device {name} in {path}")


def is_pfet(model):
    return "pfet" in model


def rail_lines(vdd):
    """The shared gate and body rails, nodes high and low."""
    return [f"vhigh high 0 {vdd:g}", "vlow low 0 0"]


# drive sweep

def drive_lines(netlist, devices, rising_output, vdd, tag):
    """A series path from node x_TAG to its rail, each device (name, gate level) at that gate level.

    Source vx_TAG holds x_TAG; sweep it with sweep_lines. Current into x_TAG is i(vx_TAG).
    """
    rail = vdd if rising_output else 0
    lines = [f"vx_{tag} x_{tag} 0 {vdd / 2:g}", f"vrail_{tag} rail_{tag} 0 {rail:g}"]
    node = f"x_{tag}"
    for index, (name, gate) in enumerate(devices):
        fields = device_line(netlist, name)
        model = fields[5]
        bulk = "high" if is_pfet(model) else "low"
        after = f"rail_{tag}" if index == len(devices) - 1 else f"s{index}_{tag}"
        lines.append(f"x{name.lower()}_{tag} {node} {'high' if gate else 'low'} {after} {bulk} "
                     f"{model} {' '.join(fields[6:])}")
        node = after
    return lines


def sweep_lines(vdd, tag, points=100):
    return [f"dc vx_{tag} 0 {vdd:g} {vdd / points:g}", f"wrdata drive_{tag}.txt i(vx_{tag})"]


def read_sweep(folder, tag):
    """(node voltage, current into the node) of one drive sweep, voltage ascending."""
    sweep = read_wrdata(Path(folder) / f"drive_{tag}.txt", [f"i(vx_{tag})"], scale="v-sweep")
    return sweep["v-sweep"], sweep[f"i(vx_{tag})"]


# off current

def off_lines(netlist, names, vdd, tag):
    """Each named device with gate, source and body on its own rail and its drain on the other rail.

    The current of device NAME is printed as RESULT off.TAG.NAME.
    """
    elements, control = [], []
    for name in names:
        fields = device_line(netlist, name)
        model = fields[5]
        rail = "high" if is_pfet(model) else "low"
        drain = 0 if is_pfet(model) else vdd
        node = f"d{name.lower()}_{tag}"
        elements += [f"v{node} {node} 0 {drain:g}",
                     f"x{name.lower()}_{tag} {node} {rail} {rail} {rail} {model} {' '.join(fields[6:])}"]
        control += [f"let off_{node} = abs(i(v{node}))", f'echo "RESULT off.{tag}.{name} $&off_{node}"']
    return elements, control


def off_total(values, names, tag):
    missing = [name for name in names if f"off.{tag}.{name}" not in values]
    if missing:
        raise MeasureError(f"no off current for {', '.join(missing)}")
    return sum(values[f"off.{tag}.{name}"] for name in names)
