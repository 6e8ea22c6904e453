# ----------------------------------------------------------------------------
# shapes.py   boxes on kit layers
# ----------------------------------------------------------------------------

import math

import klayout.db as db

from ..layers import layer
from ..rules import GRID, snap, value


def put(cell, name, box, purpose="drawing"):
    layout = cell.layout()
    cell.shapes(layout.layer(*layer(name, purpose))).insert(box)
    return box


def grown(box, dx, dy=None):
    return db.Box(box).enlarged(dx, dx if dy is None else dy)


def span(lower, upper, size, space):
    """Starts of as many cuts of size as fit in [lower, upper] at space, centred."""
    count = (upper - lower + space) // (size + space)
    if count < 1:
        raise ValueError(f"no cut of {size} nm fits between {lower} and {upper}")
    used = count * size + (count - 1) * space
    start = lower + (upper - lower - used) // (2 * GRID) * GRID
    return [start + n * (size + space) for n in range(count)]


def cut_array(area, size, space):
    """Cuts of size packed inside the box area at least space apart."""
    return [db.Box(x, y, x + size, y + size)
            for x in span(area.left, area.right, size, space)
            for y in span(area.bottom, area.top, size, space)]


def square(center, side):
    half = side // 2
    return db.Box(center.x - half, center.y - half, center.x + half, center.y + half)


def pad_side(cut, cap, area):
    """Side of the least square pad around one cut that meets the end cap and the area rule."""
    side = max(value(cut) + 2 * value(cap), math.isqrt(value(area) - 1) + 1)
    return snap(side)
