# ----------------------------------------------------------------------------
# bicmos_en.py   npn13G2 enable stage slice, Y = !(A & EN)
# ----------------------------------------------------------------------------

import klayout.db as db

from .. import template
from ..devices.contacts import poly_contact, via1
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
PULL_UP_WIDTH   = 1000

# The EN buffer, an inverter and the slow inverter that drives XMNE, in one
# NMOS and one PMOS row whose two gates are shared
BUFFER_NMOS     = value("Cnt.a") + 2 * value("Cnt.c")
BUFFER_PMOS     = 1000
BUFFER_LENGTHS  = (value("Gat.a"), 1000)

# A Via1 over a lone Cont leaves less Metal1 than M1.d asks
LANDING         = pad_side("V1.a", "V1.c1", "M1.d")
PAD_HALF        = value("Cnt.a") // 2 + value("Cnt.d")

# The EN via sits on the Metal3 track of the first input slot, and the
# buffer's enb column keeps M1.b from its landing
ENABLE_X        = metal3_track(db.Box(template.PIN_INSET, template.TRACK_BOTTOM,
                                      template.PIN_INSET + template.PIN_LENGTH, template.TRACK_TOP))
BUFFER_LEFT     = ENABLE_X + LANDING // 2 + value("M1.b") + value("M1.c1") - value("Cnt.c")

# The gate contact of XMNE stands Gat.b right of the slow gate, and the EN
# part of the NMOS row follows the buffer at the Activ space
GATE_X          = BUFFER_LEFT + activ_width(2, BUFFER_LENGTHS) - END_DIFFUSION + value("Gat.b") + PAD_HALF
STACK_LEFT      = BUFFER_LEFT + activ_width(2, BUFFER_LENGTHS) + value("Act.b")
A_LEFT          = STACK_LEFT + activ_width(STACK_FINGERS) + value("Act.b")

# XMPE stands above the gate bar of XMNE at Gat.b, its gate contact above
# its drain, where it keeps clear of the source's Metal1 to VDD
PULL_UP_BOTTOM  = template.TRACK_Y + PAD_HALF + value("Gat.b") + value("Gat.c")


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

def a_slot(width):
    """The first input slot whose via landing keeps M1.b from the gate contact of XMNE."""
    gate_metal = GATE_X + value("Cnt.a") // 2 + value("M1.c1")
    for index, slot in enumerate(template.pin_slots(width, "left")):
        via = via_in_slot(slot, slot.right)
        if via.x - value("V1.a") // 2 - value("V1.c1") >= gate_metal + value("M1.b"):
            return index
    raise ValueError(f"no input slot of a slice {width} nm wide clears the gate contact of XMNE")


def draw_buffer(cell, plan):
    """Both rows of the EN buffer; returns (gates of the NMOS row, gates of the PMOS row, straps by row)."""
    nmos = draw_mos(cell, "sg13_lv_nmos", BUFFER_LEFT, plan["nmos_top"] - BUFFER_NMOS, BUFFER_NMOS, fingers=2,
                    length=BUFFER_LENGTHS, above=bicmos_inv.GATE_TOP - plan["nmos_top"])
    pmos = draw_mos(cell, "sg13_lv_pmos", BUFFER_LEFT, plan["pmos_bottom"], BUFFER_PMOS, fingers=2,
                    length=BUFFER_LENGTHS, below=plan["pmos_bottom"] - bicmos_inv.GATE_BOTTOM)
    return nmos.gates, pmos.gates, {"nmos": nmos.straps, "pmos": pmos.straps}


def join_rows(cell, straps, column):
    """Metal1 across the track from the NMOS strap of a column to its PMOS strap."""
    low, high = straps["nmos"][column], straps["pmos"][column]
    return put(cell, "Metal1", db.Box(low.left, low.top, low.right, high.bottom))


# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

def draw(layout):
    width = SITES * template.SITE_WIDTH
    cell = layout.create_cell(NAME)
    template.draw_frame(cell, width)
    part = bicmos_inv.keep_out(width)
    plan = template.row_plan(part, NMOS_WIDTH, PMOS_WIDTH)
    if BUFFER_LEFT < template.nwell_band(part).left + value("NW.c"):
        raise ValueError("the EN buffer's PMOS row leaves the NWell short of NW.c")
    vss_strap = template.draw_ties(cell, width, part)

    pins = bicmos_inv.place_device(cell, width)
    bicmos_inv.tie_contacts(cell, pins)

    # A devices
    grid = columns()
    gates, straps = bicmos_inv.draw_rows(cell, plan, A_LEFT)

    # EN buffer. EN reaches the first gate on GatPoly from its contact under
    # the pin's via, and enb the slow gate on Metal1 along the track.
    low_gates, high_gates, buffer = draw_buffer(cell, plan)
    pin_en = template.pin_slot(width, "left", 0)
    en_via = via1(cell, via_in_slot(pin_en, ENABLE_X))
    en_landing = put(cell, "Metal1", square(en_via.center(), LANDING))
    bicmos_inv.gate_bar(cell, en_via.center().x, [low_gates[0], high_gates[0]])
    template.draw_pin(cell, "Metal2", pin_en, "EN")

    join_rows(cell, buffer, 0)
    _, slow_metal = poly_contact(cell, db.Point(low_gates[1].left + PAD_HALF, template.TRACK_Y))
    put(cell, "Metal1", db.Box(buffer["nmos"][0].left, slow_metal.bottom, slow_metal.right, slow_metal.top))

    # XMNE, its gate bar driven from the buffer's output column
    stack = draw_mos(cell, "sg13_lv_nmos", STACK_LEFT, plan["nmos_bottom"], NMOS_WIDTH,
                     fingers=STACK_FINGERS, above=bicmos_inv.GATE_TOP - plan["nmos_top"])
    join_rows(cell, buffer, 2)
    bicmos_inv.gate_bar(cell, GATE_X, stack.gates)

    # XMPE over the last stack gate, clear of the gate bar
    last = stack.gates[-1]
    contact_reach = value("Gat.c") + 2 * value("Cnt.d") + value("Cnt.a")
    pull_up = draw_mos(cell, "sg13_lv_pmos", last.left - END_DIFFUSION, PULL_UP_BOTTOM, PULL_UP_WIDTH,
                       above=contact_reach)
    source, drain = pull_up.straps
    (pull_up_gate,) = pull_up.gates
    pad, pad_metal = poly_contact(cell, db.Point(drain.center().x, pull_up_gate.top - PAD_HALF))
    put(cell, "GatPoly", db.Box(pull_up_gate.left, pad.bottom, pad.right, pad.top))

    # EN up from its landing and over to the gate of XMPE on Metal2
    rise = via1(cell, db.Point(en_via.center().x, pad_metal.center().y))
    put(cell, "Metal1", db.Box(en_via.center().x - value("M1.a") // 2, en_landing.top,
                               en_via.center().x + value("M1.a") // 2, rise.bottom))
    drop = via1(cell, pad_metal.center())
    put(cell, "Metal1", square(drop.center(), LANDING))
    put(cell, "Metal2", db.Box(rise.left - value("M2.c1"), rise.bottom - value("M2.c1"),
                               drop.right + value("M2.c1"), drop.top + value("M2.c1")))

    # Input A on Metal1 along the track, over the EN part to its contact
    # between the two parts. Metal2 of a pin stays in its slot.
    metal = bicmos_inv.gate_bar(cell, last.right + value("Gat.b") + PAD_HALF, gates)
    pin_a = template.pin_slot(width, "left", a_slot(width))
    a_via = via1(cell, via_in_slot(pin_a, pin_a.right))
    landing = grown(a_via, value("V1.c1"))
    put(cell, "Metal1", db.Box(landing.left, metal.bottom, metal.right, metal.top))
    template.draw_pin(cell, "Metal2", pin_a, "A")

    # Rails
    bicmos_inv.to_rails(cell, width, vss_strap,
                        down=[strap for strap, net in zip(stack.straps, stack_columns()) if net == "VSS"]
                             + [buffer["nmos"][1]],
                        up=[source, buffer["pmos"][1]]
                           + [straps[(index, "pmos")] for index, (_, high) in grid.items() if high == "VDD"])

    # Stack node, one Metal2 bus across the NMOS row. The pull-down current
    # crosses it twice, so each strap takes a column of Via1 as long as it.
    bus = [strap for strap, net in zip(stack.straps, stack_columns()) if net == "stack"]
    bus += [straps[(index, "nmos")] for index, (low, _) in grid.items() if low == "stack"]
    pads = [bus_vias(cell, strap) for strap in bus]
    put(cell, "Metal2", db.Box(pads[0].left, pads[0].bottom, pads[-1].right, pads[-1].top))

    # Output Y. The pull-up drain joins the Y track, which runs on from the
    # A devices' first Y column.
    bicmos_inv.wire_device(cell, width, grid, straps, pins)
    y_drop = grown(via1(cell, drain.center()), value("M2.c1"))
    put(cell, "Metal1", square(drain.center(), LANDING))
    first_y = min(bicmos_inv.column_x(A_LEFT, index) for index, (low, _) in grid.items() if low == "Y")
    put(cell, "Metal2", db.Box(y_drop.left, template.TRACK_BOTTOM, y_drop.right, y_drop.top))
    put(cell, "Metal2", db.Box(y_drop.left, template.TRACK_BOTTOM, first_y, template.TRACK_TOP))
    return cell
