# ----------------------------------------------------------------------------
# kit_ring.py   reference ring of the kit's sg13g2_stdcell cells
# ----------------------------------------------------------------------------

import klayout.db as db

from ..devices.shapes import put
from ..layers import BOUNDARY, kit_root, layer
from ..rules import GRID, value
from .tiler import TilerError

NAME          = "ring27_kit"
PORTS         = ("EN", "OUT", "VDD", "VSS")
STAGES        = 27
KIT_GDS       = "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
INVERTER      = "sg13g2_inv_1"
ENABLE        = "sg13g2_nand2_1"

# The ring enters the gate at B. A, the enable, lies under the track link
# from Y to the next stage, so it is reached on Metal1 alone.
RING_INPUT    = {ENABLE: "B", INVERTER: "A"}
ENABLE_INPUT  = "A"
OUTPUT        = "Y"

CUT           = value("V1.a")
PAD_WIDTH     = value("M2.a")
PAD_LENGTH    = -(-value("M2.d") // PAD_WIDTH // GRID) * GRID


# ----------------------------------------------------------------------------
# Kit cells
# ----------------------------------------------------------------------------

def kit_cells(layout):
    """The kit's cells read into layout by reference to its GDS, {name: cell}."""
    path = kit_root() / KIT_GDS
    if not path.is_file():
        raise TilerError(f"the kit's cell GDS is missing: {path}")
    layout.read(str(path))
    found = {}
    for name in (ENABLE, INVERTER):
        cell = layout.cell(name)
        if cell is None:
            raise TilerError(f"the kit's GDS holds no {name}")
        found[name] = cell
    return found


def pin_box(cell, name):
    """The Metal1 pin box under the label name of a kit cell."""
    layout = cell.layout()
    boxes = db.Region(cell.shapes(layout.layer(*layer("Metal1", "pin"))))
    for text in cell.shapes(layout.layer(*layer("Metal1", "text"))).each(db.Shapes.STexts):
        if text.text.string == name:
            spot = db.Region(db.Box(text.text.x, text.text.y, text.text.x + 1, text.text.y + 1))
            hit = boxes.interacting(spot)
            if hit.count() == 1 and hit.is_box():
                return hit.bbox()
    raise TilerError(f"{cell.name} has no Metal1 pin box under the label {name}")


def width_of(cell):
    return cell.bbox_per_layer(cell.layout().layer(*layer(*BOUNDARY))).width()


def link_height(cells, pins):
    """The height of the track links: the middle of the range that every ring pin spans."""
    bottom = max(pin_box(cells[name], pin).bottom for name, pin in pins)
    top = min(pin_box(cells[name], pin).top for name, pin in pins)
    if top - bottom < CUT + 2 * value("V1.c1"):
        raise TilerError("the kit cells' ring pins share no height that holds a Via1")
    return (bottom + top) // 2 // GRID * GRID


def cut_on(box, y):
    """A Via1 cut in the middle of a Metal1 pin box at height y, with the kit's enclosures."""
    x = box.center().x // GRID * GRID
    cut = db.Box(x - CUT // 2, y - CUT // 2, x + CUT // 2, y + CUT // 2)
    sides = min(cut.left - box.left, box.right - cut.right)
    ends = min(cut.bottom - box.bottom, box.top - cut.top)
    if sides < value("V1.c") or ends < value("V1.c1"):
        raise TilerError(f"a Via1 at height {y} does not fit the pin {box}")
    return cut


# ----------------------------------------------------------------------------
# Ring
# ----------------------------------------------------------------------------

def draw(layout):
    cells = kit_cells(layout)
    order = [ENABLE] + [INVERTER] * (STAGES - 1) + [INVERTER]
    pins = {(ENABLE, RING_INPUT[ENABLE]), (ENABLE, OUTPUT), (INVERTER, RING_INPUT[INVERTER]), (INVERTER, OUTPUT)}
    y = link_height(cells, pins)
    top = layout.create_cell(NAME)

    # Cells
    origins, x = [], 0
    for name in order:
        top.insert(db.CellInstArray(cells[name].cell_index(), db.Trans(x, 0)))
        origins.append(x)
        x += width_of(cells[name])
    width, height = x, cells[INVERTER].bbox_per_layer(layout.layer(*layer(*BOUNDARY))).height()

    def cut(index, pin):
        return cut_on(pin_box(cells[order[index]], pin), y).moved(origins[index], 0)

    # Track links on Metal2
    for index in range(len(order) - 1):
        start, end = cut(index, OUTPUT), cut(index + 1, RING_INPUT[order[index + 1]])
        put(top, "Via1", start)
        put(top, "Via1", end)
        put(top, "Metal2", db.Box(start.left - value("M2.c1"), start.bottom - value("M2.c"),
                                  end.right + value("M2.c1"), end.top + value("M2.c")))

    # Return wire on Metal3, stacked on the Via1 cuts of its two ends
    last, first = cut(len(order) - 2, OUTPUT), cut(0, RING_INPUT[ENABLE])
    put(top, "Via1", first)
    pad_x = first.center().x
    put(top, "Metal2", db.Box(pad_x - PAD_WIDTH // 2, y - PAD_LENGTH // 2, pad_x + PAD_WIDTH // 2, y + PAD_LENGTH // 2))
    for spot in (first, last):
        put(top, "Via2", spot)
    put(top, "Metal3", db.Box(first.left - value("M3.c1"), first.bottom - value("M3.c"),
                              last.right + value("M3.c1"), last.top + value("M3.c")))

    # Outline and ports on Metal1
    top.shapes(layout.layer(*layer(*BOUNDARY))).insert(db.Box(0, 0, width, height))
    rails = {rail: pin_box(cells[INVERTER], rail) for rail in ("VSS", "VDD")}
    ports = {"EN":  pin_box(cells[ENABLE], ENABLE_INPUT).moved(origins[0], 0),
             "OUT": pin_box(cells[INVERTER], OUTPUT).moved(origins[-1], 0),
             "VSS": db.Box(0, rails["VSS"].bottom, width, rails["VSS"].top),
             "VDD": db.Box(0, rails["VDD"].bottom, width, rails["VDD"].top)}
    for port, box in ports.items():
        for purpose in ("drawing", "pin"):
            put(top, "Metal1", box, purpose)
        top.shapes(layout.layer(*layer("Metal1", "text"))).insert(db.Text(port, db.Trans(box.center())))
    return top
