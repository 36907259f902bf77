"""The build's solve counts of a failed loop, and the settings rows printed from them."""

import json
import subprocess
import sys
from pathlib import Path

import pytest

from grapl import build, cell, joint, settings

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "cells"
FUNCTIONS = CASES / "functions.toml"

COUNTS = {stage: {"solves": 1, "infeasible": 0, "z3_calls": 1, "z3_rlimit": 10, "cpsat_conflicts": 2,
                  "cpsat_branches": 3, "largest_z3_rlimit": 400_000, "largest_cpsat_conflicts": 420}
          for stage in ("place", "route", "compact")}


@pytest.mark.parametrize("ending, result", [(joint.Undecided, "undecided"), (joint.Unroutable, "proved")])
def test_a_failed_loop_still_writes_its_counts(monkeypatch, tmp_path, ending, result):
    def ends(*_, **__):
        raise ending("nand2: the loop ended", COUNTS)

    monkeypatch.setattr(cell, "generate", ends)
    with pytest.raises(ending, match="the loop ended"):
        build.build("nand2", tmp_path, source=CASES, functions=FUNCTIONS)
    summary = json.loads((tmp_path / "solve" / "nand2.json").read_text())
    assert summary["result"] == result and summary["solves"] == COUNTS
    assert not (tmp_path / "gds" / "nand2.gds").exists()


def table(tmp_path, *jsons):
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "budget_table"), "--settings",
                           str(CASES / "settings.toml"), "a test run", *map(str, jsons)],
                          capture_output=True, text=True, cwd=tmp_path)


def test_printed_rows_keep_the_margin(tmp_path):
    solve = tmp_path / "nand2.json"
    solve.write_text(json.dumps({"cell": "nand2", "solves": COUNTS}))
    printed = table(tmp_path, solve)
    assert printed.returncode == 0, printed.stderr
    written = tmp_path / "settings.toml"
    written.write_text("margin = 3\nfloor = { z3_rlimit = 1000000, cpsat_conflicts = 1000 }\n\n" + printed.stdout)
    row = settings.load("nand2", written)
    assert row.routing == "first" and row.measured_in == "a test run"
    # 3 x 400,000 rlimit is 1,200,000, and 3 x 420 conflicts is 1,260, rounded up to 1,300
    assert row.budgets["route"].z3_rlimit == 1_200_000 and row.budgets["route"].cpsat_conflicts == 1300
    assert row.measured["place"].cpsat_conflicts == 420


def test_counts_with_a_model_missing_fail(tmp_path):
    solve = tmp_path / "nand2.json"
    solve.write_text(json.dumps({"cell": "nand2", "solves": {"place": COUNTS["place"]}}))
    printed = table(tmp_path, solve)
    assert printed.returncode != 0 and "no route solves" in printed.stderr


def test_garbled_counts_fail(tmp_path):
    solve = tmp_path / "nand2.json"
    solve.write_text("{ not json")
    assert table(tmp_path, solve).returncode != 0
