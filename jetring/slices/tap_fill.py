# ----------------------------------------------------------------------------
# tap_fill.py   NWell and substrate tie slice
# ----------------------------------------------------------------------------

from .. import template

NAME        = "tap_fill"
PORTS       = ("VDD", "VSS")
SITES       = 3
LEF_CLASS   = "CORE WELLTAP"


def draw(layout):
    width = SITES * template.SITE_WIDTH
    cell = layout.create_cell(NAME)
    template.draw_frame(cell, width)
    template.draw_ties(cell, width)
    return cell
