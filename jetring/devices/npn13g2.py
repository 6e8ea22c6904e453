# ----------------------------------------------------------------------------
# npn13g2.py   npn13G2 drawn from the rule table's geometry
# ----------------------------------------------------------------------------

from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from .. import rules
from ..layers import kit_root, layer

# ----------------------------------------------------------------------------
# Values
# ----------------------------------------------------------------------------

DEVICE        = "npn13g2_device"
CORE          = "npn13g2_core"
DBU           = 0.001

KIT_LIBRARY   = "libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"
KIT_CELL      = "npn13G2"

HALIGN        = {"left": db.HAlign.HAlignLeft, "centre": db.HAlign.HAlignCenter, "right": db.HAlign.HAlignRight}
VALIGN        = {"bottom": db.VAlign.VAlignBottom, "centre": db.VAlign.VAlignCenter, "top": db.VAlign.VAlignTop}


class KitDeviceError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Shapes
# ----------------------------------------------------------------------------

def shape(spec):
    if isinstance(spec[0], tuple):
        return db.SimplePolygon([db.Point(x, y) for x, y in spec])
    return db.Box(*spec)


def text(label):
    found = db.Text(label.text, db.Trans(label.rotation // 90, False, label.x, label.y))
    found.size = label.size
    found.halign = HALIGN[label.halign]
    found.valign = VALIGN[label.valign]
    return found


def fill(cell, shapes, labels):
    layout = cell.layout()
    for key, spec in shapes:
        cell.shapes(layout.layer(*layer(*key))).insert(shape(spec))
    for label in labels:
        cell.shapes(layout.layer(*layer(*label.layer))).insert(text(label))


# ----------------------------------------------------------------------------
# Device
# ----------------------------------------------------------------------------

def core_placement():
    return db.Trans(0, rules.NPN13G2_CORE_MIRRORED, *rules.NPN13G2_CORE_AT)


def npn13g2(layout):
    """The npn13G2 (Nx = 1) as a device cell over its core cell, drawn once into layout."""
    if layout.has_cell(DEVICE):
        return layout.cell(DEVICE)
    if layout.dbu != DBU:
        raise ValueError(f"the npn13G2 table is in nm and needs a database unit of {DBU} um, not {layout.dbu}")

    core = layout.create_cell(CORE)
    fill(core, rules.NPN13G2_CORE_SHAPES, rules.NPN13G2_CORE_LABELS)

    device = layout.create_cell(DEVICE)
    fill(device, rules.NPN13G2_DEVICE_SHAPES, rules.NPN13G2_DEVICE_LABELS)
    device.insert(db.CellInstArray(core.cell_index(), core_placement()))
    return device


# ----------------------------------------------------------------------------
# Pins and outline in device coordinates
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Pin:
    layer:  tuple
    box:    db.Box
    metal:  db.Box


def pin(name):
    """The pin shape under the label name, and the core's drawn metal beneath it."""
    label = next(label for label in rules.NPN13G2_DEVICE_LABELS if label.text == name)
    point = db.Point(label.x, label.y)
    pins = [(key, db.Box(*spec)) for key, spec in rules.NPN13G2_DEVICE_SHAPES
            if key[1] == "pin" and db.Box(*spec).contains(point)]
    if len(pins) != 1:
        raise ValueError(f"the npn13G2 label {name} lies on {len(pins)} pin shapes, not one")
    key, box = pins[0]
    metals = [db.Box(*spec).transformed(core_placement()) for drawn, spec in rules.NPN13G2_CORE_SHAPES
              if drawn == (key[0], "drawing")]
    metals = [metal for metal in metals if metal.contains(point)]
    if len(metals) != 1:
        raise ValueError(f"the npn13G2 label {name} lies on {len(metals)} {key[0]} shapes of the core, not one")
    return Pin(key, box, metals[0])


def core_metal(name, metal):
    """The core's drawn metal under the label name on another metal, such as the emitter's Metal1."""
    label = next(label for label in rules.NPN13G2_DEVICE_LABELS if label.text == name)
    point = db.Point(label.x, label.y)
    found = [db.Box(*spec).transformed(core_placement()) for key, spec in rules.NPN13G2_CORE_SHAPES
             if key == (metal, "drawing") and db.Box(*spec).transformed(core_placement()).contains(point)]
    if len(found) != 1:
        raise ValueError(f"the npn13G2 label {name} lies on {len(found)} {metal} shapes of the core, not one")
    return found[0]


def tie_hole():
    holes = db.Region(shape(rules.device_shape("Activ"))).holes()
    if holes.count() != 1:
        raise ValueError(f"the npn13G2 tie Activ is a ring with {holes.count()} holes, not one")
    return holes.bbox()


PINS          = {name: pin(name) for name in ("C", "B", "E")}
EMITTER_METAL1 = core_metal("E", "Metal1")
TRANS         = db.Box(*rules.NPN13G2_TRANS)
TIE           = db.Box(*rules.extent(rules.device_shape("Activ")))
TIE_HOLE      = tie_hole()
TIE_PSD       = db.Box(*rules.NPN13G2_TIE_PSD)


# ----------------------------------------------------------------------------
# The kit's predefined device, for comparison only
# ----------------------------------------------------------------------------

def kit_npn13g2(library=None):
    """A layout read from the kit's library that holds its predefined npn13G2."""
    path = Path(library) if library else kit_root() / KIT_LIBRARY
    if not path.is_file():
        raise KitDeviceError(f"the kit's device library is missing: {path}")
    kit = db.Layout()
    try:
        kit.read(str(path))
    except RuntimeError as error:
        raise KitDeviceError(f"the kit's device library {path} can't be read: {error}") from None
    if not kit.has_cell(KIT_CELL):
        raise KitDeviceError(f"the kit's device library {path} holds no {KIT_CELL}")
    if kit.dbu != DBU:
        raise KitDeviceError(f"the kit's device library {path} has a database unit of {kit.dbu} um, not {DBU}")
    return kit
