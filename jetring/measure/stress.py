# ----------------------------------------------------------------------------
# stress.py   npn13G2 stress figures from bench waveforms
# ----------------------------------------------------------------------------

import argparse
import bisect
import re
import sys
from dataclasses import dataclass

from . import wrdata
from .wrdata import WaveformError

SIGNALS        = ("vc", "vb", "ve", "ic")
LOAD_SIGNAL    = "iload"

# The kit's predefined npn13G2 with Nx = 1 has one 0.07 um x 0.9 um emitter.
EMITTERS       = 1

# Output bands as fractions of the collector voltage, and the edge level
LOW_BAND       = 0.3
HIGH_BAND      = 0.7
EDGE_LEVEL     = 0.5


class StressError(WaveformError):
    pass


def read_waveforms(path):
    return wrdata.read_waveforms(path, StressError)


# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

@dataclass
class Device:
    case: str
    name: str
    time: list
    collector: list
    base: list
    emitter: list
    current: list
    load_current: list = None

    @property
    def label(self):
        return f"{self.case} {self.name}"


def devices(case, waveforms):
    """The npn13G2 devices of one case, from columns named DEVICE_SIGNAL."""
    groups = {}
    for column, values in waveforms.columns.items():
        name, _, signal = column.rpartition("_")
        if not name or signal not in (*SIGNALS, LOAD_SIGNAL):
            raise StressError(f"{waveforms.path}: the column '{column}' is no DEVICE_SIGNAL "
                              f"with a signal of {', '.join(SIGNALS)} or {LOAD_SIGNAL}")
        groups.setdefault(name, {})[signal] = values
    if not groups:
        raise StressError(f"{waveforms.path}: the file holds no device")

    found = []
    for name, signals in groups.items():
        missing = [f"{name}_{signal}" for signal in SIGNALS if signal not in signals]
        if missing:
            raise StressError(f"{waveforms.path}: device {name} has no column {', '.join(missing)}")
        found.append(Device(case, name, waveforms.time, signals["vc"], signals["vb"], signals["ve"],
                            signals["ic"], signals.get(LOAD_SIGNAL)))
    return found


# ----------------------------------------------------------------------------
# Output edges
# ----------------------------------------------------------------------------

def crossing(time, values, levels, index):
    """Time at which values cross levels between samples index - 1 and index."""
    before = values[index - 1] - levels[index - 1]
    after = values[index] - levels[index]
    share = before / (before - after)
    return time[index - 1] + share * (time[index] - time[index - 1])


def edges(device):
    """(time, 'rise' or 'fall') of each output edge that leaves one band and enters the other."""
    time, emitter = device.time, device.emitter
    middle = [EDGE_LEVEL * volts for volts in device.collector]
    found, band, side, touched, last_crossing = [], None, 0, None, None
    for index, volts in enumerate(emitter):
        offset = volts - middle[index]
        if offset == 0:
            touched = time[index] if touched is None else touched
        else:
            if side and (offset > 0) != (side > 0):
                last_crossing = touched if touched is not None else crossing(time, emitter, middle, index)
            side, touched = offset, None
        if volts > HIGH_BAND * device.collector[index] and band != "high":
            if band == "low":
                found.append((last_crossing, "rise"))
            band = "high"
        elif volts < LOW_BAND * device.collector[index] and band != "low":
            if band == "high":
                found.append((last_crossing, "fall"))
            band = "low"
    return found


def require_cycles(device, cycles):
    found = edges(device)
    rises = sum(direction == "rise" for _, direction in found)
    falls = len(found) - rises
    if min(rises, falls) < cycles:
        raise StressError(f"{device.label}: the emitter shows {rises} rising and {falls} falling edges, "
                          f"fewer than the {cycles} cycles asked, so the waveform is short")
    return found


# ----------------------------------------------------------------------------
# Peaks
# ----------------------------------------------------------------------------

@dataclass
class Peak:
    value: float
    time: float
    label: str


def peak(device, values):
    index = max(range(len(values)), key=values.__getitem__)
    return Peak(values[index], device.time[index], device.label)


def stress(device):
    """Highest VCE, reverse VEB and collector current per emitter of one device."""
    vce = [collector - emitter for collector, emitter in zip(device.collector, device.emitter)]
    veb = [emitter - base for emitter, base in zip(device.emitter, device.base)]
    current = [abs(amperes) * 1e3 / EMITTERS for amperes in device.current]
    return {"vce": peak(device, vce), "veb": peak(device, veb), "ic": peak(device, current)}


def worst(peaks):
    """The highest peak; the first one listed wins a tie."""
    return max(peaks, key=lambda one: one.value)


# ----------------------------------------------------------------------------
# Collector current against load current
# ----------------------------------------------------------------------------

def value_at(time, values, instant):
    index = bisect.bisect_left(time, instant)
    if index == 0 or index == len(time):
        raise StressError(f"{instant:.6g} s lies outside the waveform")
    share = (instant - time[index - 1]) / (time[index] - time[index - 1])
    return values[index - 1] + share * (values[index] - values[index - 1])


def integral(time, values, start, stop):
    """Trapezoidal integral of values from start to stop."""
    first = bisect.bisect_right(time, start)
    last = bisect.bisect_left(time, stop)
    points = [(start, value_at(time, values, start))]
    points += [(time[index], values[index]) for index in range(first, last)]
    points += [(stop, value_at(time, values, stop))]
    return sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))


def load_capacitance(device, found):
    """Charge into the load over each complete rising edge, over the step in emitter voltage.

    Each edge is taken from halfway after the falling edge before it to halfway
    before the falling edge after it, where the output is settled, so the
    Miller charge of the next stage is counted as the emitter sees it.
    """
    if device.load_current is None:
        raise StressError(f"{device.label}: there is no {device.name}_{LOAD_SIGNAL} column for the load current")
    values = []
    for (before, _), (rise, direction), (after, _) in zip(found, found[1:], found[2:]):
        if direction != "rise":
            continue
        start, stop = (before + rise) / 2, (rise + after) / 2
        charge = integral(device.time, device.load_current, start, stop)
        step = value_at(device.time, device.emitter, stop) - value_at(device.time, device.emitter, start)
        values.append(charge / step)
    if not values:
        raise StressError(f"{device.label}: no rising edge has a falling edge on each side")
    capacitance = sum(values) / len(values)
    if capacitance <= 0:
        raise StressError(f"{device.label}: the load takes {capacitance * 1e15:.4g} fF, so the load current "
                          f"is sensed the wrong way round")
    return capacitance, len(values)


def slope(device, index):
    """Central difference of the emitter voltage at one sample."""
    if index == 0 or index == len(device.time) - 1:
        raise StressError(f"{device.label}: the collector current peaks at the end of the waveform")
    time, emitter = device.time, device.emitter
    return (emitter[index + 1] - emitter[index - 1]) / (time[index + 1] - time[index - 1])


def current_ratio(device, found):
    """Peak collector current over C dV/dt of the load at the same instant, signed."""
    capacitance, count = load_capacitance(device, found)
    index = max(range(len(device.current)), key=device.current.__getitem__)
    load = capacitance * slope(device, index)
    if load == 0:
        raise StressError(f"{device.label}: the emitter is flat where the collector current peaks")
    return device.current[index] / load, capacitance, count, device.time[index]


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def report(cases, cycles, ratio=None):
    """Printed lines for {case: waveform path}; ratio is (case, device) or None."""
    lines, peaks, chosen = [], {"vce": [], "veb": [], "ic": []}, None
    for case, path in cases.items():
        for device in devices(case, read_waveforms(path)):
            found = require_cycles(device, cycles)
            figures = stress(device)
            for key, one in figures.items():
                peaks[key].append(one)
            lines.append(f"{device.label}: VCE {figures['vce'].value:.4f} V at {figures['vce'].time * 1e9:.4f} ns, "
                         f"reverse VEB {figures['veb'].value:.4f} V at {figures['veb'].time * 1e9:.4f} ns, "
                         f"collector current {figures['ic'].value:.4f} mA per emitter at "
                         f"{figures['ic'].time * 1e9:.4f} ns")
            if ratio == (case, device.name):
                chosen = (device, found)

    if ratio and chosen is None:
        raise StressError(f"there is no device {ratio[1]} in a case {ratio[0]}")

    vce, veb, ic = worst(peaks["vce"]), worst(peaks["veb"]), worst(peaks["ic"])
    lines.append(f"worst: VCE in {vce.label}, reverse VEB in {veb.label}, collector current in {ic.label}")
    lines.append(f"vce_max_v = {vce.value:.6g}")
    lines.append(f"veb_reverse_max_v = {veb.value:.6g}")
    lines.append(f"ic_max_per_emitter_ma = {ic.value:.6g}")

    if chosen:
        value, capacitance, count, instant = current_ratio(*chosen)
        lines.append(f"{chosen[0].label}: load of {capacitance * 1e15:.2f} fF from the charge over {count} "
                     f"rising edges, collector current peak at {instant * 1e9:.4f} ns")
        lines.append(f"ic_over_load_current = {value:.6g}")
    return lines


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def case_argument(text):
    match = re.fullmatch(r"(\w+)=(.+)", text)
    if not match:
        raise argparse.ArgumentTypeError(f"'{text}' is not CASE=FILE")
    return match[1], match[2]


def ratio_argument(text):
    match = re.fullmatch(r"(\w+):(\w+)", text)
    if not match:
        raise argparse.ArgumentTypeError(f"'{text}' is not CASE:DEVICE")
    return match[1], match[2]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m jetring.measure.stress")
    parser.add_argument("cases", nargs="+", type=case_argument, metavar="CASE=FILE",
                        help="a wrdata file of one case, with columns DEVICE_vc, _vb, _ve, _ic")
    parser.add_argument("--cycles", type=int, required=True,
                        help="rising and falling emitter edges that each device must show at least")
    parser.add_argument("--ratio", type=ratio_argument, metavar="CASE:DEVICE",
                        help="the device whose peak collector current is compared with its load current")
    args = parser.parse_args(argv)

    cases = dict(args.cases)
    if len(cases) != len(args.cases):
        parser.error("a case is named twice")
    if args.cycles < 1:
        parser.error("--cycles must be 1 or more")
    try:
        lines = report(cases, args.cycles, args.ratio)
    except StressError as error:
        print(f"stress: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
