# ----------------------------------------------------------------------------
# table.py   measured figures of the cells from sign-off reports
# ----------------------------------------------------------------------------

import argparse
import json
import math
import re
import shlex
import sys
from dataclasses import dataclass
from pathlib import Path

PROGRAM     = "python -m jetring.table"

# Rows of each cell follow this corner order
CORNERS     = ("typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C")

LOGS        = ("run.log", "post.log")
DIGITS      = 4
NONE        = "-"
MISSING     = "missing"

VERDICTS    = ("PASS", "OPEN", "PARTIAL", "FAIL")
STATUSES    = ("pass", "fail", "error", "open", "n/a")
NOT_PASSED  = (
    ("failed",         ("fail", "error")),
    ("open",           ("open",)),
    ("not applicable", ("n/a",)),
)

COLUMNS     = (
    # key       head              unit
    ("swing",   "Swing",          "V"),
    ("current", "Supply current", "uA"),
    ("delay",   "Delay",          "ps"),
    ("period",  "Period",         "ps"),
    ("rate",    "Maximum rate",   "GHz"),
)

# ----------------------------------------------------------------------------
# Mapping of bench figures to columns
# ----------------------------------------------------------------------------

# A name is a figure of the row's bench, BENCH.NAME one of another bench of
# the same configuration. Names joined by + are averaged, and - marks a
# column that no bench of the cell measures.
MAPPING = """
cell           kind      configuration  bench            swing    current            delay             period     rate
cmos_inv       inverter  jetring        cmos_inv_fo4     -        -                  tphl_ps+tplh_ps   -          -
ring7_cmos     ring      jetring        ring7_cmos       swing_v  supply_current_ua  settled_delay_ps  period_ps  -
ring7_bicmos   ring      jetring        ring7_bicmos     swing_v  supply_current_ua  settled_delay_ps  period_ps  -
ring27_cmos    ring      jetring        ring27_cmos      swing_v  supply_current_ua  settled_delay_ps  period_ps  -
ring27_bicmos  ring      jetring        ring27_bicmos    swing_v  supply_current_ua  settled_delay_ps  period_ps  -
ring27_kit     ring      kit_ring       ring27_kit       swing_v  supply_current_ua  settled_delay_ps  period_ps  -
tspc_div2      divider   jetring        tspc_div2_rate   -        -                  -                 -          max_rate_ghz
tspc_div23     divider   jetring        tspc_div23_rate  -        -                  -                 -          max_rate_ghz
"""

MEANINGS    = {
    ("swing",   "ring"):     "peak-to-peak voltage of an inner stage node over the kept periods",
    ("current", "ring"):     "mean current from the ring's own supply over the kept periods",
    ("delay",   "ring"):     "settled stage delay, the mean of the rising and falling delays of stages 3 to N - 2 "
                             "less any that the output buffer taps",
    ("delay",   "inverter"): "50% delay at a fanout of four of its own kind, the mean of tphl and tplh",
    ("period",  "ring"):     "mean period between rising crossings of mid-swing over the kept periods",
    ("rate",    "divider"):  "highest clock rate that the rate sweep finds, as the rows tspc_div2_rate and "
                             "tspc_div23_rate of signoff/jetring.limits.toml define it",
}

NUMBER      = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")

# ngspice may prefix a printed name with its plot, as in tran1.period_ps
PRINTED     = re.compile(r"\s*(?:(?:const|[a-z]+\d+)\.)?([A-Za-z_]\w*)\s*=\s*(\S*)")
FAILED      = re.compile(r"\s*(?:error: measure\s+(\S+)|\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!)", re.I)


class TableError(Exception):
    pass


@dataclass(frozen=True)
class Source:
    cell: str
    kind: str
    configuration: str
    columns: dict

    def benches(self):
        return list(dict.fromkeys(bench for figures in self.columns.values() for bench, _ in figures))


def sources(text=None):
    """Rows of the mapping; each column maps to a tuple of (bench, figure)."""
    lines = [line.split() for line in (text or MAPPING).strip().splitlines()]
    head, rows = lines[0], lines[1:]
    keys = [key for key, _, _ in COLUMNS]
    if head != ["cell", "kind", "configuration", "bench", *keys]:
        raise TableError(f"the mapping's head is {' '.join(head)}")

    found = []
    for words in rows:
        if len(words) != len(head):
            raise TableError(f"the mapping's row {' '.join(words)} has {len(words)} of {len(head)} columns")
        cell, kind, configuration, bench, *given = words
        columns = {}
        for key, entry in zip(keys, given):
            figures = () if entry == NONE else tuple(
                tuple(name.split(".", 1)) if "." in name else (bench, name) for name in entry.split("+"))
            if figures and (key, kind) not in MEANINGS:
                raise TableError(f"the mapping gives {cell} a {key} figure, which has no meaning for a {kind}")
            columns[key] = figures
        found.append(Source(cell, kind, configuration, columns))
    return found


# ----------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------

@dataclass
class Report:
    folder: Path
    name: str
    verdict: str
    checks: dict
    not_run: list

    def named(self, states):
        return [name for name, check in self.checks.items() if check["status"] in states]

    def not_passed(self):
        parts = [(words, self.named(states)) for words, states in NOT_PASSED]
        return [*parts, ("not run", list(self.not_run))]

    def verdict_line(self):
        parts = [f"{words}: {', '.join(names)}" for words, names in self.not_passed() if names]
        passed = f"{len(self.named(('pass',)))} passed"
        signed = "" if self.verdict == "PASS" else " (not signed off)"
        return f"SIGNOFF {self.verdict} {self.name}{signed}: {'; '.join([passed, *parts])}"


def read_report(folder):
    path = Path(folder) / "report.json"
    if not path.is_file():
        raise TableError(f"{folder}: there is no report.json, so no sign-off run finished there")
    try:
        found = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise TableError(f"{path}: not JSON ({error})") from None
    if not isinstance(found, dict):
        raise TableError(f"{path}: not a JSON object")
    for key in ("name", "verdict", "checks"):
        if key not in found:
            raise TableError(f"{path}: there is no {key}")

    name, verdict, checks, not_run = found["name"], found["verdict"], found["checks"], found.get("not_run") or []
    if not isinstance(name, str) or not name:
        raise TableError(f"{path}: the name {name!r} is no configuration name")
    if verdict not in VERDICTS:
        raise TableError(f"{path}: the verdict {verdict!r} is none of {', '.join(VERDICTS)}")
    if not isinstance(checks, dict):
        raise TableError(f"{path}: checks is not an object of checks")
    for check, result in checks.items():
        if not isinstance(result, dict) or result.get("status") not in STATUSES:
            raise TableError(f"{path}: the check {check} has no status of {', '.join(STATUSES)}")
    if not isinstance(not_run, list):
        raise TableError(f"{path}: not_run is not a list")
    return Report(Path(folder), name, verdict, checks, not_run)


def listed(folder):
    return list(folder.iterdir())


def corners_of(report):
    """Corners at which any bench of the report ran, in the stated order.

    A folder named CORNER_... is a run under changed conditions (at) or a
    mismatch sample, and stays out of the table.
    """
    spec = report.folder / "spec"
    found = set()
    if not spec.is_dir():
        return []
    for bench in listed(spec):
        if not bench.is_dir():
            continue
        for run in listed(bench):
            if not run.is_dir():
                continue
            if run.name in CORNERS:
                found.add(run.name)
            elif not any(run.name.startswith(f"{corner}_") for corner in CORNERS):
                raise TableError(f"{run}: {run.name} is none of the corners {', '.join(CORNERS)}")
    return [corner for corner in CORNERS if corner in found]


# ----------------------------------------------------------------------------
# Printed figures
# ----------------------------------------------------------------------------

@dataclass
class Figure:
    value: float = None
    reason: str = ""
    whole_run: bool = False


def printed(path, wanted):
    """{figure: [number or None for a failed measure]} of the wanted figures in one log."""
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        failed = FAILED.match(line)
        if failed and (failed[1] or failed[2]).lower() in wanted:
            found.setdefault((failed[1] or failed[2]).lower(), []).append(None)
            continue
        match = PRINTED.match(line)
        if not match or match[1].lower() not in wanted:
            continue
        name, value = match[1].lower(), match[2]
        if value.lower() == "failed":
            found.setdefault(name, []).append(None)
        elif NUMBER.fullmatch(value):
            found.setdefault(name, []).append(float(value))
        else:
            raise TableError(f"{path}: the line '{line.strip()}' gives {name} no number")
    return found


def figures_of(folder, bench, corner, wanted):
    """{figure: Figure} of one bench at one corner, from its run.log and post.log."""
    run = folder / "spec" / bench / corner
    if not run.is_dir():
        return {name: Figure(reason=f"no {bench} run", whole_run=True) for name in wanted}
    logs = [run / log for log in LOGS if (run / log).is_file()]
    if not logs:
        return {name: Figure(reason=f"{bench} left no log", whole_run=True) for name in wanted}

    values = {}
    for log in logs:
        for name, found in printed(log, wanted).items():
            values.setdefault(name, []).extend(found)

    figures = {}
    for name in wanted:
        numbers = sorted({value for value in values.get(name, []) if value is not None})
        if len(numbers) > 1:
            raise TableError(f"{run}: {name} is printed as both {numbers[0]:g} and {numbers[-1]:g}")
        if None in values.get(name, []):
            figures[name] = Figure(reason="failed")
        elif numbers:
            figures[name] = Figure(numbers[0])
        else:
            figures[name] = Figure(reason="not printed")
    return figures


# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------

@dataclass
class Row:
    cell: str
    corner: str
    cells: dict
    run: str
    remarks: list


def shown(value):
    """Value to DIGITS significant digits, without an exponent."""
    if value == 0:
        return "0"
    decimals = max(0, DIGITS - 1 - math.floor(math.log10(abs(value))))
    return f"{value:.{decimals}f}"


def rows_of(source, report, corners, read):
    runs = ", ".join(f"{report.name} {bench}" for bench in source.benches())
    if not corners:
        cells = {key: MISSING if figures else "none" for key, figures in source.columns.items()}
        return [Row(source.cell, MISSING, cells, runs, [f"{report.name} ran no bench"])]

    rows = []
    for corner in corners:
        cells, reasons = {}, {}
        for key, figures in source.columns.items():
            found = [read(report, bench, corner)[name] for bench, name in figures]
            for (_, name), figure in zip(figures, found):
                if figure.reason:
                    reasons.setdefault(figure.reason, {})[None if figure.whole_run else name] = True
            if not figures:
                cells[key] = "none"
            elif all(figure.value is not None for figure in found):
                cells[key] = shown(sum(figure.value for figure in found) / len(found))
            else:
                cells[key] = MISSING
        remarks = [reason if None in names else f"{', '.join(names)} {reason}" for reason, names in reasons.items()]
        runs = ", ".join(f"{report.name} {bench} {corner}" for bench in source.benches())
        rows.append(Row(source.cell, corner, cells, runs, remarks))
    return rows


def table_rows(mapping, reports):
    by_name = {report.name: report for report in reports}
    wanted = {}
    for source in mapping:
        for figures in source.columns.values():
            for bench, name in figures:
                wanted.setdefault((source.configuration, bench), set()).add(name)

    read_once = {}

    def read(report, bench, corner):
        key = (report.name, bench, corner)
        if key not in read_once:
            read_once[key] = figures_of(report.folder, bench, corner, wanted[(report.name, bench)])
        return read_once[key]

    corners = {report.name: corners_of(report) for report in reports
               if any(source.configuration == report.name for source in mapping)}
    rows, absent = [], []
    for source in mapping:
        if source.configuration not in by_name:
            absent.append(source)
            continue
        rows += rows_of(source, by_name[source.configuration], corners[source.configuration], read)
    return rows, absent


# ----------------------------------------------------------------------------
# Document
# ----------------------------------------------------------------------------

def markdown_table(head, rows):
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    return lines + ["| " + " | ".join(row) + " |" for row in rows]


def listing(names):
    return ", ".join(names) or "none"


def document(command, reports, mapping, rows, absent):
    lines = [
        "# Measured figures of the jetring cells",
        "",
        f"This table was written by `{command}` from the sign-off reports of section 1.",
        "",
        "## 1. Reports",
        "",
        "The verdict of each report read is given in the table below, in the order given on the command line.",
        "",
    ]
    head = ["Configuration", "Verdict", "Failed", "Open", "Not applicable", "Not run", "Report"]
    lines += markdown_table(head, [
        [report.name, report.verdict, *(listing(names) for _, names in report.not_passed()), str(report.folder)]
        for report in reports])

    lines += [
        "",
        "## 2. Columns",
        "",
        "Each figure column is defined in the table below for every kind of cell that has the figure.",
        "",
    ]
    kinds = {}
    for source in mapping:
        kinds.setdefault(source.kind, []).append(source.cell)
    defined = []
    for key, head_text, unit in COLUMNS:
        for kind, cells in kinds.items():
            if (key, kind) in MEANINGS and any(source.columns[key] for source in mapping if source.kind == kind):
                defined.append([f"{head_text} ({unit})", ", ".join(cells), MEANINGS[(key, kind)]])
    lines += markdown_table(["Column", "Cells", "Meaning"], defined)
    lines += [
        "",
        "The Run column names the configuration, the bench and the corner of the run that each figure of the "
        "row comes from, and Remarks says why a figure is missing.",
        "",
        "## 3. Figures",
        "",
        "The measured figures are given in the table below, one row for each cell and corner.",
        "",
    ]
    head = ["Cell", "Corner", *(f"{text} ({unit})" for _, text, unit in COLUMNS), "Run", "Remarks"]
    lines += markdown_table(head, [
        [row.cell, row.corner, *(row.cells[key] for key, _, _ in COLUMNS), row.run, ", ".join(row.remarks)]
        for row in rows])

    lines += [
        "",
        "## 4. Notes",
        "",
        "1. A figure reads none where no bench of the cell measures it, so the mapping of jetring/table.py names "
        "no figure for it. It reads missing where the mapping names a figure and the run gave no number, because "
        "the bench did not run, did not print it or printed it as failed.",
        f"2. Figures are rounded to {DIGITS} significant digits. A delay made of two figures is their mean.",
        f"3. Rows follow the corner order {', '.join(CORNERS)}. Runs under changed conditions and mismatch "
        "samples are left out.",
    ]
    if absent:
        configurations = listing(dict.fromkeys(source.configuration for source in absent))
        cells = listing(source.cell for source in absent)
        lines.append(f"4. No report of {configurations} was given, so the table has no row of {cells}.")
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(prog=PROGRAM)
    parser.add_argument("folders", nargs="+", metavar="REPORT", help="a report folder build/signoff/NAME")
    parser.add_argument("--out", required=True, metavar="FILE", help="the Markdown table to write")
    args = parser.parse_args(argv)
    if len(set(args.folders)) != len(args.folders):
        parser.error("a report folder is given twice")

    try:
        reports = [read_report(folder) for folder in args.folders]
        names = [report.name for report in reports]
        twice = [name for name in dict.fromkeys(names) if names.count(name) > 1]
        if twice:
            raise TableError(f"two report folders hold the configuration {twice[0]}")
        mapping = sources()
        rows, absent = table_rows(mapping, reports)
        text = document(f"{PROGRAM} {shlex.join(argv)}", reports, mapping, rows, absent)
        out = Path(args.out)
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(text)
    except (TableError, OSError) as error:
        print(f"table: {error}", file=sys.stderr)
        return 1

    print(f"wrote {out}")
    for report in reports:
        print(report.verdict_line())
    return 0


if __name__ == "__main__":
    sys.exit(main())
