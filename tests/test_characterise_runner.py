# ----------------------------------------------------------------------------
# test_characterise_runner.py   ngspice runs, stand-in and real
# ----------------------------------------------------------------------------

import math
import os
import shutil
from pathlib import Path

import pytest

from jetring.characterise import cells, decks, runner
from jetring.characterise.corners import Corner
from jetring.characterise.runner import Job, RunError

CASES   = Path(__file__).parent / "cases" / "characterise"
STANDIN = CASES / "standin_inv.spice"
PDK     = os.environ.get("PDK_ROOT", "/opt/pdk")
TWO     = "point 0 1.5 2.5\npoint 1 3.5 4.5\n"

# Stand-in values, as set in standin_inv.spice
DRIVE   = 5e3
INPUT   = 2e-15
LEAK    = 1e6


def approx(expected, rel=1e-6):
    """pytest.approx without its absolute floor of 1e-12, which would pass any picosecond."""
    return pytest.approx(expected, rel=rel, abs=0)


def fake(tmp_path, body, name="ngspice"):
    """An executable that stands in for ngspice: body runs in the run folder."""
    path = tmp_path / name
    path.write_text("#!/bin/sh\n" + body + "\n")
    path.chmod(0o755)
    return str(path)


def job(tmp_path, deck=TWO, count=2, name="run"):
    return Job(tmp_path / name, deck, "point", count, 2)


# ----------------------------------------------------------------------------
# One run on a fake ngspice
# ----------------------------------------------------------------------------

def test_run_reads_the_rows_of_its_log(tmp_path):
    ngspice = fake(tmp_path, "cat run.sp")
    assert runner.run(job(tmp_path), PDK, ngspice) == [[1.5, 2.5], [3.5, 4.5]]
    assert (tmp_path / "run" / "run.log").read_text() == TWO


def test_run_starts_ngspice_in_batch_on_one_thread_in_its_folder(tmp_path):
    ngspice = fake(tmp_path, '[ "$1" = -b ] && [ "$2" = run.sp ] && [ "$#" = 2 ] || exit 7\n'
                             '[ "$OMP_NUM_THREADS" = 1 ] || exit 8\n'
                             'grep -qx "set num_threads=1" .spiceinit || exit 9\n'
                             'cat run.sp')
    assert runner.run(job(tmp_path), PDK, ngspice) == [[1.5, 2.5], [3.5, 4.5]]
    assert (tmp_path / "run" / "run.sp").read_text() == TWO


@pytest.mark.parametrize("body, message", [
    ("cat run.sp\nexit 3",                             "ngspice exit 3"),
    ("cat run.sp\nkill -9 $$",                         "ngspice exit -9"),
    ('echo "Error: unknown subckt: xdut"\ncat run.sp', "Error: unknown subckt: xdut"),
    ('cat run.sp\necho "  error on line 12"',          "error on line 12"),
    ('echo "ERROR: no such vector delay"\ncat run.sp', "ERROR: no such vector delay"),
    ('echo "point 0 1.5 2.5"\necho "point 1 3.5 x"',   "garbled value x"),
    ('echo "point 0 1.5 2.5"\necho "point 1 3.5"',     "garbled line"),
    ('echo "point 0 1.5 2.5"',                         "no point line for 1"),
    ("true",                                           "no point line for 0, 1"),
])
def test_failed_run_raises(tmp_path, body, message):
    with pytest.raises(RunError, match=message):
        runner.run(job(tmp_path), PDK, fake(tmp_path, body))


def test_first_of_two_error_lines_is_named(tmp_path):
    ngspice = fake(tmp_path, 'echo "Error: measure delay out of interval"\necho "Error: &delay: no such variable"')
    with pytest.raises(RunError, match="delay out of interval$"):
        runner.run(job(tmp_path), PDK, ngspice)


def test_run_names_its_folder_on_failure(tmp_path):
    with pytest.raises(RunError, match=str(tmp_path / "run")):
        runner.run(job(tmp_path), PDK, fake(tmp_path, "exit 1"))


def test_warning_lines_pass(tmp_path):
    ngspice = fake(tmp_path, 'echo "Warning: no error found"\necho "Note: errors none"\ncat run.sp')
    assert runner.run(job(tmp_path), PDK, ngspice) == [[1.5, 2.5], [3.5, 4.5]]


def test_missing_ngspice_raises(tmp_path):
    with pytest.raises(RunError, match="no .*nokit_ngspice on the path"):
        runner.run(job(tmp_path), PDK, str(tmp_path / "nokit_ngspice"))


def test_ngspice_that_may_not_run_raises(tmp_path):
    ngspice = fake(tmp_path, "cat run.sp")
    Path(ngspice).chmod(0o644)
    with pytest.raises(RunError, match="on the path"):
        runner.run(job(tmp_path), PDK, ngspice)


def test_relative_ngspice_path_runs(tmp_path, monkeypatch):
    fake(tmp_path, "cat run.sp")
    monkeypatch.chdir(tmp_path)
    assert runner.run(job(tmp_path), PDK, "./ngspice") == [[1.5, 2.5], [3.5, 4.5]]


# ----------------------------------------------------------------------------
# Runs in parallel
# ----------------------------------------------------------------------------

def shell_jobs(tmp_path, decks):
    return [Job(tmp_path / f"job{number}", deck, "point", 1, 1) for number, deck in enumerate(decks)]


def test_rows_keep_job_order_when_the_first_ends_last(tmp_path):
    jobs = shell_jobs(tmp_path, ["sleep 0.3\necho point 0 10", "echo point 0 11", "sleep 0.1\necho point 0 12"])
    assert runner.run_all(jobs, 3, PDK, fake(tmp_path, "exec sh run.sp")) == [[[10.0]], [[11.0]], [[12.0]]]


def test_one_failed_job_fails_them_all(tmp_path):
    jobs = shell_jobs(tmp_path, ["echo point 0 10", "exit 4", "echo point 0 12"])
    with pytest.raises(RunError, match=rf"{tmp_path / 'job1'}: ngspice exit 4$"):
        runner.run_all(jobs, 2, PDK, fake(tmp_path, "exec sh run.sp"))


def test_many_failures_name_three_and_count_the_rest(tmp_path):
    jobs = shell_jobs(tmp_path, ["exit 5"] * 5 + ["echo point 0 1"])
    with pytest.raises(RunError) as failure:
        runner.run_all(jobs, 6, PDK, fake(tmp_path, "exec sh run.sp"))
    message = str(failure.value)
    assert message.endswith(" and 2 more")
    assert [f"job{number}:" in message for number in range(5)] == [True, True, True, False, False]


@pytest.mark.parametrize("workers", [0, -1])
def test_fewer_than_one_worker_raises(tmp_path, workers):
    with pytest.raises(RunError, match="workers"):
        runner.run_all(shell_jobs(tmp_path, ["echo point 0 1"]), workers, PDK, fake(tmp_path, "exec sh run.sp"))


def test_no_job_gives_no_rows(tmp_path):
    assert runner.run_all([], 2, PDK, fake(tmp_path, "exit 1")) == []


# ----------------------------------------------------------------------------
# ngspice on an ideal inverter
# ----------------------------------------------------------------------------

@pytest.fixture
def ngspice():
    found = shutil.which("ngspice")
    assert found, "ngspice is not on the path"
    return found


def test_timing_deck_runs_in_ngspice_on_an_ideal_inverter(tmp_path, ngspice):
    model = cells.cell("cmos_inv")
    corner = Corner("typ", "tt", 1.2, 25.0)
    loads = (5e-15, 25e-15)
    deck = decks.timing_deck(model, model.arcs[0], corner, STANDIN, 50e-12, loads, PDK)
    runs = decks.points(model.arcs[0], 50e-12, loads)
    rows = runner.run(Job(tmp_path, deck, "point", len(runs), len(decks.POINT_FIELDS)), PDK, ngspice)

    for run, row in zip(runs, rows, strict=True):
        delay, slew, supply, charge, settled = row
        tau = DRIVE * run.load
        rail = 1.2 if run.output == "rise" else 0.0
        assert abs(delay - tau * math.log(2)) < run.step
        assert slew == approx(tau * math.log(4), rel=0.02)
        assert supply == approx(-1.2 / LEAK * (run.stop - run.start), rel=0.01)
        assert charge == approx((-1 if run.input == "rise" else 1) * INPUT * 1.2, rel=0.01)
        assert abs(settled - rail) < decks.SETTLED * 1.2


def test_leakage_deck_runs_in_ngspice_on_an_ideal_inverter(tmp_path, ngspice):
    model = cells.cell("cmos_inv")
    corner = Corner("typ", "tt", 1.2, 25.0)
    deck = decks.leakage_deck(model, corner, STANDIN, PDK)
    rows = runner.run(Job(tmp_path, deck, "state", 2, 2), PDK, ngspice)
    for supply, power in rows:
        assert supply == approx(1.2 / LEAK, rel=1e-3)
        assert power == approx(1.2 * 1.2 / LEAK, rel=1e-3)
