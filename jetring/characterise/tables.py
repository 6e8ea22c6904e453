# ----------------------------------------------------------------------------
# tables.py   Liberty figures from the rows of the runs
# ----------------------------------------------------------------------------

from dataclasses import dataclass, field

from .decks import POINT_FIELDS, SETTLED, points

FIELD = {name: index for index, name in enumerate(POINT_FIELDS)}


class FigureError(ValueError):
    pass


@dataclass
class ArcFigures:
    """Tables indexed [slew][load] in ns and pJ, and input capacitance in pF."""
    pin:    str
    sense:  str
    side:   dict
    tables: dict = field(default_factory=dict)
    input_rise: list = field(default_factory=list)
    input_fall: list = field(default_factory=list)


def arc_figures(model, arc, corner, slews, loads, rows_by_slew, leakage):
    """Delay, slew, internal energy and input capacitance tables of one arc.

    leakage gives the supply current in A with the output at rest after each
    output edge, by edge name.
    """
    vdd = corner.vdd
    names = ("cell_rise", "rise_transition", "cell_fall", "fall_transition", "rise_power", "fall_power")
    figures = ArcFigures(arc.pin, arc.sense, dict(arc.side), {name: [] for name in names})
    if len(rows_by_slew) != len(slews):
        raise FigureError(f"{model.name} {arc.pin}: {len(rows_by_slew)} slew rows for {len(slews)} slews")

    for slew, rows in zip(slews, rows_by_slew):
        runs = points(arc, slew * 1e-9, [load * 1e-12 for load in loads])
        if len(rows) != len(runs):
            raise FigureError(f"{model.name} {arc.pin}: {len(rows)} runs for {len(loads)} loads")
        row_tables = {name: [] for name in names}
        capacitance = {"rise": [], "fall": []}
        for run, row in zip(runs, rows):
            value = dict(zip(POINT_FIELDS, row))
            edge = run.output
            start, rail = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
            if abs(value["settled"] - rail) > SETTLED * vdd:
                raise FigureError(f"{model.name} {arc.pin} slew {slew} ns load {run.load * 1e12:g} pF: "
                                  f"{model.output} ends its {edge} at {value['settled']:.4g} V")
            if value["slew"] <= 0:
                raise FigureError(f"{model.name} {arc.pin}: output slew {value['slew']} s")

            # Internal energy: the supply's, less leakage and the charge it put on the load
            energy = -vdd * value["supply"] - vdd * leakage[edge] * (run.stop - run.start)
            if edge == "rise":
                energy -= run.load * vdd * (value["settled"] - start)

            row_tables[f"cell_{edge}"].append(value["delay"] * 1e9)
            row_tables[f"{edge}_transition"].append(value["slew"] * 1e9)
            row_tables[f"{edge}_power"].append(energy * 1e12)
            sign = -1 if run.input == "rise" else 1
            capacitance[run.input].append(sign * value["input"] / vdd * 1e12)
        for name in names:
            figures.tables[name].append(row_tables[name])
        figures.input_rise.append(capacitance["rise"])
        figures.input_fall.append(capacitance["fall"])
    return figures


def leakage_by_state(model, corner, rows):
    """Condition, levels, leakage power of all sources in pW and supply current in A of each state."""
    states = model.states()
    if len(rows) != len(states):
        raise FigureError(f"{model.name}: {len(rows)} leakage rows for {len(states)} states")
    result = []
    for state, (current, power) in zip(states, rows):
        if current < -1e-9 or power < -1e-9 * corner.vdd:
            raise FigureError(f"{model.name}: the sources take back {current:.3g} A, {power:.3g} W in state {state}")
        when = "&".join(pin if state[pin] else f"!{pin}" for pin in model.inputs)
        result.append((when, state, max(power, 0.0) * 1e12, max(current, 0.0)))
    return result


def input_capacitance(model, corner, rows):
    """Rise and fall capacitance in pF of each input from its charge over swing."""
    if len(rows) != 2 * len(model.inputs):
        raise FigureError(f"{model.name}: {len(rows)} charge rows for {len(model.inputs)} inputs")
    capacitance = {}
    for number, pin in enumerate(model.inputs):
        rise, fall = -rows[2 * number][0], rows[2 * number + 1][0]
        if rise <= 0 or fall <= 0:
            raise FigureError(f"{model.name}: {pin} takes {rise:.3g} C rising and {fall:.3g} C falling")
        capacitance[pin] = (rise / corner.vdd * 1e12, fall / corner.vdd * 1e12)
    return capacitance


def output_leakage(model, states, arc):
    """Supply current in A with the output after each edge, arc's side levels held."""
    current = {}
    for _, state, _, supply in states:
        if any(state[pin] != level for pin, level in arc.side.items()):
            continue
        edge = "rise" if model.evaluate(state) else "fall"
        current[edge] = supply
    if set(current) != {"rise", "fall"}:
        raise FigureError(f"{model.name}: no leakage state for both output levels of arc {arc.pin}")
    return current


def pin_capacitance(figures, slews, loads, slew, load):
    """Rise and fall input capacitance in pF at one grid point."""
    try:
        i, j = slews.index(slew), loads.index(load)
    except ValueError:
        raise FigureError(f"capacitance point {slew} ns, {load} pF is no grid point") from None
    return figures.input_rise[i][j], figures.input_fall[i][j]
