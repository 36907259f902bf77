"""The static CMOS cells keep the first routing model and their widths, and the settings table
holds their measured solve counts (design review, R20 and R22)."""

import json
from pathlib import Path

import pytest

from grapl import build, settings

ROOT = Path(__file__).resolve().parent.parent
TABLE = ROOT / "cells" / "settings.toml"

WIDTHS = {"gr_xor2_1": 9, "gr_maj3_1": 11, "gr_ha_1": 15, "gr_fa_1": 22}


def test_every_library_cell_has_a_row():
    rows = {found.cell: found for found in settings.check_table(TABLE)}
    for name in WIDTHS:
        assert rows[name].routing == "first"
    assert rows["gr_fa_dpl_1"].routing == "second"
    assert rows["gr_fa_dpl_1"].width_sites == 27


@pytest.mark.parametrize("name", sorted(WIDTHS))
def test_static_cell_rebuilds_at_its_width_and_counts(name, tmp_path):
    layout = build.build(name, tmp_path, source=ROOT / "cells")
    summary = json.loads((tmp_path / "solve" / f"{name}.json").read_text())
    assert summary["routing"] == "first"
    assert layout.width // 460 == WIDTHS[name] and summary["sites"] == WIDTHS[name]

    # the table's measured column is this build's largest single solve of each model
    row = settings.load(name, TABLE)
    for stage in settings.STAGES:
        found = summary["solves"][stage]
        assert (found["largest_z3_rlimit"], found["largest_cpsat_conflicts"]) == \
            (row.measured[stage].z3_rlimit, row.measured[stage].cpsat_conflicts), stage
