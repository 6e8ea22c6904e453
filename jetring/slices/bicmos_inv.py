# ----------------------------------------------------------------------------
# bicmos_inv.py   npn13G2 follower inverter slice, Y = !A
# ----------------------------------------------------------------------------

import klayout.db as db

from .. import template
from ..devices import npn13g2
from ..devices.contacts import contacts, poly_contact, via1
from ..devices.mos import INNER_DIFFUSION, activ_width, draw_mos
from ..devices.shapes import grown, put
from ..rules import value

NAME            = "bicmos_inv"
PORTS           = ("A", "Y", "VDD", "VSS")

# Finger widths of each row and fingers of each device, as in cells/bicmos_inv.spice
NMOS_WIDTH      = 2400
PMOS_WIDTH      = 2200
PULL_DOWN       = 5
DISCHARGE       = 1
FINISHER        = 4
BASE_DRIVE      = 2

# Diffusion columns repeat at this pitch in both rows
COLUMN_PITCH    = value("Gat.a") + INNER_DIFFUSION

# Gates of both rows end on the track, under the gate bar
GATE_BOTTOM     = template.TRACK_Y - value("Gat.a") // 2
GATE_TOP        = GATE_BOTTOM + value("Gat.a")

# The first Y column keeps the Metal2 of Y at M2.b from the A pin
FIRST_Y         = template.PIN_INSET + template.PIN_LENGTH + value("M2.b") + value("V1.a") // 2 + value("M2.c1")


# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------

def alternate(first, second, count):
    return [first if index % 2 == 0 else second for index in range(count)]


def nmos_columns():
    """Nets of the NMOS diffusion columns, the pull-down fingers first and the base discharge last."""
    if DISCHARGE != 1:
        raise ValueError("the NMOS row carries one discharge finger at its right end")
    pull_down = alternate("VSS", "Y", PULL_DOWN + 1)
    if pull_down[-1] != "Y":
        pull_down = alternate("Y", "VSS", PULL_DOWN + 1)
    return pull_down + ["base"]


def pmos_columns():
    """Nets of the PMOS diffusion columns, the finisher fingers first and the base drive last."""
    finisher = alternate("VDD", "Y", FINISHER + 1)
    if finisher[-1] != "VDD":
        finisher = alternate("Y", "VDD", FINISHER + 1)
    return finisher + alternate("base", "VDD", BASE_DRIVE)


def columns():
    """Column nets on one grid: {index: (NMOS net or None, PMOS net or None)}.

    The PMOS row is shifted so that its first base column lies over the NMOS
    base column, which joins the two through the middle of the slice.
    """
    nmos, pmos = nmos_columns(), pmos_columns()
    shift = (len(nmos) - 1) - pmos.index("base")
    indexes = range(min(0, shift), max(len(nmos), shift + len(pmos)))
    grid = {index: (nmos[index] if 0 <= index < len(nmos) else None,
                    pmos[index - shift] if 0 <= index - shift < len(pmos) else None) for index in indexes}
    for index, nets in grid.items():
        others = set(nets) - {"base", None}
        if "base" in nets and others:
            raise ValueError(f"a base column meets {others.pop()} at column {index}")
    return grid, shift


def contact_column(grid):
    """The first column if its middle is free, or one left of the grid.

    The A contact and its Metal1 from the pin cross the middle of every column
    to their left, so no column there may reach the middle.
    """
    first = min(grid)
    low, high = grid[first]
    return first if low in (None, "VSS") and high in (None, "VDD") else first - 1


# ----------------------------------------------------------------------------
# Plan
# ----------------------------------------------------------------------------

def device_origin(width):
    """Origin of the npn13G2 in the slice: TRANS centred in height, its tie at the pSD inset from the right."""
    trans, tie = npn13g2.TRANS, npn13g2.TIE_PSD
    x = width - template.PSD_INSET - tie.right
    y = (template.HEIGHT - trans.height()) // 2 - trans.bottom
    return db.Vector(x, y)


def keep_out(width):
    """Right end of the CMOS part, taken as a slice edge by the template's insets.

    Its NWell and N+ Activ keep npnG2.d from TRANS, and its pSD keeps pSD.b
    from the device's tie, whose pSD lies on no inset of its own.
    """
    origin = device_origin(width)
    trans, tie = npn13g2.TRANS.moved(origin), npn13g2.TIE_PSD.moved(origin)
    return min(trans.left - value("npnG2.d") + template.EDGE_INSET,
               tie.left - value("pSD.b") + template.PSD_INSET)


# ----------------------------------------------------------------------------
# npn13G2 and its connections
# ----------------------------------------------------------------------------

def place_device(cell, width):
    """The npn13G2 as an unflattened subcell; returns its parts in slice coordinates."""
    origin = device_origin(width)
    device = npn13g2.npn13g2(cell.layout())
    cell.insert(db.CellInstArray(device.cell_index(), db.Trans(origin)))
    parts = {name: (pin.box + pin.metal).moved(origin) for name, pin in npn13g2.PINS.items()}
    parts.update(emitter=npn13g2.EMITTER_METAL1.moved(origin), TRANS=npn13g2.TRANS.moved(origin),
                 tie=npn13g2.TIE.moved(origin), hole=npn13g2.TIE_HOLE.moved(origin))
    return parts


def tie_contacts(cell, parts):
    """Cont and Metal1 on the lower side of the device's substrate tie, joined to the VSS rail."""
    tie, hole, trans = parts["tie"], parts["hole"], parts["TRANS"]
    margin = value("Cnt.c")
    top = min(hole.bottom - margin, trans.bottom - value("npnG2.e"))
    _, strap = contacts(cell, db.Box(tie.left + margin, tie.bottom + margin, tie.right - margin, top))
    put(cell, "Metal1", db.Box(strap.left, template.RAIL_WIDTH // 2, strap.right, strap.top))


# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

def column_x(left, index):
    """Centre of the Cont column of a grid index, for an NMOS Activ starting at left."""
    return left + value("Cnt.c") + value("Cnt.a") // 2 + index * COLUMN_PITCH


def nmos_left():
    """Left end of the NMOS Activ, set by the first Y column, the edge insets or the A contact."""
    grid, shift = columns()
    first_y = min(index for index, nets in grid.items() if "Y" in nets)
    contact_pad = value("Cnt.a") // 2 + value("Cnt.d")
    return max(FIRST_Y - column_x(0, first_y),
               template.EDGE_INSET,
               template.EDGE_INSET + value("NW.c") - shift * COLUMN_PITCH,
               template.GATE_INSET + contact_pad - column_x(0, contact_column(grid)))


def cmos_right(left):
    """Right end of the CMOS part's devices with their NWell and edge margins."""
    grid, shift = columns()
    nmos_right = left + activ_width(len(nmos_columns()) - 1)
    pmos_right = left + shift * COLUMN_PITCH + activ_width(len(pmos_columns()) - 1)
    return max(nmos_right, pmos_right + value("NW.c")) + template.EDGE_INSET


def slice_sites(need):
    """The fewest sites whose CMOS part reaches need."""
    sites = 1
    while keep_out(sites * template.SITE_WIDTH) < need:
        sites += 1
    return sites


SITES = slice_sites(cmos_right(nmos_left()))


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

def draw_rows(cell, plan, nmos_x):
    """Both rows of the column grid, the NMOS Activ from nmos_x; returns (gates, straps by (column, row)).

    The gates of each row reach the track, where a gate bar joins them.
    """
    _, shift = columns()
    nmos = draw_mos(cell, "sg13_lv_nmos", nmos_x, plan["nmos_bottom"], NMOS_WIDTH,
                    fingers=len(nmos_columns()) - 1, above=GATE_TOP - plan["nmos_top"])
    pmos = draw_mos(cell, "sg13_lv_pmos", nmos_x + shift * COLUMN_PITCH, plan["pmos_bottom"], PMOS_WIDTH,
                    fingers=len(pmos_columns()) - 1, below=plan["pmos_bottom"] - GATE_BOTTOM)
    straps = {}
    for index, strap in enumerate(nmos.straps):
        straps[(index, "nmos")] = strap
    for index, strap in enumerate(pmos.straps):
        straps[(index + shift, "pmos")] = strap
    return nmos.gates + pmos.gates, straps


def gate_bar(cell, x, gates):
    """A poly contact on the track at x and a GatPoly bar from it across the gates; returns its Metal1."""
    pad, metal = poly_contact(cell, db.Point(x, template.TRACK_Y))
    put(cell, "GatPoly", db.Box(pad.left, pad.bottom, max(gate.right for gate in gates), pad.top))
    return metal


def to_rails(cell, width, vss_strap, down=(), up=()):
    """Metal1 from the straps down to the substrate tie strap and up to the VDD rail."""
    top = template.vdd_rail(width).bottom
    for strap in down:
        put(cell, "Metal1", db.Box(strap.left, vss_strap.top - value("M1.a"), strap.right, strap.bottom))
    for strap in up:
        put(cell, "Metal1", db.Box(strap.left, strap.top, strap.right, top))


def wire_device(cell, width, grid, straps, pins):
    """The collector to VDD, Y and base columns to the emitter and the B strip, and the emitter to the Y pin."""
    put(cell, "Metal1", db.Box(pins["C"].left, pins["C"].bottom, pins["C"].right, template.vdd_rail(width).bottom))

    # Y columns to the middle, on Metal2 to the emitter
    y_vias = []
    for index, (low, high) in grid.items():
        if "Y" not in (low, high):
            continue
        strap = straps[(index, "nmos" if low == "Y" else "pmos")]
        via = via1(cell, db.Point(strap.center().x, template.TRACK_Y))
        pad = grown(via, value("V1.c1"))
        if low == "Y":
            put(cell, "Metal1", db.Box(strap.left, strap.top, strap.right, pad.top))
        if high == "Y":
            upper = straps[(index, "pmos")]
            put(cell, "Metal1", db.Box(upper.left, pad.bottom, upper.right, upper.bottom))
        y_vias.append(via)
    left = min(via.left for via in y_vias) - value("M2.c1")
    put(cell, "Metal2", db.Box(left, template.TRACK_BOTTOM, pins["E"].left + value("M2.a"), template.TRACK_TOP))

    # Base columns, and across to the device's B strip
    bases = [index for index, (low, high) in grid.items() if "base" in (low, high)]
    for index in bases:
        low, high = grid[index]
        if high == "base":
            strap = straps[(index, "pmos")]
            bottom = straps[(index, "nmos")].top if low == "base" else pins["B"].bottom
            put(cell, "Metal1", db.Box(strap.left, bottom, strap.right, strap.bottom))
    first = straps[(min(bases), "nmos")]
    put(cell, "Metal1", db.Box(first.left, pins["B"].bottom, pins["B"].right, pins["B"].top))

    # Emitter to the Y pin on Metal1, clear of the emitter's Metal2
    pin_y = template.ring_pin(width, "right")
    out_via = via1(cell, db.Point(pin_y.right - value("M2.c1") - value("V1.a") // 2, template.TRACK_Y))
    out_landing = grown(out_via, value("V1.c1"))
    put(cell, "Metal1", db.Box(pins["emitter"].left, out_landing.bottom, out_landing.right, out_landing.top))
    template.draw_pin(cell, "Metal2", pin_y, "Y")


def draw(layout):
    width = SITES * template.SITE_WIDTH
    cell = layout.create_cell(NAME)
    template.draw_frame(cell, width)
    part = keep_out(width)
    plan = template.row_plan(part, NMOS_WIDTH, PMOS_WIDTH)
    vss_strap = template.draw_ties(cell, width, part)

    pins = place_device(cell, width)
    tie_contacts(cell, pins)

    # Transistors
    grid, _ = columns()
    nmos_x = nmos_left()
    gates, straps = draw_rows(cell, plan, nmos_x)

    # Gate bar and the A contact
    metal = gate_bar(cell, column_x(nmos_x, contact_column(grid)), gates)
    pin_a = template.ring_pin(width, "left")
    a_via = via1(cell, db.Point(pin_a.left + value("M2.c1") + value("V1.a") // 2, template.TRACK_Y))
    landing = grown(a_via, value("V1.c1"))
    put(cell, "Metal1", db.Box(landing.left, metal.bottom, metal.right, metal.top))
    template.draw_pin(cell, "Metal2", pin_a, "A")

    # Rails
    to_rails(cell, width, vss_strap,
             down=[straps[(index, "nmos")] for index, (low, _) in grid.items() if low == "VSS"],
             up=[straps[(index, "pmos")] for index, (_, high) in grid.items() if high == "VDD"])

    wire_device(cell, width, grid, straps, pins)
    return cell
