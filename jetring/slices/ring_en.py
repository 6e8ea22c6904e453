# ----------------------------------------------------------------------------
# ring_en.py   skewed ring enable slice, Y = !(A & EN)
# ----------------------------------------------------------------------------

import klayout.db as db

from .. import template
from ..devices.contacts import contacts, poly_contact, via1
from ..devices.mos import END_DIFFUSION, INNER_DIFFUSION
from ..devices.shapes import grown, put
from ..rules import GRID, value
from . import cmos_inv

NAME                = "ring_en"
PORTS               = ("A", "EN", "Y", "VDD", "VSS")
SITES               = 6

# The A PMOS is that of cmos_inv. The A NMOS is 30% wider than cmos_inv's,
# which makes up for the series EN device in the extracted rings. EN does not
# move while the ring runs, so its NMOS is four times cmos_inv's and its PMOS
# has the least width that holds a Cont.
NMOS_WIDTH          = 1300
PMOS_WIDTH          = cmos_inv.PMOS_WIDTH
ENABLE_NMOS_WIDTH   = 4 * cmos_inv.NMOS_WIDTH
ENABLE_FINGERS      = 2
ENABLE_PMOS_WIDTH   = value("Cnt.a") + 2 * value("Cnt.c")

# Between the second EN gate and A, each row holds a Cont column and the step
# of its Activ down to the narrow device
STEP_DIFFUSION      = value("Cnt.f") + value("Cnt.a") + value("Cnt.c") + value("Gat.d")


# ----------------------------------------------------------------------------
# Pin places
# ----------------------------------------------------------------------------

def via_in_slot(slot, x):
    """Centre of a Via1 as near x as its Metal2 pad allows inside the slot."""
    reach = value("M2.c1") + value("V1.a") // 2
    return db.Point(min(max(x, slot.left + reach), slot.right - reach), template.TRACK_Y)


def metal3_track(slot):
    """The site edge inside a slot, where a vertical Metal3 track of the router crosses it."""
    return -(-slot.left // template.SITE_WIDTH) * template.SITE_WIDTH


# ----------------------------------------------------------------------------
# Columns
# ----------------------------------------------------------------------------

def contact_column(cell, low, high, activ):
    """Cont column centred between low and high over the height of activ; returns its Metal1 strap."""
    left = (low + high - value("Cnt.a")) // (2 * GRID) * GRID
    if left < low or left + value("Cnt.a") > high:
        raise ValueError(f"no Cont column fits between x = {low} and {high} nm")
    area = db.Box(left, activ.bottom + value("Cnt.c"), left + value("Cnt.a"), activ.top - value("Cnt.c"))
    return contacts(cell, area)[1]


def columns(width):
    """Left edges of the gates EN, EN and A, placed from the right end that both rows share."""
    gate = value("Gat.a")
    right = template.nwell_band(width).right - value("NW.c")
    a_gate = right - END_DIFFUSION - gate
    second = a_gate - STEP_DIFFUSION - gate
    first = second - INNER_DIFFUSION - gate
    return first, second, a_gate, right


# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

def draw(layout):
    width = SITES * template.SITE_WIDTH
    finger = ENABLE_NMOS_WIDTH // ENABLE_FINGERS
    if ENABLE_FINGERS != 2 or finger <= NMOS_WIDTH or ENABLE_PMOS_WIDTH >= PMOS_WIDTH:
        raise ValueError("ring_en is drawn with two enable NMOS fingers wider than the A NMOS "
                         "and an enable PMOS narrower than the A PMOS")
    cell = layout.create_cell(NAME)
    template.draw_frame(cell, width)
    plan = template.row_plan(width, finger, PMOS_WIDTH)
    gate = value("Gat.a")
    first, second, a_gate, right = columns(width)
    nmos_left = first - END_DIFFUSION
    pmos_left = second - END_DIFFUSION
    if nmos_left < template.EDGE_INSET or pmos_left < template.nwell_band(width).left + value("NW.c"):
        raise ValueError(f"ring_en does not fit {SITES} sites")

    # Ties
    vss_strap = template.draw_ties(cell, width)

    # Activ. Each row steps down to its narrow device, the step Gat.d clear
    # of the end cap of the gate on the narrow part.
    nmos_step = a_gate - value("Gat.d")
    nmos_wide = put(cell, "Activ", db.Box(nmos_left, plan["nmos_top"] - finger, nmos_step, plan["nmos_top"]))
    nmos_a = put(cell, "Activ", db.Box(nmos_step, plan["nmos_top"] - NMOS_WIDTH, right, plan["nmos_top"]))
    pmos_step = second + gate + value("Gat.d")
    pmos_en = put(cell, "Activ", db.Box(pmos_left, plan["pmos_bottom"], pmos_step,
                                        plan["pmos_bottom"] + ENABLE_PMOS_WIDTH))
    pmos_wide = put(cell, "Activ", db.Box(pmos_step, plan["pmos_bottom"], right, plan["pmos_bottom"] + PMOS_WIDTH))
    put(cell, "pSD", grown(pmos_en + pmos_wide, value("pSD.c"), max(value("pSD.c"), value("pSD.i"))))

    # Gates
    cap = value("Gat.c")
    en_contact = db.Point((first + second + gate) // 2, template.TRACK_Y)
    en_pad, en_metal = poly_contact(cell, en_contact)
    put(cell, "GatPoly", db.Box(first, nmos_wide.bottom - cap, first + gate, en_pad.top))
    put(cell, "GatPoly", db.Box(second, nmos_wide.bottom - cap, second + gate, pmos_en.top + cap))
    put(cell, "GatPoly", db.Box(first, en_pad.bottom, second + gate, en_pad.top))
    put(cell, "GatPoly", db.Box(a_gate, nmos_a.bottom - cap, a_gate + gate, pmos_wide.top + cap))

    # Diffusion columns
    cnt_c, cnt_f = value("Cnt.c"), value("Cnt.f")
    stack_outer = contact_column(cell, nmos_left + cnt_c, first - cnt_f, nmos_wide)
    vss = contact_column(cell, first + gate + cnt_f, second - cnt_f, nmos_wide)
    stack_inner = contact_column(cell, second + gate + cnt_f, nmos_step - cnt_c, nmos_wide)
    nmos_y = contact_column(cell, a_gate + gate + cnt_f, right - cnt_c, nmos_a)
    pmos_en_y = contact_column(cell, pmos_left + cnt_c, second - cnt_f, pmos_en)
    vdd = contact_column(cell, pmos_step + cnt_c, a_gate - cnt_f, pmos_wide)
    pmos_y = contact_column(cell, a_gate + gate + cnt_f, right - cnt_c, pmos_wide)

    # Sources to the rails
    put(cell, "Metal1", db.Box(vss.left, vss_strap.top - value("M1.a"), vss.right, vss.bottom))
    put(cell, "Metal1", db.Box(vdd.left, vdd.top, vdd.right, template.vdd_rail(width).bottom))

    # Node stack, its two columns on either side of VSS joined on Metal2
    ends = [via1(cell, db.Point(strap.center().x, stack_inner.center().y)) for strap in (stack_outer, stack_inner)]
    put(cell, "Metal2", grown(ends[0], value("M2.c1")) + grown(ends[1], value("M2.c1")))

    # Input EN. It comes from outside the ring, so its via sits on the
    # vertical Metal3 track of its slot.
    pin_en = template.pin_slot(width, "left", 0)
    en_via = via1(cell, via_in_slot(pin_en, metal3_track(pin_en)))
    landing = grown(en_via, value("V1.c1"))
    put(cell, "Metal1", db.Box(min(landing.left, en_metal.left), en_metal.bottom,
                               max(landing.right, en_metal.right), en_metal.top))
    template.draw_pin(cell, "Metal2", pin_en, "EN")

    # Input A, its contact between the rows Gat.b right of the second EN
    # gate. The ring's Metal3 link lands on A from the right, so A takes the
    # inner slot.
    a_cut = second + gate + value("Gat.b") + value("Cnt.d")
    a_pad, a_metal = poly_contact(cell, db.Point(a_cut + value("Cnt.a") // 2, template.TRACK_Y))
    put(cell, "GatPoly", db.Box(a_pad.left, a_pad.bottom, a_gate + gate, a_pad.top))
    pin_a = template.pin_slot(width, "left", 1)
    a_via = via1(cell, via_in_slot(pin_a, a_metal.center().x))
    a_landing = put(cell, "Metal1", grown(a_via, value("V1.c1")) + a_metal)
    template.draw_pin(cell, "Metal2", pin_a, "A")

    # Output Y, one Metal1 column between the rows, M1.b clear of A, to the
    # output via. The Y column of the enable PMOS joins it on Metal2, clear
    # of the pad Metal2 of the pin vias.
    pin_y = template.pin_slot(width, "right", 0)
    column = db.Box(a_landing.right + value("M1.b"), nmos_y.top, nmos_y.right, pmos_y.bottom)
    if column.width() < value("M1.a"):
        raise ValueError("the Y column finds no room beside the Metal1 of A")
    put(cell, "Metal1", column)
    y_via = via1(cell, via_in_slot(pin_y, nmos_y.center().x))
    put(cell, "Metal1", db.Box(column.left, y_via.bottom - value("V1.c1"), y_via.right + value("V1.c1"),
                               y_via.top + value("V1.c1")))
    pad_top = template.TRACK_Y + value("V1.a") // 2 + value("M2.c1")
    lowest = pad_top + value("M2.b") + value("M2.c1") + value("V1.a") // 2
    height = max(pmos_en_y.center().y, lowest)
    joins = [via1(cell, db.Point(strap.center().x, height)) for strap in (pmos_en_y, pmos_y)]
    put(cell, "Metal1", pmos_en_y + grown(joins[0], value("V1.c1")))
    put(cell, "Metal2", grown(joins[0], value("M2.c1")) + grown(joins[1], value("M2.c1")))
    template.draw_pin(cell, "Metal2", pin_y, "Y")
    return cell
