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
# Edges and values between samples
# ----------------------------------------------------------------------------

def device(name):
    return stress.devices("case0", stress.read_waveforms(CASES / name))[0]


def test_crossing_on_a_ramp_between_samples():
    # The emitter less its level runs from -0.6 V to 0.4 V, so it meets
    # zero 60% of the way from 100 ps to 200 ps
    time = [0.0, 1e-10, 2e-10, 3e-10]
    emitter = [0.0, 0.0, 1.2, 1.2]
    middle = [0.6, 0.6, 0.8, 0.7]
    assert stress.crossing(time, emitter, middle, 2) * 1e12 == pytest.approx(160, rel=1e-12)


def test_edges_between_samples_under_a_moving_collector():
    # The rise runs from -0.6 V to 0.4 V about half the collector voltage and
    # the fall from 0.5 V to -0.5 V, each over 100 ps
    found = stress.edges(device("edges_between_samples.dat"))
    assert [direction for _, direction in found] == ["rise", "fall"]
    assert [instant * 1e12 for instant, _ in found] == pytest.approx([160, 450], rel=1e-12)


def test_value_at_on_a_slope_between_samples():
    time = [0.0, 1e-10, 3e-10, 4e-10]
    values = [0.0, 0.2, 1.0, 1.1]
    assert stress.value_at(time, values, 2.5e-10) == pytest.approx(0.8, rel=1e-12)
    assert stress.value_at(time, values, 0.5e-10) == pytest.approx(0.1, rel=1e-12)


def test_value_at_outside_the_waveform_fails():
    with pytest.raises(stress.StressError, match="outside the waveform"):
        stress.value_at([0.0, 1e-10], [0.0, 1.0], 2e-10)


def test_load_capacitance_read_on_slopes():
    # Falls at 150 ps and 1140 ps and the rise at 640 ps put the edge from
    # 395 ps to 890 ps, where the emitter reads 0.0975 V and 1.105 V on its
    # slopes and the load current 0.195 mA and 0.21 mA. The charge is
    # 60.9875 + 40 + 57.95 fC over a step of 1.0075 V.
    found = stress.edges(device("ratio_slopes.dat"))
    assert [instant * 1e12 for instant, _ in found] == pytest.approx([150, 640, 1140], rel=1e-12)
    capacitance, count = stress.load_capacitance(device("ratio_slopes.dat"), found)
    assert capacitance * 1e15 == pytest.approx(158.9375 / 1.0075, rel=1e-12)
    assert count == 1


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
