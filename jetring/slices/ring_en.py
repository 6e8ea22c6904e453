# ----------------------------------------------------------------------------
# ring_en.py   ring enable slice, Y = !(A & EN)
# ----------------------------------------------------------------------------

import klayout.db as db

from .. import template
from ..devices.contacts import poly_contact, via1
from ..devices.mos import draw_mos
from ..devices.shapes import grown, put
from ..rules import value

NAME          = "ring_en"
PORTS         = ("A", "EN", "Y", "VDD", "VSS")
SITES         = 6
NMOS_WIDTH    = 2000
PMOS_WIDTH    = 2150

# Gates from the left, and the nets of the diffusion columns of each row.
# A drives the NMOS next to Y and EN the one next to VSS.
GATES         = ("EN", "A")
NMOS_NETS     = ("VSS", "stack", "Y")
PMOS_NETS     = ("VDD", "Y", "VDD")


# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

def via_in_slot(slot, x):
    """Centre of a Via1 as near x as its Metal2 pad allows inside the slot."""
    reach = value("M2.c1") + value("V1.a") // 2
    return db.Point(min(max(x, slot.left + reach), slot.right - reach), template.TRACK_Y)


def metal3_track(slot):
    """The site edge inside a slot, where a vertical Metal3 track of the router crosses it."""
    return -(-slot.left // template.SITE_WIDTH) * template.SITE_WIDTH


def draw(layout):
    width = SITES * template.SITE_WIDTH
    cell = layout.create_cell(NAME)
    template.draw_frame(cell, width)
    plan = template.row_plan(width, NMOS_WIDTH, PMOS_WIDTH)

    # Both rows start where the PMOS keeps NW.c inside the NWell band
    x = template.nwell_band(width).left + value("NW.c")

    # Ties
    vss_strap = template.draw_ties(cell, width)

    # Transistors
    poly_reach = (plan["pmos_bottom"] - plan["nmos_top"]) + value("Gat.c")
    nmos = draw_mos(cell, "sg13_lv_nmos", x, plan["nmos_bottom"], NMOS_WIDTH, fingers=2, above=poly_reach)
    pmos = draw_mos(cell, "sg13_lv_pmos", x, plan["pmos_bottom"], PMOS_WIDTH, fingers=2)
    gates = dict(zip(GATES, nmos.gates))

    # Sources to the rails
    for strap, net in zip(nmos.straps, NMOS_NETS):
        if net == "VSS":
            put(cell, "Metal1", db.Box(strap.left, vss_strap.top - value("M1.a"), strap.right, strap.bottom))
    for strap, net in zip(pmos.straps, PMOS_NETS):
        if net == "VDD":
            put(cell, "Metal1", db.Box(strap.left, strap.top, strap.right, template.vdd_rail(width).bottom))

    # Input EN, its contact between the rows above the NMOS VSS column. EN
    # comes from outside the ring, so its via sits on the vertical Metal3
    # track of its slot.
    low_vss = nmos.straps[NMOS_NETS.index("VSS")]
    pad, metal = poly_contact(cell, db.Point(low_vss.center().x, template.TRACK_Y))
    put(cell, "GatPoly", db.Box(pad.left, pad.bottom, gates["EN"].right, pad.top))
    pin_en = template.pin_slot(width, "left", 0)
    en_via = via1(cell, via_in_slot(pin_en, metal3_track(pin_en)))
    landing = grown(en_via, value("V1.c1"))
    put(cell, "Metal1", db.Box(min(landing.left, metal.left), metal.bottom,
                               max(landing.right, metal.right), metal.top))
    template.draw_pin(cell, "Metal2", pin_en, "EN")

    # Input A, its contact on the gate between the rows. The tiler's return
    # wire lands on A from the right, so A takes the inner slot and leaves EN
    # open to Metal3.
    en_metal = metal.right
    pad, metal = poly_contact(cell, db.Point(gates["A"].center().x, template.TRACK_Y))
    pin_a = template.pin_slot(width, "left", 1)
    reach = value("M1.b") + value("V1.c1") + value("V1.a") // 2
    a_via = via1(cell, via_in_slot(pin_a, max(en_metal, landing.right) + reach))
    landing = grown(a_via, value("V1.c1"))
    put(cell, "Metal1", db.Box(min(landing.left, metal.left), metal.bottom,
                               max(landing.right, metal.right), metal.top))
    template.draw_pin(cell, "Metal2", pin_a, "A")

    # Output Y, from each row on Metal2 to a Metal1 drop through the output
    # via, which keeps M1.b from the straps of the last column
    pin_y = template.pin_slot(width, "right", 0)
    pad_reach = value("V1.a") // 2 + value("V1.c1")
    last = max(nmos.straps[-1].right, pmos.straps[-1].right, nmos.straps[-1].center().x + pad_reach)
    y_via = via1(cell, via_in_slot(pin_y, last + value("M1.b") + value("V1.c1") + value("V1.a") // 2))
    drop = []
    for strap in (nmos.straps[NMOS_NETS.index("Y")], pmos.straps[PMOS_NETS.index("Y")]):
        row = via1(cell, strap.center())
        end = via1(cell, db.Point(y_via.center().x, strap.center().y))
        put(cell, "Metal2", grown(row, value("M2.c1")) + grown(end, value("M2.c1")))
        drop.append(grown(end, value("V1.c1")))
    put(cell, "Metal1", drop[0] + drop[1] + grown(y_via, value("V1.c1")))
    template.draw_pin(cell, "Metal2", pin_y, "Y")
    return cell
