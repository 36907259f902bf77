"""Contact cuts and the li1-to-met1 stack, sized from the rule table."""

from grapl.layers import LAYERS
from grapl.rules import rule
from grapl.shapes import GRID, Rect, nm

# Magic grows npc by 0.1 um round every poly contact when it writes GDS, and neither deck
# checks the enclosure, so we draw the same npc to keep the GDS and .mag views alike.
NPC_ENCLOSURE = 0.1


def box(d, layer, x0, y0, x1, y1, net=None):
    """Add a rectangle given in integer nm, checking layer and grid."""
    if layer not in LAYERS:
        raise KeyError(f"unknown layer {layer}")
    for value in (x0, y0, x1, y1):
        if value % GRID:
            raise ValueError(f"{layer} edge at {value} nm is off the grid")
    if x1 <= x0 or y1 <= y0:
        raise ValueError(f"empty {layer} rectangle at {x0}, {y0} nm")
    return d.add(Rect(layer, x0, y0, x1, y1, net))


def up(value, step=GRID):
    return -(-value // step) * step


def down(value, step=GRID):
    return value // step * step


def stretch_for_area(width, height, area_um2):
    """Height, on an even grid step so that it centres, that gives width x height the area."""
    need = up(round(area_um2 * 1e6), 1)
    return max(height, up(-(-need // width), 2 * GRID))


def licon_column(d, x, y0, y1, net=None):
    size = nm(rule("licon.1"))
    pitch = size + nm(rule("licon.2"))
    centre = nm(x)
    bottom, top = sorted((nm(y0), nm(y1)))
    span = top - bottom
    if span < size:
        raise ValueError(f"no licon fits between {y0} and {y1} um")
    count = (span - size) // pitch + 1
    used = count * size + (count - 1) * (pitch - size)
    start = bottom + down((span - used) // 2)
    cuts = []
    for index in range(count):
        y = start + index * pitch
        cuts.append(box(d, "licon", centre - size // 2, y, centre + size // 2, y + size, net))
    return cuts


def poly_contact(d, x, y, net=None):
    size = nm(rule("licon.1"))
    half = size // 2
    cx, cy = nm(x), nm(y)
    poly_x = half + nm(rule("licon.8"))
    poly_y = half + nm(rule("licon.8a"))
    npc = half + nm(NPC_ENCLOSURE)
    li_y = half + nm(rule("li.5"))
    li_y = stretch_for_area(size, 2 * li_y, rule("li.6")) // 2
    return [
        box(d, "poly", cx - poly_x, cy - poly_y, cx + poly_x, cy + poly_y, net),
        box(d, "licon", cx - half, cy - half, cx + half, cy + half, net),
        box(d, "npc", cx - npc, cy - npc, cx + npc, cy + npc, net),
        box(d, "li1", cx - half, cy - li_y, cx + half, cy + li_y, net),
    ]


def via_stack(d, x, y, net=None):
    size = nm(rule("ct.1_a"))
    half = size // 2
    cx, cy = nm(x), nm(y)

    # li1 covers the cut and grows in y to its minimum area
    li_y = stretch_for_area(size, size, rule("li.6")) // 2

    # met1: the end enclosure is the larger, and the area stretch goes the same way
    m1_x = half + nm(rule("791_m1.4"))
    m1_y = half + nm(rule("m1.5"))
    m1_y = stretch_for_area(2 * m1_x, 2 * m1_y, rule("m1.6")) // 2

    return [
        box(d, "li1", cx - half, cy - li_y, cx + half, cy + li_y, net),
        box(d, "mcon", cx - half, cy - half, cx + half, cy + half, net),
        box(d, "met1", cx - m1_x, cy - m1_y, cx + m1_x, cy + m1_y, net),
    ]
