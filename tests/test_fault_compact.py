# The compaction fault applies to a copy of the package and changes the cell it draws.

import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PATCH = ROOT / "tests" / "faults" / "compact_licon_gate.patch"
CELL = "gr_xor2_1"

DRAW = f"""
import json
from grapl import cell
from grapl.build import BUDGETS
layout = cell.generate("cells/{CELL}.spice", BUDGETS)
print(json.dumps([[b.layer, b.x0, b.y0, b.x1, b.y1] for b in layout.drawing.rects]))
"""


def copy_package(folder):
    shutil.copytree(ROOT / "grapl", folder / "grapl", ignore=shutil.ignore_patterns("__pycache__"))
    (folder / "cells").mkdir()
    shutil.copy(ROOT / "cells" / f"{CELL}.spice", folder / "cells")
    return folder


def draw(folder):
    done = subprocess.run([sys.executable, "-c", DRAW], cwd=folder, capture_output=True, text=True,
                          env={"PYTHONPATH": str(folder), "PATH": "/usr/bin:/bin"})
    assert done.returncode == 0, done.stderr
    return [tuple(box) for box in json.loads(done.stdout)]


def overlaps(a, b):
    return a[1] < b[3] and b[1] < a[3] and a[2] < b[4] and b[2] < a[4]


@pytest.fixture(scope="module")
def layouts(tmp_path_factory):
    clean = copy_package(tmp_path_factory.mktemp("clean"))
    faulty = copy_package(tmp_path_factory.mktemp("faulty"))
    done = subprocess.run(["patch", "-p1", "--forward", "--batch", "-i", str(PATCH)], cwd=faulty,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return draw(clean), draw(faulty)


def test_patch_says_it_is_a_test_bug():
    assert PATCH.read_text().splitlines()[0].lower().startswith("deliberate test bug")


def test_patched_build_differs(layouts):
    clean, faulty = layouts
    assert sorted(clean) != sorted(faulty)


def test_patched_build_puts_a_diffusion_licon_on_poly(layouts):
    for boxes, expected in zip(layouts, (False, True)):
        licons = [b for b in boxes if b[0] == "licon"]
        poly = [b for b in boxes if b[0] == "poly"]
        diff = [b for b in boxes if b[0] == "diff"]
        on_both = any(overlaps(c, p) and any(overlaps(c, d) for d in diff) for c in licons for p in poly)
        assert on_both == expected
