"""The grapl row template: one p-diffusion row over one n-diffusion row, with a routing channel between.

Every y coordinate of a cell comes from here; only x is left to the compaction model. The
well and implant edges are the kit's row convention, so that our cells abut the kit's taps
and cells without slivers. Lengths are integer nm.
"""

from grapl.rules import rule
from grapl.shapes import nm

HEIGHT = nm(2.72)
SITE = nm(0.46)

# rails
RAIL_MET1 = nm(0.24)
RAIL_LI1 = nm(0.085)
RAIL_PITCH = nm(0.46)
RAIL_OFFSET = nm(0.23)

# wells and implants, kit row convention
NWELL_BOTTOM = nm(1.305)
NWELL_TOP = nm(2.91)
NWELL_OVERHANG = nm(0.19)
NSDM_BOTTOM = nm(-0.19)
NSDM_TOP = nm(1.015)
PSDM_BOTTOM = nm(1.355)
PSDM_TOP = nm(2.91)

# Every kit cell, taps and fill included, draws hvtp up to its top edge. A cell without it
# leaves gaps at the VPWR boundary, and mirrored rows then meet hvtp corner to corner
# (hvtp.1, hvtp.2). So we draw a full-width band of minimum width along the top edge and
# keep our standard-Vt p gates hvtp.4 below it.
HVTP_BOTTOM = HEIGHT - nm(rule("hvtp.1"))
HVTP_TOP = HEIGHT

# lvtn, for cells with nfet_01v8_lvt: 0.38 um inside both side edges, so that an abutted
# kit cell's hvtp (from its edge) keeps lvtn.9, and 0.19 um or more above the bottom edge,
# so that a row mirrored about VGND keeps lvtn.2
LVTN_SIDE = nm(rule("lvtn.9"))
LVTN_BOTTOM = nm(rule("lvtn.2")) // 2

# diffusion rows
NDIFF_BOTTOM = nm(0.235)
PDIFF_TOP = HVTP_BOTTOM - nm(rule("hvtp.4"))
PDIFF_BOTTOM_MIN = NWELL_BOTTOM + nm(rule("diff/tap.8"))

# one licon per strip, near its rail, with its li1 strap; at a run end the diffusion
# passes the licon by licon.5c in x, so licon.5a serves in y
LICON = nm(rule("licon.1"))
LI_ENCLOSURE = nm(rule("li.5"))
N_LICON_BOTTOM = RAIL_LI1 + nm(rule("li.3")) + LI_ENCLOSURE
P_LICON_TOP = PDIFF_TOP - nm(rule("licon.5a"))
# the router's li1 grid, where a pin must hold a whole mcon
PIN_GRID_Y = [nm(0.17) + k * nm(0.34) for k in range(8)]
MCON_HALF = nm(rule("ct.1_a")) // 2

# Each strap runs on to hold the nearest grid row's mcon (0.51 um over the n row, 2.21 um over
# the p row), so an output's pin has a grid point at its rail side as well.
N_STRAP = (N_LICON_BOTTOM - LI_ENCLOSURE, max(N_LICON_BOTTOM + LICON + LI_ENCLOSURE, PIN_GRID_Y[1] + MCON_HALF))
P_STRAP = (P_LICON_TOP - LICON - LI_ENCLOSURE, max(P_LICON_TOP + LI_ENCLOSURE, PIN_GRID_Y[6] + MCON_HALF))
DIFF_END = LICON // 2 + nm(rule("licon.5c"))

# channel tracks between the straps, at the li1 pitch
LI_WIDTH = nm(rule("li.1"))
HALF_LI = LI_WIDTH // 2
LI_SPACE = nm(rule("li.3"))
TRACKS = [nm(0.93), nm(1.27), nm(1.61)]

# met1 runs over the rows, on the router's grid rows next to the rails, with their mcon on the strap
ROW_MET1 = {"n": PIN_GRID_Y[1], "p": PIN_GRID_Y[6]}

# gate contact: poly pad, licon and a li1 pad lying along the track
POLY_PAD_X = LICON // 2 + nm(rule("licon.8"))
POLY_PAD_Y = LICON // 2 + nm(rule("licon.8a"))
LI_PAD_X = LICON // 2 + LI_ENCLOSURE
NPC_ENCLOSURE = nm(0.1)

# Every single-height kit cell that draws npc at a side edge covers this y range there, so a
# band that covers it too merges with any kit neighbour over 0.37 um and keeps npc.1.
NPC_EDGE = (nm(0.975), nm(1.345))
# Outside the edge band our npc keeps npc.2 from both side edges, because a kit neighbour may
# draw its own npc there anywhere from its edge inwards (conb_1 stands 0.255 um in below 0.905 um).
NPC_MARGIN = nm(rule("npc.2"))

# finger widths a row holds: difftap.2 below, the nsdm edge (nsd.5a) and the nwell edge
# (diff/tap.8) above
N_WIDTH_MIN = nm(rule("diff/tap.2"))
P_WIDTH_MIN = nm(rule("diff/tap.2"))
N_WIDTH_MAX = NSDM_TOP - nm(rule("nsd.5a")) - NDIFF_BOTTOM
P_WIDTH_MAX = PDIFF_TOP - PDIFF_BOTTOM_MIN

# A gate licon keeps licon.14 from diffusion and its poly pad keeps poly.4. From p diffusion
# the licon keeps licon.9 to the psdm that encloses it by psd.5a, which is wider.
N_CONTACT_CLEAR = max(LICON // 2 + nm(rule("licon.14")), POLY_PAD_Y + nm(rule("poly.4")))
P_CONTACT_CLEAR = max(N_CONTACT_CLEAR, LICON // 2 + nm(rule("licon.9")) + nm(rule("psdm.5a")))


# A split-poly column gates its n and p fingers from different nets, so it takes two gate
# contacts one above the other. Their pads lie across the column (licon.8a left and right,
# licon.8 above and below), which is the shortest pad, and poly.2 keeps them apart.
SPLIT_PAD_X = LICON // 2 + nm(rule("licon.8a"))
SPLIT_PAD_Y = LICON // 2 + nm(rule("licon.8"))
SPLIT_PITCH = 2 * SPLIT_PAD_Y + nm(rule("poly.2"))
SPLIT_N_CLEAR = max(LICON // 2 + nm(rule("licon.14")), SPLIT_PAD_Y + nm(rule("poly.4")))
SPLIT_P_CLEAR = max(SPLIT_N_CLEAR, LICON // 2 + nm(rule("licon.9")) + nm(rule("psdm.5a")))


def split_contacts(n_width, p_width):
    """The y of the n and the p gate licon of a split-poly column, or None where they do not fit.

    The n contact sits as low as licon.14 lets it, the p contact as high as licon.9 lets it,
    and the two need SPLIT_PITCH between them (0.85 um of n and p finger width in all).
    """
    n_y = NDIFF_BOTTOM + n_width + SPLIT_N_CLEAR
    p_y = PDIFF_TOP - p_width - SPLIT_P_CLEAR
    if p_y - n_y < SPLIT_PITCH:
        return None
    return n_y, p_y


def diff_band(row, width):
    """The y extent of a finger of this width in its row."""
    if row == "n":
        return NDIFF_BOTTOM, NDIFF_BOTTOM + width
    return PDIFF_TOP - width, PDIFF_TOP


def width_limit(row, width):
    """None when the row holds a finger this wide, else the limit it breaks."""
    low, high = (N_WIDTH_MIN, N_WIDTH_MAX) if row == "n" else (P_WIDTH_MIN, P_WIDTH_MAX)
    if width < low:
        return f"under the {row} row's least width of {low / 1000} um (diff/tap.2)"
    if width > high:
        edge = "nsd.5a to the nsdm edge" if row == "n" else "diff/tap.8 to the nwell edge"
        return f"over the {row} row's greatest width of {high / 1000} um ({edge})"
    return None


def contact_range(n_width=None, p_width=None):
    """Lowest and highest y of a gate licon's centre in a column with these fingers.

    A column without an n finger may reach down to the lowest track, one without a p finger
    up to the highest. The range is empty (low > high) when the fingers leave no room.
    """
    low = TRACKS[0] if n_width is None else NDIFF_BOTTOM + n_width + N_CONTACT_CLEAR
    high = TRACKS[-1] if p_width is None else PDIFF_TOP - p_width - P_CONTACT_CLEAR
    return low, high


def contact_y(reach, level):
    """A gate licon's y for a route at y = level: the level's own, or the nearest the column allows."""
    low, high = reach
    return min(max(level, low), high)


def gate_piece(reach, level):
    """The y extent of a gate's li1: the pad at its licon and the bar on to the route's level."""
    y = contact_y(reach, level)
    return min(y, level) - HALF_LI, max(y, level) + HALF_LI


def blocked(y0, y1):
    """Tracks that a vertical li1 piece from y0 to y1 fills or comes within li.3 of."""
    return {index for index, y in enumerate(TRACKS)
            if y - HALF_LI < y1 + LI_SPACE and y + HALF_LI > y0 - LI_SPACE}


def zones(y0, y1):
    """Rows whose strap place a vertical li1 piece from y0 to y1 fills or comes within li.3 of."""
    found = set()
    if y0 < N_STRAP[1] + LI_SPACE:
        found.add("n")
    if y1 > P_STRAP[0] - LI_SPACE:
        found.add("p")
    return found


def grid_points(y0, y1):
    """Router grid rows where a whole mcon fits inside a vertical li1 piece from y0 to y1."""
    return [y for y in PIN_GRID_Y if y - MCON_HALF >= y0 and y + MCON_HALF <= y1]


def band(track):
    y = TRACKS[track]
    return y - HALF_LI, y + HALF_LI


def stub(row, track, rail=False):
    """The y extent of a diffusion strap and its stub to a track (None for no track)."""
    if row == "n":
        bottom = -RAIL_LI1 if rail else N_STRAP[0]
        top = N_STRAP[1] if track is None else max(N_STRAP[1], band(track)[1])
        return bottom, top
    top = HEIGHT + RAIL_LI1 if rail else P_STRAP[1]
    bottom = P_STRAP[0] if track is None else min(P_STRAP[0], band(track)[0])
    return bottom, top


def npc_shapes(width, gate_licons, diffusion_licons):
    """The npc rectangles (x0, y0, x1, y1) of a cell of this width.

    The edge band runs the full width. Where gate licons, grown by NPC_ENCLOSURE, reach past it,
    an inner band NPC_MARGIN in from both side edges covers them, so a licon that would need npc
    within that margin is refused. Licons are (x0, y0, x1, y1). The npc's y extent may not come
    within licon.4 of a diffusion licon, whatever its x.
    """
    if width <= 0:
        raise ValueError(f"cell width {width / 1000} um is not positive")
    edge_bottom, edge_top = NPC_EDGE
    bottom, top = NPC_EDGE
    for licon in [*gate_licons, *diffusion_licons]:
        x0, y0, x1, y1 = licon
        if x0 >= x1 or y0 >= y1:
            raise ValueError(f"licon from ({x0 / 1000}, {y0 / 1000}) to ({x1 / 1000}, {y1 / 1000}) um is empty")
        if x0 < 0 or x1 > width:
            raise ValueError(f"licon from x {x0 / 1000} to {x1 / 1000} um is outside the cell (0 to {width / 1000} um)")

    for x0, y0, x1, y1 in gate_licons:
        grown = (x0 - NPC_ENCLOSURE, y0 - NPC_ENCLOSURE, x1 + NPC_ENCLOSURE, y1 + NPC_ENCLOSURE)
        bottom = min(bottom, grown[1])
        top = max(top, grown[3])
        outside_edge_band = grown[1] < edge_bottom or grown[3] > edge_top
        if outside_edge_band and (grown[0] < NPC_MARGIN or grown[2] > width - NPC_MARGIN):
            raise ValueError(f"gate licon from x {x0 / 1000} to {x1 / 1000} um, y {y0 / 1000} to {y1 / 1000} um "
                             f"needs npc within npc.2 ({NPC_MARGIN / 1000} um) of a side edge outside the edge "
                             f"band ({edge_bottom / 1000} to {edge_top / 1000} um)")

    clear = nm(rule("licon.4"))
    for _, y0, _, y1 in diffusion_licons:
        if y0 < top + clear and y1 > bottom - clear:
            raise ValueError(f"npc from {bottom / 1000} to {top / 1000} um comes within licon.4 "
                             f"({clear / 1000} um) of a diffusion licon at {y0 / 1000} to {y1 / 1000} um")

    shapes = [(0, edge_bottom, width, edge_top)]
    if (bottom, top) != NPC_EDGE:
        shapes.append((NPC_MARGIN, bottom, width - NPC_MARGIN, top))
    return shapes
