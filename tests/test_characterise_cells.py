# ----------------------------------------------------------------------------
# test_characterise_cells.py   cell logic, arcs and process corners
# ----------------------------------------------------------------------------

import math
import re

import pytest

from jetring.characterise import cells, corners
from jetring.characterise.cells import Arc, CellError
from jetring.characterise.corners import Corner, CornerError

SLICES  = ("cmos_inv", "bicmos_inv", "ring_en", "bicmos_en", "cap_load")
NAMES   = tuple(cells.CELLS)
DRIVERS = tuple(name for name, model in cells.CELLS.items() if model.output)
PDK     = "/pdk"

TYPICAL = """
[[corner]]
name    = "typ"
process = "tt"
vdd     = 1.2
temp    = 25
"""

SLOW = """
[[corner]]
name    = "slow"
process = "ss"
vdd     = 1.08
temp    = 125
res     = "wcs"
cap     = "wcs"
hbt     = "bcs"
"""


def function_level(function, levels):
    """The Liberty function of a cell evaluated with Python's own operators."""
    expression = re.sub(r"\b(\w+)\b", lambda match: str(levels[match.group(1)]), function)
    expression = expression.replace("!", " not ").replace("&", " and ").replace("|", " or ")
    return int(eval(expression))


# ----------------------------------------------------------------------------
# Logic
# ----------------------------------------------------------------------------

def test_every_slice_is_known_by_name():
    for name in SLICES:
        assert cells.cell(name).name == name


def test_unknown_cell_raises():
    with pytest.raises(CellError, match="nokit_inv"):
        cells.cell("nokit_inv")


@pytest.mark.parametrize("name", DRIVERS)
def test_evaluate_agrees_with_the_liberty_function(name):
    model = cells.cell(name)
    for state in model.states():
        assert model.evaluate(state) == function_level(model.function, state)


def test_nand_output_is_low_only_with_both_inputs_high():
    model = cells.cell("ring_en")
    assert [model.evaluate(state) for state in model.states()] == [1, 1, 1, 0]


@pytest.mark.parametrize("name, levels", [("ring_en", {"A": 1}), ("ring_en", {"EN": 0}), ("cmos_inv", {})])
def test_evaluate_refuses_missing_levels(name, levels):
    with pytest.raises(CellError, match="no level"):
        cells.cell(name).evaluate(levels)


def test_evaluate_refuses_a_cell_without_output():
    with pytest.raises(CellError, match="no output"):
        cells.cell("cap_load").evaluate({"A": 1})


@pytest.mark.parametrize("name", NAMES)
def test_states_list_every_combination_once(name):
    model = cells.cell(name)
    states = model.states()
    assert len(states) == 2 ** len(model.inputs)
    assert len({tuple(sorted(state.items())) for state in states}) == len(states)
    assert all(set(state) == set(model.inputs) and set(state.values()) <= {0, 1} for state in states)


def test_states_put_the_first_input_slowest():
    assert cells.cell("ring_en").states() == [{"A": 0, "EN": 0}, {"A": 0, "EN": 1},
                                              {"A": 1, "EN": 0}, {"A": 1, "EN": 1}]


# ----------------------------------------------------------------------------
# Arcs
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", DRIVERS)
def test_every_arc_of_the_library_switches_its_output(name):
    model = cells.cell(name)
    assert model.arcs
    for arc in model.arcs:
        cells.check_arc(model, arc)


def test_load_has_no_arc():
    assert cells.cell("cap_load").arcs == ()


@pytest.mark.parametrize("pin, side", [("A", {"EN": 0}), ("EN", {"A": 0})])
def test_arc_whose_side_level_holds_the_output_is_refused(pin, side):
    model = cells.cell("ring_en")
    with pytest.raises(CellError, match="does not switch"):
        cells.check_arc(model, Arc(pin, 5e3, 5e3, side))


@pytest.mark.parametrize("name, arc", [
    ("cmos_inv", Arc("A", 5e3, 5e3, {}, "positive_unate")),
    ("ring_en",  Arc("EN", 5e3, 5e3, {"A": 1}, "positive_unate")),
])
def test_arc_with_the_wrong_sense_is_refused(name, arc):
    with pytest.raises(CellError, match="negative_unate, not positive_unate"):
        cells.check_arc(cells.cell(name), arc)


def test_arc_on_a_pin_that_is_no_input_is_refused():
    with pytest.raises(CellError, match="no input"):
        cells.check_arc(cells.cell("cmos_inv"), Arc("Y", 5e3, 5e3))


def test_arc_without_its_side_level_is_refused():
    with pytest.raises(CellError, match="no level for EN"):
        cells.check_arc(cells.cell("ring_en"), Arc("A", 5e3, 5e3))


# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

def limits(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    return path


def test_corners_are_read_in_file_order(tmp_path):
    typical, slow = corners.read_corners(limits(tmp_path, TYPICAL + SLOW))
    assert typical == Corner("typ", "tt", 1.2, 25.0)
    assert slow == Corner("slow", "ss", 1.08, 125.0, "wcs", "wcs", "bcs")


def test_corner_header_names_its_sections(tmp_path):
    (slow,) = corners.read_corners(limits(tmp_path, SLOW))
    models = f"{PDK}/ihp-sg13g2/libs.tech/ngspice/models"
    lines = slow.header(PDK).splitlines()
    for line in (f".lib {models}/cornerMOSlv.lib mos_ss", f".lib {models}/cornerMOShv.lib mos_ss",
                 f".lib {models}/cornerRES.lib res_wcs", f".lib {models}/cornerCAP.lib cap_wcs",
                 f".lib {models}/cornerHBT.lib hbt_bcs", f".lib {models}/cornerDIO.lib dio_ss",
                 ".temp 125", ".param vdd=1.08"):
        assert line in lines


def test_spiceinit_loads_the_compiled_models_on_one_thread():
    lines = corners.spiceinit(PDK).splitlines()
    assert lines[0] == "set num_threads=1"
    assert lines[1:] == [f"osdi '{PDK}/ihp-sg13g2/libs.tech/ngspice/osdi/{name}'"
                         for name in corners.OSDI_LIBRARIES]


@pytest.mark.parametrize("text, message", [
    ("",                                                          "no corner"),
    ('kind = "cells"\n',                                          "no corner"),
    (TYPICAL.replace('process = "tt"\n', ""),                     "lacks 'process'"),
    (TYPICAL.replace("vdd     = 1.2\n", ""),                      "lacks 'vdd'"),
    (TYPICAL.replace("temp    = 25\n", ""),                       "lacks 'temp'"),
    (TYPICAL.replace('name    = "typ"\n', ""),                    "lacks 'name'"),
    (TYPICAL.replace("vdd     = 1.2", 'vdd = "high"'),            "lacks"),
    (TYPICAL.replace('"tt"', '"nokit"'),                          "process nokit"),
    (TYPICAL.replace('"tt"', '"TT"'),                             "process TT"),
    (SLOW.replace('res     = "wcs"', 'res = "nokit"'),            "spread nokit"),
    (SLOW.replace('cap     = "wcs"', 'cap = "worst"'),            "spread worst"),
    (SLOW.replace('hbt     = "bcs"', 'hbt = "nokit"'),            "spread nokit"),
    (TYPICAL.replace("vdd     = 1.2", "vdd = 0"),                 "supply 0"),
    (TYPICAL.replace("vdd     = 1.2", "vdd = -1.2"),              "supply -1.2"),
    (TYPICAL + SLOW.replace('"ss"', '"nokit"'),                   "process nokit"),
    ("[[corner]\nname = 1\n",                                     "limits.toml"),
])
def test_bad_corner_file_raises(tmp_path, text, message):
    with pytest.raises(CornerError, match=message):
        corners.read_corners(limits(tmp_path, text))


def test_missing_corner_file_raises(tmp_path):
    with pytest.raises(CornerError, match="nokit.toml"):
        corners.read_corners(tmp_path / "nokit.toml")


def test_corner_written_as_a_single_table_raises(tmp_path):
    with pytest.raises(CornerError):
        corners.read_corners(limits(tmp_path, TYPICAL.replace("[[corner]]", "[corner]")))


@pytest.mark.parametrize("supply", ["nan", "inf"])
def test_supply_that_is_no_finite_number_raises(tmp_path, supply):
    with pytest.raises(CornerError):
        corners.read_corners(limits(tmp_path, TYPICAL.replace("vdd     = 1.2", f"vdd = {supply}")))


def test_repeated_corner_name_raises(tmp_path):
    with pytest.raises(CornerError):
        corners.read_corners(limits(tmp_path, TYPICAL + TYPICAL.replace('"tt"', '"ss"')))


def test_supply_just_above_zero_is_kept(tmp_path):
    (corner,) = corners.read_corners(limits(tmp_path, TYPICAL.replace("vdd     = 1.2", "vdd = 1e-9")))
    assert corner.vdd == 1e-9 and math.isfinite(corner.vdd)
