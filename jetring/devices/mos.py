# ----------------------------------------------------------------------------
# mos.py   sg13_lv_nmos and sg13_lv_pmos with vertical gates
# ----------------------------------------------------------------------------

from dataclasses import dataclass, field

import klayout.db as db

from ..rules import value
from .contacts import contacts
from .shapes import grown, put

KINDS = ("sg13_lv_nmos", "sg13_lv_pmos")

# Source and drain widths: a Cont column with its Activ margin and its space to the gate
END_DIFFUSION   = value("Cnt.c") + value("Cnt.a") + value("Cnt.f")
INNER_DIFFUSION = 2 * value("Cnt.f") + value("Cnt.a")


@dataclass
class Mos:
    kind:        str
    activ:       db.Box
    gates:       list = field(default_factory=list)
    diffusions:  list = field(default_factory=list)
    straps:      list = field(default_factory=list)


def gate_lengths(fingers, length=None):
    """Length of each gate from the left, from one length for all or one a finger."""
    if length is None:
        length = value("Gat.a")
    lengths = [length] * fingers if isinstance(length, int) else list(length)
    if len(lengths) != fingers:
        raise ValueError(f"{len(lengths)} gate lengths for {fingers} fingers")
    return lengths


def activ_width(fingers, length=None):
    return 2 * END_DIFFUSION + sum(gate_lengths(fingers, length)) + (fingers - 1) * INNER_DIFFUSION


def draw_mos(cell, kind, x, y, width, fingers=1, length=None, below=None, above=None):
    """A transistor whose Activ has its lower left corner at (x, y); width is per finger.

    Gates run up the slice, each of length, or of its own where length is a
    sequence. below and above are the GatPoly lengths beyond Activ, at least
    the end cap Gat.c. Each diffusion, from the left, gets a Cont column and
    a Metal1 strap.
    """
    if kind not in KINDS:
        raise ValueError(f"no such transistor: {kind}")
    lengths = gate_lengths(fingers, length)
    cap = value("Gat.c")
    below, above = below or cap, above or cap
    if min(below, above) < cap or width < value("Act.a") or min(lengths) < value("Gat.a"):
        raise ValueError("transistor below the rule table's least size")

    activ = put(cell, "Activ", db.Box(x, y, x + activ_width(fingers, lengths), y + width))
    device = Mos(kind, activ)
    left = x
    for finger in range(fingers + 1):
        span = END_DIFFUSION if finger in (0, fingers) else INNER_DIFFUSION
        device.diffusions.append(db.Box(left, y, left + span, y + width))
        if finger < fingers:
            gate = db.Box(left + span, y - below, left + span + lengths[finger], y + width + above)
            device.gates.append(put(cell, "GatPoly", gate))
            left += span + lengths[finger]

    # Each Cont column keeps Cnt.f to the gate beside it
    margin = value("Cnt.c")
    for index, diffusion in enumerate(device.diffusions):
        if index == 0:
            left = device.gates[0].left - value("Cnt.f") - value("Cnt.a")
        else:
            left = device.gates[index - 1].right + value("Cnt.f")
        area = db.Box(left, y + margin, left + value("Cnt.a"), y + width - margin)
        device.straps.append(contacts(cell, area)[1])

    if kind == "sg13_lv_pmos":
        reach_x = value("pSD.c")
        reach_y = max(value("pSD.c"), value("pSD.i"))
        put(cell, "pSD", grown(activ, reach_x, reach_y))
    return device
