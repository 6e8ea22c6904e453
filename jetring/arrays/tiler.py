# ----------------------------------------------------------------------------
# tiler.py   abut slices into a row and wire the ring
# ----------------------------------------------------------------------------

from dataclasses import dataclass, field

import klayout.db as db

from .. import template
from ..devices.shapes import put
from ..layers import BOUNDARY, layer
from ..rules import value

LINK_METAL    = "Metal2"
RETURN_METAL  = "Metal3"
RETURN_CUT    = "Via2"
CUT           = value("V2.a")
CUT_CAP       = max(value("V2.c1"), value("M3.c1"))
CUT_SIDE      = max(value("V2.c"), value("M3.c"))


class TilerError(ValueError):
    pass


@dataclass(frozen=True)
class Pin:
    index:  int
    name:   str


@dataclass
class Array:
    name:     str
    slices:   list
    links:    list = field(default_factory=list)
    back:     tuple = None
    ports:    dict = field(default_factory=dict)


# ----------------------------------------------------------------------------
# Pins of the placed slices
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
        raise TilerError(f"{cell.name}: the pin at {box} holds no {RETURN_CUT}")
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

def check_array(array, cells):
    if not array.slices:
        raise TilerError(f"{array.name}: no slices")
    pins = [pin for link in array.links for pin in link] + list(array.ports.values())
    pins += list(array.back or ())
    for pin in pins:
        if not 0 <= pin.index < len(array.slices):
            raise TilerError(f"{array.name}: no slice {pin.index}")
        if pin.name not in cells[array.slices[pin.index]]:
            raise TilerError(f"{array.name}: {array.slices[pin.index]} has no ring pin {pin.name}")
    for start, end in array.links:
        if end.index != start.index + 1:
            raise TilerError(f"{array.name}: a track link joins slices {start.index} and {end.index}, which are not neighbours")


def tile(layout, array, slice_cells):
    """The array cell: slices abutted left to right, track links, the return wire and the ports."""
    pins = {name: labelled_pins(cell, LINK_METAL) for name, cell in slice_cells.items()}
    check_array(array, pins)
    top = layout.create_cell(array.name)

    # Slices
    origins, x = [], 0
    for name in array.slices:
        cell = slice_cells[name]
        width = cell.bbox_per_layer(layout.layer(*layer(*BOUNDARY))).width()
        template.check_width(width)
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(x, 0)))
        origins.append(x)
        x += width
    width = x

    def placed(pin):
        return pins[array.slices[pin.index]][pin.name].moved(origins[pin.index], 0)

    # Track links
    for start, end in array.links:
        first, second = placed(start), placed(end)
        put(top, LINK_METAL, db.Box(min(first.left, second.left), template.TRACK_BOTTOM,
                                    max(first.right, second.right), template.TRACK_TOP))

    # Return wire
    if array.back:
        cuts = []
        for pin in array.back:
            cell = slice_cells[array.slices[pin.index]]
            spot = cut_spot(cell, pins[array.slices[pin.index]][pin.name])
            cuts.append(put(top, RETURN_CUT, spot.moved(origins[pin.index], 0)))
        left, right = min(cut.left for cut in cuts), max(cut.right for cut in cuts)
        put(top, RETURN_METAL, db.Box(left - CUT_CAP, template.TRACK_Y - template.RETURN_WIDTH // 2,
                                      right + CUT_CAP, template.TRACK_Y + template.RETURN_WIDTH // 2))

    # Outline and ports
    top.shapes(layout.layer(*layer(*BOUNDARY))).insert(db.Box(0, 0, width, template.HEIGHT))
    for port, pin in array.ports.items():
        template.draw_pin(top, LINK_METAL, placed(pin), port)
    template.draw_pin(top, "Metal1", template.vss_rail(width), "VSS")
    template.draw_pin(top, "Metal1", template.vdd_rail(width), "VDD")
    return top
