# The compaction fault applies to a copy of the package and changes the cell it draws.

from pathlib import Path

import pytest

from fault_copy import clean_and_patched, draw

ROOT = Path(__file__).resolve().parent.parent
PATCH = ROOT / "tests" / "faults" / "compact_licon_gate.patch"
CELL = "gr_xor2_1"


def overlaps(a, b):
    return a[1] < b[3] and b[1] < a[3] and a[2] < b[4] and b[2] < a[4]


@pytest.fixture(scope="module")
def layouts(tmp_path_factory):
    # boxes compare by layer and place alone
    return [[box[:5] for box in draw(folder, CELL)] for folder in clean_and_patched(tmp_path_factory, PATCH)]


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
