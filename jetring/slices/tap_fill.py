# ----------------------------------------------------------------------------
# tap_fill.py   NWell and substrate tie slice
# ----------------------------------------------------------------------------

import klayout.db as db

from .. import rules, template
from ..devices.ties import TIE_HEIGHT, nwell_tie, substrate_tie
from ..devices.shapes import put
from ..rules import value

NAME   = "tap_fill"
PORTS  = ("VDD", "VSS")
SITES  = 3
LEF_CLASS = "CORE WELLTAP"


def draw(layout):
    width = SITES * template.SITE_WIDTH
    cell = layout.create_cell(NAME)
    template.draw_frame(cell, width)

    # Substrate tie under VSS
    bottom = template.PSD_INSET + value("pSD.c1")
    tie = db.Box(bottom, bottom, width - bottom, bottom + TIE_HEIGHT)
    _, vss_strap = substrate_tie(cell, tie)
    if vss_strap.bottom > template.vss_rail(width).top:
        raise ValueError("the substrate tie strap misses the VSS rail")

    # NWell tie under VDD
    nwell = put(cell, "NWell", db.Box(template.EDGE_INSET, template.TRACK_Y,
                                      width - template.EDGE_INSET, template.HEIGHT - template.EDGE_INSET))
    height = rules.snap(max(TIE_HEIGHT, -(-value("Act.d") // (nwell.width() - 2 * value("NW.e")))))
    top = nwell.top - value("NW.e")
    vdd_strap = nwell_tie(cell, db.Box(nwell.left + value("NW.e"), top - height, nwell.right - value("NW.e"), top))
    rail = template.vdd_rail(width)
    put(cell, "Metal1", db.Box(vdd_strap.left, vdd_strap.top, vdd_strap.right, rail.bottom))
    return cell
