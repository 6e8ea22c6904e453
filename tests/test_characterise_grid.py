# ----------------------------------------------------------------------------
# test_characterise_grid.py   interpolation and grid bounds
# ----------------------------------------------------------------------------

import math

import pytest

from jetring.characterise import grid
from jetring.characterise.grid import GridError

# A 3 by 2 table on indices of unequal steps, every entry distinct
SLEWS = (1.0, 2.0, 4.0)
LOADS = (10.0, 20.0)
TABLE = [[1.0,  2.0],
         [3.0,  5.0],
         [7.0, 11.0]]


def approx(expected, rel=1e-6):
    """pytest.approx without its absolute floor of 1e-12, which would pass any picosecond."""
    return pytest.approx(expected, rel=rel, abs=0)


def value(slew, load):
    return grid.interpolate(TABLE, SLEWS, LOADS, slew, load)


# ----------------------------------------------------------------------------
# Bilinear value
# ----------------------------------------------------------------------------

def test_point_in_the_middle_of_a_cell_is_the_mean_of_its_corners():
    # x = (3 - 2) / (4 - 2) = 0.5, y = (15 - 10) / (20 - 10) = 0.5
    assert value(3.0, 15.0) == approx((3 + 5 + 7 + 11) / 4)


def test_point_off_centre_takes_unequal_weights():
    # x = 0.5 between slews 1 and 2, y = 0.2 between loads 10 and 20
    expected = 0.5 * 0.8 * 1 + 0.5 * 0.8 * 3 + 0.5 * 0.2 * 2 + 0.5 * 0.2 * 5
    assert value(1.5, 12.0) == approx(expected)
    assert expected == approx(2.3)


def test_point_on_an_inner_slew_is_linear_in_load():
    assert value(2.0, 17.5) == approx(3 + 0.75 * (5 - 3))


@pytest.mark.parametrize("i", range(len(SLEWS)))
@pytest.mark.parametrize("j", range(len(LOADS)))
def test_grid_point_gives_its_table_value(i, j):
    assert value(SLEWS[i], LOADS[j]) == TABLE[i][j]


# ----------------------------------------------------------------------------
# Bounds
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("slew, load, expected", [
    (SLEWS[0],  LOADS[0],  TABLE[0][0]),
    (SLEWS[0],  LOADS[-1], TABLE[0][-1]),
    (SLEWS[-1], LOADS[0],  TABLE[-1][0]),
    (SLEWS[-1], LOADS[-1], TABLE[-1][-1]),
])
def test_corner_of_the_grid_gives_the_corner_value(slew, load, expected):
    assert value(slew, load) == expected


@pytest.mark.parametrize("slew, load", [
    (math.nextafter(SLEWS[0], -math.inf),  LOADS[0]),
    (math.nextafter(SLEWS[-1], math.inf),  LOADS[0]),
    (SLEWS[0],                             math.nextafter(LOADS[0], -math.inf)),
    (SLEWS[0],                             math.nextafter(LOADS[-1], math.inf)),
    (math.nan,                             LOADS[0]),
    (SLEWS[0],                             math.nan),
])
def test_point_just_outside_the_grid_raises(slew, load):
    with pytest.raises(GridError, match="outside"):
        value(slew, load)


@pytest.mark.parametrize("slews", [(1.0,), (1.0, 1.0, 2.0), (2.0, 1.0, 4.0)])
def test_index_that_does_not_rise_raises(slews):
    table = [[0.0, 0.0]] * len(slews)
    with pytest.raises(GridError, match="does not rise"):
        grid.interpolate(table, slews, LOADS, slews[0], LOADS[0])


@pytest.mark.parametrize("table", [TABLE[:2], [row[:1] for row in TABLE], TABLE[:2] + [[7.0, 11.0, 13.0]]])
def test_table_that_does_not_fit_its_indices_raises(table):
    with pytest.raises(GridError, match="does not fit"):
        grid.interpolate(table, SLEWS, LOADS, 2.0, 15.0)


# ----------------------------------------------------------------------------
# Library grid
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("index", [grid.SLEWS, grid.LOADS])
def test_library_index_rises(index):
    assert all(b > a for a, b in zip(index, index[1:]))


@pytest.mark.parametrize("index", [grid.SLEWS, grid.LOADS])
def test_midpoints_lie_strictly_inside_each_interval(index):
    middles = grid.midpoints(index)
    assert len(middles) == len(index) - 1
    for low, middle, high in zip(index, middles, index[1:]):
        assert low < middle < high
        assert middle == approx(math.sqrt(low * high))


# ----------------------------------------------------------------------------
# Held grids
# ----------------------------------------------------------------------------

def test_held_grid_ends_at_the_cells_slowest_slew():
    assert grid.held(SLEWS, 2.0) == (1.0, 2.0)


@pytest.mark.parametrize("limit", [None, 4.0, 8.0])
def test_held_grid_without_a_lower_limit_is_the_whole_index(limit):
    assert grid.held(SLEWS, limit) == SLEWS


@pytest.mark.parametrize("limit", [1.5, math.nextafter(2.0, math.inf), math.nextafter(2.0, -math.inf)])
def test_held_grid_refuses_a_limit_between_points(limit):
    with pytest.raises(GridError, match="no point"):
        grid.held(SLEWS, limit)
