# The characteriser's figures of gr_maj3_1 against hand figures from its own devices, one of each kind.

import copy
import sys
from pathlib import Path

import pytest

from grapl.char import deck, results
from grapl.char.job import characterise
from grapl.char.runner import CharError, Corner, load_corners
from grapl.function import load

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "sim" / "size"))

import char_hand  # noqa: E402
from sizing import MeasureError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "char"
CELL = "gr_maj3_1"
NETLIST = ROOT / "cells" / f"{CELL}.spice"
PIN, OUTPUT = "A", "X"

# A=0 B=1 C=1: X high and maj_n low, so XP2, XP3 and XN6 each hold the full supply and every
# node sits on a rail.
STATE = {"A": 0, "B": 1, "C": 1}

CORNERS = load_corners()
COLUMNS = tuple(deck.LOADS.index(load) for load in char_hand.DELAY_LOADS)
RUNS = {}


def run(corner_name, tmp_path_factory):
    """The reduced characterisation and the hand deck of one corner, made once per session."""
    if corner_name not in RUNS:
        corner = CORNERS[corner_name]
        function = load(CELL)
        out = tmp_path_factory.mktemp(f"hand_{corner_name}")
        result = characterise(CELL, corner, out, function=function, netlist=NETLIST,
                              log=lambda text: None, rows=(0,), columns=COLUMNS)
        point = char_hand.GridPoint(PIN, OUTPUT, 0, len(COLUMNS) - 1)
        netlist = char_hand.read_netlist(NETLIST, CELL)
        hand = char_hand.measure(netlist, function, corner, out / "hand", OUTPUT, PIN, STATE,
                                 result, point if corner_name == "tt_025C_0v50" else None)
        RUNS[corner_name] = (result, hand, function, point)
    return RUNS[corner_name]


def agree(rows):
    return [row["agrees"] for row in rows]


def scaled(result, key, factor):
    changed = copy.deepcopy(result)
    arc = char_hand.arc_of(changed, PIN, OUTPUT)
    arc[key] = [[value * factor for value in row] for row in arc[key]]
    return changed


def swapped(result, first, second):
    changed = copy.deepcopy(result)
    arc = char_hand.arc_of(changed, PIN, OUTPUT)
    arc[first], arc[second] = arc[second], arc[first]
    return changed


# single-stage delay: growth from 20 fF to 40 fF against C dV / I of the output inverter

@pytest.mark.parametrize("corner", list(CORNERS))
def test_delay_against_output_inverter(corner, tmp_path_factory):
    result, hand, _, _ = run(corner, tmp_path_factory)
    rows = char_hand.delay_rows(result, hand, PIN, OUTPUT)
    assert [row["device"] for row in rows] == ["XP6", "XN6"]
    assert agree(rows) == [True, True], rows


@pytest.mark.parametrize("corner", list(CORNERS))
def test_swapped_or_doubled_delay_fails(corner, tmp_path_factory):
    result, hand, _, _ = run(corner, tmp_path_factory)
    assert agree(char_hand.delay_rows(swapped(result, "cell_rise", "cell_fall"), hand, PIN, OUTPUT)) == [False, False]
    assert agree(char_hand.delay_rows(scaled(result, "cell_rise", 2), hand, PIN, OUTPUT))[0] is False
    assert agree(char_hand.delay_rows(scaled(result, "cell_fall", 0.5), hand, PIN, OUTPUT))[1] is False


# pin capacitance: gate charge of the devices on A, and the netlist's wiring on A

@pytest.mark.parametrize("corner", list(CORNERS))
def test_pin_capacitance_against_gates(corner, tmp_path_factory):
    result, hand, _, _ = run(corner, tmp_path_factory)
    rows = char_hand.capacitance_rows(result, hand, PIN)
    assert rows[0]["devices"] == "XN1 XN4 XP1 XP4"
    assert agree(rows) == [True, True], rows
    for factor in (2, 0.5):
        changed = copy.deepcopy(result)
        changed["capacitance"][PIN] = {edge: value * factor for edge, value in result["capacitance"][PIN].items()}
        assert agree(char_hand.capacitance_rows(changed, hand, PIN)) == [False, False]


# leakage: every device of the state alone at its bias, summed

@pytest.mark.parametrize("corner", list(CORNERS))
def test_leakage_against_device_sum(corner, tmp_path_factory):
    result, hand, _, _ = run(corner, tmp_path_factory)
    leakage, at_char_gmin, _ = char_hand.leakage_rows(result, hand, STATE)
    assert {"XP2", "XP3", "XN6"} <= set(leakage["devices"].split())
    assert leakage["agrees"], leakage
    assert at_char_gmin["agrees"], at_char_gmin
    for factor in (2, 0.5):
        changed = copy.deepcopy(result)
        for row in changed["leakage"]:
            row["power"] *= factor
        assert char_hand.leakage_rows(changed, hand, STATE)[0]["agrees"] is False


def test_ss_leakage_is_the_devices_not_gmins(tmp_path_factory):
    # The sum does not move when gmin falls a thousandfold, while at ngspice's default gmin the
    # same devices would read more than ten times the characterised figure.
    result, hand, _, _ = run("ss_n40C_0v50", tmp_path_factory)
    leakage, at_char_gmin, at_default = char_hand.leakage_rows(result, hand, STATE)
    assert leakage["agrees"] and at_char_gmin["agrees"]
    assert at_default["agrees"] is None and at_default["ratio"] < 0.1


# internal energy: the supply currents of one grid point written out and integrated again

def test_energy_against_second_integration(tmp_path_factory):
    result, hand, function, point = run("tt_025C_0v50", tmp_path_factory)
    assert agree(char_hand.energy_rows(result, hand, function, point)) == [True, True]
    assert agree(char_hand.energy_rows(swapped(result, "rise_energy", "fall_energy"), hand, function, point)) == \
        [False, False]
    assert agree(char_hand.energy_rows(scaled(result, "fall_energy", 2), hand, function, point))[1] is False


def test_energy_without_leakage_term_fails(tmp_path_factory):
    # what the characteriser would give had it not taken the held state's leakage out
    result, hand, function, point = run("tt_025C_0v50", tmp_path_factory)
    changed = copy.deepcopy(result)
    arc = char_hand.arc_of(changed, PIN, OUTPUT)
    vdd = result["vdd"]
    terms = [vdd * held * window for (_, half), (_, held, window) in hand.energy.items() if half == "up"]
    arc["rise_energy"][point.row][point.column] += sum(terms) / len(terms)
    assert agree(char_hand.energy_rows(changed, hand, function, point))[0] is False


# netlist reading and switch levels

def test_netlist_devices_and_wires():
    netlist = char_hand.read_netlist(CASES / "grt_inv.spice", "grt_inv")
    assert netlist.ports == ("A", "VGND", "VNB", "VPB", "VPWR", "Y")
    assert [(device.name, device.drain, device.gate, device.pfet) for device in netlist.devices] == \
        [("XP", "y", "a", True), ("XN", "y", "a", False)]
    assert netlist.wires == (("Cw0", "a", "vgnd", 2e-16), ("Cw1", "y", "vgnd", 3e-16))


def test_netlist_that_cannot_serve_fails(tmp_path):
    with pytest.raises(MeasureError, match="no netlist"):
        char_hand.read_netlist(tmp_path / "none.spice", "grt_inv")
    with pytest.raises(MeasureError, match="no .subckt grt_other"):
        char_hand.read_netlist(CASES / "grt_inv.spice", "grt_other")
    with pytest.raises(MeasureError, match="R0"):
        char_hand.read_netlist(CASES / "grt_inv_weak.spice", "grt_inv_weak")
    garbled = tmp_path / "garbled.spice"
    garbled.write_text((CASES / "grt_inv.spice").read_text().replace("2e-16", "2e-16x"))
    with pytest.raises(MeasureError, match="garbled capacitor"):
        char_hand.read_netlist(garbled, "grt_inv")


def test_switch_levels_of_the_leakage_state():
    levels = char_hand.switch_levels(char_hand.read_netlist(NETLIST, CELL), STATE)
    assert {node: levels[node] for node in ("maj_n", "x", "p1", "p2", "n1", "n2")} == \
        {"maj_n": 0, "x": 1, "p1": 0, "p2": 1, "n1": 0, "n2": 0}


def test_quiet_node_takes_its_neighbours_level():
    # gr_xor2_1 at A=0 B=0: n1 lies between X and VGND, both low, across two off nfets
    levels = char_hand.switch_levels(char_hand.read_netlist(ROOT / "cells" / "gr_xor2_1.spice", "gr_xor2_1"),
                                     {"A": 0, "B": 0})
    assert levels["n1"] == 0 and levels["nor"] == 1 and levels["x"] == 0


def test_stacked_state_has_no_device_sum():
    # A=B=C=0: n1 lies between maj_n (high) and VGND across two off nfets
    netlist = char_hand.read_netlist(NETLIST, CELL)
    with pytest.raises(MeasureError, match="n1 lies between the rails"):
        char_hand.leakage_lines(netlist, {"A": 0, "B": 0, "C": 0}, 0.5)


def test_node_tied_to_both_rails_fails(tmp_path):
    fight = tmp_path / "fight.spice"
    fight.write_text(".subckt grt_fight A B VGND VNB VPB VPWR Y\n"
                     "XN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.25\n"
                     "XP Y B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15\n.ends\n")
    netlist = char_hand.read_netlist(fight, "grt_fight")
    with pytest.raises(MeasureError, match="both rails"):
        char_hand.switch_levels(netlist, {"A": 1, "B": 0})
    assert char_hand.switch_levels(netlist, {"A": 1, "B": 1})["y"] == 0


def test_output_must_be_an_inverter():
    stage = char_hand.output_stage(char_hand.read_netlist(NETLIST, CELL), OUTPUT)
    assert (stage["rise"].name, stage["fall"].name) == ("XP6", "XN6")
    with pytest.raises(MeasureError, match="not driven by an inverter"):
        char_hand.output_stage(char_hand.read_netlist(ROOT / "cells" / "gr_xor2_1.spice", "gr_xor2_1"), OUTPUT)


# comparisons

@pytest.mark.parametrize("simulated, agrees", [(1.0499, True), (1.0501, False), (0.9501, True), (0.9499, False)])
def test_delay_band_edges(simulated, agrees):
    assert char_hand.ratio_row("delay", simulated, 1.0, char_hand.DELAY_BAND)["agrees"] is agrees


@pytest.mark.parametrize("simulated, hand", [(None, 1.0), (1.0, 0.0), (float("nan"), 1.0), (1.0, float("inf")),
                                             ("1.0", 1.0), (True, 1.0)])
def test_figures_that_cannot_be_compared_fail(simulated, hand):
    with pytest.raises(MeasureError, match="cannot compare"):
        char_hand.ratio_row("delay", simulated, hand, char_hand.DELAY_BAND)


def test_missing_figures_fail():
    result = {"cell": CELL, "corner": "tt_025C_0v50", "vdd": 0.5, "arcs": [], "leakage": [],
              "index": {"slew": [1e-8], "load": [2e-14, 4e-14]}}
    with pytest.raises(MeasureError, match="no single arc from A to X"):
        char_hand.arc_of(result, PIN, OUTPUT)
    with pytest.raises(MeasureError, match="load 1e-14 F is not in the index"):
        char_hand.column_of(result, 1e-14)
    with pytest.raises(MeasureError, match="no single leakage row"):
        char_hand.leakage_rows(result, char_hand.Hand(None), STATE)
    with pytest.raises(MeasureError, match="no result leak.low.XN6"):
        char_hand.take({}, "leak.low.XN6")


# reduced grid of the characteriser

TT = Corner("tt_025C_0v50", "tt", 0.5, 25)


def test_reduced_grid_plan():
    function = load(CELL)
    plan = deck.make_plan(CELL, TT, function, rows=(0,), columns=(3, 4))
    assert len(plan.points) == 3 * 2 * 2
    assert {(point.slew, point.load) for point in plan.points} == {(0, 3), (0, 4)}
    assert len(deck.make_plan(CELL, TT, function).points) == 3 * 2 * 25


@pytest.mark.parametrize("rows, columns", [((), None), ((5,), None), ((1, 0), None), ((0, 0), None),
                                           (("0",), None), ((0, "1"), None), ((True,), None),
                                           (None, (5,)), (None, (-1,))])
def test_bad_reduced_grid_fails(rows, columns):
    with pytest.raises(CharError, match=f"{CELL} at tt_025C_0v50: grid"):
        deck.make_plan(CELL, TT, load(CELL), rows=rows, columns=columns)


def test_reduced_grid_tables_follow_the_index():
    plan = deck.make_plan("grt_inv", TT, load("grt_inv", CASES / "functions.toml"), rows=(1,), columns=(0, 4))
    values = {}
    for visit in plan.visits:
        level = plan.function.value("Y", visit.state) * 0.5
        values |= {f"settle.{visit.index}.Y.{kind}": level for kind in ("end", "max", "min")}
    for step in plan.steps:
        values[f"charge.{step.index}"] = (1 if step.rising else -1) * 0.5e-15
    values["gate"] = 1
    for state in plan.function.states():
        key = f"op.A{state['A']}"
        values |= {f"{key}.vpwr": 1e-12, f"{key}.vpb": 0.0, f"{key}.Y": plan.function.value("Y", state) * 0.5}
    values["speed"] = values["speed.1.Y"] = values["speed.2.Y"] = 1e-7
    values |= {f"slew.{index}": 1e-7 * factor for index, factor in enumerate(deck.SLEW_STEPS)}
    for point in plan.points:
        delay = 1e-7 if point.load == 0 else 3e-7
        for direction, level in (("up", 1), ("down", 0)):
            values |= {f"{point.key}.{direction}.window": 1e-6, f"{point.key}.{direction}.vpwr": 2e-15,
                       f"{point.key}.{direction}.vpb": 0.0, f"{point.key}.{direction}.Y": (1 - level) * 0.5}
            for output, edge in point.edges[direction].items():
                values[f"{point.key}.{output}.{edge}.delay"] = delay
                values[f"{point.key}.{output}.{edge}.transition"] = 5e-8
    result = results.assemble(plan, values, "grt_inv.spice", 1.0)
    assert result["index"] == {"slew": [0.5e-7], "load": [deck.LOADS[0], deck.LOADS[4]]}
    [arc] = result["arcs"]
    assert arc["cell_rise"] == [[1e-7, 3e-7]]
    energy = 0.5 * (2e-15 - 1e-12 * 1e-6)
    assert arc["rise_energy"][0] == pytest.approx([energy - deck.LOADS[0] * 0.25, energy - deck.LOADS[4] * 0.25],
                                                rel=1e-9, abs=0)
    assert arc["fall_energy"][0] == pytest.approx([energy, energy], rel=1e-9, abs=0)
