# ----------------------------------------------------------------------------
# reports.py   markers read from a deck's report database
# ----------------------------------------------------------------------------

import math
from dataclasses import dataclass
from pathlib import Path

# Marker values come back as klayout.db types, which Python can only take
# once that module is loaded
import klayout.db
import klayout.rdb as rdb

from . import TOP, RuleCheckError

SECTIONS      = ("categories", "items")


@dataclass(frozen=True)
class Marker:
    deck:      str
    category:  str
    box:       tuple


@dataclass(frozen=True)
class Report:
    deck:      str
    declared:  frozenset
    markers:   tuple


def value_box(value):
    """Bounding box in um of one marker value, None for a value with no place."""
    if value.is_box():
        return value.box()
    if value.is_polygon():
        return value.polygon().bbox()
    if value.is_edge():
        return value.edge().bbox()
    if value.is_edge_pair():
        return value.edge_pair().bbox()
    if value.is_path():
        return value.path().bbox()
    return None


def nanometres(box, source):
    sides = (box.left, box.bottom, box.right, box.top)
    if not all(math.isfinite(side) for side in sides):
        raise RuleCheckError(f"{source}: unreadable coordinate in {box}")
    return tuple(round(side * 1000) for side in sides)


def read_report(path, deck, top=TOP):
    """The categories that a deck declared and its markers, from its .lyrdb."""
    path = Path(path)
    if not path.is_file():
        raise RuleCheckError(f"the {deck} deck left no report: {path}")
    database = rdb.ReportDatabase(deck)
    try:
        database.load(str(path))
    except RuntimeError as error:
        reason = str(error).removesuffix(" in ReportDatabase.load")
        raise RuleCheckError(f"{path} is no readable report: {reason}") from None

    # Sections
    # The loader takes a missing section for an empty one. KLayout escapes
    # every '<' in text, so the section tags are looked for in the file.
    text = path.read_text(errors="replace")
    for section in SECTIONS:
        if f"<{section}>" not in text and f"<{section}/>" not in text:
            raise RuleCheckError(f"{path} has no {section} section")
    if database.top_cell_name != top:
        raise RuleCheckError(f"{path} reports on cell '{database.top_cell_name}', not {top}")

    # Categories
    declared = {category.rdb_id(): category.name() for category in database.each_category()}

    # Markers
    markers = []
    for number, item in enumerate(database.each_item(), 1):
        source = f"{path.name}, item {number}"
        category = database.category_by_id(item.category_id())
        if item.category_id() not in declared:
            raise RuleCheckError(f"{source}: category {category.path()} is not declared at the top level")
        name = declared[item.category_id()]
        cell = database.cell_by_id(item.cell_id()).name()
        if cell != top:
            raise RuleCheckError(f"{source}: the marker lies in cell '{cell}', not {top}")
        boxes = [nanometres(box, source) for box in map(value_box, item.each_value()) if box is not None]
        if not boxes:
            raise RuleCheckError(f"{source}: the marker of {name} has no place")
        lefts, bottoms, rights, tops = zip(*boxes)
        markers.append(Marker(deck, name, (min(lefts), min(bottoms), max(rights), max(tops))))
    return Report(deck, frozenset(declared.values()), tuple(markers))
