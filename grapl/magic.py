"""Magic .mag writer for a Drawing.

Magic holds one tile type per point of each plane, so the drawn layers are
resolved into Magic's device, diffusion and contact types first (poly over
n-diffusion becomes nmos, licon on poly becomes polycont, and so on), on a
grid made of every rectangle edge. Implants, npc and lvtn are not written
because Magic makes them again from the device types when it writes GDS.
"""

from pathlib import Path

import numpy

from grapl.shapes import GRID

# one .mag unit with magscale 1 2
UNIT = GRID

# layers that decide the types but are not painted
MARKERS = {"nsdm", "psdm", "lvtn", "hvtp", "npc", "areaid_sc", "boundary"}
PAINTED = {"nwell", "diff", "tap", "poly", "licon", "li1", "mcon", "met1"}

# label layer to the Magic plane it attaches to
LABEL_PLANES = {"li1": "locali", "met1": "metal1", "nwell": "well", "pwell": "well"}

# fixed timestamp (2000-01-01), as for GDS, so that a rebuild writes the same bytes
TIMESTAMP = 946684800

# pwell drawn around n-diffusion and p-tap, as Magic's own GDS reader grows it
PWELL_MARGIN = 130


class MagError(ValueError):
    pass


def _grid(drawing, extra):
    boxes = list(drawing.rects) + extra
    xs = numpy.unique([edge for b in boxes for edge in (b.x0, b.x1)])
    ys = numpy.unique([edge for b in boxes for edge in (b.y0, b.y1)])
    return xs, ys


def _mask(boxes, xs, ys):
    mask = numpy.zeros((len(xs) - 1, len(ys) - 1), dtype=bool)
    for b in boxes:
        i0, i1 = numpy.searchsorted(xs, [b.x0, b.x1])
        j0, j1 = numpy.searchsorted(ys, [b.y0, b.y1])
        mask[i0:i1, j0:j1] = True
    return mask


def _rectangles(mask, xs, ys):
    """Cover a mask with rectangles: runs along x in each row, merged upward."""
    open_runs = {}
    done = []
    for j in range(mask.shape[1]):
        column = mask[:, j]
        runs = []
        i = 0
        while i < len(column):
            if column[i]:
                start = i
                while i < len(column) and column[i]:
                    i += 1
                runs.append((start, i))
            else:
                i += 1
        still = {}
        for run in runs:
            still[run] = open_runs.pop(run, j)
        for (i0, i1), j0 in open_runs.items():
            done.append((xs[i0], ys[j0], xs[i1], ys[j]))
        open_runs = still
    for (i0, i1), j0 in open_runs.items():
        done.append((xs[i0], ys[j0], xs[i1], ys[mask.shape[1]]))
    return sorted((int(a), int(b), int(c), int(e)) for a, b, c, e in done)


class _Box:
    def __init__(self, x0, y0, x1, y1):
        self.x0, self.y0, self.x1, self.y1 = x0, y0, x1, y1


def _pwell_boxes(drawing):
    """Boxes for pwell: n-diffusion, p-tap and pwell labels, in one bounding box less the n-well."""
    nsdm = drawing.on("nsdm")
    psdm = drawing.on("psdm")

    def inside(b, implants):
        return any(i.x0 <= b.x0 and i.y0 <= b.y0 and i.x1 >= b.x1 and i.y1 >= b.y1 for i in implants)

    seeds = [b for b in drawing.on("diff") if inside(b, nsdm)]
    seeds += [b for b in drawing.on("tap") if inside(b, psdm)]
    points = [(label.x, label.y) for label in drawing.labels if label.layer == "pwell"]
    if not seeds and not points:
        return []
    x0 = min([b.x0 - PWELL_MARGIN for b in seeds] + [x - UNIT for x, _ in points])
    y0 = min([b.y0 - PWELL_MARGIN for b in seeds] + [y - UNIT for _, y in points])
    x1 = max([b.x1 + PWELL_MARGIN for b in seeds] + [x + UNIT for x, _ in points])
    y1 = max([b.y1 + PWELL_MARGIN for b in seeds] + [y + UNIT for _, y in points])
    return [_Box(x0, y0, x1, y1)]


def resolve(drawing):
    """Magic type name to its rectangles in nm, plane by plane."""
    for b in drawing.rects:
        if b.layer not in PAINTED and b.layer not in MARKERS:
            raise MagError(f"{drawing.name}: no Magic type for layer {b.layer}")
    if not drawing.rects:
        raise MagError(f"{drawing.name}: nothing drawn")
    pwell = _pwell_boxes(drawing)
    xs, ys = _grid(drawing, pwell)
    m = {layer: _mask(drawing.on(layer), xs, ys) for layer in PAINTED | MARKERS}
    pwell_mask = _mask(pwell, xs, ys)

    n_type = m["nsdm"] & ~m["psdm"]
    p_type = m["psdm"] & ~m["nsdm"]
    active = m["diff"] | m["tap"]
    cell = m["areaid_sc"]

    # errors that Magic could not represent
    checks = [
        (active & ~(n_type | p_type), "diffusion or tap without exactly one of nsdm and psdm"),
        (m["diff"] & m["tap"], "diff overlaps tap"),
        (m["tap"] & m["poly"], "poly over tap"),
        (m["licon"] & ~(active | m["poly"]), "licon off diffusion, tap and poly"),
        (m["licon"] & m["poly"] & active, "licon on both poly and diffusion"),
        (m["licon"] & ~m["li1"], "licon not covered by li1"),
        (m["mcon"] & ~(m["li1"] & m["met1"]), "mcon not covered by li1 and met1"),
    ]
    for bad, what in checks:
        if bad.any():
            i, j = numpy.argwhere(bad)[0]
            raise MagError(f"{drawing.name}: {what} at {xs[i] / 1000}, {ys[j] / 1000} um")

    gate = m["diff"] & m["poly"] & ~m["licon"]
    lvt = m["lvtn"]
    hvt = m["hvtp"] & ~lvt
    types = {
        "ndiffc": m["licon"] & m["diff"] & n_type,
        "pdiffc": m["licon"] & m["diff"] & p_type,
        "nsubdiffcont": m["licon"] & m["tap"] & n_type,
        "psubdiffcont": m["licon"] & m["tap"] & p_type,
        "polycont": m["licon"] & m["poly"],
        "nmoslvt": gate & n_type & lvt,
        "scnmos": gate & n_type & ~lvt & cell,
        "nmos": gate & n_type & ~lvt & ~cell,
        "pmoslvt": gate & p_type & lvt,
        "scpmoshvt": gate & p_type & hvt & cell,
        "pmoshvt": gate & p_type & hvt & ~cell,
        "scpmos": gate & p_type & ~lvt & ~hvt & cell,
        "pmos": gate & p_type & ~lvt & ~hvt & ~cell,
        "ndiff": m["diff"] & ~m["poly"] & ~m["licon"] & n_type,
        "pdiff": m["diff"] & ~m["poly"] & ~m["licon"] & p_type,
        "nsubdiff": m["tap"] & ~m["licon"] & n_type,
        "psubdiff": m["tap"] & ~m["licon"] & p_type,
        "poly": m["poly"] & ~active & ~m["licon"],
        "viali": m["mcon"],
        "locali": m["li1"] & ~m["licon"] & ~m["mcon"],
        "metal1": m["met1"] & ~m["mcon"],
        "nwell": m["nwell"],
        "pwell": pwell_mask & ~m["nwell"],
    }
    resolved = {name: _rectangles(mask, xs, ys) for name, mask in types.items() if mask.any()}

    # the tile at each label's point, on the label's plane
    at = {}
    for label in drawing.labels:
        if label.layer not in LABEL_PLANES:
            raise MagError(f"{drawing.name}: label {label.text} on {label.layer}, which Magic can't hold")
        plane = LABEL_PLANES[label.layer]
        candidates = {
            "locali": ["locali", "viali", "ndiffc", "pdiffc", "nsubdiffcont", "psubdiffcont", "polycont"],
            "metal1": ["metal1", "viali"],
            "well": ["nwell"] if label.layer == "nwell" else ["pwell"],
        }[plane]
        found = None
        for name in candidates:
            for x0, y0, x1, y1 in resolved.get(name, []):
                if x0 <= label.x <= x1 and y0 <= label.y <= y1:
                    found = name
                    break
            if found:
                break
        if not found:
            raise MagError(f"{drawing.name}: label {label.text} at {label.x / 1000}, {label.y / 1000} um "
                           f"is off {label.layer}")
        at[label] = found
    return resolved, at


def write_mag(drawing, path, tech="sky130A", ports=None):
    """Write the drawing as a .mag file; ports lists port names in the schematic's order."""
    resolved, at = resolve(drawing)
    order = {}
    if ports is not None:
        order = {name: index + 1 for index, name in enumerate(ports)}
        missing = [name for name in ports if name not in {label.text for label in drawing.labels}]
        if missing:
            raise MagError(f"{drawing.name}: ports without a label: {' '.join(missing)}")

    lines = ["magic", f"tech {tech}", "magscale 1 2", f"timestamp {TIMESTAMP}"]
    for name, boxes in resolved.items():
        lines.append(f"<< {name} >>")
        for x0, y0, x1, y1 in boxes:
            lines.append(f"rect {x0 // UNIT} {y0 // UNIT} {x1 // UNIT} {y1 // UNIT}")
    if drawing.labels:
        lines.append("<< labels >>")
        for label in drawing.labels:
            x, y = label.x // UNIT, label.y // UNIT
            lines.append(f"rlabel {at[label]} s {x} {y} {x} {y} 0 {label.text}")
            if label.text in order:
                lines.append(f"port {order[label.text]} nsew")
    bound = drawing.on("boundary") or drawing.on("areaid_sc")
    if bound:
        x0, y0, x1, y1 = (min(b.x0 for b in bound), min(b.y0 for b in bound),
                          max(b.x1 for b in bound), max(b.y1 for b in bound))
        lines.append("<< properties >>")
        lines.append(f"string FIXED_BBOX {x0 // UNIT} {y0 // UNIT} {x1 // UNIT} {y1 // UNIT}")
    lines.append("<< end >>")
    Path(path).write_text("\n".join(lines) + "\n")
