# Per-cell generator settings: values, budget rounding and every refused input.

import re
from pathlib import Path

import pytest

from grapl.settings import SettingsError, check_table, expected_budget, load
from grapl.solve import Budget

CASES = Path(__file__).resolve().parent / "cases" / "settings"
GOOD = CASES / "good.toml"


def edited(tmp_path, old, new, source=GOOD):
    """A copy of source with the one occurrence of old replaced by new."""
    text = source.read_text()
    assert text.count(old) == 1, f"'{old}' is not in {source.name} exactly once"
    path = tmp_path / "settings.toml"
    path.write_text(text.replace(old, new))
    return path


# good file

def test_both_models_load():
    first = load("nand2", GOOD)
    assert first.routing == "first"
    assert first.width_sites is None
    assert first.split is True
    assert first.budgets == {
        "place": Budget(1_000_000, 1000),
        "route": Budget(1_200_000, 1300),
        "compact": Budget(1_000_000, 1000),
    }
    assert first.measured["place"] == Budget(12_345, 10)
    assert first.measured["compact"] == Budget(0, 0)
    assert first.measured_in.startswith("not measured")

    second = load("dpl_xor2", GOOD)
    assert second.routing == "second"
    assert second.width_sites == 9
    assert second.split is False
    assert second.budgets == {
        "place": Budget(10_000_000, 120_000),
        "route": Budget(6_100_000, 5200),
        "compact": Budget(2_100_000, 1100),
    }
    assert second.measured["route"] == Budget(2_020_738, 1701)


def test_first_model_takes_optional_width(tmp_path):
    path = edited(tmp_path, 'routing = "first"', 'routing = "first"\nwidth_sites = 4')
    assert load("nand2", path).width_sites == 4


# budget rounding

@pytest.mark.parametrize("measured, margin, floor, budget", [
    (33_333, 3, 1, 100_000),
    (40_000, 3, 1, 120_000),
    (40_001, 3, 1, 130_000),
    (12_345, 3, 1, 38_000),
    (995, 1, 1, 1000),
    (101, 1, 1, 110),
    (100, 1, 1, 100),
    (33, 3, 1, 99),
    (0, 3, 1000, 1000),
    (0, 3, 1, 1),
])
def test_rounding(measured, margin, floor, budget):
    assert expected_budget(measured, margin, floor) == budget


@pytest.mark.parametrize("measured, floor, budget", [
    (333_334, 1_000_000, 1_100_000),
    (333_333, 1_000_000, 1_000_000),
    (300_000, 1_000_000, 1_000_000),
    (333_334, 1_099_999, 1_100_000),
    (333_334, 1_100_001, 1_100_001),
])
def test_floor_against_product(measured, floor, budget):
    assert expected_budget(measured, 3, floor) == budget


# refused inputs

GARBLED = [
    # file terms
    ("nand2", "margin = 3\n", "", "no margin"),
    ("nand2", "margin = 3", "margin = 0", "margin = 0 is not a positive integer"),
    ("nand2", "margin = 3", "margin = -3", "margin = -3 is not a positive integer"),
    ("nand2", "margin = 3", "margin = 3.0", "margin = 3.0 is not a positive integer"),
    ("nand2", "margin = 3", "margin = true", "margin = True is not a positive integer"),
    ("nand2", "floor = { z3_rlimit = 1000000, cpsat_conflicts = 1000 }\n", "", "no floor"),
    ("nand2", "floor = { z3_rlimit = 1000000", "floor = { z3_rlimit = 0", "floor.z3_rlimit = 0 is below 1"),
    ("nand2", "floor = { z3_rlimit = 1000000, cpsat_conflicts = 1000 }",
     "floor = { z3_rlimit = 1000000, cpsat_conflicts = -1 }", "floor.cpsat_conflicts = -1 is below 1"),
    ("nand2", "floor = { z3_rlimit = 1000000, cpsat_conflicts = 1000 }",
     "floor = { z3_rlimit = 1000000 }", "floor has no cpsat_conflicts"),
    ("nand2", "floor = { z3_rlimit = 1000000, cpsat_conflicts = 1000 }",
     "floor = { z3_rlimit = 1000000, cpsat_conflicts = 1000, spare = 1 }", "floor has unknown key spare"),
    ("nand2", "floor = { z3_rlimit = 1000000, cpsat_conflicts = 1000 }", "floor = 1000000", "floor is not a table"),

    # syntax and missing cells
    ("nand2", 'routing = "first"', "routing = first", "Invalid value"),
    ("nand2", "[dpl_xor2]", "[dpl_xor2", "Expected ']'"),
    ("nor2", "", "", "no settings table for the cell"),
    ("floor", "", "", "no settings table for the cell"),

    # routing model and width
    ("nand2", 'routing = "first"\n', "", "no routing"),
    ("nand2", 'routing = "first"', 'routing = "third"', "routing = 'third' is neither"),
    ("nand2", 'routing = "first"', "routing = 1", "routing = 1 is neither"),
    ("dpl_xor2", "width_sites = 9\n", "", "second-model routing needs width_sites"),
    ("dpl_xor2", "width_sites = 9", "width_sites = 0", "width_sites = 0 is not a positive integer"),
    ("dpl_xor2", "width_sites = 9", "width_sites = -9", "width_sites = -9 is not a positive integer"),
    ("dpl_xor2", "width_sites = 9", 'width_sites = "9"', "width_sites = '9' is not a positive integer"),
    ("dpl_xor2", "width_sites = 9", "width_sites = 9.0", "width_sites = 9.0 is not a positive integer"),
    ("dpl_xor2", "width_sites = 9", "width_sites = true", "width_sites = True is not a positive integer"),
    ("nand2", 'routing = "first"', 'routing = "first"\nwidth_sites = 0', "width_sites = 0 is not"),
    ("dpl_xor2", "split = false", 'split = "no"', "split = 'no' is not true or false"),
    ("dpl_xor2", "split = false", "split = 0", "split = 0 is not true or false"),

    # run that measured the counts
    ("nand2", 'routing = "first"\nmeasured_in = "not measured, counts made up to test the reader"',
     'routing = "first"', "measured_in must name the run"),
    ("dpl_xor2", 'split = false\nmeasured_in = "not measured, counts made up to test the reader"',
     'split = false\nmeasured_in = ""', "measured_in must name the run"),
    ("dpl_xor2", 'split = false\nmeasured_in = "not measured, counts made up to test the reader"',
     "split = false\nmeasured_in = 2026", "measured_in must name the run"),

    # unknown keys
    ("nand2", 'routing = "first"', 'routing = "first"\nspare = 1', "unknown key spare"),
    ("nand2", "place   = { measured = { z3_rlimit = 12345", "placement = { measured = { z3_rlimit = 12345",
     "unknown key placement"),
    ("nand2", "cpsat_conflicts = 1300 } }", "cpsat_conflicts = 1300 }, spare = 1 }", "route has unknown key spare"),
    ("nand2", "z3_rlimit = 400000", "z3_rlimits = 400000", "route.measured has unknown key z3_rlimits"),
    ("nand2", "z3_rlimit = 1200000", "z3_rlimit = 1200000, spare = 1", "route.budget has unknown key spare"),

    # missing entries and parts
    ("nand2", "place   = { measured = { z3_rlimit = 12345", "# place   = { measured = { z3_rlimit = 12345",
     "no place entry"),
    ("nand2", "route   = { measured = { z3_rlimit = 400000", "# route   = { measured = { z3_rlimit = 400000",
     "no route entry"),
    ("nand2", "compact = { measured = { z3_rlimit = 0,", "# compact = { measured = { z3_rlimit = 0,",
     "no compact entry"),
    ("nand2", "route   = { measured = { z3_rlimit = 400000, cpsat_conflicts = 420 }, ", "route   = { ",
     "route has no measured"),
    ("nand2", ", budget = { z3_rlimit = 1200000, cpsat_conflicts = 1300 }", "", "route has no budget"),
    ("dpl_xor2", "compact = { measured = { z3_rlimit = 700000, cpsat_conflicts = 334 }, budget = { "
     "z3_rlimit = 2100000, cpsat_conflicts = 1100 } }", "compact = 3", "compact is not a table"),
    ("dpl_xor2", "compact = { measured = { z3_rlimit = 700000, cpsat_conflicts = 334 }",
     "compact = { measured = 700000", "compact.measured is not a table"),

    # counts
    ("nand2", "z3_rlimit = 400000, ", "", "route.measured has no z3_rlimit"),
    ("nand2", ", cpsat_conflicts = 1300", "", "route.budget has no cpsat_conflicts"),
    ("nand2", "cpsat_conflicts = 420", 'cpsat_conflicts = "420"', "route.measured.cpsat_conflicts = '420' is not"),
    ("nand2", "cpsat_conflicts = 420", "cpsat_conflicts = 420.0", "route.measured.cpsat_conflicts = 420.0 is not"),
    ("nand2", "cpsat_conflicts = 420", "cpsat_conflicts = true", "route.measured.cpsat_conflicts = True is not"),
    ("nand2", "z3_rlimit = 1200000", "z3_rlimit = 1.2e6", "route.budget.z3_rlimit = 1200000.0 is not"),
    ("nand2", "cpsat_conflicts = 420", "cpsat_conflicts = -420", "route.measured.cpsat_conflicts = -420 is below 0"),
    ("nand2", "cpsat_conflicts = 1300", "cpsat_conflicts = 0", "route.budget.cpsat_conflicts = 0 is below 1"),
    ("nand2", "z3_rlimit = 400000, cpsat_conflicts = 420 }, budget = { z3_rlimit = 1200000",
     "z3_rlimit = 1433333334, cpsat_conflicts = 420 }, budget = { z3_rlimit = 4300000000",
     "route.budget.z3_rlimit = 4300000000 is above z3's limit of 4294967295"),
]


@pytest.mark.parametrize("cell, old, new, message", GARBLED)
def test_garbled_settings_fail(tmp_path, cell, old, new, message):
    path = edited(tmp_path, old, new) if old else GOOD
    with pytest.raises(SettingsError, match=re.escape(message)) as error:
        load(cell, path)
    assert str(error.value).startswith(f"{path}: {cell}: ")


def test_missing_file_fails(tmp_path):
    path = tmp_path / "none.toml"
    with pytest.raises(SettingsError, match=re.escape(f"{path}: nand2: no settings file")):
        load("nand2", path)


@pytest.mark.parametrize("old, new", [
    ("z3_rlimit = 1200000", "z3_rlimit = 1199999"),
    ("z3_rlimit = 1200000", "z3_rlimit = 1200001"),
    ("cpsat_conflicts = 1300", "cpsat_conflicts = 1299"),
    ("cpsat_conflicts = 1300", "cpsat_conflicts = 1301"),
    ("cpsat_conflicts = 10 }, budget = { z3_rlimit = 1000000, cpsat_conflicts = 1000 }",
     "cpsat_conflicts = 10 }, budget = { z3_rlimit = 1000000, cpsat_conflicts = 999 }"),
    ("cpsat_conflicts = 10 }, budget = { z3_rlimit = 1000000, cpsat_conflicts = 1000 }",
     "cpsat_conflicts = 10 }, budget = { z3_rlimit = 1000000, cpsat_conflicts = 1001 }"),
    ("z3_rlimit = 12345, cpsat_conflicts = 10 }, budget = { z3_rlimit = 1000000",
     "z3_rlimit = 12345, cpsat_conflicts = 10 }, budget = { z3_rlimit = 999999"),
])
def test_budget_off_by_one_fails(tmp_path, old, new):
    with pytest.raises(SettingsError, match=r"nand2: (route|place)\.budget\.\w+ = \d+, but margin 3 on measured"):
        load("nand2", edited(tmp_path, old, new))


@pytest.mark.parametrize("old, new", [
    ("cpsat_conflicts = 1100", "cpsat_conflicts = 1000"),
    ("cpsat_conflicts = 1100", "cpsat_conflicts = 1099"),
    ("cpsat_conflicts = 1100", "cpsat_conflicts = 1101"),
])
def test_budget_just_over_floor_off_by_one_fails(tmp_path, old, new):
    with pytest.raises(SettingsError, match="dpl_xor2: compact.budget.cpsat_conflicts"):
        load("dpl_xor2", edited(tmp_path, old, new))


def test_budget_around_z3_limit(tmp_path):
    below = edited(tmp_path, "z3_rlimit = 400000, cpsat_conflicts = 420 }, budget = { z3_rlimit = 1200000",
                   "z3_rlimit = 1400000000, cpsat_conflicts = 420 }, budget = { z3_rlimit = 4200000000")
    assert load("nand2", below).budgets["route"].z3_rlimit == 4_200_000_000

    at_limit = CASES / "floor_at_cap.toml"
    assert load("nand2", at_limit).budgets["compact"].z3_rlimit == 2**32 - 1
    path = tmp_path / "over.toml"
    path.write_text(at_limit.read_text().replace("4294967295", "4294967296"))
    with pytest.raises(SettingsError, match="place.budget.z3_rlimit = 4294967296 is above z3's limit"):
        load("nand2", path)


# whole table

def test_check_table_loads_every_cell():
    found = check_table(GOOD)
    assert [settings.cell for settings in found] == ["nand2", "dpl_xor2"]
    assert [settings.routing for settings in found] == ["first", "second"]


def test_check_table_names_the_garbled_cell():
    path = CASES / "garbled.toml"
    assert load("nand2", path).routing == "first"
    with pytest.raises(SettingsError) as error:
        check_table(path)
    assert str(error.value) == f"{path}: dpl_xor2: second-model routing needs width_sites"


def test_check_table_lists_every_bad_cell(tmp_path):
    path = edited(tmp_path, 'routing = "first"', 'routing = "third"', source=CASES / "garbled.toml")
    with pytest.raises(SettingsError) as error:
        check_table(path)
    assert str(error.value).splitlines() == [
        f"{path}: nand2: routing = 'third' is neither 'first' nor 'second'",
        f"{path}: dpl_xor2: second-model routing needs width_sites",
    ]


def test_check_table_refuses_empty_missing_or_stray(tmp_path):
    with pytest.raises(SettingsError, match="no settings file"):
        check_table(tmp_path / "none.toml")

    empty = tmp_path / "empty.toml"
    empty.write_text("margin = 3\nfloor = { z3_rlimit = 1000000, cpsat_conflicts = 1000 }\n")
    with pytest.raises(SettingsError, match="no cell tables"):
        check_table(empty)

    stray = edited(tmp_path, "margin = 3", "margin = 3\nmargins = 3")
    with pytest.raises(SettingsError, match="unknown top-level key margins"):
        check_table(stray)

    with pytest.raises(SettingsError, match="Invalid value"):
        check_table(edited(tmp_path, 'routing = "first"', "routing = first"))
