# The signoff configurations of the test cells must stay readable by signoff.

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CONFIGS = [
    ROOT / "tests" / "cases" / "review" / "lvtn.toml",
    ROOT / "tests" / "cases" / "cells" / "edge.toml",
    ROOT / "tests" / "cases" / "cells" / "generator.toml",
]


@pytest.mark.parametrize("config", CONFIGS, ids=lambda path: path.stem)
def test_review_config_validates(config):
    signoff = shutil.which("signoff")
    assert signoff, "signoff is not on PATH"
    result = subprocess.run([signoff, "validate", str(config)], cwd=ROOT,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    assert result.returncode == 0, result.stdout
    assert "valid" in result.stdout, result.stdout
