# ----------------------------------------------------------------------------
# test_lef.py   LEF abstracts of the real and mutated slices
# ----------------------------------------------------------------------------

import re
from pathlib import Path

import klayout.db as db
import pytest

from jetring import build, lef, template
from jetring.layers import BOUNDARY
from jetring.slices import SLICES

from edits import labels, moved_boundary, region, second_boundary, shapes

COMMITTED = Path(__file__).resolve().parents[1] / "lef"
COMMAND   = "python -m jetring.lef"
NUMBER    = re.compile(r"-?(0|[1-9][0-9]*)(\.[0-9]*[1-9])?")


# ----------------------------------------------------------------------------
# Cells and LEF text
# ----------------------------------------------------------------------------

def abstract(cell):
    module = SLICES[cell.name]
    return lef.cell_lef(cell, module.PORTS, COMMAND, getattr(module, "LEF_CLASS", "CORE"))


def nm(text):
    return round(float(text) * 1000)


def read_macro(text):
    """SITE, SIZE, PIN order and the PIN and OBS rectangles of each metal."""
    macro = {"site": None, "size": None, "pins": [], "rects": {metal: db.Region() for metal in lef.METALS}}
    metal = None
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
        elif words[0] == "LAYER":
            metal = words[1]
        elif words[0] == "RECT":
            macro["rects"][metal].insert(db.Box(*(nm(word) for word in words[1:5])))
    return macro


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
    for name in SLICES:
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


def slanted_metal(cell):
    corners = [db.Point(1100, 1500), db.Point(1300, 1500), db.Point(1100, 1700)]
    shapes(cell, "Metal1").insert(db.Polygon(corners))


@pytest.mark.parametrize("garble, message", [(label_naming_no_port, "names no port"),
                                             (label_off_its_pin,    "lies on no pin shape"),
                                             (port_without_label,   "has no labelled pin shape"),
                                             (second_boundary,      "is not one box"),
                                             (moved_boundary,       "does not start at the origin"),
                                             (slanted_metal,        "is not Manhattan")])
def test_bad_cell_raises(copy, garble, message):
    cell = copy()
    garble(cell)
    with pytest.raises(lef.AbstractError, match=message):
        abstract(cell)
