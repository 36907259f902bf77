# The Liberty sum of the carry path: reading OpenSTA's report and comparing it with ngspice.

from pathlib import Path

import pytest

from grapl.blocksta import TOLERANCE, StaError, compare, parse_report, ripple_arcs, sta_script

CASES = Path(__file__).parent / "cases" / "block"
ARCS = [("fa_ci", "fa_co", "rise", 20.0), ("fa_ci", "fa_co", "fall", 20.0)]
RISE = ("fa_ci", "fa_co", "rise")
FALL = ("fa_ci", "fa_co", "fall")


@pytest.fixture
def report():
    return (CASES / "sta_report.txt").read_text()


def test_reads_both_edges(report):
    sta = parse_report(report, ARCS)
    assert sta == {RISE: (1458.1477, "rise"), FALL: (1532.0236, "fall")}


def test_a_missing_arc_or_garbled_report_fails(report):
    with pytest.raises(StaError, match="no report"):
        parse_report(report, ARCS + [("fa_a[0]", "fa_s[0]", "rise", 20.0)])
    with pytest.raises(StaError, match="no single timed path"):
        parse_report(report.replace("data arrival time", "arrival"), ARCS)
    with pytest.raises(StaError, match="no report"):
        parse_report("", ARCS)


def test_a_path_that_starts_on_the_other_edge_fails(report):
    swapped = report.replace("^ fa_ci (in)", "v fa_ci (in)", 1)
    with pytest.raises(StaError, match="starts on a fall"):
        parse_report(swapped, ARCS)


def test_script_names_each_edge_and_refuses_another():
    script = sta_script("a.odb", "a.spef", ["a.lib"], ARCS, 0.01)
    assert "set_input_transition -rise 20.0 [get_ports {fa_ci}]" in script
    assert "report_checks -fall_from [get_ports {fa_ci}] -to [get_ports {fa_co}]" in script
    with pytest.raises(StaError, match="neither rise nor fall"):
        sta_script("a.odb", "a.spef", ["a.lib"], [("fa_ci", "fa_co", "up", 20.0)], 0.01)


@pytest.mark.parametrize("ratio, passes", [(1 + TOLERANCE, True), (1 + TOLERANCE + 0.01, False),
                                           (1 / (1 + TOLERANCE), True), (1 / (1 + TOLERANCE + 0.01), False),
                                           (2.0, False), (0.5, False)])
def test_ratio_just_inside_and_outside_the_tolerance(ratio, passes):
    sta = {RISE: (1000.0, "rise")}
    (row,) = compare({RISE: (1000.0 * ratio, "rise")}, sta)
    assert (row[4] is None) == passes


def test_a_swapped_edge_fails_where_rise_and_fall_differ():
    # the central block's carry at ss (make central, 2026-12-20): Liberty sum and ngspice
    sta = {RISE: (101993.2, "rise"), FALL: (131839.4, "fall")}
    spice = {RISE: (116463.8, "rise"), FALL: (139009.6, "fall")}
    assert [row[4] for row in compare(spice, sta)] == [None, None]
    swapped = {RISE: (spice[FALL][0], "rise"), FALL: (spice[RISE][0], "fall")}
    assert any(row[4] for row in compare(swapped, sta))
    assert compare({RISE: (116463.8, "fall")}, sta)[0][4] == "ngspice ends on a fall, Liberty on a rise"


def test_missing_or_non_positive_delays_fail():
    with pytest.raises(StaError, match="no Liberty sum"):
        compare({RISE: (1000.0, "rise")}, {})
    with pytest.raises(StaError, match="not positive"):
        compare({RISE: (0.0, "rise")}, {RISE: (1000.0, "rise")})


def arc(edge, delay, slew=20.0):
    return {"from": "fa_ci", "to": "fa_co", "edge_in": edge, "edge_out": edge, "delay_ns": delay, "slew_in_ns": slew}


@pytest.mark.parametrize("order", [1, -1])
def test_ripple_takes_the_greatest_delay_of_each_edge_in_either_order(order):
    arcs = [arc("rise", 1400.0), arc("rise", 1500.0, 21.0), arc("fall", 1600.0)][::order]
    found = ripple_arcs({"adders": {"fa": {"arcs": arcs}}}, "fa")
    assert found[RISE] == (1500.0, "rise", 21.0)
    assert found[FALL] == (1600.0, "fall", 20.0)


def test_ripple_needs_both_edges_and_the_adder():
    with pytest.raises(StaError, match="both edges"):
        ripple_arcs({"adders": {"fa": {"arcs": [arc("rise", 1400.0)]}}}, "fa")
    with pytest.raises(StaError, match="no adder fa"):
        ripple_arcs({"adders": {}}, "fa")
    with pytest.raises(StaError, match="no adder fa"):
        ripple_arcs({}, "fa")
