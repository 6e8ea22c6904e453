# ----------------------------------------------------------------------------
# ties.py   substrate and NWell ties
# ----------------------------------------------------------------------------

from ..rules import snap, value
from .contacts import contacts
from .shapes import grown, put

TIE_HEIGHT = value("Cnt.a") + 2 * value("Cnt.c")


def tie_height(length):
    """Least height of a tie Activ of this length: one Cont row, and the area Act.d."""
    if length < TIE_HEIGHT:
        raise ValueError(f"a tie of {length} nm holds no Cont, which needs {TIE_HEIGHT} nm")
    return snap(max(TIE_HEIGHT, -(-value("Act.d") // length)))


def cont_area(activ):
    return grown(activ, -value("Cnt.c"))


def substrate_tie(cell, activ):
    """P+ Activ in PWell with its pSD, Cont and Metal1: (pSD box, Metal1 strap)."""
    put(cell, "Activ", activ)
    implant = put(cell, "pSD", grown(activ, value("pSD.c1")))
    return implant, contacts(cell, cont_area(activ))[1]


def nwell_tie(cell, activ):
    """N+ Activ with Cont and Metal1; the caller's NWell encloses it by NW.e."""
    put(cell, "Activ", activ)
    return contacts(cell, cont_area(activ))[1]
