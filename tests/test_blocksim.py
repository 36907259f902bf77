# The block's 0.5 V bench, on synthetic waves, small decks and a one-device layout

import math
import os
import subprocess
from pathlib import Path

import gdstk
import numpy as np
import pytest
from fake_tools import fake_ngspice

from grapl import blocksim
from grapl.blocksim import BlockSimError, Port, Timing, Window, node, pin_values
from grapl.char.runner import load_corners, models_header, prepare, run_ngspice

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "block"
VDD = 0.5
TIMING = Timing(ramp=10e-9, window=1e-6)
DELAY = 100e-9


# a 2-bit adder with a carry-in, and its sums by arithmetic

def small_adder():
    ports = [Port("tn_a", "input", (1, 0)), Port("tn_b", "input", (1, 0)), Port("tn_ci", "input", ()),
             Port("tn_s", "output", (1, 0)), Port("tn_co", "output", ())]
    [adder] = blocksim.group_adders(ports)
    return ports, adder


def sums(state):
    total = state["tn_a"] + state["tn_b"] + state["tn_ci"]
    return {"tn_s": total & 3, "tn_co": total >> 2}


def table(adder):
    found = {}
    for key in range(32):
        state = {"tn_a": key >> 3, "tn_b": (key >> 1) & 3, "tn_ci": key & 1}
        assert blocksim.table_key(adder, state) == key
        found[key] = sums(state)
    return {adder.prefix: found}


def plan(count=3):
    ports, adder = small_adder()
    vectors = {adder.prefix: blocksim.adder_vectors(adder, count=count)}
    windows = blocksim.plan_windows([adder], vectors, TIMING)
    return adder, windows, [sums(window.state) for window in windows]


def ramps(moments, windows, levels, offset, ramp):
    """A pin that moves to levels[k] over ramp, offset after window k starts."""
    points, values = [0.0], [levels[0] * VDD]
    for window, before, after in zip(windows[1:], levels, levels[1:]):
        if before != after:
            points += [window.start + offset, window.start + offset + ramp]
            values += [before * VDD, after * VDD]
    points.append(moments[-1])
    values.append(levels[-1] * VDD)
    return np.interp(moments, points, values)


def synthetic(adder, windows, outputs, delays=None):
    """Waves of a clean run: inputs cross 50 % 5 ns into each window, outputs DELAY later, and the
    supply gives 1 nA of leakage."""
    moments = np.arange(0, windows[-1].stop + 0.5e-9, 1e-9)
    waves = {"time": moments, "i(vdd)": np.full_like(moments, -1e-9)}
    for pin in adder.input_pins():
        levels = [pin_values(adder.inputs, window.state)[pin] for window in windows]
        waves[node(pin)] = ramps(moments, windows, levels, 0.0, 10e-9)
    for pin in adder.output_pins():
        levels = [pin_values(adder.outputs, state)[pin] for state in outputs]
        delay = (delays or {}).get(pin, DELAY)
        waves[node(pin)] = ramps(moments, windows, levels, delay, 10e-9)
    return waves


def run(adder, windows, expected, waves):
    outcomes, held = blocksim.measure(waves, VDD, [adder], windows, expected, table(adder))
    return outcomes[adder.prefix], held


# levels and the worst arc

@pytest.mark.parametrize("level, bit, right", [
    (0.049, 0, True), (0.051, 0, False), (0.451, 1, True), (0.449, 1, False),
])
def test_level_band_at_each_rail(level, bit, right):
    assert blocksim.level_right(level, bit, VDD) is right


@pytest.mark.parametrize("first, second", [(1.5, 2.5), (2.5, 1.5)])
def test_worst_arc_in_both_orders(first, second):
    arcs = [{"from": "x", "delay_ns": first}, {"from": "y", "delay_ns": second}]
    assert blocksim.worst_of(arcs)["delay_ns"] == 2.5
    assert blocksim.worst_of(arcs)["from"] == ("y" if second > first else "x")


# vectors

def test_vectors_are_fixed_and_hold_the_ripples():
    ports = blocksim.read_ports(CASES / "central_ports.v", "central")
    adders = {adder.prefix: adder for adder in blocksim.group_adders(ports)}
    assert list(adders) == ["fa", "xm", "csfa"]
    fa = blocksim.adder_vectors(adders["fa"])
    assert fa == blocksim.adder_vectors(adders["fa"])
    assert len(fa) == 37
    start = {"fa_a": 15, "fa_b": 0, "fa_ci": 0}
    assert fa[:5] == [start, {**start, "fa_ci": 1}, start, {**start, "fa_b": 1}, start]
    assert fa[5:8] == [{"fa_a": 13, "fa_b": 2, "fa_ci": 0}, {"fa_a": 14, "fa_b": 13, "fa_ci": 0},
                       {"fa_a": 7, "fa_b": 14, "fa_ci": 0}]
    assert all(before != after for before, after in zip(fa, fa[1:]))

    xm = blocksim.adder_vectors(adders["xm"])
    assert len(xm) == 35
    assert xm[:3] == [{"xm_a": 15, "xm_b": 0}, {"xm_a": 15, "xm_b": 1}, {"xm_a": 15, "xm_b": 0}]
    assert blocksim.adder_vectors(adders["csfa"])[3] == {"csfa_a": 15, "csfa_b": 1, "csfa_ci": 0}
    assert blocksim.adder_vectors(adders["fa"], seed=2)[5:] != fa[5:]


def test_one_adder_switches_at_a_time():
    ports = blocksim.read_ports(CASES / "central_ports.v", "central")
    adders = blocksim.group_adders(ports)
    vectors = {adder.prefix: blocksim.adder_vectors(adder) for adder in adders}
    windows = blocksim.plan_windows(adders, vectors, TIMING)
    assert len(windows) == 1 + 36 + 34 + 36
    for before, after in zip(windows, windows[1:]):
        moved = {name.split("_")[0] for name in after.state if after.state[name] != before.state[name]}
        assert moved == {after.adder}


@pytest.mark.parametrize("names, message", [
    (["fa_a", "fa_b", "fa_s"], "no port fa_co"),
    (["fa_a", "fa_b", "fa_s", "fa_co", "fa_x"], "not an adder port"),
])
def test_ports_that_make_no_adder_fail(names, message):
    ports = [Port(name, "output" if name.endswith(("_s", "_co", "_x")) else "input", (3, 2, 1, 0))
             for name in names]
    with pytest.raises(BlockSimError, match=message):
        blocksim.group_adders(ports)


# the iverilog model

def central_model(tmp_path, states):
    ports = blocksim.read_ports(CASES / "central_ports.v", "central")
    adders = blocksim.group_adders(ports)
    start = {}
    for adder in adders:
        start.update(blocksim.ripple_start(adder))
    windows = [Window(index, None, 0, {**start, **state}, index, index + 1) for index, state in enumerate(states)]
    return blocksim.run_model(tmp_path / "model", "central", ports, adders, windows)


def test_model_sums_by_hand(tmp_path):
    expected, tables = central_model(tmp_path, [
        {"fa_a": 15, "fa_b": 0, "fa_ci": 1, "xm_a": 9, "xm_b": 7, "csfa_a": 15, "csfa_b": 1, "csfa_ci": 0},
        {"fa_a": 5, "fa_b": 9, "fa_ci": 0, "xm_a": 15, "xm_b": 15, "csfa_a": 6, "csfa_b": 3, "csfa_ci": 1},
    ])
    assert expected[0] == {"fa_s": 0, "fa_co": 1, "xm_s": 0, "xm_co": 1, "csfa_s": 0, "csfa_co": 1}
    assert expected[1] == {"fa_s": 14, "fa_co": 0, "xm_s": 14, "xm_co": 1, "csfa_s": 10, "csfa_co": 0}
    assert len(tables["fa"]) == 512 and len(tables["xm"]) == 256
    # fa_a = 1, fa_b = 2, fa_ci = 1: the key is {a, b, ci}
    assert tables["fa"][(1 << 5) | (2 << 1) | 1] == {"fa_s": 4, "fa_co": 0}


def test_model_gives_each_output_its_cone(tmp_path):
    ports = blocksim.read_ports(CASES / "central_ports.v", "central")
    _, tables = central_model(tmp_path, [{}])
    fa = blocksim.group_adders(ports)[0]
    cone = blocksim.cones(fa, tables["fa"])
    assert cone["fa_s[0]"] == {"fa_a[0]", "fa_b[0]", "fa_ci"}
    assert len(cone["fa_co"]) == 9


def test_model_port_that_the_rtl_lacks_fails(tmp_path):
    ports = [Port("fa_a", "input", (3, 2, 1, 0)), Port("fa_b", "input", (3, 2, 1, 0)),
             Port("fa_s", "output", (3, 2, 1, 0)), Port("fa_co", "output", ()), Port("fa_ci", "input", ()),
             Port("zz_a", "input", ()), Port("zz_b", "input", ()), Port("zz_s", "output", ()),
             Port("zz_co", "output", ())]
    adders = blocksim.group_adders(ports)
    windows = [Window(0, None, 0, {"fa_a": 0, "fa_b": 0, "fa_ci": 0, "zz_a": 0, "zz_b": 0}, 0, 1)]
    with pytest.raises(BlockSimError, match="iverilog failed"):
        blocksim.run_model(tmp_path / "model", "central", ports, adders, windows)


def test_model_without_iverilog_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(BlockSimError, match="iverilog is not installed"):
        central_model(tmp_path, [{}])


# checks on synthetic waves

def test_clean_waves_pass_with_their_delay():
    adder, windows, expected = plan()
    outcome, held = run(adder, windows, expected, synthetic(adder, windows, expected))
    assert held == []
    assert [vector["pass"] for vector in outcome.vectors] == [True] * 8
    assert outcome.arcs
    # inputs cross 50 % 5 ns into the window, outputs DELAY + 5 ns
    assert all(arc["delay_ns"] == pytest.approx(DELAY * 1e9, rel=1e-6) for arc in outcome.arcs)
    assert all(arc["slew_in_ns"] == pytest.approx(6.0, rel=1e-6) for arc in outcome.arcs)
    carry = [arc for arc in outcome.arcs if arc["vector"] == 1 and arc["to"] == "tn_co"]
    assert [(arc["from"], arc["edge_in"], arc["edge_out"]) for arc in carry] == [("tn_ci", "rise", "rise")]


def test_worst_arc_names_its_path():
    adder, windows, expected = plan()
    waves = synthetic(adder, windows, expected, delays={"tn_s[1]": 300e-9})
    outcome, _ = run(adder, windows, expected, waves)
    worst = blocksim.worst_of(outcome.arcs)
    assert worst["to"] == "tn_s[1]" and worst["delay_ns"] == pytest.approx(300, rel=1e-6)


def test_wrong_sum_fails():
    adder, windows, expected = plan()
    wrong = [dict(state) for state in expected]
    wrong[1]["tn_s"] ^= 1
    outcome, _ = run(adder, windows, expected, synthetic(adder, windows, wrong))
    assert outcome.vectors[1]["pass"] is False
    assert any("tn_s[0] ends at" in problem for problem in outcome.vectors[1]["problems"])


def test_output_that_never_crosses_fails():
    adder, windows, expected = plan()
    waves = synthetic(adder, windows, expected)
    # ci rises in window 1 and every output moves; tn_co is held low instead
    waves[node("tn_co")] = np.zeros_like(waves["time"])
    outcome, _ = run(adder, windows, expected, waves)
    problems = outcome.vectors[1]["problems"]
    assert outcome.vectors[1]["pass"] is False
    assert any("tn_co never crosses 50 %" in problem for problem in problems)


@pytest.mark.parametrize("fraction, settled", [(0.49, True), (0.51, False)])
def test_late_crossing_fails_past_half_the_window(fraction, settled):
    adder, windows, expected = plan()
    # outputs cross 50 % DELAY + 5 ns into the window
    late = fraction * TIMING.window - 5e-9
    outcome, _ = run(adder, windows, expected, synthetic(adder, windows, expected, delays={"tn_co": late}))
    assert outcome.vectors[1]["pass"] is settled
    if not settled:
        assert "tn_co last crosses 50 %" in outcome.vectors[1]["problems"][0]


def test_held_adder_that_moves_fails():
    adder, windows, expected = plan()
    other = Port("zz_s", "output", ())
    spare = blocksim.Adder("zz", [], [other])
    waves = synthetic(adder, windows, expected)
    waves[node("zz_s")] = np.zeros_like(waves["time"])
    waves[node("zz_s")][waves["time"] > windows[2].start + 0.1e-6] = VDD
    outcomes, held = blocksim.measure(waves, VDD, [adder, spare], windows,
                                      [{**state, "zz_s": 0} for state in expected],
                                      {**table(adder), "zz": {0: {"zz_s": 0}}})
    assert held and held[0].startswith("zz in window 2: zz_s ends at 0.500 V")


def test_missing_node_fails():
    adder, windows, expected = plan()
    waves = synthetic(adder, windows, expected)
    del waves[node("tn_s[1]")]
    with pytest.raises(BlockSimError, match="no vector tn_s_1"):
        run(adder, windows, expected, waves)


def test_energy_less_leakage():
    adder, windows, expected = plan()
    waves = synthetic(adder, windows, expected)
    window = windows[2]
    # 3 nA for 10 ns on top of the 1 nA of leakage
    pulse = (waves["time"] >= window.start + 100e-9) & (waves["time"] <= window.start + 110e-9)
    waves["i(vdd)"] = waves["i(vdd)"] - 3e-9 * pulse
    outcome, _ = run(adder, windows, expected, waves)
    energies = [vector["energy_fJ"] for vector in outcome.vectors]
    assert energies[0] is None
    # on the 1 ns grid each edge of the pulse adds half a step, so 3 nA flows for 11 ns in all
    assert energies[2] == pytest.approx(0.5 * 3e-9 * 11e-9 * 1e15, rel=1e-6, abs=0)
    assert abs(energies[1]) < 1e-6


# raw file and run failures

def raw_bytes(names, rows):
    header = ["Title: test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    return ("\n".join(header) + "\nBinary:\n").encode() + np.array(rows, dtype="<f8").tobytes()


def test_raw_file_is_read(tmp_path):
    path = tmp_path / "block.raw"
    path.write_bytes(raw_bytes(["time", "v(tn_a_0)", "i(vdd)"], [[0, 0.1, -1e-9], [1e-6, 0.4, -2e-9]]))
    waves = blocksim.read_raw(path)
    assert list(waves) == ["time", "tn_a_0", "i(vdd)"]
    assert waves["tn_a_0"].tolist() == [0.1, 0.4]


@pytest.mark.parametrize("damage, message", [
    (lambda data: data[:-4], "bytes of data"),
    (lambda data: data.replace(b"Binary:\n", b"Values:\n"), "no binary section"),
    (lambda data: data.replace(b"No. Points: 2", b"No. Points: two"), "no variable or point count"),
    (lambda data: data.replace(b"Flags: real", b"Flags: complex"), "flags"),
])
def test_garbled_raw_file_fails(tmp_path, damage, message):
    path = tmp_path / "block.raw"
    path.write_bytes(damage(raw_bytes(["time", "v(tn_a_0)"], [[0, 0.1], [1e-6, 0.4]])))
    with pytest.raises(BlockSimError, match=message):
        blocksim.read_raw(path)


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(BlockSimError, match="No such file"):
        blocksim.read_raw(tmp_path / "block.raw")


def small_run(tmp_path):
    ports, adder = small_adder()
    netlist = tmp_path / "tiny.spice"
    pins = [pin for port in ports for pin in port.pins()]
    netlist.write_text(f".subckt tiny VDD VSS {' '.join(pins)}\n.ends\n")
    vectors = {adder.prefix: blocksim.adder_vectors(adder, count=3)}
    corner = load_corners()["tt_025C_0v50"]
    windows = blocksim.plan_windows([adder], vectors, blocksim.TIMING[corner.name])
    model = ([sums(window.state) for window in windows], table(adder))
    return lambda: blocksim.run_corner("tiny", corner, tmp_path / "sim", netlist, ports, [adder],
                                       vectors, model, lambda text: None)


@pytest.mark.parametrize("body, message", [
    ("echo 'no sentinel here'", "sentinel is missing"),
    (f"echo 'Error: unknown subckt: tiny'; echo '{blocksim.SENTINEL}'", "unknown subckt"),
    ("echo 'half a log'; exit 1", "exited with 1"),
    (f"echo '{blocksim.SENTINEL}'", "block.raw: No such file"),
    (f"printf 'Title: x\\nBinary:\\n' > block.raw; echo '{blocksim.SENTINEL}'", "no variable or point count"),
])
def test_failed_run_leaves_no_result(tmp_path, monkeypatch, body, message):
    fake_ngspice(tmp_path, monkeypatch, body)
    with pytest.raises(BlockSimError, match=message):
        small_run(tmp_path)()
    assert not (tmp_path / "sim" / "tt_025C_0v50" / blocksim.RESULT).exists()


def test_extraction_without_a_port_fails(tmp_path):
    ports, adder = small_adder()
    pins = [pin for port in ports for pin in port.pins() if pin != "tn_co"]
    netlist = tmp_path / "tiny.spice"
    netlist.write_text(f".subckt tiny VDD VSS {' '.join(pins)}\n.ends\n")
    corner = load_corners()["tt_025C_0v50"]
    _, windows, _ = plan()
    with pytest.raises(BlockSimError, match="the extraction has no port tn_co"):
        blocksim.write_deck(tmp_path, "tiny", corner, TIMING, netlist, ports, windows,
                            blocksim.subckt_ports(netlist, "tiny"))


def test_command_fails_without_a_netlist(tmp_path, capsys):
    code = blocksim.main(["central", "--sim", str(tmp_path / "sim"), "--synth", str(tmp_path / "none.v")])
    assert code == 1
    assert "none.v" in capsys.readouterr().err


# extraction with Magic, about 1 s each

def tiny_layout(path):
    """One nfet and four labelled met1 pins (a, y, VDD, VSS)."""
    library = gdstk.Library("tiny", unit=1e-6, precision=1e-9)
    cell = library.new_cell("tiny")
    for index, name in enumerate(["a", "y", "VDD", "VSS"]):
        corner = (2.0 * index, 3.0)
        for datatype in (20, 16):
            cell.add(gdstk.rectangle(corner, (corner[0] + 1, 4.0), layer=68, datatype=datatype))
        cell.add(gdstk.Label(name, (corner[0] + 0.5, 3.5), layer=68, texttype=5))
    cell.add(gdstk.rectangle((0, 0), (1.0, 0.42), layer=65, datatype=20))
    cell.add(gdstk.rectangle((0.425, -0.2), (0.575, 0.62), layer=66, datatype=20))
    cell.add(gdstk.rectangle((-0.2, -0.2), (1.2, 0.62), layer=93, datatype=44))
    library.write_gds(path)
    return path


def extract(tmp_path, synth, gds):
    environment = dict(os.environ, TOP="tiny", GDS=str(gds), SYNTH=str(synth), OUT=str(tmp_path / "sim"))
    rcfile = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    return subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile),
                           str(ROOT / "block" / "extract.tcl")], cwd=ROOT, env=environment,
                          stdin=subprocess.DEVNULL, capture_output=True, text=True)


def test_extraction_keeps_the_ports(tmp_path):
    done = extract(tmp_path, CASES / "extract_tiny.v", tiny_layout(tmp_path / "tiny.gds"))
    assert done.returncode == 0, done.stdout + done.stderr
    assert "extract: tiny, 4 ports, 1 devices" in done.stdout
    netlist = tmp_path / "sim" / "tiny.spice"
    assert sorted(blocksim.subckt_ports(netlist, "tiny")) == ["VDD", "VSS", "a", "y"]


def test_extraction_without_a_synthesised_port_fails(tmp_path):
    done = extract(tmp_path, CASES / "extract_tiny_more.v", tiny_layout(tmp_path / "tiny.gds"))
    assert done.returncode == 1
    assert "lacks ports z[1], z[0] of tiny" in done.stderr


def test_extraction_without_the_layout_fails(tmp_path):
    done = extract(tmp_path, CASES / "extract_tiny.v", tmp_path / "none.gds")
    assert done.returncode == 1
    assert "none.gds: no such file" in done.stderr


# hand comparison on a real ngspice run, about 6 s

def rc_delay(ramp, tau):
    """50 % to 50 % delay of an RC node fed by a straight ramp of 0 to 100 % in `ramp`."""
    def level(moment):
        if moment <= ramp:
            return (moment - tau * (1 - math.exp(-moment / tau))) / ramp
        return 1 - tau / ramp * (math.exp(ramp / tau) - 1) * math.exp(-moment / tau)
    low, high = 0.0, ramp + 20 * tau
    for _ in range(100):
        middle = (low + high) / 2
        low, high = (middle, high) if level(middle) < 0.5 else (low, middle)
    return low - ramp / 2


def test_energy_and_delay_against_hand_figures(tmp_path):
    corner = load_corners()["tt_025C_0v50"]
    folder = prepare(tmp_path / "hand", "hand", corner.name)
    # buf2 charges a bare 10 fF from vload, and a twin without the load runs from vbare, so the
    # difference is the load's C V^2 on a rising edge and nothing on a falling one. A 10 Mohm,
    # 10 fF RC (tau 100 ns) fed by an ideal 200 ns rise and 600 ns fall has a closed-form delay.
    deck = f"""* blocksim hand figures
{models_header(corner).rstrip()}
{blocksim.OPTIONS}
.include "{blocksim.BUFFER}"
vbuf vbuf 0 {corner.vdd:g}
vsrc src 0 pwl(0 0 1u 0 1.02u {corner.vdd:g} 6u {corner.vdd:g} 6.02u 0)
xdrv src pin vbuf 0 buf2
vload vload 0 {corner.vdd:g}
xload pin out vload 0 buf2
cout out 0 10f
vbare vbare 0 {corner.vdd:g}
xbare pin bare vbare 0 buf2
vramp ramp 0 pwl(0 0 1u 0 1.2u {corner.vdd:g} 6u {corner.vdd:g} 6.6u 0)
rrc ramp rc 10meg
crc rc 0 10f
.save v(pin) v(out) v(bare) v(ramp) v(rc) i(vload) i(vbare)
.control
set filetype=binary
tran 0.5u 11u 0 0.5u
write {blocksim.RAW}
echo "{blocksim.SENTINEL}"
.endc
.end
"""
    (folder / "hand.spice").write_text(deck)
    run_ngspice(folder, "hand", corner.name, "hand.spice", blocksim.SENTINEL)
    waves = blocksim.read_raw(folder / blocksim.RAW)
    moments = waves["time"]
    rise, fall = Window(1, "hand", 1, {}, 1e-6, 6e-6), Window(2, "hand", 2, {}, 6e-6, 11e-6)

    load = {}
    for name, window in (("rise", rise), ("fall", fall)):
        loaded = blocksim.energy(moments, -waves["i(vload)"], corner.vdd, window.start, window.stop)
        bare = blocksim.energy(moments, -waves["i(vbare)"], corner.vdd, window.start, window.stop)
        load[name] = (loaded - bare) * 1e15
    assert load["rise"] == pytest.approx(10e-15 * corner.vdd ** 2 * 1e15, rel=0.05, abs=0)
    assert abs(load["fall"]) < 0.05 * 2.5

    for window, ramp, rising in ((rise, 200e-9, True), (fall, 600e-9, False)):
        start, edge, slew = blocksim.input_edge(moments, waves["ramp"], corner.vdd, window, "ramp")
        end, out_edge = blocksim.output_edge(moments, waves["rc"], corner.vdd, window)
        assert edge is rising and out_edge is rising
        assert slew == pytest.approx(0.6 * ramp, rel=1e-3, abs=0)
        assert (end - start) * 1e9 == pytest.approx(rc_delay(ramp, 100e-9) * 1e9, rel=0.01, abs=0)
