"""One-gate lvt test cells on the row template, for the lvtn margin cases."""

import sys
import tomllib
from pathlib import Path

import gdstk

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT))

from grapl.layers import gds  # noqa: E402
from grapl.template import HVTP_BOTTOM, HVTP_TOP  # noqa: E402

CELLS = ROOT / "tests" / "cases" / "review" / "lvtn_cells.toml"
HEIGHT = 2.72
SITE = 0.46
GATE = 0.15
SOURCE_DRAIN = 0.29
ENDCAP = 0.13
LVTN_OVER_GATE = 0.18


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
    rect(cell, "hvtp", 0, HVTP_BOTTOM / 1000, width, HVTP_TOP / 1000)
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


def lef(spec):
    # size and site only: the test cells have no pins
    name, width = spec["name"], spec["width"]
    return (f"VERSION 5.7 ;\nMACRO {name}\n  CLASS CORE ;\n  FOREIGN {name} ;\n  ORIGIN 0.000 0.000 ;\n"
            f"  SIZE {width:.3f} BY {HEIGHT:.3f} ;\n  SYMMETRY X Y ;\n  SITE unithd ;\nEND {name}\nEND LIBRARY\n")


def build(folder):
    # FOLDER/gds/NAME.gds and FOLDER/lef/NAME.lef for every test cell
    folder = Path(folder)
    for sub in ("gds", "lef"):
        (folder / sub).mkdir(parents=True, exist_ok=True)
    names = []
    for spec in tomllib.loads(CELLS.read_text())["cell"]:
        library = gdstk.Library("grapl_review", unit=1e-6, precision=1e-9)
        library.add(test_cell(spec))
        library.write_gds(str(folder / "gds" / f"{spec['name']}.gds"))
        (folder / "lef" / f"{spec['name']}.lef").write_text(lef(spec))
        names.append(spec["name"])
    return names


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: lvtn_layout.py FOLDER")
    for name in build(sys.argv[1]):
        print(name)
