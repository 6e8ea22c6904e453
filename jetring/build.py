# ----------------------------------------------------------------------------
# build.py   draw every slice into build/gds
# ----------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import klayout.db as db

from .slices import SLICES


def write(name, folder):
    layout = db.Layout()
    layout.dbu = 0.001
    SLICES[name].draw(layout)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.gds"
    layout.write(str(path))
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m jetring.build")
    parser.add_argument("slices", nargs="*", help="slices to draw (default: all)")
    parser.add_argument("--gds", default="build/gds", help="folder for CELL.gds")
    args = parser.parse_args(argv)
    unknown = sorted(set(args.slices) - set(SLICES))
    if unknown:
        parser.error(f"no such cell: {', '.join(unknown)}")
    for name in args.slices or SLICES:
        print(f"wrote {write(name, Path(args.gds))}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
