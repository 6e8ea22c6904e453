# ----------------------------------------------------------------------------
# decks.py   ngspice decks for arcs and leakage, and their results
# ----------------------------------------------------------------------------

import math
import re
from dataclasses import dataclass
from pathlib import Path

from .cells import check_arc

# Share of the swing at which delay and slew are taken
DELAY_LEVEL   = 0.5
SLEW_LOW      = 0.2
SLEW_HIGH     = 0.8

# Input ramp from rail to rail for a 20% to 80% slew
RAMP_PER_SLEW = 1 / (SLEW_HIGH - SLEW_LOW)

# Each edge starts this late, and the output settles to within 2% of its rail
# in the arc's lead and four time constants of its pull and a generous node
# capacitance
EDGE_START     = 10e-12
SETTLE_MARGIN  = 50e-12
TIME_CONSTANTS = 4
SELF_LOAD      = 20e-15

# An output that ends an edge further than this share of the swing from its
# rail has not settled
SETTLED        = 0.02

# Largest time step as a share of the pull's time constant with a small
# node capacitance or of the input ramp, the longer, within a floor and a
# ceiling. The ramp's corners are breakpoints, so a fast ramp into a heavy
# load needs no short steps. An arc with a lead moves its output through a
# slow inner path and takes the ceiling, which a pull's fine step would
# otherwise hold over the whole lead. Steps of 60 ps sent the self-heating
# node of the npn13G2 to NaN.
STEP_SHARE     = 0.05
RAMP_SHARE     = 0.01
STEP_SELF_LOAD = 5e-15
MIN_STEP       = 0.5e-12
MAX_STEP       = 10e-12

POINT_FIELDS   = ("delay", "slew", "supply", "input", "settled")

# Input edges in run order
INPUT_EDGES    = ("rise", "fall")


class DeckError(ValueError):
    pass


@dataclass(frozen=True)
class Point:
    """One run of one input edge from rest: its ramp, stop time and largest step."""
    load:   float
    input:  str
    output: str
    start:  float
    end:    float
    stop:   float
    step:   float


def subckt_ports(netlist, name):
    """Port order of a subcircuit in an extracted netlist."""
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise DeckError(f"{netlist}: {error}") from None
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\s+(.*)$", text, re.M | re.I)
    if not match:
        raise DeckError(f"{netlist}: no subcircuit {name}")
    return match.group(1).split()


def instance(model, ports):
    """The cell as xdut, inputs on nets of their own name, rails on vdd and 0."""
    expected = set(model.inputs) | {"VDD", "VSS"} | ({model.output} if model.output else set())
    if set(ports) != expected:
        raise DeckError(f"{model.name}: ports {' '.join(ports)}, expected {' '.join(sorted(expected))}")
    nets = {"VDD": "vdd", "VSS": "0"}
    return "xdut " + " ".join(nets.get(port, port.lower()) for port in ports) + f" {model.name}"


def output_edge(sense, input_edge):
    if sense not in ("negative_unate", "positive_unate"):
        raise DeckError(f"no timing sense {sense}")
    if sense == "positive_unate":
        return input_edge
    return "fall" if input_edge == "rise" else "rise"


def points(arc, slew, loads):
    """Runs of one arc at one input slew (s): each load, input rising then falling."""
    ramp = slew * RAMP_PER_SLEW
    pull = {"rise": arc.pull_up, "fall": arc.pull_down}
    runs = []
    for load in loads:
        for input_edge in INPUT_EDGES:
            output = output_edge(arc.sense, input_edge)
            settle = ramp + arc.lead + SETTLE_MARGIN + TIME_CONSTANTS * pull[output] * (load + SELF_LOAD)
            scale = max(STEP_SHARE * pull[output] * (load + STEP_SELF_LOAD), RAMP_SHARE * ramp)
            step = MAX_STEP if arc.lead else min(max(scale, MIN_STEP), MAX_STEP)
            runs.append(Point(load, input_edge, output, EDGE_START, EDGE_START + ramp,
                              EDGE_START + settle, step))
    return runs


def timing_deck(model, arc, corner, netlist, slew, loads, pdk_root):
    """Both edges of one arc at one input slew (s) over the loads (F), a run each."""
    check_arc(model, arc)
    vdd = corner.vdd
    pin = arc.pin.lower()
    output = model.output.lower()
    mid, low, high = (DELAY_LEVEL * vdd, SLEW_LOW * vdd, SLEW_HIGH * vdd)
    span = {"fall": (high, low), "rise": (low, high)}
    level = {"rise": (0, vdd), "fall": (vdd, 0)}

    lines = [f"* {model.name} {arc.pin} to {model.output}, {slew * 1e12:g} ps input slew",
             corner.header(pdk_root),
             f".include {Path(netlist).resolve()}",
             f"vdd   vdd  0  {vdd:g}"]
    for side, side_level in sorted(arc.side.items()):
        lines.append(f"v_{side.lower():<4} {side.lower()}  0  {side_level * vdd:g}")
    lines += [f"v_{pin:<4} {pin}  0  pwl(0 0 1 0)",
              instance(model, subckt_ports(netlist, model.name)),
              f"cload {output}  0  1f",
              ".control"]

    for index, point in enumerate(points(arc, slew, loads)):
        before, after = level[point.input]
        edge = point.output
        lines += [
            "",
            f"* load {point.load * 1e15:g} fF, input {point.input}",
            f"alter @v_{pin}[pwl] = [ 0 {before:g} {point.start:.6g} {before:g} {point.end:.6g} {after:g} ]",
            f"alter cload = {point.load:.6g}",
            f"tran {point.step:.4g} {point.stop + point.step:.6g} 0 {point.step:.4g}",
            f"meas tran delay trig v({pin}) val={mid:g} {point.input}=1 targ v({output}) val={mid:g} {edge}=1",
            f"meas tran slew trig v({output}) val={span[edge][0]:g} {edge}=1 "
            f"targ v({output}) val={span[edge][1]:g} {edge}=1",
            f"meas tran supply integ i(vdd) from={point.start:.6g} to={point.stop:.6g}",
            f"meas tran input integ i(v_{pin}) from={point.start:.6g} to={point.stop:.6g}",
            f"meas tran settled find v({output}) at={point.stop:.6g}",
            f"echo point {index} " + " ".join(f"$&{name}" for name in POINT_FIELDS),
            "destroy all",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def leakage_deck(model, corner, netlist, pdk_root):
    """Supply current and the power of all sources in every input state at rest."""
    lines = [f"* {model.name} leakage", corner.header(pdk_root),
             f".include {Path(netlist).resolve()}",
             f"vdd   vdd  0  {corner.vdd:g}"]
    lines += [f"v_{pin.lower():<4} {pin.lower()}  0  0" for pin in model.inputs]
    lines += [instance(model, subckt_ports(netlist, model.name)), ".control"]
    for index, state in enumerate(model.states()):
        levels = {pin: state[pin] * corner.vdd for pin in model.inputs}
        sources = " ".join(f"- {levels[pin]:g} * i(v_{pin.lower()})" for pin in model.inputs)
        lines += [f"alter v_{pin.lower()} dc = {levels[pin]:g}" for pin in model.inputs]
        lines += ["op", "let supply = -i(vdd)", f"let power = {corner.vdd:g} * supply {sources}",
                  f"echo state {index} $&supply $&power", "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def charge_deck(model, corner, netlist, slew, pdk_root):
    """Charge into each input of a cell with no output, rising and falling at one slew (s)."""
    vdd = corner.vdd
    ramp = slew * RAMP_PER_SLEW
    stop = EDGE_START + ramp + SETTLE_MARGIN
    step = min(max(RAMP_SHARE * ramp, MIN_STEP), MAX_STEP)
    lines = [f"* {model.name} input charge", corner.header(pdk_root),
             f".include {Path(netlist).resolve()}",
             f"vdd   vdd  0  {vdd:g}"]
    lines += [f"v_{pin.lower():<4} {pin.lower()}  0  pwl(0 0 1 0)" for pin in model.inputs]
    lines += [instance(model, subckt_ports(netlist, model.name)), ".control"]
    index = 0
    for pin in (pin.lower() for pin in model.inputs):
        for before, after in ((0, vdd), (vdd, 0)):
            lines += [f"alter @v_{pin}[pwl] = [ 0 {before:g} {EDGE_START:.6g} {before:g} "
                      f"{EDGE_START + ramp:.6g} {after:g} ]",
                      f"tran {step:.4g} {stop + step:.6g} 0 {step:.4g}",
                      f"meas tran input integ i(v_{pin}) from={EDGE_START:.6g} to={stop:.6g}",
                      f"echo charge {index} $&input", "destroy all"]
            index += 1
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------------

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def read_rows(log, key, count, fields):
    """Rows 'key index v1 v2 ...' of a run log, each index once and every value a number."""
    rows = {}
    for line in log.splitlines():
        if not line.startswith(key + " "):
            continue
        parts = line.split()
        if len(parts) != 2 + fields or not re.fullmatch(r"\d+", parts[1]):
            raise DeckError(f"garbled line: {line.strip()}")
        index = int(parts[1])
        values = []
        for part in parts[2:]:
            if not re.fullmatch(NUMBER, part):
                raise DeckError(f"garbled value {part} in: {line.strip()}")
            value = float(part)
            if not math.isfinite(value):
                raise DeckError(f"value {part} in: {line.strip()}")
            values.append(value)
        if index in rows or index >= count:
            raise DeckError(f"{key} {index} twice or out of range")
        rows[index] = values
    missing = [index for index in range(count) if index not in rows]
    if missing:
        raise DeckError(f"no {key} line for {', '.join(map(str, missing))}")
    return [rows[index] for index in range(count)]
