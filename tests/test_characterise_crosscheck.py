# ----------------------------------------------------------------------------
# test_characterise_crosscheck.py   Liberty figures against second simulations
# ----------------------------------------------------------------------------

import pytest

from jetring.characterise import crosscheck
from jetring.characterise.corners import Corner
from jetring.characterise.crosscheck import FIELDS, CrosscheckError, Figure

CORNER = Corner("typ", "tt", 1.2, 25)
SLEWS  = (0.01, 0.1)
LOADS  = (0.01, 0.2)

# EN of ring_en falls Y fast and raises it slowly, as drawn
FALL   = 0.17
RISE   = 1.14

NETLIST = """\
* cmos_inv, extracted
.subckt cmos_inv A Y VDD VSS
X0 Y__label2xt1 A__label3xt0 VSS__label0xt1 VSS__label0xt0 sg13_lv_nmos ad=0.34p w=1u l=0.13u
X1 Y__label2xt0 A__label3xt0 VDD__label1xt1 VDD__label1xt0 sg13_lv_pmos ad=0.73p w=2.15u l=0.13u
Rw0 Y Y__label2xt0 12.5
Cw0 Y VSS 1f
.ends cmos_inv
"""


def flat(value):
    return (SLEWS, LOADS, [[value, value], [value, value]])


def tables(fall=FALL, rise=RISE):
    return {
        ("ring_en", "EN", "cell_fall"):        flat(fall),
        ("ring_en", "EN", "cell_rise"):        flat(rise),
        ("ring_en", "EN", "fall_transition"):  flat(0.2),
        ("ring_en", "EN", "rise_transition"):  flat(1.5),
        ("cmos_inv", "A", "fall_power"):       flat(-0.001),
        ("cmos_inv", "A", "rise_power"):       flat(0.007),
    }


def values(**changes):
    value = {
        "en_rise_slew": 0.05e-9, "en_fall_slew": 0.05e-9,
        "y_fall_delay": FALL * 1e-9, "y_rise_delay": RISE * 1e-9,
        "y_fall_slew": 0.2e-9, "y_rise_slew": 1.5e-9,
        "pin_charge": -59e-15, "cap_charge": -59e-15,
        "pin_rise_delay": 66e-12, "pin_fall_delay": 66e-12, "cap_rise_delay": 88e-12, "cap_fall_delay": 88e-12,
        "drive_rise_slew": 0.05e-9, "drive_fall_slew": 0.05e-9,
        "cycle_charge": -(0.006e-12 + 12e-15 * 1.44) / 1.2,
        "leak_low": 65e-12, "leak_high": 128e-12,
    }
    value.update(changes)
    assert set(value) == set(FIELDS)
    return [value[name] for name in FIELDS]


LEAKAGE = {("cmos_inv", "!A"): 65.0, ("cmos_inv", "A"): 128.0}


def by_name(result):
    return {figure.name: figure for figure in result}


# ----------------------------------------------------------------------------
# Bounds
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("ratio, passed", [
    (crosscheck.LOW * 0.999, False), (crosscheck.LOW * 1.001, True),
    (crosscheck.HIGH * 0.999, True), (crosscheck.HIGH * 1.001, False),
    (2.0, False), (0.5, False),
])
def test_figure_passes_inside_its_bounds_only(ratio, passed):
    assert Figure("f", ratio * 3.0, 3.0, "m").passed is passed


def test_second_simulation_of_zero_raises():
    with pytest.raises(CrosscheckError, match="gives zero"):
        Figure("f", 1.0, 0.0, "m").ratio


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def test_figures_that_agree_pass():
    result = crosscheck.figures(values(), CORNER, tables(), LEAKAGE)
    assert len(result) == 8
    assert all(figure.passed for figure in result), [f"{f.name} {f.ratio}" for f in result if not f.passed]


def test_swapped_rise_and_fall_tables_fail_the_delays():
    result = by_name(crosscheck.figures(values(), CORNER, tables(fall=RISE, rise=FALL), LEAKAGE))
    assert not result["ring_en EN to Y fall delay"].passed
    assert not result["ring_en EN to Y rise delay"].passed


@pytest.mark.parametrize("field, scale, name", [
    ("y_rise_delay",  2.0, "ring_en EN to Y rise delay"),
    ("y_fall_slew",   0.5, "ring_en EN to Y fall slew"),
    ("pin_charge",    2.0, "bicmos_inv A capacitance, charge in fC"),
    ("leak_high",     0.5, "cmos_inv leakage with A high"),
])
def test_second_simulation_a_factor_of_two_away_fails(field, scale, name):
    changed = values(**{field: values()[FIELDS.index(field)] * scale})
    assert not by_name(crosscheck.figures(changed, CORNER, tables(), LEAKAGE))[name].passed


def test_energy_a_factor_of_two_away_fails():
    doubled = values(cycle_charge=-(2 * 0.006e-12 + 12e-15 * 1.44) / 1.2)
    assert not by_name(crosscheck.figures(doubled, CORNER, tables(), LEAKAGE))["cmos_inv rise plus fall energy"].passed


def test_swapped_leakage_states_fail():
    swapped = {("cmos_inv", "!A"): 128.0, ("cmos_inv", "A"): 65.0}
    result = by_name(crosscheck.figures(values(), CORNER, tables(), swapped))
    assert not result["cmos_inv leakage with A low"].passed
    assert not result["cmos_inv leakage with A high"].passed


def test_missing_table_raises():
    partial = tables()
    del partial[("ring_en", "EN", "cell_rise")]
    with pytest.raises(KeyError):
        crosscheck.figures(values(), CORNER, partial, LEAKAGE)


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def test_lone_devices_keep_their_geometry_and_sit_on_sources(tmp_path):
    netlist = tmp_path / "cmos_inv.spice"
    netlist.write_text(NETLIST)
    lines, power = crosscheck.lone_devices(netlist, {"A": 0, "Y": 1.2, "VDD": 1.2, "VSS": 0}, "low")
    assert lines[:2] == [
        "X0_low Y_low A_low VSS_low VSS_low sg13_lv_nmos ad=0.34p w=1u l=0.13u",
        "X1_low Y_low A_low VDD_low VDD_low sg13_lv_pmos ad=0.73p w=2.15u l=0.13u",
    ]
    assert sorted(lines[2:]) == ["vA_low A_low 0 0", "vVDD_low VDD_low 0 1.2", "vVSS_low VSS_low 0 0",
                                 "vY_low Y_low 0 1.2"]
    assert power == "-(0 * i(vA_low) + 1.2 * i(vVDD_low) + 0 * i(vVSS_low) + 1.2 * i(vY_low))"


def test_lone_devices_refuse_an_unknown_net(tmp_path):
    netlist = tmp_path / "cmos_inv.spice"
    netlist.write_text(NETLIST)
    with pytest.raises(CrosscheckError, match="X0 on Y"):
        crosscheck.lone_devices(netlist, {"A": 0, "VDD": 1.2, "VSS": 0}, "low")


def test_lone_devices_refuse_a_netlist_without_mos(tmp_path):
    netlist = tmp_path / "cmos_inv.spice"
    netlist.write_text(".subckt cmos_inv A Y VDD VSS\nRw0 A Y 1k\n.ends\n")
    with pytest.raises(CrosscheckError, match="no MOS device"):
        crosscheck.lone_devices(netlist, {"A": 0, "Y": 0, "VDD": 1.2, "VSS": 0}, "low")


def test_lone_devices_refuse_a_missing_netlist(tmp_path):
    with pytest.raises(CrosscheckError):
        crosscheck.lone_devices(tmp_path / "nothing.spice", {}, "low")


def test_deck_measures_every_field_once(tmp_path):
    (tmp_path / "cmos_inv.spice").write_text(NETLIST)
    text = crosscheck.deck(CORNER, tmp_path, 0.0446, "/opt/pdk")
    echo = [line for line in text.splitlines() if line.startswith("echo check 0 ")]
    assert len(echo) == 1
    assert [part.lstrip("$&") for part in echo[0].split()[3:]] == list(FIELDS)
    for name in FIELDS:
        if not name.startswith("leak"):
            assert text.count(f"meas tran {name} ") == 1
    assert "ccap   cap    0      4.46e-14" in text
