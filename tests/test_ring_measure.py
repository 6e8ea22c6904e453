# ----------------------------------------------------------------------------
# test_ring_measure.py   ring period, FFT and chain figures on made waveforms
# ----------------------------------------------------------------------------

import re
import subprocess
import sys
import tomllib
from functools import partial
from pathlib import Path

import numpy as np
import pytest

from jetring.measure import ring, wrdata

ROOT        = Path(__file__).resolve().parents[1]
CASES       = ROOT / "tests" / "cases" / "ring"
LIMITS      = ROOT / "signoff" / "jetring.limits.toml"
FIGURE      = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S*)")
PRINTED     = ("period_ps", "frequency_ghz", "swing_v", "supply_current_ua", "fft_error_pct")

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

# Stage node cases: 5 ps samples and 10 ps linear edges, so that the two
# samples around a crossing lie on its edge and its interpolation is exact.
# Each record runs 7.5 periods from the first edge of n1, and every stage
# has the rising and falling delays RISE and FALL unless a case scales it.
NODE_STEP   = 5e-12
NODE_EDGE   = 10e-12
NODE_FIRST  = 21.37e-12
NODE_SPAN   = 7.5
NODE_SKIP   = 1
NODE_KEPT   = 4
RING        = 7
RISE        = 9.3e-12
FALL        = 7.9e-12
BASE        = (RISE + FALL) / 2

# Stage sums that lie a little past 1% from one period and a little inside,
# below one and above; the ring file's period is the stage sum over each
SUM_PAST    = (0.989, 1.011)
SUM_INSIDE  = (0.991, 1.009)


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


def slowed(number=None, factor=1.0, stages=RING):
    """(rise, fall) of each ring stage, RISE and FALL but for one stage scaled by factor."""
    return [(RISE * factor, FALL * factor) if index == number else (RISE, FALL) for index in range(stages)]


def node_edges(delays, seeds, end):
    """(time, +1 or -1) of each edge of n1 to nN, as each seed on n1 travels round the ring until end.

    Stage k drives n(k + 1) from nk, or from nN for stage 0, after its rising
    or falling delay delays[k].
    """
    found = [[] for _ in delays]
    for instant, direction in seeds:
        index = 0
        while instant <= end:
            found[index].append((instant, direction))
            index = (index + 1) % len(delays)
            direction = -direction
            instant += delays[index][0 if direction > 0 else 1]
    return [sorted(edges) for edges in found]


def stage_ring(delays, seeds=1):
    """Samples, node edges and period of a ring that carries seeds edges at once.

    More than one seed is spaced evenly, which is a steady state only where
    every rising delay equals its falling one.
    """
    period = sum(rise + fall for rise, fall in delays) / seeds
    end = NODE_FIRST + NODE_SPAN * period
    samples = np.arange(round(end / NODE_STEP) + 1) * NODE_STEP
    starts = [(NODE_FIRST + number * period / 2, 1 - 2 * (number % 2)) for number in range(seeds)]
    return samples, node_edges(delays, starts, end), period


def node_levels(number):
    """Low and high level of n(number); each node has levels of its own."""
    return 0.02 * number, 1.2 - 0.01 * number


def trapezoid(samples, edges, low, high):
    values = np.full(samples.size, low if edges[0][1] > 0 else high)
    for instant, direction in edges:
        values += direction * (high - low) * np.clip((samples - instant + NODE_EDGE / 2) / NODE_EDGE, 0, 1)
    return values


def nodes_case(delays, seeds=1, stuck=None, follower=None):
    # A stuck node makes no edge from its last one before the end of the kept
    # window on. A follower node is inverted. With one seed, n3 overshoots by
    # 0.4 V in its first high time, before the kept window, so that only the
    # window's extremes give its mid-swing level.
    samples, found, _ = stage_ring(delays, seeds)
    rises = [instant for instant, direction in found[0] if direction > 0]
    stop = rises[NODE_SKIP + NODE_KEPT]
    columns = {"time": samples}
    for number, edges in enumerate(found, 1):
        if number == stuck:
            last = max(instant for instant, _ in edges if instant < stop)
            edges = [edge for edge in edges if edge[0] < last]
        values = trapezoid(samples, edges, *node_levels(number))
        if number == follower:
            values = sum(node_levels(number)) - values
        columns[f"n{number}"] = values
    if seeds == 1:
        rise, fall = found[2][0][0], found[2][1][0]
        columns["n3"][np.argmin(abs(samples - (rise + fall) / 2))] += 0.4
    return columns


def ring_file(delays, seeds=1, stage_sum=None):
    # The node of the ring file is n1 itself, or else a wave whose period is
    # the node period over stage_sum. Its kept window then opens 1% of a
    # node period before the second rise of n1, which ends the longest gap
    # between node edges. A window a little short of NODE_KEPT node periods
    # still holds NODE_KEPT edges of each kind on every node that way.
    samples, found, period = stage_ring(delays, seeds)
    if stage_sum is None:
        node = trapezoid(samples, found[0], *node_levels(1))
    else:
        cycle = period / stage_sum
        first = NODE_FIRST + 0.99 * period - NODE_SKIP * cycle
        instants = first + cycle / 2 * np.arange(round(2 * (samples[-1] - first) / cycle))
        node = trapezoid(samples, [(instant, 1 - 2 * (number % 2)) for number, instant in enumerate(instants)],
                         0.1, 1.1)
    return {"time": samples, "node": node, "supply": np.full(samples.size, -200e-6)}


STAGE_CASES = {
    "equal":        slowed(),
    "enable_slow":  slowed(0, 3),
    "driver_slow":  slowed(6, 1.138),
    "stage3_slow":  slowed(3, 1.3),
    "stage5_slow":  slowed(5, 1.3),
    "five":         slowed(3, 1.2, stages=5),
    "three":        slowed(stages=3),
}

# Three edges at once round a ring of equal stages, each edge one third of
# the way behind the next
THREE_EDGES = [(BASE, BASE)] * RING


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
    "chain_uneven.dat":             lambda: chain_case(((70e-12, 30e-12), (30e-12, 10e-12))),
    "nodes_three_edges.dat":        lambda: nodes_case(THREE_EDGES, seeds=3),
    "ring_three_edges.dat":         lambda: ring_file(THREE_EDGES, seeds=3),
    "nodes_stuck.dat":              lambda: nodes_case(STAGE_CASES["equal"], stuck=5),
    "nodes_follower.dat":           lambda: nodes_case(STAGE_CASES["equal"], follower=4),
    "ring_sum_low_past.dat":        lambda: ring_file(STAGE_CASES["equal"], stage_sum=SUM_PAST[0]),
    "ring_sum_high_past.dat":       lambda: ring_file(STAGE_CASES["equal"], stage_sum=SUM_PAST[1]),
    "ring_sum_low_inside.dat":      lambda: ring_file(STAGE_CASES["equal"], stage_sum=SUM_INSIDE[0]),
    "ring_sum_high_inside.dat":     lambda: ring_file(STAGE_CASES["equal"], stage_sum=SUM_INSIDE[1]),
}
for case, delays in STAGE_CASES.items():
    GENERATED[f"nodes_{case}.dat"] = partial(nodes_case, delays)
    GENERATED[f"ring_{case}.dat"] = partial(ring_file, delays)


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


def figures(name, stages=STAGES, skip=SKIP, periods=PERIODS, reference=None, chain=None, counts=None,
            nodes=None, tapped=()):
    lines = ring.report(CASES / name, stages, skip, periods, reference and CASES / reference,
                        chain and CASES / chain, counts, nodes and CASES / nodes, tapped)
    return {match[1]: float(match[2]) for match in map(FIGURE.match, lines) if match}


def node_figures(case, nodes=None, ring_name=None, tapped=(), chain=None, counts=None):
    """Figures of a stage node case, its ring file and nodes file named after it unless given."""
    return figures(ring_name or f"ring_{case}.dat", len(STAGE_CASES.get(case, THREE_EDGES)), NODE_SKIP,
                   NODE_KEPT, chain=chain, counts=counts, nodes=nodes or f"nodes_{case}.dat", tapped=tapped)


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
# Stage delays
# ----------------------------------------------------------------------------

def kept_window(case):
    return ring.measure_ring(CASES / f"ring_{case}.dat", NODE_SKIP, NODE_KEPT).node.window


def measured_stages(case):
    delays = STAGE_CASES.get(case, THREE_EDGES)
    return ring.measure_stages(CASES / f"nodes_{case}.dat", len(delays), kept_window(case))


@pytest.mark.parametrize("case, seeds", [*((case, 1) for case in STAGE_CASES), ("three_edges", 3)])
def test_node_crossings_fall_between_samples(case, seeds):
    samples, found, _ = stage_ring(STAGE_CASES.get(case, THREE_EDGES), seeds)
    instants = np.array([instant for edges in found for instant, _ in edges])
    offset = np.mod(instants, NODE_STEP)
    assert np.min(np.minimum(offset, NODE_STEP - offset)) > 0.005 * NODE_STEP


@pytest.mark.parametrize("case", STAGE_CASES)
def test_stage_delays_of_each_case(case):
    # Every stage holds exactly as many delays of each kind as periods kept,
    # the least that passes
    for stage, (rise, fall) in zip(measured_stages(case), STAGE_CASES[case], strict=True):
        assert [delay * 1e12 for delay in stage.rise] == pytest.approx([rise * 1e12] * NODE_KEPT, rel=1e-9)
        assert [delay * 1e12 for delay in stage.fall] == pytest.approx([fall * 1e12] * NODE_KEPT, rel=1e-9)


def test_stage_figures_of_a_ring_of_equal_stages():
    found = node_figures("equal")
    for number in range(RING):
        assert found[f"stage{number}_rise_ps"] == pytest.approx(RISE * 1e12, rel=1e-6)
        assert found[f"stage{number}_fall_ps"] == pytest.approx(FALL * 1e12, rel=1e-6)
    assert found["enable_delay_ps"] == pytest.approx(BASE * 1e12, rel=1e-6)
    assert found["driver_delay_ps"] == pytest.approx(BASE * 1e12, rel=1e-6)
    assert found["settled_delay_ps"] == pytest.approx(BASE * 1e12, rel=1e-6)
    assert found["enable_over_settled"] == pytest.approx(1, rel=1e-6)
    assert found["driver_over_settled"] == pytest.approx(1, rel=1e-6)
    assert found["stage_sum_over_period"] == pytest.approx(1, rel=1e-6)


@pytest.mark.parametrize("case, enable, driver", [
    ("enable_slow", 3,     1),
    ("driver_slow", 1,     1.138),
])
def test_slow_enable_and_driver_land_in_their_own_figures(case, enable, driver):
    found = node_figures(case)
    assert found["settled_delay_ps"] == pytest.approx(BASE * 1e12, rel=1e-6)
    assert found["enable_delay_ps"] == pytest.approx(enable * BASE * 1e12, rel=1e-6)
    assert found["driver_delay_ps"] == pytest.approx(driver * BASE * 1e12, rel=1e-6)
    assert found["enable_over_settled"] == pytest.approx(enable, rel=1e-6)
    assert found["driver_over_settled"] == pytest.approx(driver, rel=1e-6)


def test_settled_window_leaves_out_the_stage_driving_the_enable_stage():
    # A window that took in stage 6 would read a driver 1.138 times slow as 1.100
    found = node_figures("driver_slow")
    assert found["settled_delay_ps"] == pytest.approx(BASE * 1e12, rel=1e-6)
    assert found["driver_over_settled"] == pytest.approx(1.138, rel=1e-6)
    stages = measured_stages("driver_slow")
    widened = np.mean([stage.delay for stage in stages[3:7]])
    assert stages[6].delay / widened == pytest.approx(1.100, abs=5e-4)


@pytest.mark.parametrize("case", ["stage3_slow", "stage5_slow"])
def test_slow_settled_stage_at_either_end_of_the_window(case):
    found = node_figures(case)
    assert found["settled_delay_ps"] == pytest.approx(1.1 * BASE * 1e12, rel=1e-6)
    assert found["enable_over_settled"] == pytest.approx(1 / 1.1, rel=1e-6)
    assert found["driver_over_settled"] == pytest.approx(1 / 1.1, rel=1e-6)


@pytest.mark.parametrize("case, tapped, factor", [
    ("stage3_slow", [3],    1),
    ("stage5_slow", [5],    1),
    ("stage3_slow", [5],    1.15),
    ("stage5_slow", [3],    1.15),
    ("stage3_slow", [4],    1.15),
    ("stage3_slow", [0, 6], 1.1),
])
def test_tapped_stage_is_left_out_of_the_settled_window(case, tapped, factor):
    found = node_figures(case, tapped=tapped)
    assert found["settled_delay_ps"] == pytest.approx(factor * BASE * 1e12, rel=1e-6)
    assert found["enable_over_settled"] == pytest.approx(1 / factor, rel=1e-6)


def test_five_stage_ring_settles_on_stage_3_alone():
    found = node_figures("five")
    assert found["settled_delay_ps"] == pytest.approx(1.2 * BASE * 1e12, rel=1e-6)
    assert found["driver_over_settled"] == pytest.approx(1 / 1.2, rel=1e-6)


@pytest.mark.parametrize("case, tapped, words", [
    ("three", [],        "3 stages has no settled stage from 3 to 1$"),
    ("five",  [3],       "5 stages has no settled stage from 3 to 3 that is not tapped"),
    ("equal", [3, 4, 5], "7 stages has no settled stage from 3 to 5 that is not tapped"),
])
def test_empty_settled_window_fails(case, tapped, words):
    with pytest.raises(ring.RingError, match=words):
        node_figures(case, tapped=tapped)


@pytest.mark.parametrize("name, stage_sum", [
    ("ring_sum_low_past.dat",  SUM_PAST[0]),
    ("ring_sum_high_past.dat", SUM_PAST[1]),
])
def test_stage_sum_just_past_its_limit_fails(name, stage_sum):
    with pytest.raises(ring.RingError, match=f"add up to {stage_sum} periods, .* paired wrongly"):
        node_figures("equal", ring_name=name)


@pytest.mark.parametrize("name, stage_sum", [
    ("ring_sum_low_inside.dat",  SUM_INSIDE[0]),
    ("ring_sum_high_inside.dat", SUM_INSIDE[1]),
])
def test_stage_sum_just_inside_its_limit(name, stage_sum):
    assert node_figures("equal", ring_name=name)["stage_sum_over_period"] == pytest.approx(stage_sum, rel=1e-6)


def test_ring_carrying_three_edges_fails_the_stage_sum():
    # Each stage pairs and inverts as it should, but one edge round the ring
    # takes three periods
    assert all(len(stage.rise) == len(stage.fall) == NODE_KEPT for stage in
               ring.measure_stages(CASES / "nodes_three_edges.dat", RING, kept_window("three_edges")))
    with pytest.raises(ring.RingError, match="add up to 3 periods"):
        node_figures("three_edges")


# Taking the first stage of the chain would give 0.172 for both
@pytest.mark.parametrize("chain, ratio", [("chain.dat", 0.172), ("chain_uneven.dat", 0.43)])
def test_settled_delay_over_the_chain_inverter(chain, ratio):
    found = node_figures("equal", chain=chain, counts=[1, 6])
    assert found["settled_over_chain"] == pytest.approx(ratio, rel=1e-6)


def test_no_stage_figures_without_nodes():
    found = figures("ring_equal.dat", RING, NODE_SKIP, NODE_KEPT, chain="chain.dat", counts=[1, 6])
    assert list(found) == [*PRINTED, "chain_period_ps", "period_over_chain"]


@pytest.mark.parametrize("nodes, stages, words", [
    ("nodes_missing.dat",  RING, "no column n5"),
    ("nodes_five.dat",     RING, "no column n6"),
    ("nodes_unknown.dat",  RING, "'n8' is no stage node"),
    ("nodes_equal.dat",    5,    "'n6' is no stage node"),
    ("nodes_garbled.dat",  RING, "line 3: '6.0000000O0e-02' is not a number"),
    ("no_such_file.dat",   RING, "No such file"),
    ("nodes_stuck.dat",    RING, "stage 4 from n4 to n5: 4 rising and 3 falling .* too few crossings"),
    ("nodes_follower.dat", RING, "stage 3 from n3 to n4: its output rises .* does not invert"),
])
def test_bad_nodes_fail(nodes, stages, words):
    with pytest.raises(ring.RingError, match=words):
        figures("ring_equal.dat", stages, NODE_SKIP, NODE_KEPT, nodes=nodes)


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


def test_command_prints_the_stage_figures():
    done = run("--stages", RING, "--skip", NODE_SKIP, "--periods", NODE_KEPT, "--reference", CASES / "reference.dat",
               "--chain", CASES / "chain.dat", "--counts", "1,6", "--nodes", CASES / "nodes_equal.dat",
               "--tapped", "4", CASES / "ring_equal.dat")
    assert done.returncode == 0, done.stderr
    names = [match[1] for match in map(FIGURE.match, done.stdout.splitlines()) if match]
    stages = [f"stage{number}_{edge}_ps" for number in range(RING) for edge in ("rise", "fall")]
    assert names == [*PRINTED, "reference_period_ps", "period_ratio_to_cmos", "chain_period_ps",
                     "period_over_chain", *stages, "enable_delay_ps", "driver_delay_ps", "settled_delay_ps",
                     "enable_over_settled", "driver_over_settled", "stage_sum_over_period", "settled_over_chain"]
    assert "stage 4 (tapped)" in done.stdout
    assert "settled over stages 3, 5" in done.stdout


def test_command_fails_on_bad_nodes_with_no_figure():
    done = run("--stages", RING, "--skip", NODE_SKIP, "--periods", NODE_KEPT, "--nodes",
               CASES / "nodes_follower.dat", CASES / "ring_equal.dat")
    assert done.returncode == 1
    assert "does not invert" in done.stderr
    assert not [line for line in done.stdout.splitlines() if FIGURE.match(line)]


@pytest.mark.parametrize("option", ["--stages", "--skip", "--periods"])
def test_command_names_a_missing_option(option):
    words = {"--stages": STAGES, "--skip": SKIP, "--periods": PERIODS}
    done = run(*(word for name, value in words.items() if name != option for word in (name, value)),
               CASES / "sine.dat")
    assert done.returncode == 2
    assert option in done.stderr
    assert not done.stdout


@pytest.mark.parametrize("tapped, words", [
    ("7",   "--tapped names stage 7"),
    ("-1",  "--tapped names stage -1"),
    ("3,3", "names a stage twice"),
    ("3,x", "not a list of whole numbers"),
])
def test_command_refuses_a_tapped_stage_outside_the_ring(tapped, words):
    done = run("--stages", RING, "--skip", NODE_SKIP, "--periods", NODE_KEPT, "--nodes",
               CASES / "nodes_equal.dat", f"--tapped={tapped}", CASES / "ring_equal.dat")
    assert done.returncode == 2
    assert words in done.stderr
    assert not done.stdout


def test_command_refuses_tapped_without_nodes():
    done = run("--stages", RING, "--skip", NODE_SKIP, "--periods", NODE_KEPT, "--tapped", "4",
               CASES / "ring_equal.dat")
    assert done.returncode == 2
    assert "--tapped needs --nodes" in done.stderr


def test_command_refuses_too_few_periods_for_the_fft():
    done = run("--stages", STAGES, "--skip", SKIP, "--periods", 3, CASES / "sine.dat")
    assert done.returncode != 0
    assert "--periods must be 4 or more" in done.stderr


if __name__ == "__main__":
    write_cases()
