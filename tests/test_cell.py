# Cell generator: template limits, pins on the router's grid, repeatable output and the LEF.

import re
from pathlib import Path

import pytest

from grapl import cell, function, lef
from grapl.build import BUDGETS
from grapl.template import HEIGHT, MCON_HALF, PIN_GRID_Y, RAIL_OFFSET, SITE, split_contacts, width_limit

CASES = Path(__file__).parent / "cases" / "cells"
CELLS = Path(__file__).parent.parent / "cells"


@pytest.fixture(scope="module")
def nand2():
    return cell.generate(CASES / "nand2.spice", BUDGETS)


def test_lvt_devices_are_refused():
    with pytest.raises(cell.CellError, match="XN1 are nfet_01v8_lvt"):
        cell.generate(CASES / "inv_lvt.spice", BUDGETS)


def gates(layout, row):
    """(x0, x1, diffusion height) of every poly rectangle over the row's diffusion, left to right."""
    found = set()
    for poly in layout.drawing.on("poly"):
        for diff in layout.drawing.on("diff"):
            if (diff.y0 > 1300) != (row == "p") or not (poly.x0 >= diff.x0 and poly.x1 <= diff.x1):
                continue
            if poly.y0 <= diff.y0 and poly.y1 >= diff.y1:
                found.add((poly.x0, poly.x1, diff.y1 - diff.y0))
    return sorted(found)


def test_a_strip_steps_between_two_widths():
    # XP1 is 0.42 um wide and XP2 0.55 um, and the two share a strip in every placement
    layout = cell.generate(CASES / "nand2_mixed.spice", BUDGETS)
    found = gates(layout, "p")
    assert sorted(height for _, _, height in found) == [420, 550]
    # poly.7 past the wider gate, then poly.4 to the narrower one
    first, second = found
    assert second[0] - first[1] >= 250 + 75


def test_fingers_are_columns_of_their_own():
    layout = cell.generate(CASES / "inv_fingered.spice", BUDGETS)
    assert [height for _, _, height in gates(layout, "n")] == [420, 420]
    assert [height for _, _, height in gates(layout, "p")] == [550, 550]


def test_both_rows_at_their_widest_still_build():
    layout = cell.generate(CASES / "inv_wide.spice", BUDGETS)
    assert [height for _, _, height in gates(layout, "n")] == [650]
    assert [height for _, _, height in gates(layout, "p")] == [650]


def test_a_finger_wider_than_its_row_is_refused():
    with pytest.raises(cell.CellError, match=r"^inv_too_wide: XP1: a finger 0.7 um wide is over the p row's "
                                             r"greatest width of 0.675 um \(diff/tap.8 to the nwell edge\)$"):
        cell.generate(CASES / "inv_too_wide.spice", BUDGETS)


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


LEF_COORDINATE = re.compile(r"-?\d+\.\d{3}")


def lef_rects(text):
    """{layer: [(x0, y0, x1, y1) in nm]} of every PIN PORT and OBS section; any line it cannot place raises."""
    found = {}
    section = layer = None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if section is None:
            if words[0].startswith("RECT"):
                raise ValueError(f"line {number}: RECT outside a LAYER statement")
            if words in (["PORT"], ["OBS"]):
                section = words[0]
            continue

        if words == ["END"]:
            section = layer = None
        elif len(words) == 3 and words[0] == "LAYER" and words[2] == ";":
            layer = words[1]
        elif words[0] == "RECT":
            if layer is None:
                raise ValueError(f"line {number}: RECT outside a LAYER statement")
            if len(words) != 6 or words[5] != ";" or not all(LEF_COORDINATE.fullmatch(w) for w in words[1:5]):
                raise ValueError(f"line {number}: unparsed RECT: {line.strip()}")
            found.setdefault(layer, []).append(tuple(int(w.replace(".", "")) for w in words[1:5]))
        else:
            raise ValueError(f"line {number}: unparsed line in {section}: {line.strip()}")
    if section is not None:
        raise ValueError(f"{section} section is not closed")
    return found


def covering(shape, rects):
    x0, y0, x1, y1 = shape
    return [r for r in rects if r[0] <= x0 and r[1] <= y0 and x1 <= r[2] and y1 <= r[3]]


def uncovered(shapes, rects):
    # each shape inside one rectangle, as the writer copies shapes whole
    return [shape for shape in shapes if not covering(shape, rects)]


def test_lef_lists_size_pins_and_covers_all_li1(nand2, tmp_path):
    path = tmp_path / "nand2.lef"
    lef.write(nand2, path, ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"],
              function.load("nand2", CASES / "functions.toml"))
    text = path.read_text()
    assert f"SIZE {nand2.width / 1000:.3f} BY 2.720 ;" in text
    for pin in ("A", "B", "Y", "VGND", "VNB", "VPB", "VPWR"):
        assert f"  PIN {pin}\n" in text

    shapes = sorted({(b.x0, b.y0, b.x1, b.y1) for b in nand2.drawing.on("li1")})
    written = lef_rects(text).get("li1", [])
    assert shapes
    missing = uncovered(shapes, written)
    assert not missing, f"li1 shapes (nm) under no LEF li1 rectangle: {missing}"

    # the same LEF without the only rectangle over a shape
    shape = [s for s in shapes if len(covering(s, written)) == 1][-1]
    [cover] = covering(shape, written)
    line = "RECT " + " ".join(lef.um(value) for value in cover) + " ;"
    lines = text.splitlines()
    at = [i for i, text_line in enumerate(lines) if text_line.strip() == line]
    assert len(at) == 1
    del lines[at[0]]
    alone = [s for s in shapes if covering(s, written) == [cover]]
    assert shape in alone
    assert uncovered(shapes, lef_rects("\n".join(lines))["li1"]) == alone

    # garbled and stray RECT lines
    obs = text.index("  OBS\n") + len("  OBS\n")
    stray = "        RECT 0.000 0.000 0.170 0.170 ;\n"
    for bad, message in [
        (text.replace(line, "RECT 0.1 0.2 0.3 ;"), "unparsed RECT"),
        (text[:obs] + stray + text[obs:], "RECT outside a LAYER statement"),
        (text.replace("  SITE unithd ;\n", "  SITE unithd ;\n" + stray), "RECT outside a LAYER statement"),
        (text[:text.rindex("  END\n")], "OBS section is not closed"),
    ]:
        assert bad != text
        with pytest.raises(ValueError, match=message):
            lef_rects(bad)


def test_lef_refuses_a_port_the_function_does_not_name(nand2, tmp_path):
    with pytest.raises(ValueError, match="nand2: port Z is not named in the cell's function"):
        lef.write(nand2, tmp_path / "bad.lef", ["A", "B", "Y", "Z"], function.load("nand2", CASES / "functions.toml"))


@pytest.mark.parametrize("name", ["gr_xor2_1", "gr_maj3_1", "gr_ha_1"])
def test_every_pin_has_a_grid_point_the_router_reaches_on_met1(name):
    layout = cell.generate(CELLS / f"{name}.spice", BUDGETS)
    ours = [box for box in layout.drawing.on("met1") if (box.x0, box.x1) != (0, layout.width)]
    # the router's pad, up to 0.29 um square, and m1.2 round it
    reach = 145 + 140
    for pin, boxes in layout.pins.items():
        free = [(x, y) for x, y in pin_points(boxes)
                if not any(box.x0 < x + reach and x - reach < box.x1 and box.y0 < y + reach and y - reach < box.y1
                           for box in ours)]
        assert free, pin


@pytest.mark.parametrize("name", ["gr_xor2_1", "gr_maj3_1", "gr_ha_1", "gr_fa_1"])
def test_library_cells_build(name):
    layout = cell.generate(CELLS / f"{name}.spice", BUDGETS)
    assert layout.width % SITE == 0
    assert layout.solves["place"]["solves"] >= 1


@pytest.mark.parametrize("row, inside, outside, limit", [
    ("n", 655, 660, "greatest width of 0.655 um (nsd.5a to the nsdm edge)"),
    ("p", 675, 680, "greatest width of 0.675 um (diff/tap.8 to the nwell edge)"),
    ("n", 420, 415, "least width of 0.42 um (diff/tap.2)"),
    ("p", 420, 415, "least width of 0.42 um (diff/tap.2)"),
])
def test_finger_widths_just_inside_and_just_past_each_limit(row, inside, outside, limit):
    assert width_limit(row, inside) is None
    assert limit in width_limit(row, outside)


def test_a_split_column_has_a_gate_contact_for_each_row():
    layout = cell.generate(CASES / "split_pass.spice", BUDGETS)
    # gate licons are those off diffusion; the split column's lie one above the other
    diffusion = layout.drawing.on("diff")
    gate_licons = [box for box in layout.drawing.on("licon")
                   if not any(d.x0 < box.x1 and box.x0 < d.x1 and d.y0 < box.y1 and box.y0 < d.y1 for d in diffusion)]
    by_net = {box.net: box for box in gate_licons}
    lower, upper = by_net["S"], by_net["T"]
    assert lower.x0 == upper.x0
    # 0.42 um fingers: licon.14 over the nfet, licon.9 with psd.5a under the pfet
    assert ((lower.y0 + lower.y1) // 2, (upper.y0 + upper.y1) // 2) == (930, 1420)
    pads = sorted((box for box in layout.drawing.on("poly") if box.net in ("S", "T") and box.x1 - box.x0 == 330),
                  key=lambda box: box.y0)
    assert [(pad.net, pad.y1 - pad.y0) for pad in pads] == [("S", 270), ("T", 270)]
    # 0.49 um between the licons leaves 0.22 um of field between the pads, over poly.2's 0.21
    assert pads[1].y0 - pads[0].y1 == 220


@pytest.mark.parametrize("n_width, p_width, fits", [
    (420, 430, True), (420, 435, False), (430, 420, True), (435, 420, False)])
def test_split_contacts_fit_up_to_0_85_um_of_finger_width(n_width, p_width, fits):
    assert (split_contacts(n_width, p_width) is not None) == fits


def test_a_split_column_that_cannot_hold_its_contacts_is_refused():
    from grapl.place import Column, Finger
    from grapl.row import CellError as RowError, contacts_of
    column = Column("XP1/XN1", Finger("XP1", "T", "A", "y", 0, 550, 150), Finger("XN1", "S", "A", "y", 0, 420, 250))
    with pytest.raises(RowError, match="column XP1/XN1: its n and p gate contacts do not fit between the rows"):
        contacts_of(column)


@pytest.mark.xfail(reason="listed miss: in the first routing model a DPL XOR with two split-poly columns does "
                          "not route in 10 rounds; each split column fills all three li1 tracks",
                   raises=cell.CellError, strict=True)
def test_a_dpl_xor_with_two_split_columns_routes():
    from grapl import joint, schematic
    sch = schematic.read(CASES / "dpl_xor2.spice")
    joint.place_and_route(sch, ["A", "B", "X"], BUDGETS, {}, rounds=10)


def test_the_dpl_xor_routes_in_the_second_model():
    from grapl import settings
    found = settings.load("dpl_xor2", CASES / "settings.toml")
    assert found.routing == "second"
    layout = cell.generate(CASES / "dpl_xor2.spice", found.budgets, settings=found)
    assert layout.width <= found.width_sites * 460
    assert [column.name for column in layout.placement.order if column.split]
