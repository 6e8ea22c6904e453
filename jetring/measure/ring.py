# ----------------------------------------------------------------------------
# ring.py   ring period, FFT frequency and chain delays
# ----------------------------------------------------------------------------

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import wrdata
from .wrdata import WaveformError

NODE              = "node"
OUT               = "out"
SUPPLY            = "supply"
VOLTAGES          = (NODE, OUT)

# Crossings of mid-swing count only once the waveform has gone from below
# mid-swing minus this share of the swing to above mid-swing plus it.
HYSTERESIS        = 0.1

# A waveform that swings less than this is flat, in volts
MIN_SWING         = 1e-3

# Stage nodes n1 to nN, and the first stage of the settled window, which
# ends at N - 2 so that the stage driving the enable stage stays out of it
STAGE_NODE        = "n"
SETTLED_FIRST     = 3

# Stage delays of a ring add up to its period within this share
SUM_AGREEMENT     = 1e-2

# Zero-crossing periods of the voltage columns agree within this share
PERIOD_AGREEMENT  = 1e-3

# The mid-swing level is refined from the kept window at most this often
LEVEL_PASSES      = 10

# FFT: resampling floor in points a period, zero padding factor, and the
# lowest frequency searched, in cycles over the kept window, which keeps the
# peak clear of the Hann lobe of the removed mean
POINTS_PER_PERIOD = 64
PADDING           = 8
LOWEST_CYCLES     = 2
MIN_PERIODS       = 2 * LOWEST_CYCLES


class RingError(WaveformError):
    pass


# ----------------------------------------------------------------------------
# Waveform files
# ----------------------------------------------------------------------------

def read_waveforms(path):
    """A wrdata file with its columns as arrays; at least two samples."""
    found = wrdata.read_waveforms(path, RingError, least=2)
    found.time = np.array(found.time)
    found.columns = {name: np.array(column) for name, column in found.columns.items()}
    return found


def node_names(stages):
    return [f"{STAGE_NODE}{number}" for number in range(1, stages + 1)]


def read_nodes(path, stages):
    """A nodes file: time and the stage nodes n1 to nN, nothing else."""
    waveforms = read_waveforms(path)
    names = node_names(stages)
    for name in waveforms.columns:
        if name not in names:
            raise RingError(f"{path}: the column '{name}' is no stage node of a ring of {stages} stages, "
                            f"{names[0]} to {names[-1]}")
    for name in names:
        if name not in waveforms.columns:
            raise RingError(f"{path}: there is no column {name}")
    return waveforms


def read_ring(path):
    """A ring file: time, node, optionally out, and supply."""
    waveforms = read_waveforms(path)
    known = (*VOLTAGES, SUPPLY)
    for name in waveforms.columns:
        if name not in known:
            raise RingError(f"{path}: the column '{name}' is none of {', '.join(known)}")
    for name in (NODE, SUPPLY):
        if name not in waveforms.columns:
            raise RingError(f"{path}: there is no column {name}")
    return waveforms


# ----------------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------------

def interpolated(time, values, level, indices):
    """Times at which values reach level between samples index - 1 and index."""
    before, after = values[indices - 1], values[indices]
    share = (level - before) / (after - before)
    return time[indices - 1] + share * (time[indices] - time[indices - 1])


def crossings(time, values, level, band):
    """Rising and falling crossings of level, each counted once the waveform leaves level +- band.

    The time of an edge is the last crossing of level before the waveform
    leaves the band, found by linear interpolation between samples.
    """
    side = np.where(values > level + band, 1, np.where(values < level - band, -1, 0))
    outside = np.flatnonzero(side)
    entries = outside[1:][side[outside[1:]] != side[outside[:-1]]]

    found = []
    for direction in (1, -1):
        ends = entries[side[entries] == direction]
        if direction > 0:
            passes = np.flatnonzero((values[:-1] < level) & (values[1:] >= level)) + 1
        else:
            passes = np.flatnonzero((values[:-1] > level) & (values[1:] <= level)) + 1
        last = passes[np.searchsorted(passes, ends, side="right") - 1]
        found.append(interpolated(time, values, level, last))
    return found


# ----------------------------------------------------------------------------
# Oscillation of one column
# ----------------------------------------------------------------------------

@dataclass
class Oscillation:
    name: str
    start: float
    stop: float
    periods: int
    low: float
    high: float

    @property
    def period(self):
        return (self.stop - self.start) / self.periods

    @property
    def level(self):
        return (self.low + self.high) / 2

    @property
    def swing(self):
        return self.high - self.low


def oscillation(time, values, name, skip, periods):
    """Kept window of one column: periods + 1 rising crossings after the first skip.

    The first level is mid-swing over the later half of the record, which
    start-up does not reach. Each pass then takes mid-swing over the window
    that the last level gave, until its extremes stop changing, so that the
    level is that of the kept window itself.
    """
    later = values[time >= (time[0] + time[-1]) / 2]
    low, high = later.min(), later.max()
    for _ in range(LEVEL_PASSES):
        if high - low < MIN_SWING:
            raise RingError(f"{name}: the waveform swings {(high - low) * 1e3:.4g} mV, below "
                            f"{MIN_SWING * 1e3:.4g} mV, so it is flat")
        level = (low + high) / 2
        rises, _ = crossings(time, values, level, HYSTERESIS * (high - low))
        if rises.size == 0:
            raise RingError(f"{name}: the waveform never rises through {level:.6g} V, so it is flat")
        if rises.size < skip + periods + 1:
            raise RingError(f"{name}: {rises.size} rising crossings of {level:.6g} V, fewer than the {skip} "
                            f"skipped and {periods + 1} kept, so the waveform holds too few periods")
        start, stop = rises[skip], rises[skip + periods]
        inside = values[(time >= start) & (time <= stop)]
        if (inside.min(), inside.max()) == (low, high):
            return Oscillation(name, start, stop, periods, low, high)
        low, high = inside.min(), inside.max()
    raise RingError(f"{name}: the mid-swing level still moved after {LEVEL_PASSES} passes")


def mean_over(time, values, start, stop):
    """Trapezoidal mean of values from start to stop."""
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]))
    return np.sum(np.diff(points) * (samples[1:] + samples[:-1]) / 2) / (stop - start)


# ----------------------------------------------------------------------------
# FFT frequency
# ----------------------------------------------------------------------------

def fft_frequency(time, values, window):
    """Frequency of the highest FFT peak over the kept window.

    The window is resampled uniformly at the density of its samples, at least
    POINTS_PER_PERIOD a period, by linear interpolation. The mean is removed,
    a periodic Hann window applied and the record zero padded to a power of
    two of at least PADDING times its length. The peak is refined by a parabola
    through the logarithms of the three highest bins (Gaussian interpolation),
    which is exact for a Gaussian lobe and close for the Hann lobe.
    """
    start, stop = window.start, window.stop
    count = np.count_nonzero((time >= start) & (time <= stop))
    points = max(count, POINTS_PER_PERIOD * window.periods)
    step = (stop - start) / points
    samples = np.interp(start + step * np.arange(points), time, values)
    samples = samples - samples.mean()
    samples *= 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(points) / points)

    length = 1 << math.ceil(math.log2(PADDING * points))
    spectrum = np.abs(np.fft.rfft(samples, length))
    lowest = math.ceil(LOWEST_CYCLES * length / points)
    peak = lowest + int(np.argmax(spectrum[lowest:]))
    if peak == lowest or peak == spectrum.size - 1:
        raise RingError(f"{window.name}: the FFT peak lies at the edge of the searched band, "
                        f"{peak * points / length:.4g} cycles over the kept window")
    below, top, above = np.log(spectrum[peak - 1:peak + 2])
    offset = 0.5 * (below - above) / (below - 2 * top + above)
    return (peak + offset) / (length * step)


# ----------------------------------------------------------------------------
# Ring
# ----------------------------------------------------------------------------

@dataclass
class Column:
    window: Oscillation
    fft_frequency: float

    @property
    def frequency(self):
        return 1 / self.window.period

    @property
    def fft_error(self):
        return 100 * abs(self.fft_frequency - self.frequency) / self.frequency


@dataclass
class Ring:
    path: Path
    columns: dict
    supply_current: float

    @property
    def node(self):
        return self.columns[NODE]


def measure_column(waveforms, name, skip, periods):
    values = waveforms.columns[name]
    window = oscillation(waveforms.time, values, f"{waveforms.path} {name}", skip, periods)
    return Column(window, fft_frequency(waveforms.time, values, window))


def worst(columns):
    """The column of the highest FFT error; the first one listed wins a tie."""
    return max(columns, key=lambda column: column.fft_error)


def measure_ring(path, skip, periods):
    waveforms = read_ring(path)
    columns = {name: measure_column(waveforms, name, skip, periods)
               for name in waveforms.columns if name in VOLTAGES}

    node = columns[NODE].window
    for name, column in columns.items():
        share = column.window.period / node.period - 1
        if abs(share) > PERIOD_AGREEMENT:
            raise RingError(f"{path}: the period of {name}, {column.window.period * 1e12:.6g} ps, is "
                            f"{share * 100:+.4g}% from that of {NODE}, {node.period * 1e12:.6g} ps, beyond "
                            f"{PERIOD_AGREEMENT * 100:.4g}%, so the columns are not one oscillation")

    current = -mean_over(waveforms.time, waveforms.columns[SUPPLY], node.start, node.stop)
    if current <= 0:
        raise RingError(f"{path}: the supply delivers {current * 1e6:.6g} uA on average, so its current "
                        f"is sensed the wrong way round")
    return Ring(Path(path), columns, current)


# ----------------------------------------------------------------------------
# Open chain
# ----------------------------------------------------------------------------

@dataclass
class Stage:
    name: str
    count: int
    rise: list
    fall: list

    @property
    def delay(self):
        return (np.mean(self.rise) + np.mean(self.fall)) / 2


def edges(time, values, name, window=None):
    """(time, +1 or -1) of each crossing of the column's 50% level, in order.

    The level is mid-swing over the whole record, or over the kept window
    if one is given.
    """
    kept = values if window is None else values[(time >= window.start) & (time <= window.stop)]
    if kept.size == 0:
        raise RingError(f"{name}: no sample lies in the kept window from {window.start * 1e9:.6g} ns to "
                        f"{window.stop * 1e9:.6g} ns")
    low, high = kept.min(), kept.max()
    if high - low < MIN_SWING:
        raise RingError(f"{name}: the node swings {(high - low) * 1e3:.4g} mV, below {MIN_SWING * 1e3:.4g} mV, "
                        f"so it does not switch both ways")
    rises, falls = crossings(time, values, (low + high) / 2, HYSTERESIS * (high - low))
    return sorted([(instant, 1) for instant in rises] + [(instant, -1) for instant in falls])


def stage_delays(name, before, after):
    """Rising and falling output delays of one inverting stage.

    Each input edge is paired with the first output edge after it, if that
    comes before the next input edge.
    """
    rise, fall = [], []
    outputs = [instant for instant, _ in after]
    for index, (instant, direction) in enumerate(before):
        following = np.searchsorted(outputs, instant, side="right")
        if following == len(after):
            break
        answer, sense = after[following]
        if index + 1 < len(before) and answer > before[index + 1][0]:
            continue
        if sense == direction:
            word = "rises" if sense > 0 else "falls"
            raise RingError(f"{name}: its output {word} at {answer * 1e9:.6g} ns after its input "
                            f"{word} at {instant * 1e9:.6g} ns, so the stage does not invert")
        (rise if sense > 0 else fall).append(answer - instant)
    return rise, fall


def measure_chain(path, counts):
    waveforms = read_waveforms(path)
    names = list(waveforms.columns)
    if len(names) != len(counts) + 1:
        raise RingError(f"{path}: {len(names)} node columns where --counts names {len(counts)} stages, "
                        f"which need {len(counts) + 1}")

    found = {name: edges(waveforms.time, waveforms.columns[name], f"{path} {name}") for name in names}
    stages = []
    for before, after, count in zip(names, names[1:], counts):
        rise, fall = stage_delays(f"chain stage {after}", found[before], found[after])
        if not rise or not fall:
            raise RingError(f"{path}: chain stage {after} rises {len(rise)} and falls {len(fall)} times "
                            f"after its input {before}, so it does not switch both ways")
        stages.append(Stage(after, count, rise, fall))
    return stages


# ----------------------------------------------------------------------------
# Stages of the ring
# ----------------------------------------------------------------------------

@dataclass
class RingStage:
    number: int
    rise: list
    fall: list

    @property
    def rise_delay(self):
        return np.mean(self.rise)

    @property
    def fall_delay(self):
        return np.mean(self.fall)

    @property
    def delay(self):
        return (self.rise_delay + self.fall_delay) / 2


def measure_stages(path, stages, window):
    """Every stage of the ring over the kept window; stage 0 runs from nN to n1."""
    waveforms = read_nodes(path, stages)
    names = node_names(stages)
    found = {name: edges(waveforms.time, waveforms.columns[name], f"{path} {name}", window) for name in names}

    measured = []
    for number, (before, after) in enumerate(zip([names[-1], *names[:-1]], names)):
        name = f"{path} stage {number} from {before} to {after}"
        inside = [edge for edge in found[before] if window.start <= edge[0] < window.stop]
        rise, fall = stage_delays(name, inside, found[after])
        if min(len(rise), len(fall)) < window.periods:
            raise RingError(f"{name}: {len(rise)} rising and {len(fall)} falling delays in the kept window, "
                            f"fewer than the {window.periods} periods kept, so there are too few crossings")
        measured.append(RingStage(number, rise, fall))
    return measured


def settled_window(stages, tapped):
    """Numbers of the settled stages, 3 to N - 2, less the tapped ones."""
    numbers = [number for number in range(SETTLED_FIRST, stages - 1) if number not in tapped]
    if not numbers:
        untapped = " that is not tapped" if tapped else ""
        raise RingError(f"a ring of {stages} stages has no settled stage from {SETTLED_FIRST} to {stages - 2}"
                        f"{untapped}")
    return numbers


def stage_figures(path, measured, period, tapped):
    """Printed lines and figures of the stage delays."""
    settled_numbers = settled_window(len(measured), tapped)
    settled = np.mean([measured[number].delay for number in settled_numbers])
    total = sum(stage.rise_delay + stage.fall_delay for stage in measured) / period
    if abs(total - 1) > SUM_AGREEMENT:
        raise RingError(f"{path}: the stage delays add up to {total:.6g} periods, beyond "
                        f"{SUM_AGREEMENT * 100:.4g}% from one, so the edges are paired wrongly")

    lines = []
    for stage in measured:
        mark = " (tapped)" if stage.number in tapped else ""
        lines.append(f"{path} stage {stage.number}{mark}: rising {stage.rise_delay * 1e12:.6f} ps over "
                     f"{len(stage.rise)} edges, falling {stage.fall_delay * 1e12:.6f} ps over "
                     f"{len(stage.fall)} edges")
    lines.append(f"{path}: settled over stages {', '.join(map(str, settled_numbers))}")

    figures = []
    for stage in measured:
        figures += [
            (f"stage{stage.number}_rise_ps", stage.rise_delay * 1e12),
            (f"stage{stage.number}_fall_ps", stage.fall_delay * 1e12),
        ]
    enable, driver = measured[0].delay, measured[-1].delay
    figures += [
        ("enable_delay_ps",       enable * 1e12),
        ("driver_delay_ps",       driver * 1e12),
        ("settled_delay_ps",      settled * 1e12),
        ("enable_over_settled",   enable / settled),
        ("driver_over_settled",   driver / settled),
        ("stage_sum_over_period", total),
    ]
    return lines, figures, settled


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def describe(ring):
    lines = []
    for name, column in ring.columns.items():
        window = column.window
        lines.append(f"{ring.path} {name}: {window.periods} periods from {window.start * 1e9:.6f} ns to "
                     f"{window.stop * 1e9:.6f} ns at {window.level:.6f} V, zero crossings "
                     f"{column.frequency * 1e-9:.6f} GHz, FFT {column.fft_frequency * 1e-9:.6f} GHz")
    return lines


def report(path, stages, skip, periods, reference=None, chain=None, counts=None, nodes=None, tapped=()):
    """Printed lines for one ring file and its optional reference, chain and stage nodes."""
    ring = measure_ring(path, skip, periods)
    node = ring.node.window
    lines = describe(ring)
    figures = [
        ("period_ps",         node.period * 1e12),
        ("frequency_ghz",     1e-9 / node.period),
        ("swing_v",           node.swing),
        ("supply_current_ua", ring.supply_current * 1e6),
        ("fft_error_pct",     worst(ring.columns.values()).fft_error),
    ]

    if reference is not None:
        cmos = measure_ring(reference, skip, periods)
        lines += describe(cmos)
        figures += [
            ("reference_period_ps",  cmos.node.window.period * 1e12),
            ("period_ratio_to_cmos", node.period / cmos.node.window.period),
        ]

    found = None
    if chain is not None:
        if sum(counts) != stages:
            raise RingError(f"--counts add up to {sum(counts)} stages, where the ring has {stages}")
        found = measure_chain(chain, counts)
        for stage in found:
            lines.append(f"{chain} {stage.name}: {stage.count} in the ring, rising "
                         f"{np.mean(stage.rise) * 1e12:.6f} ps over {len(stage.rise)} edges, falling "
                         f"{np.mean(stage.fall) * 1e12:.6f} ps over {len(stage.fall)} edges")
        total = 2 * sum(stage.count * stage.delay for stage in found)
        figures += [
            ("chain_period_ps",   total * 1e12),
            ("period_over_chain", node.period / total),
        ]

    if nodes is not None:
        measured = measure_stages(nodes, stages, node)
        stage_lines, stage_values, settled = stage_figures(nodes, measured, node.period, set(tapped))
        lines += stage_lines
        figures += stage_values
        if found is not None:
            figures.append(("settled_over_chain", settled / found[-1].delay))

    return lines + [f"{name} = {value:.6g}" for name, value in figures]


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def whole_numbers(text):
    try:
        return [int(word) for word in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a list of whole numbers") from None


def counts_argument(text):
    counts = whole_numbers(text)
    if min(counts) < 1:
        raise argparse.ArgumentTypeError(f"'{text}' holds a count below 1")
    return counts


def tapped_argument(text):
    numbers = whole_numbers(text)
    if len(set(numbers)) != len(numbers):
        raise argparse.ArgumentTypeError(f"'{text}' names a stage twice")
    return numbers


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m jetring.measure.ring")
    parser.add_argument("file", metavar="FILE", help="wrdata file with columns time, node, out (optional), supply")
    parser.add_argument("--stages", type=int, required=True, help="stages of the ring")
    parser.add_argument("--skip", type=int, required=True, help="rising crossings skipped after start-up")
    parser.add_argument("--periods", type=int, required=True, help="periods kept after the skipped crossings")
    parser.add_argument("--reference", metavar="FILE", help="the CMOS ring of the same length and pitch")
    parser.add_argument("--chain", metavar="FILE", help="open chain: time, its input, then each stage's output")
    parser.add_argument("--counts", type=counts_argument, metavar="C1,C2,...",
                        help="how many of each chain stage the ring holds, in chain order")
    parser.add_argument("--nodes", metavar="FILE", help="stage nodes: time, then n1 to nN in stage order")
    parser.add_argument("--tapped", type=tapped_argument, default=[], metavar="K1,K2,...",
                        help="stages whose output node the output buffer taps")
    args = parser.parse_args(argv)

    if args.stages < 1:
        parser.error("--stages must be 1 or more")
    if args.skip < 0:
        parser.error("--skip must be 0 or more")
    if args.periods < MIN_PERIODS:
        parser.error(f"--periods must be {MIN_PERIODS} or more, so that the FFT peak stands clear of the mean")
    if (args.chain is None) != (args.counts is None):
        parser.error("--chain and --counts go together")
    if args.tapped and args.nodes is None:
        parser.error("--tapped needs --nodes")
    outside = [number for number in args.tapped if not 0 <= number < args.stages]
    if outside:
        parser.error(f"--tapped names stage {outside[0]}, where the stages run from 0 to {args.stages - 1}")
    try:
        lines = report(args.file, args.stages, args.skip, args.periods, args.reference, args.chain, args.counts,
                       args.nodes, args.tapped)
    except RingError as error:
        print(f"ring: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
