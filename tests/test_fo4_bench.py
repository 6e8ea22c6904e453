# ----------------------------------------------------------------------------
# test_fo4_bench.py   fanout-of-four figures on ideal stand-in nets
# ----------------------------------------------------------------------------

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT     = Path(__file__).resolve().parents[1]
BENCH    = ROOT / "benches" / "cmos_inv_fo4.sp"
KIT      = ROOT / "benches" / "kit_inv_fo4.sp"
STANDIN  = ROOT / "tests" / "cases" / "fo4" / "standin.sp"
VDD      = 1.2
FIGURE   = re.compile(r"^(\w+)\s*=\s*(\S+)")

# Stand-in values, as set in standin.sp
R_N      = (1.2 / 0.4e-3 + 0.6 / 0.4e-3) / 2
R_P      = (1.2 / 0.5e-3 + 0.6 / 0.5e-3) / 2
C_FALL   = (4 * 6e-15 + 28e-15 - 24e-15) / VDD
LEAK     = 0.6e-6 * 0.45e-9 + 1.5e-6 * 1.55e-9
C_RISE   = (4 * 6e-15 + 30e-15 + LEAK - 24e-15) / VDD
INPUT_RISE = 60e-12
INPUT_FALL = 90e-12

EXPECTED = {
    "rise_ps":           60.0,
    "fall_ps":           90.0,
    "tphl_ps":           75.0,
    "tplh_ps":           35.0,
    "fall_over_rise":    1.5,
    "input_over_output": 1.0,
    "cin_rise_ff":       5.0,
    "cin_fall_ff":       5.0,
    "leak_high_pa":      0.6e6,
    "leak_low_pa":       1.5e6,
    "energy_fj":         30e-15 * VDD * 1e15,
    "tphl_hand_ps":      math.hypot(math.log(2) * R_N * C_FALL, INPUT_RISE / 1.2) * 1e12,
    "tplh_hand_ps":      math.hypot(math.log(2) * R_P * C_RISE, INPUT_FALL / 1.2) * 1e12,
}


# ----------------------------------------------------------------------------
# Deck from the bench's own lines
# ----------------------------------------------------------------------------

def deck(standin):
    """The bench's parameters, run and cmos_inv measures around the stand-in."""
    lines = BENCH.read_text().splitlines()
    first = lines.index("* cmos_inv figures")
    last = lines.index(".end")
    parameters = [line for line in lines if line.startswith(".param")]
    supply = [line for line in lines if line.startswith("vdd ")]
    run = [line for line in lines if line.startswith(".tran")]
    measures = [line for line in lines[first:last] if line.startswith(".meas")]
    assert measures and len(run) == 1 and len(supply) == 1
    return "\n".join(["* standin", f".param vdd = {VDD}", *parameters, *supply, standin, *run, *measures, ".end", ""])


def simulate(tmp_path, standin):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on the path"
    path = tmp_path / "standin_run.sp"
    path.write_text(deck(standin))
    result = subprocess.run([ngspice, "-b", str(path)], cwd=tmp_path, capture_output=True, text=True,
                            timeout=120, env=dict(os.environ, OMP_NUM_THREADS="1"))
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = match.group(2)
    return figures


def number(figures, name):
    try:
        return float(figures[name])
    except (KeyError, ValueError):
        return None


# ----------------------------------------------------------------------------
# Known figures
# ----------------------------------------------------------------------------

def test_standin_figures(tmp_path):
    figures = simulate(tmp_path, STANDIN.read_text())
    for name, value in EXPECTED.items():
        assert number(figures, name) == pytest.approx(value, rel=1e-3), name


def test_hand_ratios(tmp_path):
    figures = simulate(tmp_path, STANDIN.read_text())
    assert number(figures, "tphl_over_hand") == pytest.approx(75.0 / EXPECTED["tphl_hand_ps"], rel=1e-3)
    assert number(figures, "tplh_over_hand") == pytest.approx(35.0 / EXPECTED["tplh_hand_ps"], rel=1e-3)


# ----------------------------------------------------------------------------
# Missing inputs
# ----------------------------------------------------------------------------

def test_missing_second_rise_fails(tmp_path):
    standin = STANDIN.read_text().replace("  6.66n 0  6.76n 1.2)", ")")
    assert standin != STANDIN.read_text()
    figures = simulate(tmp_path, standin)
    for name in ("rise_ps", "tplh_ps", "fall_over_rise", "input_over_output"):
        assert figures.get(name) == "failed", name
    assert number(figures, "fall_ps") == pytest.approx(90.0, rel=1e-3)


def test_open_held_copy_fails(tmp_path):
    standin = STANDIN.read_text().replace("rstand_n2  cmos_n2    0    1.5k\n", "")
    assert standin != STANDIN.read_text()
    figures = simulate(tmp_path, standin)
    for name in ("tphl_hand_ps", "tphl_over_hand"):
        assert figures.get(name) == "failed", name
    assert number(figures, "tplh_over_hand") == pytest.approx(35.0 / EXPECTED["tplh_hand_ps"], rel=1e-3)


# ----------------------------------------------------------------------------
# The kit's inverters
# ----------------------------------------------------------------------------

def renamed(text, prefix):
    """Lines of the cmos_inv bench with its names given the prefix of a kit chain."""
    text = text.replace("cmos_", f"{prefix}_").replace("vcmos", f"v{prefix}")
    for name in ("rise_s", "fall_s", "tplh_s", "tphl_s", "input_rise_s", "input_fall_s", "q_", "i_", "r_n", "r_p",
                 "c_fall", "c_rise", "tphl_", "tplh_", "rise_ps", "fall_ps", "fall_over_rise", "input_over_output",
                 "cin_", "leak_", "energy_fj"):
        text = re.sub(rf"(?<![\w.]){name}", f"{prefix}_{name}", text)
    return text


def measures(path, first, last):
    lines = path.read_text().splitlines()
    return [" ".join(line.split()) for line in lines[lines.index(first):lines.index(last)] if line.startswith(".meas")]


@pytest.mark.parametrize("prefix, first, last", [
    ("kit1", "* sg13g2_inv_1 figures", "* sg13g2_inv_2 figures"),
    ("kit2", "* sg13g2_inv_2 figures", ".end"),
])
def test_kit_bench_measures_as_cmos_inv(prefix, first, last):
    ours = [renamed(line, prefix) for line in measures(BENCH, "* cmos_inv figures", ".end")]
    assert measures(KIT, first, last) == ours


def test_benches_share_stimulus_and_run():
    def shared(path):
        return [line for line in path.read_text().splitlines() if line.startswith((".param", "vdd ", "vin ", ".tran"))]
    assert shared(KIT) == shared(BENCH)
