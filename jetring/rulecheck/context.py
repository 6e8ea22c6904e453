# ----------------------------------------------------------------------------
# context.py   sizes and surroundings shared by the test structures
# ----------------------------------------------------------------------------

import math

import klayout.db as db

from ..devices.shapes import grown, put
from ..devices.ties import TIE_HEIGHT, nwell_tie, substrate_tie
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


ACTIV_PAD     = square(value("Act.d"))
POLY_PAD      = square(value("Gat.e"))
METAL1_PAD    = square(value("M1.d"))
METAL2_PAD    = square(value("M2.d"))

PADS          = {"GatPoly": POLY_PAD, "Metal1": METAL1_PAD, "Metal2": METAL2_PAD}
LANDINGS      = {"Cont": ("GatPoly", "Metal1"), "Via1": ("Metal1", "Metal2")}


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
    """A cut with a square pad of least area on each layer of pads, by default both layers it joins."""
    put(cell, name, cut)
    for pad in pads or LANDINGS[name]:
        put(cell, pad, centred(cut, size, PADS[pad]))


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


def via_line(cell, metal, left, right, cap, area_rule):
    """Via1 at the end of a line of metal with side margins left and right, and a pad on the other metal."""
    size = value("V1.a")
    cut = db.Box(0, 0, size, size)
    other = "Metal1" if metal == "Metal2" else "Metal2"
    cut_with_pads(cell, "Via1", cut, size, (other,))
    put(cell, metal, db.Box(-left, -cap, size + right, length_for(size + left + right, area_rule) - cap))
