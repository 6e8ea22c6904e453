# ----------------------------------------------------------------------------
# template.py   slice template shared by every row cell
# ----------------------------------------------------------------------------

import klayout.db as db

from . import rules
from .devices import ties
from .devices.shapes import put
from .layers import BOUNDARY, layer
from .rules import value

# ----------------------------------------------------------------------------
# Values
# ----------------------------------------------------------------------------

SITE_NAME           = "jetring_slice"
SITE_WIDTH          = 480
METAL1_PITCH        = 420
HEIGHT              = 18 * METAL1_PITCH
RAIL_WIDTH          = 440
TRACK_Y             = HEIGHT // 2
TRACK_WIDTH         = value("M2.a")
TRACK_BOTTOM        = TRACK_Y - TRACK_WIDTH // 2
TRACK_TOP           = TRACK_BOTTOM + TRACK_WIDTH
TRACK_SPACE         = value("M2.b")
EDGE_INSET          = value("NW.b") // 2
PSD_INSET           = rules.snap(value("pSD.b") // 2)
TIE_INSET           = PSD_INSET + value("pSD.c1")
GATE_INSET          = rules.snap(value("Gat.b") // 2)
METAL1_INSET        = rules.snap(value("M1.b") // 2)
METAL2_INSET        = rules.snap(value("M2.b") // 2)
METAL3_INSET        = rules.snap(value("M3.b") // 2)
METAL4_INSET        = rules.snap(value("M4.b") // 2)
METAL5_INSET        = rules.snap(value("M5.b") // 2)
TOP_METAL1_INSET    = rules.snap(value("TM1.b") // 2)
MIM_INSET           = rules.snap(value("MIM.b") // 2)

# Vmim stands in for TopVia1 inside a MIM and keeps its rules
TOP_VIA1_INSET      = rules.snap(value("TV1.b") // 2)

# A wide line keeps the wide-line space from a neighbour's narrow line at its narrow inset
METAL1_WIDE_INSET   = value("M1.e") - METAL1_INSET
METAL2_WIDE_INSET   = value("M2.e") - METAL2_INSET
METAL3_WIDE_INSET   = value("M3.e") - METAL3_INSET
METAL4_WIDE_INSET   = value("M4.e") - METAL4_INSET
METAL5_WIDE_INSET   = value("M5.e") - METAL5_INSET

# A neighbour's NWell and N+ Activ lie at least EDGE_INSET beyond the edge
TRANS_INSET         = value("npnG2.d") - EDGE_INSET

PIN_INSET           = METAL2_INSET
PIN_LENGTH          = rules.snap(-(-value("M2.d") // TRACK_WIDTH))

# Slots repeat on whole sites, so that each sits alike on the vertical Metal3 tracks
SLOT_PITCH          = -(-(PIN_LENGTH + TRACK_SPACE) // SITE_WIDTH) * SITE_WIDTH

# The tiler's links that pass over a slice run on two Metal3 tracks, one
# above and one below the ring track. A Via2 on a ring pin of either track
# keeps M3.b from a wire of the other, and no slice draws Metal3 in the band.
LINK_WIDTH          = value("M3.a")
LINK_OFFSET         = value("V2.a") // 2 + value("M3.c1") + value("M3.b") + LINK_WIDTH // 2
LINK_REACH          = LINK_OFFSET + LINK_WIDTH // 2 + value("M3.b")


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


def link_band(width):
    """Both Metal3 link tracks and their spacing, which no slice may use."""
    return db.Box(0, TRACK_Y - LINK_REACH, width, TRACK_Y + LINK_REACH)


# ----------------------------------------------------------------------------
# Pin slots
# ----------------------------------------------------------------------------

def pin_slots(width, side):
    """Slots of ring inputs ('left') or outputs ('right') on the track, nearest their edge first."""
    check_width(width)
    room = width - 2 * PIN_INSET - PIN_LENGTH
    steps = range(0, room + 1, SLOT_PITCH)
    if side == "left":
        starts = [PIN_INSET + step for step in steps]
    elif side == "right":
        starts = [width - PIN_INSET - PIN_LENGTH - step for step in steps]
    else:
        raise ValueError(f"pin slots are on the left or the right, not '{side}'")
    return [db.Box(x, TRACK_BOTTOM, x + PIN_LENGTH, TRACK_TOP) for x in starts]


def pin_slot(width, side, index):
    slots = pin_slots(width, side)
    if not 0 <= index < len(slots):
        raise ValueError(f"a slice {width} nm wide has {len(slots)} pin slots on the {side}, none of index {index}")
    return slots[index]


def ring_pin(width, side):
    """The Metal2 pin of a ring input ('left') or output ('right') in the slot nearest its edge."""
    return pin_slot(width, side, 0)


# ----------------------------------------------------------------------------
# Ties
# ----------------------------------------------------------------------------

def nwell_band(width):
    return db.Box(EDGE_INSET, TRACK_Y, width - EDGE_INSET, HEIGHT - EDGE_INSET)


def substrate_tie_activ(width):
    length = width - 2 * TIE_INSET
    return db.Box(TIE_INSET, TIE_INSET, width - TIE_INSET, TIE_INSET + ties.tie_height(length))


def nwell_tie_activ(width):
    band = nwell_band(width)
    left, right, top = band.left + value("NW.e"), band.right - value("NW.e"), band.top - value("NW.e")
    return db.Box(left, top - ties.tie_height(right - left), right, top)


def draw_ties(cell, width, part=None):
    """The substrate tie on VSS, the NWell band and its NWell tie on VDD; returns the substrate tie strap.

    A slice that holds more than CMOS devices gives the width of its CMOS part,
    which starts at the left edge and keeps the edge insets at its right end too.
    """
    check_width(width)
    part = part or width
    if not 0 < part <= width:
        raise ValueError(f"a CMOS part of {part} nm does not fit a slice {width} nm wide")
    _, vss_strap = ties.substrate_tie(cell, substrate_tie_activ(part))
    if vss_strap.bottom > vss_rail(width).top:
        raise ValueError("the substrate tie strap misses the VSS rail")
    put(cell, "NWell", nwell_band(part))
    vdd_strap = ties.nwell_tie(cell, nwell_tie_activ(part))
    put(cell, "Metal1", db.Box(vdd_strap.left, vdd_strap.top, vdd_strap.right, vdd_rail(width).bottom))
    return vss_strap


# ----------------------------------------------------------------------------
# Transistor rows
# ----------------------------------------------------------------------------

def row_plan(part, nmos_width, pmos_width):
    """Activ edges of one NMOS row under the NWell band and one PMOS row in it, each set by the rule that binds it."""
    plan = {}
    plan["tie_top"]      = substrate_tie_activ(part).top
    plan["nwell_bottom"] = nwell_band(part).bottom
    plan["nmos_top"]     = plan["nwell_bottom"] - value("NW.d")
    plan["nmos_bottom"]  = plan["nmos_top"] - nmos_width
    plan["pmos_bottom"]  = plan["nwell_bottom"] + value("NW.c")
    plan["pmos_top"]     = plan["pmos_bottom"] + pmos_width
    plan["ntie_bottom"]  = nwell_tie_activ(part).bottom

    tie_implant_top = plan["tie_top"] + value("pSD.c1")
    lowest_nmos = max(tie_implant_top + value("pSD.j"), plan["tie_top"] + value("Gat.d") + value("Gat.c"))
    pmos_implant_top = plan["pmos_top"] + value("pSD.i")
    if plan["nmos_bottom"] < lowest_nmos:
        raise ValueError(f"an NMOS row of {nmos_width} nm does not fit below the NWell")
    if pmos_implant_top + value("pSD.d1") > plan["ntie_bottom"] or \
       plan["pmos_top"] + value("Gat.c") + value("Gat.d") > plan["ntie_bottom"]:
        raise ValueError(f"a PMOS row of {pmos_width} nm does not fit below the NWell tie")
    return plan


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
