# ----------------------------------------------------------------------------
# test_stress.py   npn13G2 stress figures on hand-written waveforms
# ----------------------------------------------------------------------------

import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from jetring.measure import stress

ROOT     = Path(__file__).resolve().parents[1]
CASES    = ROOT / "tests" / "cases" / "stress"
LIMITS   = ROOT / "signoff" / "stress.limits.toml"
BENCH    = "bicmos_inv_stress"
FIGURE   = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S*)")
PRINTED  = ("vce_max_v", "veb_reverse_max_v", "ic_max_per_emitter_ma")


def limit(figure):
    rows = tomllib.loads(LIMITS.read_text())["spec"]
    return next(row["max"] for row in rows if row["figure"] == f"{BENCH}.{figure}")


def figures(*names, cycles=1, ratio=None):
    cases = {f"case{index}": CASES / name for index, name in enumerate(names)}
    lines = stress.report(cases, cycles, ratio)
    return {match[1]: float(match[2]) for match in map(FIGURE.match, lines) if match}


# ----------------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name, figure, expected", [
    ("vce_past.dat",   "vce_max_v",             1.401),
    ("vce_inside.dat", "vce_max_v",             1.399),
    ("veb_past.dat",   "veb_reverse_max_v",     0.901),
    ("veb_inside.dat", "veb_reverse_max_v",     0.899),
    ("ic_past.dat",    "ic_max_per_emitter_ma", 3.501),
    ("ic_inside.dat",  "ic_max_per_emitter_ma", 3.499),
])
def test_figure_on_each_side_of_its_limit(name, figure, expected):
    value = figures(name)[figure]
    assert value == pytest.approx(expected, abs=1e-9)
    assert (value > limit(figure)) == name.endswith("_past.dat")


# ----------------------------------------------------------------------------
# Worst of several
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["two_devices.dat", "two_devices_swapped.dat"])
def test_worst_device_in_either_column_order(name):
    found = figures(name)
    assert found["vce_max_v"] == pytest.approx(1.401)
    assert found["veb_reverse_max_v"] == pytest.approx(0.6)
    assert found["ic_max_per_emitter_ma"] == pytest.approx(3.0)


@pytest.mark.parametrize("names", [("vce_past.dat", "veb_past.dat"), ("veb_past.dat", "vce_past.dat")])
def test_worst_case_in_either_order(names):
    found = figures(*names)
    assert found["vce_max_v"] == pytest.approx(1.401)
    assert found["veb_reverse_max_v"] == pytest.approx(0.901)


# ----------------------------------------------------------------------------
# Sign conventions
# ----------------------------------------------------------------------------

def test_forward_bias_and_overshoot_do_not_count():
    found = figures("signs.dat")
    assert found["veb_reverse_max_v"] == pytest.approx(0.02)
    assert found["vce_max_v"] == pytest.approx(1.32)


def test_collector_current_counts_in_either_direction():
    assert figures("signs.dat")["ic_max_per_emitter_ma"] == pytest.approx(2.0)


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name, words", [
    ("no_such_file.dat",    "No such file"),
    ("empty.dat",           "empty"),
    ("header_only.dat",     "no samples"),
    ("short.dat",           "short"),
    ("garbled.dat",         "not a number"),
    ("short_row.dat",       "4 fields"),
    ("nan.dat",             "not finite"),
    ("time_backwards.dat",  "time goes from"),
    ("missing_column.dat",  "no column dut_ic"),
    ("stray_column.dat",    "dut_vx"),
])
def test_bad_input_fails(name, words):
    with pytest.raises(stress.StressError, match=words):
        figures(name)


def test_fewer_cycles_than_asked_fails():
    with pytest.raises(stress.StressError, match="short"):
        figures("vce_past.dat", cycles=2)


# ----------------------------------------------------------------------------
# Collector current against load current
# ----------------------------------------------------------------------------

def test_ratio_on_a_ramp():
    # 1.8 mA at the middle of a 1.2 V, 100 ps ramp into 120 fF, which takes 1.44 mA
    assert figures("ratio_ramp.dat", ratio=("case0", "dut"))["ic_over_load_current"] == pytest.approx(1.25)


def test_load_capacitance_on_a_ramp():
    device = stress.devices("ramp", stress.read_waveforms(CASES / "ratio_ramp.dat"))[0]
    capacitance, count = stress.load_capacitance(device, stress.edges(device))
    assert capacitance == pytest.approx(120e-15)
    assert count == 1


def test_ratio_of_a_peak_on_the_falling_edge_is_negative():
    found = figures("ratio_falling_peak.dat", ratio=("case0", "dut"))
    assert found["ic_over_load_current"] == pytest.approx(-1.25)


def test_load_current_sensed_backwards_fails():
    with pytest.raises(stress.StressError, match="wrong way round"):
        figures("ratio_reversed_load.dat", ratio=("case0", "dut"))


def test_ratio_without_load_current_fails():
    with pytest.raises(stress.StressError, match="load current"):
        figures("vce_past.dat", ratio=("case0", "dut"))


def test_ratio_of_an_absent_device_fails():
    with pytest.raises(stress.StressError, match="no device"):
        figures("ratio_ramp.dat", ratio=("case0", "other"))


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def run(*words):
    return subprocess.run([sys.executable, "-m", "jetring.measure.stress", *map(str, words)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


def test_command_prints_only_its_figures_as_name_and_number():
    done = run("--cycles", "1", "--ratio", "heavy:dut", f"light={CASES / 'vce_past.dat'}",
               f"heavy={CASES / 'ratio_ramp.dat'}")
    assert done.returncode == 0, done.stderr
    names = [match[1] for match in map(FIGURE.match, done.stdout.splitlines()) if match]
    assert names == [*PRINTED, "ic_over_load_current"]


@pytest.mark.parametrize("name", ["no_such_file.dat", "nan.dat", "missing_column.dat"])
def test_command_fails_with_no_figure(name):
    done = run("--cycles", "1", f"light={CASES / name}")
    assert done.returncode != 0
    assert not [line for line in done.stdout.splitlines() if FIGURE.match(line)]
