"""The primitives' drive bench, run at tt on stand-in cells built from bare kit devices."""

import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "prim" / "drive.sp"
CONFIG = ROOT / "signoff" / "primitives.toml"
MODELS = (Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A")
          / "libs.tech" / "combined" / "sky130.lib.spice")

# cell: flavour, w per finger, fingers
CELLS = {
    "grp_nfet_01v8_nf1": ("nfet_01v8", 0.42, 1),
    "grp_nfet_01v8_nf4": ("nfet_01v8", 0.65, 4),
    "grp_nfet_01v8_lvt_nf1": ("nfet_01v8_lvt", 0.42, 1),
    "grp_nfet_01v8_lvt_nf4": ("nfet_01v8_lvt", 0.65, 4),
    "grp_pfet_01v8_nf1": ("pfet_01v8", 0.42, 1),
    "grp_pfet_01v8_nf4": ("pfet_01v8", 1.0, 4),
}


def stand_in(cell, scale=1.0, drain="D", gate="G"):
    flavour, w, nf = CELLS[cell]
    lines = [f".subckt {cell} D G S B"]
    lines += [f"x{k} {drain} {gate} S B sky130_fd_pr__{flavour} w={w} l=0.15 m={scale}" for k in range(nf)]
    lines.append(".ends")
    return "\n".join(lines)


def simulate(folder, cells_text, deck_text=None):
    """Runs the deck at tt 25 C with the given cell netlists; returns (exit code, figures)."""
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    assert MODELS.is_file(), f"no kit models at {MODELS}"
    lines = (deck_text if deck_text is not None else DECK.read_text()).splitlines()
    text = "\n".join([lines[0], f'.lib "{MODELS}" tt', ".temp 25", cells_text] + lines[1:]) + "\n"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    (folder / "run.sp").write_text(text)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    run = subprocess.run([ngspice, "-b", "run.sp"], cwd=folder, env=env, capture_output=True, text=True)
    figures = {}
    for line in run.stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return run.returncode, figures


def drive_rows():
    config = tomllib.loads(CONFIG.read_text())
    return {row["figure"].split(".", 1)[1]: row for row in config["spec"] if row["figure"].startswith("drive.")}


def short_name(cell):
    return cell.removeprefix("grp_")


@pytest.fixture(scope="module")
def bare(tmp_path_factory):
    return simulate(tmp_path_factory.mktemp("bare"), "\n".join(stand_in(cell) for cell in CELLS))


# bare stand-ins
def test_bare_devices_read_one(bare):
    code, figures = bare
    assert code == 0
    for cell in CELLS:
        name = short_name(cell)
        assert figures[f"on_ratio_{name}"] == pytest.approx(1, abs=1e-4)
        assert figures[f"off_ratio_{name}"] == pytest.approx(1, abs=1e-4)
        assert figures[f"ion_{name}"] > 0
        assert figures[f"ioff_{name}"] > 0
        assert figures[f"ion_{name}"] * 1e3 > 10 * figures[f"ioff_{name}"]


def test_every_row_is_printed_and_every_ratio_has_a_row(bare):
    _, figures = bare
    rows = drive_rows()
    assert len(rows) == 2 * len(CELLS)
    assert set(rows) <= set(figures)
    assert {name for name in figures if "_ratio_" in name} == set(rows)
    for name, row in rows.items():
        assert row["cell"] == "grp_" + name.split("_ratio_", 1)[1]


# second simulation: a DC sweep of one bare device of each polarity
def test_currents_agree_with_a_dc_sweep(bare, tmp_path):
    _, figures = bare
    sweep = """* second simulation of on and off current
vdd vdd 0 0.5
vg g 0 0
eg gp 0 vdd g 1
vnd nd 0 0.5
vns ns 0 0
xn nd g ns 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
vpd pd 0 0
vps vdd ps 0
xp pd gp ps vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.control
dc vg -0.1 0.6 0.05
meas dc n_on find i(vnd) at=0.5
meas dc n_off find i(vns) at=0
meas dc p_on find i(vpd) at=0.5
meas dc p_off find i(vps) at=0
echo "n_on = $&n_on"
echo "n_off = $&n_off"
echo "p_on = $&p_on"
echo "p_off = $&p_off"
.endc
.end
"""
    code, second = simulate(tmp_path, "", sweep)
    assert code == 0
    assert -second["n_on"] * 1e9 == pytest.approx(figures["ion_nfet_01v8_nf1"], rel=5e-3)
    assert second["n_off"] * 1e12 == pytest.approx(figures["ioff_nfet_01v8_nf1"], rel=5e-3)
    assert second["p_on"] * 1e9 == pytest.approx(figures["ion_pfet_01v8_nf1"], rel=5e-3)
    assert second["p_off"] * 1e12 == pytest.approx(figures["ioff_pfet_01v8_nf1"], rel=5e-3)


# stand-ins just past and just inside the bounds, and two broken devices
def test_ratios_follow_the_cell_in_sense_and_size(tmp_path):
    rows = drive_rows()
    high = max(row["max"] for row in rows.values()) + 0.005
    low = min(row["min"] for row in rows.values()) - 0.005
    scales = {
        "grp_nfet_01v8_nf1": high,
        "grp_nfet_01v8_lvt_nf4": 1.005,
        "grp_pfet_01v8_nf1": low,
        "grp_pfet_01v8_nf4": 0.995,
    }
    cells = [stand_in(cell, scale) for cell, scale in scales.items()]
    cells.append(stand_in("grp_nfet_01v8_nf4", drain="open"))
    cells.append(stand_in("grp_nfet_01v8_lvt_nf1", gate="S"))
    code, figures = simulate(tmp_path, "\n".join(cells))
    assert code == 0

    def within(name):
        return rows[name]["min"] <= figures[name] <= rows[name]["max"]

    for cell, scale in scales.items():
        for kind in ("on", "off"):
            name = f"{kind}_ratio_{short_name(cell)}"
            assert figures[name] == pytest.approx(scale, abs=1e-4)
            assert within(name) == (abs(scale - 1) < 0.01)
    assert figures["on_ratio_nfet_01v8_nf4"] == pytest.approx(0, abs=1e-3)
    assert not within("on_ratio_nfet_01v8_nf4")
    assert figures["on_ratio_nfet_01v8_lvt_nf1"] < 0.1
    assert not within("on_ratio_nfet_01v8_lvt_nf1")


# missing and garbled cells
def test_missing_cell_prints_nothing(tmp_path):
    code, figures = simulate(tmp_path, "\n".join(stand_in(cell) for cell in CELLS if cell != "grp_pfet_01v8_nf4"))
    assert code != 0
    assert not figures


def test_wrong_port_count_prints_nothing(tmp_path):
    cells = [stand_in(cell) for cell in CELLS if cell != "grp_nfet_01v8_nf1"]
    cells.append(".subckt grp_nfet_01v8_nf1 D G S\nx0 D G S S sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n.ends")
    code, figures = simulate(tmp_path, "\n".join(cells))
    assert code != 0
    assert not figures


def test_unknown_model_prints_nothing(tmp_path):
    cells = [stand_in(cell) for cell in CELLS if cell != "grp_nfet_01v8_nf1"]
    cells.append(".subckt grp_nfet_01v8_nf1 D G S B\nx0 D G S B nokit_nfet w=0.42 l=0.15\n.ends")
    code, figures = simulate(tmp_path, "\n".join(cells))
    assert code != 0
    assert not figures
