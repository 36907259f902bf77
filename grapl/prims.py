"""Writes the fixed set of primitives as GDS and .mag: python -m grapl.prims OUTDIR."""

import re
import sys
from pathlib import Path

from grapl.devices import FLAVOURS, mos
from grapl.magic import write_mag
from grapl.rules import rule
from grapl.shapes import Drawing, Rect, nm
from grapl.taps import ntap, ptap
from grapl.vias import down, via_stack

SCHEMATICS = Path(__file__).resolve().parent.parent / "cells" / "prim"

# flavour, w and nf of each device primitive
DEVICES = [
    ("nfet_01v8", 0.42, 1),
    ("nfet_01v8", 0.65, 4),
    ("nfet_01v8_lvt", 0.42, 1),
    ("nfet_01v8_lvt", 0.65, 4),
    ("pfet_01v8", 0.42, 1),
    ("pfet_01v8", 1.0, 4),
]


def with_tap(device, polarity):
    """The device with its body tap to the left, so that it is legal on its own (LU.2, LU.3, nwell.4)."""
    body = ntap(net="B") if polarity == "p" else ptap(net="B")
    diff = device.bbox("diff")
    tap = body.bbox("tap")
    dx = diff[0] - nm(rule("difftap.3")) - tap[2]
    dy = down((diff[1] + diff[3] - tap[1] - tap[3]) // 2)
    d = Drawing(device.name)
    d.extend(device)
    d.extend(body, dx, dy)
    if polarity == "p":
        wells = d.on("nwell")
        d.rects = [box for box in d.rects if box.layer != "nwell"]
        d.add(Rect("nwell", min(b.x0 for b in wells), min(b.y0 for b in wells),
                   max(b.x1 for b in wells), max(b.y1 for b in wells), "B"))
    return d


def via_primitive():
    d = Drawing("grp_via_li1_met1")
    via_stack(d, 0, 0, "A")
    d.label("li1", "A", 0, -0.125)
    d.label("met1", "A", 0, 0.15)
    return d


def primitives():
    drawings = [with_tap(mos(flavour, w, nf=nf, name=f"grp_{flavour}_nf{nf}"), FLAVOURS[flavour].polarity)
                for flavour, w, nf in DEVICES]
    drawings += [via_primitive(), ntap(), ptap()]
    return drawings


def ports(name, folder=SCHEMATICS):
    text = (Path(folder) / f"{name}.spice").read_text()
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\s+([^\n]*)$", text, re.M | re.I)
    if not match:
        raise ValueError(f"no .subckt {name} in {folder}/{name}.spice")
    return [word for word in match.group(1).split() if "=" not in word]


def main(argv):
    if len(argv) != 1:
        print("usage: python -m grapl.prims OUTDIR", file=sys.stderr)
        return 2
    out = Path(argv[0])
    out.mkdir(parents=True, exist_ok=True)
    for d in primitives():
        d.write_gds(out / f"{d.name}.gds")
        write_mag(d, out / f"{d.name}.mag", ports=ports(d.name))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
