# Cell generator: template limits, pins on the router's grid, repeatable output and the LEF.

from pathlib import Path

import pytest

from grapl import cell, function, lef
from grapl.build import BUDGETS
from grapl.template import HEIGHT, MCON_HALF, PIN_GRID_Y, RAIL_OFFSET, SITE

CASES = Path(__file__).parent / "cases" / "cells"
CELLS = Path(__file__).parent.parent / "cells"


@pytest.fixture(scope="module")
def nand2():
    return cell.generate(CASES / "nand2.spice", BUDGETS)


def test_lvt_devices_are_refused():
    with pytest.raises(cell.CellError, match="XN1 are nfet_01v8_lvt"):
        cell.generate(CASES / "inv_lvt.spice", BUDGETS)


def test_two_p_widths_are_refused():
    with pytest.raises(cell.CellError, match=r"one p width a cell, the schematic has \[0.42, 0.55\]"):
        cell.generate(CASES / "nand2_mixed.spice", BUDGETS)


def test_widths_past_the_channel_limit_are_refused():
    with pytest.raises(cell.CellError, match="no channel track"):
        cell.generate(CASES / "inv_wide.spice", BUDGETS)


def test_width_is_whole_sites(nand2):
    assert nand2.width % SITE == 0
    assert nand2.drawing.bbox("areaid_sc") == (0, 0, nand2.width, HEIGHT)


def pin_points(boxes):
    """Router grid points (x, y) where a whole mcon fits on one li1 rectangle."""
    found = set()
    for box in boxes:
        for x in range(RAIL_OFFSET, box.x1, SITE):
            for y in PIN_GRID_Y:
                if box.x0 <= x - MCON_HALF and x + MCON_HALF <= box.x1 \
                        and box.y0 <= y - MCON_HALF and y + MCON_HALF <= box.y1:
                    found.add((x, y))
    return found


@pytest.mark.parametrize("pin", ["A", "B", "Y"])
def test_every_pin_holds_two_grid_points_in_one_column(nand2, pin):
    points = pin_points(nand2.pins[pin])
    columns = {}
    for x, y in points:
        columns.setdefault(x, set()).add(y)
    assert any(len(rows) >= 2 for rows in columns.values())


def test_rebuild_writes_the_same_gds(tmp_path):
    first = cell.generate(CASES / "nand2.spice", BUDGETS)
    second = cell.generate(CASES / "nand2.spice", BUDGETS)
    first.drawing.write_gds(tmp_path / "a.gds")
    second.drawing.write_gds(tmp_path / "b.gds")
    assert (tmp_path / "a.gds").read_bytes() == (tmp_path / "b.gds").read_bytes()


def test_lef_lists_size_pins_and_covers_all_li1(nand2, tmp_path):
    path = tmp_path / "nand2.lef"
    lef.write(nand2, path, ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"],
              function.load("nand2", CASES / "functions.toml"))
    text = path.read_text()
    assert f"SIZE {nand2.width / 1000:.3f} BY 2.720 ;" in text
    for pin in ("A", "B", "Y", "VGND", "VNB", "VPB", "VPWR"):
        assert f"  PIN {pin}\n" in text
    rects = text.count("RECT")
    li1 = len({(b.x0, b.y0, b.x1, b.y1) for b in nand2.drawing.on("li1")})
    assert rects >= li1


def test_lef_refuses_a_port_the_function_does_not_name(nand2, tmp_path):
    with pytest.raises(ValueError, match="nand2: port Z is not named in the cell's function"):
        lef.write(nand2, tmp_path / "bad.lef", ["A", "B", "Y", "Z"], function.load("nand2", CASES / "functions.toml"))


@pytest.mark.parametrize("name", ["gr_xor2_1", "gr_maj3_1"])
def test_library_cells_build(name):
    layout = cell.generate(CELLS / f"{name}.spice", BUDGETS)
    assert layout.width % SITE == 0
    assert layout.solves["place"]["solves"] >= 1
