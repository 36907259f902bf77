# A build folder of synthetic characterisation results and LEF, for the view-writer tests.

import shutil
from pathlib import Path

CASES = Path(__file__).resolve().parent / "cases" / "views"
CORNERS = ["tt_025C_0v50", "ss_n40C_0v50"]
PRINTED = 6e-6


def out_folder(tmp_path):
    out = tmp_path / "build"
    shutil.copytree(CASES / "char", out / "char")
    shutil.copytree(CASES / "lef", out / "lef")
    return out
