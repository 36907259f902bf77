# The characteriser: settle verdicts, side-state choice, failed runs and the results file.

import copy
import json
import re
import sys
from pathlib import Path

import pytest
from fake_tools import fake_ngspice

from grapl.char import deck, results
from grapl.char.__main__ import main
from grapl.char.job import characterise
from grapl.char.results import Edge, level_verdict, slowest
from grapl.char.runner import SENTINEL, CharError, Corner, load_corners, read_results, scan_log
from grapl.function import load

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "sim" / "size"))

import char_hand  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "char"
FUNCTIONS = CASES / "functions.toml"
VDD = 0.5
TT = Corner("tt_025C_0v50", "tt", VDD, 25)


def inverter_plan():
    return deck.make_plan("grt_inv", TT, load("grt_inv", FUNCTIONS))


def xor_plan():
    return deck.make_plan("gr_xor2_1", TT, load("gr_xor2_1"))


def label_of(plan, state):
    return deck.label({pin: state[pin] for pin in plan.function.inputs})


def printed(plan, delay=lambda point, output, edge: 1e-7, gate=1, grid=True):
    """Every figure a clean run of plan prints: levels on the rails, 1 fF pins, 1 pA leakage."""
    function, vdd = plan.function, plan.vdd
    values = {}
    for visit in plan.visits:
        for output in function.outputs:
            level = function.value(output, visit.state) * vdd
            for kind in ("end", "max", "min"):
                values[f"settle.{visit.index}.{output}.{kind}"] = level
    for step in plan.steps:
        values[f"charge.{step.index}"] = (1 if step.rising else -1) * 1e-15 * vdd
    values["gate"] = gate
    for state in function.states():
        key = f"op.{label_of(plan, state)}"
        values[f"{key}.vpwr"] = 1e-12
        values[f"{key}.vpb"] = 0.0
        for output in function.outputs:
            values[f"{key}.{output}"] = function.value(output, state) * vdd
    if not grid:
        return values
    values["speed"] = 1e-7
    for step in plan.steps:
        for output in step.edges:
            values[f"speed.{step.index}.{output}"] = 1e-7
    for index, factor in enumerate(deck.SLEW_STEPS):
        values[f"slew.{index}"] = 1e-7 * factor
    for point in plan.points:
        for direction, level in (("up", 1), ("down", 0)):
            after = {**point.side, point.pin: level}
            values[f"{point.key}.{direction}.window"] = 1e-6
            values[f"{point.key}.{direction}.vpwr"] = 2e-15
            values[f"{point.key}.{direction}.vpb"] = 0.0
            for output in function.outputs:
                values[f"{point.key}.{direction}.{output}"] = function.value(output, after) * vdd
            for output, edge in point.edges[direction].items():
                values[f"{point.key}.{output}.{edge}.delay"] = delay(point, output, edge)
                values[f"{point.key}.{output}.{edge}.transition"] = 5e-8
    return values


# settle verdict

@pytest.mark.parametrize("end, expected, right", [
    (0.4501, 1, True), (0.4499, 1, False),
    (0.0499, 0, True), (0.0501, 0, False),
])
def test_level_band_at_each_rail(end, expected, right):
    assert level_verdict(end, end, end, expected, VDD) == (True, right)


@pytest.mark.parametrize("high, low, settled", [
    (0.4949, 0.4900, True),     # 4.9 mV above and 0 below the end value
    (0.4951, 0.4900, False),    # 5.1 mV above
    (0.4900, 0.4851, True),
    (0.4900, 0.4849, False),
])
def test_settle_band_over_last_quarter(high, low, settled):
    assert level_verdict(0.49, high, low, 1, VDD)[0] is settled


def test_output_that_never_settles_misses():
    plan = inverter_plan()
    values = printed(plan, gate=0, grid=False)
    # a slow droop: over the last quarter of the last visit Y was up to 20 mV above its end value
    last = plan.visits[-1].index
    values[f"settle.{last}.Y.max"] = values[f"settle.{last}.Y.end"] + 0.02
    result = results.assemble(plan, values, "grt_inv.spice", 1.0)
    state = next(row for row in result["levels"] if row["state"] == plan.visits[-1].state)
    assert state["settled"] is False and state["ok"] is False
    assert result["settled"] is False and result["arcs"] == []


def test_missed_cell_has_no_arcs_and_keeps_capacitance_and_leakage(tmp_path):
    plan = inverter_plan()
    values = printed(plan, gate=0, grid=False)
    # visit 1 holds A high, and Y stays at 0.4 V where it should be low
    values["settle.1.Y.end"] = values["settle.1.Y.max"] = values["settle.1.Y.min"] = 0.4
    result = results.assemble(plan, values, "grt_inv.spice", 1.0)
    path = results.write(result, tmp_path)
    written = json.loads(path.read_text())
    assert path == tmp_path / "char" / "tt_025C_0v50" / "grt_inv.json"
    assert written["settled"] is False
    assert written["arcs"] == [] and written["index"] is None
    assert written["transients"] == 1
    assert written["capacitance"]["A"]["rise"] == pytest.approx(1e-15, rel=1e-9, abs=0)
    assert [row["power"] for row in written["leakage"]] == pytest.approx([VDD * 1e-12] * 2, rel=1e-9, abs=0)
    assert [row["ok"] for row in written["levels"]] == [True, False]
    assert written["levels"][1]["outputs"]["Y"] == 0.4


def test_gate_and_levels_must_agree():
    plan = inverter_plan()
    with pytest.raises(CharError, match="grt_inv at tt_025C_0v50: the deck's gate"):
        results.assemble(plan, printed(plan, gate=0, grid=False), "grt_inv.spice", 1.0)
    missed = printed(plan, gate=1)
    missed["settle.1.Y.end"] = 0.4
    with pytest.raises(CharError, match="gate"):
        results.assemble(plan, missed, "grt_inv.spice", 1.0)


# slowest side state

def test_slowest_in_both_orders():
    fast, slow = Edge(1e-7, 3e-8, 1e-15), Edge(2e-7, 9e-8, 2e-15)
    assert slowest([fast, slow]) is slow
    assert slowest([slow, fast]) is slow


@pytest.mark.parametrize("slow_side", ["B0", "B1"])
def test_arc_holds_slowest_side_and_its_transition(slow_side):
    plan = xor_plan()

    def delay(point, output, edge):
        return 3e-7 if point.pin == "A" and deck.label(point.side) == slow_side else 1e-7

    values = printed(plan, delay=delay)
    for point in plan.points:
        if point.pin == "A" and deck.label(point.side) == slow_side:
            for direction in ("up", "down"):
                for output, edge in point.edges[direction].items():
                    values[f"{point.key}.{output}.{edge}.transition"] = 7e-8
    result = results.assemble(plan, values, "gr_xor2_1.spice", 1.0)
    arc = next(arc for arc in result["arcs"] if arc["pin"] == "A")
    assert arc["sense"] == "non_unate" and arc["when"] is None
    for table in ("cell_rise", "cell_fall"):
        assert all(value == 3e-7 for row in arc[table] for value in row)
    for table in ("rise_transition", "fall_transition"):
        assert all(value == 7e-8 for row in arc[table] for value in row)
    other = next(arc for arc in result["arcs"] if arc["pin"] == "B")
    assert other["cell_rise"][0][0] == 1e-7


def test_energy_is_mean_over_sides_less_leakage_and_load():
    plan = xor_plan()
    values = printed(plan)
    # One side state draws 4 fC more on every half, so the mean is 2 fC above the other's.
    for point in plan.points:
        if point.pin == "A" and point.side == {"B": 1}:
            for direction in ("up", "down"):
                values[f"{point.key}.{direction}.vpwr"] += 4e-15
    result = results.assemble(plan, values, "gr_xor2_1.spice", 1.0)
    arc = next(arc for arc in result["arcs"] if arc["pin"] == "A")
    # hand figure: vdd * (charge - leakage current * window), less C vdd^2 on a rise
    base = VDD * (2e-15 + 2e-15 - 1e-12 * 1e-6)
    for column, load in enumerate(deck.LOADS):
        assert arc["fall_energy"][0][column] == pytest.approx(base, rel=1e-9, abs=0)
        assert arc["rise_energy"][0][column] == pytest.approx(base - load * VDD ** 2, rel=1e-9, abs=0)


# results read strictly

def test_missing_and_unexpected_results_fail():
    plan = inverter_plan()
    values = printed(plan)
    with pytest.raises(CharError, match="grt_inv at tt_025C_0v50: no result speed"):
        results.assemble(plan, {key: value for key, value in values.items() if key != "speed"}, "n", 1.0)
    with pytest.raises(CharError, match="unexpected results"):
        results.assemble(plan, values | {"stray.key": 1.0}, "n", 1.0)
    with pytest.raises(CharError, match="unexpected results"):
        results.assemble(plan, printed(plan, gate=0) | {"settle.1.Y.end": 0.4}, "n", 1.0)


@pytest.mark.parametrize("end, passes", [(0.0049, True), (0.0051, False)])
def test_grid_half_must_end_settled(end, passes):
    plan = inverter_plan()
    values = printed(plan)
    values[f"{plan.points[0].key}.up.Y"] = end
    if passes:
        results.assemble(plan, values, "n", 1.0)
    else:
        with pytest.raises(CharError, match="ends at"):
            results.assemble(plan, values, "n", 1.0)


@pytest.mark.parametrize("first, second", [(0.49, 0.47), (0.47, 0.49)])
def test_level_reports_the_worst_visit(first, second):
    plan = inverter_plan()
    values = printed(plan)
    # visits 0 and 2 both hold A low
    for index, level in ((0, first), (2, second)):
        for kind in ("end", "max", "min"):
            values[f"settle.{index}.Y.{kind}"] = level
    result = results.assemble(plan, values, "n", 1.0)
    assert result["levels"][0]["outputs"]["Y"] == 0.47


def test_index_must_follow_the_speed():
    plan = inverter_plan()
    with pytest.raises(CharError, match="slew 4 is"):
        results.assemble(plan, printed(plan) | {"slew.4": 3e-7}, "n", 1.0)
    with pytest.raises(CharError, match="not the slowest settle transition"):
        results.assemble(plan, printed(plan) | {"speed.1.Y": 0.5e-7, "speed.2.Y": 0.5e-7}, "n", 1.0)
    with pytest.raises(CharError, match="rounded up"):
        results.assemble(plan, printed(plan) | {"speed": 0.8e-7, "speed.1.Y": 0.8e-7, "speed.2.Y": 0.8e-7},
                         "n", 1.0)


@pytest.mark.parametrize("first, second", [(1e-7, 0.6e-7), (0.6e-7, 1e-7)])
def test_speed_is_the_slowest_of_unequal_transitions(first, second):
    plan = inverter_plan()
    values = printed(plan) | {"speed.1.Y": first, "speed.2.Y": second}
    assert results.assemble(plan, values, "n", 1.0)["speed"] == 1e-7
    fastest = values | {"speed": 0.6e-7} | {f"slew.{index}": 0.6e-7 * factor
                                            for index, factor in enumerate(deck.SLEW_STEPS)}
    with pytest.raises(CharError, match="not the slowest settle transition"):
        results.assemble(plan, fastest, "n", 1.0)


def test_bad_charge_fails():
    plan = inverter_plan()
    values = printed(plan)
    values["charge.1"] = -values["charge.1"]
    with pytest.raises(CharError, match="took no charge"):
        results.assemble(plan, values, "n", 1.0)


@pytest.mark.parametrize("line", [
    "RESULT speed",
    "RESULT speed 1e-7 s",
    "RESULT speed fast",
    "RESULT speed nan",
    "RESULTS speed 1e-7",
])
def test_garbled_result_lines_fail(line):
    with pytest.raises(CharError, match="gr_xor2_1 at ss_n40C_0v50"):
        read_results(f"RESULT gate 1\n{line}\n", "gr_xor2_1", "ss_n40C_0v50")


def test_result_printed_twice_fails():
    with pytest.raises(CharError, match="twice"):
        read_results("RESULT gate 1\nRESULT gate 1\n", "gr_xor2_1", "tt_025C_0v50")
    assert read_results("Note: chatter\nRESULT gate 1\n", "c", "k") == {"gate": 1.0}


# log scan

CLEAN = f"Circuit: * grapl\nRESULT gate 1\n{SENTINEL}\nNote: Simulation executed from .control section\n"


def test_clean_log_passes():
    scan_log(CLEAN, 0, "gr_xor2_1", "tt_025C_0v50")


@pytest.mark.parametrize("log, code, message", [
    (CLEAN, 1, "exited with 1"),
    (CLEAN, -11, "exited with -11"),
    ("Error: measure  r7  trig(TRIG) : out of interval\n r7 failed!\n" + CLEAN, 0, "out of interval"),
    (" meas tran r7 trig v(a) val=0.25 rise=1 failed!\n" + CLEAN, 0, "failed"),
    ("doAnalyses: TRAN:  Timestep too small; time = 1e-7\n" + CLEAN, 0, "Timestep too small"),
    ("Warning: could not find a valid modelname\n" + CLEAN, 0, "could not find"),
    ("Circuit: * grapl\nRESULT gate 1\n", 0, "sentinel is missing"),
    (f"{SENTINEL}\nRESULT gate 1\n", 0, "not the last"),
    (f"{SENTINEL}\n{SENTINEL}\n", 0, "not the last"),
])
def test_bad_logs_fail_naming_cell_and_corner(log, code, message):
    with pytest.raises(CharError, match=message) as caught:
        scan_log(log, code, "gr_maj3_1", "ss_n40C_0v50")
    assert str(caught.value).startswith("gr_maj3_1 at ss_n40C_0v50: ")


STEPPED = ("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
           "Note: Starting true gmin stepping\nWarning: True gmin stepping failed\n"
           "Note: Starting source stepping\nWarning: source stepping failed\n")


def test_stepping_that_the_transient_recovers_passes():
    scan_log(STEPPED + "Note: Transient op started\nNote: Transient op finished successfully\n" + CLEAN,
             0, "gr_xor2_1", "ss_n40C_0v50")


@pytest.mark.parametrize("after", [
    "",
    "Note: Transient op started\ndoAnalyses: iteration limit reached\n",
    "RESULT level.0.X 0.2\n",
])
def test_stepping_that_nothing_recovers_fails(after):
    with pytest.raises(CharError, match="stepping failed"):
        scan_log(STEPPED + after + CLEAN, 0, "gr_xor2_1", "ss_n40C_0v50")


# whole runs with a stand-in ngspice

def stale_result(out):
    path = out / "char" / TT.name / "grt_inv.json"
    path.parent.mkdir(parents=True)
    path.write_text("{}\n")
    return path


@pytest.mark.parametrize("body, message", [
    ('echo "RESULT gate 1"; kill -SEGV $$', "exited with"),
    (f'echo "Error: measure  r3  find(AT) : out of interval"; echo "{SENTINEL}"', "out of interval"),
    (f'echo " meas tran r3 find v(y) at=1e-6 failed!"; echo "{SENTINEL}"', "failed"),
    ('echo "RESULT gate 1"', "sentinel is missing"),
])
def test_failed_run_leaves_no_results(tmp_path, monkeypatch, body, message):
    fake_ngspice(tmp_path, monkeypatch, body)
    stale = stale_result(tmp_path)
    with pytest.raises(CharError, match=f"grt_inv at tt_025C_0v50: .*{message}"):
        characterise("grt_inv", TT, tmp_path, function=load("grt_inv", FUNCTIONS),
                     netlist=CASES / "grt_inv.spice", log=lambda text: None)
    assert not stale.exists()


def test_missing_netlist_names_cell_and_corner(tmp_path):
    stale = stale_result(tmp_path)
    with pytest.raises(CharError, match=r"grt_inv at tt_025C_0v50: .*extracted.grt_inv.spice: no extracted netlist"):
        characterise("grt_inv", TT, tmp_path, function=load("grt_inv", FUNCTIONS), log=lambda text: None)
    assert not stale.exists()


# plan and deck

def test_euler_sequence_takes_every_arc_once():
    for count in (1, 2, 3):
        sequence = deck.euler_sequence(count)
        moves = list(zip(sequence, sequence[1:]))
        assert sequence[0] == sequence[-1] == 0
        assert len(moves) == len(set(moves)) == count * 2 ** count
        assert all(bin(before ^ after).count("1") == 1 for before, after in moves)


def test_plan_sizes():
    assert len(xor_plan().points) == 2 * 2 * 25
    majority = deck.make_plan("gr_maj3_1", TT, load("gr_maj3_1"))
    assert len(majority.points) == 3 * 2 * 25
    assert majority.sides["A"] == [{"B": 0, "C": 1}, {"B": 1, "C": 0}]


def test_unknown_corner_fails():
    with pytest.raises(CharError, match="grt_inv at nokit_corner"):
        deck.make_plan("grt_inv", Corner("nokit_corner", "tt", VDD, 25), load("grt_inv", FUNCTIONS))


def test_ports_must_match_function(tmp_path):
    function = load("grt_inv", FUNCTIONS)
    assert deck.nodes_for(["A", "VGND", "VNB", "VPB", "VPWR", "Y"], function, "grt_inv", "tt") == \
        ["a", "vgnd", "vnb", "vpb", "vpwr", "y"]
    with pytest.raises(CharError, match="port Z"):
        deck.nodes_for(["A", "VGND", "VNB", "VPB", "VPWR", "Y", "Z"], function, "grt_inv", "tt")
    with pytest.raises(CharError, match="no port VNB"):
        deck.nodes_for(["A", "VGND", "VPB", "VPWR", "Y"], function, "grt_inv", "tt")
    other = tmp_path / "other.spice"
    other.write_text(".subckt grt_other A Y\n.ends\n")
    with pytest.raises(CharError, match="no .subckt grt_inv"):
        deck.subckt_ports(other, "grt_inv", "tt")


def test_locked_corners_and_a_garbled_file(tmp_path):
    corners = load_corners()
    assert list(corners) == ["tt_025C_0v50", "ss_n40C_0v50"]
    assert corners["ss_n40C_0v50"].process == "ss"
    garbled = tmp_path / "corners.toml"
    garbled.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\n')
    with pytest.raises(CharError, match="needs process, vdd and temp"):
        load_corners(garbled)
    garbled.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = "0.5"\ntemp = 25\n')
    with pytest.raises(CharError, match="must be numbers"):
        load_corners(garbled)
    garbled.write_text("[[corner]\n")
    with pytest.raises(CharError):
        load_corners(garbled)
    with pytest.raises(CharError, match="no corners file"):
        load_corners(tmp_path / "none.toml")
    garbled.write_text('corner = "tt"\n')
    with pytest.raises(CharError, match="no \\[\\[corner\\]\\] entry"):
        load_corners(garbled)


@pytest.mark.parametrize("name", ["", 'name = ""', "name = 25"])
def test_corner_without_a_name_fails(tmp_path, name):
    path = tmp_path / "corners.toml"
    named = '[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 0.5\ntemp = 25\n'
    path.write_text(f'{named}\n[[corner]]\n{name}\nprocess = "ss"\nvdd = 0.5\ntemp = -40\n')
    with pytest.raises(CharError, match=rf"{re.escape(str(path))}: \[\[corner\]\] entry 2 has no name"):
        load_corners(path)


# real ngspice runs on the test inverter

def test_inverter_at_tt(tmp_path):
    result = characterise("grt_inv", TT, tmp_path, function=load("grt_inv", FUNCTIONS),
                          netlist=CASES / "grt_inv.spice", log=lambda text: None)
    assert result["settled"] is True
    assert result["transients"] == 26
    assert (tmp_path / "char" / TT.name / "grt_inv.json").is_file()
    [arc] = result["arcs"]
    assert arc["sense"] == "negative_unate"
    for table in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        rows = arc[table]
        assert len(rows) == 5 and all(len(row) == 5 for row in rows)
        assert all(row[0] < row[-1] for row in rows), f"{table} must grow with load"
    slews = result["index"]["slew"]
    assert slews[2] >= result["speed"]
    assert slews == pytest.approx([slews[2] * step for step in (0.25, 0.5, 1, 2, 4)], rel=1e-5, abs=0)

    # pin capacitance against the gate charge of XP and XN alone, plus the wiring on A
    netlist = char_hand.read_netlist(CASES / "grt_inv.spice", "grt_inv")
    hand = char_hand.measure(netlist, load("grt_inv", FUNCTIONS), TT, tmp_path / "hand", "Y", "A", {"A": 0})
    rows = char_hand.capacitance_rows(result, hand, "A")
    assert [row["agrees"] for row in rows] == [True, True], rows
    assert rows[0]["devices"] == "XP XN" and rows[0]["wiring"] == 2e-16
    for factor in (2, 0.5):
        changed = copy.deepcopy(result)
        changed["capacitance"]["A"] = {edge: value * factor for edge, value in result["capacitance"]["A"].items()}
        assert [row["agrees"] for row in char_hand.capacitance_rows(changed, hand, "A")] == [False, False]


def test_weak_inverter_misses_and_skips_the_grid(tmp_path):
    result = characterise("grt_inv_weak", TT, tmp_path, function=load("grt_inv_weak", FUNCTIONS),
                          netlist=CASES / "grt_inv_weak.spice", log=lambda text: None)
    assert result["settled"] is False
    assert result["arcs"] == [] and result["transients"] == 1
    high = next(row for row in result["levels"] if row["expected"]["Y"] == 1)
    assert high["ok"] is False and high["outputs"]["Y"] < 0.9 * VDD


def test_command_fails_when_a_run_fails(tmp_path, capsys):
    assert main(["--out", str(tmp_path), "--jobs", "2", "grt_none"]) == 1
    captured = capsys.readouterr()
    assert "grt_none at tt_025C_0v50" in captured.err and "grt_none at ss_n40C_0v50" in captured.err
    assert "0 of 2 cell-corner runs finished" in captured.out
    with pytest.raises(SystemExit):
        main(["--out", str(tmp_path), "--corners", "nokit_corner", "grt_none"])
