# ----------------------------------------------------------------------------
# template.py   slice template shared by every row cell
# ----------------------------------------------------------------------------

import klayout.db as db

from . import rules
from .layers import BOUNDARY, layer
from .rules import value

# ----------------------------------------------------------------------------
# Values
# ----------------------------------------------------------------------------

SITE_NAME     = "jetring_slice"
SITE_WIDTH    = 480
METAL1_PITCH  = 420
HEIGHT        = 18 * METAL1_PITCH
RAIL_WIDTH    = 440
TRACK_Y       = HEIGHT // 2
TRACK_WIDTH   = value("M2.a")
TRACK_SPACE   = value("M2.b")
PIN_INSET     = value("M2.b") // 2
EDGE_INSET    = value("NW.b") // 2
PSD_INSET     = rules.snap(value("pSD.b") // 2)
METAL_INSET   = value("M1.b") // 2


# ----------------------------------------------------------------------------
# Outline
# ----------------------------------------------------------------------------

def check_width(width):
    if width <= 0 or width % SITE_WIDTH:
        raise ValueError(f"slice width {width} nm is no whole number of {SITE_WIDTH} nm sites")


def outline(width):
    check_width(width)
    return db.Box(0, 0, width, HEIGHT)


def vss_rail(width):
    return db.Box(0, -RAIL_WIDTH // 2, width, RAIL_WIDTH // 2)


def vdd_rail(width):
    return db.Box(0, HEIGHT - RAIL_WIDTH // 2, width, HEIGHT + RAIL_WIDTH // 2)


def track_band(width):
    """The ring track and its spacing, which every slice LEF blocks on Metal2."""
    reach = TRACK_WIDTH // 2 + TRACK_SPACE
    return db.Box(0, TRACK_Y - reach, width, TRACK_Y + reach)


def ring_pin(width, side):
    """The Metal2 pin of a ring input ('left') or output ('right') on the track."""
    length = rules.snap(-(-value("M2.d") // TRACK_WIDTH))
    if side == "left":
        x0 = PIN_INSET
    elif side == "right":
        x0 = width - PIN_INSET - length
    else:
        raise ValueError(f"a ring pin is on the left or the right, not '{side}'")
    return db.Box(x0, TRACK_Y - TRACK_WIDTH // 2, x0 + length, TRACK_Y + TRACK_WIDTH // 2)


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

def draw_frame(cell, width):
    """Boundary and both rails, with their pins and labels."""
    layout = cell.layout()
    cell.shapes(layout.layer(*layer(*BOUNDARY))).insert(outline(width))
    draw_pin(cell, "Metal1", vss_rail(width), "VSS")
    draw_pin(cell, "Metal1", vdd_rail(width), "VDD")


def draw_pin(cell, metal, box, name):
    layout = cell.layout()
    for purpose in ("drawing", "pin"):
        cell.shapes(layout.layer(*layer(metal, purpose))).insert(box)
    cell.shapes(layout.layer(*layer(metal, "text"))).insert(db.Text(name, db.Trans(box.center())))
