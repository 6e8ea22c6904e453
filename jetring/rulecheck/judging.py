# ----------------------------------------------------------------------------
# judging.py   table entries held against structures and markers
# ----------------------------------------------------------------------------

from dataclasses import dataclass

from .. import rules
from . import AT, BELOW
from .structures import PATTERNS, categories

# ----------------------------------------------------------------------------
# Table entries against their structures
# ----------------------------------------------------------------------------

def layer_list(layers):
    return "(" + ", ".join(layers) + ")"


def differences(rule, category, patterns=PATTERNS):
    """What a table entry states unlike the structure of one of its deck categories, '' if nothing."""
    pattern = patterns.get(category)
    if pattern is None:
        return "no structure states what it tests"

    # The further categories of a rule differ from the table in their last layer
    layers = rule.layers
    if category != categories(rule)[0]:
        layers = rule.layers[:-1] + pattern.layers[-1:]

    found = []
    if rule.kind != pattern.kind:
        found.append(f"kind '{rule.kind}' where the structure tests '{pattern.kind}'")
    if layers != pattern.layers:
        found.append(f"layers {layer_list(rule.layers)} where the structure tests {layer_list(pattern.layers)}")
    if rule.wider != pattern.wider:
        found.append(f"wider {rule.wider} where the structure tests {pattern.wider}")
    if rule.run != pattern.run:
        found.append(f"run {rule.run} where the structure tests {pattern.run}")
    return ", ".join(found)


# ----------------------------------------------------------------------------
# Markers against structures
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Outcome:
    category:  str
    value:     int
    at:        str
    below:     str
    differs:   str
    passed:    bool


def touches(box, extent):
    return box[0] <= extent[2] and box[2] >= extent[0] and box[1] <= extent[3] and box[3] >= extent[1]


def summary(markers):
    counts = {}
    for marker in markers:
        counts[marker.category] = counts.get(marker.category, 0) + 1
    return ", ".join(f"{category} x{count}" for category, count in sorted(counts.items()))


def judge(structures, reports, table=rules.TABLE, patterns=PATTERNS):
    """(one Outcome a deck category, markers that lie in no structure)."""
    declared = set().union(*(report.declared for report in reports))
    markers = [marker for report in reports for marker in report.markers]

    # Markers by structure
    owned = {structure: [marker for marker in markers if touches(marker.box, structure.extent)]
             for structure in structures}
    stray = [marker for marker in markers if not any(marker in found for found in owned.values())]

    # Outcome a category
    outcomes = []
    for rule in table:
        for category in categories(rule):
            differs = differences(rule, category, patterns)
            cases = {case: [structure for structure in structures
                            if structure.category == category and structure.case == case]
                     for case in (AT, BELOW)}
            if category not in declared:
                outcomes.append(Outcome(category, rule.value, "not declared by either deck", "-", differs, False))
                continue
            if any(len(found) != 1 for found in cases.values()):
                counts = [f"{len(found)} structures" for found in cases.values()]
                outcomes.append(Outcome(category, rule.value, *counts, differs, False))
                continue
            at = owned[cases[AT][0]]
            below = owned[cases[BELOW][0]]
            own = [marker for marker in below if marker.category == category]
            others = [marker for marker in below if marker.category != category]
            at_text = "clean" if not at else summary(at)
            if own:
                below_text = summary(own) + (f" (also {summary(others)})" if others else "")
            else:
                below_text = "missed" + (f" (only {summary(others)})" if others else "")
            passed = not at and bool(own) and not differs
            outcomes.append(Outcome(category, rule.value, at_text, below_text, differs, passed))
    return outcomes, stray


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def report_lines(outcomes, stray, seconds=None):
    """One line a deck category, one a differing entry or stray marker, and the verdict: (lines, passed)."""
    label = max([len(outcome.category) for outcome in outcomes] + [4])
    number = max([len(str(outcome.value)) for outcome in outcomes] + [5])
    at = max([len(outcome.at) for outcome in outcomes] + [8])
    lines = [f"{'rule':<{label}}  {'value':>{number}}  {'at value':<{at}}  below value"]
    for outcome in outcomes:
        mark = "" if outcome.passed else "  FAIL"
        lines.append(f"{outcome.category:<{label}}  {outcome.value:>{number}}  {outcome.at:<{at}}  "
                     f"{outcome.below}{mark}")
    for outcome in outcomes:
        if outcome.differs:
            lines.append(f"{outcome.category} table entry states {outcome.differs}  FAIL")
    for marker in stray:
        box = ", ".join(f"{coordinate / 1000:g}" for coordinate in marker.box)
        lines.append(f"{marker.category} marker of the {marker.deck} deck at ({box}) um lies in no structure  FAIL")
    failed = sum(not outcome.passed for outcome in outcomes)
    passed = not failed and not stray and bool(outcomes)
    timing = f" in {seconds:.1f} s" if seconds is not None else ""
    verdict = "PASS" if passed else "FAIL"
    lines.append(f"verdict: {verdict}, {len(outcomes) - failed} of {len(outcomes)} rules hold, "
                 f"{len(stray)} stray markers{timing}")
    return lines, passed
