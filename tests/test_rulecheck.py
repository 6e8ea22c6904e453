# ----------------------------------------------------------------------------
# test_rulecheck.py   rule table recomputation and its judging
# ----------------------------------------------------------------------------

import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import klayout.db as db
import pytest

from jetring import rules
from jetring.devices.shapes import grown, put
from jetring.layers import LayerMapError, layer
from jetring.rulecheck import AT, BELOW, RuleCheckError
from jetring.rulecheck.command import check
from jetring.rulecheck.decks import DECKS, Deck, check_log, run_decks
from jetring.rulecheck.judging import differences, judge, report_lines, summary, touches
from jetring.rulecheck.reports import Marker, Report, read_report
from jetring.rules import GRID
from jetring.rulecheck.context import LANDINGS, MIM_WIDTH, pad_side, widened
from jetring.rulecheck.structures import (PATTERNS, Structure, area_sides, categories, place,
                                          write_layout, write_structures)

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "rulecheck"
WORK  = ROOT / "build" / "rulecheck_test"
TABLE = (rules.RULES["Act.a"], rules.RULES["Gat.a"])

# Extents in nm of the structures that the report cases refer to
STRUCTURES = (
    Structure("Act.a", AT,     (0,      0,      1000,   1000)),
    Structure("Act.a", BELOW,  (100000, 0,      101000, 1000)),
    Structure("Gat.a", AT,     (0,      100000, 1000,   101000)),
    Structure("Gat.a", BELOW,  (100000, 100000, 101000, 101000)),
)


def judged(name, structures=STRUCTURES, table=TABLE):
    report = read_report(CASES / f"{name}.lyrdb", "main")
    outcomes, stray = judge(structures, [report], table)
    return {outcome.category: outcome for outcome in outcomes}, stray


def verdict(name):
    outcomes, stray = judged(name)
    return report_lines(list(outcomes.values()), stray)[1]


def fake_klayout(folder, body):
    program = folder / "klayout"
    program.write_text(f"#!/bin/sh\n{body}\n")
    program.chmod(0o755)
    gds = folder / "empty.gds"
    gds.write_bytes(b"")
    return program, gds


def doctored(entry, **fields):
    return replace(rules.RULES[entry], **fields)


# ----------------------------------------------------------------------------
# Kit decks over every structure
# ----------------------------------------------------------------------------

def test_every_rule_holds():
    lines, passed = check(WORK / "all")
    assert passed, "\n".join(lines)
    assert len(lines) == 2 + sum(len(categories(rule)) for rule in rules.TABLE)


def test_area_values_too_large_fail():
    table = (doctored("Act.d", value=rules.value("Act.d") + 100),
             doctored("pSD.k", value=rules.value("pSD.k") + GRID * GRID),
             doctored("MIM.f", value=rules.value("MIM.f") + MIM_WIDTH * GRID))
    lines, passed = check(WORK / "area_raised", table)
    assert not passed
    for rule in table:
        row = next(line for line in lines if line.startswith(rule.name + " "))
        assert row.split()[1:4] == [str(rule.value), "clean", "missed"] and row.endswith("FAIL"), row


# ----------------------------------------------------------------------------
# Table entries against their structures
# ----------------------------------------------------------------------------

def test_table_matches_its_structures():
    found = {category: differences(rule, category) for rule in rules.TABLE for category in categories(rule)}
    assert {category: text for category, text in found.items() if text} == {}


def judged_alone(rule):
    """The outcome of rule with markers as if the decks had passed its structures."""
    structures, markers = [], []
    for index, category in enumerate(categories(rule)):
        at = (0, index * 100000, 1000, index * 100000 + 1000)
        below = (100000, index * 100000, 101000, index * 100000 + 1000)
        structures += [Structure(category, AT, at), Structure(category, BELOW, below)]
        markers.append(Marker("main", category, below))
    report = Report("main", frozenset(categories(rule)), tuple(markers))
    outcomes, stray = judge(structures, [report], (rule,))
    return outcomes, report_lines(outcomes, stray)


def test_judged_alone_passes_the_table_entry():
    for name in ("NW.c", "Cnt.c", "M2.e", "npnG2.d"):
        outcomes, (_, passed) = judged_alone(rules.RULES[name])
        assert passed and all(outcome.passed for outcome in outcomes), name


def test_wrong_kind_fails():
    rule = doctored("NW.c", kind="distance", layers=("NWell", "N+Activ"))
    outcomes, (lines, passed) = judged_alone(rule)
    assert not passed and not outcomes[0].passed
    assert lines[-2] == ("NW.c table entry states kind 'distance' where the structure tests 'enclosure', "
                         "layers (NWell, N+Activ) where the structure tests (NWell, P+Activ)  FAIL")


def test_wrong_layers_fail():
    rule = doctored("Cnt.c", layers=("GatPoly", "Cont"))
    outcomes, (lines, passed) = judged_alone(rule)
    assert not passed and not outcomes[0].passed
    assert lines[-2] == "Cnt.c table entry states layers (GatPoly, Cont) where the structure tests (Activ, Cont)  FAIL"


@pytest.mark.parametrize("fields, text", [
    ({"wider": 300},                "wider 300 where the structure tests 390"),
    ({"wider": 395},                "wider 395 where the structure tests 390"),
    ({"run": 995},                  "run 995 where the structure tests 1000"),
    ({"run": 1005},                 "run 1005 where the structure tests 1000"),
    ({"kind": "space", "wider": 0, "run": 0},
     "kind 'space' where the structure tests 'wide space', wider 0 where the structure tests 390, "
     "run 0 where the structure tests 1000"),
])
def test_wrong_wide_line_fields_fail(fields, text):
    outcomes, (_, passed) = judged_alone(doctored("M2.e", **fields))
    assert not passed and outcomes[0].differs == text


def test_same_net_space_stated_as_net_space_fails():
    rule = doctored("NW.b", kind="net space")
    assert differences(rule, "NW.b") == "kind 'net space' where the structure tests 'space'"


@pytest.mark.parametrize("layers, failing", [
    (("TRANS", "NWell"),      ["npnG2.d.N_Activ"]),
    (("Activ", "N+Activ"),    ["npnG2.d.N_Activ", "npnG2.d.NWell"]),
])
def test_wrong_layers_of_a_split_rule_fail(layers, failing):
    outcomes, (_, passed) = judged_alone(doctored("npnG2.d", layers=layers))
    assert not passed and [outcome.category for outcome in outcomes if outcome.differs] == failing


def test_category_without_pattern_fails():
    rule = doctored("NW.a", name="NW.z")
    assert differences(rule, "NW.z") == "no structure states what it tests"
    outcomes, (_, passed) = judged_alone(rule)
    assert not passed and not outcomes[0].passed


# ----------------------------------------------------------------------------
# Area structures
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("area, sides", [
    (90000,   (300, 300)),
    (122000,  (305, 400)),
    (122100,  (330, 370)),
    (144000,  (360, 400)),
    (250025,  (365, 685)),
])
def test_area_sides_are_exact_and_nearest_square(area, sides):
    assert area_sides(area) == sides


@pytest.mark.parametrize("area, reason", [
    (122005,        "can't be drawn on the 5 nm grid"),
    (122010,        "can't be drawn on the 5 nm grid"),
    (0,             "can't be drawn on the 5 nm grid"),
    (122025,        "no grid rectangle"),
    (25 * 10007,    "no grid rectangle"),
])
def test_area_that_cannot_be_drawn_exactly_fails(area, reason):
    with pytest.raises(RuleCheckError, match=reason):
        area_sides(area)


# The substrate tie beside the Activ structure lies below y = 0
OVER_ORIGIN = db.Box(0, 0, 10000, 10000)


def test_table_area_that_cannot_be_drawn_stops_the_check(tmp_path):
    table = (doctored("Act.d", value=rules.value("Act.d") + GRID),)
    with pytest.raises(RuleCheckError, match="structure of Act.d can't be drawn: an area of 122005 nm²"):
        write_structures(tmp_path / "rulecheck.gds", table)


def area_structures(rule):
    """The shapes of the area structures of rule on its layer, at and below the value."""
    layout = db.Layout()
    layout.dbu = 0.001
    found = []
    for short in (0, GRID):
        cell = layout.create_cell(f"{rule.name}_{short}")
        PATTERNS[rule.name].draw(cell, rule, short)
        region = db.Region(cell.begin_shapes_rec(layout.layer(*layer(rule.layers[0]))))
        found.append(region & db.Region(OVER_ORIGIN))
    return found


@pytest.mark.parametrize("name", ["Act.d", "Gat.e", "pSD.k", "M1.d", "M2.d", "M3.d", "M4.d", "M5.d"])
def test_area_structures_are_one_grid_square_apart(name):
    rule = rules.RULES[name]
    at, below = area_structures(rule)
    assert at.area() == rule.value and below.area() == rule.value - GRID * GRID
    assert below.bbox() == at.bbox() and (at - below).bbox().width() == GRID


# A MIM.a square is 1.2996 um² and the next grid rectangle 1.3053 um², so no
# MIM of exactly the MIM.f area is MIM.a wide. Its structures are lines of
# MIM.a width one grid row apart that bracket the value.

@pytest.mark.parametrize("value", [1300000, 1305300, 1305325])
def test_mim_area_structures_bracket_the_value(value):
    at, below = area_structures(doctored("MIM.f", value=value))
    assert at.bbox().width() == below.bbox().width() == MIM_WIDTH
    assert below.area() < value <= at.area() and at.area() - below.area() == MIM_WIDTH * GRID


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="no MIM of 1.3 um² is 1.14 um wide everywhere, so MIM.f is held only to one grid row "
                          "of 1.14 um by 5 nm, and a value one grid square higher draws the same structures")
def test_mim_area_one_grid_square_higher_draws_another_structure():
    at, _ = area_structures(rules.RULES["MIM.f"])
    raised, _ = area_structures(doctored("MIM.f", value=rules.value("MIM.f") + GRID * GRID))
    assert raised.area() != at.area()


def test_mim_area_shorter_than_its_width_stops_the_check(tmp_path):
    table = (doctored("MIM.f", value=MIM_WIDTH * MIM_WIDTH),)
    with pytest.raises(RuleCheckError, match="structure of MIM.f can't be drawn: one grid step below 1299600 nm²"):
        write_structures(tmp_path / "rulecheck.gds", table)


# ----------------------------------------------------------------------------
# Pads
# ----------------------------------------------------------------------------

# Each pad is set by its layer's least area, its least width or the cut's
# margin, whichever asks the most
@pytest.mark.parametrize("pad, cut, side", [
    ("Metal2",     "Via1",     380),
    ("Metal5",     "Via4",     380),
    ("Metal5",     "TopVia1",  620),
    ("TopMetal1",  "TopVia1",  1640),
])
def test_pad_side_meets_area_width_and_margin(pad, cut, side):
    assert pad_side(pad, cut) == side


def test_every_pad_holds_its_cut_with_margin():
    for cut, (size_rule, margins) in LANDINGS.items():
        for pad, margin_rule in margins.items():
            assert pad_side(pad, cut) >= rules.value(size_rule) + 2 * rules.value(margin_rule), (pad, cut)


@pytest.mark.parametrize("box, side, grown_to", [
    ((0, 0, 2100, 1260),  1640,  (0,    -190,  2100, 1450)),
    ((0, 0, 1260, 2100),  1640,  (-190, 0,     1450, 2100)),
    ((0, 0, 1635, 1640),  1640,  (-5,   0,     1640, 1640)),
    ((0, 0, 1640, 1645),  1640,  (0,    0,     1640, 1645)),
])
def test_widened_reaches_the_side_on_the_grid(box, side, grown_to):
    assert widened(db.Box(*box), side) == db.Box(*grown_to)


# ----------------------------------------------------------------------------
# Probes of the main deck: wide lines side by side, and cuts in MIM
# ----------------------------------------------------------------------------

# Both lines wider than the threshold, at the least space of Mn.b, and for
# comparison a narrow line at the same space beside a wide one
WIDE_PAIRS = {
    "M1.e":  ("Metal1", 310, 180),
    "M2.e":  ("Metal2", 400, 210),
    "M3.e":  ("Metal3", 400, 210),
    "M4.e":  ("Metal4", 400, 210),
    "M5.e":  ("Metal5", 400, 210),
}
PAIR_RUN = 2000

# A MIM device with its cut one grid step short of each rule, in nm. Within
# MIM, Vmim stands for TopVia1 (SG13G2 Layout Rules, section 6.11); the same
# device with TopVia1 is the comparison.
CUT_PROBES = {
    #          MIM                         cuts                                       TopMetal1
    "MIM.d":  ((-355, -360,  785,  785),   ((0, 0, 420, 420),),                       (-610, -610, 1030, 1030)),
    "TV1.a":  ((-360, -360,  780,  785),   ((0, 0, 415, 415),),                       (-610, -610, 1030, 1030)),
    "TV1.b":  ((-360, -360, 1615,  785),   ((0, 0, 420, 420), (835, 0, 1255, 420)),   (-420, -610, 1675, 1030)),
    "TV1.d":  ((-360, -360,  780,  785),   ((0, 0, 420, 420),),                       (-415, -420, 1225, 1220)),
}


def cut_probe(cell, rule, name):
    mim, cuts, plate = CUT_PROBES[rule]
    put(cell, "Metal5", grown(put(cell, "MIM", db.Box(*mim)), rules.value("MIM.c")))
    for cut in cuts:
        put(cell, name, db.Box(*cut))
    put(cell, "TopMetal1", db.Box(*plate))


@pytest.fixture(scope="module")
def probes():
    """Markers of the main deck in each probe: {(rule, case): markers}."""
    layout = db.Layout()
    layout.dbu = 0.001
    drawn = []
    for name, (metal, width, space) in WIDE_PAIRS.items():
        for case, second in (("both wide", width), ("one narrow", rules.value(name[:2] + ".a"))):
            cell = layout.create_cell(f"{name}_{case}".replace(" ", "_").replace(".", "_"))
            put(cell, metal, db.Box(0, 0, width, PAIR_RUN))
            put(cell, metal, db.Box(width + space, 0, width + space + second, PAIR_RUN))
            drawn.append((name, case, cell))
    for name in CUT_PROBES:
        for case in ("TopVia1", "Vmim"):
            cell = layout.create_cell(f"{name}_{case}".replace(".", "_"))
            cut_probe(cell, name, case)
            drawn.append((name, case, cell))
    _, structures = place(layout, drawn)
    folder = WORK / "probes"
    write_layout(layout, folder / "probes.gds")
    path = run_decks(folder / "probes.gds", folder, decks=DECKS[:1])["main"]
    report = read_report(path, "main")
    found = {(structure.category, structure.case): [marker for marker in report.markers
                                                    if touches(marker.box, structure.extent)]
             for structure in structures}
    return report, found


def test_wide_pair_run_is_sound(probes):
    report, found = probes
    assert set(WIDE_PAIRS) | {name[:2] + ".b" for name in WIDE_PAIRS} <= report.declared
    for name in WIDE_PAIRS:
        assert summary(found[name, "one narrow"]) == f"{name} x1"


def wide_pair_miss(rule, metal, wide, space, value):
    reason = (f"the main deck finds no marker at all on two {metal} lines {wide} um wide, {space} um apart "
              f"over 2 um, although {rule} asks for {value} um")
    return pytest.param(rule, marks=pytest.mark.xfail(strict=True, raises=AssertionError, reason=reason))


@pytest.mark.parametrize("rule", [wide_pair_miss("M1.e", "Metal1", "0.31", "0.18", "0.22"),
                                  wide_pair_miss("M2.e", "Metal2", "0.40", "0.21", "0.24"),
                                  wide_pair_miss("M3.e", "Metal3", "0.40", "0.21", "0.24"),
                                  wide_pair_miss("M4.e", "Metal4", "0.40", "0.21", "0.24"),
                                  wide_pair_miss("M5.e", "Metal5", "0.40", "0.21", "0.24")])
def test_two_wide_lines_flagged(probes, rule):
    _, found = probes
    assert f"{rule} x1" in summary(found[rule, "both wide"])


@pytest.mark.parametrize("rule", list(CUT_PROBES))
def test_topvia1_in_mim_probe_is_sound(probes, rule):
    _, found = probes
    assert rule in {marker.category for marker in found[rule, "TopVia1"]}


def vmim_miss(rule, text):
    reason = (f"the main deck reads {rule} on TopVia1 alone and finds no marker on a Vmim in MIM "
              f"one grid step short of it ({text})")
    return pytest.param(rule, marks=pytest.mark.xfail(strict=True, raises=AssertionError, reason=reason))


@pytest.mark.parametrize("rule", [vmim_miss("MIM.d", "MIM around the cut 0.355 um, MIM.d asks 0.36 um"),
                                  vmim_miss("TV1.a", "a cut 0.415 um wide, TV1.a asks 0.42 um"),
                                  vmim_miss("TV1.b", "two cuts 0.415 um apart, TV1.b asks 0.42 um"),
                                  vmim_miss("TV1.d", "TopMetal1 around the cut 0.415 um, TV1.d asks 0.42 um")])
def test_vmim_in_mim_flagged(probes, rule):
    _, found = probes
    assert rule in {marker.category for marker in found[rule, "Vmim"]}


# ----------------------------------------------------------------------------
# Judging
# ----------------------------------------------------------------------------

def test_clean_case_passes():
    outcomes, stray = judged("clean")
    assert all(outcome.passed for outcome in outcomes.values()) and not stray
    assert verdict("clean")


def test_marker_just_inside_extent_fails():
    outcomes, stray = judged("edge_inside")
    assert not outcomes["Act.a"].passed and outcomes["Act.a"].at == "M1.b x1"
    assert not stray and not verdict("edge_inside")


def test_marker_just_outside_extent_fails():
    outcomes, stray = judged("edge_outside")
    assert outcomes["Act.a"].at == "clean"
    assert [marker.category for marker in stray] == ["M1.b"]
    assert not verdict("edge_outside")


def test_own_marker_just_outside_below_structure_fails():
    outcomes, stray = judged("below_outside")
    assert not outcomes["Act.a"].passed and outcomes["Act.a"].below == "missed"
    assert len(stray) == 1 and not verdict("below_outside")


def test_at_value_structure_with_foreign_marker_fails():
    outcomes, _ = judged("at_foreign")
    assert not outcomes["Act.a"].passed and outcomes["Act.a"].at == "Gat.a x1"
    assert outcomes["Gat.a"].passed


def test_below_value_structure_with_only_foreign_marker_fails():
    outcomes, _ = judged("below_foreign")
    assert not outcomes["Act.a"].passed and outcomes["Act.a"].below == "missed (only Gat.a x1)"
    assert outcomes["Gat.a"].passed


@pytest.mark.parametrize("name", ["below_own_first", "below_own_last"])
def test_own_marker_found_among_others_in_either_order(name):
    outcomes, stray = judged(name)
    assert outcomes["Act.a"].passed and outcomes["Act.a"].below == "Act.a x1 (also M1.b x1)"
    assert not stray


@pytest.mark.parametrize("name", ["clean", "edge_inside", "below_foreign"])
def test_structure_order_does_not_matter(name):
    assert judged(name) == judged(name, STRUCTURES[::-1])


def test_report_order_does_not_matter():
    report = read_report(CASES / "at_foreign.lyrdb", "main")
    own = [marker for marker in report.markers if marker.category == "Act.a"]
    main = Report("main", report.declared, tuple(own))
    maximal = Report("maximal", report.declared, tuple(marker for marker in report.markers if marker not in own))
    results = [judge(STRUCTURES, reports, TABLE)[0] for reports in ([main, maximal], [maximal, main])]
    assert results[0] == results[1]
    assert [outcome.passed for outcome in results[0]] == [False, True]


def test_two_structures_for_one_case_fail():
    outcomes, _ = judged("clean", STRUCTURES + (Structure("Gat.a", AT, (0, 200000, 1000, 201000)),))
    assert not outcomes["Gat.a"].passed and outcomes["Act.a"].passed


def test_rule_that_no_deck_declares_fails():
    outcomes, _ = judged("undeclared")
    assert not outcomes["Act.a"].passed and outcomes["Act.a"].at == "not declared by either deck"
    assert not verdict("undeclared")


# ----------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["two_values", "two_values_reversed"])
def test_marker_spans_all_its_values_in_either_order(name):
    report = read_report(CASES / f"{name}.lyrdb", "main")
    assert report.markers[0] == Marker("main", "Act.a", (100200, 100, 100800, 950))


def test_report_reads_without_layout_module_loaded_first():
    program = ("from jetring.rulecheck.reports import read_report; "
               f"print(read_report({str(CASES / 'clean.lyrdb')!r}, 'main').markers[0].box)")
    result = subprocess.run([sys.executable, "-c", program], cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "(100200, 100, 100345, 900)"


@pytest.mark.parametrize("name, reason", [
    ("garbled",          "no readable report: XML parser error: no element found"),
    ("not_a_report",     "no readable report: Marker database has unknown format"),
    ("no_items",         "no items section"),
    ("no_categories",    "no categories section"),
    ("bad_coordinates",  "no readable report: XML parser error: Expected '\\)'"),
    ("nan_coordinate",   "unreadable coordinate"),
    ("no_place",         "the marker of Act.a has no place"),
    ("nested_category",  "category 'Act.a'.corner is not declared at the top level"),
    ("wrong_top",        "reports on cell 'cmos_inv'"),
    ("subcell",          "lies in cell 'Gat_a_below'"),
    ("absent",           "left no report"),
])
def test_unreadable_report_fails(name, reason):
    with pytest.raises(RuleCheckError, match=reason):
        read_report(CASES / f"{name}.lyrdb", "main")


# ----------------------------------------------------------------------------
# Checks that cannot run
# ----------------------------------------------------------------------------

def test_missing_deck_fails(tmp_path):
    deck = Deck("main", "libs.tech/klayout/tech/drc/absent.drc", "completed", ())
    with pytest.raises(RuleCheckError, match="deck is missing"):
        run_decks(tmp_path / "empty.gds", tmp_path, decks=(deck,))


def test_missing_pdk_root_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(LayerMapError, match="PDK_ROOT"):
        run_decks(tmp_path / "empty.gds", tmp_path)


def test_missing_klayout_fails(tmp_path):
    with pytest.raises(RuleCheckError, match="klayout is not found"):
        run_decks(tmp_path / "empty.gds", tmp_path, klayout=str(tmp_path / "klayout"))


def test_log_without_completion_line_fails():
    with pytest.raises(RuleCheckError, match="did not complete"):
        check_log(CASES / "unfinished_log.txt", DECKS[0])


def test_time_out_fails(tmp_path):
    program, gds = fake_klayout(tmp_path, "exec sleep 60")
    with pytest.raises(RuleCheckError, match="time-out"):
        run_decks(gds, tmp_path, klayout=str(program), timeout=1)


def test_failed_deck_run_fails(tmp_path):
    program, gds = fake_klayout(tmp_path, "exit 3")
    with pytest.raises(RuleCheckError, match="exited with 3"):
        run_decks(gds, tmp_path, klayout=str(program))
