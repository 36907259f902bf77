# The .mag writer: Magic reads what we write and gives back our GDS, and bad drawings are refused.

import json
import os
import re
import subprocess
from pathlib import Path

import pytest

from grapl.magic import MagError, resolve, write_mag
from grapl.prims import ports, primitives, via_primitive
from grapl.shapes import Drawing, Label, Rect
from grapl.taps import ntap, ptap

RCFILE = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/magic/sky130A.magicrc"
KLAYOUT_PYTHON = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")

# diff, tap, poly, licon, li1, mcon, met1, nwell
COMPARED = [(65, 20), (65, 44), (66, 20), (66, 44), (67, 20), (67, 44), (68, 20), (64, 20)]

XOR = """
import json, sys
import klayout.db as db
result = {}
for name, ours, theirs in json.loads(sys.argv[1]):
    regions = []
    for path in (ours, theirs):
        layout = db.Layout()
        layout.read(path)
        cell = layout.cell(name)
        if cell is None:
            raise SystemExit(f"no cell {name} in {path}")
        scale = db.ICplxTrans(layout.dbu / 0.001)
        regions.append({(l, d): db.Region(cell.begin_shapes_rec(layout.layer(l, d))).transformed(scale).merged()
                        for l, d in json.loads(sys.argv[2])})
    for key, mine in regions[0].items():
        extra = mine ^ regions[1][key]
        if not extra.is_empty():
            result[f"{name} {key[0]}/{key[1]}"] = extra.area()
print(json.dumps(result))
"""


# every node Magic extracts from a wire primitive, the substrate included
WIRES = {
    "grp_via_li1_met1": {"A": 1, "VSUBS": 1},
    "grp_ntap": {"VPB": 1, "VSUBS": 1},
    "grp_ptap": {"VNB": 1},
}

# wire primitives with layers cut away, none of which may pass as one net
CUT = {
    "grp_via_li1_met1_without_mcon": (via_primitive, ["mcon"]),
    "grp_ntap_without_licon": (ntap, ["licon"]),
    "grp_ntap_without_licon_tap": (ntap, ["licon", "tap"]),
    "grp_ptap_without_licon": (ptap, ["licon"]),
    "grp_ptap_without_licon_tap": (ptap, ["licon", "tap"]),
}


def run_magic(folder, script):
    (folder / "run.tcl").write_text(script + "quit -noprompt\n")
    done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(RCFILE), "run.tcl"],
                          cwd=folder, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout + done.stderr
    return done.stdout


def xor(pairs):
    done = subprocess.run([KLAYOUT_PYTHON, "-c", XOR, json.dumps(pairs), json.dumps(COMPARED)],
                          capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stderr
    return json.loads(done.stdout)


def nodes(ext):
    """Node name to count of nodes so named, from a Magic .ext file."""
    counts = {}
    for line in ext.read_text().splitlines():
        match = re.match(r'(node|substrate) "([^"]+)"', line)
        if match:
            counts[match.group(2)] = counts.get(match.group(2), 0) + 1
    return counts


def without(d, layer, name):
    cut = Drawing(name, [b for b in d.rects if b.layer != layer], list(d.labels))
    return cut


@pytest.fixture(scope="module")
def round_trip(tmp_path_factory):
    folder = tmp_path_factory.mktemp("mag")
    drawings = primitives()
    script = []
    for d in drawings:
        d.write_gds(folder / f"{d.name}.gds")
        write_mag(d, folder / f"{d.name}.mag", ports=ports(d.name))
        script.append(f"load {d.name}\ngds write magic_{d.name}.gds\n")

    # the comparison must see a 5 nm sliver of li1 that the .mag lacks
    sliver = via_primitive()
    sliver.name = "sliver"
    write_mag(sliver, folder / "sliver.mag")
    sliver.add(Rect("li1", 85, -165, 90, 165))
    sliver.write_gds(folder / "sliver.gds")
    script.append("load sliver\ngds write magic_sliver.gds\n")

    # wire primitives, and each with a layer cut away
    for name in WIRES:
        script.append(f"load {name}\nextract all\n")
    for name, (drawing, layers) in CUT.items():
        cut = drawing()
        for layer in layers:
            cut = without(cut, layer, name)
        write_mag(cut, folder / f"{name}.mag")
        script.append(f"load {name}\nextract all\n")

    log = run_magic(folder, "".join(script))
    names = [d.name for d in drawings] + ["sliver"]
    missing = [name for name in names if not (folder / f"magic_{name}.gds").is_file()]
    assert not missing, log
    pairs = [(name, str(folder / f"{name}.gds"), str(folder / f"magic_{name}.gds")) for name in names]
    return folder, xor(pairs)


@pytest.mark.parametrize("name", [d.name for d in primitives()])
def test_magic_gives_back_our_gds(name, round_trip):
    _, differences = round_trip
    assert {key: area for key, area in differences.items() if key.split()[0] == name} == {}


def test_comparison_sees_a_sliver(round_trip):
    _, differences = round_trip
    assert differences == {"sliver 67/20": 5 * 330}


@pytest.mark.parametrize("name", WIRES)
def test_wire_primitive_is_one_net(name, round_trip):
    # stands in for LVS, which signoff refuses on a schematic with no device
    folder, _ = round_trip
    assert nodes(folder / f"{name}.ext") == WIRES[name]


@pytest.mark.parametrize("name", CUT)
def test_cut_wire_is_not_one_net(name, round_trip):
    folder, _ = round_trip
    wire = name.split("_without")[0]
    assert nodes(folder / f"{name}.ext") != WIRES[wire]


def test_open_via_is_two_nets(round_trip):
    folder, _ = round_trip
    assert nodes(folder / "grp_via_li1_met1_without_mcon.ext").get("A") == 2


def test_missing_ext_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        nodes(tmp_path / "absent.ext")


# drawings that can't be written

def test_unknown_layer_fails():
    d = via_primitive()
    d.add(Rect("met2", 0, 0, 200, 200))
    with pytest.raises(MagError, match="no Magic type for layer met2"):
        resolve(d)


def test_empty_drawing_fails():
    with pytest.raises(MagError, match="nothing drawn"):
        resolve(Drawing("empty"))


def test_diffusion_without_implant_fails():
    d = primitives()[0]
    d.rects = [b for b in d.rects if b.layer != "nsdm"]
    with pytest.raises(MagError, match="nsdm and psdm"):
        resolve(d)


def test_diffusion_under_both_implants_fails():
    d = primitives()[0]
    d.add(Rect("psdm", -200, -200, 800, 600))
    with pytest.raises(MagError, match="nsdm and psdm"):
        resolve(d)


def test_licon_without_li_fails():
    d = without(primitives()[0], "li1", "bare")
    d.labels = []
    with pytest.raises(MagError, match="licon not covered by li1"):
        resolve(d)


def test_label_off_its_layer_fails():
    d = via_primitive()
    d.labels.append(Label("met1", "A", 5000, 5000))
    with pytest.raises(MagError, match="off met1"):
        resolve(d)


def test_port_without_label_fails(tmp_path):
    with pytest.raises(MagError, match="ports without a label: B"):
        write_mag(via_primitive(), tmp_path / "via.mag", ports=["A", "B"])


def test_ports_numbered_in_schematic_order(tmp_path):
    d = primitives()[0]
    write_mag(d, tmp_path / "device.mag", ports=["S", "G", "D", "B"])
    text = (tmp_path / "device.mag").read_text()
    found = re.findall(r"rlabel \w+ s -?\d+ -?\d+ -?\d+ -?\d+ 0 (\w+)\nport (\d+)", text)
    assert {name: number for name, number in found} == {"S": "1", "G": "2", "D": "3", "B": "4"}


def test_contacts_and_devices_resolve():
    resolved, _ = resolve(primitives()[0])
    assert {"nmos", "ndiffc", "polycont", "psubdiffcont", "locali", "pwell"} <= set(resolved)
    resolved, _ = resolve(primitives()[2])
    assert "nmoslvt" in resolved and "nmos" not in resolved
    resolved, _ = resolve(primitives()[4])
    assert {"pmos", "pdiffc", "nsubdiffcont", "nwell"} <= set(resolved)
