"""Well and substrate taps: tap diffusion under a row of licon cuts with a li1 strap."""

from grapl.devices import well_margin
from grapl.rules import rule
from grapl.shapes import Drawing, Label, nm
from grapl.vias import box, down, stretch_for_area


def tap(polarity, cuts=1, name=None, net=None):
    if polarity not in ("n", "p"):
        raise ValueError(f"tap polarity must be n or p, not {polarity}")
    if not isinstance(cuts, int) or cuts < 1:
        raise ValueError(f"a tap needs at least one cut, not {cuts}")
    net = net or ("VPB" if polarity == "n" else "VNB")
    d = Drawing(name or f"grp_{polarity}tap")
    size = nm(rule("licon.1"))
    pitch = size + nm(rule("licon.2"))
    side = nm(rule("licon.5a"))
    end = nm(rule("licon.7"))

    # tap diffusion, cuts along x, the long enclosure in y
    width = 2 * side + cuts * size + (cuts - 1) * (pitch - size)
    height = 2 * end + size
    area = rule("nsd.10b" if polarity == "n" else "psd.10b")
    height = max(height, stretch_for_area(width, height, area))
    box(d, "tap", 0, 0, width, height, net)
    y = down((height - size) // 2)
    for index in range(cuts):
        x = side + index * pitch
        box(d, "licon", x, y, x + size, y + size, net)

    # li1 strap over the cuts
    li_end = nm(rule("li.5"))
    strap = stretch_for_area(width - 2 * side, size + 2 * li_end, rule("li.6"))
    y0 = y + size // 2 - strap // 2
    box(d, "li1", side, y0, width - side, y0 + strap, net)
    d.labels.append(Label("li1", net, down(width // 2), down(y0 + li_end // 2)))

    # implant and well
    if polarity == "n":
        implant = nm(rule("nsd.5a"))
        box(d, "nsdm", -implant, -implant, width + implant, height + implant)
        grow_x = well_margin(width, rule("diff/tap.10"))
        grow_y = well_margin(height, rule("diff/tap.10"))
        box(d, "nwell", -grow_x, -grow_y, width + grow_x, height + grow_y, net)
    else:
        implant = nm(rule("psd.5a"))
        box(d, "psdm", -implant, -implant, width + implant, height + implant)
    return d


def ntap(cuts=1, name=None, net="VPB"):
    return tap("n", cuts, name or "grp_ntap", net)


def ptap(cuts=1, name=None, net="VNB"):
    return tap("p", cuts, name or "grp_ptap", net)
