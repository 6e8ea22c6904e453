# ----------------------------------------------------------------------------
# test_template.py   slice template and its checks on real and mutated cells
# ----------------------------------------------------------------------------

import re

import klayout.db as db
import pytest

from jetring import build, layers, template
from jetring.devices.ties import TIE_HEIGHT, tie_height
from jetring.layers import BOUNDARY, LayerMapError, kit_root
from jetring.rules import GRID, RULES, value
from jetring.slicecheck import EDGES, SIDES, SliceError, check, main
from jetring.slices import SLICES

from edits import cut, labels, moved_boundary, outline, put, region, second_boundary, shapes

HEIGHT  = template.HEIGHT
PROBE   = 200

# Probes on the sides sit below the ring track, clear of pSD and of the pins
LOW_Y   = 2000

# Second probes on the sides sit above the Metal2 band and the link band
HIGH_Y  = 4600

# Layers the inset rules read, with the limit and the name in the violation
INSETS = {
    "NWell":      (EDGES, template.EDGE_INSET,        "NWell"),
    "Activ":      (EDGES, template.EDGE_INSET,        "N+Activ"),
    "pSD":        (EDGES, template.PSD_INSET,         "pSD"),
    "GatPoly":    (EDGES, template.GATE_INSET,        "GatPoly"),
    "TRANS":      (EDGES, template.TRANS_INSET,       "TRANS"),
    "Metal1":     (SIDES, template.METAL1_INSET,      "inner Metal1"),
    "Metal2":     (EDGES, template.METAL2_INSET,      "inner Metal2"),
    "Metal3":     (EDGES, template.METAL3_INSET,      "inner Metal3"),
    "Metal4":     (EDGES, template.METAL4_INSET,      "inner Metal4"),
    "Metal5":     (EDGES, template.METAL5_INSET,      "inner Metal5"),
    "TopMetal1":  (EDGES, template.TOP_METAL1_INSET,  "TopMetal1"),
    "MIM":        (EDGES, template.MIM_INSET,         "MIM"),
    "TopVia1":    (EDGES, template.TOP_VIA1_INSET,    "TopVia1"),
    "Vmim":       (EDGES, template.TOP_VIA1_INSET,    "Vmim"),
}

# Metals with a wide-line rule: edges, wide inset, narrow inset and the rule
WIDE = {
    "Metal1":  (SIDES, template.METAL1_WIDE_INSET, template.METAL1_INSET, RULES["M1.e"]),
    "Metal2":  (EDGES, template.METAL2_WIDE_INSET, template.METAL2_INSET, RULES["M2.e"]),
    "Metal3":  (EDGES, template.METAL3_WIDE_INSET, template.METAL3_INSET, RULES["M3.e"]),
    "Metal4":  (EDGES, template.METAL4_WIDE_INSET, template.METAL4_INSET, RULES["M4.e"]),
    "Metal5":  (EDGES, template.METAL5_WIDE_INSET, template.METAL5_INSET, RULES["M5.e"]),
}

TECHNOLOGY_LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"


# ----------------------------------------------------------------------------
# Copies and mutations
# ----------------------------------------------------------------------------

def swap(cell, name, old, new, purposes=("drawing", "pin")):
    """Redraws the box old as new on each purpose of a kit layer."""
    for purpose in purposes:
        found = [shape for shape in shapes(cell, name, purpose).each() if shape.is_box() and shape.box == old]
        assert found, f"no {name}.{purpose} box {old}"
        for shape in found:
            shape.box = new


def erase(cell, name, purpose, found):
    for shape in list(found):
        shapes(cell, name, purpose).erase(shape)


def erase_box(cell, name, box):
    found = [shape for shape in shapes(cell, name).each() if shape.is_box() and shape.box == box]
    assert found, f"no {name} box {box}"
    erase(cell, name, "drawing", found)


def probe(cell, edge, distance, across=PROBE, along=PROBE, y=LOW_Y):
    """A box distance inside one edge of the slice, or beyond it when distance is negative.

    across is its size away from the edge, along its size along the edge.
    """
    box = outline(cell)
    middle = cmos_middle(cell) - along // 2
    return {"left":   db.Box(distance, y, distance + across, y + along),
            "right":  db.Box(box.right - distance - across, y, box.right - distance, y + along),
            "bottom": db.Box(middle, distance, middle + along, distance + across),
            "top":    db.Box(middle, box.top - distance - across, middle + along, box.top - distance)}[edge]


def cmos_part(cell):
    """Width of the slice's CMOS part, which holds the NWell band and the ties."""
    return region(cell, "NWell").bbox().right + template.EDGE_INSET


def cmos_middle(cell):
    """Probes at the top and bottom sit in the middle of the CMOS part, or of a slice with no NWell."""
    if region(cell, "NWell").is_empty():
        return outline(cell).center().x
    return cmos_part(cell) // 2


def put_probe(cell, name, edge, distance, **size):
    box = probe(cell, edge, distance, **size)
    put(cell, name, box)

    # Keep an Activ probe N+ where a substrate tie's pSD lies over it
    if name == "Activ":
        implant = shapes(cell, "pSD")
        region = db.Region(implant) - db.Region(box)
        implant.clear()
        implant.insert(region)

    # Join an NWell probe to the tied NWell band, so that it adds no NWell without a tie
    if name == "NWell" and box.top < template.TRACK_Y:
        put(cell, name, db.Box(box.left, box.top, box.right, template.TRACK_Y))


def stretch(cell, width, height=HEIGHT):
    """Moves the right and top edges of the outline, with the rails along the right."""
    old = outline(cell)
    swap(cell, BOUNDARY[0], old, db.Box(0, 0, width, height), purposes=(BOUNDARY[1],))
    for rail in (template.vss_rail, template.vdd_rail):
        swap(cell, "Metal1", rail(old.width()), rail(width))


def ring_pin(cell, port):
    side = "left" if port == "A" else "right"
    return template.ring_pin(outline(cell).width(), side)


def move_pin(cell, port, old, new):
    swap(cell, "Metal2", old, new)
    for shape in labels(cell, "Metal2", port):
        shape.text_pos = new.center()


def framed(layout, width, pins):
    """A bare slice of the template with Metal2 pins {port: (side, slot)}."""
    cell = layout.create_cell("framed")
    template.draw_frame(cell, width)
    for port, (side, index) in pins.items():
        template.draw_pin(cell, "Metal2", template.pin_slot(width, side, index), port)
    return cell


def framed_check(width, pins):
    layout = db.Layout()
    layout.dbu = 0.001
    return check(framed(layout, width, pins), tuple(pins))


def via2_pad_reach():
    """Half the longest side of the Metal2 pad of any one-cut Via2 of the kit's technology LEF."""
    text = (kit_root() / TECHNOLOGY_LEF).read_text()
    reach = []
    for body in re.findall(r"^Via\s+Via2_\w+ DEFAULT(.*?)END", text, re.M | re.S):
        cuts = re.findall(r"LAYER Via2 ;", body)
        pad = re.search(r"LAYER Metal2 ;\s*RECT ([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+) ;", body)
        if len(cuts) == 1 and pad:
            left, bottom, right, top = (round(float(word) * 1000) for word in pad.groups())
            reach.append(max(right - left, top - bottom) // 2)
    assert reach, "the technology LEF defines no one-cut Via2"
    return max(reach)


# ----------------------------------------------------------------------------
# Template values
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("width", [template.SITE_WIDTH, 5 * template.SITE_WIDTH])
def test_check_width_takes_whole_sites(width):
    assert template.check_width(width) is None
    assert template.outline(width).width() == width


@pytest.mark.parametrize("width", [0, -template.SITE_WIDTH, template.SITE_WIDTH + GRID, 5 * template.SITE_WIDTH - GRID])
def test_check_width_refuses_other_widths(width):
    with pytest.raises(ValueError):
        template.check_width(width)


def test_outline_is_one_box_from_the_origin():
    assert template.outline(5 * template.SITE_WIDTH) == db.Box(0, 0, 5 * template.SITE_WIDTH, HEIGHT)
    with pytest.raises(ValueError):
        template.outline(5 * template.SITE_WIDTH + GRID)


@pytest.mark.parametrize("inset, rule", [(template.EDGE_INSET, "NW.b"), (template.PSD_INSET, "pSD.b"),
                                         (template.GATE_INSET, "Gat.b"), (template.METAL1_INSET, "M1.b"),
                                         (template.METAL2_INSET, "M2.b"), (template.METAL3_INSET, "M3.b"),
                                         (template.METAL4_INSET, "M4.b"), (template.METAL5_INSET, "M5.b"),
                                         (template.TOP_METAL1_INSET, "TM1.b"), (template.MIM_INSET, "MIM.b"),
                                         (template.TOP_VIA1_INSET, "TV1.b")])
def test_insets_keep_the_space_between_neighbours(inset, rule):
    assert inset % GRID == 0
    assert 2 * inset >= value(rule)
    assert 2 * (inset - GRID) < value(rule)


@pytest.mark.parametrize("metal", sorted(WIDE))
def test_wide_inset_keeps_the_wide_space_to_any_neighbour(metal):
    _, wide, narrow, rule = WIDE[metal]
    assert wide % GRID == 0
    assert wide + narrow == rule.value
    assert 2 * wide >= rule.value


# ----------------------------------------------------------------------------
# Pin slots
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("side", ["left", "right"])
def test_ring_pin_lies_on_the_track(side):
    width = 5 * template.SITE_WIDTH
    pin = template.ring_pin(width, side)
    assert pin.center().y == template.TRACK_Y
    assert pin.height() == template.TRACK_WIDTH
    assert pin.width() % GRID == 0
    assert pin.area() >= value("M2.d")
    assert min(pin.left, width - pin.right) == template.PIN_INSET
    assert (pin.center().x < width // 2) == (side == "left")


@pytest.mark.parametrize("side", ["middle", "Left", ""])
def test_ring_pin_refuses_another_side(side):
    with pytest.raises(ValueError):
        template.ring_pin(5 * template.SITE_WIDTH, side)


@pytest.mark.parametrize("sites, count", [(1, 0), (2, 1), (3, 1), (4, 2), (6, 3), (10, 5)])
@pytest.mark.parametrize("side", ["left", "right"])
def test_slots_fill_the_track_from_their_edge(sites, count, side):
    width = sites * template.SITE_WIDTH
    slots = template.pin_slots(width, side)
    assert len(slots) == count
    for index, slot in enumerate(slots):
        assert slot == template.pin_slot(width, side, index)
        assert (slot.bottom, slot.top) == (template.TRACK_BOTTOM, template.TRACK_TOP)
        assert slot.width() == template.PIN_LENGTH
        assert slot.left >= template.PIN_INSET and slot.right <= width - template.PIN_INSET
        room = slot.left if side == "left" else width - slot.right
        assert room == template.PIN_INSET + index * template.SLOT_PITCH
    for near, far in zip(slots, slots[1:]):
        assert abs(far.center().x - near.center().x) - template.PIN_LENGTH >= template.TRACK_SPACE


def test_first_slots_hold_the_ring_pins():
    width = 5 * template.SITE_WIDTH
    assert template.pin_slot(width, "left", 0) == template.ring_pin(width, "left")
    assert template.pin_slot(width, "right", 0) == template.ring_pin(width, "right")
    assert template.ring_pin(width, "left").left == template.PIN_INSET
    assert template.ring_pin(width, "right").right == width - template.PIN_INSET


@pytest.mark.parametrize("sites", [2, 5, 6, 9])
@pytest.mark.parametrize("side", ["left", "right"])
def test_a_vertical_metal3_track_crosses_each_slot_with_room_for_a_via2(sites, side):
    # The platform's vertical Metal3 tracks lie on every site edge of a row that starts on their grid
    width = sites * template.SITE_WIDTH
    reach = via2_pad_reach()
    for slot in template.pin_slots(width, side):
        tracks = [x for x in range(0, width + 1, template.SITE_WIDTH)
                  if slot.left + reach <= x <= slot.right - reach]
        assert len(tracks) == 1, f"slot {slot} meets the tracks {tracks}"


@pytest.mark.parametrize("side", ["left", "right"])
def test_slot_past_the_last_raises(side):
    width = 6 * template.SITE_WIDTH
    count = len(template.pin_slots(width, side))
    assert template.pin_slot(width, side, count - 1)
    for index in (count, -1):
        with pytest.raises(ValueError, match="none of index"):
            template.pin_slot(width, side, index)


@pytest.mark.parametrize("side", ["left", "right"])
def test_slice_too_narrow_for_a_slot_raises(side):
    assert template.pin_slots(template.SITE_WIDTH, side) == []
    with pytest.raises(ValueError, match="0 pin slots"):
        template.pin_slot(template.SITE_WIDTH, side, 0)
    with pytest.raises(ValueError, match="sites"):
        template.pin_slot(5 * template.SITE_WIDTH + GRID, side, 0)


# ----------------------------------------------------------------------------
# Ties
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("sites", [3, 5, 8])
def test_ties_sit_inside_the_template(sites):
    width = sites * template.SITE_WIDTH
    band = template.nwell_band(width)
    substrate = template.substrate_tie_activ(width)
    nwell_tie = template.nwell_tie_activ(width)
    assert band == db.Box(template.EDGE_INSET, template.TRACK_Y, width - template.EDGE_INSET,
                          HEIGHT - template.EDGE_INSET)
    assert substrate.left == substrate.bottom == template.PSD_INSET + value("pSD.c1")
    assert (nwell_tie.left, nwell_tie.right, nwell_tie.top) == (band.left + value("NW.e"), band.right - value("NW.e"),
                                                                band.top - value("NW.e"))
    for activ in (substrate, nwell_tie):
        assert activ.height() >= TIE_HEIGHT
        assert activ.area() >= value("Act.d")


@pytest.mark.parametrize("length, height", [(TIE_HEIGHT, 410), (340, 360), (405, 305), (410, TIE_HEIGHT),
                                            (1000, TIE_HEIGHT)])
def test_tie_height_meets_the_activ_area(length, height):
    assert tie_height(length) == height
    assert length * tie_height(length) >= value("Act.d")
    assert length * (tie_height(length) - GRID) < value("Act.d") or tie_height(length) == TIE_HEIGHT


def test_tie_too_short_for_a_cont_raises():
    with pytest.raises(ValueError, match="holds no Cont"):
        tie_height(TIE_HEIGHT - GRID)


@pytest.mark.parametrize("sites", [1, 2])
def test_slice_too_narrow_for_the_ties_raises(sites):
    layout = db.Layout()
    with pytest.raises(ValueError, match="holds no Cont"):
        template.draw_ties(layout.create_cell("narrow"), sites * template.SITE_WIDTH)


# ----------------------------------------------------------------------------
# Real cells
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", sorted(SLICES))
def test_real_cell_meets_the_template(copy, name):
    assert check(copy(name)) == []


def test_given_ports_override_the_slice_table(copy):
    cell = copy("tap_fill")
    with pytest.raises(SliceError, match="no Metal2 label names the port A"):
        check(cell, ("A",))


def test_command_line_passes_the_real_cells(tmp_path, capsys):
    for name in SLICES:
        build.write(name, tmp_path)
    assert main(["--gds", str(tmp_path)]) == 0
    assert capsys.readouterr().out.count("meets the slice template") == len(SLICES)


# ----------------------------------------------------------------------------
# Site
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", sorted(SLICES))
def test_width_off_the_site_grid(copy, name):
    cell = copy(name)
    width = outline(cell).width() + GRID
    stretch(cell, width)
    assert check(cell) == [f"slice width {width} nm is no whole number of {template.SITE_WIDTH} nm sites"]


def test_width_on_the_site_grid(copy):
    cell = copy("tap_fill")
    stretch(cell, outline(cell).width() + template.SITE_WIDTH)
    assert check(cell) == []


def test_width_on_the_site_grid_with_the_output_moved_along(copy):
    cell = copy()
    width = outline(cell).width()
    stretch(cell, width + template.SITE_WIDTH)
    old, new = template.ring_pin(width, "right"), template.ring_pin(width + template.SITE_WIDTH, "right")
    move_pin(cell, "Y", old, new)
    landing = value("V1.a") + 2 * value("M2.c1")
    pad = db.Box(old.right - landing, template.TRACK_Y - landing // 2, old.right, template.TRACK_Y + landing // 2)
    swap(cell, "Metal2", pad, pad.moved(new.right - old.right, 0), purposes=("drawing",))
    assert check(cell) == []


def test_height_off_the_site(copy):
    cell = copy()
    stretch(cell, outline(cell).width(), HEIGHT + GRID)
    assert check(cell) == [f"slice height {HEIGHT + GRID} nm differs from the site height {HEIGHT} nm"]


# ----------------------------------------------------------------------------
# Rails
# ----------------------------------------------------------------------------

# Moves of the left, bottom, right and top rail edges, one step past the limit.
# Off-centre rails move into the slice so that no Metal1 passes the rail halves.
RAIL_MOVES = {
    ("VSS", "narrow"):      (0, GRID, 0, 0),
    ("VSS", "off centre"):  (0, GRID, 0, GRID),
    ("VSS", "short"):       (0, 0, -GRID, 0),
    ("VDD", "narrow"):      (0, 0, 0, -GRID),
    ("VDD", "off centre"):  (0, -GRID, 0, -GRID),
    ("VDD", "short"):       (0, 0, -GRID, 0),
}


@pytest.mark.parametrize("port, mutation", sorted(RAIL_MOVES))
@pytest.mark.parametrize("steps", [1, 0])
def test_rail(copy, port, mutation, steps):
    cell = copy()
    width = outline(cell).width()
    rail = {"VSS": template.vss_rail, "VDD": template.vdd_rail}[port](width)
    left, bottom, right, top = (steps * move for move in RAIL_MOVES[port, mutation])
    moved = db.Box(rail.left + left, rail.bottom + bottom, rail.right + right, rail.top + top)
    swap(cell, "Metal1", rail, moved)
    found = [f"the {port} rail spans y = {moved.bottom}..{moved.top} nm and x = {moved.left}..{moved.right} nm, "
             f"not y = {rail.bottom}..{rail.top} nm and x = 0..{width} nm"]
    assert check(cell) == (found if steps else [])


def test_rail_pin_without_drawn_metal(copy):
    cell = copy()
    rail = template.vss_rail(outline(cell).width())
    swap(cell, "Metal1", rail, db.Box(rail.left, rail.bottom + GRID, rail.right, rail.top), purposes=("drawing",))
    assert check(cell) == ["drawn Metal1 leaves part of the VSS rail pin bare"]


def test_rail_of_two_boxes(copy):
    cell = copy()
    rail = template.vss_rail(outline(cell).width())
    put(cell, "Metal1", db.Box(1100, rail.top, 1300, rail.top + PROBE // 2), "pin")
    assert check(cell) == ["the VSS rail is not one box"]


# ----------------------------------------------------------------------------
# Ring pins
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("port", ["A", "Y"])
@pytest.mark.parametrize("shift", [GRID, -GRID])
@pytest.mark.parametrize("steps", [1, 0])
def test_pin_off_the_track(copy, port, shift, steps):
    cell = copy()
    pin = ring_pin(cell, port)
    moved = pin.moved(0, steps * shift)
    swap(cell, "Metal2", pin, moved)
    found = [f"pin {port} spans y = {moved.bottom}..{moved.top} nm, "
             f"off the ring track at y = {pin.bottom}..{pin.top} nm"]
    assert check(cell) == (found if steps else [])


@pytest.mark.parametrize("port", ["A", "Y"])
@pytest.mark.parametrize("steps", [1, 0])
def test_pin_narrower_than_the_track(copy, port, steps):
    cell = copy()
    pin = ring_pin(cell, port)
    narrowed = db.Box(pin.left, pin.bottom, pin.right, pin.top - steps * GRID)
    swap(cell, "Metal2", pin, narrowed)
    found = [f"pin {port} spans y = {pin.bottom}..{narrowed.top} nm, "
             f"off the ring track at y = {pin.bottom}..{pin.top} nm"]
    assert check(cell) == (found if steps else [])


@pytest.mark.parametrize("port, kind", [("A", "input"), ("Y", "output")])
@pytest.mark.parametrize("shift", [GRID, -GRID])
@pytest.mark.parametrize("steps", [1, 0])
def test_pin_off_its_slot(copy, port, kind, shift, steps):
    cell = copy()
    pin = ring_pin(cell, port)
    moved = pin.moved(steps * shift, 0)
    move_pin(cell, port, pin, moved)
    found = [f"pin {port} spans x = {moved.left}..{moved.right} nm, which is no {kind} slot"]
    assert check(cell) == (found if steps else [])


@pytest.mark.parametrize("port, other, message", [("A", "Y", "input A lies in output slot 0"),
                                                  ("Y", "A", "output Y lies in input slot 0")])
def test_pin_in_a_slot_of_the_other_kind(copy, port, other, message):
    cell = copy()
    move_pin(cell, port, ring_pin(cell, port), ring_pin(cell, other))
    assert check(cell) == [message]


def test_two_pins_in_one_slot(copy):
    cell = copy()
    put(cell, "Metal2", db.Text("EN", db.Trans(ring_pin(cell, "A").center())), "text")
    assert check(cell, SLICES["cmos_inv"].PORTS + ("EN",)) == ["pins A and EN share input slot 0"]


@pytest.mark.parametrize("sites, pins", [
    (4, {"A": ("left", 0), "Y": ("right", 0)}),
    (6, {"A": ("left", 0), "EN": ("left", 1), "Y": ("right", 0)}),
    (6, {"CK": ("left", 0), "Q": ("right", 0)}),
    (6, {"CK": ("left", 0), "MC": ("left", 1), "Q": ("right", 0)}),
    (8, {"CK": ("left", 1), "MC": ("left", 0), "Q": ("right", 1)}),
])
def test_pins_in_their_slots_pass(sites, pins):
    assert framed_check(sites * template.SITE_WIDTH, pins) == []


@pytest.mark.parametrize("sites, pins, crowded", [
    (3, {"A": ("left", 0), "Y": ("right", 0)}, ("A", "Y")),
    (5, {"A": ("left", 0), "EN": ("left", 1), "Y": ("right", 0)}, ("EN", "Y")),
    (7, {"CK": ("left", 0), "MC": ("left", 1), "Q": ("right", 1)}, ("MC", "Q")),
])
def test_slots_overlapping_in_a_narrow_slice_fail(sites, pins, crowded):
    width = sites * template.SITE_WIDTH
    entry, exit_ = crowded
    left, right = template.pin_slot(width, *pins[entry]), template.pin_slot(width, *pins[exit_])
    assert framed_check(width, pins) == [
        f"input slot {pins[entry][1]} at x = {left.left}..{left.right} nm and output slot {pins[exit_][1]} "
        f"at x = {right.left}..{right.right} nm lie closer than {template.TRACK_SPACE} nm",
        f"Metal2 joined to pin {entry} spans x = {left.left}..{right.right} nm, "
        f"beyond its slot at x = {left.left}..{left.right} nm",
        f"Metal2 joined to pin {exit_} spans x = {left.left}..{right.right} nm, "
        f"beyond its slot at x = {right.left}..{right.right} nm"]


def test_pin_in_a_slice_without_slots():
    layout = db.Layout()
    layout.dbu = 0.001
    cell = framed(layout, template.SITE_WIDTH, {})
    pin = db.Box(template.PIN_INSET, template.TRACK_BOTTOM,
                 template.SITE_WIDTH - template.PIN_INSET, template.TRACK_TOP)
    template.draw_pin(cell, "Metal2", pin, "A")
    assert check(cell, ("A",)) == [f"pin A spans x = {pin.left}..{pin.right} nm, which is no input slot"]


@pytest.mark.parametrize("port, side", [("A", "right"), ("Y", "left")])
@pytest.mark.parametrize("steps", [1, 0])
def test_pin_metal_beyond_its_slot(copy, port, side, steps):
    cell = copy()
    pin = ring_pin(cell, port)
    reach = steps * GRID
    if side == "right":
        spur = db.Box(pin.right - PROBE, pin.bottom - PROBE // 4, pin.right + reach, pin.top + PROBE // 4)
        spans = (pin.left, spur.right)
    else:
        spur = db.Box(pin.left - reach, pin.bottom - PROBE // 4, pin.left + PROBE, pin.top + PROBE // 4)
        spans = (spur.left, pin.right)
    put(cell, "Metal2", spur)
    found = [f"Metal2 joined to pin {port} spans x = {spans[0]}..{spans[1]} nm, "
             f"beyond its slot at x = {pin.left}..{pin.right} nm"]
    assert check(cell) == (found if steps else [])


def test_pin_of_two_boxes(copy):
    cell = copy()
    pin = ring_pin(cell, "A")
    put(cell, "Metal2", db.Box(pin.right, pin.bottom, pin.right + PROBE, pin.top - PROBE // 2), "pin")
    assert check(cell) == ["pin A is not one box"]


# ----------------------------------------------------------------------------
# Insets
# ----------------------------------------------------------------------------

# The npn13G2 tie of bicmos_inv and bicmos_en covers their right edge zone with
# pSD, so that an N+ Activ or NWell probe there is no probe of the CMOS part
DEVICE_EDGES = {(name, layer_name, "right") for name in ("bicmos_inv", "bicmos_en")
                for layer_name in ("NWell", "Activ")}


def inset_cases():
    """Every slice, layer and edge where a probe fits, which for TRANS needs a slice wider than both insets."""
    return [(name, layer_name, edge)
            for name in sorted(SLICES)
            for layer_name, (edges, limit, _) in INSETS.items()
            for edge in edges
            if (name, layer_name, edge) not in DEVICE_EDGES
            and SLICES[name].SITES * template.SITE_WIDTH >= 2 * limit + PROBE]


@pytest.mark.parametrize("name, layer_name, edge", inset_cases())
def test_inset_past_the_limit(copy, name, layer_name, edge):
    _, limit, what = INSETS[layer_name]
    cell = copy(name)
    put_probe(cell, layer_name, edge, limit - GRID)
    assert check(cell) == [f"{what} lies {limit - GRID} nm inside the {edge} edge, less than {limit} nm"]


@pytest.mark.parametrize("name, layer_name, edge", inset_cases())
def test_inset_at_the_limit(copy, name, layer_name, edge):
    _, limit, what = INSETS[layer_name]
    cell = copy(name)
    put_probe(cell, layer_name, edge, limit)
    assert check(cell) == []


@pytest.mark.parametrize("layer_name", sorted(INSETS))
@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_inset_names_the_nearest_shape(copy, layer_name, order):
    _, limit, what = INSETS[layer_name]
    cell = copy()
    for steps in order:
        put_probe(cell, layer_name, "left", limit - steps * GRID)
    assert check(cell) == [f"{what} lies {limit - 2 * GRID} nm inside the left edge, less than {limit} nm"]


def test_gatpoly_near_the_side_of_tap_fill_fails(copy):
    cell = copy("tap_fill")
    put(cell, "GatPoly", db.Box(40, LOW_Y, 40 + value("Gat.a"), LOW_Y + PROBE))
    assert check(cell) == [f"GatPoly lies 40 nm inside the left edge, less than {template.GATE_INSET} nm"]


# ----------------------------------------------------------------------------
# Wide lines
# ----------------------------------------------------------------------------

# The Metal5 plate of cap_load runs along its right, bottom and top edges, so that a
# probe of the wide width at the narrow inset there joins the plate and is wide
PLATE_EDGES = {("cap_load", "Metal5", edge) for edge in ("right", "bottom", "top")}


def wide_cases(skip=()):
    return [(name, metal, edge) for name in sorted(SLICES) for metal, (edges, *_) in WIDE.items() for edge in edges
            if (name, metal, edge) not in skip]


def wide_message(metal, edge, distance, run):
    limit = WIDE[metal][1]
    return f"wide inner {metal} lies {distance} nm inside the {edge} edge over a run of {run} nm, less than {limit} nm"


@pytest.mark.parametrize("name, metal, edge", wide_cases())
@pytest.mark.parametrize("steps", [1, 0])
def test_wide_line_at_the_wide_inset(copy, name, metal, edge, steps):
    _, wide, _, rule = WIDE[metal]
    cell = copy(name)
    distance, run = wide - steps * GRID, rule.run + GRID
    put_probe(cell, metal, edge, distance, across=rule.wider + GRID, along=run)
    assert check(cell) == ([wide_message(metal, edge, distance, run)] if steps else [])


@pytest.mark.parametrize("name, metal, edge", wide_cases(skip=PLATE_EDGES))
def test_line_of_the_wide_width_at_the_narrow_inset_passes(copy, name, metal, edge):
    _, _, narrow, rule = WIDE[metal]
    cell = copy(name)
    put_probe(cell, metal, edge, narrow, across=rule.wider, along=rule.run + GRID)
    assert check(cell) == []


@pytest.mark.parametrize("name, metal, edge", sorted(PLATE_EDGES))
def test_line_of_the_wide_width_joined_to_a_wide_plate_fails(copy, name, metal, edge):
    _, _, narrow, rule = WIDE[metal]
    cell = copy(name)
    put_probe(cell, metal, edge, narrow, across=rule.wider, along=rule.run + GRID)
    assert check(cell) == [wide_message(metal, edge, narrow, rule.run + GRID)]


@pytest.mark.parametrize("name, metal, edge", wide_cases())
@pytest.mark.parametrize("steps", [1, 0])
def test_wide_run_at_the_narrow_inset(copy, name, metal, edge, steps):
    _, _, narrow, rule = WIDE[metal]
    cell = copy(name)
    run = rule.run + steps * GRID
    put_probe(cell, metal, edge, narrow, across=rule.wider + GRID, along=run)
    assert check(cell) == ([wide_message(metal, edge, narrow, run)] if steps else [])


@pytest.mark.parametrize("metal", sorted(WIDE))
@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_wide_inset_names_the_nearest_part(copy, metal, order):
    _, wide, _, rule = WIDE[metal]
    cell = copy()
    for steps, y in zip(order, (LOW_Y, HIGH_Y)):
        put_probe(cell, metal, "left", wide - steps * GRID, across=rule.wider + GRID, along=rule.run + GRID, y=y)
    assert check(cell) == [wide_message(metal, "left", wide - 2 * GRID, rule.run + GRID)]


def test_wide_metal1_line_at_the_narrow_inset_fails(copy):
    # A 0.31 um line at 90 nm from a side meets a neighbour's line at 90 nm, 0.18 um away
    cell = copy()
    run = RULES["M1.e"].run + PROBE
    put(cell, "Metal1", db.Box(template.METAL1_INSET, LOW_Y, template.METAL1_INSET + RULES["M1.e"].wider + 2 * GRID,
                               LOW_Y + run))
    assert check(cell) == [wide_message("Metal1", "left", template.METAL1_INSET, run)]


# ----------------------------------------------------------------------------
# Link band and upper layers
# ----------------------------------------------------------------------------

def link_probe(side, steps):
    """Metal3 below or above the link band, reaching into it by steps grid points."""
    band = template.link_band(5 * template.SITE_WIDTH)
    if side == "below":
        return db.Box(1000, band.bottom + steps * GRID - 2 * PROBE, 1000 + PROBE, band.bottom + steps * GRID)
    return db.Box(1000, band.top - steps * GRID, 1000 + PROBE, band.top - steps * GRID + 2 * PROBE)


@pytest.mark.parametrize("side", ["below", "above"])
@pytest.mark.parametrize("steps", [1, 0])
def test_metal3_in_the_link_band(copy, side, steps):
    cell = copy()
    box = link_probe(side, steps)
    put(cell, "Metal3", box)
    band = template.link_band(outline(cell).width())
    inside = box & band
    found = [f"Metal3 lies in the link band at x = {inside.left}..{inside.right} nm, "
             f"y = {inside.bottom}..{inside.top} nm"]
    assert check(cell) == (found if steps else [])


@pytest.mark.parametrize("name", ["Metal3", "Metal4", "Metal5", "TopMetal1", "MIM", "TopVia1", "Vmim"])
def test_upper_layer_missing_from_the_kit_raises(copy, monkeypatch, name):
    cell = copy("cap_load")
    kept = {key: source for key, source in layers.kit_layers().items() if key != f"{name}.drawing"}
    monkeypatch.setattr(layers, "kit_layers", lambda given=None: kept)
    with pytest.raises(LayerMapError, match=f"{name}.drawing"):
        check(cell)


# ----------------------------------------------------------------------------
# NWell ties
# ----------------------------------------------------------------------------

def well_place(box):
    return f"the NWell at x = {box.left}..{box.right} nm, y = {box.bottom}..{box.top} nm"


def square(center, size):
    return db.Box(center.x - size // 2, center.y - size // 2, center.x + size // 2, center.y + size // 2)


def nwell_tie_path(cell, nwell, activ):
    """An NWell island with a tie, Cont and Metal1 strap; returns the strap."""
    put(cell, "NWell", nwell)
    put(cell, "Activ", activ)
    cont = put_box(cell, "Cont", square(activ.center(), value("Cnt.a")))
    return put_box(cell, "Metal1", cont.enlarged(value("M1.c1"), value("M1.c1")))


def put_box(cell, name, box):
    put(cell, name, box)
    return box


# A second island in the lower half of tap_fill, with room for a tie
ISLAND        = db.Box(template.EDGE_INSET, 800, 3 * template.SITE_WIDTH - template.EDGE_INSET, 1700)
ISLAND_TIE    = db.Box(550, 900, 890, 1260)


def strap_cut_from_the_rail(cell, width, part):
    cut(cell, "Metal1", db.Box(0, template.nwell_tie_activ(part).top, width, template.vdd_rail(width).bottom))


def tie_activ_erased(cell, width, part):
    erase_box(cell, "Activ", template.nwell_tie_activ(part))


def tie_cont_cut(cell, width, part):
    cut(cell, "Cont", template.nwell_tie_activ(part))


# Each damage to the band's NWell tie, and what the check says of the band
TIE_DAMAGE = {
    "strap cut from the rail":  (strap_cut_from_the_rail, "holds no NWell tie joined to the VDD rail"),
    "tie Activ erased":         (tie_activ_erased,        "holds no NWell tie"),
    "tie Cont cut":             (tie_cont_cut,            "holds no NWell tie joined to the VDD rail"),
}


@pytest.mark.parametrize("damage", sorted(TIE_DAMAGE))
@pytest.mark.parametrize("name", sorted(SLICES))
def test_damaged_nwell_tie(copy, name, damage):
    cell = copy(name)
    width, part = outline(cell).width(), cmos_part(cell)
    mutation, finding = TIE_DAMAGE[damage]
    mutation(cell, width, part)
    assert check(cell) == [f"{well_place(template.nwell_band(part))} {finding}"]


def test_nwell_tie_under_gatpoly_is_no_tie(copy):
    cell = copy("tap_fill")
    width = outline(cell).width()
    put(cell, "GatPoly", template.nwell_tie_activ(width))
    assert check(cell) == [f"{well_place(template.nwell_band(width))} holds no NWell tie"]


def test_second_island_without_a_tie(copy):
    cell = copy("tap_fill")
    put(cell, "NWell", ISLAND)
    assert check(cell) == [f"{well_place(ISLAND)} holds no NWell tie"]


def test_second_island_with_an_unjoined_tie(copy):
    cell = copy("tap_fill")
    nwell_tie_path(cell, ISLAND, ISLAND_TIE)
    assert check(cell) == [f"{well_place(ISLAND)} holds no NWell tie joined to the VDD rail"]


def test_second_island_joined_through_metal1(copy):
    cell = copy("tap_fill")
    strap = nwell_tie_path(cell, ISLAND, ISLAND_TIE)
    put(cell, "Metal1", db.Box(strap.left, strap.top, strap.right, template.vdd_rail(outline(cell).width()).bottom))
    assert check(cell) == []


@pytest.mark.parametrize("vias, found", [(2, []),
                                         (1, [f"{well_place(ISLAND)} holds no NWell tie joined to the VDD rail"])])
def test_second_island_joined_through_metal2(copy, vias, found):
    cell = copy("tap_fill")
    strap = nwell_tie_path(cell, ISLAND, ISLAND_TIE)

    # The upper Via1 lands on the Metal1 that joins the band's tie to the rail
    rail = template.vdd_rail(outline(cell).width())
    cuts = [square(strap.center(), value("V1.a")),
            square(db.Point(strap.center().x, rail.bottom - PROBE), value("V1.a"))]
    for via in cuts[:vias]:
        put(cell, "Via1", via)
    put(cell, "Metal2", (cuts[0] + cuts[1]).enlarged(value("M2.c1"), value("M2.c1")))
    assert check(cell) == found


def test_each_island_is_named_once(copy):
    cell = copy("tap_fill")
    width = outline(cell).width()
    put(cell, "NWell", ISLAND)
    erase_box(cell, "Activ", template.nwell_tie_activ(width))
    assert check(cell) == [f"{well_place(ISLAND)} holds no NWell tie",
                           f"{well_place(template.nwell_band(width))} holds no NWell tie"]


# ----------------------------------------------------------------------------
# Outline
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("edge", EDGES)
def test_shape_beyond_the_outline(copy, edge):
    cell = copy()
    put_probe(cell, "Cont", edge, -GRID)
    assert check(cell) == [f"Cont.drawing reaches {GRID} nm beyond the {edge} edge"]


@pytest.mark.parametrize("edge", EDGES)
def test_shape_on_the_outline(copy, edge):
    cell = copy()
    put_probe(cell, "Cont", edge, 0)
    assert check(cell) == []


@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_outline_names_the_furthest_reach(copy, order):
    cell = copy()
    for steps in order:
        put_probe(cell, "Cont", "left", -steps * GRID)
    assert check(cell) == [f"Cont.drawing reaches {2 * GRID} nm beyond the left edge"]


@pytest.mark.parametrize("edge", ["bottom", "top"])
def test_metal1_beyond_the_rail(copy, edge):
    cell = copy()
    reach = template.RAIL_WIDTH // 2 + GRID
    put_probe(cell, "Metal1", edge, -reach)
    assert check(cell) == [f"Metal1.drawing reaches {reach} nm beyond the {edge} edge"]


@pytest.mark.parametrize("edge", ["bottom", "top"])
def test_metal1_within_the_rail(copy, edge):
    cell = copy()
    put_probe(cell, "Metal1", edge, -(template.RAIL_WIDTH // 2))
    assert check(cell) == []


@pytest.mark.parametrize("x, found", [(-GRID, ["the label note on Metal2.text lies outside the outline"]), (0, [])])
def test_label_beyond_the_outline(copy, x, found):
    cell = copy()
    shapes(cell, "Metal2", "text").insert(db.Text("note", db.Trans(x, LOW_Y)))
    assert check(cell) == found


# ----------------------------------------------------------------------------
# Garbled inputs
# ----------------------------------------------------------------------------

def no_boundary(cell):
    shapes(cell, *BOUNDARY).clear()


def notched_boundary(cell):
    box = outline(cell)
    no_boundary(cell)
    notch = db.Polygon([db.Point(0, 0), db.Point(box.right, 0), db.Point(box.right, box.top - PROBE),
                        db.Point(box.right - PROBE, box.top - PROBE), db.Point(box.right - PROBE, box.top),
                        db.Point(0, box.top)])
    shapes(cell, *BOUNDARY).insert(notch)


def missing_rail(cell):
    rail = template.vss_rail(outline(cell).width())
    for purpose in ("drawing", "pin"):
        erase(cell, "Metal1", purpose, [shape for shape in shapes(cell, "Metal1", purpose).each()
                                        if shape.box == rail])


def missing_rail_label(cell):
    erase(cell, "Metal1", "text", labels(cell, "Metal1", "VDD"))


def missing_pin_label(cell):
    erase(cell, "Metal2", "text", labels(cell, "Metal2", "A"))


def label_off_the_pin(cell):
    for shape in labels(cell, "Metal2", "Y"):
        shape.text_pos = db.Point(outline(cell).center().x, LOW_Y)


def coarse_grid(cell):
    cell.layout().dbu = GRID / 1000


@pytest.mark.parametrize("garble", [no_boundary, second_boundary, notched_boundary, moved_boundary, missing_rail,
                                    missing_rail_label, missing_pin_label, label_off_the_pin, coarse_grid])
def test_garbled_cell_raises(copy, garble):
    cell = copy()
    garble(cell)
    with pytest.raises(SliceError):
        check(cell)


def test_port_without_a_template_place_raises(copy):
    with pytest.raises(SliceError, match="Z"):
        check(copy(), SLICES["cmos_inv"].PORTS + ("Z",))


def test_unknown_cell_without_ports_raises(copy):
    cell = copy()
    cell.name = "stranger"
    with pytest.raises(SliceError, match="stranger"):
        check(cell)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def test_command_line_fails_on_a_violation(tmp_path, capsys):
    for name in SLICES:
        build.write(name, tmp_path)
    layout = db.Layout()
    layout.read(str(tmp_path / "cmos_inv.gds"))
    cell = layout.cell("cmos_inv")
    put_probe(cell, "NWell", "left", template.EDGE_INSET - GRID)
    layout.write(str(tmp_path / "cmos_inv.gds"))
    assert main(["--gds", str(tmp_path)]) == 1
    assert "cmos_inv: NWell lies" in capsys.readouterr().out


def test_command_line_fails_on_a_missing_file(tmp_path, capsys):
    build.write("cmos_inv", tmp_path)
    assert main(["--gds", str(tmp_path)]) == 2
    assert "tap_fill.gds is missing" in capsys.readouterr().err


def test_command_line_fails_on_an_unreadable_file(tmp_path, capsys):
    for name in SLICES:
        build.write(name, tmp_path)
    (tmp_path / "tap_fill.gds").write_text("no stream here\n")
    assert main(["--gds", str(tmp_path)]) == 2
    assert "tap_fill" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# Transistor rows
# ----------------------------------------------------------------------------

# Room in a 5-site slice: the NMOS from the substrate tie's pSD plus pSD.j up to
# NW.d below the NWell, the PMOS from NW.c up to pSD.i and pSD.d1 below the NWell tie
ROOM = {"nmos": 2655, "pmos": 2290}


@pytest.mark.parametrize("kind, message", [("nmos", "NMOS row"), ("pmos", "PMOS row")])
@pytest.mark.parametrize("steps", [0, 1])
def test_row_plan_at_and_past_the_room(kind, message, steps):
    width, other = 5 * template.SITE_WIDTH, 1000
    size = ROOM[kind] + steps * GRID
    sizes = (size, other) if kind == "nmos" else (other, size)
    if steps:
        with pytest.raises(ValueError, match=message):
            template.row_plan(width, *sizes)
    else:
        plan = template.row_plan(width, *sizes)
        assert plan["nmos_top"] == template.TRACK_Y - value("NW.d")
        assert plan["pmos_bottom"] == template.TRACK_Y + value("NW.c")
