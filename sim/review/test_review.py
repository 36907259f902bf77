# Tests for the review-case measurements, the lvtn.9 stand-in check and the test-cell generator.

import os
import subprocess
import sys
import tomllib
from pathlib import Path

import gdstk
import numpy as np
import pytest

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(HERE))

import lvtn_layout  # noqa: E402
from measure import (  # noqa: E402
    MeasureError, charge, crossing, energy, rail_error, settled_level, worst,
)

CASES = ROOT / "tests" / "cases" / "review"


# waveform files

def write(path, text):
    path.write_text(text)
    return path


# charge and energy

def test_charge_of_a_constant_current():
    time = np.linspace(0, 2e-6, 201)
    current = np.full_like(time, 1e-9)
    assert charge(time, current, 0.5e-6, 1.5e-6) == pytest.approx(1e-15, rel=1e-9, abs=0)


def test_energy_of_a_ramp_onto_a_capacitor():
    # 10 fF charged by a 20 ns ramp to 0.5 V: C V^2 / 2
    time = np.linspace(0, 40e-9, 4001)
    voltage = np.clip(time / 20e-9, 0, 1) * 0.5
    current = np.where(time <= 20e-9, 10e-15 * 0.5 / 20e-9, 0.0)
    assert energy(time, voltage, current, 0, 40e-9) == pytest.approx(1.25e-15, rel=1e-3, abs=0)


def test_window_outside_the_run():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(MeasureError):
        charge(time, np.ones_like(time), 0.5e-6, 1.1e-6)
    with pytest.raises(MeasureError):
        charge(time, np.ones_like(time), 0.6e-6, 0.5e-6)


# crossings

def test_crossing_interpolates():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([0.0, 0.2, 0.3, 0.3])
    assert crossing(time, values, 0.25, "rise") == pytest.approx(1.5)
    assert crossing(time, values, 0.3, "rise") == pytest.approx(2.0)


def test_crossing_just_past_the_peak():
    time = np.array([0.0, 1.0, 2.0])
    values = np.array([0.0, 0.2, 0.3])
    with pytest.raises(MeasureError):
        crossing(time, values, 0.3001, "rise")


def test_crossing_keeps_the_edge_sense():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([0.5, 0.0, 0.5, 0.0])
    assert crossing(time, values, 0.25, "fall") == pytest.approx(0.5)
    assert crossing(time, values, 0.25, "rise") == pytest.approx(1.5)
    assert crossing(time, values, 0.25, "fall", after=1.0) == pytest.approx(2.5)
    with pytest.raises(MeasureError):
        crossing(time, values, 0.25, "up")


# settled levels

def test_settled_level_settles():
    time = np.linspace(0, 2e-3, 2001)
    values = 0.5 * (1 - np.exp(-time / 10e-6))
    level, settle, settled = settled_level(time, values, 0, 2e-3, 0.005)
    assert level == pytest.approx(0.5, abs=1e-6)
    # the first sample inside the band, so within one 1 us step of the exact time
    assert settle == pytest.approx(10e-6 * np.log(100), abs=1e-6)
    assert settled


def test_settled_level_still_moving():
    # a drift of 6 mV over the last quarter is just past a 5 mV tolerance
    time = np.linspace(0, 2e-3, 2001)
    values = np.where(time > 1.5e-3, 0.3 + 0.006 * (time - 1.5e-3) / 0.5e-3, 0.3)
    assert not settled_level(time, values, 0, 2e-3, 0.005)[2]
    quiet = np.where(time > 1.5e-3, 0.3 + 0.004 * (time - 1.5e-3) / 0.5e-3, 0.3)
    assert settled_level(time, quiet, 0, 2e-3, 0.005)[2]


def test_rail_error():
    assert rail_error(0.46, 1, 0.5) == pytest.approx(0.04)
    assert rail_error(0.46, 0, 0.5) == pytest.approx(0.46)
    with pytest.raises(MeasureError):
        rail_error(0.4, 2, 0.5)
    with pytest.raises(MeasureError):
        rail_error(float("nan"), 1, 0.5)


def test_worst_in_both_orders():
    first, second = {"name": "a", "error": 0.1}, {"name": "b", "error": 0.3}
    assert worst([first, second], lambda row: row["error"])["name"] == "b"
    assert worst([second, first], lambda row: row["error"])["name"] == "b"
    assert worst([first, second], lambda row: -row["error"])["name"] == "a"
    assert worst([second, first], lambda row: -row["error"])["name"] == "a"
    with pytest.raises(MeasureError):
        worst([], lambda row: row)


# lvtn.9 stand-in

def lvtn9(gds, top):
    python = os.environ.get("PYTHON_EXE")
    assert python, "PYTHON_EXE must name a Python with the klayout module"
    return subprocess.run([python, str(HERE / "lvtn_hvtp.py"), str(gds), top],
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)


def pair_gds(path, lvtn, hvtp):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell("pair")
    cell.add(gdstk.rectangle(lvtn[:2], lvtn[2:], layer=125, datatype=44))
    if hvtp:
        cell.add(gdstk.rectangle(hvtp[:2], hvtp[2:], layer=78, datatype=44))
    library.write_gds(str(path))
    return path


LVTN9_CASES = tomllib.loads((CASES / "lvtn9_cases.toml").read_text())["case"]


@pytest.mark.parametrize("case", LVTN9_CASES, ids=[case["name"] for case in LVTN9_CASES])
def test_lvtn9_cases(tmp_path, case):
    result = lvtn9(pair_gds(tmp_path / "pair.gds", case["lvtn"], case["hvtp"]), "pair")
    assert result.returncode == (0 if case["clean"] else 1), result.stdout


def test_lvtn9_cannot_judge(tmp_path):
    assert lvtn9(tmp_path / "none.gds", "pair").returncode == 2
    assert lvtn9(write(tmp_path / "bad.gds", "not a layout"), "pair").returncode == 2
    good = pair_gds(tmp_path / "pair.gds", [0, 0, 1, 1], [2, 0, 3, 1])
    assert lvtn9(good, "other").returncode == 2
    assert lvtn9(pair_gds(tmp_path / "lone.gds", [0, 0, 1, 1], None), "pair").returncode == 2


# test cells

def layer_boxes(cell, layer, datatype):
    return [polygon.bounding_box() for polygon in cell.polygons if (polygon.layer, polygon.datatype) == (layer, datatype)]


def test_cells_follow_their_table(tmp_path):
    names = lvtn_layout.build(tmp_path)
    specs = tomllib.loads(lvtn_layout.CELLS.read_text())["cell"]
    assert names == [spec["name"] for spec in specs]
    for spec in specs:
        library = gdstk.read_gds(str(tmp_path / "gds" / f"{spec['name']}.gds"))
        assert [cell.name for cell in library.cells] == [spec["name"]]
        cell = library.cells[0]

        # lvtn from the table
        boxes = layer_boxes(cell, 125, 44)
        assert len(boxes) == 1
        (x0, y0), (x1, y1) = boxes[0]
        assert x0 == pytest.approx(spec["lvtn_side"])
        assert spec["width"] - x1 == pytest.approx(spec["lvtn_side"])
        assert y0 == pytest.approx(spec["lvtn_bottom"])
        assert y1 == pytest.approx(spec["diff_bottom"] + spec["diff_height"] + 0.18)

        # the row template's hvtp band, full width at the top edge
        assert [tuple(map(tuple, box)) for box in layer_boxes(cell, 78, 44)] == [
            (pytest.approx((0, 2.34)), pytest.approx((spec["width"], 2.72)))]

        # size and site in the LEF
        lef = (tmp_path / "lef" / f"{spec['name']}.lef").read_text()
        assert f"MACRO {spec['name']}\n" in lef
        assert f"SIZE {spec['width']:.3f} BY 2.720 ;" in lef
        assert "SITE unithd ;" in lef


# a width 0.02 um off the site grid, and lvtn from 0.20 leaving 0.17 below a gate at 0.37
@pytest.mark.parametrize("width, lvtn_bottom, message", [
    (1.40, 0.19, "whole number of sites"),
    (1.38, 0.20, "does not enclose"),
])
def test_refused_test_cell(tmp_path, monkeypatch, width, lvtn_bottom, message):
    table = write(tmp_path / "cells.toml", f'[[cell]]\nname = "rv_bad"\nwidth = {width}\ndiff_bottom = 0.37\n'
                  f'diff_height = 0.515\nlvtn_side = 0.38\nlvtn_bottom = {lvtn_bottom}\n')
    monkeypatch.setattr(lvtn_layout, "CELLS", table)
    with pytest.raises(SystemExit, match=message):
        lvtn_layout.build(tmp_path / "out")


# printed operating points

def test_printed_values():
    import spice
    from grapl.char.runner import CharError, read_results
    lines = spice.result_lines(["v(p_n)", "v(co_n)"]).splitlines()
    assert lines == ["let printed0 = v(p_n)", 'echo "RESULT v(p_n) $&printed0"',
                     "let printed1 = v(co_n)", 'echo "RESULT v(co_n) $&printed1"']
    values = read_results("Note: foo\nRESULT v(p_n) 3.420193e-01\nRESULT v(co_n) 2.539969e-01\n", "case5", "tt")
    assert spice.printed(values, ["v(p_n)", "v(co_n)"]) == {"v(p_n)": 0.3420193, "v(co_n)": 0.2539969}
    with pytest.raises(MeasureError):
        spice.printed(values, ["v(p_n)", "v(s_n)"])
    with pytest.raises(CharError):
        read_results("RESULT v(p_n) 3.4e-01x\n", "case5", "tt")
