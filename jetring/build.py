# ----------------------------------------------------------------------------
# build.py   draw every slice and array into build/gds
# ----------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import klayout.db as db

from .arrays import ARRAYS, kit_ring
from .arrays.tiler import tile
from .slices import SLICES


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


def draw_slice(name):
    layout = new_layout()
    SLICES[name].draw(layout)
    return layout


def draw_array(name):
    layout = new_layout()
    array = ARRAYS[name]
    cells = {slice_name: SLICES[slice_name].draw(layout) for slice_name in dict.fromkeys(array.slices)}
    tile(layout, array, cells)
    return layout


def draw_kit_ring(name):
    layout = new_layout()
    kit_ring.draw(layout)
    return layout


DRAWERS = {**{name: draw_slice for name in SLICES}, **{name: draw_array for name in ARRAYS},
           kit_ring.NAME: draw_kit_ring}


def write(name, folder):
    """CELL.gds with the cell and the cells below it, and nothing else read on the way."""
    layout = DRAWERS[name](name)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.gds"
    options = db.SaveLayoutOptions()
    options.select_cell(layout.cell(name).cell_index())
    layout.write(str(path), options)
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m jetring.build")
    parser.add_argument("cells", nargs="*", help="slices and arrays to draw (default: all)")
    parser.add_argument("--gds", default="build/gds", help="folder for CELL.gds")
    args = parser.parse_args(argv)
    unknown = sorted(set(args.cells) - set(DRAWERS))
    if unknown:
        parser.error(f"no such cell: {', '.join(unknown)}")
    for name in args.cells or DRAWERS:
        print(f"wrote {write(name, Path(args.gds))}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
