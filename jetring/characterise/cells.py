# ----------------------------------------------------------------------------
# cells.py   logic, arcs and drive of each characterised cell
# ----------------------------------------------------------------------------

from dataclasses import dataclass, field


class CellError(ValueError):
    pass


@dataclass(frozen=True)
class Arc:
    """An input that switches the output while the side inputs hold their levels.

    The pulls are the output's drive resistance in ohms at the slow corner,
    with margin, and the lead is the time in seconds that the input's own
    path inside the cell takes before the output moves, at the slow corner
    with margin. Both set how long a run waits for the output to settle.
    """
    pin:       str
    pull_up:   float
    pull_down: float
    side:      dict  = field(default_factory=dict)
    sense:     str   = "negative_unate"
    lead:      float = 0.0


@dataclass(frozen=True)
class Cell:
    """A cell with an output and arcs, or a load with inputs alone."""
    name:     str
    inputs:   tuple
    output:   str | None
    function: str | None
    arcs:     tuple

    # Slowest input slew in ns that the cell's tables hold to, a point of
    # the grid where it is below the grid's last; the tables end there
    max_slew: float | None = None

    def evaluate(self, levels):
        """The output level for input levels 0 and 1 by pin."""
        if self.output is None:
            raise CellError(f"{self.name} has no output")
        missing = [pin for pin in self.inputs if pin not in levels]
        if missing:
            raise CellError(f"{self.name}: no level for {', '.join(missing)}")
        return int(not all(levels[pin] for pin in self.inputs))

    def states(self):
        """Every combination of input levels, first input slowest."""
        combos = [{}]
        for pin in self.inputs:
            combos = [dict(combo, **{pin: level}) for combo in combos for level in (0, 1)]
        return combos


def _inverter(name, pull_up, pull_down, max_slew=None):
    return Cell(name, ("A",), "Y", "!A", (Arc("A", pull_up, pull_down),), max_slew)


def _nand(name, pull_up, pull_down, enable_pull_up, max_slew=None, enable_lead=0.0):
    return Cell(name, ("A", "EN"), "Y", "!(A&EN)",
                (Arc("A", pull_up, pull_down, {"EN": 1}),
                 Arc("EN", enable_pull_up, pull_down, {"A": 1}, lead=enable_lead)), max_slew)


# XMPE of ring_en is 0.3 um wide, so EN falling pulls Y up slowly. EN of
# bicmos_en moves XMNE through a slow buffer, which the lead covers at the
# slow corner. Above 0.4 ns of input slew the fall of bicmos_inv and
# bicmos_en turns from the NMOS's own edge to one that follows A, and its
# slew grows fourfold by 0.75 ns, so their inputs are held to 0.4 ns. Above
# 0.4 ns the EN fall delay of ring_en bends down towards zero, too sharply
# for the grid between 0.75 and 1 ns, so ring_en is held to 0.4 ns as well.
# The kit's inverters are reference cells, characterised for comparison.
CELLS = {cell.name: cell for cell in (
    _inverter("cmos_inv",    5.5e3,  5.5e3),
    _inverter("bicmos_inv",  1.2e3,  0.6e3,         max_slew=0.4),
    _nand("ring_en",         5.5e3,  5.5e3,  36e3,  max_slew=0.4),
    _nand("bicmos_en",       1.2e3,  0.6e3,  15e3,  max_slew=0.4,  enable_lead=4e-9),
    Cell("cap_load", ("A",), None, None, ()),
    _inverter("sg13g2_inv_1",  8e3,  8e3),
    _inverter("sg13g2_inv_2",  4e3,  4e3),
)}


def cell(name):
    try:
        return CELLS[name]
    except KeyError:
        raise CellError(f"no characterised cell named {name}") from None


def check_arc(model, arc):
    """The arc switches the output: with the side levels held, the pin decides Y."""
    if arc.pin not in model.inputs:
        raise CellError(f"{model.name}: arc pin {arc.pin} is no input")
    low  = model.evaluate({**arc.side, arc.pin: 0})
    high = model.evaluate({**arc.side, arc.pin: 1})
    if low == high:
        raise CellError(f"{model.name}: {arc.pin} does not switch {model.output} with {arc.side}")
    sense = "negative_unate" if high < low else "positive_unate"
    if sense != arc.sense:
        raise CellError(f"{model.name}: arc {arc.pin} is {sense}, not {arc.sense}")
