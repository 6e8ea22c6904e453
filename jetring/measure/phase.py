# ----------------------------------------------------------------------------
# phase.py   bicmos_en stress against the phase of EN
# ----------------------------------------------------------------------------

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

from . import stress, wrdata
from .wrdata import WaveformError

INPUTS     = ("a", "en")
SIGNALS    = (*stress.SIGNALS, *INPUTS)
DEVICE     = "dut"
SWEEP      = "sweep"

# Seconds in the file do not turn into whole picoseconds exactly, so the
# span and step are held to within an attosecond.
TOLERANCE  = 1e-6


class PhaseError(WaveformError):
    pass


def read_waveforms(path):
    return wrdata.read_waveforms(path, PhaseError)


# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

@dataclass
class Case:
    path:    Path
    device:  stress.Device
    a:       list
    en:      list

    @property
    def name(self):
        return self.device.case


def cases(waveforms):
    """The cases of one file, from columns named CASE_SIGNAL, in file order."""
    groups = {}
    for column, values in waveforms.columns.items():
        name, _, signal = column.rpartition("_")
        if not name or signal not in SIGNALS:
            raise PhaseError(f"{waveforms.path}: the column '{column}' is no CASE_SIGNAL "
                             f"with a signal of {', '.join(SIGNALS)}")
        groups.setdefault(name, {})[signal] = values
    if not groups:
        raise PhaseError(f"{waveforms.path}: the file holds no case")

    found = []
    for name, signals in groups.items():
        missing = [f"{name}_{signal}" for signal in SIGNALS if signal not in signals]
        if missing:
            raise PhaseError(f"{waveforms.path}: case {name} has no column {', '.join(missing)}")
        device = stress.Device(name, DEVICE, waveforms.time, signals["vc"], signals["vb"], signals["ve"],
                               signals["ic"])
        found.append(Case(waveforms.path, device, signals["a"], signals["en"]))
    return found


# ----------------------------------------------------------------------------
# Input edges
# ----------------------------------------------------------------------------

def crossings(time, values, levels):
    """(time, 'rise' or 'fall') of each pass of values through levels.

    A sample on the level is the crossing when the next sample off it lies on
    the other side, as in stress.edges. A waveform that ends on the level
    counts as crossing where it reached it, so a run cut at that sample
    reads as short.
    """
    found, side, touched = [], 0, None
    for index, value in enumerate(values):
        offset = value - levels[index]
        if offset == 0:
            touched = time[index] if touched is None else touched
            continue
        if side and (offset > 0) != (side > 0):
            instant = touched if touched is not None else stress.crossing(time, values, levels, index)
            found.append((instant, "rise" if offset > 0 else "fall"))
        side, touched = offset, None

    if side and touched is not None:
        found.append((touched, "fall" if side > 0 else "rise"))
    return found


def nanoseconds(instants):
    return ", ".join(f"{instant * 1e9:.4f} ns" for instant in instants)


def fall(case, signal):
    """The one instant at which an input falls through mid-rail."""
    time, values = case.device.time, getattr(case, signal)
    middle = [stress.EDGE_LEVEL * volts for volts in case.device.collector]
    found = crossings(time, values, middle)
    where = f"{case.path}, case {case.name}"
    label = signal.upper()

    if not found:
        raise PhaseError(f"{where}: {label} does not cross mid-rail before the run ends at "
                         f"{time[-1] * 1e9:.4f} ns")
    if len(found) > 1:
        raise PhaseError(f"{where}: {label} crosses mid-rail {len(found)} times, at "
                         f"{nanoseconds(instant for instant, _ in found)}, where it must fall once")
    instant, direction = found[0]
    if direction != "fall":
        raise PhaseError(f"{where}: {label} rises through mid-rail at {nanoseconds([instant])}, "
                         f"where it must fall")
    return instant


# ----------------------------------------------------------------------------
# One case
# ----------------------------------------------------------------------------

@dataclass
class Measured:
    name:   str
    phase:  float
    peaks:  dict

    @property
    def wording(self):
        side = "before" if self.phase < 0 else "after"
        return f"EN falls {abs(self.phase):.1f} ps {side} A"


def measure(case):
    """Phase of EN against A in ps, and the stress peaks of the whole run."""
    a, en = fall(case, "a"), fall(case, "en")
    device = case.device
    where = f"{case.path}, case {case.name}"

    # Stop inside the run
    end = device.time[-1]
    if end <= max(a, en):
        raise PhaseError(f"{where}: the run ends at {end * 1e9:.4f} ns, no later than the fall of "
                         f"{'EN' if en >= a else 'A'}, so it is short")

    # Y high at the end
    emitter, collector = device.emitter[-1], device.collector[-1]
    if emitter <= stress.HIGH_BAND * collector:
        raise PhaseError(f"{where}: Y is at {emitter:.4f} V when the run ends at {end * 1e9:.4f} ns, "
                         f"below the high band from {stress.HIGH_BAND * collector:.4f} V, so the ring "
                         f"has not stopped inside the run")

    return Measured(case.name, (en - a) * 1e12, stress.stress(device))


# ----------------------------------------------------------------------------
# Sweep
# ----------------------------------------------------------------------------

def sweep(path, measured, span, step):
    """Printed lines of the sweep, which must cover span in steps no wider than step."""
    ordered = [one for one in measured if one.name.startswith(SWEEP)]
    if len(ordered) < 2:
        raise PhaseError(f"{path}: the span needs at least two cases named {SWEEP}*, "
                         f"the file holds {len(ordered)}")

    start, stop = span
    first, last = ordered[0], ordered[-1]
    if first.phase > start + TOLERANCE:
        raise PhaseError(f"{path}: the sweep starts at {first.phase:.4f} ps in {first.name}, "
                         f"after the span's start at {start:g} ps")
    if last.phase < stop - TOLERANCE:
        raise PhaseError(f"{path}: the sweep ends at {last.phase:.4f} ps in {last.name}, "
                         f"before the span's end at {stop:g} ps")

    gaps = [(after.phase - before.phase, before, after) for before, after in zip(ordered, ordered[1:])]
    gap, before, after = max(gaps, key=lambda one: one[0])
    if gap > step + TOLERANCE:
        raise PhaseError(f"{path}: the sweep leaves {gap:.4f} ps between {before.name} and {after.name}, "
                         f"more than the step of {step:g} ps")

    return [f"sweep: {len(ordered)} cases from {first.phase:.1f} ps to {last.phase:.1f} ps, "
            f"widest gap {gap:.1f} ps between {before.name} and {after.name}",
            f"sweep_first_ps = {first.phase:.6g}",
            f"sweep_last_ps = {last.phase:.6g}",
            f"sweep_step_ps = {gap:.6g}"]


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def report(path, span=None, step=None):
    """Printed lines for one wrdata file; span is (FROM, TO) in ps or None."""
    measured = [measure(case) for case in cases(read_waveforms(path))]
    measured.sort(key=lambda one: one.phase)

    # One line per case
    lines = []
    for one in measured:
        vce, veb, ic = one.peaks["vce"], one.peaks["veb"], one.peaks["ic"]
        lines.append(f"{one.name}: {one.wording}, VCE {vce.value:.4f} V at {vce.time * 1e9:.4f} ns, "
                     f"reverse VEB {veb.value:.4f} V at {veb.time * 1e9:.4f} ns, "
                     f"collector current {ic.value:.4f} mA per emitter at {ic.time * 1e9:.4f} ns")

    # Ties go to the earliest phase, whatever the column order
    vce = stress.worst([one.peaks["vce"] for one in measured])
    veb = stress.worst([one.peaks["veb"] for one in measured])
    ic = stress.worst([one.peaks["ic"] for one in measured])
    chosen = next(one for one in measured if one.peaks["vce"] is vce)

    lines.append(f"worst: VCE in {chosen.name}, where {chosen.wording}")
    lines.append(f"vce_max_v = {vce.value:.6g}")
    lines.append(f"veb_reverse_max_v = {veb.value:.6g}")
    lines.append(f"ic_max_per_emitter_ma = {ic.value:.6g}")
    lines.append(f"worst_phase_ps = {chosen.phase:.6g}")

    if span:
        lines += sweep(path, measured, span, step)
    return lines


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m jetring.measure.phase")
    parser.add_argument("file", metavar="FILE",
                        help="wrdata file with columns CASE_vc, _vb, _ve, _ic, _a and _en of each case")
    parser.add_argument("--span", type=float, nargs=2, metavar=("FROM", "TO"),
                        help="phases in ps that the cases named sweep* must reach at least")
    parser.add_argument("--step", type=float, metavar="STEP",
                        help="widest gap in ps between neighbouring phases of the sweep")
    args = parser.parse_args(argv)

    if (args.span is None) != (args.step is None):
        parser.error("--span and --step go together")
    if args.span and args.span[0] >= args.span[1]:
        parser.error("--span needs FROM below TO")
    if args.step is not None and args.step <= 0:
        parser.error("--step must be above 0")
    try:
        lines = report(args.file, args.span, args.step)
    except PhaseError as error:
        print(f"phase: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
