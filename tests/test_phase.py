# ----------------------------------------------------------------------------
# test_phase.py   bicmos_en phase sweep figures on hand-written waveforms
# ----------------------------------------------------------------------------

import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from jetring.measure import phase

ROOT     = Path(__file__).resolve().parents[1]
CASES    = ROOT / "tests" / "cases" / "phase"
LIMITS   = ROOT / "signoff" / "stress.toml"
ROW      = "bicmos_en_phase_vce"
FIGURE   = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S*)")
PRINTED  = ("vce_max_v", "veb_reverse_max_v", "ic_max_per_emitter_ma", "worst_phase_ps")
SWEPT    = ("sweep_first_ps", "sweep_last_ps", "sweep_step_ps")

# The phases of sweep.dat are -200, -180 and -155 ps
SPAN     = (-200, -155)
STEP     = 25


def limit(name):
    rows = tomllib.loads(LIMITS.read_text())["spec"]
    return next(row["max"] for row in rows if row["name"] == name)


def lines(name, span=None, step=None):
    return phase.report(CASES / name, span, step)


def figures(name, span=None, step=None):
    return {match[1]: float(match[2]) for match in map(FIGURE.match, lines(name, span, step)) if match}


# ----------------------------------------------------------------------------
# Limit
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name, expected", [
    ("vce_past.dat",   1.401),
    ("vce_inside.dat", 1.399),
])
def test_vce_on_each_side_of_its_limit(name, expected):
    value = figures(name)["vce_max_v"]
    assert value == pytest.approx(expected, abs=1e-9)
    assert (value > limit(ROW)) == name.endswith("_past.dat")


# ----------------------------------------------------------------------------
# Worst of several
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["two_cases.dat", "two_cases_swapped.dat"])
def test_worst_case_in_either_column_order(name):
    # sweep02 holds the highest VCE and sweep01 the highest reverse VEB
    found = figures(name)
    assert found["vce_max_v"] == pytest.approx(1.401)
    assert found["worst_phase_ps"] == pytest.approx(80, rel=1e-9)
    assert found["veb_reverse_max_v"] == pytest.approx(0.6)
    assert found["ic_max_per_emitter_ma"] == pytest.approx(2.0)
    assert "worst: VCE in sweep02, where EN falls 80.0 ps after A" in lines(name)


@pytest.mark.parametrize("name", ["tie.dat", "tie_swapped.dat"])
def test_tie_goes_to_the_earliest_phase_in_either_column_order(name):
    found = figures(name)
    assert found["vce_max_v"] == pytest.approx(1.35)
    assert found["worst_phase_ps"] == pytest.approx(-120, rel=1e-9)


def test_cases_are_listed_in_order_of_phase():
    listed = [line.partition(":")[0] for line in lines("sweep.dat") if not FIGURE.match(line)]
    assert listed == ["gate", "sweep01", "sweep02", "sweep03", "worst"]


# ----------------------------------------------------------------------------
# Phase
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name, expected, wording", [
    # A crosses 600 mV at 240 ps, EN at 175 ps and at 340 ps
    ("phase_before.dat",  -65, "sweep01: EN falls 65.0 ps before A,"),
    ("phase_after.dat",   100, "gate: EN falls 100.0 ps after A,"),
])
def test_phase_sign_and_value_on_a_ramp(name, expected, wording):
    assert figures(name)["worst_phase_ps"] == pytest.approx(expected, rel=1e-9)
    assert lines(name)[0].startswith(wording)


def test_mid_rail_follows_the_collector_voltage():
    # The collector steps from 1.2 V to 1.4 V as A falls from 1.1 V to 0.2 V,
    # so A meets half of it at 250 ps where a fixed 600 mV would give 255.6 ps
    assert figures("mid_rail_moves.dat")["worst_phase_ps"] == pytest.approx(-75, rel=1e-9)


def test_sample_on_mid_rail_is_the_crossing():
    time = [0.0, 1e-10, 2e-10, 3e-10]
    assert phase.crossings(time, [1.2, 0.6, 0.6, 0.0], [0.6] * 4) == [(1e-10, "fall")]


def test_touch_of_mid_rail_is_no_crossing():
    time = [0.0, 1e-10, 2e-10]
    assert phase.crossings(time, [1.2, 0.6, 1.2], [0.6] * 3) == []


# ----------------------------------------------------------------------------
# Span
# ----------------------------------------------------------------------------

def test_sweep_just_at_its_span_and_step_passes():
    found = figures("sweep.dat", SPAN, STEP)
    assert found["sweep_first_ps"] == pytest.approx(-200, rel=1e-9)
    assert found["sweep_last_ps"] == pytest.approx(-155, rel=1e-9)
    assert found["sweep_step_ps"] == pytest.approx(25, rel=1e-9)


@pytest.mark.parametrize("span, step, words", [
    ((-200.1, -155),   25,    "starts at -200.0000 ps in sweep01"),
    ((-200, -154.9),   25,    "ends at -155.0000 ps in sweep03"),
    (SPAN,             24.9,  "leaves 25.0000 ps between sweep02 and sweep03"),
])
def test_sweep_just_past_its_span_or_step_fails(span, step, words):
    with pytest.raises(phase.PhaseError, match=words):
        figures("sweep.dat", span, step)


def test_span_without_two_sweep_cases_fails():
    with pytest.raises(phase.PhaseError, match="the file holds 1"):
        figures("phase_before.dat", SPAN, STEP)


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name, words", [
    ("no_such_file.dat",          "No such file"),
    ("empty.dat",                 "empty"),
    ("header_only.dat",           "no samples"),
    ("garbled.dat",               "'0..5' is not a number"),
    ("nan.dat",                   "not finite"),
    ("short_row.dat",             "6 fields"),
    ("time_backwards.dat",        "time goes from"),
    ("missing_column.dat",        "case gate has no column gate_en"),
    ("stray_column.dat",          "gate_vx"),
    ("no_case.dat",               "holds no case"),
    ("en_never_falls.dat",        "case gate: EN does not cross mid-rail"),
    ("en_falls_twice.dat",        "case gate: EN crosses mid-rail 3 times"),
    ("en_rises.dat",              "case gate: EN rises through mid-rail"),
    ("a_never_falls.dat",         "case gate: A does not cross mid-rail"),
    ("y_low_at_end.dat",          "case gate: Y is at 0.8300 V"),
    ("run_ends_before_en.dat",    "case gate: EN does not cross mid-rail before the run ends at 0.4000 ns"),
    ("run_ends_as_en_falls.dat",  "case gate: the run ends at 0.4000 ns, no later than the fall of EN"),
])
def test_bad_input_fails(name, words):
    with pytest.raises(phase.PhaseError, match=re.escape(words)):
        figures(name)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def run(*words):
    return subprocess.run([sys.executable, "-m", "jetring.measure.phase", *map(str, words)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


def printed(done):
    return [match[1] for match in map(FIGURE.match, done.stdout.splitlines()) if match]


def test_command_prints_only_its_figures_as_name_and_number():
    done = run(CASES / "two_cases.dat")
    assert done.returncode == 0, done.stderr
    assert printed(done) == list(PRINTED)


def test_command_with_span_prints_the_sweep_figures():
    done = run("--span", *SPAN, "--step", STEP, CASES / "sweep.dat")
    assert done.returncode == 0, done.stderr
    assert printed(done) == [*PRINTED, *SWEPT]


@pytest.mark.parametrize("words", [
    ["no_such_file.dat"],
    ["nan.dat"],
    ["missing_column.dat"],
    ["en_falls_twice.dat"],
    ["--span", -200.1, -155, "--step", 25, "sweep.dat"],
])
def test_command_fails_with_no_figure(words):
    done = run(*words[:-1], CASES / words[-1])
    assert done.returncode == 1
    assert done.stderr.startswith("phase: ")
    assert not printed(done)


@pytest.mark.parametrize("words, message", [
    (["--span", 50, -200, "--step", 25],  "FROM below TO"),
    (["--span", 50, 50, "--step", 25],    "FROM below TO"),
    (["--span", -200, 50, "--step", 0],   "--step must be above 0"),
    (["--span", -200, 50],                "--span and --step go together"),
])
def test_command_refuses_a_bad_span(words, message):
    done = run(*words, CASES / "sweep.dat")
    assert done.returncode == 2
    assert message in done.stderr
    assert not printed(done)
