# ----------------------------------------------------------------------------
# between.py   timing tables against ngspice between their grid points
# ----------------------------------------------------------------------------

import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from . import grid
from .cells import CellError, cell
from .corners import CornerError, read_corners
from .decks import POINT_FIELDS, DeckError, points, timing_deck
from .liberty import LibertyError, corner_of, read_tables
from .runner import Job, RunError, run_all

# A table read between its points lies within this share of ngspice, or
# within the floor for the shortest figures
SHARE     = 0.05
FLOOR_NS  = 0.001
TIMING    = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")


class BetweenError(ValueError):
    pass


@dataclass(frozen=True)
class Miss:
    """One table read at one point against ngspice; error is over the allowance."""
    table:  tuple
    slew:   float
    load:   float
    table_value: float
    ngspice:     float

    @property
    def error(self):
        return abs(self.table_value - self.ngspice) / max(SHARE * abs(self.ngspice), FLOOR_NS)


def compare(tables, key, slew, load, ngspice):
    """The table at (slew, load) against the ngspice figure."""
    try:
        slews, loads, values = tables[key]
    except KeyError:
        raise BetweenError(f"no table {' '.join(key)}") from None
    value = grid.interpolate(values, list(slews), list(loads), slew, load)
    return Miss(key, slew, load, value, ngspice)


def worst(misses):
    """The comparison with the largest error; the first of equals."""
    if not misses:
        raise BetweenError("nothing compared")
    best = misses[0]
    for miss in misses[1:]:
        if miss.error > best.error:
            best = miss
    return best


def figures_of(arc, slew, loads, rows):
    """(table, load, value in ns) of one slew's runs."""
    runs = points(arc, slew * 1e-9, [load * 1e-12 for load in loads])
    if len(rows) != len(runs):
        raise BetweenError(f"{len(rows)} runs for {len(runs)} points")
    result = []
    for run, row in zip(runs, rows):
        value = dict(zip(POINT_FIELDS, row))
        result.append((f"cell_{run.output}", run.load * 1e12, value["delay"] * 1e9))
        result.append((f"{run.output}_transition", run.load * 1e12, value["slew"] * 1e9))
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m jetring.characterise.between")
    parser.add_argument("--lib",       required=True, nargs="+")
    parser.add_argument("--limits",    default="signoff/jetring.limits.toml")
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--work",      default="build/between")
    parser.add_argument("--workers",   type=int, default=len(os.sched_getaffinity(0)))
    parser.add_argument("--cells",     nargs="+", default=["cmos_inv", "bicmos_inv", "ring_en", "bicmos_en"])
    args = parser.parse_args(argv)
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    loads = grid.midpoints(grid.LOADS)

    try:
        corners = {corner.name: corner for corner in read_corners(args.limits)}
        plan, jobs = [], []
        for path in args.lib:
            text = Path(path).read_text()
            name = corner_of(text)
            if name not in corners:
                raise BetweenError(f"{path}: no corner {name}")
            tables = read_tables(text)
            for cell_name in args.cells:
                model = cell(cell_name)
                netlist = Path(args.extracted) / f"{cell_name}.spice"
                slews = grid.midpoints(grid.held(grid.SLEWS, model.max_slew))
                for arc in model.arcs:
                    for number, slew in enumerate(slews):
                        deck = timing_deck(model, arc, corners[name], netlist, slew * 1e-9,
                                           [load * 1e-12 for load in loads], pdk_root)
                        folder = Path(args.work) / name / cell_name / f"{arc.pin}_{number}"
                        jobs.append(Job(folder, deck, "point", 2 * len(loads), len(POINT_FIELDS)))
                        plan.append((name, tables, cell_name, arc, slew))
        results = run_all(jobs, args.workers, pdk_root)

        by_table = {}
        for (name, tables, cell_name, arc, slew), rows in zip(plan, results):
            for table, load, value in figures_of(arc, slew, loads, rows):
                key = (cell_name, arc.pin, table)
                by_table.setdefault((name, key), []).append(compare(tables, key, slew, load, value))
    except (OSError, BetweenError, CellError, CornerError, DeckError, LibertyError, RunError,
            grid.GridError) as error:
        print(f"between: {error}", file=sys.stderr)
        return 1

    failed = 0
    for (name, key), misses in sorted(by_table.items()):
        miss = worst(misses)
        verdict = "pass" if miss.error <= 1 else "FAIL"
        failed += verdict == "FAIL"
        print(f"{verdict}  {name:<16} {' '.join(key):<32} worst {miss.table_value * 1000:9.3f} ps "
              f"against {miss.ngspice * 1000:9.3f} ps at {miss.slew * 1000:.4g} ps, {miss.load * 1000:.4g} fF, "
              f"{miss.error:.2f} of the allowance")
    count = sum(len(misses) for misses in by_table.values())
    print(f"between: {count} points in {len(by_table)} tables, {failed} beyond {SHARE:.0%} or {FLOOR_NS * 1000:g} ps")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
