# ----------------------------------------------------------------------------
# test_tiler.py   ring arrays, their schematics and the kit ring
# ----------------------------------------------------------------------------

import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from jetring import build, lef, template
from jetring.arrays import ARRAYS, kit_ring
from jetring.arrays.rings import PORTS, RING_PINS, folded, middle, ring
from jetring.arrays.tiler import (LOWER, OVER_METAL, UPPER, Array, Pin, Row, TilerError, check_array, cut_spot,
                                  labelled_pins, tile, wires)
from jetring.layers import layer
from jetring.rules import value
from jetring.slices import SLICES

ROOT = Path(__file__).resolve().parents[1]


# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

def schematic(name):
    """[(instance, [nets], subcircuit)] of the array's hand-written schematic, in file order."""
    found, inside = [], False
    for line in (ROOT / "cells" / f"{name}.spice").read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            assert words[1:] == [name, "EN", "OUT", "VDD", "VSS"]
            inside = True
        elif words[0].lower() == ".ends":
            inside = False
        elif inside:
            found.append((words[0], words[1:-1], words[-1]))
    return found


def ports_of(subcircuit):
    text = (ROOT / "cells" / f"{subcircuit}.spice").read_text()
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt" and words[1] == subcircuit:
            return words[2:]
    raise AssertionError(f"no .subckt {subcircuit}")


def groups(pairs):
    """Sets of (slice index, pin) joined by the given pairs."""
    parent = {}

    def root(item):
        parent.setdefault(item, item)
        while parent[item] != item:
            item = parent[item]
        return item

    for first, second in pairs:
        parent[root(first)] = root(second)
    found = {}
    for item in list(parent):
        found.setdefault(root(item), set()).add(item)
    return sorted(sorted(group) for group in found.values())


def drawn_array(name):
    layout = build.draw_array(name)
    return layout, layout.cell(name)


def region(cell, name, purpose="drawing"):
    return db.Region(cell.begin_shapes_rec(cell.layout().layer(*layer(name, purpose)))).merged()


# ----------------------------------------------------------------------------
# Array descriptions
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("stages, order", [(3, [0, 2, 1]), (7, [0, 6, 1, 5, 2, 4, 3]), (9, [0, 8, 1, 7, 2, 6, 3, 5, 4])])
def test_folded_order(stages, order):
    assert folded(stages) == order
    assert order[-1] == middle(stages)


@pytest.mark.parametrize("stages, load, count", [(7, "cap_load", 15), (27, None, 28), (3, None, 4)])
def test_ring_order(stages, load, count):
    array = ring("probe", "ring_en", "cmos_inv", stages, load)
    assert len(array.slices) == count
    assert array.slices[0] == "ring_en" and array.slices[-1] == "cmos_inv"
    assert array.slices.count("cmos_inv") == stages
    if load:
        assert array.slices.count(load) == stages
    back = (stages - 1) // 2 * (2 if load else 1)
    assert len(array.mirrored) == back
    assert array.ports == {"EN": Pin(0, "EN"), "OUT": Pin(count - 1, "Y")}


@pytest.mark.parametrize("stages", [2, 1, 8])
def test_ring_needs_odd_stages(stages):
    with pytest.raises(ValueError, match="odd number"):
        ring("probe", "ring_en", "cmos_inv", stages)


@pytest.mark.parametrize("name", sorted(ARRAYS))
def test_schematic_matches_description(name):
    """The hand-written netlist joins exactly the pins that the tiler joins."""
    array, rows = ARRAYS[name], schematic(name)
    assert [row[2] for row in rows] == array.slices

    nets = {}
    for index, (_, connected, subcircuit) in enumerate(rows):
        for pin, net in zip(ports_of(subcircuit), connected):
            if pin in ("A", "EN", "Y"):
                nets.setdefault(net, []).append((index, pin))
    from_schematic = sorted(sorted(items) for net, items in nets.items() if net not in array.ports)
    pairs = [((first.index, first.name), (second.index, second.name)) for first, second in array.links]
    assert from_schematic == groups(pairs)
    for port, pin in array.ports.items():
        assert nets[port] == [(pin.index, pin.name)]


@pytest.mark.parametrize("name", sorted(ARRAYS))
def test_buffer_taps_the_turn(name):
    array, rows = ARRAYS[name], schematic(name)
    stages = sum(1 for _, _, subcircuit in rows[:-1] if subcircuit != "cap_load")
    assert rows[-1][1][0] == f"n{middle(stages) + 1}"


@pytest.mark.parametrize("name", sorted(ARRAYS))
def test_bench_leaves_out_the_tapped_stage(name):
    """The ring bench's post script names the stage whose node the buffer taps."""
    benches = {bench["name"]: bench for bench in tomllib.loads((ROOT / "signoff" / "jetring.toml").read_text())["bench"]}
    words = benches[name]["post"].split()
    stages = int(words[words.index("--stages") + 1])
    assert words[words.index("--tapped") + 1] == str(middle(stages))


def test_check_array_refuses_a_link_to_itself():
    array = Array("probe", ["cmos_inv", "cmos_inv"], [(Pin(1, "Y"), Pin(1, "Y"))])
    with pytest.raises(TilerError, match="to itself"):
        check_array(array, {"cmos_inv": {"A": None, "Y": None}})


@pytest.mark.parametrize("pin, message", [(Pin(3, "A"), "no slice 3"), (Pin(1, "Q"), "no ring pin Q")])
def test_check_array_refuses_missing_pin(pin, message):
    array = Array("probe", ["cmos_inv", "cmos_inv"], [(Pin(0, "Y"), pin)])
    with pytest.raises(TilerError, match=message):
        check_array(array, {"cmos_inv": {"A": None, "Y": None}})


def test_check_array_refuses_a_mirror_off_the_row():
    array = Array("probe", ["cmos_inv", "cmos_inv"], mirrored=frozenset({2}))
    with pytest.raises(TilerError, match="no slice 2 to mirror"):
        check_array(array, {"cmos_inv": {"A": None, "Y": None}})


def test_check_array_refuses_empty():
    with pytest.raises(TilerError, match="no slices"):
        check_array(Array("probe", []), {})


def test_every_ring_slice_has_its_pins():
    for name, (first, second) in RING_PINS.items():
        assert {first, second} <= set(SLICES[name].PORTS)


# ----------------------------------------------------------------------------
# Pins and the link cut
# ----------------------------------------------------------------------------

def fresh(name):
    layout = db.Layout()
    layout.dbu = 0.001
    return layout, SLICES[name].draw(layout)


def test_labelled_pins_of_cmos_inv():
    _, cell = fresh("cmos_inv")
    pins = labelled_pins(cell, "Metal2")
    width = SLICES["cmos_inv"].SITES * template.SITE_WIDTH
    assert pins == {"A": template.ring_pin(width, "left"), "Y": template.ring_pin(width, "right")}


def test_labelled_pins_refuses_a_label_over_a_bent_pin():
    _, cell = fresh("cmos_inv")
    pin = labelled_pins(cell, "Metal2")["A"]
    cell.shapes(cell.layout().layer(*layer("Metal2", "pin"))).insert(pin.moved(pin.width() // 2, pin.height() // 2))
    with pytest.raises(TilerError, match="no single pin box"):
        labelled_pins(cell, "Metal2")


@pytest.mark.parametrize("pin, end", [("A", "right"), ("Y", "left")])
def test_link_cut_keeps_away_from_via1(pin, end):
    """cmos_inv lands A's Via1 at the left end of the slot and Y's at the right end."""
    _, cell = fresh("cmos_inv")
    box = labelled_pins(cell, "Metal2")[pin]
    spot = cut_spot(cell, box)
    cap = max(value("V2.c1"), value("M3.c1"))
    assert spot.width() == spot.height() == value("V2.a")
    assert (spot.right == box.right - cap) if end == "right" else (spot.left == box.left + cap)
    assert spot.bottom - template.TRACK_BOTTOM >= value("V2.c")


def test_link_cut_refuses_a_short_pin():
    _, cell = fresh("cmos_inv")
    box = labelled_pins(cell, "Metal2")["A"]
    with pytest.raises(TilerError, match="holds no Via2"):
        cut_spot(cell, db.Box(box.left, box.bottom, box.left + value("V2.a") + 2 * value("V2.c1") - 5, box.top))


# ----------------------------------------------------------------------------
# Drawn arrays
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", sorted(ARRAYS))
def test_array_abuts_and_spans(name):
    layout, cell = drawn_array(name)
    array = ARRAYS[name]
    width = sum(SLICES[part].SITES for part in array.slices) * template.SITE_WIDTH
    boundary = db.Region(cell.shapes(layout.layer(*layer("prBoundary", "boundary"))))
    assert boundary.bbox() == db.Box(0, 0, width, template.HEIGHT)
    assert cell.child_instances() == len(array.slices)

    # Every Metal3 link inside the link band, with a Via2 at each end
    over = [wire for wire in wires(placed_row(name)) if wire.metal == OVER_METAL]
    drawn = db.Region(cell.shapes(layout.layer(*layer("Metal3")))).merged()
    assert drawn.count() == len(over) > 0
    assert (drawn - db.Region(template.link_band(width))).is_empty()
    assert cell.shapes(layout.layer(*layer("Via2"))).size() == 2 * len(over)


def placed_row(name, array=None):
    array = array or ARRAYS[name]
    layout = db.Layout()
    layout.dbu = 0.001
    cells = {part: SLICES[part].draw(layout) for part in dict.fromkeys(array.slices)}
    return Row(layout, array, cells)


def nodes(array):
    """{pin: set of slice indexes that hold a pin of the pin's node}."""
    joined = groups([((first.index, first.name), (second.index, second.name)) for first, second in array.links])
    found = {}
    for group in joined:
        for index, name in group:
            found[Pin(index, name)] = {item[0] for item in group}
    return found


@pytest.mark.parametrize("name", sorted(ARRAYS))
def test_every_link_spans_at_most_two_slices(name):
    """A link passes over at most two slices of other nodes, and no farther than two slice widths."""
    row = placed_row(name)
    own = nodes(row.array)
    widest = max(row.widths)
    for wire in wires(row):
        passed = []
        for index in range(len(row.array.slices)):
            box = row.slice_box(index)
            run = min(box.right, wire.span.right) - max(box.left, wire.span.left)
            if run > 0 and index not in own[wire.start]:
                passed.append(run)
        assert len(passed) <= 2, f"{wire.start} to {wire.end}"
        assert sum(passed) <= 2 * widest, f"{wire.start} to {wire.end}"


@pytest.mark.parametrize("name", sorted(ARRAYS))
def test_links_head_right_above_and_left_below(name):
    row = placed_row(name)
    for wire in wires(row):
        if wire.metal != OVER_METAL:
            continue
        rightward = row.placed(wire.end).center().x > row.placed(wire.start).center().x
        assert wire.span.center().y == (UPPER if rightward else LOWER)


def probe_array(links, mirrored=frozenset()):
    return Array("probe", ["cmos_inv"] * 4, links, {}, frozenset(mirrored))


def test_neighbours_join_on_the_track_and_others_over_the_slices():
    row = placed_row("probe", probe_array([(Pin(0, "Y"), Pin(1, "A")), (Pin(1, "Y"), Pin(3, "A")),
                                           (Pin(3, "Y"), Pin(2, "A"))], mirrored={2}))
    track, right, left = wires(row)
    assert track.metal == "Metal2"
    assert right.metal == OVER_METAL and right.span.center().y == UPPER
    assert left.metal == OVER_METAL and left.span.center().y == LOWER


def test_metal2_on_a_free_track_turns_a_link_over_the_slice():
    array = Array("probe", ["cap_load", "cap_load"], [(Pin(0, "A"), Pin(1, "A"))])
    row = placed_row("probe", array)
    assert wires(row)[0].metal == "Metal2"
    width = row.widths[0]
    stray = db.Box(width // 2, template.TRACK_BOTTOM, width // 2 + value("M2.a"), template.TRACK_TOP)
    row.cells["cap_load"].shapes(row.layout.layer(*layer("Metal2"))).insert(stray)
    assert wires(row)[0].metal == OVER_METAL


def test_links_too_close_are_refused():
    row = placed_row("probe", probe_array([(Pin(0, "Y"), Pin(2, "A")), (Pin(1, "Y"), Pin(3, "A"))]))
    with pytest.raises(TilerError, match="come closer than"):
        wires(row)


def test_a_pin_with_two_cuts_is_refused():
    row = placed_row("probe", probe_array([(Pin(0, "Y"), Pin(2, "A")), (Pin(0, "Y"), Pin(3, "A"))]))
    with pytest.raises(TilerError, match="more than one Via2"):
        wires(row)


def test_mirrored_slice_has_its_pins_swapped():
    row = placed_row("probe", probe_array([], mirrored={1}))
    width = SLICES["cmos_inv"].SITES * template.SITE_WIDTH
    assert row.placed(Pin(1, "A")).left == 2 * width - template.ring_pin(width, "left").right
    assert row.placed(Pin(1, "Y")).right == width + width - template.ring_pin(width, "right").left


@pytest.mark.parametrize("name", sorted(ARRAYS))
def test_array_ports_in_the_top_cell(name):
    _, cell = drawn_array(name)
    texts = {}
    for metal in ("Metal1", "Metal2"):
        for text in cell.shapes(cell.layout().layer(*layer(metal, "text"))).each(db.Shapes.STexts):
            texts[text.text.string] = metal
    assert texts == {"EN": "Metal2", "OUT": "Metal2", "VDD": "Metal1", "VSS": "Metal1"}


@pytest.mark.parametrize("name", sorted(ARRAYS))
def test_array_abstract_is_a_block(name):
    _, cell = drawn_array(name)
    text = lef.cell_lef(cell, PORTS, "test", "BLOCK")
    assert "  CLASS BLOCK ;" in text
    assert "SITE" not in text and "SYMMETRY" not in text
    assert [line.split()[1] for line in text.splitlines() if line.startswith("  PIN ")] == list(PORTS)


def test_tile_refuses_a_slice_off_the_site_grid():
    layout, cell = fresh("cmos_inv")
    boundary = layout.layer(*layer("prBoundary", "boundary"))
    cell.shapes(boundary).clear()
    cell.shapes(boundary).insert(db.Box(0, 0, 2 * template.SITE_WIDTH + 5, template.HEIGHT))
    with pytest.raises(ValueError, match="no whole number"):
        tile(layout, Array("probe", ["cmos_inv"]), {"cmos_inv": cell})


# ----------------------------------------------------------------------------
# Kit ring
# ----------------------------------------------------------------------------

def kit_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout, kit_ring.kit_cells(layout)


def test_kit_ring_order_and_ports():
    layout = db.Layout()
    layout.dbu = 0.001
    top = kit_ring.draw(layout)
    names = [layout.cell(instance.cell_index).name for instance in top.each_inst()]
    assert names.count(kit_ring.ENABLE) == 1
    assert names.count(kit_ring.INVERTER) == kit_ring.STAGES
    texts = {text.text.string for text in top.shapes(layout.layer(*layer("Metal1", "text"))).each(db.Shapes.STexts)}
    assert texts == set(kit_ring.PORTS)
    assert top.shapes(layout.layer(*layer("Via2"))).size() == 2


def test_kit_link_height_lies_in_every_ring_pin():
    _, cells = kit_layout()
    pins = {(kit_ring.ENABLE, "B"), (kit_ring.ENABLE, "Y"), (kit_ring.INVERTER, "A"), (kit_ring.INVERTER, "Y")}
    y = kit_ring.link_height(cells, pins)
    for name, pin in pins:
        box = kit_ring.pin_box(cells[name], pin)
        kit_ring.cut_on(box, y)


def test_kit_cut_refuses_a_narrow_pin():
    box = db.Box(0, 0, value("V1.a") + 2 * value("V1.c") - 10, 2000)
    with pytest.raises(TilerError, match="does not fit"):
        kit_ring.cut_on(box, 1000)


def test_kit_cut_refuses_a_height_off_the_pin():
    box = db.Box(0, 0, 400, 2000)
    with pytest.raises(TilerError, match="does not fit"):
        kit_ring.cut_on(box, 2000 - value("V1.a") // 2 - value("V1.c1") + 5)


def test_kit_pin_box_refuses_a_missing_label():
    _, cells = kit_layout()
    with pytest.raises(TilerError, match="no Metal1 pin box under the label Q"):
        kit_ring.pin_box(cells[kit_ring.INVERTER], "Q")


def test_kit_ring_refuses_a_missing_kit(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    (tmp_path / "ihp-sg13g2").mkdir()
    layout = db.Layout()
    with pytest.raises(TilerError, match="cell GDS is missing"):
        kit_ring.kit_cells(layout)
