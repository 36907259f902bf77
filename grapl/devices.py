"""Fingered MOS devices with shared source and drain strips.

A device is a row of nf gate fingers over one diffusion. Strips alternate
source, drain, source, so neighbouring fingers share a strip, and every strip
carries a licon column and a li1 strap. The gates are joined in poly above the
diffusion and reached through one poly contact. The strips are not joined to
each other: that is the wiring of the cell that places the device.
"""

from dataclasses import dataclass

from grapl.rules import rule
from grapl.shapes import Drawing, Label, nm
from grapl.vias import box, down, licon_column, poly_contact, stretch_for_area, up


@dataclass(frozen=True)
class Flavour:
    model: str
    polarity: str
    min_w: float


# Narrowest widths with a model bin at l = 0.15 um in the combined models
FLAVOURS = {
    "nfet_01v8": Flavour("sky130_fd_pr__nfet_01v8", "n", 0.42),
    "nfet_01v8_lvt": Flavour("sky130_fd_pr__nfet_01v8_lvt", "n", 0.42),
    "pfet_01v8": Flavour("sky130_fd_pr__pfet_01v8", "p", 0.42),
}


@dataclass(frozen=True)
class Fingers:
    """Positions in nm, with the diffusion's lower-left corner at the origin."""
    width: int
    strips: list
    gates: list
    length: int
    height: int

    def strip_net(self, index):
        return "S" if index % 2 == 0 else "D"


def fingers(w, l, nf):
    size = nm(rule("licon.1"))
    to_gate = nm(rule("licon.11"))
    outer = max(nm(rule("licon.5a")) + size + to_gate, nm(rule("poly.7")))
    inner = max(2 * to_gate + size, nm(rule("poly.2")))
    length, height = nm(l), nm(w)

    gates = [outer + index * (length + inner) for index in range(nf)]
    width = gates[-1] + length + outer
    strips = [outer - to_gate - size // 2]
    strips += [gate + length + inner // 2 for gate in gates[:-1]]
    strips.append(width - strips[0])
    return Fingers(width, strips, gates, length, height)


def check(flavour, w, l, nf):
    if flavour not in FLAVOURS:
        raise ValueError(f"unknown device flavour {flavour}")
    if not isinstance(nf, int) or nf < 1:
        raise ValueError(f"nf must be a positive whole number, not {nf}")
    if w < FLAVOURS[flavour].min_w - 1e-9:
        raise ValueError(f"{flavour} has no model under w = {FLAVOURS[flavour].min_w} um")
    if l < rule("poly.1a") - 1e-9:
        raise ValueError(f"l = {l} um is under poly.1a")
    for value in (w, l):
        nm(value)


def well_margin(size, enclosure):
    """Margin of n-well around a shape of this size (nm): the enclosure, or more for nwell.1."""
    margin = nm(enclosure)
    short = nm(rule("nwell.1")) - size - 2 * margin
    if short > 0:
        margin += up(-(-short // 2))
    return margin


def mos(flavour, w, l=0.15, nf=1, name=None):
    check(flavour, w, l, nf)
    kind = FLAVOURS[flavour]
    d = Drawing(name or f"grp_{flavour}_nf{nf}")
    f = fingers(w, l, nf)
    size = nm(rule("licon.1"))
    half = size // 2

    # diffusion
    box(d, "diff", 0, 0, f.width, f.height)
    cut_bottom = nm(rule("licon.5c"))
    cut_top = f.height - cut_bottom

    # strips: licon column and li1 strap
    strap_top = 0
    for index, x in enumerate(f.strips):
        net = f.strip_net(index)
        cuts = licon_column(d, x / 1000, cut_bottom / 1000, cut_top / 1000, net)
        y0 = cuts[0].y0 - nm(rule("li.5"))
        y1 = cuts[-1].y1 + nm(rule("li.5"))
        grown = stretch_for_area(size, y1 - y0, rule("li.6"))
        y0 -= up((grown - (y1 - y0)) // 2)
        y1 = y0 + grown
        box(d, "li1", x - half, y0, x + half, y1, net)
        strap_top = max(strap_top, y1)
        d.labels.append(Label("li1", net, x, down((y0 + cuts[0].y0) // 2)))

    # poly contact above the diffusion, clear of the diffusion and of the straps
    to_diff = nm(rule("licon.14"))
    if kind.polarity == "p":
        to_diff = nm(rule("licon.9")) + nm(rule("psdm.5a"))
    pad_y = half + nm(rule("licon.8a"))
    li_pad = stretch_for_area(size, size + 2 * nm(rule("li.5")), rule("li.6")) // 2
    centre_y = max(f.height + to_diff + half,
                   strap_top + nm(rule("li.3")) + li_pad,
                   f.height + nm(rule("poly.4")) + pad_y)
    centre_x = down(f.width // 2)
    poly_contact(d, centre_x / 1000, centre_y / 1000, "G")
    for gate in f.gates:
        box(d, "poly", gate, -nm(rule("poly.8")), gate + f.length, centre_y, "G")
    if nf > 1:
        box(d, "poly", f.gates[0], centre_y - pad_y, f.gates[-1] + f.length, centre_y + pad_y, "G")
    d.labels.append(Label("li1", "G", centre_x, centre_y))

    # implant, well and threshold layers
    implant = nm(rule("nsd.5a") if kind.polarity == "n" else rule("psd.5a"))
    box(d, "nsdm" if kind.polarity == "n" else "psdm",
        -implant, -implant, f.width + implant, f.height + implant)
    if kind.polarity == "p":
        grow_x = well_margin(f.width, rule("diff/tap.8"))
        grow_y = well_margin(f.height, rule("diff/tap.8"))
        box(d, "nwell", -grow_x, -grow_y, f.width + grow_x, f.height + grow_y, "B")
    middle = (down(f.width // 2), down(f.height // 2))
    d.labels.append(Label("nwell" if kind.polarity == "p" else "pwell", "B", *middle))
    if flavour.endswith("_lvt"):
        margin = nm(rule("lvtn.4b"))
        box(d, "lvtn", f.gates[0] - margin, -margin, f.gates[-1] + f.length + margin, f.height + margin)
    return d
