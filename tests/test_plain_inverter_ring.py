# ----------------------------------------------------------------------------
# test_plain_inverter_ring.py   the plain inverter ring settles mid-rail
# ----------------------------------------------------------------------------

import math
import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT      = Path(__file__).resolve().parents[1]
DECK      = ROOT / "tests" / "cases" / "plain_inverter" / "ring7.sp"
KIT       = "ihp-sg13g2"
WAVES     = "plain_ring.txt"
RINGS     = ("u", "l")
STAGES    = 7
END       = 20e-9
STRETCH   = 5e-9
POINTS    = 100

# A dead ring sits where the plain inverter's transfer curve crosses the
# diagonal, 0.44 V at the typical corner. In a running ring of bicmos_inv at
# most one of the seven nodes is inside the band at any instant, so seven
# inside it mean a stopped ring, not a snapshot of a moving one.
BAND      = (0.40, 0.60)

# Over the last stretch the plain rings move by less than 0.03 mV and the
# full-swing rings of the same deck by more than 1 V.
RIPPLE    = 5e-3


class WaveformError(ValueError):
    pass


class SimulationError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------

def simulate(folder, deck_text):
    """Runs a deck in folder with the kit's start-up file; returns the wave file."""
    ngspice = shutil.which("ngspice")
    if not ngspice:
        raise SimulationError("ngspice is not on the path")
    pdk_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    shutil.copy(pdk_root / KIT / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    (folder / "ring7.sp").write_text(deck_text)
    environment = dict(os.environ, PDK_ROOT=str(pdk_root), PDK=KIT, OMP_NUM_THREADS="1")
    result = subprocess.run([ngspice, "-b", "ring7.sp"], cwd=folder, capture_output=True, text=True,
                            timeout=300, env=environment)
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited with {result.returncode}: {result.stderr[-400:]}")
    return folder / WAVES


# ----------------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------------

def read_waves(path):
    """Columns of a wrdata file written with one time scale and vector names."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise WaveformError(f"no waveform file: {error}") from error
    if not lines or not lines[0].split() or lines[0].split()[0] != "time":
        raise WaveformError(f"{path} has no header line starting with time")

    names = lines[0].split()
    columns = {name: [] for name in names}
    if len(columns) != len(names):
        raise WaveformError(f"{path} names a column twice")
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(names):
            raise WaveformError(f"line {number} has {len(fields)} fields for {len(names)} columns")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise WaveformError(f"line {number}: {error}") from error
        if not all(math.isfinite(value) for value in values):
            raise WaveformError(f"line {number} holds a value that is not finite")
        for name, value in zip(names, values):
            columns[name].append(value)

    time = columns["time"]
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise WaveformError(f"{path} has a time axis that does not increase")
    return columns


def settled(columns, nodes, end=END, stretch=STRETCH):
    """Level at the end and peak-to-peak over the last stretch, per node."""
    time = columns.get("time", [])
    if not time or time[-1] < end * (1 - 1e-6):
        raise WaveformError(f"the run ends before {end * 1e9:g} ns")
    window = [index for index, moment in enumerate(time) if moment >= end - stretch]
    if len(window) < POINTS:
        raise WaveformError(f"only {len(window)} points in the last {stretch * 1e9:g} ns")

    levels = {}
    for node in nodes:
        values = columns.get(f"v({node})")
        if values is None:
            raise WaveformError(f"no column for node {node}")
        kept = [values[index] for index in window]
        levels[node] = (values[-1], max(kept) - min(kept))
    return levels


def misses(levels, band=BAND, ripple=RIPPLE):
    """One line for every node outside the band or still moving."""
    found = []
    for node, (level, swing) in levels.items():
        if not band[0] <= level <= band[1]:
            found.append(f"{node} ends at {level:.4f} V, outside {band[0]} to {band[1]} V")
        if swing >= ripple:
            found.append(f"{node} moves {swing * 1e3:.2f} mV peak to peak")
    return found


def ring_nodes(ring):
    return [f"{ring}{stage}" for stage in range(STAGES)]


# ----------------------------------------------------------------------------
# The plain inverter ring
# ----------------------------------------------------------------------------

def test_plain_rings_settle_mid_rail(tmp_path):
    columns = read_waves(simulate(tmp_path, DECK.read_text()))
    for ring in RINGS:
        levels = settled(columns, ring_nodes(ring))
        assert len(levels) == STAGES
        assert misses(levels) == [], ring


def test_full_swing_rings_are_caught(tmp_path):
    plain = DECK.read_text()
    deck = plain.replace("XMND  base  A     VSS   VSS", "XMND  base  A     Y     VSS").replace(
        "XMNP  Y     A     VSS   VSS   sg13_lv_nmos  w=12.0u  l=0.13u  ng=5\n",
        "XMNP  Y     A     VSS   VSS   sg13_lv_nmos  w=12.0u  l=0.13u  ng=5\n"
        "XMPF  Y     A     VDD   VDD   sg13_lv_pmos  w=8.8u   l=0.13u  ng=4\n")
    assert deck.count("XMPF") == 1 and deck.count("base  A     Y") == 1
    columns = read_waves(simulate(tmp_path, deck))
    for ring in RINGS:
        found = misses(settled(columns, ring_nodes(ring)))
        assert sum("peak to peak" in line for line in found) == STAGES, ring


# ----------------------------------------------------------------------------
# Measurement on hand-made waveforms
# ----------------------------------------------------------------------------

def write_waves(path, nodes, level, rows=2001, end=END):
    """A wrdata-style file; level(node, time) gives each value."""
    times = [end * index / (rows - 1) for index in range(rows)]
    lines = ["time " + " ".join(f"v({node})" for node in nodes)]
    for moment in times:
        lines.append(f"{moment:.8e} " + " ".join(f"{level(node, moment):.8e}" for node in nodes))
    path.write_text("\n".join(lines) + "\n")
    return path


def flat(value, odd=None, odd_value=None):
    return lambda node, moment: odd_value if node == odd else value


def test_flat_waves_pass(tmp_path):
    nodes = ring_nodes("u")
    columns = read_waves(write_waves(tmp_path / "w.txt", nodes, flat(0.44)))
    assert misses(settled(columns, nodes)) == []


@pytest.mark.parametrize("odd", ["u0", "u6"])
@pytest.mark.parametrize("value", [BAND[1] + 1e-3, BAND[0] - 1e-3])
def test_node_just_outside_band_fails(tmp_path, odd, value):
    nodes = ring_nodes("u")
    columns = read_waves(write_waves(tmp_path / "w.txt", nodes, flat(0.5, odd, value)))
    found = misses(settled(columns, nodes))
    assert len(found) == 1 and found[0].startswith(odd)


@pytest.mark.parametrize("value", [BAND[1] - 1e-3, BAND[0] + 1e-3])
def test_node_just_inside_band_passes(tmp_path, value):
    nodes = ring_nodes("u")
    columns = read_waves(write_waves(tmp_path / "w.txt", nodes, flat(0.5, "u3", value)))
    assert misses(settled(columns, nodes)) == []


@pytest.mark.parametrize("amplitude, moving", [(RIPPLE / 2 * 1.01, True), (RIPPLE / 2 * 0.99, False)])
def test_ripple_limit(tmp_path, amplitude, moving):
    nodes = ring_nodes("l")

    def level(node, moment):
        if node != "l4":
            return 0.5
        return 0.5 + amplitude * math.sin(2 * math.pi * moment / 1e-9 + 0.3)
    columns = read_waves(write_waves(tmp_path / "w.txt", nodes, level, rows=20001))
    found = misses(settled(columns, nodes))
    if moving:
        assert len(found) == 1 and found[0].startswith("l4 moves")
    else:
        assert found == []


def test_oscillating_ring_fails(tmp_path):
    nodes = ring_nodes("u")

    def level(node, moment):
        phase = int(node[1:]) * 2 * math.pi * 3 / STAGES
        return 0.6 + 0.6 * math.sin(2 * math.pi * moment / 400e-12 + phase)
    columns = read_waves(write_waves(tmp_path / "w.txt", nodes, level, rows=20001))
    found = misses(settled(columns, nodes))
    assert sum("peak to peak" in line for line in found) == STAGES


# ----------------------------------------------------------------------------
# Missing and garbled input
# ----------------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    with pytest.raises(WaveformError):
        read_waves(tmp_path / "absent.txt")


def test_empty_file_fails(tmp_path):
    (tmp_path / "w.txt").write_text("")
    with pytest.raises(WaveformError):
        read_waves(tmp_path / "w.txt")


def test_garbled_line_fails(tmp_path):
    path = write_waves(tmp_path / "w.txt", ring_nodes("u"), flat(0.5))
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e-01", "e-0x", 1)
    path.write_text("\n".join(lines))
    with pytest.raises(WaveformError):
        read_waves(path)


def test_short_line_fails(tmp_path):
    path = write_waves(tmp_path / "w.txt", ring_nodes("u"), flat(0.5))
    lines = path.read_text().splitlines()
    lines[500] = " ".join(lines[500].split()[:-1])
    path.write_text("\n".join(lines))
    with pytest.raises(WaveformError):
        read_waves(path)


def test_not_a_number_fails(tmp_path):
    path = write_waves(tmp_path / "w.txt", ring_nodes("u"), flat(0.5, "u2", float("nan")))
    with pytest.raises(WaveformError):
        read_waves(path)


def test_time_going_back_fails(tmp_path):
    path = write_waves(tmp_path / "w.txt", ring_nodes("u"), flat(0.5))
    lines = path.read_text().splitlines()
    lines[600], lines[601] = lines[601], lines[600]
    path.write_text("\n".join(lines))
    with pytest.raises(WaveformError):
        read_waves(path)


def test_missing_node_fails(tmp_path):
    columns = read_waves(write_waves(tmp_path / "w.txt", ring_nodes("u")[:-1], flat(0.5)))
    with pytest.raises(WaveformError):
        settled(columns, ring_nodes("u"))


def test_short_run_fails(tmp_path):
    columns = read_waves(write_waves(tmp_path / "w.txt", ring_nodes("u"), flat(0.5), end=END / 2))
    with pytest.raises(WaveformError):
        settled(columns, ring_nodes("u"))


def test_sparse_stretch_fails(tmp_path):
    columns = read_waves(write_waves(tmp_path / "w.txt", ring_nodes("u"), flat(0.5), rows=200))
    with pytest.raises(WaveformError):
        settled(columns, ring_nodes("u"))


def test_run_without_waves_fails(tmp_path):
    deck = DECK.read_text().replace("tran 2p 20n", "tran 2p 0.1n").replace("wrdata plain_ring.txt", "echo")
    assert deck.count("tran 2p 0.1n") == 1 and "wrdata" not in deck
    with pytest.raises(WaveformError):
        read_waves(simulate(tmp_path, deck))


def test_deck_that_runs_nothing_fails(tmp_path):
    deck = DECK.read_text().replace("tran 2p 20n 0 2p\n", "")
    assert deck != DECK.read_text()
    with pytest.raises(SimulationError):
        simulate(tmp_path, deck)


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SimulationError):
        simulate(tmp_path, DECK.read_text())
