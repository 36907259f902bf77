# The via-enclosure fault applies to a copy of the package and changes the via stack it draws.

import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PATCH = ROOT / "tests" / "faults" / "via_enclosure.patch"

DRAW = """
import json
from grapl.prims import via_primitive
print(json.dumps([[b.layer, b.x0, b.y0, b.x1, b.y1] for b in via_primitive().rects]))
"""


def copy_package(folder):
    shutil.copytree(ROOT / "grapl", folder / "grapl", ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(ROOT / "cells" / "prim", folder / "cells" / "prim")
    return folder


def apply(patch, folder):
    return subprocess.run(["patch", "-p1", "--forward", "--batch", "-i", str(patch)], cwd=folder,
                          capture_output=True, text=True)


def draw(folder):
    done = subprocess.run([sys.executable, "-c", DRAW], cwd=folder, capture_output=True, text=True,
                          env={"PYTHONPATH": str(folder), "PATH": "/usr/bin:/bin"})
    assert done.returncode == 0, done.stderr
    return {layer: (x0, y0, x1, y1) for layer, x0, y0, x1, y1 in json.loads(done.stdout)}


@pytest.fixture(scope="module")
def stacks(tmp_path_factory):
    clean = copy_package(tmp_path_factory.mktemp("clean"))
    faulty = copy_package(tmp_path_factory.mktemp("faulty"))
    done = apply(PATCH, faulty)
    assert done.returncode == 0, done.stdout + done.stderr
    return draw(clean), draw(faulty)


def test_patch_says_it_is_a_test_bug():
    assert PATCH.read_text().splitlines()[0].lower().startswith("deliberate test bug")


def test_patched_stack_differs_only_in_met1(stacks):
    clean, faulty = stacks
    assert clean["met1"] != faulty["met1"]
    assert {k: v for k, v in clean.items() if k != "met1"} == {k: v for k, v in faulty.items() if k != "met1"}


def test_patched_stack_lowers_the_side_enclosure(stacks):
    clean, faulty = stacks
    cut = clean["mcon"]
    assert cut[0] - clean["met1"][0] == 30
    assert cut[0] - faulty["met1"][0] == 20
    assert faulty["met1"][2] - cut[2] == 20


def test_patch_that_does_not_fit_fails(tmp_path):
    folder = copy_package(tmp_path)
    garbled = tmp_path / "garbled.patch"
    garbled.write_text(PATCH.read_text().replace('nm(rule("791_m1.4"))', 'nm(rule("m1.99"))'))
    assert apply(garbled, folder).returncode != 0
