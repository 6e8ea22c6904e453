# ----------------------------------------------------------------------------
# contacts.py   Cont and Via1 with their enclosures
# ----------------------------------------------------------------------------

import klayout.db as db

from ..rules import value
from .shapes import cut_array, grown, put

CONT          = value("Cnt.a")
CONT_SPACE    = value("Cnt.b")
VIA1          = value("V1.a")
METAL1_CAP    = value("M1.c1")


def contacts(cell, area):
    """Cont cuts packed inside area, each covered by Metal1 with end caps all round."""
    cuts = cut_array(area, CONT, CONT_SPACE)
    for cut in cuts:
        put(cell, "Cont", cut)
    strap = db.Box()
    for cut in cuts:
        strap += grown(cut, METAL1_CAP)
    put(cell, "Metal1", strap)
    return cuts, strap


def poly_contact(cell, center):
    """One Cont on a GatPoly pad, with its Metal1 pad: (poly pad, Metal1 pad)."""
    half = CONT // 2
    cut = db.Box(center.x - half, center.y - half, center.x + half, center.y + half)
    put(cell, "Cont", cut)
    pad = put(cell, "GatPoly", grown(cut, value("Cnt.d")))
    metal = put(cell, "Metal1", grown(cut, METAL1_CAP))
    return pad, metal


def via1(cell, center, metal2=True):
    """One Via1 with end caps of Metal1 and, unless told otherwise, Metal2 all round."""
    half = VIA1 // 2
    cut = db.Box(center.x - half, center.y - half, center.x + half, center.y + half)
    put(cell, "Via1", cut)
    put(cell, "Metal1", grown(cut, value("V1.c1")))
    if metal2:
        put(cell, "Metal2", grown(cut, value("M2.c1")))
    return cut
