# The npc band: the kit's edge band, grown over every gate licon, kept off diffusion licons.

import os
from pathlib import Path

import gdstk
import pytest

from grapl import cell
from grapl.build import BUDGETS
from grapl.shapes import nm
from grapl.template import NPC_EDGE, NPC_ENCLOSURE, npc_band

CASES = Path(__file__).parent / "cases" / "cells"
KIT_GDS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"

# gate licons on the 0.93 and 1.27 um tracks
LOW = (nm(0.845), nm(1.015))
HIGH = (nm(1.185), nm(1.355))


def test_no_gate_licon_gives_the_edge_band():
    assert npc_band([], []) == NPC_EDGE == (nm(0.975), nm(1.345))


def test_one_low_licon_grows_the_bottom_only():
    assert npc_band([LOW], []) == (nm(0.745), nm(1.345))


def test_one_high_licon_grows_the_top_only():
    assert npc_band([HIGH], []) == (nm(0.975), nm(1.455))


@pytest.mark.parametrize("licons", [[LOW, HIGH], [HIGH, LOW]])
def test_two_licons_in_either_order(licons):
    assert npc_band(licons, []) == (nm(0.745), nm(1.455))


def test_licon_at_the_edge_band_and_just_past_it():
    assert npc_band([(nm(1.075), nm(1.245))], []) == NPC_EDGE
    assert npc_band([(nm(1.07), nm(1.24))], []) == (nm(0.97), nm(1.345))
    assert npc_band([(nm(1.08), nm(1.25))], []) == (nm(0.975), nm(1.35))


def test_diffusion_licon_at_licon_4_and_just_inside():
    # band 0.745 to 1.345; licon.4 is 0.09 um
    assert npc_band([LOW], [(nm(0.485), nm(0.655)), (nm(1.435), nm(1.605))]) == (nm(0.745), nm(1.345))
    with pytest.raises(ValueError, match="licon.4"):
        npc_band([LOW], [(nm(0.49), nm(0.66))])
    with pytest.raises(ValueError, match="licon.4"):
        npc_band([LOW], [(nm(1.43), nm(1.60))])


def test_empty_or_garbled_licon_fails():
    with pytest.raises(ValueError, match="empty"):
        npc_band([(nm(1.0), nm(1.0))], [])
    with pytest.raises(ValueError, match="empty"):
        npc_band([(nm(1.1), nm(0.9))], [])
    with pytest.raises((TypeError, ValueError)):
        npc_band([nm(1.0)], [])


@pytest.mark.parametrize("name", ["edge_inv", "tg_and2"])
def test_drawn_band_covers_the_edge_band_and_every_gate_licon(name):
    layout = cell.generate(CASES / f"{name}.spice", BUDGETS)
    drawing = layout.drawing
    (band,) = drawing.on("npc")
    assert (band.x0, band.x1) == (0, layout.width)
    assert band.y0 <= NPC_EDGE[0] and band.y1 >= NPC_EDGE[1]

    def touches(box, layer):
        return any(shape.x0 < box.x1 and box.x0 < shape.x1 and shape.y0 < box.y1 and box.y0 < shape.y1
                   for shape in drawing.on(layer))

    gate_licons = [box for box in drawing.on("licon") if touches(box, "poly") and not touches(box, "diff")]
    assert gate_licons
    for box in gate_licons:
        assert band.y0 <= box.y0 - NPC_ENCLOSURE and box.y1 + NPC_ENCLOSURE <= band.y1
    # the band is no taller than the edge band and the licons need
    assert band.y0 == min(NPC_EDGE[0], *(box.y0 - NPC_ENCLOSURE for box in gate_licons))
    assert band.y1 == max(NPC_EDGE[1], *(box.y1 + NPC_ENCLOSURE for box in gate_licons))


def edge_pieces(npc, x):
    """y extents of the npc pieces that a 5 nm strip inside the edge at x cuts."""
    strip = gdstk.rectangle((x - 0.0025, -1), (x + 0.0025, 4))
    pieces = gdstk.boolean(npc, strip, "and")
    return sorted((nm(round(p.bounding_box()[0][1], 3)), nm(round(p.bounding_box()[1][1], 3))) for p in pieces)


def test_every_kit_edge_band_covers_the_edge_band():
    library = gdstk.read_gds(str(KIT_GDS))
    cells = banded = 0
    for kit_cell in library.cells:
        area = kit_cell.get_polygons(layer=81, datatype=4)
        if not kit_cell.name.startswith("sky130_fd_sc_hd__") or not area:
            continue
        x0 = min(p.bounding_box()[0][0] for p in area)
        x1 = max(p.bounding_box()[1][0] for p in area)
        y0 = min(p.bounding_box()[0][1] for p in area)
        y1 = max(p.bounding_box()[1][1] for p in area)
        if nm(round(y1 - y0, 3)) != nm(2.72):
            continue
        cells += 1
        npc = kit_cell.get_polygons(layer=95, datatype=20)
        pieces = edge_pieces(npc, x0 + 0.0025) + edge_pieces(npc, x1 - 0.0025)
        banded += bool(pieces)
        for bottom, top in pieces:
            assert bottom <= NPC_EDGE[0] and top >= NPC_EDGE[1], (kit_cell.name, bottom, top)
    # ten cells, the taps and fills among them, draw no npc at their edges
    assert (cells, banded) == (430, 420)
