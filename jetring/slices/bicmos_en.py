# ----------------------------------------------------------------------------
# bicmos_en.py   npn13G2 enable stage slice, Y = !(A & EN)
# ----------------------------------------------------------------------------

import klayout.db as db

from .. import template
from ..devices.contacts import via1
from ..devices.mos import END_DIFFUSION, activ_width, draw_mos
from ..devices.shapes import cut_array, grown, pad_side, put, square
from ..rules import value
from . import bicmos_inv
from .ring_en import metal3_track, via_in_slot

NAME            = "bicmos_en"
PORTS           = ("A", "EN", "Y", "VDD", "VSS")

# Row widths of bicmos_inv, and the EN devices of cells/bicmos_en.spice
NMOS_WIDTH      = bicmos_inv.NMOS_WIDTH
PMOS_WIDTH      = bicmos_inv.PMOS_WIDTH
STACK_FINGERS   = 14
PULL_UP_WIDTH   = value("Cnt.a") + 2 * value("Cnt.c")

# A Via1 over a lone Cont leaves less Metal1 than M1.d asks
LANDING         = pad_side("V1.a", "V1.c1", "M1.d")

# The EN part of the NMOS row starts where both rows of ring_en do, NW.c
# inside the NWell band, and the A part follows it at the Activ space
STACK_LEFT      = template.EDGE_INSET + value("NW.c")
A_LEFT          = STACK_LEFT + activ_width(STACK_FINGERS) + value("Act.b")


# ----------------------------------------------------------------------------
# Plan
# ----------------------------------------------------------------------------

def columns():
    """The column grid of bicmos_inv, whose pull-down now sources into the stack node."""
    grid, _ = bicmos_inv.columns()
    return {index: ("stack" if low == "VSS" else low, high) for index, (low, high) in grid.items()}


def stack_columns():
    """Nets of the EN NMOS columns from the left, VSS at both ends."""
    return bicmos_inv.alternate("VSS", "stack", STACK_FINGERS + 1)


SITES = bicmos_inv.slice_sites(bicmos_inv.cmos_right(A_LEFT))


def bus_vias(cell, strap):
    """As many Via1 as the strap holds, under one Metal1 and one Metal2 box; returns the Metal2."""
    half = value("V1.a") // 2
    area = db.Box(strap.center().x - half, strap.bottom + value("V1.c1"), strap.center().x + half,
                  strap.top - value("V1.c1"))
    cuts = [via1(cell, cut.center(), metal2=False) for cut in cut_array(area, value("V1.a"), value("V1.b"))]
    span = cuts[0] + cuts[-1]
    put(cell, "Metal1", grown(span, value("V1.c1")))
    return put(cell, "Metal2", grown(span, value("M2.c1")))


# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

def draw(layout):
    width = SITES * template.SITE_WIDTH
    cell = layout.create_cell(NAME)
    template.draw_frame(cell, width)
    part = bicmos_inv.keep_out(width)
    plan = template.row_plan(part, NMOS_WIDTH, PMOS_WIDTH)
    vss_strap = template.draw_ties(cell, width, part)

    pins = bicmos_inv.place_device(cell, width)
    bicmos_inv.tie_contacts(cell, pins)

    # A devices
    grid = columns()
    gates, straps = bicmos_inv.draw_rows(cell, plan, A_LEFT)

    # EN devices. The pull-up stands over the last stack gate, as low in
    # the NWell as NW.c lets it, so that its drain reaches the Y track.
    stack = draw_mos(cell, "sg13_lv_nmos", STACK_LEFT, plan["nmos_bottom"], NMOS_WIDTH,
                     fingers=STACK_FINGERS, above=bicmos_inv.GATE_TOP - plan["nmos_top"])
    last = stack.gates[-1]
    pull_up = draw_mos(cell, "sg13_lv_pmos", last.left - END_DIFFUSION, plan["pmos_bottom"], PULL_UP_WIDTH,
                       below=plan["pmos_bottom"] - bicmos_inv.GATE_BOTTOM)
    source, drain = pull_up.straps

    # Input EN, its contact under the via on the Metal3 track of its slot
    pin_en = template.pin_slot(width, "left", 0)
    en_via = via1(cell, via_in_slot(pin_en, metal3_track(pin_en)))
    put(cell, "Metal1", square(en_via.center(), LANDING))
    bicmos_inv.gate_bar(cell, en_via.center().x, stack.gates + pull_up.gates)
    template.draw_pin(cell, "Metal2", pin_en, "EN")

    # Input A on Metal1 along the track, over the EN part to its contact
    # between the two parts. Metal2 of a pin stays in its slot.
    pad_half = value("Cnt.a") // 2 + value("Cnt.d")
    metal = bicmos_inv.gate_bar(cell, last.right + value("Gat.b") + pad_half, gates)
    pin_a = template.pin_slot(width, "left", 1)
    a_via = via1(cell, via_in_slot(pin_a, pin_a.right))
    landing = grown(a_via, value("V1.c1"))
    put(cell, "Metal1", db.Box(landing.left, metal.bottom, metal.right, metal.top))
    template.draw_pin(cell, "Metal2", pin_a, "A")

    # Rails
    bicmos_inv.to_rails(cell, width, vss_strap,
                        down=[strap for strap, net in zip(stack.straps, stack_columns()) if net == "VSS"],
                        up=[source] + [straps[(index, "pmos")] for index, (_, high) in grid.items() if high == "VDD"])

    # Stack node, one Metal2 bus across the NMOS row. The pull-down current
    # crosses it twice, so each strap takes a column of Via1 as long as it.
    bus = [strap for strap, net in zip(stack.straps, stack_columns()) if net == "stack"]
    bus += [straps[(index, "nmos")] for index, (low, _) in grid.items() if low == "stack"]
    pads = [bus_vias(cell, strap) for strap in bus]
    put(cell, "Metal2", db.Box(pads[0].left, pads[0].bottom, pads[-1].right, pads[-1].top))

    # Output Y. The pull-up drain joins the Y track, which runs on from the
    # A devices' first Y column.
    bicmos_inv.wire_device(cell, width, grid, straps, pins)
    drop = grown(via1(cell, drain.center()), value("M2.c1"))
    put(cell, "Metal1", square(drain.center(), LANDING))
    first_y = min(bicmos_inv.column_x(A_LEFT, index) for index, (low, _) in grid.items() if low == "Y")
    put(cell, "Metal2", db.Box(drop.left, template.TRACK_BOTTOM, drop.right, drop.top))
    put(cell, "Metal2", db.Box(drop.left, template.TRACK_BOTTOM, first_y, template.TRACK_TOP))
    return cell
