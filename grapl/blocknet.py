"""Instance checks of the adder blocks' netlists, after our synthesis and after ORFS.

The synthesised netlist must hold exactly the grapl cells that the RTL's generic cells call for,
and no kit cell but ties. The final netlist and DEF must keep every grapl instance of the
synthesised netlist with the same cell and the same net on every pin, so that no repair step has
resized, swapped or buffered one, and may add only taps, fill and decap.
"""

import argparse
import json
import re
import subprocess
import sys
from collections import Counter
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "block" / "adders.v"
GENERIC = ("grapl_fa", "grapl_ha", "grapl_mux2")

# grapl cells of each generic cell, as block/techmap.v maps them
CELLS_OF = {
    ("grapl_fa", "fa_1"): {"gr_fa_1": 1},
    ("grapl_fa", "fa_dpl_1"): {"gr_fa_dpl_1": 1},
    ("grapl_fa", "fa_2"): {"gr_fa_2": 1},
    ("grapl_fa", "fa_tg_1"): {"gr_fa_tg_1": 1},
    ("grapl_fa", "fa_cpl_1"): {"gr_fa_cpl_1": 1},
    ("grapl_fa", "xm"): {"gr_xor2_1": 2, "gr_maj3_1": 1},
    ("grapl_ha", None): {"gr_ha_1": 1},
    ("grapl_mux2", None): {"gr_xor2_1": 2, "gr_ha_1": 1},
}

TIE = re.compile(r"sky130_fd_sc_hd__conb_1$")
PHYSICAL = re.compile(r"sky130_fd_sc_hd__(tapvpwrvgnd_1|fill_\d+|decap_\d+)$")


class NetlistError(Exception):
    pass


# structural Verilog

_IDENT = r"(?:\\\S+|[A-Za-z_][A-Za-z0-9_$]*)"
_TOKEN = re.compile(r"\\\S+|[A-Za-z_][A-Za-z0-9_$]*|\d+'[bBhHdD][0-9a-fA-FxXzZ_]+|\d+|\S")


def _tokens(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    return _TOKEN.findall(text)


def _name(token):
    return token[1:] if token.startswith("\\") else token


def read_netlist(path):
    """Modules of a flat structural netlist: {module: {instance: (cell, {pin: net})}}.

    Declarations and assigns are read past; any other statement is an error, so a netlist that
    this reader does not understand never passes as one with fewer instances.
    """
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"no netlist {path}")
    tokens = _tokens(path.read_text())
    modules = {}
    position = 0

    def take(expected=None):
        nonlocal position
        if position >= len(tokens):
            raise NetlistError(f"{path}: ends inside a statement")
        token = tokens[position]
        position += 1
        if expected is not None and token != expected:
            raise NetlistError(f"{path}: '{expected}' expected, found '{token}'")
        return token

    def skip_statement():
        while take() != ";":
            pass

    def net_expression():
        parts = []
        depth = 0
        while True:
            token = tokens[position]
            if depth == 0 and token in (",", ")"):
                return "".join(parts)
            take()
            if token in ("(", "{", "["):
                depth += 1
            elif token in (")", "}", "]"):
                depth -= 1
            parts.append(_name(token) if token.startswith("\\") else token)

    while position < len(tokens):
        if take() != "module":
            raise NetlistError(f"{path}: text outside a module: '{tokens[position - 1]}'")
        module = _name(take())
        skip_statement()
        instances = {}
        while True:
            token = take()
            if token == "endmodule":
                break
            if token in ("input", "output", "inout", "wire", "assign", "supply0", "supply1"):
                skip_statement()
                continue
            if not re.fullmatch(_IDENT, token):
                raise NetlistError(f"{path}: unparsed statement at '{token}' in {module}")
            cell = _name(token)
            instance = _name(take())
            take("(")
            pins = {}
            while tokens[position] != ")":
                take(".")
                pin = _name(take())
                take("(")
                net = net_expression() if tokens[position] != ")" else ""
                take(")")
                if pin in pins:
                    raise NetlistError(f"{path}: pin {pin} of {instance} named twice")
                pins[pin] = net
                if tokens[position] == ",":
                    take(",")
            take(")")
            take(";")
            if instance in instances:
                raise NetlistError(f"{path}: instance {instance} named twice")
            instances[instance] = (cell, pins)
        modules[module] = instances
    if not modules:
        raise NetlistError(f"{path}: no module")
    return modules


def top_instances(path, top):
    modules = read_netlist(path)
    if top not in modules:
        raise NetlistError(f"{path}: no module {top}")
    return modules[top]


def read_def_components(path):
    """Every placed component of a DEF: {name: cell}."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"no DEF {path}")
    text = path.read_text()
    match = re.search(r"^COMPONENTS\s+(\d+)\s*;(.*?)^END COMPONENTS", text, re.S | re.M)
    if not match:
        raise NetlistError(f"{path}: no COMPONENTS section")
    count = int(match.group(1))
    components = {}
    for statement in match.group(2).split(";"):
        words = statement.split()
        if not words:
            continue
        if words[0] != "-" or len(words) < 3:
            raise NetlistError(f"{path}: unparsed component '{statement.strip()}'")
        components[words[1].replace("\\", "")] = words[2]
    if len(components) != count:
        raise NetlistError(f"{path}: COMPONENTS says {count}, {len(components)} read")
    return components


# expected cells, from the RTL

def rtl_generic_cells(top, defines=(), rtl=RTL):
    """Counter of (generic cell, STYLE) in a top of the RTL, as Yosys elaborates it."""
    script = (f"read_verilog {' '.join(defines)} {rtl}; blackbox {' '.join(GENERIC)}; "
              f"hierarchy -check -top {top}; flatten -noscopeinfo; write_json -")
    done = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True)
    if done.returncode != 0:
        raise NetlistError(f"yosys could not elaborate {top}: {done.stderr.strip() or done.stdout.strip()}")
    start = done.stdout.find("{")
    if start < 0:
        raise NetlistError("yosys wrote no JSON")
    design = json.loads(done.stdout[start:])
    counts = Counter()
    for cell in design["modules"][top]["cells"].values():
        kind = cell["type"]
        if kind not in GENERIC:
            raise NetlistError(f"{top}: cell of type {kind} outside the generic cells")
        style = cell["parameters"].get("STYLE")
        if style is not None and re.fullmatch(r"[01]+", style):
            style = int(style, 2).to_bytes(len(style) // 8, "big").decode()
        counts[(kind, style if kind == "grapl_fa" else None)] += 1
    return counts


def expected_cells(generic):
    counts = Counter()
    for key, number in generic.items():
        if key not in CELLS_OF:
            raise NetlistError(f"no mapping of {key[0]} with STYLE {key[1]}")
        for cell, each in CELLS_OF[key].items():
            counts[cell] += each * number
    return counts


# the checks

def synth_faults(instances, expected):
    """What is wrong with a synthesised top against the expected grapl cell counts."""
    faults = []
    found = Counter(cell for cell, _ in instances.values() if cell.startswith("gr_"))
    for cell in sorted(set(found) | set(expected)):
        if found[cell] != expected[cell]:
            faults.append(f"{cell}: {found[cell]} in the netlist, {expected[cell]} from the RTL")
    for name, (cell, _) in sorted(instances.items()):
        if not cell.startswith("gr_") and not TIE.match(cell):
            faults.append(f"{name}: {cell} is neither a grapl cell nor the kit's tie cell")
    return faults


def final_faults(synth, final, components):
    """What a flow changed: grapl instances lost, added, resized or rewired; other cells added."""
    faults = []
    for name, (cell, pins) in sorted(synth.items()):
        if not cell.startswith("gr_"):
            continue
        if name not in final:
            faults.append(f"{name}: {cell} is gone from the final netlist")
            continue
        final_cell, final_pins = final[name]
        if final_cell != cell:
            faults.append(f"{name}: {cell} became {final_cell}")
        elif final_pins != pins:
            changed = sorted(pin for pin in set(pins) | set(final_pins) if pins.get(pin) != final_pins.get(pin))
            faults.append(f"{name}: pins {', '.join(changed)} are on other nets")
    for name, (cell, _) in sorted(final.items()):
        if cell.startswith("gr_") and name not in synth:
            faults.append(f"{name}: {cell} is not in the synthesised netlist")
        elif not cell.startswith("gr_") and not TIE.match(cell):
            faults.append(f"{name}: {cell} was added")
    for name, cell in sorted(components.items()):
        if name not in final and not PHYSICAL.match(cell):
            faults.append(f"{name}: {cell} is placed but is neither a tap, fill nor decap cell")
    missing = sorted(name for name in final if name not in components)
    if missing:
        faults.append(f"{len(missing)} instances of the final netlist are not placed, first {missing[0]}")
    return faults


def main(argv=None):
    parser = argparse.ArgumentParser(description="instance checks of a block's netlists")
    parser.add_argument("step", choices=("synth", "final"))
    parser.add_argument("top")
    parser.add_argument("--dir", type=Path, help="the block's build folder (default build/TOP)")
    parser.add_argument("-D", dest="defines", action="append", default=[], metavar="NAME",
                        help="a define of the RTL, one per drawn cell behind one")
    args = parser.parse_args(argv)
    folder = args.dir or ROOT / "build" / args.top
    try:
        synth = top_instances(folder / "synth.v", args.top)
        if args.step == "synth":
            expected = expected_cells(rtl_generic_cells(args.top, [f"-D{name}" for name in args.defines]))
            faults = synth_faults(synth, expected)
            summary = ", ".join(f"{count} {cell}" for cell, count in sorted(expected.items()))
        else:
            final = top_instances(folder / "6_final.v", args.top)
            faults = final_faults(synth, final, read_def_components(folder / "6_final.def"))
            summary = f"{sum(1 for cell, _ in synth.values() if cell.startswith('gr_'))} grapl instances unchanged"
    except NetlistError as error:
        print(f"{args.top} {args.step}: {error}", file=sys.stderr)
        return 1
    for fault in faults:
        print(f"{args.top} {args.step}: {fault}", file=sys.stderr)
    if faults:
        return 1
    print(f"{args.top} {args.step}: {summary}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
