# ----------------------------------------------------------------------------
# test_characterise_flow.py   commands end to end on a stand-in ngspice
# ----------------------------------------------------------------------------

import os
import re
from pathlib import Path

import pytest

from jetring.characterise import __main__ as characterise
from jetring.characterise import between, cells, grid, liberty, specify

CASES   = Path(__file__).parent / "cases" / "characterise"
FAKE    = CASES / "fake_ngspice.sh"
NAMES   = ("ring_en", "cap_load")
HELD    = "bicmos_inv"
WIDTH   = {"ring_en": 12.48, "cap_load": 14.4, HELD: 12.48}
HEIGHT  = 7.56

LIMITS = """\
[[corner]]
name    = "typ"
process = "tt"
vdd     = 1.2
temp    = 25
"""

PORTS = {"ring_en": "A EN Y VDD VSS", "cap_load": "A VDD VSS", HELD: "A Y VDD VSS"}


def delay(slew, load, pin, edge):
    """Delay in ns that fake_ngspice.sh gives for an input slew in ns and a load in pF."""
    extra = (5 if edge == "rise" else 0) + (3 if pin == "EN" else 0)
    return (10 + 0.5 * slew * 1e3 + 2 * load * 1e3 + extra) * 1e-3


def output_slew(slew, load):
    """Output slew in ns that fake_ngspice.sh gives."""
    return (20 + 0.25 * slew * 1e3 + 4 * load * 1e3) * 1e-3


def approx(expected, rel=1e-6):
    """pytest.approx without its absolute floor of 1e-12, which would pass any picosecond."""
    return pytest.approx(expected, rel=rel, abs=0)


def setup(folder):
    """Limits, netlists, LEF and a bin folder whose ngspice is the stand-in."""
    (folder / "limits.toml").write_text(LIMITS)
    for name in ("extracted", "lef", "bin"):
        (folder / name).mkdir()
    for name in (*NAMES, HELD):
        (folder / "extracted" / f"{name}.spice").write_text(f".subckt {name} {PORTS[name]}\n.ends\n")
        (folder / "lef" / f"{name}.lef").write_text(
            f"MACRO {name}\n  SIZE {WIDTH[name]} BY {HEIGHT} ;\nEND {name}\n")
    ngspice = folder / "bin" / "ngspice"
    ngspice.write_text(f'#!/bin/sh\nexec sh "{FAKE}" "$@"\n')
    ngspice.chmod(0o755)


def command(folder, work, out, names=NAMES):
    """The characterise command line on the inputs of folder."""
    return ["--limits", str(folder / "limits.toml"), "--extracted", str(folder / "extracted"),
            "--lef", str(folder / "lef" / "{cell}.lef"), "--work", str(work), "--out", str(out),
            "--workers", "4", "--cells", *names]


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    """The characterise command on the stand-in: its folder and exit code."""
    folder = tmp_path_factory.mktemp("flow")
    setup(folder)
    with pytest.MonkeyPatch.context() as patch:
        patch.setenv("PATH", f"{folder / 'bin'}:{os.environ['PATH']}")
        code = characterise.main(command(folder, folder / "work", folder / "lib"))
    return folder, code


@pytest.fixture(scope="module")
def text(run):
    folder, code = run
    assert code == 0
    return (folder / "lib" / "jetring_typ.lib").read_text()


@pytest.fixture
def path_to_fake(run, monkeypatch):
    folder, _ = run
    monkeypatch.setenv("PATH", f"{folder / 'bin'}:{os.environ['PATH']}")
    return folder


# ----------------------------------------------------------------------------
# Characterise
# ----------------------------------------------------------------------------

def test_command_writes_one_library_per_corner(run):
    folder, code = run
    assert code == 0
    assert sorted(path.name for path in (folder / "lib").iterdir()) == ["jetring_typ.lib"]


# ring_en's tables run up to its own slowest slew
RING_SLEWS = grid.held(grid.SLEWS, cells.cell("ring_en").max_slew)


def test_library_is_named_after_its_corner(text):
    assert re.search(r"^library \((\w+)\) \{$", text, re.M).group(1) == "jetring_typ"


@pytest.mark.parametrize("pin", ["A", "EN"])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_each_delay_lands_at_its_slew_load_and_edge(text, pin, edge):
    slews, loads, values = liberty.read_tables(text)[("ring_en", pin, f"cell_{edge}")]
    assert (slews, loads) == (RING_SLEWS, grid.LOADS)
    for i, slew in enumerate(RING_SLEWS):
        for j, load in enumerate(grid.LOADS):
            assert values[i][j] == approx(delay(slew, load, pin, edge), rel=1e-5)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_each_transition_lands_at_its_slew_and_load(text, edge):
    _, _, values = liberty.read_tables(text)[("ring_en", "A", f"{edge}_transition")]
    for i, slew in enumerate(RING_SLEWS):
        for j, load in enumerate(grid.LOADS):
            assert values[i][j] == approx(output_slew(slew, load), rel=1e-5)


def test_internal_energy_of_a_worked_point(text):
    # ring_en A at 0.05 ns into 0.012 pF: a window of 83.33 + 50 + 4 x 5.5 kohm x 32 fF = 837.33 ps,
    # a supply charge of 12 fF x 1.2 V + 10 fC, and leakage of state !A&EN (2 nA) after the rise and
    # of A&EN (4 nA) after the fall
    tables = liberty.read_tables(text)
    window = 837.3333e-12
    supply = 12e-15 * 1.2 + 1e-14
    rise = 1.2 * supply - 1.2 * 2e-9 * window - 12e-15 * 1.2 * 1.2
    fall = 1.2 * supply - 1.2 * 4e-9 * window
    i, j = grid.SLEWS.index(0.05), grid.LOADS.index(0.012)
    assert tables[("ring_en", "A", "rise_power")][2][i][j] == approx(rise * 1e12, rel=1e-5)
    assert tables[("ring_en", "A", "fall_power")][2][i][j] == approx(fall * 1e12, rel=1e-5)


def test_pin_capacitance_is_charge_over_swing(text):
    assert liberty.read_pins(text) == {("ring_en", "A"): approx(0.002), ("ring_en", "EN"): approx(0.003),
                                       ("cap_load", "A"): approx(0.002)}


def test_leakage_of_each_state_in_pw(text):
    found = liberty.read_leakage(text)
    assert found == {("ring_en", "!A&!EN"): approx(1200), ("ring_en", "!A&EN"): approx(2400),
                     ("ring_en", "A&!EN"): approx(3600), ("ring_en", "A&EN"): approx(4800),
                     ("cap_load", "!A"): approx(1200), ("cap_load", "A"): approx(2400)}


def test_area_comes_from_the_lef_of_each_cell(text):
    areas = dict(re.findall(r"cell \((\w+)\) \{\n    area : ([^;]+);", text))
    assert {name: float(area) for name, area in areas.items()} == {
        name: approx(WIDTH[name] * HEIGHT) for name in NAMES}


def test_specify_delays_of_the_characterised_library(text):
    arcs = specify.delays(liberty.read_tables(text), "ring_en")
    expected = [(pin, delay(0.05, 0.012, pin, "rise"), delay(0.05, 0.012, pin, "fall")) for pin in ("A", "EN")]
    assert [(pin, approx(rise, rel=1e-5), approx(fall, rel=1e-5)) for pin, rise, fall in expected] == arcs


@pytest.mark.parametrize("variable, value, message", [
    ("FAKE_ERROR",   "unknown subckt", "Error: unknown subckt"),
    ("FAKE_SETTLED", "0.03",           "ends its"),
])
def test_failed_run_fails_the_command(path_to_fake, tmp_path, monkeypatch, capsys, variable, value, message):
    monkeypatch.setenv(variable, value)
    code = characterise.main(command(path_to_fake, tmp_path / "work", tmp_path / "lib"))
    assert code == 1
    assert message in capsys.readouterr().err
    assert not (tmp_path / "lib").exists()


def test_unknown_corner_fails_the_command(path_to_fake, tmp_path, capsys):
    code = characterise.main([*command(path_to_fake, tmp_path / "work", tmp_path / "lib"), "--corners", "nokit"])
    assert code == 1
    assert "no corner nokit" in capsys.readouterr().err


def test_capacitance_point_lies_on_the_library_grid():
    assert characterise.CAPACITANCE_SLEW in grid.SLEWS
    assert characterise.CAPACITANCE_LOAD in grid.LOADS


def test_jobs_run_leakage_first_then_each_slew_of_each_arc(tmp_path):
    netlist = tmp_path / "ring_en.spice"
    netlist.write_text(f".subckt ring_en {PORTS['ring_en']}\n.ends\n")
    model = cells.cell("ring_en")
    (tmp_path / "limits.toml").write_text(LIMITS)
    corner = characterise.read_corners(tmp_path / "limits.toml")[0]
    jobs = characterise.jobs_of(model, corner, netlist, tmp_path / "work", "/pdk")
    assert [job.folder.name for job in jobs] == ["leakage"] + [f"{pin}_{number}" for pin in ("A", "EN")
                                                               for number in range(len(RING_SLEWS))]
    assert [(job.key, job.count, job.fields) for job in jobs[:2]] == [("state", 4, 2), ("point", 18, 5)]
    assert all(job.folder.parent == tmp_path / "work" / "typ" / "ring_en" for job in jobs)


# ----------------------------------------------------------------------------
# Between the grid points
# ----------------------------------------------------------------------------

def between_command(folder, library, work, name="ring_en"):
    return ["--lib", str(library), "--limits", str(folder / "limits.toml"), "--extracted",
            str(folder / "extracted"), "--work", str(work), "--workers", "4", "--cells", name]


@pytest.mark.parametrize("scale, code", [(1.04, 0), (1.06, 1)])
def test_between_on_each_side_of_five_percent(run, path_to_fake, tmp_path, monkeypatch, capsys, scale, code):
    folder, _ = run
    monkeypatch.setenv("FAKE_DELAY_SCALE", str(scale))
    assert between.main(between_command(folder, folder / "lib" / "jetring_typ.lib", tmp_path)) == code
    lines = capsys.readouterr().out.splitlines()
    verdicts = {tuple(line.split()[2:5]): line.split()[0] for line in lines if line.split()[0] in ("pass", "FAIL")}
    assert sorted(verdicts) == sorted(("ring_en", pin, table) for pin in ("A", "EN") for table in between.TIMING)
    for (_, _, table), verdict in verdicts.items():
        assert verdict == ("FAIL" if code and table.startswith("cell_") else "pass")
    arcs, runs, figures = 2, len(grid.midpoints(RING_SLEWS)) * 2 * len(grid.midpoints(grid.LOADS)), 2
    points = arcs * runs * figures
    assert lines[-1] == f"between: {points} points in 8 tables, {4 if code else 0} beyond 5% or 1 ps"


def test_between_holds_a_cell_to_its_own_slowest_slew(run, path_to_fake, tmp_path, capsys):
    folder, _ = run
    assert characterise.main(command(folder, tmp_path / "work", tmp_path / "lib", [HELD])) == 0
    capsys.readouterr()

    library = tmp_path / "lib" / "jetring_typ.lib"
    assert between.main(between_command(folder, library, tmp_path / "between", HELD)) == 0
    held = grid.midpoints(grid.held(grid.SLEWS, cells.cell(HELD).max_slew))
    assert 0 < len(held) < len(grid.midpoints(grid.SLEWS))
    points = len(held) * 2 * len(grid.midpoints(grid.LOADS)) * 2
    assert capsys.readouterr().out.splitlines()[-1] == f"between: {points} points in 4 tables, 0 beyond 5% or 1 ps"
    assert len(list((tmp_path / "between" / "typ" / HELD).iterdir())) == len(held)
