# ----------------------------------------------------------------------------
# test_table.py   measured table from hand-made sign-off reports
# ----------------------------------------------------------------------------

import atexit
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import pytest

from jetring import table

ROOT     = Path(__file__).resolve().parents[1]
SOURCE   = ROOT / "tests" / "cases" / "table"
TYP      = "typ_1p20V_25C"
SLOW     = "slow_1p08V_125C"
FAST     = "fast_1p32V_m40C"
HEAD     = ("Cell", "Corner", "Swing (V)", "Supply current (uA)", "Delay (ps)", "Period (ps)",
            "Maximum rate (GHz)", "Run", "Remarks")


def staged():
    """A copy of the cases with their logs named as signoff names them.

    The repository keeps the hand-made logs as .log.txt, since logs of runs
    are never committed.
    """
    folder = Path(tempfile.mkdtemp(prefix="table_cases_"))
    atexit.register(shutil.rmtree, folder, True)
    shutil.copytree(SOURCE, folder / "table")
    for path in (folder / "table").rglob("*.log.txt"):
        path.rename(path.with_suffix(""))
    return folder / "table"


CASES    = staged()
COMPLETE = CASES / "complete"

# Every row of the complete case: cell, corner, swing, current, delay,
# period, rate, run and remarks
COMPLETE_ROWS = [
    ("cmos_inv",      TYP,  "none",  "none",  "22.00", "none",  "none",    f"jetring cmos_inv_fo4 {TYP}",    ""),
    ("cmos_inv",      SLOW, "none",  "none",  "33.10", "none",  "none",    f"jetring cmos_inv_fo4 {SLOW}",   ""),
    ("ring7_cmos",    TYP,  "1.214", "512.3", "152.7", "2143",  "none",    f"jetring ring7_cmos {TYP}",      ""),
    ("ring7_cmos",    SLOW, "1.071", "401.8", "231.4", "3245",  "none",    f"jetring ring7_cmos {SLOW}",     ""),
    ("ring7_bicmos",  TYP,  "1.228", "970.1", "109.7", "1536",  "none",    f"jetring ring7_bicmos {TYP}",    ""),
    ("ring7_bicmos",  SLOW, "1.083", "802.5", "160.2", "2245",  "none",    f"jetring ring7_bicmos {SLOW}",   ""),
    ("ring27_cmos",   TYP,  "1.196", "210.4", "18.62", "1006",  "none",    f"jetring ring27_cmos {TYP}",     ""),
    ("ring27_cmos",   SLOW, "1.052", "160.9", "27.95", "1510",  "none",    f"jetring ring27_cmos {SLOW}",    ""),
    ("ring27_bicmos", TYP,  "1.201", "620.7", "23.01", "1243",  "none",    f"jetring ring27_bicmos {TYP}",   ""),
    ("ring27_bicmos", SLOW, "1.061", "515.2", "33.88", "1830",  "none",    f"jetring ring27_bicmos {SLOW}",  ""),
    ("ring27_kit",    TYP,  "1.199", "250.6", "20.41", "1102",  "none",    f"kit_ring ring27_kit {TYP}",     ""),
    ("ring27_kit",    SLOW, "1.055", "190.3", "30.57", "1651",  "none",    f"kit_ring ring27_kit {SLOW}",    ""),
    ("ring27_kit",    FAST, "1.318", "330.8", "14.22", "768.1", "none",    f"kit_ring ring27_kit {FAST}",    ""),
    ("tspc_div2",     TYP,  "none",  "none",  "none",  "none",  "missing", f"jetring tspc_div2_rate {TYP}",  "no tspc_div2_rate run"),
    ("tspc_div2",     SLOW, "none",  "none",  "none",  "none",  "missing", f"jetring tspc_div2_rate {SLOW}", "no tspc_div2_rate run"),
    ("tspc_div23",    TYP,  "none",  "none",  "none",  "none",  "missing", f"jetring tspc_div23_rate {TYP}", "no tspc_div23_rate run"),
    ("tspc_div23",    SLOW, "none",  "none",  "none",  "none",  "missing", f"jetring tspc_div23_rate {SLOW}", "no tspc_div23_rate run"),
]

VERDICTS = {
    "kit_ring": "SIGNOFF PASS kit_ring: 5 passed",
    "stress":   "SIGNOFF FAIL stress (not signed off): 2 passed; failed: lvs, faults; open: spec; not applicable: lef",
    "jetring":  "SIGNOFF OPEN jetring (not signed off): 9 passed; open: routed, logic, liberty, arcs, spec",
}


def make(tmp_path, capsys, *folders):
    """(exit code, table file, stdout lines, stderr lines) of one in-process run."""
    out = tmp_path / "table.md"
    code = table.main(["--out", str(out), *map(str, folders)])
    printed = capsys.readouterr()
    return code, out, printed.out.splitlines(), printed.err.splitlines()


def cells(line):
    return [part.strip() for part in line.strip().strip("|").split("|")]


def section(text, title):
    return text.split(f"## {title}\n", 1)[1].split("\n## ", 1)[0]


def figure_rows(out):
    lines = [line for line in section(out.read_text(), "3. Figures").splitlines() if line.startswith("| ")]
    assert tuple(cells(lines[0])) == HEAD
    return [tuple(cells(line)) for line in lines[1:]]


def row(rows, cell, corner):
    found = [one for one in rows if one[:2] == (cell, corner)]
    assert len(found) == 1, f"{cell} {corner} has {len(found)} rows"
    return dict(zip(HEAD, found[0]))


# ----------------------------------------------------------------------------
# Complete reports
# ----------------------------------------------------------------------------

def test_complete_reports_give_every_cell_of_the_table(tmp_path, capsys):
    code, out, _, _ = make(tmp_path, capsys, COMPLETE / "kit_ring", COMPLETE / "stress", COMPLETE / "jetring")
    assert code == 0
    assert figure_rows(out) == COMPLETE_ROWS


def test_head_names_the_command_and_each_verdict(tmp_path, capsys):
    folders = [COMPLETE / "kit_ring", COMPLETE / "stress", COMPLETE / "jetring"]
    _, out, _, _ = make(tmp_path, capsys, *folders)
    text = out.read_text()
    command = f"python -m jetring.table --out {tmp_path / 'table.md'} {' '.join(map(str, folders))}"
    assert command in "\n".join(text.splitlines()[:3])

    reports = [cells(line) for line in section(text, "1. Reports").splitlines() if line.startswith("| ")]
    assert reports[1:] == [
        ["kit_ring", "PASS", "none",        "none",                               "none", "none", str(folders[0])],
        ["stress",   "FAIL", "lvs, faults", "spec",                               "lef",  "none", str(folders[1])],
        ["jetring",  "OPEN", "none",        "routed, logic, liberty, arcs, spec", "none", "none", str(folders[2])],
    ]


def test_verdict_lines_in_signoff_form_after_the_file(tmp_path, capsys):
    _, out, printed, errors = make(tmp_path, capsys, COMPLETE / "kit_ring", COMPLETE / "stress", COMPLETE / "jetring")
    assert printed == [f"wrote {out}", VERDICTS["kit_ring"], VERDICTS["stress"], VERDICTS["jetring"]]
    assert errors == []


def test_point_runs_and_samples_stay_out(tmp_path, capsys):
    _, out, _, _ = make(tmp_path, capsys, COMPLETE / "kit_ring")
    kit = [one for one in figure_rows(out) if one[0] == "ring27_kit"]
    assert [one[1] for one in kit] == [TYP, SLOW, FAST]
    assert row(kit, "ring27_kit", TYP)["Swing (V)"] == "1.199"


def test_configuration_not_given_is_named_in_the_notes(tmp_path, capsys):
    code, out, _, _ = make(tmp_path, capsys, COMPLETE / "jetring")
    assert code == 0
    assert "ring27_kit" not in [one[0] for one in figure_rows(out)]
    assert "No report of kit_ring was given, so the table has no row of ring27_kit." in section(out.read_text(), "4. Notes")


# ----------------------------------------------------------------------------
# Missing figures
# ----------------------------------------------------------------------------

def test_figure_not_printed_reads_missing_and_the_others_stand(tmp_path, capsys):
    code, out, _, _ = make(tmp_path, capsys, CASES / "missing" / "jetring")
    assert code == 0
    found = row(figure_rows(out), "ring7_cmos", TYP)
    assert found["Period (ps)"] == "missing"
    assert (found["Swing (V)"], found["Supply current (uA)"], found["Delay (ps)"]) == ("1.214", "512.3", "152.7")
    assert found["Maximum rate (GHz)"] == "none"
    assert found["Remarks"] == "period_ps not printed"


def test_failed_measure_reads_missing_not_zero(tmp_path, capsys):
    _, out, _, _ = make(tmp_path, capsys, CASES / "missing" / "jetring")
    found = row(figure_rows(out), "cmos_inv", TYP)
    assert found["Delay (ps)"] == "missing"
    assert found["Remarks"] == "tplh_ps failed"


def test_bench_absent_gives_a_row_of_missing_figures(tmp_path, capsys):
    _, out, _, _ = make(tmp_path, capsys, CASES / "missing" / "jetring")
    found = row(figure_rows(out), "ring7_bicmos", TYP)
    assert [found[head] for head in HEAD[2:6]] == ["missing"] * 4
    assert found["Run"] == f"jetring ring7_bicmos {TYP}"
    assert found["Remarks"] == "no ring7_bicmos run"


def test_report_without_bench_runs_gives_one_missing_row_a_cell(tmp_path, capsys):
    code, out, printed, _ = make(tmp_path, capsys, CASES / "no_runs" / "jetring")
    assert code == 0
    assert printed[1:] == ["SIGNOFF FAIL jetring (not signed off): 1 passed; failed: drc, spec"]
    rows = figure_rows(out)
    assert [one[0] for one in rows] == ["cmos_inv", "ring7_cmos", "ring7_bicmos", "ring27_cmos", "ring27_bicmos",
                                        "tspc_div2", "tspc_div23"]
    assert row(rows, "cmos_inv", "missing")["Delay (ps)"] == "missing"
    assert row(rows, "cmos_inv", "missing")["Swing (V)"] == "none"
    assert row(rows, "ring7_cmos", "missing")["Run"] == "jetring ring7_cmos"
    assert row(rows, "ring7_cmos", "missing")["Remarks"] == "jetring ran no bench"


def test_same_value_printed_twice_is_one_figure(tmp_path, capsys):
    code, out, _, _ = make(tmp_path, capsys, CASES / "same_value" / "jetring")
    assert code == 0
    assert row(figure_rows(out), "ring7_cmos", TYP)["Period (ps)"] == "2143"


# ----------------------------------------------------------------------------
# Inputs that fail
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("folder, reason", [
    ("garbled",                    "report.json: not JSON"),
    ("no_verdict",                 "report.json: there is no verdict"),
    ("no_checks",                  "report.json: there is no checks"),
    ("no_report",                  "there is no report.json"),
    ("unparsable/jetring",         "gives period_ps no number"),
    ("two_values/jetring",         "period_ps is printed as both 2143.27 and 2150.5"),
    ("two_values_swapped/jetring", "period_ps is printed as both 2143.27 and 2150.5"),
    ("unknown_corner/jetring",     "tt is none of the corners"),
])
def test_bad_input_fails_with_one_line_and_writes_no_table(tmp_path, capsys, folder, reason):
    code, out, printed, errors = make(tmp_path, capsys, CASES / folder)
    assert code == 1
    assert len(errors) == 1 and errors[0].startswith("table: ") and reason in errors[0]
    assert printed == []
    assert not out.exists()


def test_two_reports_of_one_configuration_fail(tmp_path, capsys):
    code, out, _, errors = make(tmp_path, capsys, COMPLETE / "jetring", CASES / "corners" / "jetring")
    assert code == 1
    assert errors == ["table: two report folders hold the configuration jetring"]
    assert not out.exists()


# ----------------------------------------------------------------------------
# Order
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("reverse", [False, True])
def test_corner_rows_follow_the_stated_order_whatever_the_listing(tmp_path, capsys, monkeypatch, reverse):
    monkeypatch.setattr(table, "listed", lambda folder: sorted(folder.iterdir(), reverse=reverse))
    _, out, _, _ = make(tmp_path, capsys, CASES / "corners" / "jetring")
    rings = [one[:6] for one in figure_rows(out) if one[0] == "ring7_cmos"]
    assert rings == [
        ("ring7_cmos", TYP,  "1.210", "512.0", "152.0", "2143"),
        ("ring7_cmos", SLOW, "1.070", "401.0", "231.0", "3245"),
    ]


@pytest.mark.parametrize("names", [("kit_ring", "jetring"), ("jetring", "kit_ring")])
def test_verdict_lines_follow_the_given_order(tmp_path, capsys, names):
    _, out, printed, _ = make(tmp_path, capsys, *(COMPLETE / name for name in names))
    assert printed[1:] == [VERDICTS[name] for name in names]
    reports = [cells(line)[0] for line in section(out.read_text(), "1. Reports").splitlines() if line.startswith("| ")]
    assert reports[1:] == list(names)


# ----------------------------------------------------------------------------
# Mapping and numbers
# ----------------------------------------------------------------------------

def test_mapping_names_each_cell_its_figures():
    found = {source.cell: source for source in table.sources()}
    assert list(found) == ["cmos_inv", "ring7_cmos", "ring7_bicmos", "ring27_cmos", "ring27_bicmos", "ring27_kit",
                           "tspc_div2", "tspc_div23"]
    assert found["cmos_inv"].columns["delay"] == (("cmos_inv_fo4", "tphl_ps"), ("cmos_inv_fo4", "tplh_ps"))
    assert found["ring27_kit"].configuration == "kit_ring"
    assert found["ring27_kit"].columns["delay"] == (("ring27_kit", "settled_delay_ps"),)
    assert found["tspc_div23"].columns["rate"] == (("tspc_div23_rate", "max_rate_ghz"),)


def test_row_from_two_benches_names_both_runs(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(table, "MAPPING", """
        cell        kind      configuration  bench       swing    current                         delay             period     rate
        ring7_pair  ring      jetring        ring7_cmos  swing_v  ring7_bicmos.supply_current_ua  settled_delay_ps  period_ps  -
    """)
    _, out, _, _ = make(tmp_path, capsys, COMPLETE / "jetring")
    found = row(figure_rows(out), "ring7_pair", SLOW)
    assert (found["Swing (V)"], found["Supply current (uA)"]) == ("1.071", "802.5")
    assert found["Run"] == f"jetring ring7_cmos {SLOW}, jetring ring7_bicmos {SLOW}"


@pytest.mark.parametrize("value, text", [
    (2143.27,   "2143"),
    (768.114,   "768.1"),
    (0.0123456, "0.01235"),
    (-1.5,      "-1.500"),
    (0.0,       "0"),
])
def test_figures_keep_four_significant_digits(value, text):
    assert table.shown(value) == text


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("words", [[], ["--out", "table.md"], [str(COMPLETE / "jetring")]])
def test_command_without_its_arguments_exits_2_with_usage(tmp_path, words):
    done = subprocess.run([sys.executable, "-m", "jetring.table", *words], cwd=ROOT, capture_output=True, text=True,
                          timeout=60)
    assert done.returncode == 2
    assert done.stderr.startswith("usage: python -m jetring.table")
