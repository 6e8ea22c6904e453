# ----------------------------------------------------------------------------
# cap_load.py   cap_cmim load slice from A to VSS
# ----------------------------------------------------------------------------

import math

import klayout.db as db

from .. import template
from ..devices.contacts import via1
from ..devices.shapes import cut_array, grown, pad_side, put, square
from ..rules import snap, value

NAME              = "cap_load"
PORTS             = ("A", "VDD", "VSS")

# SG13G2 Process Specification, section 2.12, typical values
AREA_FF_PER_UM2   = 1.5
EDGE_FF_PER_UM    = 0.040
LOAD_FF           = 100

# The Metal5 plate keeps the wide-line inset at every edge and sets the MIM length
PLATE_INSET       = template.METAL5_WIDE_INSET
MIM_LENGTH        = template.HEIGHT - 2 * (PLATE_INSET + value("MIM.c"))

# Cuts of a via stack from Metal1 to Metal5, each with the metal above it and its rules
STACK = (
    # cut     above      width    end cap   area
    ("Via1",  "Metal2",  "V1.a",  "M2.c1",  "M2.d"),
    ("Via2",  "Metal3",  "V2.a",  "M3.c1",  "M3.d"),
    ("Via3",  "Metal4",  "V3.a",  "M4.c1",  "M4.d"),
    ("Via4",  "Metal5",  "V4.a",  "M5.c1",  "M5.d"),
)


# ----------------------------------------------------------------------------
# Capacitance
# ----------------------------------------------------------------------------

def hand_ff(width, length):
    """Capacitance in fF of a MIM of width and length in nm, from the area and perimeter figures."""
    width_um, length_um = width / 1000, length / 1000
    return AREA_FF_PER_UM2 * width_um * length_um + EDGE_FF_PER_UM * 2 * (width_um + length_um)


def mim_width(length=MIM_LENGTH, load=LOAD_FF):
    """The least MIM width on the grid that gives load at this length."""
    length_um = length / 1000
    width_um = (load - 2 * EDGE_FF_PER_UM * length_um) / (AREA_FF_PER_UM2 * length_um + 2 * EDGE_FF_PER_UM)
    return snap(math.ceil(width_um * 1000))


MIM_WIDTH         = mim_width()


# ----------------------------------------------------------------------------
# Plan
# ----------------------------------------------------------------------------

PAD               = max(pad_side(cut, cap, area) for _, _, cut, cap, area in STACK[:-1])


def plan():
    """The slice width, and boxes of the capacitor and of the A stack in slice coordinates."""
    shapes = {}

    # A stack just above the Metal2 band and the link band, under its TopVia1
    top_via_left = template.TOP_METAL1_INSET + value("TV1.d")
    above = max(template.track_band(template.SITE_WIDTH).top, template.link_band(template.SITE_WIDTH).top)
    shapes["a_stack"] = db.Point(top_via_left + value("TV1.a") // 2, above + PAD // 2)
    shapes["a_top_via"] = square(shapes["a_stack"], value("TV1.a"))
    shapes["a_island"] = grown(shapes["a_top_via"], value("TV1.c"))

    # MIM and the Metal5 plate beside the island
    plate_left = shapes["a_island"].right + value("M5.b")
    mim_left = plate_left + value("MIM.c")
    mim_bottom = PLATE_INSET + value("MIM.c")
    shapes["mim"] = db.Box(mim_left, mim_bottom, mim_left + MIM_WIDTH, mim_bottom + MIM_LENGTH)
    shapes["plate"] = grown(shapes["mim"], value("MIM.c"))

    # TopMetal1 over the MIM and on over the island, inset at the top and bottom
    inset = template.TOP_METAL1_INSET
    shapes["top"] = db.Box(inset, inset, shapes["mim"].right, template.HEIGHT - inset)

    sites = -(-(shapes["plate"].right + PLATE_INSET) // template.SITE_WIDTH)
    return sites * template.SITE_WIDTH, shapes


WIDTH, PLAN       = plan()
SITES             = WIDTH // template.SITE_WIDTH


# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

def stack(cell, center):
    """Via1 to Via4 centred on one point, with square pads of Metal2 to Metal4 between them."""
    via1(cell, center, metal2=False)
    for cut, above, width, _, _ in STACK:
        put(cell, cut, square(center, value(width)))
        if above != "Metal5":
            put(cell, above, square(center, PAD))


def vmim_cuts(mim, top):
    """Vmim cuts inside MIM.d of the MIM and TV1.d of the TopMetal1 plate."""
    area = grown(mim, -value("MIM.d")) & grown(top, -value("TV1.d"))
    return cut_array(area, value("TV1.a"), value("TV1.b"))


def draw(layout):
    cell = layout.create_cell(NAME)
    template.draw_frame(cell, WIDTH)

    # Ties
    template.draw_ties(cell, WIDTH)

    # Capacitor
    mim, plate, top = PLAN["mim"], PLAN["plate"], PLAN["top"]
    put(cell, "MIM", mim)
    put(cell, "Metal5", plate)
    put(cell, "TopMetal1", top)

    # Vmim in place of TopVia1 inside the MIM (SG13G2 Layout Rules, section 6.11), so that
    # no tool reads a cut from TopMetal1 to the bottom plate, a short across the capacitor
    for cut in vmim_cuts(mim, top):
        put(cell, "Vmim", cut)

    # Bottom plate to VSS, one stack in the plate's margin at each end
    low = template.METAL2_INSET + PAD // 2
    for x in (plate.left + value("MIM.c") // 2, plate.right - value("MIM.c") // 2):
        stack(cell, db.Point(x, low))

    # Top plate to A through the island
    center = PLAN["a_stack"]
    stack(cell, center)
    put(cell, "Metal5", PLAN["a_island"])
    put(cell, "TopVia1", PLAN["a_top_via"])

    # Input A, joined to the stack on Metal1 off the ring track
    pin_a = template.ring_pin(WIDTH, "left")
    a_via = via1(cell, db.Point(pin_a.left + value("M2.c1") + value("V1.a") // 2, template.TRACK_Y))
    landing = grown(a_via, value("V1.c1"))
    riser = grown(square(center, value("V1.a")), value("V1.c1"))
    put(cell, "Metal1", db.Box(landing.left, landing.bottom, riser.right, landing.top))
    put(cell, "Metal1", db.Box(riser.left, landing.bottom, riser.right, riser.top))
    template.draw_pin(cell, "Metal2", pin_a, "A")
    return cell
