# ----------------------------------------------------------------------------
# tiler.py   abut slices into a row and wire the ring
# ----------------------------------------------------------------------------

from dataclasses import dataclass, field

import klayout.db as db

from .. import template
from ..devices.shapes import put
from ..layers import BOUNDARY, layer
from ..rules import value

TRACK_METAL   = "Metal2"
OVER_METAL    = "Metal3"
OVER_CUT      = "Via2"
CUT           = value("V2.a")
CUT_CAP       = max(value("V2.c1"), value("M3.c1"))
CUT_SIDE      = max(value("V2.c"), value("M3.c"))
OVER_SPACE    = value("M3.b")

# A link over a slice runs on the upper Metal3 track when it heads right and
# on the lower one when it heads left, so that the two links that cross each
# slice edge of a folded ring never meet
UPPER         = template.TRACK_Y + template.LINK_OFFSET
LOWER         = template.TRACK_Y - template.LINK_OFFSET


class TilerError(ValueError):
    pass


@dataclass(frozen=True)
class Pin:
    index:  int
    name:   str


@dataclass
class Array:
    name:      str
    slices:    list
    links:     list = field(default_factory=list)
    ports:     dict = field(default_factory=dict)
    mirrored:  frozenset = frozenset()


@dataclass
class Wire:
    start:   Pin
    end:     Pin
    metal:   str
    shapes:  db.Region
    span:    db.Box


# ----------------------------------------------------------------------------
# Pins of the slices
# ----------------------------------------------------------------------------

def labelled_pins(cell, metal):
    """{label: Box} of the pin shapes under each label of cell on metal."""
    layout = cell.layout()
    shapes = db.Region(cell.shapes(layout.layer(*layer(metal, "pin"))))
    found = {}
    for text in cell.shapes(layout.layer(*layer(metal, "text"))).each(db.Shapes.STexts):
        label = text.text
        spot = db.Region(db.Box(label.x, label.y, label.x + 1, label.y + 1))
        hit = shapes.interacting(spot)
        if hit.count() != 1 or not hit.is_box():
            raise TilerError(f"{cell.name}: the label {label.string} on {metal} lies on no single pin box")
        found[label.string] = hit.bbox()
    return found


def cuts_under(cell, box):
    """Via1 cuts of cell that touch box."""
    layout = cell.layout()
    cuts = db.Region(cell.begin_shapes_rec(layout.layer(*layer("Via1"))))
    return [polygon.bbox() for polygon in cuts.interacting(db.Region(box)).each()]


def cut_spot(cell, box):
    """A Via2 cut on the track part of a ring pin, at the end away from the pin's Via1."""
    track = db.Box(box.left, template.TRACK_BOTTOM, box.right, template.TRACK_TOP)
    if track.height() - 2 * CUT_SIDE < CUT or track.width() < CUT + 2 * CUT_CAP:
        raise TilerError(f"{cell.name}: the pin at {box} holds no {OVER_CUT}")
    left = db.Box(track.left + CUT_CAP, template.TRACK_Y - CUT // 2, track.left + CUT_CAP + CUT, template.TRACK_Y + CUT // 2)
    right = left.moved(track.width() - CUT - 2 * CUT_CAP, 0)
    cuts = cuts_under(cell, box)
    if not cuts:
        return left
    centre = sum(cut.center().x for cut in cuts) / len(cuts)
    return left if abs(left.center().x - centre) >= abs(right.center().x - centre) else right


# ----------------------------------------------------------------------------
# Array
# ----------------------------------------------------------------------------

def check_array(array, pins):
    if not array.slices:
        raise TilerError(f"{array.name}: no slices")
    for index in array.mirrored:
        if not 0 <= index < len(array.slices):
            raise TilerError(f"{array.name}: no slice {index} to mirror")
    for pin in [pin for link in array.links for pin in link] + list(array.ports.values()):
        if not 0 <= pin.index < len(array.slices):
            raise TilerError(f"{array.name}: no slice {pin.index}")
        if pin.name not in pins[array.slices[pin.index]]:
            raise TilerError(f"{array.name}: {array.slices[pin.index]} has no ring pin {pin.name}")
    for start, end in array.links:
        if start == end:
            raise TilerError(f"{array.name}: a link joins pin {start.name} of slice {start.index} to itself")


class Row:
    """Slices abutted left to right, each mirrored or not, with their ring pins in row coordinates."""

    def __init__(self, layout, array, slice_cells):
        self.layout = layout
        self.array = array
        self.cells = slice_cells
        self.pins = {name: labelled_pins(cell, TRACK_METAL) for name, cell in slice_cells.items()}
        check_array(array, self.pins)
        self.origins, self.widths = [], []
        x = 0
        for name in array.slices:
            width = slice_cells[name].bbox_per_layer(layout.layer(*layer(*BOUNDARY))).width()
            template.check_width(width)
            self.origins.append(x)
            self.widths.append(width)
            x += width
        self.width = x

    def trans(self, index):
        if index in self.array.mirrored:
            return db.Trans(db.Trans.M90, self.origins[index] + self.widths[index], 0)
        return db.Trans(self.origins[index], 0)

    def placed(self, pin):
        return self.pins[self.array.slices[pin.index]][pin.name].transformed(self.trans(pin.index))

    def cut(self, pin):
        cell = self.cells[self.array.slices[pin.index]]
        spot = cut_spot(cell, self.pins[self.array.slices[pin.index]][pin.name])
        return spot.transformed(self.trans(pin.index))

    def slice_box(self, index):
        return db.Box(self.origins[index], 0, self.origins[index] + self.widths[index], template.HEIGHT)

    def metal(self, name):
        """Shapes on one layer of every placed slice, pins included, in row coordinates."""
        found = db.Region()
        for index, slice_name in enumerate(self.array.slices):
            cell = self.cells[slice_name]
            layout = cell.layout()
            for purpose in ("drawing", "pin"):
                shapes = db.Region(cell.begin_shapes_rec(layout.layer(*layer(name, purpose))))
                found += shapes.transformed(self.trans(index))
        return found.merged()

    def every_pin(self):
        return [Pin(index, name) for index, slice_name in enumerate(self.array.slices) for name in self.pins[slice_name]]


# ----------------------------------------------------------------------------
# Links
# ----------------------------------------------------------------------------

def track_wire(row, track_metal, start, end):
    """A Metal2 piece of the ring track joining two pins, or None if other Metal2 or another pin lies in its way."""
    first, second = row.placed(start), row.placed(end)
    span = db.Box(min(first.left, second.left), template.TRACK_BOTTOM, max(first.right, second.right), template.TRACK_TOP)
    reach = db.Region(span.enlarged(value("M2.b") - 1, value("M2.b") - 1))
    own = db.Region(first) + db.Region(second)
    if any(row.placed(pin).overlaps(reach.bbox()) for pin in row.every_pin() if pin not in (start, end)):
        return None
    if not (track_metal & reach).not_interacting(own).is_empty():
        return None
    return Wire(start, end, TRACK_METAL, db.Region(span), span)


def over_wire(row, start, end):
    """A Metal3 link from a Via2 on each pin, with a jog from each cut to its track."""
    first, second = row.cut(start), row.cut(end)
    track = UPPER if second.center().x > first.center().x else LOWER
    half = template.LINK_WIDTH // 2
    shapes = db.Region()
    for cut in (first, second):
        if track > template.TRACK_Y:
            jog = db.Box(cut.left - CUT_SIDE, cut.bottom - CUT_CAP, cut.right + CUT_SIDE, track + half)
        else:
            jog = db.Box(cut.left - CUT_SIDE, track - half, cut.right + CUT_SIDE, cut.top + CUT_CAP)
        shapes.insert(jog)
    left, right = min(first.left, second.left) - CUT_SIDE, max(first.right, second.right) + CUT_SIDE
    span = db.Box(left, track - half, right, track + half)
    shapes.insert(span)
    return Wire(start, end, OVER_METAL, shapes.merged(), span)


def wires(row):
    """Every link as a Metal2 piece of the track where the way is free, else over the slices on Metal3."""
    track_metal = row.metal(TRACK_METAL)
    found = [track_wire(row, track_metal, start, end) or over_wire(row, start, end) for start, end in row.array.links]
    name = row.array.name

    cut_pins = [pin for wire in found if wire.metal == OVER_METAL for pin in (wire.start, wire.end)]
    for pin in set(cut_pins):
        if cut_pins.count(pin) > 1:
            raise TilerError(f"{name}: pin {pin.name} of slice {pin.index} takes more than one {OVER_CUT}")

    over = [wire for wire in found if wire.metal == OVER_METAL]
    for number, wire in enumerate(over):
        for other in over[number + 1:]:
            if not (wire.shapes.sized(OVER_SPACE - 1) & other.shapes).is_empty():
                raise TilerError(f"{name}: the {OVER_METAL} links from slices {wire.start.index} and "
                                 f"{other.start.index} come closer than {OVER_SPACE} nm")
    return found


# ----------------------------------------------------------------------------
# Tiling
# ----------------------------------------------------------------------------

def tile(layout, array, slice_cells):
    """The array cell: slices abutted left to right, the ring links, the outline and the ports."""
    row = Row(layout, array, slice_cells)
    top = layout.create_cell(array.name)

    # Slices
    for index, name in enumerate(array.slices):
        top.insert(db.CellInstArray(slice_cells[name].cell_index(), row.trans(index)))

    # Links
    for wire in wires(row):
        for polygon in wire.shapes.each():
            top.shapes(layout.layer(*layer(wire.metal))).insert(polygon)
        if wire.metal == OVER_METAL:
            for pin in (wire.start, wire.end):
                put(top, OVER_CUT, row.cut(pin))

    # Outline and ports
    top.shapes(layout.layer(*layer(*BOUNDARY))).insert(db.Box(0, 0, row.width, template.HEIGHT))
    for port, pin in array.ports.items():
        template.draw_pin(top, TRACK_METAL, row.placed(pin), port)
    template.draw_pin(top, "Metal1", template.vss_rail(row.width), "VSS")
    template.draw_pin(top, "Metal1", template.vdd_rail(row.width), "VDD")
    return top
