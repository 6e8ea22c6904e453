# ----------------------------------------------------------------------------
# grid.py   table indices and interpolation between their points
# ----------------------------------------------------------------------------

import bisect

# Input slew, 20% to 80%, in ns, and output load in pF
SLEWS = (0.005, 0.012, 0.025, 0.05, 0.1, 0.2, 0.3, 0.4, 0.55, 0.75, 1.0, 1.3)
LOADS = (0.0005, 0.002, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2, 0.4)


class GridError(ValueError):
    pass


def _bracket(index, value):
    if len(index) < 2 or any(b <= a for a, b in zip(index, index[1:])):
        raise GridError(f"index {index} does not rise")
    if not index[0] <= value <= index[-1]:
        raise GridError(f"{value} lies outside {index[0]} to {index[-1]}")
    upper = min(max(bisect.bisect_right(index, value), 1), len(index) - 1)
    return upper - 1, upper


def interpolate(table, slews, loads, slew, load):
    """Bilinear value of table[slew][load] at a point inside the grid, as a timer reads it."""
    if len(table) != len(slews) or any(len(row) != len(loads) for row in table):
        raise GridError(f"table of {len(table)} rows does not fit {len(slews)} by {len(loads)}")
    i0, i1 = _bracket(slews, slew)
    j0, j1 = _bracket(loads, load)
    x = (slew - slews[i0]) / (slews[i1] - slews[i0])
    y = (load - loads[j0]) / (loads[j1] - loads[j0])
    return ((1 - x) * (1 - y) * table[i0][j0] + x * (1 - y) * table[i1][j0]
            + (1 - x) * y * table[i0][j1] + x * y * table[i1][j1])


def held(index, limit):
    """The index up to a cell's slowest slew, which must be one of its points."""
    if limit is None or limit >= index[-1]:
        return tuple(index)
    if limit not in index:
        raise GridError(f"slew limit {limit} is no point of {index}")
    return tuple(value for value in index if value <= limit)


def midpoints(index):
    """Geometric middle of each interval."""
    return tuple((a * b) ** 0.5 for a, b in zip(index, index[1:]))
