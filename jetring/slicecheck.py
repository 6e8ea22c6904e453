# ----------------------------------------------------------------------------
# slicecheck.py   slice template checks on drawn row cells
# ----------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import klayout.db as db

from . import template
from .slices import SLICES
from .layers import BOUNDARY, kit_layers, layer

DBU           = 0.001
RING_INPUTS   = ("A", "EN", "CK", "MC")
RING_OUTPUTS  = ("Y", "Q")
RAILS         = {"VSS": template.vss_rail, "VDD": template.vdd_rail}
EDGES         = ("left", "bottom", "right", "top")
SIDES         = ("left", "right")


class SliceError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Reading a slice
# ----------------------------------------------------------------------------

class Slice:
    """The outline, layers and labelled pins of a drawn cell, in nanometres."""

    def __init__(self, cell, ports=None):
        self.cell = cell
        self.layout = cell.layout()
        if abs(self.layout.dbu - DBU) > 1e-9:
            raise SliceError(f"{cell.name}: the database unit is {self.layout.dbu} um, not {DBU} um")
        if ports is None:
            if cell.name not in SLICES:
                raise SliceError(f"{cell.name} is no cell of jetring.slices, so its ports are unknown")
            ports = SLICES[cell.name].PORTS
        self.ports = tuple(dict.fromkeys(tuple(RAILS) + tuple(ports)))
        self.outline = self.find_outline()
        self.width = self.outline.width()
        self.pins = {port: self.find_pin(port) for port in self.ports}

    def region(self, name, purpose="drawing"):
        index = self.layout.find_layer(*layer(name, purpose))
        if index is None:
            return db.Region()
        return db.Region(self.cell.begin_shapes_rec(index))

    def texts(self, name, purpose):
        index = self.layout.find_layer(*layer(name, purpose))
        if index is None:
            return db.Texts()
        return db.Texts(self.cell.begin_shapes_rec(index))

    def find_outline(self):
        boundary = self.region(*BOUNDARY)
        if boundary.is_empty():
            raise SliceError(f"{self.cell.name}: there is no prBoundary boundary")
        if boundary.count() != 1 or not boundary.is_box():
            raise SliceError(f"{self.cell.name}: the prBoundary boundary is not one box")
        outline = boundary.bbox()
        if outline.p1 != db.Point(0, 0):
            raise SliceError(f"{self.cell.name}: the prBoundary boundary starts at {outline.p1}, not at the origin")
        return outline

    def find_pin(self, port):
        if port not in tuple(RAILS) + RING_INPUTS + RING_OUTPUTS:
            raise SliceError(f"{self.cell.name}: the template has no place for the port {port}")
        metal = pin_metal(port)
        labels = self.texts(metal, "text").with_text(port, False)
        if labels.is_empty():
            raise SliceError(f"{self.cell.name}: no {metal} label names the port {port}")
        shapes = self.region(metal, "pin").interacting(labels).merged()
        if shapes.is_empty():
            raise SliceError(f"{self.cell.name}: the {port} label lies on no {metal} pin shape")
        return shapes

    def pin_region(self, metal):
        taken = db.Region()
        for port, shapes in self.pins.items():
            if pin_metal(port) == metal:
                taken += shapes
        return taken.merged()

    def layer_name(self, index):
        info = self.layout.get_info(index)
        for name, source in kit_layers().items():
            if source == (info.layer, info.datatype):
                return name
        return f"{info.layer}/{info.datatype}"


def pin_metal(port):
    return "Metal1" if port in RAILS else "Metal2"


def inset(drawn, what, region, edges, limit):
    """What lies closer than limit to any of the named edges, by its nearest shape."""
    if region.is_empty():
        return []
    box, outline = region.bbox(), drawn.outline
    room = {"left":   box.left - outline.left,
            "bottom": box.bottom - outline.bottom,
            "right":  outline.right - box.right,
            "top":    outline.top - box.top}
    return [f"{what} lies {room[edge]} nm inside the {edge} edge, less than {limit} nm"
            for edge in edges if room[edge] < limit]


# ----------------------------------------------------------------------------
# Template rules
# ----------------------------------------------------------------------------

def site_fit(drawn):
    found = []
    try:
        template.check_width(drawn.width)
    except ValueError as error:
        found.append(str(error))
    if drawn.outline.height() != template.HEIGHT:
        found.append(f"slice height {drawn.outline.height()} nm differs from the site height {template.HEIGHT} nm")
    return found


def rails(drawn):
    found = []
    metal1 = drawn.region("Metal1")
    for port, rail in RAILS.items():
        shapes = drawn.pins[port]
        expected = rail(drawn.width)
        box = shapes.bbox()
        if shapes.count() != 1 or not shapes.is_box():
            found.append(f"the {port} rail is not one box")
        elif box != expected:
            found.append(f"the {port} rail spans y = {box.bottom}..{box.top} nm and x = {box.left}..{box.right} nm, "
                         f"not y = {expected.bottom}..{expected.top} nm and x = {expected.left}..{expected.right} nm")
        if not (shapes - metal1).is_empty():
            found.append(f"drawn Metal1 leaves part of the {port} rail pin bare")
    return found


def ring_pins(drawn):
    found = []
    track = template.ring_pin(drawn.width, "left")
    for port in drawn.ports:
        if port in RAILS:
            continue
        shapes = drawn.pins[port]
        box = shapes.bbox()
        if shapes.count() != 1 or not shapes.is_box():
            found.append(f"pin {port} is not one box")
            continue
        if (box.bottom, box.top) != (track.bottom, track.top):
            found.append(f"pin {port} spans y = {box.bottom}..{box.top} nm, "
                         f"off the ring track at y = {track.bottom}..{track.top} nm")
        room = {"left": box.left, "right": drawn.width - box.right}
        for side in SIDES:
            if room[side] < template.PIN_INSET:
                found.append(f"pin {port} lies {room[side]} nm inside the {side} edge, "
                             f"less than {template.PIN_INSET} nm")
        if port in RING_INPUTS and box.left + box.right >= drawn.width:
            found.append(f"input {port} lies in the right half of the slice")
        if port in RING_OUTPUTS and box.left + box.right <= drawn.width:
            found.append(f"output {port} lies in the left half of the slice")
    return found


def well_inset(drawn):
    n_activ = drawn.region("Activ") - drawn.region("pSD")
    return (inset(drawn, "NWell", drawn.region("NWell"), EDGES, template.EDGE_INSET)
            + inset(drawn, "N+Activ", n_activ, EDGES, template.EDGE_INSET))


def implant_inset(drawn):
    return inset(drawn, "pSD", drawn.region("pSD"), EDGES, template.PSD_INSET)


def metal_inset(drawn):
    found = []
    for metal, limit in (("Metal1", template.METAL_INSET), ("Metal2", template.PIN_INSET)):
        inner = drawn.region(metal) - drawn.pin_region(metal)
        found += inset(drawn, f"inner {metal}", inner, SIDES, limit)
    return found


def outline_reach(drawn):
    found = []
    outline = drawn.outline
    rail_boxes = db.Region(template.vss_rail(drawn.width)) + db.Region(template.vdd_rail(drawn.width))
    rail_layers = {layer("Metal1", purpose) for purpose in ("drawing", "pin")}
    for index in drawn.layout.layer_indexes():
        info = drawn.layout.get_info(index)
        source = (info.layer, info.datatype)
        if source == layer(*BOUNDARY):
            continue
        name = drawn.layer_name(index)

        # Shapes
        outside = db.Region(drawn.cell.begin_shapes_rec(index)) - db.Region(outline)
        if source in rail_layers:
            outside -= rail_boxes
        if not outside.is_empty():
            box = outside.bbox()
            reach = {"left":   outline.left - box.left,
                     "bottom": outline.bottom - box.bottom,
                     "right":  box.right - outline.right,
                     "top":    box.top - outline.top}
            found += [f"{name} reaches {reach[edge]} nm beyond the {edge} edge"
                      for edge in EDGES if reach[edge] > 0]

        # Labels
        for text in db.Texts(drawn.cell.begin_shapes_rec(index)).each():
            if not outline.contains(text.position()):
                found.append(f"the label {text.string} on {name} lies outside the outline")
    return found


RULES = (site_fit, rails, ring_pins, well_inset, implant_inset, metal_inset, outline_reach)


def check(cell, ports=None):
    """Template violations of a slice; ports default to those of the jetring cell of that name."""
    drawn = Slice(cell, ports)
    return [violation for rule in RULES for violation in rule(drawn)]


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def load(folder, name):
    path = Path(folder) / f"{name}.gds"
    if not path.is_file():
        raise SliceError(f"{path} is missing")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise SliceError(f"{path} can't be read: {error}") from error
    if layout.cell(name) is None:
        raise SliceError(f"{path} holds no cell {name}")
    return layout


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m jetring.slicecheck")
    parser.add_argument("--gds", default="build/gds", help="folder of CELL.gds")
    args = parser.parse_args(argv)
    status = 0
    for name, module in SLICES.items():
        try:
            layout = load(args.gds, name)
            violations = check(layout.cell(name), module.PORTS)
        except SliceError as error:
            print(f"{name}: {error}", file=sys.stderr)
            status = 2
            continue
        for violation in violations:
            print(f"{name}: {violation}")
        if violations:
            status = max(status, 1)
        else:
            print(f"{name}: meets the slice template")
    return status


if __name__ == "__main__":
    sys.exit(main())
