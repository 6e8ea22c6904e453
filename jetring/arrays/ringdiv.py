# ----------------------------------------------------------------------------
# ringdiv.py   netlists of the routed block from the ring arrays
# ----------------------------------------------------------------------------

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

from ..slices import SLICES
from .rings import ARRAYS, RING_PINS
from .tiler import Pin

NAME          = "ringdiv"
RINGS         = ("ring7_bicmos", "ring7_cmos")
TAP           = "tap_fill"
SUPPLIES      = ("VDD", "VSS")
RING_PORTS    = {"EN": "input", "OUT": "output"}
COMMAND       = "python -m jetring.arrays.ringdiv"


class BlockError(ValueError):
    pass


@dataclass(frozen=True)
class Instance:
    name:   str
    cell:   str
    nets:   dict


@dataclass(frozen=True)
class Block:
    name:       str
    signals:    tuple
    wires:      tuple
    instances:  tuple

    @property
    def ports(self):
        return tuple(port for port, _ in self.signals) + SUPPLIES


# ----------------------------------------------------------------------------
# Nets of one ring
# ----------------------------------------------------------------------------

def signal_pins(slice_name):
    if slice_name not in SLICES:
        raise BlockError(f"no slice {slice_name}")
    return [port for port in SLICES[slice_name].PORTS if port not in SUPPLIES]


def pin_order(pin):
    return pin.index, pin.name


def joined(array):
    """{Pin: the first pin of its net}, every signal pin of every slice, joined by the links."""
    leader = {Pin(index, name): Pin(index, name)
              for index, slice_name in enumerate(array.slices) for name in signal_pins(slice_name)}

    def find(pin):
        if pin not in leader:
            raise BlockError(f"{array.name}: slice {pin.index} has no pin {pin.name}")
        while leader[pin] != pin:
            pin = leader[pin]
        return pin

    for start, end in array.links:
        first, second = find(start), find(end)
        if first == second:
            raise BlockError(f"{array.name}: the link from {start} to {end} joins a net to itself")
        low, high = sorted((first, second), key=pin_order)
        leader[high] = low
    return {pin: find(pin) for pin in leader}


def ring_pins(array, index):
    slice_name = array.slices[index]
    if slice_name not in RING_PINS:
        raise BlockError(f"{array.name}: {slice_name} has no ring pins")
    return RING_PINS[slice_name]


def ring_nets(array):
    """{Pin: net name} of one ring and {slice index: instance name}.

    Nodes and instances are named as in the ring schematics of cells/, the
    enable stage driving n1 and every other stage and load after the node
    that it drives or loads.
    """
    for port in RING_PORTS:
        if port not in array.ports:
            raise BlockError(f"{array.name}: no port {port}")
    net_of = joined(array)
    members = {}
    for pin, leader in net_of.items():
        members.setdefault(leader, []).append(pin)
    enable, buffer = array.ports["EN"].index, array.ports["OUT"].index
    for port in RING_PORTS:
        if array.ports[port] not in net_of:
            raise BlockError(f"{array.name}: the port {port} lies on no pin")

    # Stages in ring order
    stages = [enable]
    while True:
        output = Pin(stages[-1], ring_pins(array, stages[-1])[1])
        following = [pin for pin in members[net_of[output]]
                     if pin.index != buffer and pin.name == ring_pins(array, pin.index)[0]
                     and ring_pins(array, pin.index)[0] != ring_pins(array, pin.index)[1]]
        if len(following) != 1:
            raise BlockError(f"{array.name}: the output of slice {stages[-1]} drives {len(following)} stages")
        if following[0].index == enable:
            break
        if following[0].index in stages:
            raise BlockError(f"{array.name}: the ring closes on slice {following[0].index}, not on the enable stage")
        stages.append(following[0].index)

    # Net and instance names
    nets, names = {}, {}
    for stage, index in enumerate(stages):
        node = net_of[Pin(index, ring_pins(array, index)[1])]
        nets[node] = f"{array.name}_n{stage + 1}"
        names[index] = f"{array.name}_enable" if stage == 0 else f"{array.name}_stage{stage + 1}"
        loads = [pin.index for pin in members[node]
                 if ring_pins(array, pin.index)[0] == ring_pins(array, pin.index)[1] == pin.name]
        if len(loads) > 1:
            raise BlockError(f"{array.name}: the node n{stage + 1} carries {len(loads)} loads")
        names.update({index: f"{array.name}_load{stage + 1}" for index in loads})
    for port in RING_PORTS:
        leader = net_of[array.ports[port]]
        if leader in nets:
            raise BlockError(f"{array.name}: the port {port} lies on the ring node {nets[leader]}")
        nets[leader] = f"{array.name}_{port}"
    names[buffer] = f"{array.name}_buffer"

    unnamed = sorted(set(range(len(array.slices))) - set(names))
    if unnamed:
        raise BlockError(f"{array.name}: slices {unnamed} are neither stage, load nor buffer")
    loose = sorted({pin for pin, leader in net_of.items() if leader not in nets}, key=pin_order)
    if loose:
        raise BlockError(f"{array.name}: pin {loose[0].name} of slice {loose[0].index} lies on no ring node or port")
    return {pin: nets[leader] for pin, leader in net_of.items()}, names


# ----------------------------------------------------------------------------
# Block
# ----------------------------------------------------------------------------

def block(rings=RINGS, arrays=ARRAYS, name=NAME):
    """The rings side by side, each ring port a block port named after its ring."""
    signals, wires, instances = [], [], []
    for ring in rings:
        if ring not in arrays:
            raise BlockError(f"no ring array {ring}")
        array = arrays[ring]
        nets, names = ring_nets(array)
        ports = [(f"{ring}_{port}", direction) for port, direction in RING_PORTS.items()]
        signals.extend(ports)
        wires.extend(sorted(set(nets.values()) - {port for port, _ in ports},
                            key=lambda net: int(net.rsplit("_n", 1)[1])))
        for index, slice_name in enumerate(array.slices):
            pins = {pin: nets[Pin(index, pin)] for pin in signal_pins(slice_name)}
            instances.append(Instance(names[index], slice_name, pins))
    return Block(name, tuple(signals), tuple(wires), tuple(instances))


# ----------------------------------------------------------------------------
# Writers
# ----------------------------------------------------------------------------

def banner(comment, text):
    rule = comment + " " + "-" * 76
    return f"{rule}\n{comment} {text}\n{rule}\n"


def verilog(design):
    lines = [banner("//", f"{design.name}.v   generated by {COMMAND}; do not edit"),
             f"module {design.name} ({', '.join(port for port, _ in design.signals)});"]
    lines += [f"  {direction:<6} {port};" for port, direction in design.signals]
    lines += [f"  wire   {net};" for net in design.wires]
    lines.append("")
    width = max(len(instance.cell) for instance in design.instances)
    for instance in design.instances:
        pins = ", ".join(f".{pin}({net})" for pin, net in instance.nets.items())
        lines.append(f"  {instance.cell:<{width}}  {instance.name} ({pins});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def spice(design):
    lines = [banner("*", f"{design.name}.spice   generated by {COMMAND}; do not edit"),
             f".subckt {design.name} {' '.join(design.ports)}"]
    rows = [(f"x{instance.name}", " ".join([*instance.nets.values(), *SUPPLIES]), instance.cell)
            for instance in design.instances]
    first, second = (max(len(row[column]) for row in rows) for column in (0, 1))
    lines += [f"{name:<{first}}  {nets:<{second}}  {cell}" for name, nets, cell in rows]
    lines.append(f".ends {design.name}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("--out", default="build/block", help="folder for ringdiv.v and ringdiv.spice")
    args = parser.parse_args(argv)
    design = block()
    folder = Path(args.out)
    folder.mkdir(parents=True, exist_ok=True)
    for suffix, writer in ((".v", verilog), (".spice", spice)):
        path = folder / f"{design.name}{suffix}"
        path.write_text(writer(design))
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
