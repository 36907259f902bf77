# Copies of the package for the fault tests: one clean, one with a fault's patch applied.

import json
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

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


def copy_project(folder):
    """The package, its cells, benches, sign-off files and tests: enough to run any unit test."""
    for name in ("grapl", "cells", "sim", "signoff", "tests"):
        shutil.copytree(ROOT / name, folder / name, ignore=shutil.ignore_patterns("__pycache__", ".pytest_cache"))
    shutil.copy(ROOT / "pyproject.toml", folder)
    return folder


def apply_patch(folder, patch):
    done = subprocess.run(["patch", "-p1", "--forward", "--batch", "-i", str(patch)], cwd=folder,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return folder


def clean_and_patched(tmp_path_factory, patch):
    """Two copies of the package, the second with patch applied."""
    clean = copy_package(tmp_path_factory.mktemp("clean"))
    faulty = apply_patch(copy_package(tmp_path_factory.mktemp("faulty")), patch)
    return clean, faulty


def draw(folder, name):
    """Every rectangle of the cell as a copy draws it: (layer, x0, y0, x1, y1, net)."""
    done = subprocess.run([sys.executable, "-c", DRAW, name], cwd=folder, capture_output=True, text=True,
                          env={"PYTHONPATH": str(folder), "PATH": "/usr/bin:/bin"})
    assert done.returncode == 0, done.stderr
    return [tuple(box) for box in json.loads(done.stdout)]
