# The lvtn.9 check's printed closest approach, with two hvtp boxes in both orders.

import os
import re
import subprocess
import tomllib
from pathlib import Path

import gdstk
import pytest

HERE = Path(__file__).resolve().parent
CASES = tomllib.loads((HERE.parents[1] / "tests" / "cases" / "review" / "lvtn9_cases.toml").read_text())["closest"]


def run(tmp_path, lvtn, boxes):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell("pair")
    cell.add(gdstk.rectangle(lvtn[:2], lvtn[2:], layer=125, datatype=44))
    for box in boxes:
        cell.add(gdstk.rectangle(box[:2], box[2:], layer=78, datatype=44))
    path = tmp_path / "pair.gds"
    library.write_gds(str(path))
    python = os.environ.get("PYTHON_EXE")
    assert python, "PYTHON_EXE must name a Python with the klayout module"
    return subprocess.run([python, str(HERE / "lvtn_hvtp.py"), str(path), "pair"],
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)


def closest(output):
    match = re.search(r"^lvtn\.9 pair: (\d+) violations, closest lvtn to hvtp (\S+) um$", output, re.M)
    assert match, output
    return int(match.group(1)), match.group(2)


@pytest.mark.parametrize("order", ["as listed", "reversed"])
@pytest.mark.parametrize("case", CASES, ids=[case["name"] for case in CASES])
def test_closest_of_two(tmp_path, case, order):
    boxes = case["hvtp"] if order == "as listed" else case["hvtp"][::-1]
    result = run(tmp_path, case["lvtn"], boxes)
    violations, distance = closest(result.stdout)
    assert distance == case["closest"]
    clean = float(case["closest"]) >= 0.38
    assert result.returncode == (0 if clean else 1)
    assert (violations == 0) == clean
