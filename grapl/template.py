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
N_STRAP = (N_LICON_BOTTOM - LI_ENCLOSURE, N_LICON_BOTTOM + LICON + LI_ENCLOSURE)
P_STRAP = (P_LICON_TOP - LICON - LI_ENCLOSURE, P_LICON_TOP + LI_ENCLOSURE)
DIFF_END = LICON // 2 + nm(rule("licon.5c"))

# channel tracks between the straps, at the li1 pitch
LI_WIDTH = nm(rule("li.1"))
HALF_LI = LI_WIDTH // 2
LI_SPACE = nm(rule("li.3"))
TRACKS = [nm(0.93), nm(1.27), nm(1.61)]

# met1 runs over the rows, clear of the rails by m1.2, with their mcon inside the strap
ROW_MET1 = {
    "n": RAIL_MET1 + nm(rule("m1.2")) + LICON // 2 + nm(rule("791_m1.4")),
    "p": (P_STRAP[0] + P_STRAP[1]) // 2,
}

# the router's li1 grid, where a pin must hold a whole mcon
PIN_GRID_Y = [nm(0.17) + k * nm(0.34) for k in range(8)]
MCON_HALF = nm(rule("ct.1_a")) // 2

# gate contact: poly pad, licon and a li1 pad lying along the track
POLY_PAD_X = LICON // 2 + nm(rule("licon.8"))
POLY_PAD_Y = LICON // 2 + nm(rule("licon.8a"))
LI_PAD_X = LICON // 2 + LI_ENCLOSURE
NPC_ENCLOSURE = nm(0.1)

# Every single-height kit cell that draws npc at a side edge covers this y range there, so a
# band that covers it too merges with any kit neighbour over 0.37 um and keeps npc.1.
NPC_EDGE = (nm(0.975), nm(1.345))

N_WIDTH_MIN = nm(0.42)
P_WIDTH_MIN = nm(0.42)


def check_widths(n_width, p_width):
    """Raise when a row width does not fit the template."""
    if n_width < N_WIDTH_MIN or NDIFF_BOTTOM + n_width < N_LICON_BOTTOM + LICON + nm(rule("licon.5a")):
        raise ValueError(f"n width {n_width / 1000} um does not fit the row template")
    if p_width < P_WIDTH_MIN or PDIFF_TOP - p_width < PDIFF_BOTTOM_MIN:
        raise ValueError(f"p width {p_width / 1000} um does not fit the row template")
    if not gate_tracks(n_width, p_width):
        raise ValueError("no channel track is far enough from both rows for a gate contact")


def gate_tracks(n_width, p_width):
    """Tracks whose poly contact keeps licon.14 and poly.4 to both diffusion rows."""
    n_top = NDIFF_BOTTOM + n_width
    p_bottom = PDIFF_TOP - p_width
    found = []
    for index, y in enumerate(TRACKS):
        licon_clear = nm(rule("licon.14"))
        poly_clear = nm(rule("poly.4"))
        if y - LICON // 2 - n_top < licon_clear or p_bottom - (y + LICON // 2) < licon_clear:
            continue
        if y - POLY_PAD_Y - n_top < poly_clear or p_bottom - (y + POLY_PAD_Y) < poly_clear:
            continue
        found.append(index)
    return tuple(found)


def blocked(y0, y1):
    """Tracks that a vertical li1 piece from y0 to y1 fills or comes within li.3 of."""
    return {index for index, y in enumerate(TRACKS)
            if y - HALF_LI < y1 + LI_SPACE and y + HALF_LI > y0 - LI_SPACE}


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


def npc_band(gate_licons, diffusion_licons):
    """The y extent of the full-width npc: the edge band, grown to enclose every gate licon.

    Both arguments are lists of (y0, y1). The band may not come within licon.4 of a
    licon on diffusion.
    """
    bottom, top = NPC_EDGE
    for y0, y1 in gate_licons:
        if y0 >= y1:
            raise ValueError(f"gate licon from {y0 / 1000} to {y1 / 1000} um is empty")
        bottom = min(bottom, y0 - NPC_ENCLOSURE)
        top = max(top, y1 + NPC_ENCLOSURE)
    clear = nm(rule("licon.4"))
    for y0, y1 in diffusion_licons:
        if y0 < top + clear and y1 > bottom - clear:
            raise ValueError(f"npc from {bottom / 1000} to {top / 1000} um comes within licon.4 "
                             f"({clear / 1000} um) of a diffusion licon at {y0 / 1000} to {y1 / 1000} um")
    return bottom, top
