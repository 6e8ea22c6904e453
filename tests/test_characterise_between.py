# ----------------------------------------------------------------------------
# test_characterise_between.py   table error allowance and worst point
# ----------------------------------------------------------------------------

import pytest

from jetring.characterise import between, cells
from jetring.characterise.between import BetweenError, Miss
from jetring.characterise.grid import GridError

KEY    = ("cmos_inv", "A", "cell_rise")
SLEWS  = (0.01, 0.04)
LOADS  = (0.002, 0.012)
TABLE  = [[0.010, 0.030],
          [0.020, 0.060]]
TABLES = {KEY: (SLEWS, LOADS, TABLE)}

# A figure large enough that 5% of it exceeds the 1 ps floor, and one small
# enough that the floor sets the allowance
LARGE  = 0.1
SMALL  = 0.01


def approx(expected, rel=1e-6):
    """pytest.approx without its absolute floor of 1e-12, which would pass any picosecond."""
    return pytest.approx(expected, rel=rel, abs=0)


def miss(table_value, ngspice, slew=0.02, load=0.005):
    return Miss(KEY, slew, load, table_value, ngspice)


# ----------------------------------------------------------------------------
# Allowance
# ----------------------------------------------------------------------------

def test_share_and_floor_are_five_percent_and_one_picosecond():
    assert between.SHARE == 0.05
    assert between.FLOOR_NS == 0.001


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("factor, over", [(1.01, True), (0.99, False)])
def test_table_value_about_five_percent_off(sign, factor, over):
    found = miss(LARGE * (1 + sign * between.SHARE * factor), LARGE)
    assert found.error == approx(factor)
    assert (found.error > 1) == over


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("factor, over", [(1.01, True), (0.99, False)])
def test_table_value_about_one_picosecond_off_a_short_figure(sign, factor, over):
    found = miss(SMALL + sign * between.FLOOR_NS * factor, SMALL)
    assert found.error == approx(factor)
    assert (found.error > 1) == over


def test_floor_gives_way_to_the_share_where_they_meet():
    meeting = between.FLOOR_NS / between.SHARE
    assert miss(meeting * 1.05, meeting).error == approx(1)
    assert miss(2 * meeting * 1.05, 2 * meeting).error == approx(1)
    assert miss(meeting / 2 + between.FLOOR_NS, meeting / 2).error == approx(1)


def test_negative_figure_is_measured_on_its_magnitude():
    assert miss(-LARGE * 1.0505, -LARGE).error == approx(1.01)


# ----------------------------------------------------------------------------
# Worst of several
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("errors, expected", [
    ((2.0, 0.5, 1.0), 0),
    ((0.5, 1.0, 2.0), 2),
    ((0.5, 2.0, 1.0), 1),
    ((1.0, 1.0, 0.5), 0),
    ((0.5, 1.5, 1.5), 1),
    ((0.7,),          0),
])
def test_worst_takes_the_largest_error_and_the_first_of_equals(errors, expected):
    misses = [miss(LARGE * (1 + between.SHARE * error), LARGE, slew=0.01 + 0.001 * number)
              for number, error in enumerate(errors)]
    assert between.worst(misses) is misses[expected]


def test_worst_of_nothing_raises():
    with pytest.raises(BetweenError, match="nothing compared"):
        between.worst([])


# ----------------------------------------------------------------------------
# Comparison at a point
# ----------------------------------------------------------------------------

def test_compare_reads_the_table_bilinearly():
    # x = (0.025 - 0.01) / 0.03 = 0.5, y = (0.0045 - 0.002) / 0.01 = 0.25
    found = between.compare(TABLES, KEY, 0.025, 0.0045, 0.02)
    expected = 0.5 * 0.75 * 0.010 + 0.5 * 0.75 * 0.020 + 0.5 * 0.25 * 0.030 + 0.5 * 0.25 * 0.060
    assert found.table_value == approx(expected)
    assert (found.table, found.slew, found.load, found.ngspice) == (KEY, 0.025, 0.0045, 0.02)


def test_compare_without_the_table_raises():
    with pytest.raises(BetweenError, match="no table cmos_inv A cell_fall"):
        between.compare(TABLES, ("cmos_inv", "A", "cell_fall"), 0.02, 0.005, 0.02)


def test_compare_outside_the_table_raises():
    with pytest.raises(GridError):
        between.compare(TABLES, KEY, 0.05, 0.005, 0.02)


# ----------------------------------------------------------------------------
# Figures of one slew's runs
# ----------------------------------------------------------------------------

def test_runs_map_to_output_edges_and_table_units():
    arc = cells.cell("ring_en").arcs[0]
    loads = (0.002, 0.012)
    rows = [[11e-12, 21e-12, 0, 0, 0], [12e-12, 22e-12, 0, 0, 1.2],
            [13e-12, 23e-12, 0, 0, 0], [14e-12, 24e-12, 0, 0, 1.2]]
    found = between.figures_of(arc, 0.05, loads, rows)
    assert [table for table, _, _ in found] == ["cell_fall", "fall_transition", "cell_rise", "rise_transition"] * 2
    assert [load for _, load, _ in found] == approx([0.002] * 4 + [0.012] * 4)
    assert [value for _, _, value in found] == approx([0.011, 0.021, 0.012, 0.022,
                                                              0.013, 0.023, 0.014, 0.024])


@pytest.mark.parametrize("count", [3, 5])
def test_runs_that_do_not_fit_the_loads_raise(count):
    arc = cells.cell("cmos_inv").arcs[0]
    with pytest.raises(BetweenError, match=f"{count} runs for 4 points"):
        between.figures_of(arc, 0.05, (0.002, 0.012), [[0.0] * 5] * count)


def test_library_that_names_no_corner_of_the_limits_fails(tmp_path, capsys):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "typ"\nprocess = "tt"\nvdd = 1.2\ntemp = 25\n')
    library = tmp_path / "jetring_nokit.lib"
    library.write_text("library (jetring_nokit) {\n  operating_conditions (nokit) {\n  }\n}\n")
    assert between.main(["--lib", str(library), "--limits", str(limits), "--work", str(tmp_path)]) == 1
    assert "no corner nokit" in capsys.readouterr().err
