# ----------------------------------------------------------------------------
# test_rulecheck.py   rule table recomputation and its judging
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from jetring import rules, rulecheck
from jetring.layers import LayerMapError
from jetring.rulecheck import AT, BELOW, Deck, Report, RuleCheckError, Structure

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "rulecheck"
TABLE = (rules.RULES["Act.a"], rules.RULES["Gat.a"])

# Extents in nm of the structures that the report cases refer to
STRUCTURES = (
    Structure("Act.a", "Act.a", AT,     (0,      0,      1000,   1000)),
    Structure("Act.a", "Act.a", BELOW,  (100000, 0,      101000, 1000)),
    Structure("Gat.a", "Gat.a", AT,     (0,      100000, 1000,   101000)),
    Structure("Gat.a", "Gat.a", BELOW,  (100000, 100000, 101000, 101000)),
)


def judged(name, structures=STRUCTURES):
    report = rulecheck.read_report(CASES / f"{name}.lyrdb", "main")
    outcomes, stray = rulecheck.judge(structures, [report], TABLE)
    return {outcome.category: outcome for outcome in outcomes}, stray


def verdict(name):
    outcomes, stray = judged(name)
    return rulecheck.report_lines(list(outcomes.values()), stray)[1]


def fake_klayout(folder, body):
    program = folder / "klayout"
    program.write_text(f"#!/bin/sh\n{body}\n")
    program.chmod(0o755)
    gds = folder / "empty.gds"
    gds.write_bytes(b"")
    return program, gds


# ----------------------------------------------------------------------------
# Kit decks over every structure
# ----------------------------------------------------------------------------

def test_every_rule_holds():
    lines, passed = rulecheck.check(ROOT / "build" / "rulecheck_test")
    assert passed, "\n".join(lines)
    assert len(lines) == 2 + sum(len(rulecheck.categories(rule)) for rule in rules.TABLE)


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
    report = rulecheck.read_report(CASES / "at_foreign.lyrdb", "main")
    own = [marker for marker in report.markers if marker.category == "Act.a"]
    main = Report("main", report.declared, tuple(own))
    maximal = Report("maximal", report.declared, tuple(marker for marker in report.markers if marker not in own))
    results = [rulecheck.judge(STRUCTURES, reports, TABLE)[0] for reports in ([main, maximal], [maximal, main])]
    assert results[0] == results[1]
    assert [outcome.passed for outcome in results[0]] == [False, True]


def test_two_structures_for_one_case_fail():
    outcomes, _ = judged("clean", STRUCTURES + (Structure("Gat.a", "Gat.a", AT, (0, 200000, 1000, 201000)),))
    assert not outcomes["Gat.a"].passed and outcomes["Act.a"].passed


def test_rule_that_no_deck_declares_fails():
    outcomes, _ = judged("undeclared")
    assert not outcomes["Act.a"].passed and outcomes["Act.a"].at == "not declared by either deck"
    assert not verdict("undeclared")


# ----------------------------------------------------------------------------
# Checks that cannot run
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name, reason", [
    ("garbled",          "no readable report"),
    ("no_items",         "no items section"),
    ("bad_coordinates",  "unreadable coordinate"),
    ("wrong_top",        "reports on cell 'cmos_inv'"),
    ("subcell",          "lies in cell 'Gat_a_below'"),
    ("absent",           "left no report"),
])
def test_unreadable_report_fails(name, reason):
    with pytest.raises(RuleCheckError, match=reason):
        rulecheck.read_report(CASES / f"{name}.lyrdb", "main")


def test_missing_deck_fails(tmp_path):
    deck = Deck("main", "libs.tech/klayout/tech/drc/absent.drc", "completed", ())
    with pytest.raises(RuleCheckError, match="deck is missing"):
        rulecheck.run_decks(tmp_path / "empty.gds", tmp_path, decks=(deck,))


def test_missing_pdk_root_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(LayerMapError, match="PDK_ROOT"):
        rulecheck.run_decks(tmp_path / "empty.gds", tmp_path)


def test_missing_klayout_fails(tmp_path):
    with pytest.raises(RuleCheckError, match="klayout is not found"):
        rulecheck.run_decks(tmp_path / "empty.gds", tmp_path, klayout=str(tmp_path / "klayout"))


def test_log_without_completion_line_fails():
    with pytest.raises(RuleCheckError, match="did not complete"):
        rulecheck.check_log(CASES / "unfinished_log.txt", rulecheck.DECKS[0])


def test_time_out_fails(tmp_path):
    program, gds = fake_klayout(tmp_path, "exec sleep 60")
    with pytest.raises(RuleCheckError, match="time-out"):
        rulecheck.run_decks(gds, tmp_path, klayout=str(program), timeout=1)


def test_failed_deck_run_fails(tmp_path):
    program, gds = fake_klayout(tmp_path, "exit 3")
    with pytest.raises(RuleCheckError, match="exited with 3"):
        rulecheck.run_decks(gds, tmp_path, klayout=str(program))
