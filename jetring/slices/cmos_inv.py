# ----------------------------------------------------------------------------
# cmos_inv.py   CMOS inverter slice, Y = !A
# ----------------------------------------------------------------------------

import klayout.db as db

from .. import template
from ..devices.contacts import poly_contact, via1
from ..devices.mos import activ_width, draw_mos
from ..devices.shapes import grown, put
from ..rules import value

NAME          = "cmos_inv"
PORTS         = ("A", "Y", "VDD", "VSS")
SITES         = 5
NMOS_WIDTH    = 1000
PMOS_WIDTH    = 2150


# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

def draw(layout):
    width = SITES * template.SITE_WIDTH
    cell = layout.create_cell(NAME)
    template.draw_frame(cell, width)
    plan = template.row_plan(width, NMOS_WIDTH, PMOS_WIDTH)
    x = (width - activ_width(1)) // 2

    # Ties
    vss_strap = template.draw_ties(cell, width)

    # Transistors
    poly_reach = (plan["pmos_bottom"] - plan["nmos_top"]) + value("Gat.c")
    nmos = draw_mos(cell, "sg13_lv_nmos", x, plan["nmos_bottom"], NMOS_WIDTH, above=poly_reach)
    pmos = draw_mos(cell, "sg13_lv_pmos", x, plan["pmos_bottom"], PMOS_WIDTH)

    # Sources to the rails
    source, drain = 0, 1
    down = nmos.straps[source]
    put(cell, "Metal1", db.Box(down.left, vss_strap.top - value("M1.a"), down.right, down.bottom))
    up = pmos.straps[source]
    put(cell, "Metal1", db.Box(up.left, up.top, up.right, template.vdd_rail(width).bottom))

    # Output Y
    pin_y = template.ring_pin(width, "right")
    put(cell, "Metal1", db.Box(nmos.straps[drain].left, nmos.straps[drain].top,
                               nmos.straps[drain].right, pmos.straps[drain].bottom))
    y_via = via1(cell, db.Point(pin_y.right - value("M2.c1") - value("V1.a") // 2, template.TRACK_Y))
    put(cell, "Metal1", db.Box(nmos.straps[drain].left, grown(y_via, value("V1.c1")).bottom,
                               grown(y_via, value("V1.c1")).right, grown(y_via, value("V1.c1")).top))
    template.draw_pin(cell, "Metal2", pin_y, "Y")

    # Input A
    gate = nmos.gates[0]
    contact = db.Point(nmos.straps[source].center().x, template.TRACK_Y)
    pad, metal = poly_contact(cell, contact)
    put(cell, "GatPoly", db.Box(pad.left, pad.bottom, gate.right, pad.top))
    pin_a = template.ring_pin(width, "left")
    a_via = via1(cell, db.Point(pin_a.left + value("M2.c1") + value("V1.a") // 2, template.TRACK_Y))
    landing = grown(a_via, value("V1.c1"))
    put(cell, "Metal1", db.Box(landing.left, metal.bottom, metal.right, metal.top))
    template.draw_pin(cell, "Metal2", pin_a, "A")
    return cell
