# Liberty writer and reader: round trip of the synthetic results, units, OpenSTA and Yosys, garbled files.

import importlib.util
import json
import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from grapl import liberty
from grapl.function import load
from grapl.liberty import LibertyError, read, write_library
from views_build import CASES, CORNERS, PRINTED, out_folder


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = out_folder(tmp_path_factory.mktemp("views"))
    return out, {corner: write_library(corner, out) for corner in CORNERS}


def results(out, corner, cell):
    return json.loads((out / "char" / corner / f"{cell}.json").read_text())


def near(found, wanted):
    return math.isclose(found, wanted, rel_tol=PRINTED, abs_tol=1e-30)


def when_of(state):
    return "&".join(pin if bit else f"!{pin}" for pin, bit in state.items())


def mismatches(expected, library):
    """Every figure of one results file that the read-back library does not hold within print precision."""
    wrong = []
    cell = library["cells"][expected["cell"]]
    pins = cell["pins"]
    for pin, edges in expected["capacitance"].items():
        for edge in ("rise", "fall"):
            if not near(pins[pin][f"{edge}_capacitance"], edges[edge]):
                wrong.append(f"{pin} {edge}_capacitance")
        if not near(pins[pin]["capacitance"], (edges["rise"] + edges["fall"]) / 2):
            wrong.append(f"{pin} capacitance")
    states = {entry["when"]: entry["power"] for entry in cell["leakage_states"]}
    for entry in expected["leakage"]:
        if not near(states.get(when_of(entry["state"]), math.nan), entry["power"]):
            wrong.append(f"leakage {when_of(entry['state'])}")
    timing = {(arc["related_pin"], arc["when"]): arc for pin in pins.values() for arc in pin.get("timing", [])}
    power = {(entry["related_pin"], entry["when"]): entry for pin in pins.values() for entry in pin.get("internal_power", [])}
    if len(timing) != len(expected["arcs"]) or len(power) != len(expected["arcs"]):
        wrong.append("arc count")
    for arc in expected["arcs"]:
        key = (arc["pin"], arc["when"])
        if key not in timing or key not in power:
            wrong.append(f"arc {key}")
            continue
        if timing[key]["sense"] != arc["sense"]:
            wrong.append(f"{key} sense")
        tables = [(kind, timing[key][kind]) for kind in liberty.TIMING_TABLES]
        tables += [(kind, power[key][kind]) for kind in ("rise_energy", "fall_energy")]
        for kind, table in tables:
            axes = zip(table["slew"] + table["load"], expected["index"]["slew"] + expected["index"]["load"])
            if not all(near(found, wanted) for found, wanted in axes):
                wrong.append(f"{key} {kind} index")
            for found_row, wanted_row in zip(table["values"], arc[kind]):
                if not all(near(found, wanted) for found, wanted in zip(found_row, wanted_row)):
                    wrong.append(f"{key} {kind}")
                    break
    return wrong


def test_round_trip_keeps_every_figure(built):
    out, paths = built
    for corner, path in paths.items():
        library = read(path)
        assert library["name"] == f"grapl__{corner}"
        for cell in ("gr_xor2_1", "gr_maj3_1"):
            assert mismatches(results(out, corner, cell), library) == []


def test_header_units_conditions_and_supplies(built):
    _, paths = built
    conditions = liberty.corners()
    for corner, path in paths.items():
        library = read(path)
        assert library["units"] == {"time": 1e-9, "voltage": 1.0, "leakage": 1e-12, "capacitance": 1e-12, "energy": 1e-12}
        assert library["nom_voltage"] == conditions[corner]["vdd"]
        assert library["nom_temperature"] == conditions[corner]["temp"]
        assert library["voltage_map"] == {"VPWR": 0.5, "VGND": 0, "VPB": 0.5, "VNB": 0}
        assert library["thresholds"]["slew_lower_threshold_pct_rise"] == 20
        assert library["thresholds"]["slew_upper_threshold_pct_fall"] == 80
        assert library["thresholds"]["output_threshold_pct_fall"] == 50
        for name, cell in library["cells"].items():
            assert cell["footprint"] == name
            assert cell["pg_pins"] == {"VPWR": "primary_power", "VGND": "primary_ground", "VPB": "nwell", "VNB": "pwell"}
            for pin in cell["pins"].values():
                assert (pin["related_power_pin"], pin["related_ground_pin"]) == ("VPWR", "VGND")


def test_figures_against_hand_values(built):
    # leakage states of gr_xor2_1 at tt are 21, 24.7, 28.4 and 32.1 pW; area is 5.06 um x 2.72 um
    _, paths = built
    text = paths["tt_025C_0v50"].read_text()
    cell = text[text.index('cell ("gr_xor2_1")'):]
    assert "cell_leakage_power : 26.55;" in cell
    assert "area : 13.7632;" in cell
    assert read(paths["tt_025C_0v50"])["cells"]["gr_xor2_1"]["area"] == pytest.approx(5.06 * 2.72, rel=1e-9)
    # pin A: 1.93 fF rising and 1.71 fF falling, in pF
    assert "capacitance : 0.00182;\n            rise_capacitance : 0.00193;\n            fall_capacitance : 0.00171;" in cell
    # first rise energy of A: 0.61 fJ + 0.9e-6 * 0.1 ns + 0.05 * 0.5 fF * 0.25 V2 = 0.70625 fJ, in pJ
    power = cell[cell.index("rise_power"):]
    assert power[power.index("values"):].startswith('values ("0.00070625, ')
    # first rise delay of A: 0.42 ns + 0.21 * 0.1 ns + 0.69 * 95 kohm * 0.5 fF = 0.473775 ns
    rise = cell[cell.index("cell_rise"):]
    assert rise[rise.index("values"):].startswith('values ("0.473775, ')


def test_non_settled_cell_has_no_timing(built):
    _, paths = built
    for path in paths.values():
        cell = read(path)["cells"]["gr_maj3_1"]
        assert cell["pins"]["X"]["function"] == "(A&B)|(A&C)|(B&C)"
        assert cell["pins"]["X"]["timing"] == [] and cell["pins"]["X"]["internal_power"] == []
        assert sorted(cell["pins"]) == ["A", "B", "C", "X"]
        assert all(cell["pins"][pin]["capacitance"] > 0 for pin in "ABC")
        assert len(cell["leakage_states"]) == 8 and cell["area"] == pytest.approx(5.52 * 2.72)
        timed = read(path)["cells"]["gr_xor2_1"]["pins"]["X"]
        assert len(timed["timing"]) == 3 and len(timed["internal_power"]) == 3


@pytest.mark.parametrize("old, new, figure", [
    ('time_unit : "1ns"', 'time_unit : "1s"', "cell_rise"),
    ('capacitive_load_unit (1, "pf")', 'capacitive_load_unit (1e-12, "pf")', "capacitance"),
    ('leakage_power_unit : "1pW"', 'leakage_power_unit : "1W"', "leakage"),
    ('voltage_unit : "1V"', 'voltage_unit : "1mV"', "rise_energy"),
])
def test_unit_slip_is_caught(built, tmp_path, old, new, figure):
    out, paths = built
    slipped = tmp_path / "slipped.lib"
    slipped.write_text(paths["tt_025C_0v50"].read_text().replace(old, new))
    wrong = mismatches(results(out, "tt_025C_0v50", "gr_xor2_1"), read(slipped))
    assert any(figure in item for item in wrong)


def test_reader_converts_other_units():
    library = read(CASES / "units_ps_ff.lib")
    assert library["units"]["time"] == 1e-12 and library["units"]["capacitance"] == 1e-15
    cell = library["cells"]["gr_xor2_1"]
    assert cell["area"] == 13.7632
    assert cell["leakage"] == pytest.approx(2.5e-9, rel=1e-9, abs=0)
    assert cell["pins"]["A"]["rise_capacitance"] == pytest.approx(1.9e-15, rel=1e-9, abs=0)
    arc = cell["pins"]["X"]["timing"][0]
    # index from the template, values from the table
    assert arc["cell_rise"]["slew"] == pytest.approx([100e-12, 1000e-12], rel=1e-9, abs=0)
    assert arc["cell_rise"]["load"] == pytest.approx([1e-15, 10e-15], rel=1e-9, abs=0)
    assert arc["cell_rise"]["values"][0] == pytest.approx([400e-12, 900e-12], rel=1e-9, abs=0)
    assert arc["cell_rise"]["values"][1] == pytest.approx([700e-12, 1500e-12], rel=1e-9, abs=0)
    # energy unit is 1 mV x 1 fF = 1e-18 J
    assert cell["pins"]["X"]["internal_power"][0]["rise_energy"]["values"][0][0] == pytest.approx(700e-18, rel=1e-9, abs=0)


def test_opensta_and_yosys_read_both_libraries(built):
    _, paths = built
    for path in paths.values():
        script = path.parent / "read.tcl"
        script.write_text(f'read_liberty {path}\nputs "CELLS [llength [get_lib_cells */*]]"\nexit\n')
        done = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True, text=True, timeout=120)
        said = done.stdout + done.stderr
        assert done.returncode == 0 and "CELLS 2" in said
        assert not re.search(r"(?im)^\[?(warning|error)", said), said
        done = subprocess.run(["yosys", "-q", "-p", f"read_liberty -lib {path}"], capture_output=True, text=True, timeout=120)
        assert done.returncode == 0, done.stderr


def test_opensta_delay_at_a_grid_point(built, tmp_path):
    # OpenSTA at slew index 2 and load index 2 must give the table's own entry: the greater of the
    # two A arcs, since the one under when !B is the faster. A unit slip would move it 1000 times.
    out, paths = built
    expected = results(out, "tt_025C_0v50", "gr_xor2_1")
    slew, capacitance = expected["index"]["slew"][2], expected["index"]["load"][2]
    (tmp_path / "top.v").write_text(
        "module top (a, b, x);\n  input a, b;\n  output x;\n  gr_xor2_1 cell (.A(a), .B(b), .X(x));\nendmodule\n")
    script = tmp_path / "delay.tcl"
    script.write_text("\n".join([
        f"read_liberty {paths['tt_025C_0v50']}", f"read_verilog {tmp_path / 'top.v'}", "link_design top",
        f"set_input_transition {slew / 1e-9} [get_ports {{a b}}]", f"set_load {capacitance / 1e-12} [get_ports x]",
        "report_checks -from [get_ports a] -rise_to [get_ports x] -unconstrained -digits 6",
        "report_checks -from [get_ports a] -fall_to [get_ports x] -unconstrained -digits 6", "exit", ""]))
    done = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True, text=True, timeout=120)
    found = [float(value) for value in re.findall(r"^\s*(\S+)\s+\S+\s+[v^] cell/X \(gr_xor2_1\)", done.stdout, re.M)]
    assert len(found) == 2, done.stdout + done.stderr
    arcs = [arc for arc in expected["arcs"] if arc["pin"] == "A"]
    for value, kind in zip(found, ("cell_rise", "cell_fall")):
        assert value * 1e-9 == pytest.approx(max(arc[kind][2][2] for arc in arcs), rel=1e-5, abs=0)
    assert found[0] != pytest.approx(found[1], rel=0.05)


# Garbled files. Each error must name the file and the line in at: the edited line, the last line,
# the line that opens the enclosing cell, pin or timing group, or a line number.

@pytest.mark.parametrize("old, new, message, at", [
    ("\n}\n", "\n", "library .* is never closed", 2),
    ('        pin ("A") {', '        pin ("A") {\n        }', "'}' after the end of the library", "last"),
    ('"0.473775, 0.5721, 0.76875, 1.2276, 2.4075"', '"0.473775, 0.5721, 0.76875, 1.2276"', "rows of 4 and 5", "edit"),
    ('"0.473775, 0.5721, 0.76875, 1.2276, 2.4075"', '"0.473775, 0.5721, 0.76875, 1.2276, 2.4075, 3.1"', "rows of 6 and 5", "edit"),
    ('"0.473775, 0.5721, 0.76875, 1.2276, 2.4075", \\\n', "", "rows of 5 and 5 and 5 and 5 values", "edit"),
    ('"0.473775, 0.5721,', '"0.473775, 0.57x21,', "'0.57x21' is not a number", "edit"),
    ("area : 13.7632;", "area : big;", "'big' is not a number", "edit"),
    ("area : 13.7632;", "", r'cell \(gr_xor2_1\) has no area', "cell"),
    ('            rise_capacitance : 0.00193;\n', "", r"pin \(A\) has no rise_capacitance", "pin"),
    ('            function : "A^B";\n', "", r"pin \(X\) has no function", "pin"),
    ('                related_pin : "A";\n', "", r"timing \(\) has no related_pin", "timing"),
    ('    time_unit : "1ns";\n', "", "library .* has no time_unit", 2),
    ('    nom_voltage : 0.5;\n', "", "library .* has no nom_voltage", 2),
])
def test_garbled_file_fails(built, tmp_path, old, new, message, at):
    _, paths = built
    source = paths["tt_025C_0v50"]
    text = source.read_text()
    position = text.find(old, text.index('cell ("gr_xor2_1")'))
    if position < 0:
        position = text.index(old)
    bad = tmp_path / "bad.lib"
    bad.write_text(text[:position] + new + text[position + len(old):])
    line = text[:position].count("\n") + 1
    if at in ("cell", "pin", "timing"):
        opener = {"cell": 'cell ("gr_xor2_1")', "pin": "pin (", "timing": "timing ()"}[at]
        line = text[:text.rindex(opener, 0, position)].count("\n") + 1
    elif at == "last":
        line = bad.read_text().count("\n")
    elif at != "edit":
        line = at
    with pytest.raises(LibertyError, match=message) as caught:
        read(bad)
    assert str(caught.value).startswith(f"{bad}:{line}:"), str(caught.value)


def test_empty_and_missing_file_fail(tmp_path):
    empty = tmp_path / "empty.lib"
    empty.write_text("")
    with pytest.raises(LibertyError, match=f"{empty}:1: expected library"):
        read(empty)
    with pytest.raises(LibertyError, match="cannot read"):
        read(tmp_path / "none.lib")


# writer inputs

def edit(out, corner, cell, change):
    path = out / "char" / corner / f"{cell}.json"
    data = json.loads(path.read_text())
    change(data)
    path.write_text(json.dumps(data))
    return path


def set_key(key, value):
    def change(data):
        data[key] = value
    return change


def set_arc(key, value, number=0):
    def change(data):
        data["arcs"][number][key] = value
    return change


def drop_key(key):
    def change(data):
        del data[key]
    return change


@pytest.mark.parametrize("change, message", [
    (drop_key("leakage"), "no leakage"),
    (set_key("corner", "ss_n40C_0v50"), "not gr_xor2_1 at tt_025C_0v50"),
    (set_key("vdd", 0.55), "vdd 0.55, the corner has 0.5"),
    (set_key("process", "nokit"), "process 'nokit'"),
    (set_key("index", {"slew": [1e-10, 2e-10, 3e-10, 4e-10], "load": [1e-15, 2e-15, 3e-15, 4e-15, 5e-15]}), "index.slew does not hold 5"),
    (set_key("index", {"slew": [1e-10, 2e-10, 2e-10, 4e-10, 5e-10], "load": [1e-15, 2e-15, 3e-15, 4e-15, 5e-15]}), "does not rise"),
    (set_key("index", None), "index is None, not an object"),
    (set_arc("cell_rise", [[1e-9] * 5] * 4), "cell_rise is not a list of 5 rows"),
    (set_arc("cell_rise", [[1e-9] * 5] * 6), "cell_rise is not a list of 5 rows"),
    (set_arc("cell_fall", [[1e-9] * 5] * 4 + [[1e-9] * 4]), "cell_fall row 4 does not hold 5"),
    (set_arc("fall_energy", [[1e-15] * 5] * 4 + [[1e-15] * 4 + ["1e-15"]]), "'1e-15', not a finite number"),
    (set_arc("rise_energy", [[1e-15] * 5] * 4 + [[1e-15] * 4 + [float("nan")]]), "nan, not a finite number"),
    (set_arc("rise_transition", [[1e-9] * 5] * 4 + [[1e-9] * 4 + [0.0]]), "slew of zero or less"),
    (set_arc("sense", "positive_unate"), "the function gives non_unate"),
    (set_arc("when", "!A"), "'A' is not an input"),
    (set_arc("when", "B&!B"), "never moves X"),
    (set_key("capacitance", {"A": {"rise": 1e-15, "fall": 1e-15}}), "capacitance does not name exactly"),
    (set_key("capacitance", {"A": {"rise": 1e-15, "fall": 0}, "B": {"rise": 1e-15, "fall": 1e-15}}), "not above zero"),
    (lambda data: data["leakage"].pop(), "leakage does not hold every input state"),
    (lambda data: data["arcs"].pop(1), "no arc from B to X"),
    (lambda data: data["arcs"].append(data["arcs"][0]), "an arc is given twice"),
    (lambda data: data["levels"][0].update(ok=False), "settled is true, and a level is not ok"),
    (set_key("settled", False), "settled is false, and every level is ok"),
])
def test_bad_results_fail(tmp_path, change, message):
    out = out_folder(tmp_path)
    path = edit(out, "tt_025C_0v50", "gr_xor2_1", change)
    with pytest.raises(LibertyError, match=message) as caught:
        write_library("tt_025C_0v50", out)
    assert str(path) in str(caught.value)


def test_unsettled_cell_with_arcs_fails(tmp_path):
    out = out_folder(tmp_path)
    arcs = results(out, "tt_025C_0v50", "gr_xor2_1")["arcs"]
    edit(out, "tt_025C_0v50", "gr_maj3_1", set_key("arcs", arcs))
    with pytest.raises(LibertyError, match="settled is false, and it holds arcs"):
        write_library("tt_025C_0v50", out)


def test_missing_inputs_fail(tmp_path):
    out = out_folder(tmp_path / "corner")
    with pytest.raises(LibertyError, match="no corner nokit"):
        write_library("nokit", out)

    out = out_folder(tmp_path / "lef")
    (out / "lef" / "gr_maj3_1.lef").unlink()
    with pytest.raises(LibertyError, match="no LEF for gr_maj3_1"):
        write_library("tt_025C_0v50", out)
    (out / "lef" / "gr_maj3_1.lef").write_text("MACRO gr_maj3_1\n  CLASS CORE ;\nEND gr_maj3_1\n")
    with pytest.raises(LibertyError, match="MACRO gr_maj3_1 has no SIZE"):
        write_library("tt_025C_0v50", out)

    out = out_folder(tmp_path / "json")
    (out / "char" / "tt_025C_0v50" / "gr_maj3_1.json").write_text('{"cell": "gr_maj3_1",')
    with pytest.raises(LibertyError, match="gr_maj3_1.json"):
        write_library("tt_025C_0v50", out)

    out = out_folder(tmp_path / "function")
    shutil.copy(out / "char" / "tt_025C_0v50" / "gr_xor2_1.json", out / "char" / "tt_025C_0v50" / "nokit_cell.json")
    with pytest.raises(LibertyError, match="no function for nokit_cell"):
        write_library("tt_025C_0v50", out)

    out = out_folder(tmp_path / "results")
    for path in (out / "char" / "tt_025C_0v50").glob("*.json"):
        path.unlink()
    with pytest.raises(LibertyError, match="no characterisation results"):
        write_library("tt_025C_0v50", out)
    with pytest.raises(LibertyError, match="no characterisation results"):
        write_library("ss_n40C_0v50", tmp_path / "nothing")


def test_arc_sense_under_when():
    xor = load("gr_xor2_1")
    assert liberty.arc_sense(xor, "A", "X", None) == "non_unate"
    assert liberty.arc_sense(xor, "A", "X", liberty.functions.parse("!B", ["B"])) == "positive_unate"
    assert liberty.arc_sense(xor, "A", "X", liberty.functions.parse("B", ["B"])) == "negative_unate"
    majority = load("gr_maj3_1")
    assert liberty.arc_sense(majority, "A", "X", liberty.functions.parse("B&C", ["B", "C"])) is None


def test_command_line(tmp_path, capsys):
    out = out_folder(tmp_path)
    assert liberty.main(["--out", str(out), "tt_025C_0v50"]) == 0
    assert "2 cells, 1 with timing" in capsys.readouterr().out
    assert liberty.main(["--out", str(out), "nokit"]) == 1
    assert "no corner nokit" in capsys.readouterr().err


def test_cases_match_their_generator():
    spec = importlib.util.spec_from_file_location("make_results", CASES / "make_results.py")
    generator = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(generator)
    for corner, conditions in liberty.corners().items():
        for cell, settled in (("gr_xor2_1", True), ("gr_maj3_1", False)):
            written = json.loads((CASES / "char" / corner / f"{cell}.json").read_text())
            assert written == json.loads(json.dumps(generator.results(cell, corner, conditions, settled)))


# datasheet summary

def summary_library(delays, energies, leaks):
    def table(value):
        return {"slew": [1e-9] * 3, "load": [5e-15, 10e-15, 20e-15],
                "values": [[value * 2, value, value * 3] for _ in range(3)]}
    arcs = [{"related_pin": pin, "cell_rise": table(rise), "cell_fall": table(fall)}
            for pin, (rise, fall) in delays.items()]
    power = [{"related_pin": pin, "rise_energy": table(rise), "fall_energy": table(fall)}
             for pin, (rise, fall) in energies.items()]
    cell = {"pins": {"X": {"timing": arcs, "internal_power": power}},
            "leakage_states": [{"when": str(index), "power": value} for index, value in enumerate(leaks)]}
    return {"path": "made-up.lib", "cells": {"cell": cell}}


@pytest.mark.parametrize("order", [1, -1])
def test_summary_picks_the_extremes_in_either_order(order):
    delays = dict(list({"A": (3e-7, 2e-7), "B": (1e-7, 5e-7)}.items())[::order])
    energies = {"A": (2e-15, 1e-15), "B": (4e-15, 1e-15)}
    library = summary_library(delays, energies, [3e-12, 7e-12, 5e-12][::order])
    found = liberty.summary(library, slew_index=1, load=10e-15)["cell"]
    assert found["worst_delay"] == 5e-7 and found["worst_arc"] == "B cell_fall"
    assert found["energy"] == pytest.approx(2e-15, rel=1e-12, abs=0)
    assert found["leakage_max"] == 7e-12


def test_summary_needs_the_load_in_the_index():
    library = summary_library({"A": (1e-7, 1e-7)}, {}, [1e-12])
    with pytest.raises(liberty.LibertyError, match="no load of 1.5e-14"):
        liberty.summary(library, load=15e-15)
