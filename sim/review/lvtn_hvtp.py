"""Our own lvtn.9 check on drawn lvtn and hvtp (0.38 um, Euclidean, no touching)."""

import argparse
import sys
from pathlib import Path

import klayout.db as db

# Neither deck that signoff runs checks lvtn.9 on the drawn layers. The KLayout deck has no
# such rule, and Magic's spaces lvt gates from hvt gates, so this check stands in for it.
LVTN = (125, 44)
HVTP = (78, 44)
SPACE = 0.38


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


def check(path, top_name, space=SPACE):
    """Violations as (kind, distance in um, text), and the closest lvtn-hvtp distance seen."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no layout")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise ValueError(f"{path}: unreadable ({error})") from None
    top = layout.cell(top_name)
    if top is None:
        raise ValueError(f"{path}: no cell {top_name}")
    lvtn = region(layout, top, LVTN).merged()
    hvtp = region(layout, top, HVTP).merged()
    if lvtn.is_empty():
        raise ValueError(f"{top_name}: no lvtn to judge")
    if hvtp.is_empty():
        raise ValueError(f"{top_name}: no hvtp to judge")

    unit = layout.dbu
    found = []
    for polygon in lvtn.interacting(hvtp).each():
        found.append(("touch", 0.0, f"lvtn {polygon.bbox().to_dtype(unit)} touches or overlaps hvtp"))
    pairs = lvtn.separation_check(hvtp, round(space / unit), db.Metrics.Euclidian)
    for pair in pairs.each():
        distance = pair.distance() * unit
        found.append(("space", distance, f"{distance:.3f} um at {pair.to_dtype(unit)}"))

    # closest approach, searched out to ten times the rule
    wide = lvtn.separation_check(hvtp, round(10 * space / unit), db.Metrics.Euclidian)
    distances = [pair.distance() * unit for pair in wide.each()]
    closest = 0.0 if found and found[0][0] == "touch" else (min(distances) if distances else None)
    return found, closest


# exit 0 clean, 1 violation, 2 not judged
def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    parser.add_argument("top")
    args = parser.parse_args(argv)
    try:
        found, closest = check(args.gds, args.top)
    except ValueError as error:
        print(f"lvtn.9 ERROR {error}")
        return 2
    shown = "none within 3.8 um" if closest is None else f"{closest:.3f} um"
    for kind, _, text in found:
        print(f"lvtn.9 {kind} {text}")
    print(f"lvtn.9 {args.top}: {len(found)} violations, closest lvtn to hvtp {shown}")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
