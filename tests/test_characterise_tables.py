# ----------------------------------------------------------------------------
# test_characterise_tables.py   Liberty figures from hand-made run rows
# ----------------------------------------------------------------------------

import pytest

from jetring.characterise import cells, decks, tables
from jetring.characterise.cells import Arc
from jetring.characterise.corners import Corner
from jetring.characterise.tables import ArcFigures, FigureError

CORNER  = Corner("typ", "tt", 1.2, 25.0)
VDD     = CORNER.vdd
SLEWS   = (0.05, 0.1)
LOADS   = (0.002, 0.012)
LEAKAGE = {"rise": 2e-9, "fall": 3e-9}
INVERTER = cells.cell("cmos_inv")
ARC     = INVERTER.arcs[0]


def approx(expected, rel=1e-6):
    """pytest.approx without its absolute floor of 1e-12, which would pass any picosecond."""
    return pytest.approx(expected, rel=rel, abs=0)


def delay_of(i, j, edge):
    """A delay in s that tells its slew, load and output edge apart."""
    return (10 * (i + 1) + j + (0.5 if edge == "rise" else 0)) * 1e-12


def rows_by_slew(settled=None, slew=None):
    """Rows of every run in deck order; settled and slew replace one run's figures by (i, j, edge)."""
    result = []
    for i, slew_ns in enumerate(SLEWS):
        rows = []
        for run in decks.points(ARC, slew_ns * 1e-9, [load * 1e-12 for load in LOADS]):
            j = LOADS.index(round(run.load * 1e12, 6))
            edge = run.output
            value = {"delay":   delay_of(i, j, edge),
                     "slew":    2 * delay_of(i, j, edge),
                     "supply":  -(1 + j) * 1e-14,
                     "input":   (-2.4e-15 if run.input == "rise" else 2.6e-15) * (1 + i),
                     "settled": VDD if edge == "rise" else 0.0}
            if settled and settled[0] == (i, j, edge):
                value["settled"] = settled[1]
            if slew and slew[0] == (i, j, edge):
                value["slew"] = slew[1]
            rows.append([value[name] for name in decks.POINT_FIELDS])
        result.append(rows)
    return result


def figures(**changes):
    return tables.arc_figures(INVERTER, ARC, CORNER, SLEWS, LOADS, rows_by_slew(**changes), LEAKAGE)


# ----------------------------------------------------------------------------
# Delay, transition and input tables
# ----------------------------------------------------------------------------

def test_delays_land_in_their_edge_slew_and_load_in_ns():
    found = figures()
    for i in range(len(SLEWS)):
        for j in range(len(LOADS)):
            assert found.tables["cell_rise"][i][j] == approx(delay_of(i, j, "rise") * 1e9)
            assert found.tables["cell_fall"][i][j] == approx(delay_of(i, j, "fall") * 1e9)
            assert found.tables["rise_transition"][i][j] == approx(2 * delay_of(i, j, "rise") * 1e9)
            assert found.tables["fall_transition"][i][j] == approx(2 * delay_of(i, j, "fall") * 1e9)


def test_arc_keeps_its_pin_sense_and_side():
    found = figures()
    assert (found.pin, found.sense, found.side) == ("A", "negative_unate", {})


def test_input_charge_over_swing_gives_positive_capacitance_in_pf():
    found = figures()
    for i in range(len(SLEWS)):
        assert found.input_rise[i] == approx([2.4e-15 * (1 + i) / VDD * 1e12] * len(LOADS))
        assert found.input_fall[i] == approx([2.6e-15 * (1 + i) / VDD * 1e12] * len(LOADS))


def test_internal_energy_of_a_worked_point():
    # Slew 0.05 ns into 0.012 pF: the window runs 83.33 + 50 + 4 x 5.5 kohm x 32 fF = 837.33 ps.
    # The supply gives 2e-14 C, less leakage and, on the rise, the charge left on the load.
    found = figures(settled=((0, 1, "rise"), 1.19))
    window = 83.3333e-12 + 50e-12 + 704e-12
    rise = 1.2 * 2e-14 - 1.2 * 2e-9 * window - 12e-15 * 1.2 * 1.19
    fall = 1.2 * 2e-14 - 1.2 * 3e-9 * window
    assert found.tables["rise_power"][0][1] == approx(rise * 1e12, rel=1e-5)
    assert found.tables["fall_power"][0][1] == approx(fall * 1e12, rel=1e-5)


# ----------------------------------------------------------------------------
# Settling
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("edge, rail", [("rise", VDD), ("fall", 0.0)])
@pytest.mark.parametrize("side", [1, -1])
@pytest.mark.parametrize("factor, fails", [(1.01, True), (0.99, False)])
def test_output_about_two_percent_from_its_rail(edge, rail, side, factor, fails):
    # side 1 stops short of the rail, side -1 lies beyond it
    inward = 1 if edge == "fall" else -1
    settled = rail + inward * side * tables.SETTLED * VDD * factor
    if fails:
        with pytest.raises(FigureError, match=f"ends its {edge} at"):
            figures(settled=((1, 1, edge), settled))
    else:
        figures(settled=((1, 1, edge), settled))


def test_settle_share_is_two_percent():
    assert tables.SETTLED == 0.02


@pytest.mark.parametrize("value", [0.0, -1e-12])
def test_output_slew_that_is_not_positive_raises(value):
    with pytest.raises(FigureError, match="output slew"):
        figures(slew=((0, 0, "fall"), value))


def test_rows_that_do_not_fit_the_slews_raise():
    with pytest.raises(FigureError, match="1 slew rows for 2 slews"):
        tables.arc_figures(INVERTER, ARC, CORNER, SLEWS, LOADS, rows_by_slew()[:1], LEAKAGE)


def test_rows_that_do_not_fit_the_loads_raise():
    rows = rows_by_slew()
    rows[1] = rows[1][:-1]
    with pytest.raises(FigureError, match="3 runs for 2 loads"):
        tables.arc_figures(INVERTER, ARC, CORNER, SLEWS, LOADS, rows, LEAKAGE)


# ----------------------------------------------------------------------------
# Leakage
# ----------------------------------------------------------------------------

def test_leakage_states_carry_their_condition_power_and_current():
    rows = [[1e-9, 1.1e-9], [2e-9, 2.2e-9], [3e-9, 3.3e-9], [4e-9, 4.4e-9]]
    found = tables.leakage_by_state(cells.cell("ring_en"), CORNER, rows)
    assert [when for when, _, _, _ in found] == ["!A&!EN", "!A&EN", "A&!EN", "A&EN"]
    assert [state for _, state, _, _ in found] == cells.cell("ring_en").states()
    assert [power for _, _, power, _ in found] == approx([1100, 2200, 3300, 4400])
    assert [current for _, _, _, current in found] == approx([1e-9, 2e-9, 3e-9, 4e-9])


@pytest.mark.parametrize("row", [[-1.01e-9, 1e-9], [1e-9, -1.01e-9 * VDD]])
def test_sources_taking_back_just_past_the_bound_raise(row):
    with pytest.raises(FigureError, match="take back"):
        tables.leakage_by_state(INVERTER, CORNER, [[1e-9, 1e-9], row])


@pytest.mark.parametrize("row, expected", [
    ([-0.99e-9, 1e-9],           (1000.0, 0.0)),
    ([1e-9,     -0.99e-9 * VDD], (0.0,    1e-9)),
])
def test_sources_taking_back_just_inside_the_bound_read_as_zero(row, expected):
    (_, _, power, current) = tables.leakage_by_state(INVERTER, CORNER, [[1e-9, 1e-9], row])[1]
    assert (power, current) == approx(expected)


def test_leakage_rows_that_do_not_fit_the_states_raise():
    with pytest.raises(FigureError, match="3 leakage rows for 4 states"):
        tables.leakage_by_state(cells.cell("ring_en"), CORNER, [[1e-9, 1e-9]] * 3)


@pytest.mark.parametrize("pin, rise, fall", [("A", 2e-9, 4e-9), ("EN", 3e-9, 4e-9)])
def test_output_leakage_takes_the_states_of_the_arc_side_level(pin, rise, fall):
    model = cells.cell("ring_en")
    rows = [[1e-9, 0], [2e-9, 0], [3e-9, 0], [4e-9, 0]]
    states = tables.leakage_by_state(model, CORNER, rows)
    arc = next(arc for arc in model.arcs if arc.pin == pin)
    assert tables.output_leakage(model, states, arc) == {"rise": rise, "fall": fall}


def test_output_leakage_of_an_inverter_takes_low_input_for_the_rise():
    states = tables.leakage_by_state(INVERTER, CORNER, [[5e-9, 0], [7e-9, 0]])
    assert tables.output_leakage(INVERTER, states, ARC) == {"rise": 5e-9, "fall": 7e-9}


def test_output_leakage_without_both_levels_raises():
    model = cells.cell("ring_en")
    states = tables.leakage_by_state(model, CORNER, [[1e-9, 0]] * 4)
    with pytest.raises(FigureError, match="both output levels"):
        tables.output_leakage(model, states, Arc("A", 1e3, 1e3, {"EN": 0}))


# ----------------------------------------------------------------------------
# Input capacitance
# ----------------------------------------------------------------------------

def test_charge_run_gives_rise_and_fall_capacitance():
    found = tables.input_capacitance(cells.cell("cap_load"), CORNER, [[-2.4e-15], [3.6e-15]])
    assert found == {"A": approx((0.002, 0.003))}


@pytest.mark.parametrize("rows", [[[0.0], [3.6e-15]], [[2.4e-15], [3.6e-15]],
                                  [[-2.4e-15], [0.0]], [[-2.4e-15], [-3.6e-15]]])
def test_charge_of_the_wrong_sign_raises(rows):
    with pytest.raises(FigureError, match="rising"):
        tables.input_capacitance(cells.cell("cap_load"), CORNER, rows)


def test_charge_rows_that_do_not_fit_the_inputs_raise():
    with pytest.raises(FigureError, match="3 charge rows for 1 inputs"):
        tables.input_capacitance(cells.cell("cap_load"), CORNER, [[-1e-15], [1e-15], [1e-15]])


def test_pin_capacitance_picks_its_grid_point_among_unequal_neighbours():
    slews, loads = (0.025, 0.05, 0.1), (0.005, 0.012, 0.025)
    found = ArcFigures("A", "negative_unate", {},
                       input_rise=[[1, 2, 3], [4, 5, 6], [7, 8, 9]],
                       input_fall=[[11, 12, 13], [14, 15, 16], [17, 18, 19]])
    assert tables.pin_capacitance(found, slews, loads, 0.05, 0.012) == (5, 15)
    assert tables.pin_capacitance(found, slews, loads, 0.025, 0.025) == (3, 13)
    assert tables.pin_capacitance(found, slews, loads, 0.1, 0.005) == (7, 17)


def test_pin_capacitance_off_the_grid_raises():
    found = ArcFigures("A", "negative_unate", {}, input_rise=[[1]], input_fall=[[2]])
    with pytest.raises(FigureError, match="no grid point"):
        tables.pin_capacitance(found, (0.05,), (0.012,), 0.05, 0.013)
