# ----------------------------------------------------------------------------
# decks.py   the kit's KLayout DRC decks run over the structures
# ----------------------------------------------------------------------------

import shutil
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path

from ..layers import kit_root
from . import TOP, RuleCheckError

TIMEOUT       = 600


@dataclass(frozen=True)
class Deck:
    name:      str
    path:      str
    finished:  str
    switches:  tuple


DECKS = (
    Deck("main",    "libs.tech/klayout/tech/drc/ihp-sg13g2.drc",
         "KLayout DRC run for tables 'main' completed", (("threads", "1"),)),
    Deck("maximal", "libs.tech/klayout/tech/drc/rule_decks/sg13g2_maximal.drc",
         "maximum ruleSet completed", ()),
)


@dataclass
class Run:
    deck:     Deck
    report:   Path
    log:      Path
    output:   object
    process:  subprocess.Popen


def deck_path(deck):
    path = kit_root() / deck.path
    if not path.is_file():
        raise RuleCheckError(f"the {deck.name} deck is missing: {path}")
    return path


def deck_command(program, deck, path, gds, report, log):
    switches = {"input": gds, "topcell": TOP, "report": report, "log": log, "run_mode": "flat", **dict(deck.switches)}
    argv = [str(program), "-b", "-r", str(path)]
    for key, setting in switches.items():
        argv += ["-rd", f"{key}={setting}"]
    return argv


def run_decks(gds, folder, decks=DECKS, klayout=None, timeout=TIMEOUT):
    """Every deck over gds at once, one KLayout process each: {deck name: report path}."""
    program = klayout or shutil.which("klayout")
    if not program or not Path(program).is_file():
        raise RuleCheckError(f"klayout is not found: {klayout or 'not on PATH'}")
    paths = [deck_path(deck) for deck in decks]
    gds = Path(gds).resolve()
    if not gds.is_file():
        raise RuleCheckError(f"no layout to check: {gds}")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    # Start
    runs = []
    try:
        for deck, path in zip(decks, paths):
            report, log = folder / f"{deck.name}.lyrdb", folder / f"{deck.name}.log"
            # The decks append to an old log, whose completion line would outlive a failed run
            report.unlink(missing_ok=True)
            log.unlink(missing_ok=True)
            output = open(folder / f"{deck.name}.out", "w")
            runs.append(Run(deck, report, log, output, None))
            runs[-1].process = subprocess.Popen(deck_command(program, deck, path, gds, report, log),
                                                stdout=output, stderr=subprocess.STDOUT)

        # Wait
        deadline = time.monotonic() + timeout
        for run in runs:
            try:
                run.process.wait(timeout=max(0.0, deadline - time.monotonic()))
            except subprocess.TimeoutExpired:
                raise RuleCheckError(f"the {run.deck.name} deck ran past the time-out of {timeout} s") from None
    finally:
        for run in runs:
            if run.process is not None and run.process.poll() is None:
                run.process.kill()
                run.process.wait()
            run.output.close()

    # Results
    for run in runs:
        if run.process.returncode != 0:
            status = run.process.returncode
            raise RuleCheckError(f"the {run.deck.name} deck exited with {status}; see {run.output.name}")
        check_log(run.log, run.deck)
    return {run.deck.name: run.report for run in runs}


def check_log(log, deck):
    text = log.read_text(errors="replace") if log.is_file() else ""
    if deck.finished not in text:
        raise RuleCheckError(f"the {deck.name} deck did not complete: {log} lacks '{deck.finished}'")
