# The npc: the kit's edge band at full width, and an inner band over gate licons that reach past it.

import os
from pathlib import Path

import gdstk
import pytest

from grapl import cell, settings
from grapl.build import BUDGETS
from grapl.row import CellError
from grapl.shapes import nm
from grapl.template import NPC_EDGE, NPC_ENCLOSURE, NPC_MARGIN, npc_shapes

CASES = Path(__file__).parent / "cases" / "cells"
KIT_GDS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"

WIDTH = nm(4.14)
EDGE = (0, nm(0.975), WIDTH, nm(1.345))


def licon(x0, y0):
    """A 0.17 um licon with its lower left corner at (x0, y0) um."""
    return nm(x0), nm(y0), nm(x0) + nm(0.17), nm(y0) + nm(0.17)


def inner(bottom, top):
    return NPC_MARGIN, nm(bottom), WIDTH - NPC_MARGIN, nm(top)


# gate licons on the 0.93 and 1.27 um tracks, well inside the cell
LOW = licon(1.0, 0.845)
HIGH = licon(2.0, 1.185)


def test_margin_is_npc_2():
    assert NPC_MARGIN == nm(0.27)
    assert NPC_ENCLOSURE == nm(0.1)


def test_no_gate_licon_gives_the_edge_band():
    assert NPC_EDGE == (nm(0.975), nm(1.345))
    assert npc_shapes(WIDTH, [], []) == [EDGE]


def test_one_low_licon_grows_the_inner_band_down_only():
    assert npc_shapes(WIDTH, [LOW], []) == [EDGE, inner(0.745, 1.345)]


def test_one_high_licon_grows_the_inner_band_up_only():
    assert npc_shapes(WIDTH, [HIGH], []) == [EDGE, inner(0.975, 1.455)]


@pytest.mark.parametrize("licons", [[LOW, HIGH], [HIGH, LOW]])
def test_two_licons_in_either_order(licons):
    assert npc_shapes(WIDTH, licons, []) == [EDGE, inner(0.745, 1.455)]


def test_licon_at_the_edge_band_and_just_past_it():
    assert npc_shapes(WIDTH, [licon(1.0, 1.075)], []) == [EDGE]
    assert npc_shapes(WIDTH, [licon(1.0, 1.07)], []) == [EDGE, inner(0.97, 1.345)]
    assert npc_shapes(WIDTH, [licon(1.0, 1.08)], []) == [EDGE, inner(0.975, 1.35)]


def test_licon_inside_the_edge_band_may_stand_at_a_side_edge():
    # the edge band is full width, so no margin applies to it
    assert npc_shapes(WIDTH, [licon(0.1, 1.075)], []) == [EDGE]
    assert npc_shapes(WIDTH, [licon(3.87, 1.075)], []) == [EDGE]


@pytest.mark.parametrize("y0", [0.845, 1.185, 1.07, 1.08])
def test_licon_past_the_edge_band_at_the_margin_and_just_inside_it(y0):
    # grown by 0.1 um, a licon from x 0.37 um reaches the margin at 0.27 um exactly
    assert npc_shapes(WIDTH, [licon(0.37, y0)], [])[0] == EDGE
    assert npc_shapes(WIDTH, [licon(3.6, y0)], [])[0] == EDGE
    with pytest.raises(ValueError, match=r"npc\.2 \(0\.27 um\) of a side edge"):
        npc_shapes(WIDTH, [licon(0.365, y0)], [])
    with pytest.raises(ValueError, match=r"npc\.2 \(0\.27 um\) of a side edge"):
        npc_shapes(WIDTH, [licon(3.605, y0)], [])


def test_one_licon_in_the_margin_fails_among_good_ones():
    with pytest.raises(ValueError, match="x 0.365 to 0.535 um"):
        npc_shapes(WIDTH, [LOW, licon(0.365, 0.845), HIGH], [])


def test_diffusion_licon_at_licon_4_and_just_inside():
    # npc 0.745 to 1.345 um; licon.4 is 0.09 um, whatever the x
    low, high = licon(0.2, 0.485), licon(3.0, 1.435)
    assert npc_shapes(WIDTH, [LOW], [low, high]) == [EDGE, inner(0.745, 1.345)]
    with pytest.raises(ValueError, match="licon.4"):
        npc_shapes(WIDTH, [LOW], [licon(0.2, 0.49)])
    with pytest.raises(ValueError, match="licon.4"):
        npc_shapes(WIDTH, [LOW], [licon(3.0, 1.43)])


def test_empty_or_garbled_licon_fails():
    with pytest.raises(ValueError, match="empty"):
        npc_shapes(WIDTH, [(nm(1.0), nm(1.0), nm(1.17), nm(1.0))], [])
    with pytest.raises(ValueError, match="empty"):
        npc_shapes(WIDTH, [(nm(1.0), nm(1.1), nm(1.17), nm(0.9))], [])
    with pytest.raises(ValueError, match="empty"):
        npc_shapes(WIDTH, [(nm(1.17), nm(0.9), nm(1.0), nm(1.07))], [])
    with pytest.raises(ValueError, match="empty"):
        npc_shapes(WIDTH, [LOW], [(nm(1.0), nm(0.3), nm(1.0), nm(0.47))])
    with pytest.raises(ValueError, match="outside the cell"):
        npc_shapes(WIDTH, [licon(4.0, 0.845)], [])
    with pytest.raises(ValueError, match="outside the cell"):
        npc_shapes(WIDTH, [LOW], [licon(-0.1, 0.3)])
    with pytest.raises(ValueError, match="not positive"):
        npc_shapes(0, [], [])
    # a licon given as its y extent alone, or as a bare number
    with pytest.raises(ValueError):
        npc_shapes(WIDTH, [(nm(0.845), nm(1.015))], [])
    with pytest.raises(TypeError):
        npc_shapes(WIDTH, [nm(1.0)], [])


def touches(drawing, box, layer):
    return any(shape.x0 < box.x1 and box.x0 < shape.x1 and shape.y0 < box.y1 and box.y0 < shape.y1
               for shape in drawing.on(layer))


def check_drawn(layout):
    drawing = layout.drawing
    edge, *rest = drawing.on("npc")
    assert (edge.x0, edge.y0, edge.x1, edge.y1) == (0, NPC_EDGE[0], layout.width, NPC_EDGE[1])

    gate_licons = [box for box in drawing.on("licon")
                   if touches(drawing, box, "poly") and not touches(drawing, box, "diff")]
    assert gate_licons
    bottom = min(NPC_EDGE[0], *(box.y0 - NPC_ENCLOSURE for box in gate_licons))
    top = max(NPC_EDGE[1], *(box.y1 + NPC_ENCLOSURE for box in gate_licons))
    if (bottom, top) == NPC_EDGE:
        assert rest == []
        return
    # the inner band is no taller than the licons need, and stands npc.2 in from both side edges
    (band,) = rest
    assert (band.x0, band.y0, band.x1, band.y1) == (NPC_MARGIN, bottom, layout.width - NPC_MARGIN, top)
    for box in gate_licons:
        grown = (box.x0 - NPC_ENCLOSURE, box.y0 - NPC_ENCLOSURE, box.x1 + NPC_ENCLOSURE, box.y1 + NPC_ENCLOSURE)
        in_edge = NPC_EDGE[0] <= grown[1] and grown[3] <= NPC_EDGE[1]
        in_band = band.x0 <= grown[0] and grown[2] <= band.x1 and band.y0 <= grown[1] and grown[3] <= band.y1
        assert in_edge or in_band


@pytest.mark.parametrize("name", ["edge_inv", "tg_and2"])
def test_drawn_npc_in_the_first_routing_model(name):
    check_drawn(cell.generate(CASES / f"{name}.spice", BUDGETS))


def test_drawn_npc_in_the_second_routing_model():
    found = settings.load("strap_tg2", CASES / "settings.toml")
    assert found.routing == "second"
    check_drawn(cell.generate(CASES / "strap_tg2.spice", found.budgets, settings=found))


def test_a_gate_licon_in_the_margin_stops_the_build(monkeypatch):
    # a margin wider than half the inverter, so that its one gate licon, below the edge band, falls in it
    from grapl import template
    monkeypatch.setattr(template, "NPC_MARGIN", nm(2.0))
    with pytest.raises(CellError, match=r"edge_inv: gate licon .* within npc\.2 \(2\.0 um\) of a side edge"):
        cell.generate(CASES / "edge_inv.spice", BUDGETS)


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


def test_conb_1_stands_in_below_the_edge_band():
    library = gdstk.read_gds(str(KIT_GDS))
    (conb,) = [kit_cell for kit_cell in library.cells if kit_cell.name == "sky130_fd_sc_hd__conb_1"]
    npc = conb.get_polygons(layer=95, datatype=20)
    # from its side edges to 0.255 um in, the npc covers only 0.905 to 1.345 um
    for x in (0.0025, 0.2525, 1.1275, 1.3775):
        assert edge_pieces(npc, x) == [(nm(0.905), nm(1.345))], x
    # inside that it reaches down to 0.135 um, and a second piece covers 1.81 to 2.52 um
    for x in (0.2575, 1.1225):
        assert edge_pieces(npc, x) == [(nm(0.135), nm(1.345)), (nm(1.81), nm(2.52))], x
