# ----------------------------------------------------------------------------
# test_lef.py   LEF abstracts of the real and mutated slices
# ----------------------------------------------------------------------------

import re
from pathlib import Path

import klayout.db as db
import pytest

from jetring import build, lef, template
from jetring.layers import BOUNDARY
from jetring.rules import GRID, value
from jetring.arrays import ARRAYS
from jetring.slices import SLICES

from edits import labels, moved_boundary, region, second_boundary, shapes

COMMITTED = Path(__file__).resolve().parents[1] / "lef"
CASES     = Path(__file__).parent / "cases" / "lef"
COMMAND   = "python -m jetring.lef"
NUMBER    = re.compile(r"-?(0|[1-9][0-9]*)(\.[0-9]*[1-9])?")
WIDTH     = 5 * template.SITE_WIDTH
LANDING   = value("V1.a") + 2 * value("M2.c1")


# ----------------------------------------------------------------------------
# Cells and LEF text
# ----------------------------------------------------------------------------

def abstract(cell):
    module = SLICES[cell.name]
    return lef.cell_lef(cell, module.PORTS, COMMAND, getattr(module, "LEF_CLASS", "CORE"))


def nm(text):
    return round(float(text) * 1000)


def read_macro(text):
    """SITE, SIZE, PIN order, and the rectangles of each metal in all, in each PIN and in OBS."""
    macro = {"site": None, "size": None, "pins": [], "rects": {metal: db.Region() for metal in lef.METALS},
             "ports": {}, "obs": {metal: db.Region() for metal in lef.METALS}}
    metal, owner = None, None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "SITE" and line.startswith("  "):
            macro["site"] = words[1]
        elif words[0] == "SIZE":
            macro["size"] = (nm(words[1]), nm(words[3]))
        elif words[0] == "PIN":
            macro["pins"].append(words[1])
            owner = macro["ports"].setdefault(words[1], {metal: db.Region() for metal in lef.METALS})
        elif words[0] == "OBS":
            owner = macro["obs"]
        elif words[0] == "LAYER":
            metal = words[1]
        elif words[0] == "RECT":
            box = db.Box(*(nm(word) for word in words[1:5]))
            macro["rects"][metal].insert(box)
            owner[metal].insert(box)
    return macro


def signal_ports(name):
    return [port for port in SLICES[name].PORTS if not lef.is_rail(port)]


def labelled_pin(cell, metal, port):
    pins = region(cell, metal, "pin")
    found = db.Region()
    for label in labels(cell, metal, port):
        found += pins.interacting(db.Region(db.Box(label.text_pos, label.text_pos + db.Vector(1, 1))))
    return found


# ----------------------------------------------------------------------------
# Real cells
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", sorted(SLICES))
def test_macro_names_the_site(copy, name):
    assert read_macro(abstract(copy(name)))["site"] == template.SITE_NAME


@pytest.mark.parametrize("name", sorted(SLICES))
def test_size_equals_the_boundary(copy, name):
    cell = copy(name)
    boundary = region(cell, *BOUNDARY).bbox()
    assert read_macro(abstract(cell))["size"] == (boundary.width(), boundary.height())


@pytest.mark.parametrize("name", sorted(SLICES))
def test_pins_follow_the_ports(copy, name):
    assert read_macro(abstract(copy(name)))["pins"] == list(SLICES[name].PORTS)


@pytest.mark.parametrize("name", sorted(SLICES))
@pytest.mark.parametrize("metal", lef.METALS)
@pytest.mark.parametrize("purpose", ["drawing", "pin"])
def test_metal_lies_under_pin_or_obs(copy, name, metal, purpose):
    cell = copy(name)
    covered = read_macro(abstract(cell))["rects"][metal]
    assert (region(cell, metal, purpose) - covered).is_empty()


@pytest.mark.parametrize("name", sorted(SLICES))
def test_track_band_lies_under_pin_or_obs(copy, name):
    cell = copy(name)
    band = db.Region(template.track_band(region(cell, *BOUNDARY).bbox().width()))
    assert (band - read_macro(abstract(cell))["rects"]["Metal2"]).is_empty()


@pytest.mark.parametrize("name", sorted(SLICES))
def test_written_abstract_passes_the_writer_checks(copy, name):
    macro = read_macro(abstract(copy(name)))
    lef.check(name, macro["ports"], macro["obs"], lef.via2_pad())


@pytest.mark.parametrize("name", sorted(SLICES))
@pytest.mark.parametrize("metal", lef.METALS)
def test_signal_pin_covers_its_drawn_net(copy, name, metal):
    cell = copy(name)
    ports = read_macro(abstract(cell))["ports"]
    for port in signal_ports(name):
        net = region(cell, metal).merged().interacting(labelled_pin(cell, metal, port))
        assert (net ^ ports[port][metal]).is_empty(), port


def test_inverter_pins_hold_their_via1_landings(copy):
    cell = copy()
    ports = read_macro(abstract(cell))["ports"]
    assert (region(cell, "Metal2") - ports["A"]["Metal2"] - ports["Y"]["Metal2"]).is_empty()
    for port in ("A", "Y"):
        assert region(cell, "Via1").inside(ports[port]["Metal2"]).count() == 1, port


@pytest.mark.parametrize("name", sorted(SLICES))
@pytest.mark.parametrize("rail", ["VDD", "VSS"])
def test_rail_pin_is_its_labelled_shape(copy, name, rail):
    cell = copy(name)
    ports = read_macro(abstract(cell))["ports"]
    assert (ports[rail]["Metal1"] ^ labelled_pin(cell, "Metal1", rail)).is_empty()
    assert ports[rail]["Metal2"].is_empty()


@pytest.mark.parametrize("name", sorted(SLICES))
@pytest.mark.parametrize("metal", lef.METALS)
def test_no_obstruction_overlaps_a_pin(copy, name, metal):
    macro = read_macro(abstract(copy(name)))
    for port, metals in macro["ports"].items():
        assert (metals[metal] & macro["obs"][metal]).is_empty(), port


@pytest.mark.parametrize("name", sorted(SLICES))
def test_signal_pins_hold_the_via2_pad(copy, name):
    macro = read_macro(abstract(copy(name)))
    for port in signal_ports(name):
        assert lef.fits(macro["ports"][port]["Metal2"], lef.via2_pad()), port


@pytest.mark.parametrize("nm_value, text", [(0, "0"), (1000, "1"), (10000, "10"), (2400, "2.4"), (7560, "7.56"),
                                            (105, "0.105"), (-220, "-0.22"), (1, "0.001"), (-1000, "-1")])
def test_microns_drop_trailing_zeros(nm_value, text):
    assert lef.microns(nm_value) == text


@pytest.mark.parametrize("name", sorted(SLICES))
def test_numbers_print_without_trailing_zeros(copy, name):
    for word in abstract(copy(name)).split():
        if re.match(r"-?[0-9]", word):
            assert NUMBER.fullmatch(word), word


def test_site_lef_gives_the_site_size():
    text = lef.site_lef(COMMAND)
    assert f"SITE {template.SITE_NAME}" in text
    assert f"SIZE {lef.microns(template.SITE_WIDTH)} BY {lef.microns(template.HEIGHT)} ;" in text


def test_committed_lef_equals_a_fresh_run(tmp_path):
    gds, out = tmp_path / "gds", tmp_path / "lef"
    for name in [*SLICES, *ARRAYS]:
        build.write(name, gds)
    assert lef.main(["--gds", str(gds), "--out", str(out)]) == 0
    fresh = sorted(path.name for path in out.glob("*.lef"))
    assert sorted(path.name for path in COMMITTED.glob("*.lef")) == fresh
    for file_name in fresh:
        assert (COMMITTED / file_name).read_text() == (out / file_name).read_text(), file_name


# ----------------------------------------------------------------------------
# Failures
# ----------------------------------------------------------------------------

def label_naming_no_port(cell):
    pin = template.ring_pin(region(cell, *BOUNDARY).bbox().width(), "left")
    shapes(cell, "Metal2", "text").insert(db.Text("Z", db.Trans(pin.center())))


def label_off_its_pin(cell):
    for shape in labels(cell, "Metal2", "Y"):
        shape.text_pos = db.Point(shape.text_pos.x, template.TRACK_Y - 1000)


def port_without_label(cell):
    for shape in labels(cell, "Metal2", "Y"):
        shapes(cell, "Metal2", "text").erase(shape)


def landing_pads_removed(cell):
    drawn = shapes(cell, "Metal2")
    for shape in list(drawn.each()):
        if shape.bbox().height() != template.TRACK_WIDTH:
            drawn.erase(shape)


def pins_bridged(cell):
    left, right = template.ring_pin(WIDTH, "left"), template.ring_pin(WIDTH, "right")
    shapes(cell, "Metal2").insert(db.Box(left.right, left.bottom, right.left, right.top))


def slanted_metal(cell):
    corners = [db.Point(1100, 1500), db.Point(1300, 1500), db.Point(1100, 1700)]
    shapes(cell, "Metal1").insert(db.Polygon(corners))


@pytest.mark.parametrize("garble, message", [(label_naming_no_port, "names no port"),
                                             (label_off_its_pin,    "lies on no pin shape"),
                                             (port_without_label,   "has no labelled pin shape"),
                                             (second_boundary,      "is not one box"),
                                             (moved_boundary,       "does not start at the origin"),
                                             (slanted_metal,        "is not Manhattan"),
                                             (landing_pads_removed, "has no room for a"),
                                             (pins_bridged,         "share metal on Metal2")])
def test_bad_cell_raises(copy, garble, message):
    cell = copy()
    garble(cell)
    with pytest.raises(lef.AbstractError, match=message):
        abstract(cell)


# ----------------------------------------------------------------------------
# Obstructions against pins
# ----------------------------------------------------------------------------

def inverter_pin():
    """The pin A of cmos_inv: its ring pin and its Via1 landing pad."""
    pin = template.ring_pin(WIDTH, "left")
    pad = db.Box(pin.left, template.TRACK_Y - LANDING // 2, pin.left + LANDING, template.TRACK_Y + LANDING // 2)
    return db.Region(pin) + db.Region(pad)


def beside(box, side, shift):
    """A 300 nm obstruction that abuts the box on one side, moved shift nm into it."""
    if side == "left":
        return db.Box(box.left - 300 + shift, box.bottom, box.left + shift, box.top)
    if side == "right":
        return db.Box(box.right - shift, box.bottom, box.right + 300 - shift, box.top)
    if side == "below":
        return db.Box(box.left, box.bottom - 300 + shift, box.right, box.bottom + shift)
    return db.Box(box.left, box.top - shift, box.right, box.top + 300 - shift)


def check_one(pin, obstruction, metal="Metal2", port="A"):
    lef.check("probe", {port: {metal: pin}}, {metal: db.Region(obstruction)}, lef.via2_pad())


@pytest.mark.parametrize("side", ["left", "right", "below", "above"])
def test_obstruction_abutting_a_pin_passes(side):
    pin = inverter_pin()
    check_one(pin, beside(pin.bbox(), side, 0))


@pytest.mark.parametrize("side", ["left", "right", "below", "above"])
def test_obstruction_one_grid_step_into_a_pin_fails(side):
    pin = inverter_pin()
    with pytest.raises(lef.AbstractError, match="obstruction on Metal2 overlaps the pin A"):
        check_one(pin, beside(pin.bbox(), side, GRID))


def test_obstruction_one_grid_step_into_a_rail_fails():
    rail = template.vss_rail(WIDTH)
    check_one(db.Region(rail), beside(rail, "above", 0), "Metal1", "VSS")
    with pytest.raises(lef.AbstractError, match="obstruction on Metal1 overlaps the pin VSS"):
        check_one(db.Region(rail), beside(rail, "above", GRID), "Metal1", "VSS")


def test_obstruction_on_another_metal_passes():
    pin = inverter_pin()
    lef.check("probe", {"A": {"Metal2": pin}}, {"Metal1": pin.dup()}, lef.via2_pad())


# ----------------------------------------------------------------------------
# Via2 pad inside a pin
# ----------------------------------------------------------------------------

def pin_of(width, height):
    return db.Region(db.Box(1000, 1000, 1000 + width, 1000 + height))


@pytest.mark.parametrize("width, height", [(290, 210), (210, 290), (290, 290), (720, 210)])
def test_pin_holding_the_via2_pad_passes(width, height):
    lef.check("probe", {"A": {"Metal2": pin_of(width, height)}}, {}, (290, 210))


@pytest.mark.parametrize("width, height", [(290 - GRID, 210), (290, 210 - GRID), (210 - GRID, 290),
                                           (210, 290 - GRID), (290 - GRID, 290 - GRID), (720, 200)])
def test_pin_one_grid_step_too_small_fails(width, height):
    with pytest.raises(lef.AbstractError, match="the pin A has no room for a 0.29 x 0.21 um Metal2 pad"):
        lef.check("probe", {"A": {"Metal2": pin_of(width, height)}}, {}, (290, 210))


@pytest.mark.parametrize("width, height", [(289, 210), (290, 209), (209, 290), (210, 289)])
def test_pin_one_database_unit_too_small_fails(width, height):
    assert not lef.fits(pin_of(width, height), (290, 210))


def test_pin_without_metal2_fails():
    with pytest.raises(lef.AbstractError, match="the pin A has no room"):
        lef.check("probe", {"A": {"Metal1": pin_of(290, 290)}}, {}, (290, 210))


def test_ring_pin_alone_fails_and_with_its_landing_pad_passes():
    pad = lef.via2_pad()
    assert not lef.fits(db.Region(template.ring_pin(WIDTH, "left")), pad)
    assert lef.fits(inverter_pin(), pad)


def test_pad_fits_across_abutting_pieces():
    pieces = db.Region(db.Box(0, 0, 145, 210)) + db.Region(db.Box(145, 0, 290, 210))
    assert lef.fits(pieces, (290, 210))


def test_pad_does_not_fit_across_a_gap():
    pieces = db.Region(db.Box(0, 0, 145, 210)) + db.Region(db.Box(145 + GRID, 0, 290 + GRID, 210))
    assert not lef.fits(pieces, (290, 210))


def test_pad_does_not_fit_around_a_corner():
    corner = db.Region(db.Box(0, 0, 290, 105)) + db.Region(db.Box(0, 0, 105, 290))
    assert not lef.fits(corner, (290, 210))


# ----------------------------------------------------------------------------
# Technology LEF
# ----------------------------------------------------------------------------

def test_kit_technology_lef_gives_the_smallest_via2_pad():
    assert sorted(lef.via2_pad()) == [210, 290]


@pytest.mark.parametrize("case", ["small_pad_first.lef", "small_pad_last.lef"])
def test_smallest_pad_is_taken_in_either_order(case):
    assert lef.via2_pad(CASES / case) == (290, 210)


@pytest.mark.parametrize("pads", [[(290, 210), (250, 250)], [(250, 250), (290, 210)]])
def test_smallest_pad_is_the_least_area(pads):
    assert lef.smallest_pad(pads) == (290, 210)


@pytest.mark.parametrize("case, message", [("empty.lef",             "defines no via with a Via2 cut"),
                                           ("no_via2.lef",           "defines no via with a Via2 cut"),
                                           ("short_rect.lef",        "unreadable RECT line"),
                                           ("word_in_rect.lef",      "'top' is no number"),
                                           ("fraction_of_nm.lef",    "no whole number of nanometres"),
                                           ("empty_rect.lef",        "is empty"),
                                           ("no_metal2_pad.lef",     "has a Via2 cut and no Metal2 pad"),
                                           ("no_end.lef",            "has no END"),
                                           ("unknown_statement.lef", "unreadable line in the VIA Via2_XX")])
def test_garbled_technology_lef_fails(case, message):
    with pytest.raises(lef.AbstractError, match=message):
        lef.via2_pad(CASES / case)


def test_missing_technology_lef_fails(tmp_path):
    with pytest.raises(lef.AbstractError, match="can't be read"):
        lef.via2_pad(tmp_path / "nokit.lef")


def test_binary_technology_lef_fails(tmp_path):
    path = tmp_path / "binary.lef"
    path.write_bytes(bytes(range(128, 256)))
    with pytest.raises(lef.AbstractError, match="can't be read"):
        lef.via2_pad(path)


def test_kit_without_technology_lef_fails(tmp_path, monkeypatch):
    (tmp_path / "ihp-sg13g2").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(lef.AbstractError, match="can't be read"):
        lef.via2_pad()


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(lef.AbstractError, match="the kit is missing"):
        lef.via2_pad()


def test_writer_without_technology_lef_fails(copy, tmp_path, monkeypatch):
    cell = copy()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(lef.AbstractError, match="the kit is missing"):
        abstract(cell)
