# ----------------------------------------------------------------------------
# test_characterise_liberty.py   Liberty text written and read back
# ----------------------------------------------------------------------------

import re

import pytest

from jetring.characterise import cells, liberty
from jetring.characterise.corners import Corner
from jetring.characterise.liberty import LibertyError
from jetring.characterise.tables import ArcFigures

CORNER = Corner("slow", "ss", 1.08, 125.0, "wcs", "wcs", "wcs")
NAME   = "jetring_slow"
SLEWS  = (0.01, 0.05, 0.2)
LOADS  = (0.002, 0.012)

# Table values of four decimals print in full and read back to the same float
OFFSET = {"cell_rise": 0.1, "rise_transition": 0.2, "cell_fall": 0.3, "fall_transition": 0.4,
          "rise_power": -0.5, "fall_power": 0.6}

MACROS = """\
MACRO cmos_inv
  CLASS CORE ;
  SIZE 9.6 BY 7.56 ;
END cmos_inv

MACRO ring_en
  CLASS CORE ;
  SIZE 12.48 BY 7.56 ;
END ring_en
"""

# A small hand-written library: one timing and one internal power group
SMALL = """\
library (small) {
  cell (c) {
    pin (Y) {
      timing () {
        related_pin : "A";
        cell_rise (t) {
          index_1 ("1, 2");
          index_2 ("10, 20, 30");
          values ( "1, 2, 3", "4, 5, 6" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (t) {
          index_1 ("1, 2");
          index_2 ("10, 20, 30");
          values ( "7, 8, 9", "10, 11, 12" );
        }
      }
    }
  }
}
"""


def table_of(cell_number, pin_number, name):
    return [[round(0.01 * (1 + i) + 0.001 * j + 0.0001 * (cell_number + 2 * pin_number) + OFFSET[name], 4)
             for j in range(len(LOADS))] for i in range(len(SLEWS))]


def condition(model, state):
    return "&".join(pin if state[pin] else f"!{pin}" for pin in model.inputs)


def entry(cell_number, name):
    model = cells.cell(name)
    leakage = [(condition(model, state), state, 100.0 * (1 + number), 0.0)
               for number, state in enumerate(model.states())]
    arcs = [ArcFigures(arc.pin, arc.sense, dict(arc.side),
                       {table: table_of(cell_number, pin_number, table) for table in OFFSET})
            for pin_number, arc in enumerate(model.arcs)]
    capacitance = {pin: (0.002 + 0.001 * number, 0.003 + 0.001 * number)
                   for number, pin in enumerate(model.inputs)}
    return model, 10.0 + cell_number, leakage, arcs, capacitance


ENTRIES = [entry(0, "ring_en"), entry(1, "cap_load"), entry(2, "cmos_inv")]


def expected_tables():
    found = {}
    for cell_number, (model, _, _, arcs, _) in enumerate(ENTRIES):
        for pin_number, figures in enumerate(arcs):
            for table in OFFSET:
                found[(model.name, figures.pin, table)] = (SLEWS, LOADS, table_of(cell_number, pin_number, table))
    return found


@pytest.fixture(scope="module")
def text():
    return liberty.library(NAME, CORNER, SLEWS, LOADS, ENTRIES)


def header_value(text, key):
    return re.search(rf"^  {key} : ([^;]+);", text, re.M).group(1)


# ----------------------------------------------------------------------------
# Round trip
# ----------------------------------------------------------------------------

def test_tables_read_back_equal_those_written(text):
    assert liberty.read_tables(text) == expected_tables()


def test_every_arc_gives_six_tables(text):
    keys = liberty.read_tables(text)
    arcs = sorted({(cell, pin) for cell, pin, _ in keys})
    assert arcs == [("cmos_inv", "A"), ("ring_en", "A"), ("ring_en", "EN")]
    assert len(keys) == 3 * 6


def test_written_braces_balance(text):
    depth = 0
    for character in text:
        depth += {"{": 1, "}": -1}.get(character, 0)
        assert depth >= 0
    assert depth == 0


def test_pin_capacitance_reads_back_as_the_mean_of_rise_and_fall(text):
    pins = liberty.read_pins(text)
    assert pins == {("ring_en", "A"): 0.0025, ("ring_en", "EN"): 0.0035,
                    ("cap_load", "A"): 0.0025, ("cmos_inv", "A"): 0.0025}


def test_leakage_reads_back_by_condition(text):
    leakage = liberty.read_leakage(text)
    assert leakage[("ring_en", "!A&!EN")] == 100 and leakage[("ring_en", "A&EN")] == 400
    assert leakage[("cmos_inv", "!A")] == 100 and leakage[("cmos_inv", "A")] == 200


def test_cell_leakage_is_the_mean_of_its_states(text):
    means = re.findall(r"^    cell_leakage_power : ([^;]+);", text, re.M)
    assert [float(mean) for mean in means] == [250, 150, 150]


def test_header_carries_the_corner_and_the_measure_levels(text):
    assert re.search(r"^library \(jetring_slow\) \{$", text, re.M)
    assert re.search(r"^  operating_conditions \(slow\) \{$", text, re.M)
    assert header_value(text, "default_operating_conditions") == "slow"
    assert float(header_value(text, "nom_voltage")) == 1.08
    assert float(header_value(text, "nom_temperature")) == 125
    for edge in ("rise", "fall"):
        assert header_value(text, f"input_threshold_pct_{edge}") == "50"
        assert header_value(text, f"output_threshold_pct_{edge}") == "50"
        assert header_value(text, f"slew_lower_threshold_pct_{edge}") == "20"
        assert header_value(text, f"slew_upper_threshold_pct_{edge}") == "80"
    assert float(header_value(text, "default_max_transition")) == SLEWS[-1]


def test_output_pin_carries_its_function_and_largest_load(text):
    assert text.count('function : "!(A&EN)";') == 1 and text.count('function : "!A";') == 1
    assert re.findall(r"max_capacitance : ([^;]+);", text) == ["0.012", "0.012"]


def test_input_slew_of_a_held_cell_is_limited_to_its_own():
    model = cells.cell("bicmos_inv")
    assert model.max_slew is not None
    text = liberty.library(NAME, CORNER, SLEWS, LOADS, [entry(3, "bicmos_inv"), entry(0, "ring_en")])
    limits = re.findall(r"max_transition : ([^;]+);", text)
    held = [min(cells.cell(name).max_slew or SLEWS[-1], SLEWS[-1]) for name in ("bicmos_inv", "ring_en", "ring_en")]
    assert [float(limit) for limit in limits] == [SLEWS[-1], *held]


def test_numbers_print_in_six_figures_and_zero_bare():
    assert [liberty.number(value) for value in (0.0, -0.0, 1.0, 0.1234567, 1234567.0, -2.5e-05)] == [
        "0", "0", "1", "0.123457", "1.23457e+06", "-2.5e-05"]


def test_library_without_cells_raises():
    with pytest.raises(LibertyError, match="no cell"):
        liberty.library(NAME, CORNER, SLEWS, LOADS, [])


# ----------------------------------------------------------------------------
# Garbled text
# ----------------------------------------------------------------------------

def test_small_library_reads():
    assert liberty.read_tables(SMALL) == {
        ("c", "A", "cell_rise"):  ((1.0, 2.0), (10.0, 20.0, 30.0), [[1, 2, 3], [4, 5, 6]]),
        ("c", "A", "rise_power"): ((1.0, 2.0), (10.0, 20.0, 30.0), [[7, 8, 9], [10, 11, 12]]),
    }


@pytest.mark.parametrize("old, new, message", [
    ("    }\n  }\n}\n",             "    }\n",               "unbalanced braces"),
    ('"4, 5, 6"',                   '"4, 5"',                 "do not fit 2 by 3"),
    ('"4, 5, 6"',                   '"4, 5, 6, 7"',           "do not fit 2 by 3"),
    ('"4, 5, 6"',                   '"4, five, 6"',           "five is no number"),
    ('("10, 20, 30")',              '("10, 20, x30")',        "x30 is no number"),
    ('          index_2 ("10, 20, 30");\n          values ( "1', '          values ( "1', "no index_2"),
    ('        related_pin : "A";\n        cell_rise', "        cell_rise", "timing group without related_pin"),
    ('        related_pin : "A";\n        rise_power', "        rise_power", "internal_power group without"),
    ("rise_power (t)",              "cell_rise (t)",          "twice"),
])
def test_garbled_library_raises(old, new, message):
    assert old in SMALL
    with pytest.raises(LibertyError, match=re.escape(message)):
        liberty.read_tables(SMALL.replace(old, new, 1))


@pytest.mark.parametrize("end", [SMALL.index("pin (Y)"), SMALL.index("values"), len(SMALL) - 6])
def test_library_cut_short_raises(end):
    with pytest.raises(LibertyError, match="unbalanced braces"):
        liberty.read_tables(SMALL[:end])


@pytest.mark.parametrize("text", ["", "library (empty) {\n}\n", SMALL.replace("cell_rise", "cell_rize").replace(
    "rise_power", "rise_powers")])
def test_library_without_tables_raises(text):
    with pytest.raises(LibertyError, match="no table"):
        liberty.read_tables(text)


def test_values_rows_that_do_not_follow_the_indices_raise():
    with pytest.raises(LibertyError):
        liberty.read_tables(SMALL.replace('"1, 2, 3", "4, 5, 6"', '"1, 2", "3, 4", "5, 6"'))


@pytest.mark.parametrize("word", ["nan", "inf"])
def test_value_that_is_no_finite_number_raises(word):
    with pytest.raises(LibertyError):
        liberty.read_tables(SMALL.replace('"4, 5, 6"', f'"4, {word}, 6"'))


def test_stray_closing_brace_raises(text):
    garbled = text.replace("    pin (Y) {", "  }\n    pin (Y) {", 1)
    with pytest.raises(LibertyError):
        liberty.read_tables(garbled)


# ----------------------------------------------------------------------------
# Area
# ----------------------------------------------------------------------------

def test_area_is_the_size_of_the_named_macro(tmp_path):
    path = tmp_path / "cells.lef"
    path.write_text(MACROS)
    assert liberty.cell_area(path, "ring_en") == pytest.approx(12.48 * 7.56, rel=1e-12)
    assert liberty.cell_area(path, "cmos_inv") == pytest.approx(9.6 * 7.56, rel=1e-12)


@pytest.mark.parametrize("text, name, message", [
    (MACROS.replace("  SIZE 12.48 BY 7.56 ;\n", ""), "ring_en",  "MACRO ring_en has no SIZE"),
    (MACROS,                                          "bicmos_en", "no MACRO bicmos_en"),
    (MACROS.replace("END ring_en", "END"),            "ring_en",  "no MACRO ring_en"),
    (MACROS.replace("SIZE 12.48", "SIZE 1x"),         "ring_en",  "no SIZE"),
])
def test_lef_without_a_size_for_the_macro_raises(tmp_path, text, name, message):
    path = tmp_path / "cells.lef"
    path.write_text(text)
    with pytest.raises(LibertyError, match=message):
        liberty.cell_area(path, name)


def test_missing_lef_raises(tmp_path):
    with pytest.raises(LibertyError, match="nokit.lef"):
        liberty.cell_area(tmp_path / "nokit.lef", "cmos_inv")


@pytest.mark.parametrize("rows", [len(SLEWS) - 1, len(SLEWS) + 1])
def test_table_that_does_not_fit_its_cells_grid_raises(rows):
    model, area, leakage, arcs, capacitance = entry(0, "ring_en")
    arcs[0].tables["cell_rise"] = [[0.1] * len(LOADS)] * rows
    with pytest.raises(LibertyError, match=f"{rows} rows do not fit {len(SLEWS)} slews"):
        liberty.library(NAME, CORNER, SLEWS, LOADS, [(model, area, leakage, arcs, capacitance)])
