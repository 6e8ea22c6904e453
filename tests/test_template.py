# ----------------------------------------------------------------------------
# test_template.py   slice template and its checks on real and mutated cells
# ----------------------------------------------------------------------------

import klayout.db as db
import pytest

from jetring import build, template
from jetring.layers import BOUNDARY
from jetring.rules import GRID, value
from jetring.slicecheck import EDGES, SIDES, SliceError, check, main
from jetring.slices import SLICES

from edits import labels, moved_boundary, outline, put, second_boundary, shapes

HEIGHT  = template.HEIGHT
PROBE   = 200

# Probes on the sides sit below the ring track, clear of pSD and of the pins
LOW_Y   = 2000

# Layers the inset rules read, with the limit and the name in the violation
INSETS = {
    "NWell":   (EDGES, template.EDGE_INSET,  "NWell"),
    "Activ":   (EDGES, template.EDGE_INSET,  "N+Activ"),
    "pSD":     (EDGES, template.PSD_INSET,   "pSD"),
    "Metal1":  (SIDES, template.METAL_INSET, "inner Metal1"),
    "Metal2":  (SIDES, template.PIN_INSET,   "inner Metal2"),
}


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


def probe(cell, edge, distance):
    """A PROBE square distance inside one edge of the slice, or beyond it when distance is negative."""
    box = outline(cell)
    middle = box.center().x - PROBE // 2
    return {"left":   db.Box(distance, LOW_Y, distance + PROBE, LOW_Y + PROBE),
            "right":  db.Box(box.right - distance - PROBE, LOW_Y, box.right - distance, LOW_Y + PROBE),
            "bottom": db.Box(middle, distance, middle + PROBE, distance + PROBE),
            "top":    db.Box(middle, box.top - distance - PROBE, middle + PROBE, box.top - distance)}[edge]


def put_probe(cell, name, edge, distance):
    box = probe(cell, edge, distance)
    put(cell, name, box)

    # Keep an Activ probe N+ where a substrate tie's pSD lies over it
    if name == "Activ":
        implant = shapes(cell, "pSD")
        region = db.Region(implant) - db.Region(box)
        implant.clear()
        implant.insert(region)


def stretch(cell, width, height=HEIGHT):
    """Moves the right and top edges of the outline, with the rails along the right."""
    old = outline(cell)
    swap(cell, BOUNDARY[0], old, db.Box(0, 0, width, height), purposes=(BOUNDARY[1],))
    for rail in (template.vss_rail, template.vdd_rail):
        swap(cell, "Metal1", rail(old.width()), rail(width))


def ring_pin(cell, port):
    side = "left" if port == "A" else "right"
    return template.ring_pin(outline(cell).width(), side)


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


@pytest.mark.parametrize("name", sorted(SLICES))
def test_width_on_the_site_grid(copy, name):
    cell = copy(name)
    stretch(cell, outline(cell).width() + template.SITE_WIDTH)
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


@pytest.mark.parametrize("port, side, shift", [("A", "left", -GRID), ("Y", "right", GRID)])
@pytest.mark.parametrize("steps", [1, 0])
def test_pin_inset(copy, port, side, shift, steps):
    cell = copy()
    pin = ring_pin(cell, port)
    swap(cell, "Metal2", pin, pin.moved(steps * shift, 0))
    inset = template.PIN_INSET - steps * GRID
    found = [f"pin {port} lies {inset} nm inside the {side} edge, less than {template.PIN_INSET} nm"]
    assert check(cell) == (found if steps else [])


@pytest.mark.parametrize("port, other, message", [("A", "Y", "input A lies in the right half of the slice"),
                                                  ("Y", "A", "output Y lies in the left half of the slice")])
def test_pin_on_the_wrong_side(copy, port, other, message):
    cell = copy()
    pin, target = ring_pin(cell, port), ring_pin(cell, other)
    swap(cell, "Metal2", pin, target)
    for shape in labels(cell, "Metal2", port):
        shape.text_pos = target.center()
    assert check(cell) == [message]


def test_pin_of_two_boxes(copy):
    cell = copy()
    pin = ring_pin(cell, "A")
    put(cell, "Metal2", db.Box(pin.right, pin.bottom, pin.right + PROBE, pin.top - PROBE // 2), "pin")
    assert check(cell) == ["pin A is not one box"]


# ----------------------------------------------------------------------------
# Insets
# ----------------------------------------------------------------------------

def inset_cases():
    return [(name, layer_name, edge)
            for name in sorted(SLICES)
            for layer_name, (edges, _, _) in INSETS.items()
            for edge in edges]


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


# ----------------------------------------------------------------------------
# Outline
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("edge", EDGES)
def test_shape_beyond_the_outline(copy, edge):
    cell = copy()
    put_probe(cell, "GatPoly", edge, -GRID)
    assert check(cell) == [f"GatPoly.drawing reaches {GRID} nm beyond the {edge} edge"]


@pytest.mark.parametrize("edge", EDGES)
def test_shape_on_the_outline(copy, edge):
    cell = copy()
    put_probe(cell, "GatPoly", edge, 0)
    assert check(cell) == []


@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_outline_names_the_furthest_reach(copy, order):
    cell = copy()
    for steps in order:
        put_probe(cell, "GatPoly", "left", -steps * GRID)
    assert check(cell) == [f"GatPoly.drawing reaches {2 * GRID} nm beyond the left edge"]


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
