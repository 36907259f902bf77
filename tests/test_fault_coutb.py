# The cut carry-bar fault applies to a copy of the package and takes away coutb's shapes only.

from pathlib import Path

import pytest

from fault_copy import clean_and_patched, draw

ROOT = Path(__file__).resolve().parent.parent
PATCH = ROOT / "tests" / "faults" / "cut_coutb.patch"


@pytest.fixture(scope="module")
def copies(tmp_path_factory):
    return clean_and_patched(tmp_path_factory, PATCH)


def test_patch_says_it_is_a_test_bug():
    assert PATCH.read_text().splitlines()[0].lower().startswith("deliberate test bug")


def test_patched_adder_loses_li1_of_coutb_only(copies):
    clean, faulty = (sorted(draw(folder, "gr_fa_1")) for folder in copies)
    missing = set(clean) - set(faulty)
    assert missing and not set(faulty) - set(clean)
    assert {(box[0], box[5]) for box in missing} == {("li1", "coutb")}


def test_patched_build_leaves_other_cells_alone(copies):
    clean, faulty = (sorted(draw(folder, "gr_ha_1")) for folder in copies)
    assert clean == faulty
