"""Reader for the schematic in cells/ of one cell (one .subckt of kit MOSFETs)."""

# Sizes are in um, as in a deck with `.option scale=1e-6`. A value with a SPICE suffix
# is scaled as SPICE does and the result is read as um, so 420000u is 0.42 um while 420n
# is far under the minimum width and is rejected.

import re
from dataclasses import dataclass
from pathlib import Path

from grapl.rules import RULES

MODELS = (
    "sky130_fd_pr__nfet_01v8",
    "sky130_fd_pr__nfet_01v8_lvt",
    "sky130_fd_pr__pfet_01v8",
)

# cells hold no taps, so the bulk terminals are the row's well and substrate ports
BULKS = {"n": "VNB", "p": "VPB"}
SUPPLIES = ("VGND", "VNB", "VPB", "VPWR")

PARAMETERS = ("w", "l", "nf", "m", "mult")

SUFFIXES = {
    "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6,
    "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpf])?$", re.IGNORECASE)
NAME = re.compile(r"^[A-Za-z_][A-Za-z0-9_\[\]<>.#$/]*$")

GRID_UM = 0.005


class SchematicError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    bulk: str
    w: float
    l: float
    nf: int

    @property
    def kind(self):
        return "n" if "__nfet" in self.model else "p"

    @property
    def flavour(self):
        return self.model.removeprefix("sky130_fd_pr__")


@dataclass
class Schematic:
    name: str
    ports: list
    devices: list
    path: str

    def nets(self):
        found = set(self.ports)
        for device in self.devices:
            found.update((device.drain, device.gate, device.source, device.bulk))
        return found


def spice_number(text):
    """Value of a SPICE number such as 0.42, 4.2e-1 or 420000u, or None."""
    match = NUMBER.match(text)
    if not match:
        return None
    value = float(match.group(1))
    suffix = match.group(2)
    if suffix:
        value *= SUFFIXES[suffix.lower()]
    return value


def _statements(path):
    """Yields (line number, [(token, line number)]) with continuation lines joined."""
    current = None
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SchematicError(f"{path}:0: cannot read ({error.strerror})") from None
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        line = re.sub(r"\s*=\s*", "=", line)
        if line.startswith("+"):
            if current is None:
                raise SchematicError(f"{path}:{number}: continuation line with nothing to continue")
            current[1].extend((token, number) for token in line[1:].split())
            continue
        if current is not None:
            yield current
        current = (number, [(token, number) for token in line.split()])
    if current is not None:
        yield current


def _size(path, number, key, text):
    value = spice_number(text)
    if value is None:
        raise SchematicError(f"{path}:{number}: {key}={text} is not a number")
    if key == "nf":
        if value != int(value) or value < 1:
            raise SchematicError(f"{path}:{number}: nf={text} is not a positive whole number")
        return int(value)
    if key in ("m", "mult"):
        if value != 1:
            raise SchematicError(f"{path}:{number}: {key}={text} is not supported, draw the devices instead")
        return 1
    least = RULES["difftap.1"][0] if key == "w" else RULES["poly.1a"][0]
    if value < least - 1e-9:
        raise SchematicError(f"{path}:{number}: {key}={text} is {value:.6g} um, under the {least} um minimum")
    if abs(value / GRID_UM - round(value / GRID_UM)) > 1e-6:
        raise SchematicError(f"{path}:{number}: {key}={text} is {value:.6g} um, off the {GRID_UM} um grid")
    return round(value, 3)


def _device(path, number, tokens, devices):
    if len(tokens) < 6:
        raise SchematicError(f"{path}:{number}: device line needs drain gate source bulk model")
    name = tokens[0][0]
    nets = [token for token, _ in tokens[1:5]]
    model, model_line = tokens[5]
    if name.lower() in {device.name.lower() for device in devices}:
        raise SchematicError(f"{path}:{number}: device {name} is defined twice")
    if model not in MODELS:
        raise SchematicError(f"{path}:{model_line}: model {model} is not one of {', '.join(MODELS)}")
    for (net, net_line) in tokens[1:5]:
        if not NAME.match(net) or "=" in net:
            raise SchematicError(f"{path}:{net_line}: {net} is not a net name")

    values = {}
    for token, token_line in tokens[6:]:
        key, equals, text = token.partition("=")
        key = key.lower()
        if not equals or not text:
            raise SchematicError(f"{path}:{token_line}: {token} is not a parameter")
        if key not in PARAMETERS:
            raise SchematicError(f"{path}:{token_line}: unknown parameter {key}")
        if key in values:
            raise SchematicError(f"{path}:{token_line}: parameter {key} is given twice")
        values[key] = _size(path, token_line, key, text)
    for key in ("w", "l"):
        if key not in values:
            raise SchematicError(f"{path}:{number}: device {name} has no {key}")

    device = Device(name, model, *nets, w=values["w"], l=values["l"], nf=values.get("nf", 1))
    # w is the total over all fingers, as in BSIM4, so each finger must land on the grid too
    finger = device.w / device.nf
    if abs(finger / GRID_UM - round(finger / GRID_UM)) > 1e-6 or finger < RULES["difftap.1"][0] - 1e-9:
        raise SchematicError(f"{path}:{number}: {name} has fingers {finger:.6g} um wide, "
                             f"off the {GRID_UM} um grid or under {RULES['difftap.1'][0]} um")
    if device.bulk != BULKS[device.kind]:
        raise SchematicError(f"{path}:{number}: {name} has bulk {device.bulk}, not {BULKS[device.kind]}")
    return device


def read(path) -> Schematic:
    path = str(path)
    name = None
    ports = []
    devices = []
    ends_line = None
    subckt_line = None

    for number, tokens in _statements(path):
        head = tokens[0][0]
        if head.lower() == ".subckt" and name is not None:
            raise SchematicError(f"{path}:{number}: a second .subckt (the first is at line {subckt_line})")
        if ends_line is not None:
            raise SchematicError(f"{path}:{number}: {head} after .ends")
        if head.lower() == ".subckt":
            if len(tokens) < 2:
                raise SchematicError(f"{path}:{number}: .subckt has no name")
            name = tokens[1][0]
            subckt_line = number
            for port, port_line in tokens[2:]:
                if not NAME.match(port):
                    raise SchematicError(f"{path}:{port_line}: {port} is not a port name")
                if port in ports:
                    raise SchematicError(f"{path}:{port_line}: port {port} is listed twice")
                ports.append(port)
        elif head.lower() == ".ends":
            if name is None:
                raise SchematicError(f"{path}:{number}: .ends without .subckt")
            if len(tokens) > 2 or (len(tokens) == 2 and tokens[1][0] != name):
                raise SchematicError(f"{path}:{number}: .ends does not close {name}")
            ends_line = number
        elif head[0] in "Xx":
            if name is None:
                raise SchematicError(f"{path}:{number}: device {head} before .subckt")
            devices.append(_device(path, number, tokens, devices))
        else:
            raise SchematicError(f"{path}:{number}: unexpected line starting {head}")

    if name is None:
        raise SchematicError(f"{path}:1: no .subckt")
    if ends_line is None:
        raise SchematicError(f"{path}:{subckt_line}: .subckt {name} has no .ends")
    if not devices:
        raise SchematicError(f"{path}:{subckt_line}: .subckt {name} has no devices")

    # ports and net names
    for supply in SUPPLIES:
        if supply not in ports:
            raise SchematicError(f"{path}:{subckt_line}: supply port {supply} is missing")
    schematic = Schematic(name, ports, devices, path)
    used = set()
    for device in devices:
        used.update((device.drain, device.gate, device.source, device.bulk))
    for port in ports:
        if port not in used:
            raise SchematicError(f"{path}:{subckt_line}: port {port} is not connected to any device")
    # SPICE folds case, so two nets that differ only in case would be one net there.
    folded = {}
    for net in sorted(schematic.nets()):
        other = folded.setdefault(net.lower(), net)
        if other != net:
            raise SchematicError(f"{path}:{subckt_line}: nets {other} and {net} differ only in case")
    return schematic
