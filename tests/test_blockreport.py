# The block report: tables from the runs' results, and no report from a missing or failed run.

import json

import pytest

from grapl.blockreport import ReportError, delay_text, report

CORNERS = ("tt_025C_0v50", "ss_n40C_0v50")
FINAL = """module central(a, b, s);
  input a;
  input b;
  output s;
  gr_xor2_1 x (.A(a), .B(b), .X(s));
  sky130_fd_sc_hd__conb_1 t (.HI(h));
endmodule
"""


def adder(delay, energy, source="fa_ci", target="fa_co"):
    worst = {"from": source, "to": target, "edge_in": "rise", "edge_out": "rise", "delay_ns": delay}
    return {"vectors": 37, "passed": 37, "worst": worst, "energy_fJ": energy}


def tree(tmp_path, passed=True):
    top = tmp_path / "central"
    metrics = top / "orfs" / "logs" / "sky130hd" / "central" / "base"
    metrics.mkdir(parents=True)
    key = "finish__design__"
    metrics.joinpath("6_report.json").write_text(json.dumps({
        key + "instance__count__stdcell": 55, key + "instance__count__class:tap_cell": 16,
        key + "instance__count__class:fill_cell": 143, key + "instance__area__stdcell": 691.9,
        key + "core__area": 1541.5, key + "die__area": 1847.7, key + "instance__utilization": 0.4489}))
    for scale, corner in ((1, CORNERS[0]), (80, CORNERS[1])):
        run = top / "sim" / corner
        run.mkdir(parents=True)
        result = {"pass": passed, "adders": {"fa": adder(1700.0 * scale, 10.8),
                                             "csfa": adder(2700.0 * scale, 41.7, "csfa_b[2]", "csfa_co")}}
        run.joinpath("result.json").write_text(json.dumps(result))
        arcs = [{"from": "fa_ci", "to": "fa_co", "edge": "rise", "ngspice_ns": 1671.5 * scale,
                 "liberty_ns": 1557.5 * scale, "ratio": 1.073, "fault": None}]
        run.joinpath("sta.json").write_text(json.dumps({"tolerance": 0.2, "arcs": arcs}))
    (top / "6_final.v").write_text(FINAL)
    return tmp_path


def test_tables_side_by_side(tmp_path):
    text = report(["central"], "make central, 2026-12-20", tree(tmp_path))
    assert "55 cells (1 of ours, 1 ties and 16 taps) and 143 fill cells" in text
    assert "| fa_ | gr_fa_1 | ripple-carry | 37 | tt_025C_0v50 | 1.70 us | fa_ci rise to fa_co rise | 10.8 fJ |" in text
    assert "| csfa_ | gr_fa_1 | carry-select | 37 | ss_n40C_0v50 | 216.0 us |" in text
    assert "| gr_fa_1 | 1.70 us | 2.70 us | 136.0 us | 216.0 us |" in text
    assert "1.59 times the ripple-carry adder's at tt and 1.59 times at ss, and it takes 3.9 times" in text
    assert "tolerance 20 %" in text


def test_a_failed_or_missing_run_gives_no_report(tmp_path):
    with pytest.raises(ReportError, match="did not pass"):
        report(["central"], "run", tree(tmp_path, passed=False))
    with pytest.raises(ReportError, match="no .*result.json"):
        report(["block"], "run", tmp_path)


def test_garbled_result_fails(tmp_path):
    root = tree(tmp_path)
    (root / "central" / "sim" / CORNERS[1] / "result.json").write_text("{")
    with pytest.raises(ReportError):
        report(["central"], "run", root)


@pytest.mark.parametrize("nanoseconds, text", [(999.4, "999 ns"), (1000.0, "1.00 us"), (9994.0, "9.99 us"),
                                               (10000.0, "10.0 us")])
def test_delay_units_either_side_of_each_step(nanoseconds, text):
    assert delay_text(nanoseconds) == text
