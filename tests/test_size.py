# Sizing-run measurements in sim/size.

import importlib.util
import math
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

SIZE = Path(__file__).resolve().parents[1] / "sim" / "size"
sys.path.insert(0, str(SIZE))

import sizing  # noqa: E402
from grapl.char.runner import SENTINEL  # noqa: E402
from sizing import MeasureError  # noqa: E402

# run.py is loaded under its own name, so that no other test's "run" module can shadow it
_spec = importlib.util.spec_from_file_location("size_run", SIZE / "run.py")
run = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(run)

VDD = 0.5


# levels

def test_level_band_edges():
    assert sizing.level_ok(0.45, 1, VDD)
    assert not sizing.level_ok(0.4499, 1, VDD)
    assert sizing.level_ok(0.05, 0, VDD)
    assert not sizing.level_ok(0.0501, 0, VDD)


def test_level_margin_sign():
    assert sizing.level_margin(0.46, 1, VDD) == pytest.approx(0.01)
    assert sizing.level_margin(0.44, 1, VDD) == pytest.approx(-0.01)
    assert sizing.level_margin(0.04, 0, VDD) == pytest.approx(0.01)
    assert sizing.level_margin(0.06, 0, VDD) == pytest.approx(-0.01)


# crossings

def ramp_wave():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 0.0, 0.5, 0.5, 0.0])
    return time, value


def test_crossing_interpolates_each_sense():
    time, value = ramp_wave()
    assert sizing.crossing(time, value, 0.25, 0, 4, rising=True) == pytest.approx(1.5)
    assert sizing.crossing(time, value, 0.25, 0, 4, rising=False) == pytest.approx(3.5)
    assert sizing.crossing(time, value, 0.1, 0, 4, rising=True) == pytest.approx(1.2)


def test_crossing_respects_window():
    time, value = ramp_wave()
    assert sizing.crossing(time, value, 0.25, 1.6, 4, rising=True) is None
    assert sizing.crossing(time, value, 0.25, 1.5, 4, rising=True) == pytest.approx(1.5)
    assert sizing.crossing(time, value, 0.6, 0, 4, rising=True) is None


def test_crossing_rejects_empty_window():
    time, value = ramp_wave()
    with pytest.raises(MeasureError):
        sizing.crossing(time, value, 0.25, 2, 2, rising=True)


def test_integral_and_sample():
    time = np.array([0.0, 1.0, 2.0])
    value = np.array([0.0, 2.0, 2.0])
    assert sizing.integral(time, value, 0, 2) == pytest.approx(3.0)
    assert sizing.integral(time, value, 0.5, 1.5) == pytest.approx(0.75 + 1.0)
    assert sizing.sample(time, value, 0.25) == pytest.approx(0.5)
    with pytest.raises(MeasureError):
        sizing.integral(time, value, 0, 2.1)
    with pytest.raises(MeasureError):
        sizing.sample(time, value, -0.1)
    with pytest.raises(MeasureError):
        sizing.integral(time, value, 1, 1)


# one edge

def edge_wave(rising):
    # input ramps 10..12, output moves from 20 to 30 linearly
    time = np.array([0.0, 10.0, 12.0, 20.0, 30.0, 100.0])
    start, end = (0.0, VDD) if rising else (VDD, 0.0)
    value = np.array([start, start, start, start, end, end])
    return {"time": time, "x": value, "ivpwr": np.zeros_like(time)}


@pytest.mark.parametrize("rising", [True, False])
def test_edge_delay_and_slew(rising):
    step = sizing.Step("A", True, 0, 1, 10.0, 2.0, 100.0)
    edge = sizing.measure_edge(edge_wave(rising), step, "x", rising, VDD)
    assert edge.delay == pytest.approx(25.0 - 11.0)
    assert edge.slew == pytest.approx(6.0)
    assert edge.settled_ok


def test_edge_in_wrong_sense_is_a_miss():
    step = sizing.Step("A", True, 0, 1, 10.0, 2.0, 100.0)
    edge = sizing.measure_edge(edge_wave(True), step, "x", False, VDD)
    assert edge.delay is None
    assert edge.slew is None
    assert not edge.settled_ok


def test_step_energy_less_leakage():
    time = np.array([0.0, 1.0, 2.0, 3.0, 10.0])
    current = np.array([1.0, 1.0, 5.0, 1.0, 1.0])
    step = sizing.Step("A", True, 0, 1, 1.0, 0.1, 10.0)
    energy = sizing.step_energy({"time": time, "ivpwr": current}, step, VDD, 1.0)
    assert energy == pytest.approx(VDD * 4.0)


# worst cases

def edges(delays):
    return [sizing.Edge("x", True, delay, None, VDD, True) for delay in delays]


@pytest.mark.parametrize("delays, expected", [([1.0, 3.0], 3.0), ([3.0, 1.0], 3.0)])
def test_worst_delay_either_order(delays, expected):
    assert sizing.worst_delay(edges(delays)).delay == expected


@pytest.mark.parametrize("delays", [[None, 3.0], [3.0, None]])
def test_missing_crossing_is_worst(delays):
    assert sizing.worst_delay(edges(delays)).delay is None


def test_worst_delay_needs_edges():
    with pytest.raises(MeasureError):
        sizing.worst_delay([])


@pytest.mark.parametrize("rise, fall", [(2.0, 1.0), (1.0, 2.0)])
def test_balance_either_order(rise, fall):
    assert sizing.balance(rise, fall) == pytest.approx(2.0)


def test_balance_bad_input():
    assert sizing.balance(None, 1.0) is None
    with pytest.raises(MeasureError):
        sizing.balance(0.0, 1.0)


# hand figures

def test_hand_delay():
    assert sizing.hand_delay(10e-15, 0.5, 10e-9) == pytest.approx(250e-9, rel=1e-9, abs=0)
    with pytest.raises(MeasureError):
        sizing.hand_delay(10e-15, 0.5, 0.0)


def test_swept_delay_matches_constant_current():
    voltage = np.linspace(0, VDD, 51)
    current = np.full_like(voltage, -10e-9)
    assert sizing.swept_delay(10e-15, voltage, current, VDD, VDD / 2) == pytest.approx(
        sizing.hand_delay(10e-15, VDD, 10e-9), rel=1e-9, abs=0)


def test_swept_delay_linear_current():
    # I = g V gives t = C / g * ln(2) from V to V / 2
    voltage = np.linspace(0, VDD, 501)
    current = 1e-8 * voltage
    expected = 10e-15 / 1e-8 * math.log(2)
    assert sizing.swept_delay(10e-15, voltage, current, VDD, VDD / 2) == pytest.approx(expected, rel=1e-3, abs=0)


def test_swept_delay_bad_input():
    voltage = np.linspace(0, VDD, 11)
    with pytest.raises(MeasureError):
        sizing.swept_delay(10e-15, voltage, np.zeros_like(voltage), VDD, VDD / 2)
    with pytest.raises(MeasureError):
        sizing.swept_delay(10e-15, voltage, np.ones_like(voltage), VDD, 0.6)


def test_agreement_band_edges():
    assert sizing.agrees(1.4, 1.0)
    assert not sizing.agrees(1.41, 1.0)
    assert sizing.agrees(0.7, 1.0)
    assert not sizing.agrees(0.69, 1.0)
    assert not sizing.agrees(2.0, 1.0)
    assert not sizing.agrees(0.5, 1.0)
    with pytest.raises(MeasureError):
        sizing.agrees(None, 1.0)


# files

def write_wave(path, header, rows):
    lines = [" ".join(header)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def level_lines(vector, x, ivpwr, ivpb):
    return (f"RESULT level.{vector}.X {x}\nRESULT level.{vector}.IVPWR {ivpwr}\n"
            f"RESULT level.{vector}.IVPB {ivpb}\n")


LEVELS = "noise\n" + level_lines(0, 1e-5, 2e-12, 1e-15) + level_lines(1, 0.4999, 3e-12, 2e-15)


def fake_ngspice(monkeypatch, returncode, stdout):
    monkeypatch.setattr(subprocess, "run",
                        lambda *args, **kwargs: subprocess.CompletedProcess(args, returncode, stdout, ""))


def test_read_levels(tmp_path, monkeypatch):
    fake_ngspice(monkeypatch, 0, LEVELS + f"{run.SENTINEL}\n")
    levels = sizing.read_levels(run.ngspice(tmp_path, tmp_path / "bench.spice"), range(2), ["X"])
    assert levels[1]["X"] == pytest.approx(0.4999)
    assert levels[0]["IVPB"] == pytest.approx(1e-15, rel=1e-9, abs=0)


@pytest.mark.parametrize("text", [
    level_lines(0, 1e-5, 2e-12, 1e-15),
    level_lines(0, 1e-5, 2e-12, 1e-15) + "RESULT level.1.X 0.4999\nRESULT level.1.IVPWR 3e-12\n",
    level_lines(0, 1e-5, 2e-12, 1e-15) + level_lines(1, "high", 3e-12, 2e-15),
    level_lines(0, 1e-5, 2e-12, 1e-15) + level_lines(1, 0.4999, 3e-12, ""),
    level_lines(0, 1e-5, 2e-12, 1e-15) + level_lines(1, "nan", 3e-12, 2e-15),
    LEVELS + level_lines(1, 0.4999, 3e-12, 2e-15),
])
def test_read_levels_rejects_missing_or_garbled(tmp_path, monkeypatch, text):
    fake_ngspice(monkeypatch, 0, text + f"{run.SENTINEL}\n")
    with pytest.raises(MeasureError):
        sizing.read_levels(run.ngspice(tmp_path, tmp_path / "bench.spice"), range(2), ["X"])


# bench generation

@pytest.mark.parametrize("inputs", [1, 2, 3])
def test_arc_sequence_covers_every_arc_once(inputs):
    sequence = run.arc_sequence(inputs)
    assert sequence[0] == 0 and sequence[-1] == 0
    steps = list(zip(sequence, sequence[1:]))
    for before, after in steps:
        assert bin(before ^ after).count("1") == 1
    assert len(steps) == len(set(steps)) == inputs * (1 << inputs)


def test_pwl_ramps_only_on_change():
    text = run.pwl([0, 1, 3, 2, 0], bit=0, hold=1e-6, ramp=2e-8, vdd=VDD)
    values = [float(field) for field in text.split()]
    points = list(zip(values[0::2], values[1::2]))
    assert points == [(0, 0), (1e-6, 0), (1.02e-6, VDD), (3e-6, VDD), (3.02e-6, 0)]


@pytest.mark.parametrize("returncode, stdout, message", [
    (0, "RESULT level.0.X 0\n", "sentinel is missing"),
    (1, "BENCH DONE\n", "exited with 1"),
    (0, "Error: no such vector v(y)\nBENCH DONE\n", "no such vector"),
    (0, "BENCH DONE\nRESULT level.0.X 0\n", "not the last"),
    (0, f"{SENTINEL}\n", "sentinel is missing"),
])
def test_ngspice_failure_is_an_error(tmp_path, monkeypatch, returncode, stdout, message):
    fake_ngspice(monkeypatch, returncode, stdout)
    with pytest.raises(MeasureError, match=message):
        run.ngspice(tmp_path, tmp_path / "bench.spice")


def test_ngspice_gives_the_printed_values(tmp_path, monkeypatch):
    fake_ngspice(monkeypatch, 0, "Note: chatter\nRESULT level.0.X 0.25\nBENCH DONE\n")
    assert run.ngspice(tmp_path, tmp_path / "bench.spice") == {"level.0.X": 0.25}
    assert (tmp_path / "ngspice.log").read_text().startswith("Note: chatter")


# whole analysis on a made-up XOR

def xor(vector):
    return (vector & 1) ^ (vector >> 1 & 1)


def xor_analysis(tmp_path, sequence, delays, moves, levels, leaks, probe=None):
    """Analysis of an ideal XOR whose output moves linearly, step i with delays[i] and a half
    transition of moves[i] (never, where the delay is None), and vector v settling at levels[v]
    with body leakage leaks[v]. The inner node nor holds probe[k] through the k-th hold."""
    cell = run.CELLS["gr_xor2_1"]
    corner = run.CORNERS["tt_025C_0v50"]
    hold, ramp = 4e-6, corner.ramp
    times, a, b, x, current, inner = [], [], [], [], [], []

    def add(when, vector, out, draw=0.0):
        times.append(when)
        a.append((vector & 1) * VDD)
        b.append((vector >> 1 & 1) * VDD)
        x.append(out)
        current.append(1e-12 + draw)
        inner.append(probe[min(int(when / hold + 1e-9), len(sequence)) - 1] if probe and when > 0 else 0.0)

    level = 0.0
    add(0.0, 0, level)
    for index in range(1, len(sequence)):
        before, after = sequence[index - 1], sequence[index]
        start = index * hold
        new = xor(after) * VDD
        add(start, before, level)
        add(start + ramp, after, level)
        delay, move = delays[index - 1], moves[index - 1]
        if delay is None or new == level:
            continue
        half = start + ramp / 2 + delay
        draw = 1e-9 if new > level else 0.0
        add(half - move - 1e-12, after, level)
        add(half - move, after, level, draw)
        add(half + move, after, new, draw)
        add(half + move + 1e-12, after, new)
        level = new
    add(len(sequence) * hold, 0, level)

    path = tmp_path / "wave.txt"
    rows = list(zip(times, a, b, x, current, inner))
    write_wave(path, ["time", "v(a)", "v(b)", "v(x)", "ivpwr", "v(xdut.nor)"], rows)
    values = {}
    for vector in range(4):
        values |= {f"level.{vector}.X": levels[vector], f"level.{vector}.IVPWR": 1e-12,
                   f"level.{vector}.IVPB": leaks[vector]}
    return run.analyse(cell, corner, sequence, hold, values, path)


def synthetic_xor(tmp_path, slow_step, slow_delay):
    """Every step 100 ns, except slow_step, which takes slow_delay or never moves when that is None."""
    sequence = run.arc_sequence(2)
    delays = [slow_delay if index == slow_step else 100e-9 for index in range(1, len(sequence))]
    levels = [xor(vector) * (VDD - 2e-3) + 1e-3 for vector in range(4)]
    leaks = [vector * 1e-15 for vector in range(4)]
    return xor_analysis(tmp_path, sequence, delays, [50e-9] * len(delays), levels, leaks)


@pytest.mark.parametrize("slow_step, output", [(1, "rise"), (2, "fall")])
def test_analyse_finds_the_slow_arc(tmp_path, slow_step, output):
    result = synthetic_xor(tmp_path, slow_step, 300e-9)
    assert result["worst_delay"] == pytest.approx(300e-9, rel=1e-6, abs=0)
    assert result[f"worst_{output}"] == pytest.approx(300e-9, rel=1e-6, abs=0)
    other = "fall" if output == "rise" else "rise"
    assert result[f"worst_{other}"] == pytest.approx(100e-9, rel=1e-6, abs=0)
    assert result["balance"] == pytest.approx(3.0, rel=1e-6)
    assert result["levels_ok"] and result["settled_ok"] and result["all_crossed"]
    assert result["highest_low"] == pytest.approx(1e-3)
    assert result["lowest_high"] == pytest.approx(VDD - 1e-3)
    assert result["leakage_max"] == pytest.approx(VDD * (1e-12 + 3e-15), rel=1e-9, abs=0)
    assert result["leakage_min"] == pytest.approx(VDD * 1e-12, rel=1e-9, abs=0)
    assert result["energy_rise"] == pytest.approx(VDD * 1e-9 * 100e-9, rel=1e-3, abs=0)


def test_analyse_reports_an_arc_that_never_switches(tmp_path):
    result = synthetic_xor(tmp_path, 3, None)
    assert not result["all_crossed"]
    assert result["worst_delay"] is None
    assert not result["settled_ok"]


# every extreme of the analysis, with each arc and vector its own figures, in two orders

DELAYS = [120e-9, 180e-9, 90e-9, 300e-9, 150e-9, 210e-9, 240e-9, 110e-9]
MOVES = [50e-9, 70e-9, 40e-9, 55e-9, 60e-9, 45e-9, 90e-9, 65e-9]
LOW_LEVELS = [1e-3, 4e-3]
HIGH_LEVELS = [VDD - 2e-3, VDD - 6e-3]
BODY_LEAKS = [3e-15, 1e-15, 4e-15, 2e-15]


def synthetic_orders(reverse):
    sequence = run.arc_sequence(2)
    delays, moves = list(DELAYS), list(MOVES)
    lows, highs, leaks = list(LOW_LEVELS), list(HIGH_LEVELS), list(BODY_LEAKS)
    if reverse:
        sequence, delays, moves = sequence[::-1], delays[::-1], moves[::-1]
        lows, highs, leaks = lows[::-1], highs[::-1], leaks[::-1]
    levels = {0: lows[0], 3: lows[1], 1: highs[0], 2: highs[1]}
    return sequence, delays, moves, levels, leaks


def synthetic_each_own(tmp_path, reverse):
    orders = synthetic_orders(reverse)
    return xor_analysis(tmp_path, *orders), orders


@pytest.mark.parametrize("reverse", [False, True], ids=["forward", "reversed"])
def test_analyse_reports_every_extreme(tmp_path, reverse):
    result, (sequence, delays, moves, levels, leaks) = synthetic_each_own(tmp_path, reverse)
    rising = [xor(vector) == 1 for vector in sequence[1:]]
    rise_delays = [delay for delay, up in zip(delays, rising) if up]
    fall_delays = [delay for delay, up in zip(delays, rising) if not up]
    assert len(result["arcs"]) == len(delays)

    # the extreme is never the first row, and differs from the other extreme
    assert max(delays) != delays[0] and max(moves) != moves[0]
    assert result["worst_delay"] == pytest.approx(max(delays), rel=1e-6)
    assert result["worst_rise"] == pytest.approx(max(rise_delays), rel=1e-6)
    assert result["worst_fall"] == pytest.approx(max(fall_delays), rel=1e-6)
    assert result["balance"] == pytest.approx(max(max(rise_delays), max(fall_delays))
                                              / min(max(rise_delays), max(fall_delays)), rel=1e-6)
    assert result["worst_slew"] == pytest.approx(0.6 * 2 * max(moves), rel=1e-6)

    lows = [levels[0], levels[3]]
    highs = [levels[1], levels[2]]
    assert result["highest_low"] == pytest.approx(max(lows))
    assert result["lowest_high"] == pytest.approx(min(highs))
    margins = [0.1 * VDD - low for low in lows] + [high - 0.9 * VDD for high in highs]
    assert result["level_margin"] == pytest.approx(min(margins))

    leakage = [VDD * (1e-12 + leak) for leak in leaks]
    assert result["leakage_min"] == pytest.approx(min(leakage), rel=1e-9, abs=0)
    assert result["leakage_max"] == pytest.approx(max(leakage), rel=1e-9, abs=0)
    assert min(leakage) not in (leakage[0], leakage[-1]) and max(leakage) not in (leakage[0], leakage[-1])

    rise_energy = [VDD * 1e-9 * 2 * move for move, up in zip(moves, rising) if up]
    assert result["energy_rise"] == pytest.approx(sum(rise_energy) / len(rise_energy), rel=1e-3, abs=0)


# run verdict

def verdict_result(cell, levels_ok=True):
    return {"cell": cell, "corner": "tt_025C_0v50", "levels_ok": levels_ok,
            "settled_ok": True, "all_crossed": True}


def hand_row(simulated=200e-9, energy=2.8e-15):
    return {"arc": "B fall A=1", "output": "rise", "simulated": simulated, "estimate": 160e-9,
            "swept": 170e-9, "slew": 240e-9, "slew_estimate": 230e-9,
            "energy": energy, "load_energy": 2.5e-15}


def hand_check(row, leakage=3.7e-12):
    return [{"corner": "tt_025C_0v50", "arcs": [row],
             "leakage": {"state": "00", "simulated": leakage, "estimate": 3.7e-12}}]


def test_verdict_passes_clean_run():
    assert run.find_failures([verdict_result("gr_xor2_1")], hand_check(hand_row())) == []


def test_verdict_fails_our_cell_only():
    assert run.find_failures([verdict_result("gr_maj3_1", levels_ok=False)], [])
    assert run.find_failures([verdict_result("kit_maj3_1", levels_ok=False)], []) == []


@pytest.mark.parametrize("row, leakage", [
    (hand_row(simulated=400e-9), 3.7e-12),
    (hand_row(simulated=80e-9), 3.7e-12),
    (hand_row(energy=1.2e-15), 3.7e-12),
    (hand_row(), 7.4e-12),
    (hand_row(), 1.85e-12),
])
def test_verdict_catches_a_factor_of_two(row, leakage):
    assert run.find_failures([verdict_result("gr_xor2_1")], hand_check(row, leakage))


# whole analysis on a made-up half adder, two outputs

HALF_ADDER = run.Cell("test_ha", "gr_ha_1", "cells/gr_ha_1.spice", "gr_ha_1", run.OUR_HOLD, ("nand", "sumb"))
DRAW = 1e-9
BASE = 1e-12


def half_adder(vector):
    a, b = vector & 1, vector >> 1 & 1
    return {"COUT": a & b, "SUM": a ^ b}


def pwl_column(points, times):
    moments, values = zip(*points)
    return np.interp(times, moments, values)


def half_adder_analysis(tmp_path, sequence, timing, levels, leaks):
    """Analysis of an ideal half adder. timing[(step, output)] is (delay, half transition) of each
    output that the step moves, or (None, None) where it never moves; a rising output draws DRAW
    from VPWR while it moves. levels[vector] is {output: settled level}."""
    hold, ramp = 4e-6, run.CORNERS["tt_025C_0v50"].ramp
    stop = len(sequence) * hold
    inputs = {"a": [(0.0, 0.0)], "b": [(0.0, 0.0)]}
    outputs = {"COUT": [(0.0, 0.0)], "SUM": [(0.0, 0.0)]}
    draws = []
    for index in range(1, len(sequence)):
        before, after = sequence[index - 1], sequence[index]
        start = index * hold
        for bit, pin in enumerate(("a", "b")):
            old, new = (before >> bit) & 1, (after >> bit) & 1
            if old != new:
                inputs[pin] += [(start, old * VDD), (start + ramp, new * VDD)]
        for output, new in half_adder(after).items():
            old = half_adder(before)[output]
            if old == new:
                continue
            delay, move = timing[(index, output)]
            if delay is None:
                continue
            half = start + ramp / 2 + delay
            outputs[output] += [(half - move, old * VDD), (half + move, new * VDD)]
            if new:
                draws.append((half - move, half + move))
    for points in (*inputs.values(), *outputs.values()):
        points.append((stop, points[-1][1]))

    edges = {moment for points in (*inputs.values(), *outputs.values()) for moment, _ in points}
    for first, last in draws:
        edges |= {first - 1e-12, first, last, last + 1e-12}
    times = np.array(sorted(edges))
    current = np.full_like(times, BASE)
    for first, last in draws:
        current += pwl_column([(0.0, 0.0), (first - 1e-12, 0.0), (first, DRAW), (last, DRAW),
                               (last + 1e-12, 0.0), (stop, 0.0)], times)
    columns = [times, pwl_column(inputs["a"], times), pwl_column(inputs["b"], times),
               pwl_column(outputs["COUT"], times), pwl_column(outputs["SUM"], times), current,
               np.zeros_like(times), np.zeros_like(times)]
    path = tmp_path / "wave.txt"
    write_wave(path, ["time", "v(a)", "v(b)", "v(cout)", "v(sum)", "ivpwr", "v(xdut.nand)", "v(xdut.sumb)"],
               list(zip(*columns)))

    values = {}
    for vector in range(4):
        for output, level in levels[vector].items():
            values[f"level.{vector}.{output}"] = level
        values |= {f"level.{vector}.IVPWR": BASE, f"level.{vector}.IVPB": leaks[vector]}
    return run.analyse(HALF_ADDER, run.CORNERS["tt_025C_0v50"], sequence, hold, values, path)


def adder_steps(sequence):
    """(step, output, rising) of every output move, in step order."""
    moves = []
    for index in range(1, len(sequence)):
        old, new = half_adder(sequence[index - 1]), half_adder(sequence[index])
        for output in ("COUT", "SUM"):
            if old[output] != new[output]:
                moves.append((index, output, bool(new[output])))
    return moves


def adder_case(reverse):
    """Every output move has its own delay and transition. The two orders put the worst of
    each output and edge at different places among its moves (first of two COUT rises forward,
    last of two reversed), and the two outputs' worsts differ."""
    sequence = run.arc_sequence(2)
    if reverse:
        sequence = sequence[::-1]
    moves = adder_steps(sequence)
    delays = [100e-9 + 13e-9 * ((7 * index) % len(moves)) for index in range(len(moves))]
    halves = [30e-9 + 4e-9 * ((5 * index) % len(moves)) for index in range(len(moves))]
    timing = {(step, output): (delay, half) for (step, output, _), delay, half in zip(moves, delays, halves)}
    levels = {0: {"COUT": 1e-3, "SUM": 2e-3}, 1: {"COUT": 3e-3, "SUM": VDD - 4e-3},
              2: {"COUT": 5e-4, "SUM": VDD - 1e-3}, 3: {"COUT": VDD - 2e-3, "SUM": 4e-4}}
    if reverse:
        levels = {0: {"COUT": 5e-4, "SUM": 4e-4}, 1: {"COUT": 1e-3, "SUM": VDD - 1e-3},
                  2: {"COUT": 3e-3, "SUM": VDD - 4e-3}, 3: {"COUT": VDD - 2e-3, "SUM": 2e-3}}
    leaks = [3e-15, 1e-15, 4e-15, 2e-15][::-1 if reverse else 1]
    return sequence, moves, timing, levels, leaks


@pytest.mark.parametrize("reverse", [False, True], ids=["forward", "reversed"])
def test_two_outputs_every_extreme(tmp_path, reverse):
    sequence, moves, timing, levels, leaks = adder_case(reverse)
    result = half_adder_analysis(tmp_path, sequence, timing, levels, leaks)
    assert len(result["arcs"]) == len(moves) == 12
    assert result["levels_ok"] and result["settled_ok"] and result["all_crossed"]

    for output in ("COUT", "SUM"):
        for rising, key in ((True, "worst_rise"), (False, "worst_fall")):
            own = [timing[(step, name)][0] for step, name, up in moves if name == output and up == rising]
            assert result["outputs"][output][key] == pytest.approx(max(own), rel=1e-6)
        slews = [timing[(step, name)][1] * 2 * 0.6 for step, name, _ in moves if name == output]
        assert result["outputs"][output]["worst_slew"] == pytest.approx(max(slews), rel=1e-6)
    every = [timing[(step, name)][0] for step, name, _ in moves]
    assert result["worst_delay"] == pytest.approx(max(every), rel=1e-6)
    assert result["outputs"]["COUT"]["worst_delay"] != pytest.approx(result["outputs"]["SUM"]["worst_delay"])

    lows = [row[output] for vector, row in levels.items() for output in row if not half_adder(vector)[output]]
    highs = [row[output] for vector, row in levels.items() for output in row if half_adder(vector)[output]]
    assert result["highest_low"] == pytest.approx(max(lows))
    assert result["lowest_high"] == pytest.approx(min(highs))


@pytest.mark.parametrize("reverse", [False, True], ids=["forward", "reversed"])
def test_two_outputs_share_the_step_energy(tmp_path, reverse):
    sequence, moves, timing, levels, leaks = adder_case(reverse)
    result = half_adder_analysis(tmp_path, sequence, timing, levels, leaks)
    for arc in result["arcs"]:
        moved = [(name, up) for step, name, up in moves if step == arc["step"]]
        drawn = sum(VDD * DRAW * 2 * timing[(arc["step"], name)][1] for name, up in moved if up)
        assert arc["energy"] == pytest.approx(drawn / len(moved), rel=1e-3, abs=1e-21)
    shared = [arc for arc in result["arcs"] if len([step for step, _, _ in moves if step == arc["step"]]) == 2]
    assert len(shared) == 8 and all(arc["energy"] > 0 for arc in shared)
    total = sum(arc["energy"] for arc in result["arcs"])
    assert result["energy"] == pytest.approx(total / 12, rel=1e-9, abs=0)


def test_an_output_that_never_moves_is_a_miss(tmp_path):
    sequence, moves, timing, levels, leaks = adder_case(False)
    # the last move, so that no later move of the output starts from the wrong level
    step, output, _ = moves[-1]
    timing[(step, output)] = (None, None)
    result = half_adder_analysis(tmp_path, sequence, timing, levels, leaks)
    assert not result["all_crossed"] and not result["settled_ok"]
    assert result["outputs"][output]["worst_delay"] is None
    other = "SUM" if output == "COUT" else "COUT"
    assert result["outputs"][other]["worst_delay"] is not None


def test_an_output_missing_from_the_levels_fails(tmp_path):
    sequence, moves, timing, levels, leaks = adder_case(False)
    del levels[2]["SUM"]
    with pytest.raises(MeasureError, match="no SUM for vector 2"):
        half_adder_analysis(tmp_path, sequence, timing, levels, leaks)


def test_an_output_missing_from_the_wave_fails(tmp_path):
    path = tmp_path / "wave.txt"
    write_wave(path, ["time", "v(a)", "v(b)", "v(cout)", "ivpwr", "v(xdut.nand)", "v(xdut.sumb)"],
               [[0.0] * 7, [1e-6] + [0.0] * 6])
    values = {f"level.{vector}.{name}": 0.0 for vector in range(4) for name in ("COUT", "SUM", "IVPWR", "IVPB")}
    with pytest.raises(MeasureError, match="header"):
        run.analyse(HALF_ADDER, run.CORNERS["tt_025C_0v50"], run.arc_sequence(2), 4e-6, values, path)


# deck nodes and device figures

def test_instance_follows_the_port_order(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt gr_ha_1 B A VPWR VGND VPB VNB SUM COUT\n.ends\n")
    nodes = run.instance_nodes(HALF_ADDER, netlist, run.CORNERS["tt_025C_0v50"])
    assert nodes == ["b", "a", "vpwr", "vgnd", "vpb", "vnb", "sum", "cout"]


@pytest.mark.parametrize("ports", ["A B VGND VNB VPB VPWR COUT", "A B VGND VNB VPB VPWR COUT SUM X"])
def test_instance_needs_exactly_the_ports(tmp_path, ports):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(f".subckt gr_ha_1 {ports}\n.ends\n")
    with pytest.raises(MeasureError):
        run.instance_nodes(HALF_ADDER, netlist, run.CORNERS["tt_025C_0v50"])


DEVICES = """* test cell
.subckt other A Y VGND VNB VPB VPWR
XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=9 l=9
.ends
.subckt gr_ha_1 A B VGND VNB VPB VPWR COUT SUM
XP1 COUT A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 nf=2
XN1 COUT A VGND VNB sky130_fd_pr__nfet_01v8
+ w=420000u l=250000u
X2 SUM B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
.ends
"""


def test_device_figures(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(DEVICES)
    figures = run.device_figures(replace(HALF_ADDER, netlist=str(netlist)))
    assert figures["count"] == 3
    assert figures["area"] == pytest.approx(1.1 * 0.15 + 2 * 0.42 * 0.25)
    assert figures["width"] == pytest.approx(1.94)
    assert (figures["p_fingers"], figures["n_fingers"]) == (2, 2)


@pytest.mark.parametrize("text", [
    DEVICES.replace(" l=0.25", ""),
    DEVICES.replace("w=0.42", "w=wide"),
    DEVICES.replace("nf=2", "nf=two"),
    DEVICES.replace("sky130_fd_pr__nfet_01v8 w=0.42", "res w=0.42"),
    DEVICES.replace(".subckt gr_ha_1", ".subckt gr_ha_2"),
    DEVICES.split(".subckt gr_ha_1")[0] + ".subckt gr_ha_1 A B VGND VNB VPB VPWR COUT SUM\n.ends\n",
])
def test_device_figures_refuse_a_bad_netlist(tmp_path, text):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(text)
    with pytest.raises(MeasureError):
        run.device_figures(replace(HALF_ADDER, netlist=str(netlist)))


def test_every_listed_netlist_of_ours_reads():
    for name in {name for group in run.GROUPS.values() for name in group}:
        cell = run.CELLS[name]
        if cell.netlist.startswith("$PDK_ROOT"):
            continue
        figures = run.device_figures(cell)
        assert figures["count"] >= 10, name
        assert set(cell.outputs) <= {"X", "COUT", "SUM"}


# second simulation

def second_bench(slew=150e-9, leakage=(5e-12, 6e-12, 7e-12, 9e-12)):
    return {"cell": "gr_ha_1", "corner": "tt_025C_0v50", "worst_slew": slew,
            "levels": [{"vector": vector, "leakage": value}
                       for vector, value in zip(("00", "10", "01", "11"), leakage)]}


def second_char(speed=150e-9, leakage=(5e-12, 6e-12, 7e-12, 9e-12), settled=True):
    # the characteriser lists states first input most significant, so 10 and 01 trade places
    states = [{"A": 0, "B": 0}, {"A": 0, "B": 1}, {"A": 1, "B": 0}, {"A": 1, "B": 1}]
    powers = [leakage[0], leakage[2], leakage[1], leakage[3]]
    return {"settled": settled, "speed": speed if settled else None,
            "leakage": [{"state": state, "power": power} for state, power in zip(states, powers)],
            "capacitance": {"A": {"rise": 2e-15, "fall": 2e-15}}}


def test_second_check_agrees():
    check = run.second_check(second_bench(), second_char(), ("A", "B"))
    assert all(row["ok"] for row in check["rows"]) and len(check["rows"]) == 5
    assert run.find_failures([], [], [check]) == []


@pytest.mark.parametrize("bench, char, figure", [
    (second_bench(slew=300e-9), second_char(), "worst slew"),
    (second_bench(slew=142e-9), second_char(), "worst slew"),
    (second_bench(), second_char(speed=158e-9), "worst slew"),
    (second_bench(leakage=(5e-12, 12e-12, 7e-12, 9e-12)), second_char(), "leakage 10"),
    (second_bench(leakage=(5e-12, 7e-12, 6e-12, 9e-12)), second_char(), "leakage 10"),
])
def test_second_check_catches_a_disagreement(bench, char, figure):
    check = run.second_check(bench, char, ("A", "B"))
    failures = run.find_failures([], [], [check])
    assert failures and all(figure in failure for failure in failures[:1])


def test_second_check_needs_settled_levels_and_every_state():
    with pytest.raises(MeasureError, match="did not settle"):
        run.second_check(second_bench(), second_char(settled=False), ("A", "B"))
    char = second_char()
    char["leakage"] = char["leakage"][:3]
    with pytest.raises(MeasureError, match="no state 11"):
        run.second_check(second_bench(), char, ("A", "B"))
    with pytest.raises(MeasureError, match="no worst slew"):
        run.second_check(second_bench(slew=None), second_char(), ("A", "B"))


@pytest.mark.parametrize("reverse", [False, True], ids=["forward", "reversed"])
def test_probe_distance_is_the_worst_hold(tmp_path, reverse):
    # each hold of nor ends at its own level; the worst is 7 mV off a rail, at neither end
    sequence, delays, moves, levels, leaks = synthetic_orders(reverse)
    held = [1e-3, VDD - 2e-3, 0.5e-3, 7e-3, VDD - 3e-3, 2e-3, VDD - 1e-3, 4e-3, VDD - 0.2e-3]
    held = held[:len(sequence)]
    if reverse:
        held = held[::-1]
    result = xor_analysis(tmp_path, sequence, delays, moves, levels, leaks, probe=held)
    assert result["probe_distance"]["nor"] == pytest.approx(7e-3, abs=1e-9)


def test_probe_missing_from_the_wave_fails(tmp_path, monkeypatch):
    monkeypatch.setitem(run.CELLS, "gr_xor2_1", replace(run.CELLS["gr_xor2_1"], probes=("nor", "absent")))
    with pytest.raises(sizing.MeasureError, match="header"):
        synthetic_xor(tmp_path, 1, 300e-9)
