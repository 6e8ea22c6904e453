# ----------------------------------------------------------------------------
# rulecheck.py   rule table recomputed with the kit's DRC decks
# ----------------------------------------------------------------------------

import argparse
import math
import re
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from . import rules
from .devices.contacts import contacts
from .devices.shapes import grown, put
from .devices.ties import TIE_HEIGHT, nwell_tie, substrate_tie
from .layers import LayerMapError, kit_root, layer
from .rules import GRID, snap, value

# ----------------------------------------------------------------------------
# Values
# ----------------------------------------------------------------------------

TOP           = "jetring_rulecheck"
RUN           = 1000
CONTEXT_GAP   = 2000
SEPARATION    = 50000
TIMEOUT       = 600

# M1.e holds beside Metal1 wider than 0.3 um over a parallel run of more than 1 um
WIDE_METAL1   = 300
LONG_RUN      = 2 * RUN

KIT_LIBRARY   = "libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"
NPN           = "npn13G2"

AT            = "at"
BELOW         = "below"

# Table rules that the decks report under other names
DECK_CATEGORIES = {
    "npnG2.d":  ("npnG2.d.N_Activ", "npnG2.d.NWell"),
}


@dataclass(frozen=True)
class Deck:
    name:      str
    path:      str
    finished:  str
    switches:  tuple


DECKS = (
    Deck("main",    "libs.tech/klayout/tech/drc/ihp-sg13g2.drc",
         "KLayout DRC run for tables 'main' completed", (("threads", "1"),)),
    Deck("maximal", "libs.tech/klayout/tech/drc/rule_decks/sg13g2_maximal.drc",
         "maximum ruleSet completed", ()),
)


class RuleCheckError(RuntimeError):
    pass


def categories(rule):
    return DECK_CATEGORIES.get(rule.name, (rule.name,))


# ----------------------------------------------------------------------------
# Sizes
# ----------------------------------------------------------------------------

TIE_LENGTH    = RUN


def square(area):
    """Side of the smallest grid square that holds area."""
    return snap(math.isqrt(area - 1) + 1)


def length_for(width, area_rule):
    return max(RUN, snap(-(-value(area_rule) // width)))


def area_sides(area):
    """Grid sides whose product is area, as near square as the grid allows, else just above it."""
    side = square(area)
    for width in range(side, side // 2, -GRID):
        if area % width == 0 and (area // width) % GRID == 0:
            return width, area // width
    return side, snap(-(-area // side))


def centred(cut, size, side):
    """A square pad of side around a cut drawn from its lower left corner at the table size."""
    offset = snap((side - size) // 2)
    return db.Box(cut.left - offset, cut.bottom - offset, cut.left - offset + side, cut.bottom - offset + side)


ACTIV_PAD     = square(value("Act.d"))
POLY_PAD      = square(value("Gat.e"))
METAL1_PAD    = square(value("M1.d"))
METAL2_PAD    = square(value("M2.d"))

PADS          = {"GatPoly": POLY_PAD, "Metal1": METAL1_PAD, "Metal2": METAL2_PAD}
LANDINGS      = {"Cont": ("GatPoly", "Metal1"), "Via1": ("Metal1", "Metal2")}


# ----------------------------------------------------------------------------
# Context
# ----------------------------------------------------------------------------

def tie_below(cell):
    """Substrate tie under everything drawn so far, for LU.b."""
    extent = cell.bbox()
    top = extent.bottom - CONTEXT_GAP
    substrate_tie(cell, db.Box(extent.left, top - TIE_HEIGHT, extent.left + TIE_LENGTH, top))


def nwell_around(cell, activ, margin, implant):
    """NWell around P+ Activ by margin, with an NWell tie beside it on the right for LU.a."""
    left = max(activ.right + value("Act.b"), implant.right + value("pSD.d1"))
    tie = db.Box(left, activ.bottom, left + TIE_LENGTH, activ.bottom + TIE_HEIGHT)
    nwell_tie(cell, tie)
    reach = value("NW.e")
    put(cell, "NWell", db.Box(activ.left - margin, activ.bottom - margin,
                              tie.right + reach, max(activ.top + margin, tie.top + reach)))


def cut_with_pads(cell, name, cut, size, pads=None):
    """A cut with a square pad of least area on each layer of pads, by default both layers it joins."""
    put(cell, name, cut)
    for pad in pads or LANDINGS[name]:
        put(cell, pad, centred(cut, size, PADS[pad]))


def transistor(cell, left=None, right=None, below=None, above=None, length=None):
    """Activ crossed by one gate whose left edge is at x = 0, RUN wide: (Activ, GatPoly)."""
    extension, cap = value("Act.c"), value("Gat.c")
    length = length or value("Gat.a")
    left, right = left or extension, right or extension
    below, above = below or cap, above or cap
    activ = put(cell, "Activ", db.Box(-left, 0, length + right, RUN))
    gate = put(cell, "GatPoly", db.Box(0, -below, length, RUN + above))
    return activ, gate


def abutted_tie(cell):
    """Activ in PWell, P+ on the left and N+ on the right: (Activ, x of the pSD edge across it)."""
    reach = value("pSD.c1")
    height = TIE_HEIGHT + 2 * reach
    p_side = length_for(height, "pSD.k") - reach
    n_side = value("Cnt.g1") + value("Cnt.a") + value("Cnt.c")
    activ = put(cell, "Activ", db.Box(0, 0, p_side + n_side, TIE_HEIGHT))
    put(cell, "pSD", db.Box(-reach, -reach, p_side, TIE_HEIGHT + reach))
    return activ, p_side


# ----------------------------------------------------------------------------
# Structures
# ----------------------------------------------------------------------------

# Each function draws the structure of one deck category; short is 0 at the
# table value and GRID below it.

def nwell_space(cell, short):
    width, space = value("NW.a"), value("NW.b") - short
    put(cell, "NWell", db.Box(0, 0, width, RUN))
    put(cell, "NWell", db.Box(width + space, 0, 2 * width + space, RUN))
    put(cell, "NWell", db.Box(0, -width, 2 * width + space, 0))


def nwell_around_pactiv(cell, short):
    activ = put(cell, "Activ", db.Box(0, 0, ACTIV_PAD, ACTIV_PAD))
    implant = put(cell, "pSD", grown(activ, value("pSD.c")))
    nwell_around(cell, activ, value("NW.c") - short, implant)


def nwell_to_nactiv(cell, short):
    nwell = put(cell, "NWell", db.Box(0, 0, value("NW.a"), RUN))
    left = nwell.right + value("NW.d") - short
    put(cell, "Activ", db.Box(left, 0, left + ACTIV_PAD, ACTIV_PAD))
    tie_below(cell)


def nwell_around_tie(cell, short):
    tie = db.Box(0, 0, TIE_LENGTH, TIE_HEIGHT)
    nwell_tie(cell, tie)
    put(cell, "NWell", grown(tie, value("NW.e") - short))


def nwell_to_substrate_tie(cell, short):
    nwell = put(cell, "NWell", db.Box(0, 0, value("NW.a"), RUN))
    left = nwell.right + value("NW.f") - short
    substrate_tie(cell, db.Box(left, 0, left + TIE_LENGTH, TIE_HEIGHT))


def activ_space(cell, short):
    left = ACTIV_PAD + value("Act.b") - short
    put(cell, "Activ", db.Box(0, 0, ACTIV_PAD, ACTIV_PAD))
    put(cell, "Activ", db.Box(left, 0, left + ACTIV_PAD, ACTIV_PAD))
    tie_below(cell)


def activ_extension(cell, short):
    extension = value("Act.c") - short
    transistor(cell, left=extension, right=extension)
    tie_below(cell)


def width_structure(name, width_rule, area_rule=None, tied=False):
    """One line of name, its width short, long enough for area_rule."""
    def draw(cell, short):
        width = value(width_rule) - short
        length = length_for(width, area_rule) if area_rule else RUN
        put(cell, name, db.Box(0, 0, width, length))
        if tied:
            tie_below(cell)
    return draw


def space_structure(name, width_rule, space_rule, area_rule=None):
    """Two lines of name at least width wide, their space short."""
    def draw(cell, short):
        width = value(width_rule)
        length = length_for(width, area_rule) if area_rule else RUN
        left = width + value(space_rule) - short
        put(cell, name, db.Box(0, 0, width, length))
        put(cell, name, db.Box(left, 0, left + width, length))
    return draw


def area_structure(name, area_rule, tied=False):
    def draw(cell, short):
        width, height = area_sides(value(area_rule))
        put(cell, name, db.Box(0, 0, width, height - short))
        if tied:
            tie_below(cell)
    return draw


def gatpoly_extension(cell, short):
    cap = value("Gat.c") - short
    transistor(cell, below=cap, above=cap)
    tie_below(cell)


def gatpoly_to_activ(cell, short):
    activ = put(cell, "Activ", db.Box(0, 0, ACTIV_PAD, ACTIV_PAD))
    left = activ.right + value("Gat.d") - short
    put(cell, "GatPoly", db.Box(left, 0, left + value("Gat.a"), RUN))
    tie_below(cell)


def psd_around_pactiv(cell, short):
    activ = put(cell, "Activ", db.Box(0, 0, ACTIV_PAD, ACTIV_PAD))
    implant = put(cell, "pSD", grown(activ, value("pSD.c") - short))
    nwell_around(cell, activ, value("NW.c"), implant)


def psd_around_substrate_tie(cell, short):
    activ = put(cell, "Activ", db.Box(0, 0, TIE_LENGTH, TIE_HEIGHT))
    put(cell, "pSD", grown(activ, value("pSD.c1") - short))
    contacts(cell, grown(activ, -value("Cnt.c")))


def psd_to_nactiv(cell, short):
    activ = put(cell, "Activ", db.Box(0, 0, ACTIV_PAD, ACTIV_PAD))
    left = activ.right + value("pSD.d") - short + value("pSD.c1")
    substrate_tie(cell, db.Box(left, 0, left + TIE_LENGTH, TIE_HEIGHT))


def psd_to_nwell_tie(cell, short):
    tie = db.Box(0, 0, TIE_LENGTH, TIE_HEIGHT)
    nwell_tie(cell, tie)
    left = tie.right + value("pSD.d1") - short
    width = value("pSD.a")
    implant = put(cell, "pSD", db.Box(left, 0, left + width, length_for(width, "pSD.k")))
    put(cell, "NWell", grown(tie + implant, value("NW.e")))


def psd_around_pgate(cell, short):
    activ, _ = transistor(cell)
    reach = value("pSD.i") - short
    implant = put(cell, "pSD", db.Box(activ.left - value("pSD.c"), activ.bottom - reach,
                                      activ.right + value("pSD.c"), activ.top + reach))
    nwell_around(cell, activ, value("NW.c"), implant)


def psd_to_ngate(cell, short):
    activ, _ = transistor(cell)
    bottom = activ.top + value("pSD.j") - short + value("pSD.c1")
    substrate_tie(cell, db.Box(activ.left, bottom, activ.left + TIE_LENGTH, bottom + TIE_HEIGHT))


def cont_width(cell, short):
    size = value("Cnt.a")
    cut = db.Box(0, 0, size - short, size - short)
    cut_with_pads(cell, "Cont", cut, size)


def cut_space(name, size_rule, space_rule, margins):
    """Two cuts of name their space short, under pads with the margins {layer: rule}."""
    def draw(cell, short):
        size = value(size_rule)
        left = size + value(space_rule) - short
        cuts = db.Box(0, 0, size, size) + db.Box(left, 0, left + size, size)
        put(cell, name, db.Box(0, 0, size, size))
        put(cell, name, db.Box(left, 0, left + size, size))
        for pad, margin_rule in margins.items():
            put(cell, pad, grown(cuts, value(margin_rule)))
    return draw


def activ_around_cont(cell, short):
    margin, size = value("Cnt.c") - short, value("Cnt.a")
    cut = db.Box(0, 0, size, size)
    activ = put(cell, "Activ", db.Box(-margin, -margin, TIE_LENGTH - margin, size + margin))
    put(cell, "pSD", grown(activ, value("pSD.c1")))
    put(cell, "Cont", cut)
    put(cell, "Metal1", centred(cut, size, METAL1_PAD))


def gatpoly_around_cont(cell, short):
    margin, size = value("Cnt.d") - short, value("Cnt.a")
    cut = db.Box(0, 0, size, size)
    put(cell, "GatPoly", db.Box(-margin, -margin, RUN - margin, size + margin))
    cut_with_pads(cell, "Cont", cut, size, ("Metal1",))


def poly_cont_to_activ(cell, short):
    size, margin = value("Cnt.a"), value("Cnt.d")
    space = value("Cnt.e") - short
    activ, _ = transistor(cell, length=size + 2 * margin, above=space + size + margin)
    cut = db.Box(margin, activ.top + space, margin + size, activ.top + space + size)
    cut_with_pads(cell, "Cont", cut, size, ("Metal1",))
    tie_below(cell)


def activ_cont_to_gate(cell, short):
    size, space = value("Cnt.a"), value("Cnt.f") - short
    activ, _ = transistor(cell, left=space + size + value("Cnt.c"))
    cut = db.Box(-space - size, value("Cnt.c"), -space, value("Cnt.c") + size)
    cut_with_pads(cell, "Cont", cut, size, ("Metal1",))
    tie_below(cell)


def psd_to_ncont(cell, short):
    size = value("Cnt.a")
    _, edge = abutted_tie(cell)
    left = edge + value("Cnt.g1") - short
    cut = db.Box(left, value("Cnt.c"), left + size, value("Cnt.c") + size)
    cut_with_pads(cell, "Cont", cut, size, ("Metal1",))


def psd_over_pcont(cell, short):
    size = value("Cnt.a")
    _, edge = abutted_tie(cell)
    right = edge - value("Cnt.g2") + short
    cut = db.Box(right - size, value("Cnt.c"), right, value("Cnt.c") + size)
    cut_with_pads(cell, "Cont", cut, size, ("Metal1",))


def metal1_endcap(cell, short):
    size = value("Cnt.a")
    cut = db.Box(0, 0, size, size)
    cut_with_pads(cell, "Cont", cut, size, ("GatPoly",))
    cap = value("M1.c1") - short
    width = max(value("M1.a"), size)
    put(cell, "Metal1", db.Box(0, -cap, width, length_for(width, "M1.d") - cap))


def metal1_wide_space(cell, short):
    wide = WIDE_METAL1 + GRID
    left = wide + value("M1.e") - short
    put(cell, "Metal1", db.Box(0, 0, wide, LONG_RUN))
    put(cell, "Metal1", db.Box(left, 0, left + value("M1.a"), LONG_RUN))


def via_line(cell, metal, left, right, cap, area_rule):
    """Via1 at the end of a line of metal with side margins left and right, and a pad on the other metal."""
    size = value("V1.a")
    cut = db.Box(0, 0, size, size)
    other = "Metal1" if metal == "Metal2" else "Metal2"
    cut_with_pads(cell, "Via1", cut, size, (other,))
    put(cell, metal, db.Box(-left, -cap, size + right, length_for(size + left + right, area_rule) - cap))


# Below the value the via moves sideways, so that the line keeps its width
# and M2.a stays out of the way.

def metal2_around_via(cell, short):
    side = value("M2.c")
    via_line(cell, "Metal2", side - short, side + short, value("M2.c1"), "M2.d")


def metal2_endcap(cell, short):
    side = value("M2.c")
    via_line(cell, "Metal2", side, side, value("M2.c1") - short, "M2.d")


def via1_width(cell, short):
    size = value("V1.a")
    cut_with_pads(cell, "Via1", db.Box(0, 0, size - short, size - short), size)


def metal1_around_via(cell, short):
    side = value("V1.c")
    via_line(cell, "Metal1", side - short, side + short, value("V1.c1"), "M1.d")


def metal1_endcap_via(cell, short):
    side = value("V1.c")
    via_line(cell, "Metal1", side, side, value("V1.c1") - short, "M1.d")


# The lone npn13G2 is clean in both decks, substrate tie without Cont
# included, so its structures add nothing around the device.

def npn_to_nactiv(cell, short):
    trans = db.Box(*rules.NPN13G2_TRANS)
    cell.insert(db.CellInstArray(npn13g2(cell.layout()).cell_index(), db.Trans()))
    left = trans.right + value("npnG2.d") - short
    put(cell, "Activ", db.Box(left, trans.bottom, left + ACTIV_PAD, trans.bottom + ACTIV_PAD))


def npn_to_nwell(cell, short):
    trans = db.Box(*rules.NPN13G2_TRANS)
    cell.insert(db.CellInstArray(npn13g2(cell.layout()).cell_index(), db.Trans()))
    left = trans.right + value("npnG2.d") - short
    put(cell, "NWell", db.Box(left, trans.bottom, left + value("NW.a"), trans.bottom + RUN))


STRUCTURES = {
    "NW.a":             width_structure("NWell", "NW.a"),
    "NW.b":             nwell_space,
    "NW.c":             nwell_around_pactiv,
    "NW.d":             nwell_to_nactiv,
    "NW.e":             nwell_around_tie,
    "NW.f":             nwell_to_substrate_tie,
    "Act.a":            width_structure("Activ", "Act.a", "Act.d", tied=True),
    "Act.b":            activ_space,
    "Act.c":            activ_extension,
    "Act.d":            area_structure("Activ", "Act.d", tied=True),
    "Gat.a":            width_structure("GatPoly", "Gat.a"),
    "Gat.b":            space_structure("GatPoly", "Gat.a", "Gat.b"),
    "Gat.c":            gatpoly_extension,
    "Gat.d":            gatpoly_to_activ,
    "Gat.e":            area_structure("GatPoly", "Gat.e"),
    "pSD.a":            width_structure("pSD", "pSD.a", "pSD.k"),
    "pSD.b":            space_structure("pSD", "pSD.a", "pSD.b", "pSD.k"),
    "pSD.c":            psd_around_pactiv,
    "pSD.c1":           psd_around_substrate_tie,
    "pSD.d":            psd_to_nactiv,
    "pSD.d1":           psd_to_nwell_tie,
    "pSD.i":            psd_around_pgate,
    "pSD.j":            psd_to_ngate,
    "pSD.k":            area_structure("pSD", "pSD.k"),
    "Cnt.a":            cont_width,
    "Cnt.b":            cut_space("Cont", "Cnt.a", "Cnt.b", {"GatPoly": "Cnt.d", "Metal1": "M1.c1"}),
    "Cnt.c":            activ_around_cont,
    "Cnt.d":            gatpoly_around_cont,
    "Cnt.e":            poly_cont_to_activ,
    "Cnt.f":            activ_cont_to_gate,
    "Cnt.g1":           psd_to_ncont,
    "Cnt.g2":           psd_over_pcont,
    "M1.a":             width_structure("Metal1", "M1.a"),
    "M1.b":             space_structure("Metal1", "M1.a", "M1.b"),
    "M1.c1":            metal1_endcap,
    "M1.d":             area_structure("Metal1", "M1.d"),
    "M1.e":             metal1_wide_space,
    "M2.a":             width_structure("Metal2", "M2.a"),
    "M2.b":             space_structure("Metal2", "M2.a", "M2.b"),
    "M2.c":             metal2_around_via,
    "M2.c1":            metal2_endcap,
    "M2.d":             area_structure("Metal2", "M2.d"),
    "V1.a":             via1_width,
    "V1.b":             cut_space("Via1", "V1.a", "V1.b", {"Metal1": "V1.c1", "Metal2": "M2.c1"}),
    "V1.c":             metal1_around_via,
    "V1.c1":            metal1_endcap_via,
    "npnG2.d.N_Activ":  npn_to_nactiv,
    "npnG2.d.NWell":    npn_to_nwell,
}


# ----------------------------------------------------------------------------
# npn13G2 from the kit
# ----------------------------------------------------------------------------

def npn13g2(layout):
    """The kit's npn13G2 cell tree, read once into layout."""
    if layout.has_cell(NPN):
        return layout.cell(NPN)
    library = kit_root() / KIT_LIBRARY
    if not library.is_file():
        raise RuleCheckError(f"the kit's device library is missing: {library}")
    kit = db.Layout()
    kit.read(str(library))
    if not kit.has_cell(NPN) or kit.dbu != layout.dbu:
        raise RuleCheckError(f"{library} holds no {NPN} at a database unit of {layout.dbu} um")
    cell = layout.create_cell(NPN)
    cell.copy_tree(kit.cell(NPN))
    trans = db.Region(cell.begin_shapes_rec(layout.layer(*layer("TRANS")))).bbox()
    if trans != db.Box(*rules.NPN13G2_TRANS):
        raise RuleCheckError(f"TRANS of the kit's {NPN} is {trans}, not rules.NPN13G2_TRANS")
    return cell


# ----------------------------------------------------------------------------
# Structure layout
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Structure:
    rule:      str
    category:  str
    case:      str
    extent:    tuple


def cell_name(category, case):
    return re.sub(r"\W", "_", f"{category}_{case}")


def draw_structures(layout):
    """Every structure as its own cell under one top cell: (top cell, [Structure])."""
    # Cells
    drawn = []
    for rule in rules.TABLE:
        for category in categories(rule):
            draw = STRUCTURES.get(category)
            if draw is None:
                raise RuleCheckError(f"no structure is drawn for {category} of rule {rule.name}")
            for case, short in ((AT, 0), (BELOW, GRID)):
                cell = layout.create_cell(cell_name(category, case))
                draw(cell, short)
                drawn.append((rule.name, category, case, cell))

    # Placement
    top = layout.create_cell(TOP)
    pitch = max(max(cell.bbox().width(), cell.bbox().height()) for *_, cell in drawn) + SEPARATION
    pitch = -(-pitch // RUN) * RUN
    columns = math.isqrt(len(drawn) - 1) + 1
    structures = []
    for index, (rule, category, case, cell) in enumerate(drawn):
        row, column = divmod(index, columns)
        centre = cell.bbox().center()
        shift = db.Vector(column * pitch - snap(centre.x), row * pitch - snap(centre.y))
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(shift)))
        extent = cell.bbox().moved(shift)
        structures.append(Structure(rule, category, case, (extent.left, extent.bottom, extent.right, extent.top)))
    return top, structures


def write_structures(path):
    layout = db.Layout()
    layout.dbu = 0.001
    top, structures = draw_structures(layout)
    path.parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    layout.write(str(path), options)
    return structures


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def deck_path(deck):
    path = kit_root() / deck.path
    if not path.is_file():
        raise RuleCheckError(f"the {deck.name} deck is missing: {path}")
    return path


@dataclass
class Run:
    deck:     Deck
    report:   Path
    log:      Path
    output:   object
    process:  subprocess.Popen


def deck_command(program, deck, path, gds, report, log):
    switches = {"input": gds, "topcell": TOP, "report": report, "log": log, "run_mode": "flat", **dict(deck.switches)}
    argv = [str(program), "-b", "-r", str(path)]
    for key, setting in switches.items():
        argv += ["-rd", f"{key}={setting}"]
    return argv


def run_decks(gds, folder, decks=DECKS, klayout=None, timeout=TIMEOUT):
    """Every deck over gds at once, one KLayout process each: {deck name: report path}."""
    program = klayout or shutil.which("klayout")
    if not program or not Path(program).is_file():
        raise RuleCheckError(f"klayout is not found: {klayout or 'not on PATH'}")
    paths = [deck_path(deck) for deck in decks]
    gds = Path(gds).resolve()
    if not gds.is_file():
        raise RuleCheckError(f"no layout to check: {gds}")
    folder = Path(folder).resolve()

    # Start
    runs = []
    try:
        for deck, path in zip(decks, paths):
            report, log = folder / f"{deck.name}.lyrdb", folder / f"{deck.name}.log"
            # The decks append to an old log, whose completion line would outlive a failed run
            report.unlink(missing_ok=True)
            log.unlink(missing_ok=True)
            output = open(folder / f"{deck.name}.out", "w")
            runs.append(Run(deck, report, log, output, None))
            runs[-1].process = subprocess.Popen(deck_command(program, deck, path, gds, report, log),
                                                stdout=output, stderr=subprocess.STDOUT)

        # Wait
        deadline = time.monotonic() + timeout
        for run in runs:
            try:
                run.process.wait(timeout=max(0.0, deadline - time.monotonic()))
            except subprocess.TimeoutExpired:
                raise RuleCheckError(f"the {run.deck.name} deck ran past the time-out of {timeout} s") from None
    finally:
        for run in runs:
            if run.process is not None and run.process.poll() is None:
                run.process.kill()
                run.process.wait()
            run.output.close()

    # Results
    for run in runs:
        if run.process.returncode != 0:
            status = run.process.returncode
            raise RuleCheckError(f"the {run.deck.name} deck exited with {status}; see {run.output.name}")
        check_log(run.log, run.deck)
    return {run.deck.name: run.report for run in runs}


def check_log(log, deck):
    text = log.read_text(errors="replace") if log.is_file() else ""
    if deck.finished not in text:
        raise RuleCheckError(f"the {deck.name} deck did not complete: {log} lacks '{deck.finished}'")


# ----------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Marker:
    deck:      str
    category:  str
    box:       tuple


@dataclass(frozen=True)
class Report:
    deck:      str
    declared:  frozenset
    markers:   tuple


GEOMETRY = ("polygon", "box", "edge", "edge-pair", "path")
NUMBER = r"-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"


def nanometres(text, source):
    if not re.fullmatch(NUMBER, text.strip()):
        raise RuleCheckError(f"{source}: unreadable coordinate '{text}'")
    return round(float(text) * 1000)


def marker_points(text, source):
    """Points in nm of one marker value such as 'edge-pair: (0,0;1,0)|(0,1;1,1)'; none for a value with no place."""
    kind, _, body = text.partition(":")
    if kind.strip() not in GEOMETRY:
        return []
    groups = re.findall(r"\(([^()]*)\)", body)
    if not groups:
        raise RuleCheckError(f"{source}: no coordinates in '{text.strip()}'")
    points = []
    for group in groups:
        for pair in re.split(r"[;/]", group):
            parts = pair.split(",")
            if len(parts) != 2:
                raise RuleCheckError(f"{source}: unreadable point '{pair}' in '{text.strip()}'")
            points.append(tuple(nanometres(part, source) for part in parts))
    return points


def read_report(path, deck, top=TOP):
    """The categories that a deck declared and its markers, from its .lyrdb."""
    path = Path(path)
    if not path.is_file():
        raise RuleCheckError(f"the {deck} deck left no report: {path}")
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise RuleCheckError(f"{path} is no readable report: {error}") from None

    # Sections
    if root.tag != "report-database":
        raise RuleCheckError(f"{path} is no KLayout report database")
    found_top = root.findtext("top-cell")
    if found_top != top:
        raise RuleCheckError(f"{path} reports on cell '{found_top}', not {top}")
    for section in ("categories", "items"):
        if root.find(section) is None:
            raise RuleCheckError(f"{path} has no {section} section")

    # Categories
    declared = set()
    for entry in root.iterfind("categories/category"):
        name = (entry.findtext("name") or "").strip()
        if not name:
            raise RuleCheckError(f"{path} declares a category without a name")
        declared.add(name)

    # Markers
    markers = []
    for number, item in enumerate(root.iterfind("items/item"), 1):
        source = f"{path.name}, item {number}"
        category = (item.findtext("category") or "").strip().strip("'\"")
        if category not in declared:
            raise RuleCheckError(f"{source}: category '{category}' is not declared")
        cell = (item.findtext("cell") or "").strip()
        if cell != top:
            raise RuleCheckError(f"{source}: the marker lies in cell '{cell}', not {top}")
        points = [point for entry in item.iterfind("values/value") for point in marker_points(entry.text or "", source)]
        if not points:
            raise RuleCheckError(f"{source}: the marker of {category} has no place")
        xs, ys = zip(*points)
        markers.append(Marker(deck, category, (min(xs), min(ys), max(xs), max(ys))))
    return Report(deck, frozenset(declared), tuple(markers))


# ----------------------------------------------------------------------------
# Judging
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Outcome:
    category:  str
    value:     int
    at:        str
    below:     str
    passed:    bool


def touches(box, extent):
    return box[0] <= extent[2] and box[2] >= extent[0] and box[1] <= extent[3] and box[3] >= extent[1]


def summary(markers):
    counts = {}
    for marker in markers:
        counts[marker.category] = counts.get(marker.category, 0) + 1
    return ", ".join(f"{category} x{count}" for category, count in sorted(counts.items()))


def judge(structures, reports, table=rules.TABLE):
    """(one Outcome a deck category, markers that lie in no structure)."""
    declared = set().union(*(report.declared for report in reports))
    markers = [marker for report in reports for marker in report.markers]

    # Markers by structure
    owned = {structure: [marker for marker in markers if touches(marker.box, structure.extent)]
             for structure in structures}
    stray = [marker for marker in markers if not any(marker in found for found in owned.values())]

    # Outcome a category
    outcomes = []
    for rule in table:
        for category in categories(rule):
            cases = {case: [structure for structure in structures
                            if structure.category == category and structure.case == case]
                     for case in (AT, BELOW)}
            if category not in declared:
                outcomes.append(Outcome(category, rule.value, "not declared by either deck", "-", False))
                continue
            if any(len(found) != 1 for found in cases.values()):
                counts = [f"{len(found)} structures" for found in cases.values()]
                outcomes.append(Outcome(category, rule.value, *counts, False))
                continue
            at = owned[cases[AT][0]]
            below = owned[cases[BELOW][0]]
            own = [marker for marker in below if marker.category == category]
            others = [marker for marker in below if marker.category != category]
            at_text = "clean" if not at else summary(at)
            if own:
                below_text = summary(own) + (f" (also {summary(others)})" if others else "")
            else:
                below_text = "missed" + (f" (only {summary(others)})" if others else "")
            outcomes.append(Outcome(category, rule.value, at_text, below_text, not at and bool(own)))
    return outcomes, stray


def report_lines(outcomes, stray, seconds=None):
    """One line a deck category, one a stray marker and the verdict: (lines, passed)."""
    label = max([len(outcome.category) for outcome in outcomes] + [4])
    at = max([len(outcome.at) for outcome in outcomes] + [8])
    lines = [f"{'rule':<{label}}  {'value':>6}  {'at value':<{at}}  below value"]
    for outcome in outcomes:
        mark = "" if outcome.passed else "  FAIL"
        lines.append(f"{outcome.category:<{label}}  {outcome.value:>6}  {outcome.at:<{at}}  {outcome.below}{mark}")
    for marker in stray:
        box = ", ".join(f"{coordinate / 1000:g}" for coordinate in marker.box)
        lines.append(f"{marker.category} marker of the {marker.deck} deck at ({box}) um lies in no structure  FAIL")
    failed = sum(not outcome.passed for outcome in outcomes)
    passed = not failed and not stray and bool(outcomes)
    timing = f" in {seconds:.1f} s" if seconds is not None else ""
    verdict = "PASS" if passed else "FAIL"
    lines.append(f"verdict: {verdict}, {len(outcomes) - failed} of {len(outcomes)} rules hold, "
                 f"{len(stray)} stray markers{timing}")
    return lines, passed


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def check(folder):
    """Draw, run both decks and judge: (report lines, passed)."""
    start = time.monotonic()
    kit_root()
    folder.mkdir(parents=True, exist_ok=True)
    gds = folder / "rulecheck.gds"
    structures = write_structures(gds)
    reports = [read_report(path, name) for name, path in run_decks(gds, folder).items()]
    outcomes, stray = judge(structures, reports)
    return report_lines(outcomes, stray, time.monotonic() - start)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m jetring.rulecheck")
    parser.add_argument("--out", default="build/rulecheck",
                        help="folder for the layout, the deck reports and report.txt")
    args = parser.parse_args(argv)
    folder = Path(args.out)
    try:
        lines, passed = check(folder)
    except (RuleCheckError, LayerMapError) as error:
        lines, passed = [f"verdict: FAIL, the check could not run: {error}"], False
    print("\n".join(lines))
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "report.txt").write_text("\n".join(lines) + "\n")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
