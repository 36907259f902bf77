# The review configuration of the lvtn test cells must stay readable by signoff.

import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "tests" / "cases" / "review" / "lvtn.toml"


def test_review_config_validates():
    signoff = shutil.which("signoff")
    assert signoff, "signoff is not on PATH"
    result = subprocess.run([signoff, "validate", str(CONFIG)], cwd=ROOT,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    assert result.returncode == 0, result.stdout
    assert "valid" in result.stdout, result.stdout
