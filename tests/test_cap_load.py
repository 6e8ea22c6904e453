# ----------------------------------------------------------------------------
# test_cap_load.py   the cap_cmim load slice, its schematic and its bench
# ----------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from jetring import template
from jetring.rules import GRID, value
from jetring.slicecheck import check
from jetring.slices import cap_load

from edits import nanometres, outline, put, region, shapes

ROOT        = Path(__file__).resolve().parents[1]
SCHEMATIC   = ROOT / "cells" / "cap_load.spice"
BENCH       = ROOT / "benches" / "cap_load_charge.sp"
CASES       = ROOT / "tests" / "cases" / "cap_load"
PROBE       = 200
FIGURE      = re.compile(r"^(\w+)\s*=\s*(\S+)$")
HAND_FF     = cap_load.hand_ff(cap_load.MIM_WIDTH, cap_load.MIM_LENGTH)


# ----------------------------------------------------------------------------
# Reading the schematic and the bench
# ----------------------------------------------------------------------------

def schematic_mim(text):
    """(w, l) in nm of the one cap_cmim of a schematic."""
    found = [line for line in text.splitlines() if line.split()[-3:-2] == ["cap_cmim"]]
    if len(found) != 1:
        raise ValueError(f"the schematic has {len(found)} cap_cmim, not one")
    sizes = dict(word.split("=") for word in found[0].split()[-2:])
    return nanometres(sizes["w"]), nanometres(sizes["l"])


def bench_mim(text):
    """(width, length) in nm of the MIM that the bench's hand figure takes."""
    sizes = dict(re.findall(r"^let (mim_[wl])_um\s*=\s*([0-9.]+)$", text, re.M))
    if set(sizes) != {"mim_w", "mim_l"}:
        raise ValueError("the bench does not state the MIM width and length")
    return round(float(sizes["mim_w"]) * 1000), round(float(sizes["mim_l"]) * 1000)


# ----------------------------------------------------------------------------
# Shapes outside the template's room
# ----------------------------------------------------------------------------

def track_metal2_outside_pin(cell):
    """Metal2 in the Metal2 band beyond the A pin's slot, which the tiler's link would meet."""
    width = outline(cell).width()
    band = template.track_band(width)
    slot = template.ring_pin(width, "left")
    room = db.Region(db.Box(slot.left, band.bottom, slot.right, band.top))
    return ((region(cell, "Metal2") + region(cell, "Metal2", "pin")) & db.Region(band)) - room


def link_metal3(cell):
    return region(cell, "Metal3") & db.Region(template.link_band(outline(cell).width()))


# ----------------------------------------------------------------------------
# Size
# ----------------------------------------------------------------------------

def test_hand_figure_adds_area_and_perimeter():
    assert cap_load.hand_ff(10000, 10000) == pytest.approx(151.6)
    assert cap_load.hand_ff(20000, 5000) == pytest.approx(152.0)


def test_mim_is_the_least_width_for_the_load():
    width, length = cap_load.MIM_WIDTH, cap_load.MIM_LENGTH
    assert width % GRID == 0
    assert cap_load.hand_ff(width, length) >= cap_load.LOAD_FF
    assert cap_load.hand_ff(width - GRID, length) < cap_load.LOAD_FF


@pytest.mark.parametrize("load", [50, 150])
def test_mim_width_follows_the_load(load):
    width = cap_load.mim_width(load=load)
    assert cap_load.hand_ff(width, cap_load.MIM_LENGTH) >= load > cap_load.hand_ff(width - GRID, cap_load.MIM_LENGTH)


def test_drawn_mim_is_one_box_of_the_planned_size(copy):
    mim = region(copy("cap_load"), "MIM").merged()
    assert mim.count() == 1 and mim.is_box()
    assert (mim.bbox().width(), mim.bbox().height()) == (cap_load.MIM_WIDTH, cap_load.MIM_LENGTH)


def test_schematic_gives_the_drawn_mim(copy):
    mim = region(copy("cap_load"), "MIM").merged().bbox()
    assert schematic_mim(SCHEMATIC.read_text()) == (mim.width(), mim.height())


def test_bench_takes_the_drawn_mim(copy):
    mim = region(copy("cap_load"), "MIM").merged().bbox()
    assert bench_mim(BENCH.read_text()) == (mim.width(), mim.height())


@pytest.mark.parametrize("text", ["", "XC A VSS cap_cmim w=10.8u\n", "XC A VSS cap_cmim w=10.8 l=6.09u\n",
                                  "XC A VSS cap_cmim w=10.8u l=6.09u\nXD A VSS cap_cmim w=1u l=1u\n"])
def test_garbled_schematic_raises(text):
    with pytest.raises((ValueError, KeyError)):
        schematic_mim(text)


@pytest.mark.parametrize("text", ["", "let mim_w_um = 10.8\n", "let mim_w_um = 10.8\nlet mim_l_um = six\n"])
def test_garbled_bench_raises(text):
    with pytest.raises(ValueError):
        bench_mim(text)


# ----------------------------------------------------------------------------
# Ring track and link band
# ----------------------------------------------------------------------------

def test_ring_track_holds_no_metal2_beyond_the_pin(copy):
    assert track_metal2_outside_pin(copy("cap_load")).is_empty()


@pytest.mark.parametrize("steps, found", [(1, True), (0, False)])
def test_metal2_reaching_into_the_track_band_is_found(copy, steps, found):
    cell = copy("cap_load")
    band = template.track_band(outline(cell).width())
    put(cell, "Metal2", db.Box(5000, band.top - steps * GRID, 5000 + PROBE, band.top - steps * GRID + 2 * PROBE))
    assert (not track_metal2_outside_pin(cell).is_empty()) == found


def test_link_band_holds_no_metal3(copy):
    cell = copy("cap_load")
    assert not region(cell, "Metal3").is_empty()
    assert link_metal3(cell).is_empty()


def test_a_stack_lowered_by_one_step_meets_the_link_band(copy):
    cell = copy("cap_load")
    band = template.link_band(outline(cell).width())
    (pad,) = [shape for shape in shapes(cell, "Metal3").each() if shape.box.bottom >= band.top]
    assert pad.box.bottom == band.top
    pad.box = pad.box.moved(0, -GRID)
    assert not link_metal3(cell).is_empty()
    assert check(cell) == [f"Metal3 lies in the link band at x = {pad.box.left}..{pad.box.right} nm, "
                           f"y = {band.top - GRID}..{band.top} nm"]


# ----------------------------------------------------------------------------
# Plates
# ----------------------------------------------------------------------------

def test_vmim_lies_in_the_mim_and_topvia1_outside(copy):
    cell = copy("cap_load")
    mim = region(cell, "MIM")
    assert not region(cell, "Vmim").is_empty()
    assert (region(cell, "Vmim") - mim).is_empty()
    assert not region(cell, "TopVia1").is_empty()
    assert (region(cell, "TopVia1") & mim).is_empty()


# The kit's decks read TV1.a, TV1.b, TV1.d and MIM.d on TopVia1 only, so
# these cut rules stand here for the Vmim cuts of the top plate.

def vmim_faults(cell):
    cuts = region(cell, "Vmim")
    size = value("TV1.a")
    found = []
    if cuts.is_empty():
        found.append("no Vmim")
    if any(not polygon.is_box() or polygon.bbox().width() != size or polygon.bbox().height() != size
           for polygon in cuts.each()):
        found.append("TV1.a")
    if not cuts.space_check(value("TV1.b")).is_empty():
        found.append("TV1.b")
    if not region(cell, "MIM").enclosing_check(cuts, value("MIM.d")).is_empty() or not (cuts - region(cell, "MIM")).is_empty():
        found.append("MIM.d")
    top = region(cell, "TopMetal1")
    if not top.enclosing_check(cuts, value("TV1.d")).is_empty() or not (cuts - top).is_empty():
        found.append("TV1.d")
    return found


def corner_cut(cell):
    """The Vmim cut nearest the lower left corner of the MIM."""
    return min((shape for shape in shapes(cell, "Vmim").each()), key=lambda shape: (shape.box.left, shape.box.bottom))


def test_vmim_cuts_keep_the_topvia1_rules(copy):
    assert vmim_faults(copy("cap_load")) == []


def test_vmim_cut_one_step_large_is_found(copy):
    cell = copy("cap_load")
    shape = corner_cut(cell)
    shape.box = db.Box(shape.box.left, shape.box.bottom, shape.box.right + GRID, shape.box.top)
    assert "TV1.a" in vmim_faults(cell)


def test_vmim_cuts_one_step_close_are_found(copy):
    cell = copy("cap_load")
    box = corner_cut(cell).box
    cuts = region(cell, "Vmim")
    right = min((polygon.bbox() for polygon in cuts.each() if polygon.bbox().bottom == box.bottom and polygon.bbox().left > box.left),
                key=lambda found: found.left)
    step = right.left - box.right - (value("TV1.b") - GRID)
    for shape in shapes(cell, "Vmim").each():
        if shape.box == right:
            shape.box = right.moved(-step, 0)
    assert "TV1.b" in vmim_faults(cell)


# The MIM's left edge and the top plate's lower edge each bind one rule alone
@pytest.mark.parametrize("layer, rule, down", [("MIM", "MIM.d", False), ("TopMetal1", "TV1.d", True)])
def test_vmim_enclosure_one_step_short_is_found(copy, layer, rule, down):
    cell = copy("cap_load")
    box = corner_cut(cell).box
    edge = region(cell, layer).bbox()
    margin = (box.bottom - edge.bottom) if down else (box.left - edge.left)
    step = margin - value(rule) + GRID
    put(cell, "Vmim", box.moved(0, -step) if down else box.moved(-step, 0))
    assert vmim_faults(cell) == [rule]


@pytest.mark.parametrize("edge", ["left", "bottom", "right", "top"])
def test_plate_moved_one_step_past_its_inset_fails(copy, edge):
    cell = copy("cap_load")
    (plate,) = [shape for shape in shapes(cell, "Metal5").each() if shape.box == cap_load.PLAN["plate"]]
    width = outline(cell).width()
    room = {"left":   plate.box.left,
            "bottom": plate.box.bottom,
            "right":  width - plate.box.right,
            "top":    template.HEIGHT - plate.box.top}[edge]
    reach = room - template.METAL5_WIDE_INSET + GRID
    step = {"left": (-reach, 0), "bottom": (0, -reach), "right": (reach, 0), "top": (0, reach)}[edge]
    plate.box = plate.box.moved(*step)
    distance = template.METAL5_WIDE_INSET - GRID
    run = plate.box.height() if edge in ("left", "right") else plate.box.width()
    assert check(cell) == [f"wide inner Metal5 lies {distance} nm inside the {edge} edge over a run of {run} nm, "
                           f"less than {template.METAL5_WIDE_INSET} nm"]


# ----------------------------------------------------------------------------
# Bench on ideal stand-ins
# ----------------------------------------------------------------------------

def bench_figures(tmp_path, standin, vdd):
    """Figures that the bench prints around a stand-in cap_load, at a given supply."""
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on the path"
    title, *body = BENCH.read_text().splitlines()
    deck = tmp_path / "standin_run.sp"
    deck.write_text("\n".join([title, f".param vdd = {vdd}", standin.read_text(), *body, ""]))
    result = subprocess.run([ngspice, "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True,
                            timeout=120, env=dict(os.environ, OMP_NUM_THREADS="1"))
    return {match[1]: float(match[2]) for line in result.stdout.splitlines() if (match := FIGURE.match(line))}


@pytest.mark.parametrize("case, capacitance", [("split", 100), ("half", 50)])
@pytest.mark.parametrize("vdd", [1.2, 1.08])
def test_bench_measures_a_known_capacitance(tmp_path, case, capacitance, vdd):
    figures = bench_figures(tmp_path, CASES / f"{case}.sp", vdd)
    assert figures["c_ff"] == pytest.approx(capacitance, rel=1e-3)
    assert figures["c_hand_ff"] == pytest.approx(HAND_FF, rel=1e-5)
    assert figures["c_over_hand"] == pytest.approx(capacitance / HAND_FF, rel=1e-3)


def test_bench_without_the_cell_prints_no_capacitance(tmp_path):
    assert "c_ff" not in bench_figures(tmp_path, CASES / "missing.sp", 1.2)
