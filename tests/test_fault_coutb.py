# The cut carry-bar fault applies to a copy of the package and takes away coutb's shapes only.

import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PATCH = ROOT / "tests" / "faults" / "cut_coutb.patch"

DRAW = """
import json, sys
from grapl import cell
from grapl.build import BUDGETS
layout = cell.generate(f"cells/{sys.argv[1]}.spice", BUDGETS)
print(json.dumps([[b.layer, b.x0, b.y0, b.x1, b.y1, b.net] for b in layout.drawing.rects]))
"""


def copy_package(folder):
    shutil.copytree(ROOT / "grapl", folder / "grapl", ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(ROOT / "cells", folder / "cells")
    return folder


def draw(folder, name):
    done = subprocess.run([sys.executable, "-c", DRAW, name], cwd=folder, capture_output=True, text=True,
                          env={"PYTHONPATH": str(folder), "PATH": "/usr/bin:/bin"})
    assert done.returncode == 0, done.stderr
    return sorted(tuple(box) for box in json.loads(done.stdout))


@pytest.fixture(scope="module")
def copies(tmp_path_factory):
    clean = copy_package(tmp_path_factory.mktemp("clean"))
    faulty = copy_package(tmp_path_factory.mktemp("faulty"))
    done = subprocess.run(["patch", "-p1", "--forward", "--batch", "-i", str(PATCH)], cwd=faulty,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return clean, faulty


def test_patch_says_it_is_a_test_bug():
    assert PATCH.read_text().splitlines()[0].lower().startswith("deliberate test bug")


def test_patched_adder_loses_li1_of_coutb_only(copies):
    clean, faulty = (draw(folder, "gr_fa_1") for folder in copies)
    missing = set(clean) - set(faulty)
    assert missing and not set(faulty) - set(clean)
    assert {(box[0], box[5]) for box in missing} == {("li1", "coutb")}


def test_patched_build_leaves_other_cells_alone(copies):
    clean, faulty = (draw(folder, "gr_ha_1") for folder in copies)
    assert clean == faulty
