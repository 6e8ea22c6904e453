# ----------------------------------------------------------------------------
# structures.py   test structures at and below each table value
# ----------------------------------------------------------------------------

import math
import re
from dataclasses import dataclass

import klayout.db as db

from .. import rules
from ..devices.contacts import contacts
from ..devices.npn13g2 import npn13g2
from ..devices.shapes import grown, put
from ..devices.ties import TIE_HEIGHT, nwell_tie, substrate_tie
from ..rules import GRID, snap, value
from . import AT, BELOW, TOP, RuleCheckError
from .context import (ACTIV_PAD, LANDINGS, LINES, METAL1_PAD, MIM_LENGTH, MIM_WIDTH, RUN, TIE_LENGTH,
                      abutted_tie, area_sides, centred, centred_cut, cut_with_pads, length_for, mim_device,
                      nwell_around, tie_below, tied_nwell, top_plate, transistor, via_line, widened)

# ----------------------------------------------------------------------------
# Values
# ----------------------------------------------------------------------------

SEPARATION    = 50000

CASES         = ((AT, 0), (BELOW, GRID))

# Table rules that the decks report under several names. The table names the
# layers of the first; the others check the same value against a further
# layer that the table names only in its text.
DECK_CATEGORIES = {
    "npnG2.d":  ("npnG2.d.N_Activ", "npnG2.d.NWell"),
}


def categories(rule):
    return DECK_CATEGORIES.get(rule.name, (rule.name,))


# ----------------------------------------------------------------------------
# Patterns
# ----------------------------------------------------------------------------

# A pattern states what its structure tests in the terms of the rule table
# and draws it. draw(cell, rule, short) takes the value under test from the
# table entry rule; short is 0 at the table value and GRID below it.

@dataclass(frozen=True)
class Pattern:
    kind:    str
    layers:  tuple
    draw:    object
    wider:   int = 0
    run:     int = 0


def width_pattern(name, area_rule=None, around=None):
    """One line of name, its width short, long enough for area_rule and no shorter than the table width."""
    def draw(cell, rule, short):
        width = rule.value - short
        length = max(length_for(width, area_rule) if area_rule else RUN, rule.value)
        put(cell, name, db.Box(0, 0, width, length))
        if around:
            around(cell)
    return Pattern("width", (name,), draw)


def space_pattern(name, width_rule, area_rule=None, around=None):
    """Two lines of name at least width wide and long, their space short."""
    def draw(cell, rule, short):
        width = value(width_rule)
        length = max(length_for(width, area_rule) if area_rule else RUN, width)
        left = width + rule.value - short
        put(cell, name, db.Box(0, 0, width, length))
        put(cell, name, db.Box(left, 0, left + width, length))
        if around:
            around(cell)
    return Pattern("space", (name,), draw)


def area_pattern(name, around=None):
    """A rectangle of exactly the table area, below it the same with one grid square cut from a corner."""
    def draw(cell, rule, short):
        width, height = area_sides(rule.value)
        notch = db.Box(width - short, height - short, width, height)
        put(cell, name, db.Region(db.Box(0, 0, width, height)) - db.Region(notch))
        if around:
            around(cell)
    return Pattern("area", (name,), draw)


# Where no shape of exactly the table area is as wide as the layer's least
# width, a line at that width brackets the area within one grid row.

def line_area_pattern(name, width_rule, around=None):
    """A line of name width_rule wide and just long enough for the table area, below it one grid step shorter."""
    def draw(cell, rule, short):
        width = value(width_rule)
        length = snap(-(-rule.value // width))
        if length - GRID < width:
            raise RuleCheckError(f"one grid step below {rule.value} nm², a line {width} nm wide is shorter than wide")
        put(cell, name, db.Box(0, 0, width, length - short))
        if around:
            around(cell)
    return Pattern("area", (name,), draw)


def wide_space_pattern(name, width_rule, wider, run):
    """A line of name just wider than the rule's threshold beside a narrow one, over a run just past the rule's."""
    def draw(cell, rule, short):
        wide, length = rule.wider + GRID, rule.run + GRID
        left = wide + rule.value - short
        put(cell, name, db.Box(0, 0, wide, length))
        put(cell, name, db.Box(left, 0, left + value(width_rule), length))
    return Pattern("wide space", (name,), draw, wider, run)


def cut_space_pattern(name):
    """Two cuts of name their space short, under a pad on each layer they join, at its margin and least width."""
    size_rule, margins = LANDINGS[name]

    def draw(cell, rule, short):
        size = value(size_rule)
        left = size + rule.value - short
        cuts = db.Box(0, 0, size, size) + db.Box(left, 0, left + size, size)
        put(cell, name, db.Box(0, 0, size, size))
        put(cell, name, db.Box(left, 0, left + size, size))
        for pad, margin_rule in margins.items():
            put(cell, pad, widened(grown(cuts, value(margin_rule)), value(LINES[pad][0])))
    return Pattern("space", (name,), draw)


def cut_width_pattern(name):
    """One cut of name, its side short, with a pad on both layers it joins."""
    def draw(cell, rule, short):
        cut_with_pads(cell, name, db.Box(0, 0, rule.value - short, rule.value - short), rule.value)
    return Pattern("exact", (name,), draw)


# Below the value the cut moves sideways, so that the line keeps its width
# and the metal's width rule stays out of the way.

def side_margin_pattern(name, metal, cap_rule):
    """A cut of name at the end of a line of metal, its side margin short and its end margin cap_rule."""
    def draw(cell, rule, short):
        side = rule.value
        via_line(cell, name, metal, side - short, side + short, value(cap_rule))
    return Pattern("enclosure", (metal, name), draw)


def end_margin_pattern(name, metal, side_rule):
    """A cut of name at the end of a line of metal, its end margin short and its side margins side_rule."""
    def draw(cell, rule, short):
        side = value(side_rule)
        via_line(cell, name, metal, side, side, rule.value - short)
    return Pattern("enclosure", (metal, name), draw)


# ----------------------------------------------------------------------------
# Structures of single rules
# ----------------------------------------------------------------------------

def nwell_space(cell, rule, short):
    width, space = value("NW.a"), rule.value - short
    put(cell, "NWell", db.Box(0, 0, width, RUN))
    put(cell, "NWell", db.Box(width + space, 0, 2 * width + space, RUN))
    put(cell, "NWell", db.Box(0, -width, 2 * width + space, 0))


# The main deck builds the NWell nets for NW.b1 whenever it runs its FEOL
# rules, which it does unless told otherwise, so it needs no switch.

def nwell_net_space(cell, rule, short):
    reach = value("NW.e")
    first = tied_nwell(cell, 0, reach)
    tied_nwell(cell, first.right + rule.value - short, reach)


def nwell_around_pactiv(cell, rule, short):
    activ = put(cell, "Activ", db.Box(0, 0, ACTIV_PAD, ACTIV_PAD))
    implant = put(cell, "pSD", grown(activ, value("pSD.c")))
    nwell_around(cell, activ, rule.value - short, implant)


def nwell_to_nactiv(cell, rule, short):
    nwell = put(cell, "NWell", db.Box(0, 0, value("NW.a"), RUN))
    left = nwell.right + rule.value - short
    put(cell, "Activ", db.Box(left, 0, left + ACTIV_PAD, ACTIV_PAD))
    tie_below(cell)


def nwell_around_tie(cell, rule, short):
    tie = db.Box(0, 0, TIE_LENGTH, TIE_HEIGHT)
    nwell_tie(cell, tie)
    put(cell, "NWell", grown(tie, rule.value - short))


def nwell_to_substrate_tie(cell, rule, short):
    nwell = put(cell, "NWell", db.Box(0, 0, value("NW.a"), RUN))
    left = nwell.right + rule.value - short
    substrate_tie(cell, db.Box(left, 0, left + TIE_LENGTH, TIE_HEIGHT))


def activ_space(cell, rule, short):
    left = ACTIV_PAD + rule.value - short
    put(cell, "Activ", db.Box(0, 0, ACTIV_PAD, ACTIV_PAD))
    put(cell, "Activ", db.Box(left, 0, left + ACTIV_PAD, ACTIV_PAD))
    tie_below(cell)


def activ_extension(cell, rule, short):
    extension = rule.value - short
    transistor(cell, left=extension, right=extension)
    tie_below(cell)


def gatpoly_extension(cell, rule, short):
    cap = rule.value - short
    transistor(cell, below=cap, above=cap)
    tie_below(cell)


def gatpoly_to_activ(cell, rule, short):
    activ = put(cell, "Activ", db.Box(0, 0, ACTIV_PAD, ACTIV_PAD))
    left = activ.right + rule.value - short
    put(cell, "GatPoly", db.Box(left, 0, left + value("Gat.a"), RUN))
    tie_below(cell)


def psd_around_pactiv(cell, rule, short):
    activ = put(cell, "Activ", db.Box(0, 0, ACTIV_PAD, ACTIV_PAD))
    implant = put(cell, "pSD", grown(activ, rule.value - short))
    nwell_around(cell, activ, value("NW.c"), implant)


def psd_around_substrate_tie(cell, rule, short):
    activ = put(cell, "Activ", db.Box(0, 0, TIE_LENGTH, TIE_HEIGHT))
    put(cell, "pSD", grown(activ, rule.value - short))
    contacts(cell, grown(activ, -value("Cnt.c")))


def psd_to_nactiv(cell, rule, short):
    activ = put(cell, "Activ", db.Box(0, 0, ACTIV_PAD, ACTIV_PAD))
    left = activ.right + rule.value - short + value("pSD.c1")
    substrate_tie(cell, db.Box(left, 0, left + TIE_LENGTH, TIE_HEIGHT))


def psd_to_nwell_tie(cell, rule, short):
    tie = db.Box(0, 0, TIE_LENGTH, TIE_HEIGHT)
    nwell_tie(cell, tie)
    left = tie.right + rule.value - short
    width = value("pSD.a")
    implant = put(cell, "pSD", db.Box(left, 0, left + width, length_for(width, "pSD.k")))
    put(cell, "NWell", grown(tie + implant, value("NW.e")))


def psd_around_pgate(cell, rule, short):
    activ, _ = transistor(cell)
    reach = rule.value - short
    implant = put(cell, "pSD", db.Box(activ.left - value("pSD.c"), activ.bottom - reach,
                                      activ.right + value("pSD.c"), activ.top + reach))
    nwell_around(cell, activ, value("NW.c"), implant)


def psd_to_ngate(cell, rule, short):
    activ, _ = transistor(cell)
    bottom = activ.top + rule.value - short + value("pSD.c1")
    substrate_tie(cell, db.Box(activ.left, bottom, activ.left + TIE_LENGTH, bottom + TIE_HEIGHT))


def activ_around_cont(cell, rule, short):
    margin, size = rule.value - short, value("Cnt.a")
    cut = db.Box(0, 0, size, size)
    activ = put(cell, "Activ", db.Box(-margin, -margin, TIE_LENGTH - margin, size + margin))
    put(cell, "pSD", grown(activ, value("pSD.c1")))
    put(cell, "Cont", cut)
    put(cell, "Metal1", centred(cut, size, METAL1_PAD))


def gatpoly_around_cont(cell, rule, short):
    margin, size = rule.value - short, value("Cnt.a")
    cut = db.Box(0, 0, size, size)
    put(cell, "GatPoly", db.Box(-margin, -margin, RUN - margin, size + margin))
    cut_with_pads(cell, "Cont", cut, size, ("Metal1",))


def poly_cont_to_activ(cell, rule, short):
    size, margin = value("Cnt.a"), value("Cnt.d")
    space = rule.value - short
    activ, _ = transistor(cell, length=size + 2 * margin, above=space + size + margin)
    cut = db.Box(margin, activ.top + space, margin + size, activ.top + space + size)
    cut_with_pads(cell, "Cont", cut, size, ("Metal1",))
    tie_below(cell)


def activ_cont_to_gate(cell, rule, short):
    size, space = value("Cnt.a"), rule.value - short
    activ, _ = transistor(cell, left=space + size + value("Cnt.c"))
    cut = db.Box(-space - size, value("Cnt.c"), -space, value("Cnt.c") + size)
    cut_with_pads(cell, "Cont", cut, size, ("Metal1",))
    tie_below(cell)


def psd_to_ncont(cell, rule, short):
    size = value("Cnt.a")
    _, edge = abutted_tie(cell)
    left = edge + rule.value - short
    cut = db.Box(left, value("Cnt.c"), left + size, value("Cnt.c") + size)
    cut_with_pads(cell, "Cont", cut, size, ("Metal1",))


def psd_over_pcont(cell, rule, short):
    size = value("Cnt.a")
    _, edge = abutted_tie(cell)
    right = edge - rule.value + short
    cut = db.Box(right - size, value("Cnt.c"), right, value("Cnt.c") + size)
    cut_with_pads(cell, "Cont", cut, size, ("Metal1",))


def metal1_endcap(cell, rule, short):
    size = value("Cnt.a")
    cut = db.Box(0, 0, size, size)
    cut_with_pads(cell, "Cont", cut, size, ("GatPoly",))
    cap = rule.value - short
    width = max(value("M1.a"), size)
    put(cell, "Metal1", db.Box(0, -cap, width, length_for(width, "M1.d") - cap))


# The main deck's MIM.d measures TopVia1 alone, so this device has a TopVia1
# where the other MIM structures have Vmim.

def mim_around_topvia(cell, rule, short):
    size, margin = value("TV1.a"), rule.value
    mim = put(cell, "MIM", db.Box(short - margin, -margin, size + margin + short, MIM_LENGTH - margin))
    put(cell, "Metal5", grown(mim, value("MIM.c")))
    top_plate(cell, [db.Box(0, 0, size, size)], "TopVia1")


def metal5_around_mim(cell, rule, short):
    mim = put(cell, "MIM", db.Box(0, 0, MIM_WIDTH, MIM_LENGTH))
    metal = grown(mim, rule.value)
    put(cell, "Metal5", db.Box(metal.left + short, metal.bottom, metal.right, metal.top))
    top_plate(cell, [centred_cut(mim)])


# The device's TopMetal1 lies inside MIM by TM1.b less MIM.e, so that the
# TopMetal1 beside it keeps TM1.b. Below the value MIM grows towards it.

def topmetal1_to_mim(cell, rule, short):
    side = value("TM1.a")
    plate = top_plate(cell, [centred_cut(db.Box(0, 0, side, side))])
    reach = grown(plate, value("TM1.b") - rule.value)
    mim = put(cell, "MIM", db.Box(reach.left, reach.bottom, reach.right + short, reach.top))
    put(cell, "Metal5", grown(mim, value("MIM.c")))
    left = mim.right + rule.value - short
    put(cell, "TopMetal1", db.Box(left, plate.bottom, left + side, plate.top))


# The lone npn13G2 is clean in both decks, substrate tie without Cont
# included, so its structures add nothing around the device.

def beside_npn(cell, rule, short):
    """Places the device; returns TRANS and the left end of a shape at the rule's distance to its right."""
    trans = db.Box(*rules.NPN13G2_TRANS)
    cell.insert(db.CellInstArray(npn13g2(cell.layout()).cell_index(), db.Trans()))
    return trans, trans.right + rule.value - short


def npn_to_nactiv(cell, rule, short):
    trans, left = beside_npn(cell, rule, short)
    put(cell, "Activ", db.Box(left, trans.bottom, left + ACTIV_PAD, trans.bottom + ACTIV_PAD))


def npn_to_nwell(cell, rule, short):
    trans, left = beside_npn(cell, rule, short)
    put(cell, "NWell", db.Box(left, trans.bottom, left + value("NW.a"), trans.bottom + RUN))


def npn_to_gatpoly(cell, rule, short):
    trans, left = beside_npn(cell, rule, short)
    put(cell, "GatPoly", db.Box(left, trans.bottom, left + value("Gat.a"), trans.bottom + RUN))


# The tie's Activ begins 0.2 um from TRANS, so a Cont on it nearer than the
# table value also lacks Cnt.c below it.

def npn_to_cont(cell, rule, short):
    _, left = beside_npn(cell, rule, short)
    size = value("Cnt.a")
    cut_with_pads(cell, "Cont", db.Box(left, 0, left + size, size), size, ("Metal1",))


# ----------------------------------------------------------------------------
# Catalogue
# ----------------------------------------------------------------------------

# The wide-line thresholds and runs are those of the SG13G2 Layout Rules,
# sections 5.16 and 5.17, stated here so that a table entry can be held
# against them. The structures themselves are drawn from the table entry.

PATTERNS = {
    "NW.a":             width_pattern("NWell"),
    "NW.b":             Pattern("space",      ("NWell",),                 nwell_space),
    "NW.b1":            Pattern("net space",  ("NWell",),                 nwell_net_space),
    "NW.c":             Pattern("enclosure",  ("NWell", "P+Activ"),       nwell_around_pactiv),
    "NW.d":             Pattern("distance",   ("NWell", "N+Activ"),       nwell_to_nactiv),
    "NW.e":             Pattern("enclosure",  ("NWell", "NWellTie"),      nwell_around_tie),
    "NW.f":             Pattern("distance",   ("NWell", "SubstrateTie"),  nwell_to_substrate_tie),
    "Act.a":            width_pattern("Activ", "Act.d", around=tie_below),
    "Act.b":            Pattern("space",      ("Activ",),                 activ_space),
    "Act.c":            Pattern("extension",  ("Activ", "GatPoly"),       activ_extension),
    "Act.d":            area_pattern("Activ", around=tie_below),
    "Gat.a":            width_pattern("GatPoly"),
    "Gat.b":            space_pattern("GatPoly", "Gat.a"),
    "Gat.c":            Pattern("extension",  ("GatPoly", "Activ"),       gatpoly_extension),
    "Gat.d":            Pattern("distance",   ("GatPoly", "Activ"),       gatpoly_to_activ),
    "Gat.e":            area_pattern("GatPoly"),
    "pSD.a":            width_pattern("pSD", "pSD.k"),
    "pSD.b":            space_pattern("pSD", "pSD.a", "pSD.k"),
    "pSD.c":            Pattern("enclosure",  ("pSD", "P+Activ"),         psd_around_pactiv),
    "pSD.c1":           Pattern("enclosure",  ("pSD", "SubstrateTie"),    psd_around_substrate_tie),
    "pSD.d":            Pattern("distance",   ("pSD", "N+Activ"),         psd_to_nactiv),
    "pSD.d1":           Pattern("distance",   ("pSD", "NWellTie"),        psd_to_nwell_tie),
    "pSD.i":            Pattern("enclosure",  ("pSD", "PFET"),            psd_around_pgate),
    "pSD.j":            Pattern("distance",   ("pSD", "NFET"),            psd_to_ngate),
    "pSD.k":            area_pattern("pSD"),
    "Cnt.a":            cut_width_pattern("Cont"),
    "Cnt.b":            cut_space_pattern("Cont"),
    "Cnt.c":            Pattern("enclosure",  ("Activ", "Cont"),          activ_around_cont),
    "Cnt.d":            Pattern("enclosure",  ("GatPoly", "Cont"),        gatpoly_around_cont),
    "Cnt.e":            Pattern("distance",   ("Cont", "Activ"),          poly_cont_to_activ),
    "Cnt.f":            Pattern("distance",   ("Cont", "GatPoly"),        activ_cont_to_gate),
    "Cnt.g1":           Pattern("distance",   ("pSD", "Cont"),            psd_to_ncont),
    "Cnt.g2":           Pattern("enclosure",  ("pSD", "Cont"),            psd_over_pcont),
    "M1.a":             width_pattern("Metal1"),
    "M1.b":             space_pattern("Metal1", "M1.a"),
    "M1.c1":            Pattern("enclosure",  ("Metal1", "Cont"),         metal1_endcap),
    "M1.d":             area_pattern("Metal1"),
    "M1.e":             wide_space_pattern("Metal1", "M1.a", wider=300, run=1000),
    "M2.a":             width_pattern("Metal2"),
    "M2.b":             space_pattern("Metal2", "M2.a"),
    "M2.c":             side_margin_pattern("Via1", "Metal2", "M2.c1"),
    "M2.c1":            end_margin_pattern("Via1", "Metal2", "M2.c"),
    "M2.d":             area_pattern("Metal2"),
    "M2.e":             wide_space_pattern("Metal2", "M2.a", wider=390, run=1000),
    "V1.a":             cut_width_pattern("Via1"),
    "V1.b":             cut_space_pattern("Via1"),
    "V1.c":             side_margin_pattern("Via1", "Metal1", "V1.c1"),
    "V1.c1":            end_margin_pattern("Via1", "Metal1", "V1.c"),
    "V2.a":             cut_width_pattern("Via2"),
    "V2.b":             cut_space_pattern("Via2"),
    "V2.c":             side_margin_pattern("Via2", "Metal2", "V2.c1"),
    "V2.c1":            end_margin_pattern("Via2", "Metal2", "V2.c"),
    "M3.a":             width_pattern("Metal3"),
    "M3.b":             space_pattern("Metal3", "M3.a"),
    "M3.c":             side_margin_pattern("Via2", "Metal3", "M3.c1"),
    "M3.c1":            end_margin_pattern("Via2", "Metal3", "M3.c"),
    "M3.d":             area_pattern("Metal3"),
    "M3.e":             wide_space_pattern("Metal3", "M3.a", wider=390, run=1000),
    "V3.a":             cut_width_pattern("Via3"),
    "V3.b":             cut_space_pattern("Via3"),
    "V3.c":             side_margin_pattern("Via3", "Metal3", "V3.c1"),
    "V3.c1":            end_margin_pattern("Via3", "Metal3", "V3.c"),
    "M4.a":             width_pattern("Metal4"),
    "M4.b":             space_pattern("Metal4", "M4.a"),
    "M4.c":             side_margin_pattern("Via3", "Metal4", "M4.c1"),
    "M4.c1":            end_margin_pattern("Via3", "Metal4", "M4.c"),
    "M4.d":             area_pattern("Metal4"),
    "M4.e":             wide_space_pattern("Metal4", "M4.a", wider=390, run=1000),
    "V4.a":             cut_width_pattern("Via4"),
    "V4.b":             cut_space_pattern("Via4"),
    "V4.c":             side_margin_pattern("Via4", "Metal4", "V4.c1"),
    "V4.c1":            end_margin_pattern("Via4", "Metal4", "V4.c"),
    "M5.a":             width_pattern("Metal5"),
    "M5.b":             space_pattern("Metal5", "M5.a"),
    "M5.c":             side_margin_pattern("Via4", "Metal5", "M5.c1"),
    "M5.c1":            end_margin_pattern("Via4", "Metal5", "M5.c"),
    "M5.d":             area_pattern("Metal5"),
    "M5.e":             wide_space_pattern("Metal5", "M5.a", wider=390, run=1000),
    "TV1.a":            cut_width_pattern("TopVia1"),
    "TV1.b":            cut_space_pattern("TopVia1"),
    "TV1.c":            side_margin_pattern("TopVia1", "Metal5", "TV1.c"),
    "TV1.d":            side_margin_pattern("TopVia1", "TopMetal1", "TV1.d"),
    "TM1.a":            width_pattern("TopMetal1"),
    "TM1.b":            space_pattern("TopMetal1", "TM1.a"),
    "MIM.a":            width_pattern("MIM", "MIM.f", around=mim_device),
    "MIM.b":            space_pattern("MIM", "MIM.a", "MIM.f", around=mim_device),
    "MIM.c":            Pattern("enclosure",  ("Metal5", "MIM"),          metal5_around_mim),
    "MIM.d":            Pattern("enclosure",  ("MIM", "TopVia1"),         mim_around_topvia),
    "MIM.e":            Pattern("distance",   ("TopMetal1", "MIM"),       topmetal1_to_mim),
    "MIM.f":            line_area_pattern("MIM", "MIM.a", around=mim_device),
    "npnG2.d.N_Activ":  Pattern("distance",   ("TRANS", "N+Activ"),       npn_to_nactiv),
    "npnG2.d.NWell":    Pattern("distance",   ("TRANS", "NWell"),         npn_to_nwell),
    "npnG2.d1":         Pattern("distance",   ("TRANS", "GatPoly"),       npn_to_gatpoly),
    "npnG2.e":          Pattern("distance",   ("TRANS", "Cont"),          npn_to_cont),
}


# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Structure:
    category:  str
    case:      str
    extent:    tuple


def cell_name(category, case):
    return re.sub(r"\W", "_", f"{category}_{case}")


def draw_cells(layout, table=rules.TABLE, patterns=PATTERNS):
    """A cell a deck category and case of every table entry: [(category, case, cell)]."""
    drawn = []
    for rule in table:
        for category in categories(rule):
            pattern = patterns.get(category)
            if pattern is None:
                raise RuleCheckError(f"no structure is drawn for {category} of rule {rule.name}")
            for case, short in CASES:
                cell = layout.create_cell(cell_name(category, case))
                try:
                    pattern.draw(cell, rule, short)
                except RuleCheckError as error:
                    raise RuleCheckError(f"the structure of {category} can't be drawn: {error}") from None
                drawn.append((category, case, cell))
    return drawn


def place(layout, drawn):
    """The drawn cells on a square grid under one top cell: (top cell, [Structure])."""
    top = layout.create_cell(TOP)
    pitch = max(max(cell.bbox().width(), cell.bbox().height()) for *_, cell in drawn) + SEPARATION
    pitch = -(-pitch // RUN) * RUN
    columns = math.isqrt(len(drawn) - 1) + 1
    structures = []
    for index, (category, case, cell) in enumerate(drawn):
        row, column = divmod(index, columns)
        centre = cell.bbox().center()
        shift = db.Vector(column * pitch - snap(centre.x), row * pitch - snap(centre.y))
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(shift)))
        extent = cell.bbox().moved(shift)
        structures.append(Structure(category, case, (extent.left, extent.bottom, extent.right, extent.top)))
    return top, structures


def write_layout(layout, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    layout.write(str(path), options)


def write_structures(path, table=rules.TABLE):
    layout = db.Layout()
    layout.dbu = 0.001
    _, structures = place(layout, draw_cells(layout, table))
    write_layout(layout, path)
    return structures
