# ----------------------------------------------------------------------------
# ringdiv_gds.py   stream the routed block with the drawn slices
# ----------------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

import klayout.db as db

from jetring.layers import BOUNDARY, layer

ROUTING    = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
CUTS       = ("Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2")
PIN        = ".PIN"
LABEL      = ".LABEL"
VIA_PREFIX = "VIA_"
DBU        = 0.001


class StreamError(RuntimeError):
    pass


def layer_map():
    """LEF and DEF layers onto the kit's layers, block pins on both drawing and pin purpose."""
    pairs = [(name, layer(name)) for name in ROUTING + CUTS]
    pairs += [(name + PIN, layer(name)) for name in ROUTING]
    pairs += [(name + PIN, layer(name, "pin")) for name in ROUTING]
    pairs += [(name + LABEL, layer(name, "text")) for name in ROUTING]
    mapping = db.LayerMap()
    for (source, (number, datatype)) in pairs:
        mapping.mmap(f"{source} : {number}/{datatype}")
    return mapping


def reader_options(lef_files, slice_layout):
    config = db.LEFDEFReaderConfiguration()
    config.layer_map                    = layer_map()
    config.create_other_layers          = False
    config.paths_relative_to_cwd        = True
    config.lef_files                    = [str(path) for path in lef_files]
    config.read_lef_with_def            = False
    config.via_cellname_prefix          = VIA_PREFIX
    config.produce_routing              = True
    config.produce_special_routing      = True
    config.produce_via_geometry         = True
    config.produce_pins                 = True
    config.pins_suffix                  = PIN
    config.produce_labels               = True
    config.labels_suffix                = LABEL
    config.produce_cell_outlines        = False
    config.produce_lef_pins             = False
    config.produce_lef_labels           = False
    config.produce_obstructions         = False
    config.produce_blockages            = False
    config.produce_placement_blockages  = False
    config.produce_regions              = False
    config.produce_fills                = False

    # Mode 2 takes every placed cell from macro_layouts and none from the LEF.
    # Cell outlines stay off because the reader would draw one into each
    # slice too, so the block's outline is drawn from DIEAREA instead.
    config.macro_layouts                = [slice_layout]
    config.macro_resolution_mode        = 2

    options = db.LoadLayoutOptions()
    options.lefdef_config = config
    return options


def die_area(def_file):
    """The DIEAREA rectangle of a DEF file in its database units."""
    text = Path(def_file).read_text()
    found = re.search(r"^DIEAREA\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)\s*;", text, re.MULTILINE)
    units = re.search(r"^UNITS\s+DISTANCE\s+MICRONS\s+(\d+)\s*;", text, re.MULTILINE)
    if not found or not units:
        raise StreamError(f"{def_file} states no rectangular DIEAREA in its units")
    scale = 1 / (int(units[1]) * DBU)
    return db.Box(*(round(int(corner) * scale) for corner in found.groups()))


def slices(paths):
    """Every slice in one layout, with the subcells that slices share read once."""
    merged = db.Layout()
    merged.dbu = DBU
    options = db.LoadLayoutOptions()
    options.cell_conflict_resolution = db.LoadLayoutOptions.SkipNewCell
    for path in paths:
        if not Path(path).is_file():
            raise StreamError(f"no slice GDS {path}")
        alone = db.Layout()
        alone.read(path)
        for cell in alone.each_cell():
            known = merged.cell(cell.name)
            if known is not None and cell_digest(known) != cell_digest(cell):
                raise StreamError(f"{path}: the cell {cell.name} differs from the one read before")
        merged.read(path, options)
    return merged


def cell_digest(cell):
    """Shapes on every layer and placed children, comparable across layouts."""
    layout = cell.layout()
    shapes = sorted((layout.get_info(index).layer, layout.get_info(index).datatype, str(shape))
                    for index in layout.layer_indexes() for shape in cell.shapes(index).each())
    children = sorted((layout.cell(instance.cell_index).name, str(instance.trans)) for instance in cell.each_inst())
    return shapes, children


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ringdiv_gds.py")
    parser.add_argument("def_file", metavar="DEF")
    parser.add_argument("--lef", nargs="+", required=True, help="technology LEF first, then the slices' LEF")
    parser.add_argument("--gds", nargs="+", required=True, help="GDS of each slice")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)

    # Block with the drawn slices
    slice_layout = slices(args.gds)
    layout = db.Layout()
    layout.dbu = DBU
    layout.read(args.def_file, reader_options(args.lef, slice_layout))
    top = layout.top_cells()
    if len(top) != 1:
        raise StreamError(f"{args.def_file} gave {len(top)} top cells")

    # Every placed cell as drawn
    for index in top[0].called_cells():
        cell = layout.cell(index)
        if cell.name.startswith(VIA_PREFIX):
            continue
        drawn = slice_layout.cell(cell.name)
        if drawn is None or cell_digest(drawn) != cell_digest(cell):
            raise StreamError(f"{args.def_file} places {cell.name}, which is not the drawn slice")

    # Outline and stream
    top[0].shapes(layout.layer(*layer(*BOUNDARY))).insert(die_area(args.def_file))
    layout.write(args.out)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
