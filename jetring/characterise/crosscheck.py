# ----------------------------------------------------------------------------
# crosscheck.py   Liberty figures against second simulations
# ----------------------------------------------------------------------------

import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from . import grid
from .corners import CornerError, read_corners
from .decks import DeckError
from .liberty import LibertyError, corner_of, read_leakage, read_pins, read_tables
from .runner import Job, RunError, run

# Liberty over the second simulation, for every figure
LOW       = 0.85
HIGH      = 1.18

# Stimulus of the driven parts, in s, and their loads in F
EDGE      = 50e-12
PERIOD    = 16e-9
STEP      = 1e-12
STOP      = 2 * PERIOD
ARC_LOAD  = 100e-15
PIN_LOAD  = 12e-15
CELL_LOAD = 12e-15

FIELDS = ("en_rise_slew", "en_fall_slew", "y_fall_delay", "y_rise_delay", "y_fall_slew", "y_rise_slew",
          "pin_charge", "cap_charge", "pin_rise_delay", "pin_fall_delay", "cap_rise_delay", "cap_fall_delay",
          "drive_rise_slew", "drive_fall_slew", "cycle_charge",
          "leak_low", "leak_high")


class CrosscheckError(ValueError):
    pass


def value_of(values, name):
    return dict(zip(FIELDS, values))[name]


@dataclass(frozen=True)
class Figure:
    name:    str
    liberty: float
    second:  float
    method:  str

    @property
    def ratio(self):
        if self.second == 0:
            raise CrosscheckError(f"{self.name}: the second simulation gives zero")
        return self.liberty / self.second

    @property
    def passed(self):
        return LOW <= self.ratio <= HIGH


def lone_devices(netlist, levels, suffix):
    """The MOS devices of an extracted cell without its wiring, each net on a source of its level."""
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise CrosscheckError(f"{netlist}: {error}") from None
    lines, nets = [], set()
    for line in text.splitlines():
        parts = line.split()
        if not parts or not parts[0].upper().startswith("X") or len(parts) < 6:
            continue
        if not parts[5].startswith("sg13_lv_"):
            continue
        terminals = [part.split("__")[0] for part in parts[1:5]]
        unknown = set(terminals) - set(levels)
        if unknown:
            raise CrosscheckError(f"{netlist}: device {parts[0]} on {', '.join(sorted(unknown))}")
        nets.update(terminals)
        lines.append(" ".join([f"{parts[0]}_{suffix}", *(f"{net}_{suffix}" for net in terminals), *parts[5:]]))
    if not lines:
        raise CrosscheckError(f"{netlist}: no MOS device")
    sources = [f"v{net}_{suffix} {net}_{suffix} 0 {levels[net]:g}" for net in sorted(nets)]
    power = " + ".join(f"{levels[net]:g} * i(v{net}_{suffix})" for net in sorted(nets))
    return lines + sources, f"-({power})"


def deck(corner, extracted, capacitance, pdk_root):
    """One run: the ring_en EN arc, the bicmos_inv A pin, a cmos_inv cycle and lone devices of cmos_inv."""
    vdd = corner.vdd
    mid, low, high = 0.5 * vdd, 0.2 * vdd, 0.8 * vdd
    cells = ("cmos_inv", "ring_en", "bicmos_inv")
    netlist = Path(extracted) / "cmos_inv.spice"
    low_devices, low_power = lone_devices(netlist, {"A": 0, "Y": vdd, "VDD": vdd, "VSS": 0}, "low")
    high_devices, high_power = lone_devices(netlist, {"A": vdd, "Y": 0, "VDD": vdd, "VSS": 0}, "high")
    pulse = f"pulse(0 {vdd:g} {EDGE:.4g} {EDGE:.4g} {EDGE:.4g} {PERIOD / 2 - EDGE:.6g} {PERIOD:.6g})"
    lines = ["* crosscheck of the Liberty figures", corner.header(pdk_root)]
    lines += [f".include {(Path(extracted) / f'{name}.spice').resolve()}" for name in cells]
    lines += [
        f"vdd    vdd    0  {vdd:g}",
        f"vcycle vcycle 0  {vdd:g}",
        f"vin    in     0  {pulse}",
        "",
        "* ring_en EN arc behind two cmos_inv",
        "xen1   in     en_n   vdd    0  cmos_inv",
        "xen2   en_n   en     vdd    0  cmos_inv",
        "xarc   vdd    en     y      vdd  0  ring_en",
        f"carc   y      0      {ARC_LOAD:.4g}",
        "",
        "* bicmos_inv A pin, and a capacitor of its Liberty figure, each charged by a cmos_inv",
        f"vpin   vpin   0  {vdd:g}",
        f"vcap   vcap   0  {vdd:g}",
        "xpin1  in     pin_n  vdd    0  cmos_inv",
        "xpin2  pin_n  pin    vpin   0  cmos_inv",
        "xpin   pin    pin_y  vdd    0  bicmos_inv",
        f"cpin   pin_y  0      {PIN_LOAD:.4g}",
        "xcap1  in     cap_n  vdd    0  cmos_inv",
        "xcap2  cap_n  cap    vcap   0  cmos_inv",
        f"ccap   cap    0      {capacitance * 1e-12:.6g}",
        "",
        "* cmos_inv on a supply of its own through a full cycle",
        "xdrive in     drive  vdd    0  cmos_inv",
        "xcycle drive  cycle  vcycle 0  cmos_inv",
        f"ccycle cycle  0      {CELL_LOAD:.4g}",
        "",
        "* devices of cmos_inv alone at rest, A low and A high",
        *low_devices,
        *high_devices,
        ".control",
        "op",
        f"let leak_low  = {low_power}",
        f"let leak_high = {high_power}",
        "set leak_low = $&leak_low",
        "set leak_high = $&leak_high",
        f"tran {STEP:.4g} {STOP:.6g} 0 {STEP:.4g}",
    ]

    def measure(name, trig, trig_edge, trig_level, targ, targ_edge, targ_level):
        return (f"meas tran {name} trig v({trig}) val={trig_level:g} {trig_edge}=1 "
                f"targ v({targ}) val={targ_level:g} {targ_edge}=1")

    start = PERIOD
    lines += [
        f"* measured in the second period, from {start:.4g} s",
        measure("en_rise_slew", "en", "rise", low, "en", "rise", high).replace("rise=1", "rise=2"),
        measure("en_fall_slew", "en", "fall", high, "en", "fall", low).replace("fall=1", "fall=2"),
        measure("y_fall_delay", "en", "rise", mid, "y", "fall", mid).replace("=1", "=2"),
        measure("y_rise_delay", "en", "fall", mid, "y", "rise", mid).replace("=1", "=2"),
        measure("y_fall_slew", "y", "fall", high, "y", "fall", low).replace("=1", "=2"),
        measure("y_rise_slew", "y", "rise", low, "y", "rise", high).replace("=1", "=2"),
        measure("pin_rise_delay", "pin_n", "fall", mid, "pin", "rise", mid).replace("=1", "=2"),
        measure("pin_fall_delay", "pin_n", "rise", mid, "pin", "fall", mid).replace("=1", "=2"),
        measure("cap_rise_delay", "cap_n", "fall", mid, "cap", "rise", mid).replace("=1", "=2"),
        measure("cap_fall_delay", "cap_n", "rise", mid, "cap", "fall", mid).replace("=1", "=2"),
        f"meas tran pin_charge integ i(vpin) from={start:.6g} to={start + PERIOD / 2:.6g}",
        f"meas tran cap_charge integ i(vcap) from={start:.6g} to={start + PERIOD / 2:.6g}",
        measure("drive_rise_slew", "drive", "rise", low, "drive", "rise", high).replace("=1", "=2"),
        measure("drive_fall_slew", "drive", "fall", high, "drive", "fall", low).replace("=1", "=2"),
        f"meas tran cycle_charge integ i(vcycle) from={start:.6g} to={start + PERIOD:.6g}",
        "echo check 0 " + " ".join(f"${'' if name.startswith('leak') else '&'}{name}" for name in FIELDS),
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def figures(values, corner, tables, leakage):
    """Each Liberty figure beside its second simulation."""
    vdd = corner.vdd
    value = dict(zip(FIELDS, values))

    def read(cell, pin, table, slew, load):
        slews, loads, rows = tables[(cell, pin, table)]
        return grid.interpolate(rows, list(slews), list(loads), slew * 1e9, load * 1e12)

    arc_load = ARC_LOAD
    result = [
        Figure("ring_en EN to Y fall delay", read("ring_en", "EN", "cell_fall", value["en_rise_slew"], arc_load),
               value["y_fall_delay"] * 1e9, "EN driven by two cmos_inv, 100 fF on Y"),
        Figure("ring_en EN to Y rise delay", read("ring_en", "EN", "cell_rise", value["en_fall_slew"], arc_load),
               value["y_rise_delay"] * 1e9, "EN driven by two cmos_inv, 100 fF on Y"),
        Figure("ring_en EN to Y fall slew", read("ring_en", "EN", "fall_transition", value["en_rise_slew"], arc_load),
               value["y_fall_slew"] * 1e9, "EN driven by two cmos_inv, 100 fF on Y"),
        Figure("ring_en EN to Y rise slew", read("ring_en", "EN", "rise_transition", value["en_fall_slew"], arc_load),
               value["y_rise_slew"] * 1e9, "EN driven by two cmos_inv, 100 fF on Y"),
        Figure("bicmos_inv A capacitance, charge in fC", -value["cap_charge"] * 1e15,
               -value["pin_charge"] * 1e15,
               "supply charge of a cmos_inv raising a capacitor of the Liberty figure, "
               "against raising the pin"),
    ]

    energy = (read("cmos_inv", "A", "fall_power", value["drive_rise_slew"], CELL_LOAD)
              + read("cmos_inv", "A", "rise_power", value["drive_fall_slew"], CELL_LOAD))
    cycle = -vdd * value["cycle_charge"] - CELL_LOAD * vdd * vdd
    result.append(Figure("cmos_inv rise plus fall energy", energy, cycle * 1e12,
                         "a cycle of cmos_inv on its own supply, less the load's CV2"))
    result.append(Figure("cmos_inv leakage with A low", leakage[("cmos_inv", "!A")], value["leak_low"] * 1e12,
                         "the extracted devices without wiring, each net on a source"))
    result.append(Figure("cmos_inv leakage with A high", leakage[("cmos_inv", "A")], value["leak_high"] * 1e12,
                         "the extracted devices without wiring, each net on a source"))
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m jetring.characterise.crosscheck")
    parser.add_argument("--lib",       default="build/lib/jetring_typ_1p20V_25C.lib")
    parser.add_argument("--limits",    default="signoff/jetring.limits.toml")
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--work",      default="build/crosscheck")
    args = parser.parse_args(argv)
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")

    try:
        text = Path(args.lib).read_text()
        name = corner_of(text)
        corners = {corner.name: corner for corner in read_corners(args.limits)}
        if name not in corners:
            raise CrosscheckError(f"{args.lib}: no corner {name}")
        corner = corners[name]
        tables, pins, leakage = read_tables(text), read_pins(text), read_leakage(text)
        if ("bicmos_inv", "A") not in pins:
            raise CrosscheckError(f"{args.lib}: no bicmos_inv A capacitance")
        job = Job(Path(args.work) / name, deck(corner, args.extracted, pins[("bicmos_inv", "A")], pdk_root),
                  "check", 1, len(FIELDS))
        (values,) = run(job, pdk_root)
        result = figures(values, corner, tables, leakage)
    except (OSError, CrosscheckError, CornerError, DeckError, LibertyError, RunError, grid.GridError,
            KeyError) as error:
        print(f"crosscheck: {error}", file=sys.stderr)
        return 1

    failed = 0
    for figure in result:
        verdict = "pass" if figure.passed else "FAIL"
        failed += not figure.passed
        print(f"{verdict}  {figure.name:<40} Liberty {figure.liberty:10.5g}  second {figure.second:10.5g}  "
              f"ratio {figure.ratio:6.3f}  ({figure.method})")
    pin = (value_of(values, "pin_rise_delay") + value_of(values, "pin_fall_delay")) / 2
    cap = (value_of(values, "cap_rise_delay") + value_of(values, "cap_fall_delay")) / 2
    print(f"note  the cmos_inv driver takes {pin * 1e12:.1f} ps into the bicmos_inv A pin and {cap * 1e12:.1f} ps "
          "into a capacitor of its Liberty figure; not judged, as the pin's capacitance is lower at mid-swing")
    print(f"crosscheck: {len(result)} figures at {name}, {failed} outside {LOW} to {HIGH}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
