# ----------------------------------------------------------------------------
# command.py   rule check from structures to verdict
# ----------------------------------------------------------------------------

import argparse
import time
from pathlib import Path

from .. import rules
from ..devices.npn13g2 import KitDeviceError
from ..layers import LayerMapError, kit_root
from . import RuleCheckError
from .decks import run_decks
from .judging import judge, report_lines
from .reports import read_report
from .structures import write_structures


def check(folder, table=rules.TABLE):
    """Draw, run the decks and judge: (report lines, passed)."""
    start = time.monotonic()
    kit_root()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    gds = folder / "rulecheck.gds"
    structures = write_structures(gds, table)
    reports = [read_report(path, name) for name, path in run_decks(gds, folder).items()]
    outcomes, stray = judge(structures, reports, table)
    return report_lines(outcomes, stray, time.monotonic() - start)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m jetring.rulecheck")
    parser.add_argument("--out", default="build/rulecheck",
                        help="folder for the layout, the deck reports and report.txt")
    args = parser.parse_args(argv)
    folder = Path(args.out)
    try:
        lines, passed = check(folder)
    except (RuleCheckError, LayerMapError, KitDeviceError) as error:
        lines, passed = [f"verdict: FAIL, the check could not run: {error}"], False
    print("\n".join(lines))
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "report.txt").write_text("\n".join(lines) + "\n")
    return 0 if passed else 1
