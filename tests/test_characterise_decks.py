# ----------------------------------------------------------------------------
# test_characterise_decks.py   ngspice decks, run points and result rows
# ----------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from jetring.characterise import cells, decks
from jetring.characterise.cells import Arc, CellError
from jetring.characterise.corners import Corner
from jetring.characterise.decks import DeckError

# A supply off 1.2 V so that no level of the deck is read from a default
CORNER = Corner("slow", "ss", 1.08, 125.0, "wcs", "wcs", "wcs")
PDK    = "/pdk"
SLEW   = 50e-12
LOADS  = (2e-15, 12e-15, 100e-15)

# A plain arc of 1 kohm both ways, for the step bounds
PLAIN  = Arc("A", 1e3, 1e3)

PWL    = re.compile(r"^alter @v_(\w+)\[pwl\] = \[ 0 (\S+) (\S+) (\S+) (\S+) (\S+) \]$")


def approx(expected, rel=1e-6):
    """pytest.approx without its absolute floor of 1e-12, which would pass any picosecond."""
    return pytest.approx(expected, rel=rel, abs=0)


def netlist(tmp_path, ports="A EN Y VDD VSS", name="ring_en"):
    path = tmp_path / f"{name}.spice"
    path.write_text(f"* {name} stand-in\n.subckt {name} {ports}\nr0 Y VSS 1k\n.ends\n")
    return path


def ring_en_deck(tmp_path, arc_number=0, loads=LOADS, slew=SLEW):
    model = cells.cell("ring_en")
    return decks.timing_deck(model, model.arcs[arc_number], CORNER, netlist(tmp_path), slew, loads, PDK)


def lines_of(deck, start):
    return [line for line in deck.splitlines() if line.startswith(start)]


def measure(line, name):
    return float(re.search(rf"\b{name}=(\S+)", line).group(1))


# ----------------------------------------------------------------------------
# Run points
# ----------------------------------------------------------------------------

def test_points_run_each_load_with_the_input_rising_then_falling():
    runs = decks.points(cells.cell("cmos_inv").arcs[0], SLEW, LOADS)
    assert [(run.load, run.input, run.output) for run in runs] == [
        (load, edge, output) for load in LOADS for edge, output in (("rise", "fall"), ("fall", "rise"))]


def test_positive_arc_keeps_the_input_edge():
    runs = decks.points(Arc("A", 1e3, 1e3, {}, "positive_unate"), SLEW, LOADS[:1])
    assert [(run.input, run.output) for run in runs] == [("rise", "rise"), ("fall", "fall")]


def test_unknown_sense_raises():
    with pytest.raises(DeckError, match="no timing sense binate"):
        decks.points(Arc("A", 1e3, 1e3, {}, "binate"), SLEW, LOADS)


def test_ramp_runs_rail_to_rail_over_the_slew_over_sixty_percent():
    for run in decks.points(PLAIN, SLEW, LOADS):
        assert run.start == decks.EDGE_START
        assert run.end - run.start == approx(SLEW / 0.6)
        assert (run.end - run.start) * (decks.SLEW_HIGH - decks.SLEW_LOW) == approx(SLEW)


def test_stop_of_a_worked_point():
    # cmos_inv pulls 5.5 kohm: ramp 83.33 ps, margin 50 ps, 4 x 5.5 kohm x (12 + 20) fF = 704 ps
    (fall, rise) = decks.points(cells.cell("cmos_inv").arcs[0], SLEW, [12e-15])
    assert fall.stop == approx(10e-12 + 83.3333e-12 + 50e-12 + 704e-12, rel=1e-6)
    assert rise.stop == fall.stop
    assert fall.step == approx(0.05 * 5.5e3 * 17e-15)


def test_stop_follows_the_pull_of_the_output_edge():
    (fall, rise) = decks.points(cells.cell("bicmos_inv").arcs[0], SLEW, [100e-15])
    assert fall.stop - fall.end == approx(decks.SETTLE_MARGIN + 4 * 0.6e3 * 120e-15)
    assert rise.stop - rise.end == approx(decks.SETTLE_MARGIN + 4 * 1.2e3 * 120e-15)


def test_stop_waits_for_the_lead_of_the_arc():
    plain, led = (decks.points(Arc("A", 1e3, 2e3, lead=lead), SLEW, [100e-15]) for lead in (0.0, 3e-9))
    for before, after in zip(plain, led):
        assert after.stop - before.stop == approx(3e-9)
        assert (after.start, after.end) == (before.start, before.end)


def test_arc_with_a_lead_takes_the_largest_step():
    plain, led = (decks.points(Arc("A", 1e3, 0.6e3, lead=lead), SLEW, [0.5e-15]) for lead in (0.0, 3e-9))
    assert all(run.step < decks.MAX_STEP for run in plain)
    assert all(run.step == decks.MAX_STEP for run in led)


@pytest.mark.parametrize("name", [name for name, model in cells.CELLS.items() if model.arcs])
def test_settle_window_grows_with_load(name):
    for arc in cells.cell(name).arcs:
        loads = [load * 1e-12 for load in (0.0005, 0.002, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2, 0.4)]
        runs = decks.points(arc, SLEW, loads)
        for edge in ("rise", "fall"):
            stops = [run.stop for run in runs if run.output == edge]
            assert all(later > earlier for earlier, later in zip(stops, stops[1:]))


@pytest.mark.parametrize("load, slew, expected", [
    (3e-15,   1e-12,   decks.MIN_STEP),
    (7e-15,   1e-12,   0.6e-12),
    (193e-15, 1e-12,   9.9e-12),
    (197e-15, 1e-12,   decks.MAX_STEP),
    (0.0,     594e-12, 9.9e-12),
    (0.0,     606e-12, decks.MAX_STEP),
    (0.0,     36e-12,  0.6e-12),
    (0.0,     24e-12,  decks.MIN_STEP),
])
def test_step_on_each_side_of_its_bounds(load, slew, expected):
    # 5% of 1 kohm x (load + 5 fF), or 1% of the ramp, whichever is longer
    for run in decks.points(PLAIN, slew, [load]):
        assert run.step == approx(expected)


@pytest.mark.parametrize("name", [name for name, model in cells.CELLS.items() if model.arcs])
def test_step_stays_within_its_bounds_over_the_library_grid(name):
    for arc in cells.cell(name).arcs:
        for slew in (0.005, 0.05, 1.6):
            for run in decks.points(arc, slew * 1e-9, [load * 1e-12 for load in (0.0005, 0.012, 0.4)]):
                assert decks.MIN_STEP <= run.step <= decks.MAX_STEP


# ----------------------------------------------------------------------------
# Timing deck
# ----------------------------------------------------------------------------

def test_timing_deck_holds_one_run_per_load_and_edge(tmp_path):
    deck = ring_en_deck(tmp_path)
    assert len(lines_of(deck, "tran ")) == 2 * len(LOADS)
    assert len(lines_of(deck, "destroy all")) == 2 * len(LOADS)
    loads = [float(line.split("=")[1]) for line in lines_of(deck, "alter cload")]
    assert loads == approx([load for load in LOADS for _ in range(2)])
    echoes = lines_of(deck, "echo point")
    assert echoes == [f"echo point {index} $&delay $&slew $&supply $&input $&settled"
                      for index in range(2 * len(LOADS))]


@pytest.mark.parametrize("slew", [5e-12, 50e-12, 1.6e-9])
def test_timing_deck_ramps_over_the_slew_over_sixty_percent(tmp_path, slew):
    deck = ring_en_deck(tmp_path, slew=slew)
    ramps = [PWL.match(line).groups() for line in lines_of(deck, "alter @v_")]
    assert len(ramps) == 2 * len(LOADS)
    for number, (pin, before, start, held, end, after) in enumerate(ramps):
        levels = (0.0, 1.08) if number % 2 == 0 else (1.08, 0.0)
        assert pin == "a"
        assert (float(before), float(held), float(after)) == (levels[0], levels[0], levels[1])
        assert float(start) == decks.EDGE_START
        assert (float(end) - float(start)) * 0.6 == approx(slew, rel=1e-5)


@pytest.mark.parametrize("arc_number, pin, side", [(0, "a", "en"), (1, "en", "a")])
def test_timing_deck_holds_the_side_input_at_its_level(tmp_path, arc_number, pin, side):
    deck = ring_en_deck(tmp_path, arc_number)
    assert f"v_{side:<4} {side}  0  1.08" in deck.splitlines()
    assert f"v_{pin:<4} {pin}  0  pwl(0 0 1 0)" in deck.splitlines()
    assert all(line.startswith(f"alter @v_{pin}[pwl]") for line in lines_of(deck, "alter @v_"))


def test_timing_deck_measures_at_half_and_twenty_and_eighty_percent(tmp_path):
    deck = ring_en_deck(tmp_path)
    delays = lines_of(deck, "meas tran delay")
    slews = lines_of(deck, "meas tran slew")
    assert len(delays) == len(slews) == 2 * len(LOADS)
    for number, (delay, slew) in enumerate(zip(delays, slews)):
        input_edge, output_edge = ("rise", "fall") if number % 2 == 0 else ("fall", "rise")
        assert delay.startswith("meas tran delay trig v(a) ") and " targ v(y) " in delay
        assert f" {input_edge}=1 targ" in delay and delay.endswith(f" {output_edge}=1")
        assert [float(value) for value in re.findall(r"val=(\S+)", delay)] == approx([0.54, 0.54])
        first, second = (0.864, 0.216) if output_edge == "fall" else (0.216, 0.864)
        assert [float(value) for value in re.findall(r"val=(\S+)", slew)] == approx([first, second])
        assert slew.count(f"{output_edge}=1") == 2


def test_timing_deck_integrates_and_settles_over_the_window_of_each_point(tmp_path):
    deck = ring_en_deck(tmp_path)
    runs = decks.points(cells.cell("ring_en").arcs[0], SLEW, LOADS)
    trans = lines_of(deck, "tran ")
    supplies = lines_of(deck, "meas tran supply integ i(vdd)")
    inputs = lines_of(deck, "meas tran input integ i(v_a)")
    settles = lines_of(deck, "meas tran settled find v(y)")
    for run, tran, supply, charge, settled in zip(runs, trans, supplies, inputs, settles, strict=True):
        step, stop = (float(value) for value in tran.split()[1:3])
        assert step == approx(run.step, rel=1e-3)
        assert stop > run.stop
        for line in (supply, charge):
            assert measure(line, "from") == approx(run.start)
            assert measure(line, "to") == approx(run.stop, rel=1e-5)
        assert measure(settled, "at") == approx(run.stop, rel=1e-5)


def test_timing_deck_loads_the_corner_and_the_netlist(tmp_path):
    deck = ring_en_deck(tmp_path)
    lines = deck.splitlines()
    assert set(CORNER.header(PDK).splitlines()) <= set(lines)
    assert f".include {(tmp_path / 'ring_en.spice').resolve()}" in lines
    assert "vdd   vdd  0  1.08" in lines
    assert "xdut a en y vdd 0 ring_en" in lines
    assert deck.endswith(".endc\n.end\n")


def test_timing_deck_refuses_an_arc_that_does_not_switch(tmp_path):
    model = cells.cell("ring_en")
    with pytest.raises(CellError, match="does not switch"):
        decks.timing_deck(model, Arc("A", 1e3, 1e3, {"EN": 0}), CORNER, netlist(tmp_path), SLEW, LOADS, PDK)


# ----------------------------------------------------------------------------
# Leakage and charge decks
# ----------------------------------------------------------------------------

def test_leakage_deck_sets_every_state_at_rest(tmp_path):
    model = cells.cell("ring_en")
    deck = decks.leakage_deck(model, CORNER, netlist(tmp_path), PDK)
    lines = deck.splitlines()
    assert lines.count("op") == 4
    assert lines_of(deck, "echo state") == [f"echo state {index} $&supply $&power" for index in range(4)]
    levels = [line.split()[1:] for line in lines_of(deck, "alter v_")]
    assert levels == [[source, "dc", "=", level]
                      for a, en in (("0", "0"), ("0", "1.08"), ("1.08", "0"), ("1.08", "1.08"))
                      for source, level in (("v_a", a), ("v_en", en))]
    assert "let power = 1.08 * supply - 1.08 * i(v_a) - 0 * i(v_en)" in lines


def test_charge_deck_swings_each_input_up_then_down(tmp_path):
    model = cells.cell("cap_load")
    deck = decks.charge_deck(model, CORNER, netlist(tmp_path, "A VDD VSS", "cap_load"), SLEW, PDK)
    ramps = [PWL.match(line).groups() for line in lines_of(deck, "alter @v_")]
    assert [(pin, float(before), float(after)) for pin, before, _, _, _, after in ramps] == [
        ("a", 0.0, 1.08), ("a", 1.08, 0.0)]
    assert lines_of(deck, "echo charge") == ["echo charge 0 $&input", "echo charge 1 $&input"]
    assert "xdut a vdd 0 cap_load" in deck.splitlines()


# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

def test_ports_come_in_netlist_order(tmp_path):
    path = netlist(tmp_path, "Y VSS A VDD EN")
    ports = decks.subckt_ports(path, "ring_en")
    assert ports == ["Y", "VSS", "A", "VDD", "EN"]
    assert decks.instance(cells.cell("ring_en"), ports) == "xdut y 0 a vdd en ring_en"


def test_ports_of_an_upper_case_subckt_line(tmp_path):
    path = tmp_path / "cmos_inv.spice"
    path.write_text(".SUBCKT cmos_inv A Y VDD VSS\n.ENDS\n")
    assert decks.subckt_ports(path, "cmos_inv") == ["A", "Y", "VDD", "VSS"]


def test_subckt_of_a_longer_name_is_not_taken(tmp_path):
    path = netlist(tmp_path, "A Y VDD VSS", "bicmos_inv")
    with pytest.raises(DeckError, match="no subcircuit cmos_inv"):
        decks.subckt_ports(path, "cmos_inv")


def test_missing_netlist_raises(tmp_path):
    with pytest.raises(DeckError, match="nokit.spice"):
        decks.subckt_ports(tmp_path / "nokit.spice", "cmos_inv")


@pytest.mark.parametrize("ports", [["A", "Y", "VDD"], ["A", "Y", "VDD", "VSS", "EN"], ["A", "Z", "VDD", "VSS"]])
def test_ports_that_differ_from_the_model_raise(ports):
    with pytest.raises(DeckError, match="expected A VDD VSS Y"):
        decks.instance(cells.cell("cmos_inv"), ports)


# ----------------------------------------------------------------------------
# Result rows
# ----------------------------------------------------------------------------

GOOD = """\
Circuit: ring_en
point 1 2.5e-11 3.5e-11 -1e-14 -2e-15 0.0
Note: no compatibility mode selected
point 0 1.5e-11 2.5e-11 -1e-14 2e-15 1.08
pointer 7 x
"""


def test_rows_come_back_in_index_order():
    assert decks.read_rows(GOOD, "point", 2, 5) == [[1.5e-11, 2.5e-11, -1e-14, 2e-15, 1.08],
                                                    [2.5e-11, 3.5e-11, -1e-14, -2e-15, 0.0]]


@pytest.mark.parametrize("text", ["+1.5", "-.5", "5.", "1E-3", "-2.5e+01", "0"])
def test_numbers_in_every_ngspice_form_are_read(text):
    assert decks.read_rows(f"state 0 {text}\n", "state", 1, 1) == [[float(text)]]


@pytest.mark.parametrize("log, message", [
    ("point 0 1 2 3 4 5\n",                                "no point line for 1"),
    ("",                                                   "no point line for 0, 1"),
    ("point 0 1 2 3 4 5\npoint 0 1 2 3 4 5\n",             "twice"),
    ("point 0 1 2 3 4 5\npoint 2 1 2 3 4 5\n",             "out of range"),
    ("point 0 1 2 3 4 5\npoint 1 1 2 3 4\n",               "garbled line"),
    ("point 0 1 2 3 4 5\npoint 1 1 2 3 4 5 6\n",           "garbled line"),
    ("point 0 1 2 3 4 5\npoint -1 1 2 3 4 5\n",            "garbled line"),
    ("point 0 1 2 3 4 5\npoint one 1 2 3 4 5\n",           "garbled line"),
    ("point 0 1 2 3 4 5\npoint 1 1 2 x 4 5\n",             "garbled value x"),
    ("point 0 1 2 3 4 5\npoint 1 1 2 1,5 4 5\n",           "garbled value 1,5"),
    ("point 0 1 2 3 4 5\npoint 1 1 2 nan 4 5\n",           "garbled value nan"),
    ("point 0 1 2 3 4 5\npoint 1 1 2 inf 4 5\n",           "garbled value inf"),
    ("point 0 1 2 3 4 5\npoint 1 1 2 -inf 4 5\n",          "garbled value -inf"),
    ("point 0 1 2 3 4 5\npoint 1 1 2 1e999 4 5\n",         "value 1e999"),
    ("point 0 1 2 3 4 5\npoint 1 1 2 Error 4 5\n",         "garbled value Error"),
    ("point 0 1 2 3 4 5\npoint 1 Error: no such vector\n", "garbled line"),
])
def test_garbled_or_missing_rows_raise(log, message):
    with pytest.raises(DeckError, match=re.escape(message)):
        decks.read_rows(log, "point", 2, 5)
