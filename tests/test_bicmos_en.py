# ----------------------------------------------------------------------------
# test_bicmos_en.py   devices, pins and npn13G2 of bicmos_en
# ----------------------------------------------------------------------------

from collections import defaultdict
from pathlib import Path

import klayout.db as db
import pytest

from jetring import template
from jetring.slices import bicmos_en, bicmos_inv

from edits import cut, outline, region
from test_bicmos_inv import devices, stray_layers
from test_ring_en import differences, drawn_devices, extracted, pin_slot, schematic_devices

SCHEMATIC  = Path(__file__).resolve().parents[1] / "cells" / "bicmos_en.spice"

# Slot of each signal pin, by side and index from that side. A takes the
# first slot whose via clears the EN buffer and the gate contact of XMNE.
SLOTS      = {"A": ("left", 3), "EN": ("left", 0), "Y": ("right", 0)}

# The tiler runs its ring links on Metal3 over the slice
ABOVE      = ("Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")


# ----------------------------------------------------------------------------
# Slice
# ----------------------------------------------------------------------------

def drawn(module):
    layout = db.Layout()
    layout.dbu = 0.001
    return layout, module.draw(layout)


@pytest.fixture(scope="module")
def cell():
    layout, cell = drawn(bicmos_en)
    yield cell


def inner_nets(cell):
    """Each net that is no port, as the sorted (kind, gate) of the devices it is an end of."""
    extractor = extracted(cell)
    found = defaultdict(set)
    for circuit in extractor.netlist().each_circuit():
        for device in circuit.each_device():
            terminal = device.device_class().terminal_id
            gate = device.net_for_terminal(terminal("G")).name
            for end in ("S", "D"):
                net = device.net_for_terminal(terminal(end))
                if net.name not in bicmos_en.PORTS:
                    found[net.cluster_id].add((device.device_class().name, gate))
    return sorted(sorted(gates) for gates in found.values())


def right_offset(cell):
    """Place of the npn13G2 from the right edge and the bottom of its slice."""
    (instance,) = devices(cell)
    return outline(cell).width() - instance.trans.disp.x, instance.trans.disp.y


# ----------------------------------------------------------------------------
# Devices against the schematic
# ----------------------------------------------------------------------------

def test_drawn_devices_match_the_schematic(cell):
    schematic = schematic_devices(SCHEMATIC, bicmos_en.NAME, others=("npn13G2",))
    assert differences(drawn_devices(cell, bicmos_en.PORTS), schematic) == []


def test_stack_base_and_buffer_nodes_are_one_net_each(cell):
    # A gate on an inner net reads as ""
    stack, gate, base, inverted = [("NMOS", ""), ("NMOS", "A")], [("NMOS", ""), ("PMOS", "")], \
                                  [("NMOS", "A"), ("PMOS", "A")], [("NMOS", "EN"), ("PMOS", "EN")]
    assert inner_nets(cell) == sorted([stack, gate, base, inverted])


def test_stack_column_off_the_bus_is_found():
    layout, cell = drawn(bicmos_en)
    below = [polygon.bbox() for polygon in region(cell, "Via1").each()
             if polygon.bbox().top < template.TRACK_BOTTOM]
    first = min(box.left for box in below)
    column = [box for box in below if box.left == first]
    assert len(column) > 1
    for box in column:
        cut(cell, "Via1", box)
    assert [("NMOS", "")] in inner_nets(cell)


# ----------------------------------------------------------------------------
# Pins and layers
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("port", sorted(SLOTS))
def test_pin_fills_its_slot(cell, port):
    assert pin_slot(cell, port) == SLOTS[port]


def test_enable_landing_lies_on_a_metal3_track(cell):
    slot = template.pin_slot(outline(cell).width(), *SLOTS["EN"])
    vias = [polygon.bbox() for polygon in region(cell, "Via1").each() if slot.contains(polygon.bbox().center())]
    assert [via.center().x % template.SITE_WIDTH for via in vias] == [0]


@pytest.mark.parametrize("metal", ABOVE)
def test_no_metal_above_metal2(cell, metal):
    assert region(cell, metal).is_empty()


# ----------------------------------------------------------------------------
# npn13G2 and size
# ----------------------------------------------------------------------------

def test_one_device_sits_as_in_bicmos_inv(cell):
    (instance,) = devices(cell)
    assert not instance.trans.is_mirror() and instance.trans.angle == 0
    assert list(cell.layout().cell(instance.cell_index).each_child_cell()), "the device cell has lost its core"
    layout, inverter = drawn(bicmos_inv)
    assert right_offset(cell) == right_offset(inverter)


def test_only_connecting_metal_over_trans(cell):
    assert stray_layers(cell) == []


def test_cmos_part_needs_every_site(cell):
    need = region(cell, "NWell").bbox().right + template.EDGE_INSET
    width = bicmos_en.SITES * template.SITE_WIDTH
    assert bicmos_inv.keep_out(width - template.SITE_WIDTH) < need <= bicmos_inv.keep_out(width)
