# ----------------------------------------------------------------------------
# lef.py   LEF abstracts of the drawn slices
# ----------------------------------------------------------------------------

import argparse
import sys
from decimal import Decimal, InvalidOperation
from pathlib import Path

import klayout.db as db

from . import template
from .arrays import ARRAYS
from .arrays.rings import PORTS as ARRAY_PORTS
from .slices import SLICES
from .layers import BOUNDARY, LayerMapError, kit_root, layer

METALS         = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")
RAIL_USES      = ("POWER", "GROUND")
TECHNOLOGY_LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
PAD_CUT        = "Via2"
PAD_METAL      = "Metal2"
VIA_WORDS      = ("LAYER", "RECT", "RESISTANCE")

PIN_KINDS = {
    "A":   ("INPUT",  "SIGNAL"),
    "EN":  ("INPUT",  "SIGNAL"),
    "CK":  ("INPUT",  "CLOCK"),
    "MC":  ("INPUT",  "SIGNAL"),
    "Y":   ("OUTPUT", "SIGNAL"),
    "Q":   ("OUTPUT", "SIGNAL"),
    "OUT": ("OUTPUT", "SIGNAL"),
    "VDD": ("INOUT",  "POWER"),
    "VSS": ("INOUT",  "GROUND"),
}


class AbstractError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Pins and obstructions
# ----------------------------------------------------------------------------

def microns(nm):
    return f"{nm / 1000:.3f}".rstrip("0").rstrip(".")


def rect(box):
    return f"RECT {microns(box.left)} {microns(box.bottom)} {microns(box.right)} {microns(box.top)} ;"


def boxes(region):
    """Rectangles of a Manhattan region, in a fixed order."""
    found = []
    for polygon in region.merged().each():
        for piece in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            if not piece.is_box():
                raise AbstractError(f"the shape at {piece.bbox()} is not Manhattan")
            found.append(piece.bbox())
    return sorted(found, key=lambda box: (box.bottom, box.left, box.top, box.right))


def region_of_boxes(found):
    region = db.Region()
    for box in found:
        region.insert(box)
    return region


def layer_index(cell, name, purpose="drawing"):
    """The layout's index of a kit layer, or None where nothing is drawn on it; a new layer would upset a fresh layout."""
    return cell.layout().find_layer(*layer(name, purpose))


def region_of(cell, name, purpose="drawing"):
    index = layer_index(cell, name, purpose)
    return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))


def pins(cell, ports):
    """{port: {metal: Region}} of the pin shapes that carry each port's label."""
    found = {port: {} for port in ports}
    for metal in METALS:
        shapes = region_of(cell, metal, "pin")
        index = layer_index(cell, metal, "text")
        labels = [] if index is None else cell.shapes(index).each(db.Shapes.STexts)
        for label in labels:
            text = label.text
            if text.string not in found:
                raise AbstractError(f"{cell.name}: the label {text.string} on {metal} names no port")
            spot = db.Region(db.Box(text.x, text.y, text.x + 1, text.y + 1))
            hit = shapes.interacting(spot)
            if hit.is_empty():
                raise AbstractError(f"{cell.name}: the label {text.string} on {metal} lies on no pin shape")
            found[text.string].setdefault(metal, db.Region()).insert(hit)
    for port, metals in found.items():
        if not metals:
            raise AbstractError(f"{cell.name}: the port {port} has no labelled pin shape")
    return found


def is_rail(port):
    return PIN_KINDS[port][1] in RAIL_USES


def nets(cell, found):
    """{port: {metal: Region}} of the rail pin shapes, and of all drawn metal joined to each signal pin."""
    reached = {}
    for port, metals in found.items():
        reached[port] = {}
        for metal, shapes in metals.items():
            if is_rail(port):
                reached[port][metal] = shapes.merged()
            else:
                drawn = (region_of(cell, metal) + region_of(cell, metal, "pin")).merged()
                reached[port][metal] = drawn.interacting(shapes).merged()
    return reached


def obstructions(cell, reached, width):
    """{metal: Region} of all metal and the ring track band on Metal2, less the pins."""
    blocked = {}
    for metal in METALS:
        taken = db.Region()
        for metals in reached.values():
            taken += metals.get(metal, db.Region())
        drawn = region_of(cell, metal)
        if metal == "Metal2":
            drawn += db.Region(template.track_band(width))
        blocked[metal] = (drawn - taken).merged()
    return blocked


# ----------------------------------------------------------------------------
# Via2 pad of the technology LEF
# ----------------------------------------------------------------------------

def technology_lef():
    try:
        return kit_root() / TECHNOLOGY_LEF
    except LayerMapError as error:
        raise AbstractError(str(error)) from error


def lef_nm(word, where):
    try:
        value = Decimal(word) * 1000
    except InvalidOperation:
        raise AbstractError(f"{where}: '{word}' is no number") from None
    if not value.is_finite():
        raise AbstractError(f"{where}: '{word}' is no number")
    if value != value.to_integral_value():
        raise AbstractError(f"{where}: {word} um is no whole number of nanometres")
    return int(value)


def via_pads(text, where="the technology LEF"):
    """(width, height) in nm of the Metal2 pad of every fixed via with a Via2 cut."""
    pads, via, metal = [], None, None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split("#")[0].split()
        spot = f"{where}, line {number}"
        if not words:
            continue
        keyword = words[0].upper()
        if via is None:
            if keyword == "VIA":
                if len(words) < 2:
                    raise AbstractError(f"{spot}: a VIA has no name")
                via, metal = {"name": words[1], "rects": {}}, None
            continue

        # Inside one VIA
        if keyword == "END":
            if words[1:] != [via["name"]]:
                raise AbstractError(f"{spot}: the VIA {via['name']} ends as '{line.strip()}'")
            if PAD_CUT in via["rects"]:
                if PAD_METAL not in via["rects"]:
                    raise AbstractError(f"{spot}: the VIA {via['name']} has a {PAD_CUT} cut and no {PAD_METAL} pad")
                pad = region_of_boxes(via["rects"][PAD_METAL]).bbox()
                pads.append((pad.width(), pad.height()))
            via = None
        elif keyword not in VIA_WORDS:
            raise AbstractError(f"{spot}: unreadable line in the VIA {via['name']}: '{line.strip()}'")
        elif keyword == "LAYER":
            if len(words) != 3 or words[2] != ";":
                raise AbstractError(f"{spot}: unreadable LAYER line '{line.strip()}'")
            metal = words[1]
        elif keyword == "RECT":
            if metal is None or len(words) != 6 or words[5] != ";":
                raise AbstractError(f"{spot}: unreadable RECT line '{line.strip()}'")
            left, bottom, right, top = (lef_nm(word, spot) for word in words[1:5])
            if right <= left or top <= bottom:
                raise AbstractError(f"{spot}: the RECT '{line.strip()}' is empty")
            via["rects"].setdefault(metal, []).append(db.Box(left, bottom, right, top))
    if via is not None:
        raise AbstractError(f"{where}: the VIA {via['name']} has no END")
    return pads


def smallest_pad(pads):
    return min(pads, key=lambda pad: (pad[0] * pad[1], max(pad), pad))


def via2_pad(path=None):
    """The smallest Metal2 pad of a Via2 in the technology LEF, as (width, height) in nm."""
    path = Path(path) if path else technology_lef()
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise AbstractError(f"the technology LEF can't be read: {error}") from error
    pads = via_pads(text, str(path))
    if not pads:
        raise AbstractError(f"the technology LEF {path} defines no via with a {PAD_CUT} cut")
    return smallest_pad(pads)


# ----------------------------------------------------------------------------
# Checks of the abstract
# ----------------------------------------------------------------------------

def fits(region, pad):
    """True if a box of the pad's size, in either orientation, lies inside the region."""
    # Eroding by one unit less than half the pad, on doubled coordinates, leaves
    # area exactly when the pad fits, also when it fits with no room to spare.
    doubled = region.transformed(db.ICplxTrans(2.0, 0.0, False, 0, 0))
    width, height = pad
    for across, up in ((width, height), (height, width)):
        if not doubled.sized(-(across - 1), -(up - 1), 2).is_empty():
            return True
    return False


def check(name, ports, blocked, pad):
    """Raises if an obstruction or another pin overlaps a pin, or a signal pin has no room for the pad."""
    width, height = (microns(size) for size in pad)
    for port, metals in ports.items():
        for metal, region in metals.items():
            if not (region & blocked.get(metal, db.Region())).is_empty():
                raise AbstractError(f"{name}: an obstruction on {metal} overlaps the pin {port}")
            for other, others in ports.items():
                if other != port and not (region & others.get(metal, db.Region())).is_empty():
                    raise AbstractError(f"{name}: the pins {port} and {other} share metal on {metal}")
        if not is_rail(port) and not fits(metals.get(PAD_METAL, db.Region()), pad):
            raise AbstractError(f"{name}: the pin {port} has no room for a {width} x {height} um {PAD_METAL} pad of {PAD_CUT}")


# ----------------------------------------------------------------------------
# LEF text
# ----------------------------------------------------------------------------

def macro(cell, ports, site=template.SITE_NAME, kind="CORE", pad=None):
    # A freshly drawn layout sorts its instances only here, before the recursive queries
    cell.layout().update()
    index = layer_index(cell, *BOUNDARY)
    boundary = db.Region() if index is None else db.Region(cell.shapes(index))
    if boundary.count() != 1 or not boundary.is_box():
        raise AbstractError(f"{cell.name}: the boundary is not one box")
    outline = boundary.bbox()
    if outline.p1 != db.Point(0, 0):
        raise AbstractError(f"{cell.name}: the boundary does not start at the origin")
    for port in ports:
        if port not in PIN_KINDS:
            raise AbstractError(f"{cell.name}: no direction is known for the port {port}")
    reached = nets(cell, pins(cell, ports))
    port_boxes = {port: {metal: boxes(region) for metal, region in metals.items()} for port, metals in reached.items()}
    blocked_boxes = {metal: boxes(region) for metal, region in obstructions(cell, reached, outline.width()).items()}

    # Written shapes checked
    check(cell.name,
          {port: {metal: region_of_boxes(found) for metal, found in metals.items()} for port, metals in port_boxes.items()},
          {metal: region_of_boxes(found) for metal, found in blocked_boxes.items()},
          pad or via2_pad())

    lines = [f"MACRO {cell.name}",
             f"  CLASS {kind} ;",
             "  ORIGIN 0 0 ;",
             f"  FOREIGN {cell.name} 0 0 ;",
             f"  SIZE {microns(outline.width())} BY {microns(outline.height())} ;"]
    if site:
        lines += ["  SYMMETRY X Y ;", f"  SITE {site} ;"]
    for port in ports:
        direction, use = PIN_KINDS[port]
        lines += [f"  PIN {port}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        if is_rail(port):
            lines.append("    SHAPE ABUTMENT ;")
        lines.append("    PORT")
        for metal, found in port_boxes[port].items():
            lines.append(f"      LAYER {metal} ;")
            lines += [f"        {rect(box)}" for box in found]
        lines += ["    END", f"  END {port}"]
    lines.append("  OBS")
    for metal, found in blocked_boxes.items():
        if found:
            lines.append(f"    LAYER {metal} ;")
            lines += [f"      {rect(box)}" for box in found]
    lines += ["  END", f"END {cell.name}"]
    return lines


def header(command):
    return [f"# Generated by {command}; do not edit.", "VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', ""]


def site_lef(command):
    lines = header(command) + [
        f"SITE {template.SITE_NAME}",
        "  CLASS CORE ;",
        "  SYMMETRY X Y ;",
        f"  SIZE {microns(template.SITE_WIDTH)} BY {microns(template.HEIGHT)} ;",
        f"END {template.SITE_NAME}",
        "", "END LIBRARY", ""]
    return "\n".join(lines)


def cell_lef(cell, ports, command, kind="CORE", pad=None):
    site = None if kind == "BLOCK" else template.SITE_NAME
    return "\n".join(header(command) + macro(cell, ports, site, kind, pad) + ["", "END LIBRARY", ""])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m jetring.lef")
    parser.add_argument("--gds", default="build/gds", help="folder of CELL.gds")
    parser.add_argument("--out", default="build/lef", help="folder for CELL.lef")
    args = parser.parse_args(argv)
    command = "python -m jetring.lef"
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    pad = via2_pad()
    (out / f"{template.SITE_NAME}.lef").write_text(site_lef(command))
    views = [(name, module.PORTS, getattr(module, "LEF_CLASS", "CORE")) for name, module in SLICES.items()]
    views += [(name, ARRAY_PORTS, "BLOCK") for name in ARRAYS]
    for name, ports, kind in views:
        layout = db.Layout()
        layout.read(str(Path(args.gds) / f"{name}.gds"))
        (out / f"{name}.lef").write_text(cell_lef(layout.cell(name), ports, command, kind, pad))
        print(f"wrote {out / name}.lef")
    return 0


if __name__ == "__main__":
    sys.exit(main())
