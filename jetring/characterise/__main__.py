# ----------------------------------------------------------------------------
# __main__.py   characterise the jetring cells at every corner
# ----------------------------------------------------------------------------

import argparse
import os
import sys
from pathlib import Path

from . import grid
from .cells import CellError, cell
from .corners import CornerError, read_corners
from .decks import POINT_FIELDS, DeckError, charge_deck, leakage_deck, timing_deck
from .liberty import LibertyError, cell_area, library
from .runner import Job, RunError, run_all
from .tables import (FigureError, arc_figures, input_capacitance, leakage_by_state, output_leakage,
                     pin_capacitance)

CELLS           = ("cmos_inv", "bicmos_inv", "ring_en", "bicmos_en", "cap_load")
LIBRARY         = "jetring_{corner}"

# Pin capacitance is taken as charge over swing at this grid point
CAPACITANCE_SLEW = 0.05
CAPACITANCE_LOAD = 0.012


def jobs_of(model, corner, netlist, work, pdk_root):
    """The leakage run, and one run a slew for each arc or the charge run of a load."""
    folder = Path(work) / corner.name / model.name
    jobs = [Job(folder / "leakage", leakage_deck(model, corner, netlist, pdk_root),
                "state", len(model.states()), 2)]
    if not model.arcs:
        deck = charge_deck(model, corner, netlist, CAPACITANCE_SLEW * 1e-9, pdk_root)
        jobs.append(Job(folder / "charge", deck, "charge", 2 * len(model.inputs), 1))
    for arc in model.arcs:
        for number, slew in enumerate(grid.held(grid.SLEWS, model.max_slew)):
            deck = timing_deck(model, arc, corner, netlist, slew * 1e-9,
                               [load * 1e-12 for load in grid.LOADS], pdk_root)
            jobs.append(Job(folder / f"{arc.pin}_{number}", deck, "point", 2 * len(grid.LOADS),
                            len(POINT_FIELDS)))
    return jobs


def characterise(names, corners, extracted, lef, work, workers, pdk_root, library_name=LIBRARY):
    """Liberty text of each corner, by corner name."""
    plan = []
    for corner in corners:
        for cell_name in names:
            model = cell(cell_name)
            netlist = Path(extracted) / f"{cell_name}.spice"
            plan.append((corner, model, jobs_of(model, corner, netlist, work, pdk_root)))
    results = run_all([job for _, _, jobs in plan for job in jobs], workers, pdk_root)

    texts, offset = {}, 0
    entries = {corner.name: [] for corner in corners}
    for corner, model, jobs in plan:
        rows = results[offset:offset + len(jobs)]
        offset += len(jobs)
        leakage = leakage_by_state(model, corner, rows[0])
        arcs, capacitance = [], {}
        if not model.arcs:
            capacitance = input_capacitance(model, corner, rows[1])
        slews = grid.held(grid.SLEWS, model.max_slew)
        for number, arc in enumerate(model.arcs):
            first = 1 + number * len(slews)
            figures = arc_figures(model, arc, corner, slews, grid.LOADS,
                                  rows[first:first + len(slews)], output_leakage(model, leakage, arc))
            arcs.append(figures)
            capacitance[arc.pin] = pin_capacitance(figures, slews, grid.LOADS,
                                                   CAPACITANCE_SLEW, CAPACITANCE_LOAD)
        area = cell_area(lef.format(cell=model.name), model.name)
        entries[corner.name].append((model, area, leakage, arcs, capacitance))

    for corner in corners:
        libname = library_name.format(corner=corner.name)
        texts[corner.name] = library(libname, corner, grid.SLEWS, grid.LOADS, entries[corner.name])
    return texts


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m jetring.characterise")
    parser.add_argument("--limits",    default="signoff/jetring.limits.toml")
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--lef",       default="lef/{cell}.lef")
    parser.add_argument("--work",      default="build/characterise")
    parser.add_argument("--out",       default="build/lib")
    parser.add_argument("--workers",   type=int, default=len(os.sched_getaffinity(0)))
    parser.add_argument("--cells",     nargs="+", default=list(CELLS))
    parser.add_argument("--corners",   nargs="+")
    parser.add_argument("--library",   default=LIBRARY)
    args = parser.parse_args(argv)

    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    try:
        corners = read_corners(args.limits)
        if args.corners:
            unknown = set(args.corners) - {corner.name for corner in corners}
            if unknown:
                raise CornerError(f"no corner {', '.join(sorted(unknown))}")
            corners = [corner for corner in corners if corner.name in args.corners]
        texts = characterise(args.cells, corners, args.extracted, args.lef, args.work,
                             args.workers, pdk_root, args.library)
    except (CellError, CornerError, DeckError, FigureError, LibertyError, RunError, grid.GridError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for name, text in texts.items():
        path = out / (args.library.format(corner=name) + ".lib")
        path.write_text(text)
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
