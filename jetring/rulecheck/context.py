# ----------------------------------------------------------------------------
# context.py   sizes and surroundings shared by the test structures
# ----------------------------------------------------------------------------

import math

import klayout.db as db

from ..devices.shapes import grown, put
from ..devices.ties import TIE_HEIGHT, nwell_tie, substrate_tie
from ..layers import layer
from ..rules import GRID, snap, value
from . import RuleCheckError

# ----------------------------------------------------------------------------
# Values
# ----------------------------------------------------------------------------

RUN           = 1000
TIE_LENGTH    = RUN
CONTEXT_GAP   = 2000
SIDE_RATIO    = 4


# ----------------------------------------------------------------------------
# Sizes
# ----------------------------------------------------------------------------

def square(area):
    """Side of the smallest grid square that holds area."""
    return snap(math.isqrt(area - 1) + 1)


def length_for(width, area_rule):
    return max(RUN, snap(-(-value(area_rule) // width)))


def area_sides(area):
    """Grid sides whose product is exactly area, as near square as the grid allows."""
    unit = GRID * GRID
    if area <= 0 or area % unit:
        raise RuleCheckError(f"an area of {area} nm² can't be drawn on the {GRID} nm grid")
    steps = area // unit
    for short in range(math.isqrt(steps), 0, -1):
        if steps % short == 0:
            if steps // short > SIDE_RATIO * short:
                break
            return GRID * short, GRID * (steps // short)
    raise RuleCheckError(f"no grid rectangle with sides at most {SIDE_RATIO} to 1 has an area of {area} nm²")


def centred(cut, size, side):
    """A square pad of side around a cut drawn from its lower left corner at the table size."""
    offset = snap((side - size) // 2)
    return db.Box(cut.left - offset, cut.bottom - offset, cut.left - offset + side, cut.bottom - offset + side)


def widened(box, side):
    """box grown evenly on the grid until it is at least side wide each way."""
    dx = snap(-(-max(0, side - box.width()) // 2))
    dy = snap(-(-max(0, side - box.height()) // 2))
    return grown(box, dx, dy)


ACTIV_PAD     = square(value("Act.d"))
METAL1_PAD    = square(value("M1.d"))

# Least width and least area of each layer that a cut lands on
LINES = {
    #              width     area
    "GatPoly":    ("Gat.a",  "Gat.e"),
    "Metal1":     ("M1.a",   "M1.d"),
    "Metal2":     ("M2.a",   "M2.d"),
    "Metal3":     ("M3.a",   "M3.d"),
    "Metal4":     ("M4.a",   "M4.d"),
    "Metal5":     ("M5.a",   "M5.d"),
    "TopMetal1":  ("TM1.a",  None),
}

# Each cut with the layers it joins and the widest margin that each asks
LANDINGS = {
    #              size      layers and margins
    "Cont":       ("Cnt.a",  {"GatPoly":  "Cnt.d",  "Metal1":     "M1.c1"}),
    "Via1":       ("V1.a",   {"Metal1":   "V1.c1",  "Metal2":     "M2.c1"}),
    "Via2":       ("V2.a",   {"Metal2":   "V2.c1",  "Metal3":     "M3.c1"}),
    "Via3":       ("V3.a",   {"Metal3":   "V3.c1",  "Metal4":     "M4.c1"}),
    "Via4":       ("V4.a",   {"Metal4":   "V4.c1",  "Metal5":     "M5.c1"}),
    "TopVia1":    ("TV1.a",  {"Metal5":   "TV1.c",  "TopMetal1":  "TV1.d"}),
}


def line_length(name, width):
    """Length of a line of name that meets the layer's least area and is no shorter than its least width."""
    width_rule, area_rule = LINES[name]
    return max(length_for(width, area_rule) if area_rule else RUN, value(width_rule))


def pad_side(name, cut):
    """Side of a square pad of name around a cut: its least area and width, and the cut's margin."""
    width_rule, area_rule = LINES[name]
    size_rule, margins = LANDINGS[cut]
    sides = [value(width_rule), value(size_rule) + 2 * value(margins[name])]
    if area_rule:
        sides.append(square(value(area_rule)))
    return snap(max(sides))


# ----------------------------------------------------------------------------
# MIM
# ----------------------------------------------------------------------------

MIM_WIDTH     = value("MIM.a")
MIM_LENGTH    = max(length_for(MIM_WIDTH, "MIM.f"), MIM_WIDTH)


def centred_cut(box):
    """A cut of TopVia1 size in the middle of box, on the grid."""
    size = value("TV1.a")
    left = box.left + (box.width() - size) // (2 * GRID) * GRID
    bottom = box.bottom + (box.height() - size) // (2 * GRID) * GRID
    return db.Box(left, bottom, left + size, bottom + size)


def top_plate(cell, cuts, name="Vmim"):
    """Cuts on name under one TopMetal1 that encloses them by TV1.d and is at least TM1.a wide: TopMetal1 box."""
    extent = db.Box()
    for cut in cuts:
        extent += put(cell, name, cut)
    return put(cell, "TopMetal1", widened(grown(extent, value("TV1.d")), value("TM1.a")))


# As in the kit's cap_cmim, Vmim joins TopMetal1 to the MIM plate. Beyond
# grid and angle checks the decks read Vmim only in MIM.h, as TopVia1.

def mim_device(cell):
    """Metal5 around the cell's MIM by MIM.c, a Vmim in the middle of each MIM shape and TopMetal1 over them."""
    mims = db.Region(cell.shapes(cell.layout().layer(*layer("MIM"))))
    put(cell, "Metal5", grown(mims.bbox(), value("MIM.c")))
    top_plate(cell, [centred_cut(mim.bbox()) for mim in mims.each()])


# ----------------------------------------------------------------------------
# Context
# ----------------------------------------------------------------------------

def tie_below(cell):
    """Substrate tie under everything drawn so far, for LU.b."""
    extent = cell.bbox()
    top = extent.bottom - CONTEXT_GAP
    substrate_tie(cell, db.Box(extent.left, top - TIE_HEIGHT, extent.left + TIE_LENGTH, top))


def nwell_around(cell, activ, margin, implant):
    """NWell around P+ Activ by margin, with an NWell tie beside it on the right for LU.a."""
    left = max(activ.right + value("Act.b"), implant.right + value("pSD.d1"))
    tie = db.Box(left, activ.bottom, left + TIE_LENGTH, activ.bottom + TIE_HEIGHT)
    nwell_tie(cell, tie)
    reach = value("NW.e")
    put(cell, "NWell", db.Box(activ.left - margin, activ.bottom - margin,
                              tie.right + reach, max(activ.top + margin, tie.top + reach)))


def tied_nwell(cell, left, reach):
    """An NWell tie with NWell around it by reach, the NWell's left edge at left: NWell box."""
    tie = db.Box(left + reach, 0, left + reach + TIE_LENGTH, TIE_HEIGHT)
    nwell_tie(cell, tie)
    return put(cell, "NWell", grown(tie, reach))


def cut_with_pads(cell, name, cut, size, pads=None):
    """A cut with a square pad on each layer of pads, by default both layers it joins."""
    put(cell, name, cut)
    for pad in pads or LANDINGS[name][1]:
        put(cell, pad, centred(cut, size, pad_side(pad, name)))


def transistor(cell, left=None, right=None, below=None, above=None, length=None):
    """Activ crossed by one gate whose left edge is at x = 0, RUN wide: (Activ, GatPoly)."""
    extension, cap = value("Act.c"), value("Gat.c")
    length = length or value("Gat.a")
    left, right = left or extension, right or extension
    below, above = below or cap, above or cap
    activ = put(cell, "Activ", db.Box(-left, 0, length + right, RUN))
    gate = put(cell, "GatPoly", db.Box(0, -below, length, RUN + above))
    return activ, gate


def abutted_tie(cell):
    """Activ in PWell, P+ on the left and N+ on the right: (Activ, x of the pSD edge across it)."""
    reach = value("pSD.c1")
    height = TIE_HEIGHT + 2 * reach
    p_side = length_for(height, "pSD.k") - reach
    n_side = value("Cnt.g1") + value("Cnt.a") + value("Cnt.c")
    activ = put(cell, "Activ", db.Box(0, 0, p_side + n_side, TIE_HEIGHT))
    put(cell, "pSD", db.Box(-reach, -reach, p_side, TIE_HEIGHT + reach))
    return activ, p_side


def via_line(cell, name, metal, left, right, cap):
    """A cut of name at the end of a line of metal with side margins left and right, and a pad on the other layer.

    A line narrower than its layer's least width is widened on the right."""
    size_rule, margins = LANDINGS[name]
    size = value(size_rule)
    cut = db.Box(0, 0, size, size)
    cut_with_pads(cell, name, cut, size, [pad for pad in margins if pad != metal])
    right = max(right, value(LINES[metal][0]) - size - left)
    put(cell, metal, db.Box(-left, -cap, size + right, line_length(metal, size + left + right) - cap))
