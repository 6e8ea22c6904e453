# ----------------------------------------------------------------------------
# test_ring_measure.py   ring period, FFT and chain figures on made waveforms
# ----------------------------------------------------------------------------

import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

from jetring.measure import ring, wrdata

ROOT        = Path(__file__).resolve().parents[1]
CASES       = ROOT / "tests" / "cases" / "ring"
LIMITS      = ROOT / "signoff" / "jetring.limits.toml"
FIGURE      = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S*)")
PRINTED     = ("period_ps", "frequency_ghz", "swing_v", "supply_current_ua", "stage_delay_ps", "fft_error_pct")

# Ring cases: 20 samples a period of 500 ps, 11 rising crossings of node
PERIOD      = 500e-12
POINTS      = 20
SAMPLES     = 220
SKIP        = 2
PERIODS     = 8
STAGES      = 5

# Chain cases: 5 ps samples and 20 ps linear edges, so that every corner of
# an edge is a sample and its 50% crossing is exact
CHAIN_STEP  = 5e-12
CHAIN_END   = 1300e-12
EDGE        = 20e-12
RAIL        = 1.2
INPUT_EDGES = (100e-12, 400e-12, 700e-12, 1000e-12)

# Chain stages as (rising, falling) output delays; the ring holds one of the
# first and four of the second, so the chain period is 2 (50 + 4 x 50) ps
DELAYS      = ((70e-12, 30e-12), (60e-12, 40e-12))
COUNTS      = "1,4"

# Rates of the first and last kept period that put the FFT error of a sine
# a little past 2% and a little inside
FFT_PAST    = 1.108
FFT_INSIDE  = 1.106


# ----------------------------------------------------------------------------
# Case files
# ----------------------------------------------------------------------------
# The waveform files below are written by the functions of this section.
# `PYTHONPATH=. build/venv/bin/python tests/test_ring_measure.py` writes them
# again, and test_case_file_matches_its_generator keeps the two in step. The
# files of bad input are fixed text with no generator.

def text(columns):
    """A wrdata file as ngspice writes it under wr_singlescale and wr_vecnames."""
    lines = [" " + " ".join(f"{name:<15}" for name in columns).rstrip()]
    lines += [" ".join(f"{value: .8e}" for value in row) for row in zip(*columns.values())]
    return "\n".join(lines) + "\n"


def warped(segments, count=SAMPLES, start=-0.25):
    """Cycles at each sample of a waveform that runs each span of cycles at its own rate.

    Rates are in cycles a PERIOD. A start of -0.25 puts the first rising
    crossing of a sine a quarter period in, with the skipped ones after it.
    """
    cycles, times = [0.0], [0.0]
    for span, rate in segments:
        cycles.append(cycles[-1] + span)
        times.append(times[-1] + span / rate)
    return np.interp(np.arange(count) / POINTS, times, cycles) + start


def steady(rate=1.0, start=-0.25):
    return warped([(1000, rate)], start=start)


def window(edge_rate, middle_rate=1.0):
    """Rate edge_rate over about the first and last period of the kept window, middle_rate between.

    Each change of rate lies a quarter cycle from a rising crossing, so that
    no crossing is interpolated across a bend in phase.
    """
    return warped([(SKIP + 0.5, 1), (1, edge_rate), (PERIODS - 2, middle_rate), (1, edge_rate), (1000, 1)])


def kept_periods(edge_rate, middle_rate=1.0):
    """Duration of the kept window of window(), in periods."""
    return 0.25 + 1.75 / edge_rate + (PERIODS - 2) / middle_rate


def balanced(edge_rate):
    """As window, with the middle slowed so that the kept window still lasts PERIODS periods."""
    return window(edge_rate, (PERIODS - 2) / (PERIODS - 0.25 - 1.75 / edge_rate))


def sine(cycles, low, high):
    return (low + high) / 2 + (high - low) / 2 * np.sin(2 * np.pi * cycles)


def time(period=PERIOD):
    return np.arange(SAMPLES) * (period / POINTS)


def supply(microamps=200.0, ripple=50.0):
    """Supply current that delivers microamps on average over any whole period."""
    return -1e-6 * (microamps + ripple * np.sin(4 * np.pi * np.arange(SAMPLES) / POINTS + 0.3))


def ring_case(node, out=None, current=None, period=PERIOD, out_first=False):
    columns = {"time": time(period)}
    if out is not None and out_first:
        columns["out"] = out
    columns["node"] = node
    if out is not None and not out_first:
        columns["out"] = out
    columns["supply"] = supply() if current is None else current
    return columns


def square_case():
    # node high for samples 5 to 14 of each period, out its inverse three samples later
    index = np.arange(SAMPLES)
    high = (index - 5) % POINTS < POINTS // 2
    late = (index - 8) % POINTS < POINTS // 2
    spikes = index % (POINTS // 2) == 3
    return ring_case(np.where(high, 1.1, 0.1), np.where(late, 0.0, 1.2), -1e-6 * np.where(spikes, 1100.0, 100.0))


def startup_case():
    # Held at 0 V for a period, then swings from 0.5 V to 1.1 V, and drops to
    # 0.3 V over the last ten samples, so that neither the whole record nor
    # its later half has the swing of the kept window
    index = np.arange(SAMPLES)
    node = np.where(index < POINTS, 0.0, sine(steady(), 0.5, 1.1))
    return ring_case(np.where(index >= SAMPLES - 10, 0.3, node))


def unsettled_case():
    # A runt of 0.75 V in place of the first cycle counts as a rising crossing
    # at a level of 0.6 V and not at 0.8 V. Counted, it moves the window one
    # period earlier, over a sample of 1.6 V that lifts the level to 0.8 V,
    # which drops the runt and moves the window back.
    index = np.arange(SAMPLES)
    node = sine(steady(), 0.0, 1.2)
    node = np.where(index < POINTS, 0.375 * (1 - np.cos(2 * np.pi * index / POINTS)), node)
    return ring_case(np.where(index == POINTS + 15, 1.6, node))


def chain_node(edges, delays, rising_first):
    """A node that switches at each of edges, after delays (rising, falling) in turn."""
    samples = np.arange(round(CHAIN_END / CHAIN_STEP) + 1) * CHAIN_STEP
    values = np.full(samples.size, 0.0 if rising_first else RAIL)
    crossings = []
    for number, edge in enumerate(edges):
        rising = (number % 2 == 0) == rising_first
        centre = edge + (delays[0] if rising else delays[1])
        ramp = np.clip((samples - centre + EDGE / 2) / EDGE, 0, 1)
        values += RAIL * ramp if rising else -RAIL * ramp
        crossings.append(centre)
    return samples, values, crossings


def chain_case(delays=DELAYS, follower=False, one_way=False, stuck=False):
    samples, values, edges = chain_node(INPUT_EDGES, (0, 0), True)
    columns = {"time": samples, "in": values}
    rising_first = True
    for name, stage in zip(("en", "inv"), delays):
        rising_first = not rising_first
        if follower and name == "inv":
            rising_first = not rising_first
        switched = edges[:1] if one_way and name == "inv" else edges
        _, values, edges = chain_node(switched, stage, rising_first)
        columns[name] = values
    if stuck:
        columns["inv"] = np.zeros(samples.size)
    return columns


def scaled(factor):
    return tuple((rise * factor, fall * factor) for rise, fall in DELAYS)


GENERATED = {
    "sine.dat":                     lambda: ring_case(sine(steady(), 0.1, 1.1), sine(steady(start=-0.13), 1.2, 0.0)),
    "square.dat":                   square_case,
    "reference.dat":                lambda: ring_case(sine(steady(), 0.1, 1.1), sine(steady(start=-0.13), 1.2, 0.0),
                                                      period=400e-12),
    "startup.dat":                  startup_case,
    "unsettled.dat":                unsettled_case,
    "small_swing.dat":              lambda: ring_case(sine(steady(), 0.59945, 0.60055)),
    "tiny_swing.dat":               lambda: ring_case(sine(steady(), 0.59955, 0.60045)),
    "flat.dat":                     lambda: ring_case(np.full(SAMPLES, 0.6)),
    "supply_reversed.dat":          lambda: ring_case(sine(steady(), 0.1, 1.1), current=-supply()),
    "fft_past.dat":                 lambda: ring_case(sine(window(FFT_PAST), 0.1, 1.1)),
    "fft_inside.dat":               lambda: ring_case(sine(window(FFT_INSIDE), 0.1, 1.1)),
    "fft_node_worse.dat":           lambda: ring_case(sine(balanced(1.1), 0.1, 1.1), sine(balanced(1.04), 0.0, 1.2)),
    "fft_node_worse_out_first.dat": lambda: ring_case(sine(balanced(1.1), 0.1, 1.1), sine(balanced(1.04), 0.0, 1.2),
                                                      out_first=True),
    "fft_out_worse.dat":            lambda: ring_case(sine(balanced(1.04), 0.1, 1.1), sine(balanced(1.1), 0.0, 1.2)),
    "fft_out_worse_out_first.dat":  lambda: ring_case(sine(balanced(1.04), 0.1, 1.1), sine(balanced(1.1), 0.0, 1.2),
                                                      out_first=True),
    "period_out_long.dat":          lambda: ring_case(sine(steady(), 0.1, 1.1), sine(steady(1 / 1.0011), 1.2, 0.0)),
    "period_out_short.dat":         lambda: ring_case(sine(steady(), 0.1, 1.1), sine(steady(1 / 0.9989), 1.2, 0.0)),
    "period_out_inside.dat":        lambda: ring_case(sine(steady(), 0.1, 1.1), sine(steady(1 / 1.0009), 1.2, 0.0)),
    "chain.dat":                    chain_case,
    "chain_slow.dat":               lambda: chain_case(scaled(2)),
    "chain_fast.dat":               lambda: chain_case(scaled(0.5)),
    "chain_follower.dat":           lambda: chain_case(follower=True),
    "chain_one_way.dat":            lambda: chain_case(one_way=True),
    "chain_stuck.dat":              lambda: chain_case(stuck=True),
}


def write_cases():
    CASES.mkdir(parents=True, exist_ok=True)
    for name, make in GENERATED.items():
        (CASES / name).write_text(text(make()))


@pytest.mark.parametrize("name", GENERATED)
def test_case_file_matches_its_generator(name):
    assert (CASES / name).read_text() == text(GENERATED[name]())


# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

def limit(figure):
    rows = tomllib.loads(LIMITS.read_text())["spec"]
    return next(row["max"] for row in rows if row["figure"] == f"ring7_bicmos.{figure}")


def figures(name, stages=STAGES, skip=SKIP, periods=PERIODS, reference=None, chain=None, counts=None):
    lines = ring.report(CASES / name, stages, skip, periods,
                        reference and CASES / reference, chain and CASES / chain, counts)
    return {match[1]: float(match[2]) for match in map(FIGURE.match, lines) if match}


def column(name, column="node", skip=SKIP, periods=PERIODS):
    return ring.measure_ring(CASES / name, skip, periods).columns[column]


# ----------------------------------------------------------------------------
# Ideal waves
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["sine.dat", "square.dat"])
def test_ideal_wave(name):
    found = figures(name)
    assert found["period_ps"] == pytest.approx(500, rel=1e-6)
    assert found["frequency_ghz"] == pytest.approx(2, rel=1e-6)
    assert found["swing_v"] == pytest.approx(1.0, rel=1e-6)
    assert found["supply_current_ua"] == pytest.approx(200, rel=1e-6)
    assert found["stage_delay_ps"] == pytest.approx(50, rel=1e-6)
    assert found["fft_error_pct"] < 0.01


@pytest.mark.parametrize("name", ["sine.dat", "square.dat"])
def test_ideal_wave_exact_before_rounding(name):
    ideal = ring.measure_ring(CASES / name, SKIP, PERIODS)
    assert ideal.node.window.period == pytest.approx(PERIOD, rel=1e-12)
    assert ideal.columns["out"].window.period == pytest.approx(PERIOD, rel=1e-9)
    assert ideal.supply_current == pytest.approx(200e-6, rel=1e-9)


def test_level_is_taken_over_the_kept_window():
    found = column("startup.dat", skip=1).window
    assert found.level == pytest.approx(0.8)
    assert found.swing == pytest.approx(0.6)
    assert found.period == pytest.approx(PERIOD, rel=1e-12)


def test_level_that_does_not_settle_fails():
    with pytest.raises(ring.RingError, match="still moved after 10 passes"):
        column("unsettled.dat", skip=1)


def wave(shape, points, fraction, periods=30):
    """An ideal wave of 1 ns over a sample step of 1 ns / points, stretched by fraction."""
    count = round((SKIP + periods + 1.5) * points * fraction)
    cycles = (np.arange(count) + 0.37 * (fraction != 1)) / (points * fraction)
    if shape == "sine":
        values = sine(cycles, 0.1, 1.1)
    elif fraction == 1:
        values = np.where(np.arange(count) % points < points // 2, 1.1, 0.1)
    else:
        values = np.where(np.mod(cycles, 1) < 0.5, 1.1, 0.1)
    return wrdata.Waveforms(Path(f"{shape}_{points}"), cycles * 1e-9, {"node": values})


# A stretch of 1 + 1/(37 pi) makes the period no whole number of samples, so
# the edges of a square wave fall anywhere between two samples.
@pytest.mark.parametrize("shape, fraction, bound", [
    ("sine",   1,                       1e-4),
    ("square", 1,                       1e-4),
    ("sine",   1 + 1 / (37 * np.pi),    1e-4),
    ("square", 1 + 1 / (37 * np.pi),    0.03),
])
@pytest.mark.parametrize("points", [20, 50, 200])
def test_fft_error_of_ideal_waves_over_30_periods(shape, fraction, bound, points):
    found = ring.measure_column(wave(shape, points, fraction), "node", SKIP, 30)
    assert found.fft_error < bound


# ----------------------------------------------------------------------------
# FFT against zero crossings
# ----------------------------------------------------------------------------

def dtft_peak(name, column="node"):
    """Frequency of the highest Hann-windowed DTFT magnitude of the kept samples, searched directly."""
    waveforms = ring.read_ring(CASES / name)
    window = ring.measure_ring(CASES / name, SKIP, PERIODS).columns[column].window
    inside = (waveforms.time >= window.start) & (waveforms.time <= window.stop)
    instants = waveforms.time[inside]
    values = waveforms.columns[column][inside]
    weights = (values - values.mean()) * np.sin(np.pi * (instants - window.start) / (window.stop - window.start)) ** 2

    def magnitude(frequency):
        return abs(np.sum(weights * np.exp(-2j * np.pi * frequency * instants)))

    low, high = 0.8 / window.period, 1.2 / window.period
    trial = np.linspace(low, high, 2001)
    best = trial[np.argmax([magnitude(one) for one in trial])]
    low, high = best - (high - low) / 2000, best + (high - low) / 2000
    for _ in range(80):
        left, right = low + (high - low) / 3, high - (high - low) / 3
        low, high = (left, high) if magnitude(left) < magnitude(right) else (low, right)
    return (low + high) / 2


@pytest.mark.parametrize("name, expected_side", [("fft_past.dat", True), ("fft_inside.dat", False)])
def test_fft_error_on_each_side_of_its_limit(name, expected_side):
    value = figures(name)["fft_error_pct"]
    assert (value > limit("fft_error_pct")) == expected_side
    assert abs(value - limit("fft_error_pct")) < 0.05


@pytest.mark.parametrize("name, rate", [("fft_past.dat", FFT_PAST), ("fft_inside.dat", FFT_INSIDE)])
def test_fft_and_zero_crossings_against_direct_figures(name, rate):
    found = column(name)
    assert found.fft_frequency == pytest.approx(dtft_peak(name), rel=2e-5)


    # Linear interpolation of a sine of 20 samples a period moves a crossing
    # that falls between samples by about 1e-4 periods
    assert found.frequency == pytest.approx(PERIODS / kept_periods(rate) / PERIOD, rel=3e-5)


@pytest.mark.parametrize("name, worse", [
    ("fft_node_worse.dat",           "node"),
    ("fft_node_worse_out_first.dat", "node"),
    ("fft_out_worse.dat",            "out"),
    ("fft_out_worse_out_first.dat",  "out"),
])
def test_worst_fft_error_of_the_columns(name, worse):
    columns = ring.measure_ring(CASES / name, SKIP, PERIODS).columns
    better = ({"node", "out"} - {worse}).pop()
    assert columns[worse].fft_error > 2 * columns[better].fft_error > 0
    assert figures(name)["fft_error_pct"] == pytest.approx(columns[worse].fft_error, rel=1e-5)


# ----------------------------------------------------------------------------
# Periods of the columns
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["period_out_long.dat", "period_out_short.dat"])
def test_periods_of_the_columns_disagreeing_fails(name):
    with pytest.raises(ring.RingError, match="not one oscillation"):
        figures(name)


def test_periods_of_the_columns_just_within_tolerance():
    found = ring.measure_ring(CASES / "period_out_inside.dat", SKIP, PERIODS).columns
    assert found["out"].window.period / found["node"].window.period == pytest.approx(1.0009, rel=2e-5)
    assert figures("period_out_inside.dat")["period_ps"] == pytest.approx(500, rel=1e-6)


# ----------------------------------------------------------------------------
# Reference ring
# ----------------------------------------------------------------------------

def test_ratio_to_a_faster_reference():
    found = figures("sine.dat", reference="reference.dat")
    assert found["reference_period_ps"] == pytest.approx(400, rel=1e-6)
    assert found["period_ratio_to_cmos"] == pytest.approx(1.25, rel=1e-6)


def test_ratio_to_a_slower_reference():
    found = figures("reference.dat", reference="sine.dat")
    assert found["reference_period_ps"] == pytest.approx(500, rel=1e-6)
    assert found["period_ratio_to_cmos"] == pytest.approx(0.8, rel=1e-6)


def test_bad_reference_fails():
    with pytest.raises(ring.RingError, match="flat"):
        figures("sine.dat", reference="flat.dat")


# ----------------------------------------------------------------------------
# Open chain
# ----------------------------------------------------------------------------

def test_chain_stage_delays():
    stages = ring.measure_chain(CASES / "chain.dat", [1, 4])
    assert [stage.name for stage in stages] == ["en", "inv"]
    for stage, (rise, fall) in zip(stages, DELAYS):
        assert stage.rise == pytest.approx([rise, rise], abs=1e-16)
        assert stage.fall == pytest.approx([fall, fall], abs=1e-16)


# Taking the rising delay of each stage for both edges would give a chain
# period of 620 ps, the falling one 380 ps, and pairing an input edge with the
# output edge of the same direction far more.
@pytest.mark.parametrize("chain, chain_period, ratio", [
    ("chain.dat",      500,  1.0),
    ("chain_slow.dat", 1000, 0.5),
    ("chain_fast.dat", 250,  2.0),
])
def test_period_over_chain(chain, chain_period, ratio):
    found = figures("sine.dat", chain=chain, counts=[1, 4])
    assert found["chain_period_ps"] == pytest.approx(chain_period, rel=1e-6)
    assert found["period_over_chain"] == pytest.approx(ratio, rel=1e-6)


def test_chain_counts_weigh_the_stages():
    # One en and nine inv stages make 2 (50 + 9 x 50) ps
    assert figures("sine.dat", stages=10, chain="chain.dat", counts=[1, 9])["chain_period_ps"] == \
        pytest.approx(1000, rel=1e-6)


@pytest.mark.parametrize("chain, counts, words", [
    ("chain_follower.dat", [1, 4],    "does not invert"),
    ("chain_one_way.dat",  [1, 4],    "rises 1 and falls 0 times"),
    ("chain_stuck.dat",    [1, 4],    "does not switch both ways"),
    ("chain.dat",          [1, 2, 2], "3 stages"),
    ("chain.dat",          [2, 4],    "add up to 6"),
    ("no_such_file.dat",   [1, 4],    "No such file"),
    ("garbled.dat",        [1, 4],    "not a number"),
])
def test_bad_chain_fails(chain, counts, words):
    with pytest.raises(ring.RingError, match=words):
        figures("sine.dat", chain=chain, counts=counts)


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name, words", [
    ("no_such_file.dat",     "No such file"),
    ("empty.dat",            "empty"),
    ("header_only.dat",      "fewer than 2 samples"),
    ("garbled.dat",          "not a number"),
    ("short_row.dat",        "3 fields"),
    ("nan.dat",              "not finite"),
    ("time_backwards.dat",   "time goes from"),
    ("time_repeated.dat",    "time goes from"),
    ("not_time_first.dat",   "not with time"),
    ("missing_supply.dat",   "no column supply"),
    ("missing_node.dat",     "no column node"),
    ("stray_column.dat",     "'vdd'"),
    ("flat.dat",             "flat"),
    ("tiny_swing.dat",       "0.9 mV, below 1 mV"),
    ("supply_reversed.dat",  "wrong way round"),
])
def test_bad_input_fails(name, words):
    with pytest.raises(ring.RingError, match=words):
        figures(name)


def test_swing_just_above_the_floor_is_measured():
    found = figures("small_swing.dat")
    assert found["swing_v"] == pytest.approx(1.1e-3, rel=1e-6)
    assert found["period_ps"] == pytest.approx(500, rel=1e-6)


def test_too_few_periods_fails():
    figures("sine.dat", periods=PERIODS)
    with pytest.raises(ring.RingError, match="11 rising crossings .* too few periods"):
        figures("sine.dat", periods=PERIODS + 1)
    with pytest.raises(ring.RingError, match="too few periods"):
        figures("sine.dat", skip=SKIP + 1)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def run(*words):
    return subprocess.run([sys.executable, "-m", "jetring.measure.ring", *map(str, words)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


def test_command_prints_only_its_figures_as_name_and_number():
    done = run("--stages", STAGES, "--skip", SKIP, "--periods", PERIODS, "--reference", CASES / "reference.dat",
               "--chain", CASES / "chain.dat", "--counts", COUNTS, CASES / "sine.dat")
    assert done.returncode == 0, done.stderr
    names = [match[1] for match in map(FIGURE.match, done.stdout.splitlines()) if match]
    assert names == [*PRINTED, "reference_period_ps", "period_ratio_to_cmos", "chain_period_ps",
                     "period_over_chain"]


def test_command_without_options_prints_the_ring_figures():
    done = run("--stages", STAGES, "--skip", SKIP, "--periods", PERIODS, CASES / "square.dat")
    assert done.returncode == 0, done.stderr
    names = [match[1] for match in map(FIGURE.match, done.stdout.splitlines()) if match]
    assert names == list(PRINTED)


@pytest.mark.parametrize("words", [
    ("--reference", CASES / "flat.dat", CASES / "sine.dat"),
    ("--chain", CASES / "chain_follower.dat", "--counts", COUNTS, CASES / "sine.dat"),
    (CASES / "no_such_file.dat",),
    (CASES / "nan.dat",),
    (CASES / "missing_supply.dat",),
    (CASES / "period_out_long.dat",),
])
def test_command_fails_with_no_figure(words):
    done = run("--stages", STAGES, "--skip", SKIP, "--periods", PERIODS, *words)
    assert done.returncode != 0
    assert "ring: " in done.stderr
    assert not [line for line in done.stdout.splitlines() if FIGURE.match(line)]


@pytest.mark.parametrize("words", [
    ("--chain", CASES / "chain.dat"),
    ("--counts", COUNTS),
    ("--chain", CASES / "chain.dat", "--counts", "1,x"),
    ("--chain", CASES / "chain.dat", "--counts", "1,0"),
])
def test_command_refuses_an_incomplete_chain(words):
    done = run("--stages", STAGES, "--skip", SKIP, "--periods", PERIODS, *words, CASES / "sine.dat")
    assert done.returncode != 0
    assert not done.stdout


def test_command_refuses_too_few_periods_for_the_fft():
    done = run("--stages", STAGES, "--skip", SKIP, "--periods", 3, CASES / "sine.dat")
    assert done.returncode != 0
    assert "--periods must be 4 or more" in done.stderr


if __name__ == "__main__":
    write_cases()
