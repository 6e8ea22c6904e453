# ----------------------------------------------------------------------------
# test_ring_en.py   pin slots and drawn devices of ring_en
# ----------------------------------------------------------------------------

import re
from collections import Counter, namedtuple
from pathlib import Path

import klayout.db as db
import pytest

from jetring import template
from jetring.layers import layer
from jetring.rules import GRID
from jetring.slices import ring_en

from edits import cut, labels, nanometres, outline, region

ROOT       = Path(__file__).resolve().parents[1]
SCHEMATIC  = ROOT / "cells" / "ring_en.spice"
CASES      = Path(__file__).parent / "cases" / "ring_en"

# Slot of each signal pin, by side and index from that side
# A takes the inner slot, where the ring's Metal3 link lands from the right
SLOTS = {"A": ("left", 1), "EN": ("left", 0), "Y": ("right", 0)}

# Device classes of the extractor, by the kit's model names
KINDS = {"sg13_lv_nmos": "NMOS", "sg13_lv_pmos": "PMOS"}

# A MOS device by its gate net, the nets of its two ends in order and its size in nm
Device = namedtuple("Device", "kind gate ends width length")

INNER = "inner"


# ----------------------------------------------------------------------------
# Reading the schematic
# ----------------------------------------------------------------------------

def schematic_devices(path, name="ring_en", others=()):
    """MOS devices of a subcircuit, its nets that are no port named INNER; devices of the models in others are passed over."""
    text = path.read_text()
    body = re.search(rf"^\.subckt\s+{name}\s+([^\n]*)\n(.*?)^\.ends", text, re.M | re.S | re.I)
    if not body:
        raise ValueError(f"{path.name} holds no subcircuit {name}")
    ports = body[1].split()
    devices = []
    for line in body[2].splitlines():
        words = line.split()
        if not words or words[0].startswith("*") or (len(words) > 5 and words[5] in others):
            continue
        if len(words) < 6 or words[5] not in KINDS:
            raise ValueError(f"{path.name}: '{line.strip()}' is no MOS device of the kit")
        drain, gate, source = (net if net in ports else INNER for net in words[1:4])
        sizes = dict(word.split("=", 1) for word in words[6:] if "=" in word)
        if "w" not in sizes or "l" not in sizes:
            raise ValueError(f"{path.name}: {words[0]} gives no w or no l")
        devices.append(Device(KINDS[words[5]], gate, tuple(sorted((drain, source))),
                              nanometres(sizes["w"]), nanometres(sizes["l"])))
    if not devices:
        raise ValueError(f"{path.name}: {name} holds no device")
    return devices


# ----------------------------------------------------------------------------
# Reading the layout
# ----------------------------------------------------------------------------

def extracted(cell):
    """The MOS devices and nets of the drawn cell, nets named by their labels."""
    layout = cell.layout()
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))

    def polygons(name):
        return extractor.make_polygon_layer(layout.layer(*layer(name)), name)

    def texts(name):
        return extractor.make_text_layer(layout.layer(*layer(name, "text")), f"{name}_text")

    activ, poly, implant, cont, metal1, via1, metal2 = (
        polygons(name) for name in ("Activ", "GatPoly", "pSD", "Cont", "Metal1", "Via1", "Metal2"))

    # Devices
    p_activ, n_activ = activ & implant, activ - implant
    p_gate, n_gate = p_activ & poly, n_activ & poly
    p_ends, n_ends = p_activ - p_gate, n_activ - n_gate
    for name, derived in (("p_gate", p_gate), ("n_gate", n_gate), ("p_ends", p_ends), ("n_ends", n_ends)):
        extractor.register(derived, name)
    extractor.extract_devices(db.DeviceExtractorMOS3Transistor("PMOS"), {"SD": p_ends, "G": p_gate, "P": poly})
    extractor.extract_devices(db.DeviceExtractorMOS3Transistor("NMOS"), {"SD": n_ends, "G": n_gate, "P": poly})

    # Conductors
    stack = (p_ends, n_ends, poly, cont, metal1, via1, metal2)
    for conductor in stack:
        extractor.connect(conductor)
    for diffusion in (p_ends, n_ends, poly):
        extractor.connect(diffusion, cont)
    for lower, upper in zip(stack[3:], stack[4:]):
        extractor.connect(lower, upper)
    extractor.connect(metal1, texts("Metal1"))
    extractor.connect(metal2, texts("Metal2"))
    extractor.extract_netlist()
    return extractor


def drawn_devices(cell, ports=ring_en.PORTS, combined=True):
    """MOS devices extracted from the drawn cell, its nets that are no port named INNER, fingers in parallel combined."""
    extractor = extracted(cell)
    if combined:
        extractor.netlist().combine_devices()

    def net(device, terminal):
        name = device.net_for_terminal(device.device_class().terminal_id(terminal)).name
        return name if name in ports else INNER

    devices = []
    for circuit in extractor.netlist().each_circuit():
        for device in circuit.each_device():
            devices.append(Device(device.device_class().name, net(device, "G"),
                                  tuple(sorted((net(device, "S"), net(device, "D")))),
                                  round(device.parameter("W") * 1000), round(device.parameter("L") * 1000)))
    return devices


def differences(drawn, schematic):
    """Devices found on one side only, each named with its side."""
    only_drawn = Counter(drawn) - Counter(schematic)
    only_schematic = Counter(schematic) - Counter(drawn)
    return sorted([f"drawn only: {device}" for device in only_drawn.elements()] +
                  [f"schematic only: {device}" for device in only_schematic.elements()])


def pin_slot(cell, port):
    """(side, index) of the slot that the port's labelled Metal2 pin fills, or None."""
    width = outline(cell).width()
    pins = region(cell, "Metal2", "pin")
    for label in labels(cell, "Metal2", port):
        box = pins.interacting(db.Region(db.Box(label.text_pos, label.text_pos + db.Vector(1, 1)))).bbox()
        for side in ("left", "right"):
            for index, slot in enumerate(template.pin_slots(width, side)):
                if slot == box:
                    return side, index
    return None


def drawn():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout, ring_en.draw(layout)


@pytest.fixture(scope="module")
def cell():
    layout, cell = drawn()
    yield cell


# ----------------------------------------------------------------------------
# Pins
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("port", sorted(SLOTS))
def test_pin_fills_its_slot(cell, port):
    assert pin_slot(cell, port) == SLOTS[port]


def test_swapped_input_labels_are_read_in_the_wrong_slots():
    layout, cell = drawn()
    a, en = labels(cell, "Metal2", "A")[0], labels(cell, "Metal2", "EN")[0]
    a.text_string, en.text_string = "EN", "A"
    assert (pin_slot(cell, "A"), pin_slot(cell, "EN")) == (SLOTS["EN"], SLOTS["A"])


@pytest.mark.parametrize("sites, apart", [(ring_en.SITES - 1, False), (ring_en.SITES, True)])
def test_two_inputs_and_one_output_need_six_sites(sites, apart):
    width = sites * template.SITE_WIDTH
    inner = template.pin_slot(width, *SLOTS["A"])
    output = template.pin_slot(width, *SLOTS["Y"])
    assert (output.left - inner.right >= template.TRACK_SPACE) == apart


def test_enable_landing_lies_on_a_metal3_track(cell):
    # A router comes down on the enable from a vertical Metal3 track on a site edge
    slot = template.pin_slot(outline(cell).width(), *SLOTS["EN"])
    vias = [polygon.bbox() for polygon in region(cell, "Via1").each() if slot.contains(polygon.bbox().center())]
    assert len(vias) == 1
    assert vias[0].center().x % template.SITE_WIDTH == 0


# Metal3 and above belong to the tiler and the router
@pytest.mark.parametrize("name", ["Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5",
                                  "TopVia1", "TopMetal1", "TopVia2", "TopMetal2"])
def test_nothing_drawn_above_metal2(cell, name):
    assert region(cell, name).is_empty()


# ----------------------------------------------------------------------------
# Devices against the schematic
# ----------------------------------------------------------------------------

def test_schematic_reads_four_devices():
    devices = schematic_devices(SCHEMATIC)
    assert Counter(device.kind for device in devices) == {"NMOS": 2, "PMOS": 2}


def test_drawn_devices_match_the_schematic(cell):
    assert differences(drawn_devices(cell), schematic_devices(SCHEMATIC)) == []


def test_a_drives_the_nmos_next_to_y(cell):
    nmos = {device.gate: device.ends for device in drawn_devices(cell) if device.kind == "NMOS"}
    assert nmos == {"A": ("Y", INNER), "EN": ("VSS", INNER)}


def test_enable_nmos_is_drawn_in_fingers(cell):
    fingers = [device for device in drawn_devices(cell, combined=False)
               if device.kind == "NMOS" and device.gate == "EN"]
    assert len(fingers) == ring_en.ENABLE_FINGERS
    assert {device.width for device in fingers} == {ring_en.ENABLE_NMOS_WIDTH // ring_en.ENABLE_FINGERS}


def test_enable_fingers_on_two_stack_nets_are_found():
    # The Metal2 below the NMOS row joins the stack columns on either side of VSS
    layout, cell = drawn()
    cut(cell, "Metal2", db.Box(0, 0, outline(cell).width(), template.TRACK_BOTTOM - template.TRACK_SPACE))
    finger = ring_en.ENABLE_NMOS_WIDTH // ring_en.ENABLE_FINGERS
    assert differences(drawn_devices(cell), schematic_devices(SCHEMATIC)) == \
        [f"drawn only: {Device('NMOS', 'EN', ('VSS', INNER), finger, 130)}"] * ring_en.ENABLE_FINGERS + \
        [f"schematic only: {Device('NMOS', 'EN', ('VSS', INNER), ring_en.ENABLE_NMOS_WIDTH, 130)}"]


@pytest.mark.parametrize("name, gate, kind, step", [("NMOS_WIDTH",        "A",  "NMOS", -GRID),
                                                    ("PMOS_WIDTH",        "A",  "PMOS", GRID),
                                                    ("ENABLE_NMOS_WIDTH", "EN", "NMOS", ring_en.ENABLE_FINGERS * GRID),
                                                    ("ENABLE_PMOS_WIDTH", "EN", "PMOS", GRID)])
def test_width_a_grid_step_off_is_found(monkeypatch, name, gate, kind, step):
    width = getattr(ring_en, name) + step
    monkeypatch.setattr(ring_en, name, width)
    layout, cell = drawn()
    found = differences(drawn_devices(cell), schematic_devices(SCHEMATIC))
    assert len(found) == 2
    assert f"kind='{kind}', gate='{gate}'" in found[0] and f"width={width}" in found[0]
    assert found[0].startswith("drawn only") and found[1].startswith("schematic only")


def test_stack_swapped_in_the_schematic_is_found(cell):
    found = differences(drawn_devices(cell), schematic_devices(CASES / "stack_swapped.spice"))
    assert found == [f"drawn only: {Device('NMOS', 'A', ('Y', INNER), 1300, 130)}",
                     f"drawn only: {Device('NMOS', 'EN', ('VSS', INNER), 4000, 130)}",
                     f"schematic only: {Device('NMOS', 'A', ('VSS', INNER), 1300, 130)}",
                     f"schematic only: {Device('NMOS', 'EN', ('Y', INNER), 4000, 130)}"]


def test_missing_label_is_found():
    layout, cell = drawn()
    for shape in labels(cell, "Metal2", "EN"):
        shape.text_string = "ENABLE"
    found = differences(drawn_devices(cell), schematic_devices(SCHEMATIC))
    assert found and all("'EN'" not in line for line in found if line.startswith("drawn only"))


@pytest.mark.parametrize("case, message", [("no_width.spice", "no w"), ("size_in_metres.spice", "no number of um"),
                                           ("no_subcircuit.spice", "no subcircuit"),
                                           ("resistor.spice", "no MOS device"), ("empty_body.spice", "no device")])
def test_garbled_schematic_raises(case, message):
    with pytest.raises(ValueError, match=message):
        schematic_devices(CASES / case)


def test_missing_schematic_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        schematic_devices(tmp_path / "ring_en.spice")
