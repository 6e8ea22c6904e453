# ----------------------------------------------------------------------------
# edits.py   shape edits shared by the slice tests
# ----------------------------------------------------------------------------

import re

import klayout.db as db

from jetring import template
from jetring.layers import BOUNDARY, layer
from jetring.rules import GRID


def shapes(cell, name, purpose="drawing"):
    return cell.shapes(cell.layout().layer(*layer(name, purpose)))


def region(cell, name, purpose="drawing"):
    return db.Region(cell.begin_shapes_rec(cell.layout().layer(*layer(name, purpose))))


def put(cell, name, box, purpose="drawing"):
    shapes(cell, name, purpose).insert(box)


def cut(cell, name, box, purpose="drawing"):
    """Removes whatever of a kit layer lies inside box."""
    found = shapes(cell, name, purpose)
    kept = db.Region(found) - db.Region(box)
    found.clear()
    found.insert(kept)


def labels(cell, metal, port):
    return [shape for shape in shapes(cell, metal, "text").each() if shape.text_string == port]


def outline(cell):
    return cell.bbox_per_layer(cell.layout().layer(*layer(*BOUNDARY)))


# ----------------------------------------------------------------------------
# Garbled outlines
# ----------------------------------------------------------------------------

def second_boundary(cell):
    put(cell, BOUNDARY[0], db.Box(0, 0, template.SITE_WIDTH, template.HEIGHT), BOUNDARY[1])


def moved_boundary(cell):
    boundary = shapes(cell, *BOUNDARY)
    for shape in list(boundary.each()):
        shape.box = shape.box.moved(GRID, 0)


def nanometres(text):
    """Nanometres of a SPICE length such as 10.8u."""
    match = re.fullmatch(r"(\d+(?:\.\d+)?)u", text)
    if not match:
        raise ValueError(f"the size '{text}' is no number of um")
    return round(float(match[1]) * 1000)
