"""Characterise cells: python -m grapl.char --out build [--jobs N] CELL ..."""

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor

from grapl.char.job import characterise
from grapl.char.runner import CharError, load_corners


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m grapl.char")
    parser.add_argument("--out", default="build")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)),
                        help="ngspice processes at once (default: the cores this process may use)")
    parser.add_argument("--corners", nargs="+", help="a subset of the locked corners")
    parser.add_argument("cells", nargs="+")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")

    try:
        corners = load_corners()
    except CharError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    chosen = args.corners or list(corners)
    unknown = [name for name in chosen if name not in corners]
    if unknown:
        parser.error(f"no locked corner {', '.join(unknown)}")

    jobs = [(cell, corners[name]) for cell in args.cells for name in chosen]
    failures = []
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = [(cell, corner, pool.submit(characterise, cell, corner, args.out))
                   for cell, corner in jobs]
        for cell, corner, future in futures:
            try:
                future.result()
            except CharError as error:
                failures.append(str(error))

    for failure in failures:
        print(f"error: {failure}", file=sys.stderr)
    print(f"char: {len(jobs) - len(failures)} of {len(jobs)} cell-corner runs finished")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
