"""Test tops for the lvtn margin cases: one-gate lvt cells beside kit cells and in mirrored rows.

The test cells are drawn from tests/cases/review/lvtn_cells.toml on the row template. Kit
cells are read from the kit's GDS at run time and placed by reference, so the written
GDS holds them only as a build artefact.
"""

import os
import sys
import tomllib
from pathlib import Path

import gdstk

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT))

from grapl.layers import gds  # noqa: E402

CELLS = ROOT / "tests" / "cases" / "review" / "lvtn_cells.toml"
HEIGHT = 2.72
SITE = 0.46
GATE = 0.15
SOURCE_DRAIN = 0.29
ENDCAP = 0.13
LVTN_OVER_GATE = 0.18
KIT_TAP = "sky130_fd_sc_hd__tapvpwrvgnd_1"
KIT_HVTP = "sky130_fd_sc_hd__inv_1"

# tops: which test cell, and how it is placed
TOPS = {
    "rv_case3_side019": ("rv_lvt_side019", "beside"),
    "rv_case3_side019_narrow": ("rv_lvt_side019_narrow", "beside"),
    "rv_case3_side038": ("rv_lvt_side038", "beside"),
    "rv_case4_bottom055": ("rv_lvt_side019", "mirrored"),
    "rv_case4_fixed": ("rv_lvt_fixed", "mirrored"),
}


def kit_gds():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SystemExit("PDK_ROOT is not set")
    path = Path(pdk_root) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "gds" / "sky130_fd_sc_hd.gds"
    if not path.is_file():
        raise SystemExit(f"{path}: no kit GDS")
    return path


def rect(cell, layer, x0, y0, x1, y1):
    layer_number, datatype = gds(layer)
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer_number, datatype=datatype))


def test_cell(spec):
    width = spec["width"]
    if round(width / SITE, 6) % 1:
        raise SystemExit(f"{spec['name']}: width {width} is not a whole number of sites")
    cell = gdstk.Cell(spec["name"])

    # row template
    rect(cell, "nwell", -0.19, 1.305, width + 0.19, 2.91)
    rect(cell, "nsdm", 0, -0.19, width, 1.015)
    rect(cell, "psdm", 0, 1.355, width, 2.91)
    rect(cell, "areaid_sc", 0, 0, width, HEIGHT)

    # one gate
    centre = width / 2
    bottom = spec["diff_bottom"]
    top = bottom + spec["diff_height"]
    rect(cell, "diff", centre - GATE / 2 - SOURCE_DRAIN, bottom, centre + GATE / 2 + SOURCE_DRAIN, top)
    rect(cell, "poly", centre - GATE / 2, bottom - ENDCAP, centre + GATE / 2, top + ENDCAP)

    # lvtn over the gate
    side = spec["lvtn_side"]
    lvtn_bottom = spec["lvtn_bottom"]
    if side > centre - GATE / 2 - LVTN_OVER_GATE or lvtn_bottom > bottom - LVTN_OVER_GATE + 1e-9:
        raise SystemExit(f"{spec['name']}: lvtn does not enclose the gate by {LVTN_OVER_GATE}")
    rect(cell, "lvtn", side, lvtn_bottom, width - side, top + LVTN_OVER_GATE)
    return cell


def row(top, parts, x, y, mirror=False):
    # abut PARTS left to right from x, mirrored about y if asked
    for cell, width in parts:
        top.add(gdstk.Reference(cell, (x, y), x_reflection=mirror))
        x += width


def beside(top, cell, kit, width):
    # kit taps on both sides, then the hvtp kit cell on both sides with taps at the row ends
    tap = (kit[KIT_TAP], cell_width(kit[KIT_TAP]))
    other = (kit[KIT_HVTP], cell_width(kit[KIT_HVTP]))
    row(top, [tap, (cell, width), tap], 0, 0)
    row(top, [tap, other, (cell, width), other, tap], 0, 4 * HEIGHT)


def mirrored(top, cell, kit, width):
    # a row and its copy mirrored about the shared VGND rail, first at the same x, then one site along
    tap = (kit[KIT_TAP], cell_width(kit[KIT_TAP]))
    parts = [tap, (cell, width), tap]
    row(top, parts, 0, 0)
    row(top, parts, 0, 0, mirror=True)
    along = 4 * width
    row(top, parts, along, 0)
    row(top, parts, along + SITE, 0, mirror=True)


def cell_width(kit_cell):
    # the kit's cell width is its areaid.sc box
    layer_number, datatype = gds("areaid_sc")
    boxes = [p.bounding_box() for p in kit_cell.polygons if (p.layer, p.datatype) == (layer_number, datatype)]
    if len(boxes) != 1:
        raise SystemExit(f"{kit_cell.name}: expected one areaid.sc box, found {len(boxes)}")
    (x0, y0), (x1, y1) = boxes[0]
    if abs(x0) > 1e-9 or abs(y0) > 1e-9 or abs(y1 - HEIGHT) > 1e-9:
        raise SystemExit(f"{kit_cell.name}: areaid.sc box is not on the row")
    return x1


def build(out):
    specs = {spec["name"]: spec for spec in tomllib.loads(CELLS.read_text())["cell"]}
    kit_library = gdstk.read_gds(str(kit_gds()))
    kit = {cell.name: cell for cell in kit_library.cells}
    for name in (KIT_TAP, KIT_HVTP):
        if name not in kit:
            raise SystemExit(f"{name}: not in the kit GDS")

    library = gdstk.Library("grapl_review", unit=1e-6, precision=1e-9)
    cells = {name: test_cell(spec) for name, spec in specs.items()}
    for cell in cells.values():
        library.add(cell)
    library.add(kit[KIT_TAP], kit[KIT_HVTP])
    for top_name, (cell_name, placement) in TOPS.items():
        top = gdstk.Cell(top_name)
        if placement == "beside":
            beside(top, cells[cell_name], kit, specs[cell_name]["width"])
        else:
            mirrored(top, cells[cell_name], kit, specs[cell_name]["width"])
        library.add(top)
    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(out))
    return list(TOPS)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: lvtn_layout.py OUT.gds")
    for name in build(Path(sys.argv[1])):
        print(name)
