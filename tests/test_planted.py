# Each repaired test fails at its own assertion on a copy of the project with its planted fault.

import os
import subprocess
import sys
from pathlib import Path

import pytest

from fault_copy import apply_patch, copy_project

ROOT = Path(__file__).resolve().parent.parent
FAULTS = ROOT / "tests" / "faults"

# patch, test, and the start of the assertion that must fail
PLANTED = [
    ("char_capacitance_doubled",
     "tests/test_char.py::test_missed_cell_has_no_arcs_and_keeps_capacitance_and_leakage",
     'assert written["capacitance"]["A"]["rise"] == pytest.approx'),
    ("char_capacitance_doubled", "tests/test_char.py::test_inverter_at_tt",
     'assert [row["agrees"] for row in rows] == [True, True]'),
    ("char_leakage_unit",
     "tests/test_char.py::test_missed_cell_has_no_arcs_and_keeps_capacitance_and_leakage",
     'assert [row["power"] for row in written["leakage"]] == pytest.approx'),
    ("char_fall_energy_doubled", "tests/test_char.py::test_energy_is_mean_over_sides_less_leakage_and_load",
     'assert arc["fall_energy"][0][column] == pytest.approx'),
    ("char_load_energy_halved", "tests/test_char.py::test_energy_is_mean_over_sides_less_leakage_and_load",
     'assert arc["rise_energy"][0][column] == pytest.approx'),
    ("char_fall_energy_doubled", "tests/test_char_hand.py::test_reduced_grid_tables_follow_the_index",
     'assert arc["fall_energy"][0] == pytest.approx'),
    ("char_load_energy_halved", "tests/test_char_hand.py::test_reduced_grid_tables_follow_the_index",
     'assert arc["rise_energy"][0] == pytest.approx'),
    ("char_speed_smallest", "tests/test_char.py::test_speed_is_the_slowest_of_unequal_transitions",
     'assert results.assemble(plan, values, "n", 1.0)["speed"] == 1e-7'),
    ("char_speed_first", "tests/test_char.py::test_speed_is_the_slowest_of_unequal_transitions",
     'assert results.assemble(plan, values, "n", 1.0)["speed"] == 1e-7'),
    ("char_speed_last", "tests/test_char.py::test_speed_is_the_slowest_of_unequal_transitions",
     'assert results.assemble(plan, values, "n", 1.0)["speed"] == 1e-7'),
    ("corner_without_name", "tests/test_char.py::test_corner_without_a_name_fails",
     "with pytest.raises(CharError"),
    ("liberty_pin_capacitance_halved", "tests/test_liberty.py::test_reader_converts_other_units",
     'assert cell["pins"]["A"]["rise_capacitance"] == pytest.approx'),
    ("liberty_load_index_doubled", "tests/test_liberty.py::test_reader_converts_other_units",
     'assert arc["cell_rise"]["load"] == pytest.approx'),
    ("liberty_energy_unit_slip", "tests/test_liberty.py::test_reader_converts_other_units",
     'assert cell["pins"]["X"]["internal_power"][0]["rise_energy"]["values"][0][0] == pytest.approx'),
    ("sizing_vpb_current_sign", "tests/test_size.py::test_read_levels",
     'assert levels[0]["IVPB"] == pytest.approx'),
    ("sizing_energy_rises_only", "tests/test_size.py::test_two_outputs_share_the_step_energy",
     'assert result["energy"] == pytest.approx'),
    ("lef_li1_left_out", "tests/test_cell.py::test_lef_lists_size_pins_and_covers_all_li1",
     "assert not missing"),
]



def failing_lines(output):
    """The source lines that pytest marks with '>' in its tracebacks."""
    return [line[1:].strip() for line in output.splitlines() if line.startswith(">")]


def run_test(folder, test):
    """pytest's exit code and output for one test of the copy in folder."""
    environment = dict(os.environ, PYTHONPATH=str(folder))
    done = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", test], cwd=folder,
                          env=environment, capture_output=True, text=True)
    return done.returncode, done.stdout + done.stderr


def fails_at(code, output, assertion):
    # exit 1 is "tests failed", where 2 to 5 are a usage error, an interrupt or no test collected
    return code == 1 and any(line.startswith(assertion) for line in failing_lines(output))


@pytest.mark.parametrize("patch", sorted({patch for patch, _, _ in PLANTED}))
def test_patch_says_it_is_a_test_bug(patch):
    assert (FAULTS / f"{patch}.patch").read_text().splitlines()[0] == "Deliberate test bug: not part of the product."


@pytest.mark.parametrize("patch, test, assertion", PLANTED, ids=[f"{patch}-{test.split('::')[1]}"
                                                               for patch, test, _ in PLANTED])
def test_planted_fault_fails_its_test(tmp_path, patch, test, assertion):
    folder = apply_patch(copy_project(tmp_path), FAULTS / f"{patch}.patch")
    code, output = run_test(folder, test)
    assert fails_at(code, output, assertion), output


def test_unpatched_copy_passes_and_is_no_catch(tmp_path):
    [(test, assertion)] = [(test, assertion) for patch, test, assertion in PLANTED if patch == "sizing_vpb_current_sign"]
    code, output = run_test(copy_project(tmp_path), test)
    assert code == 0 and not fails_at(code, output, assertion), output


def test_missing_patch_or_unknown_test_fails(tmp_path):
    folder = copy_project(tmp_path)
    with pytest.raises(AssertionError, match="nokit_fault.patch"):
        apply_patch(folder, FAULTS / "nokit_fault.patch")
    code, output = run_test(folder, "tests/test_size.py::test_nokit")
    assert code == 4 and not fails_at(code, output, "assert")


def test_failing_lines_reads_only_marked_lines():
    output = "    def test():\n>       assert a == 1\nE       assert 2 == 1\n"
    assert failing_lines(output) == ["assert a == 1"]
    assert failing_lines("1 passed in 0.1s\n") == []
    assert fails_at(1, output, "assert a == 1") and not fails_at(1, output, "assert b")
    assert not fails_at(2, output, "assert a == 1")
