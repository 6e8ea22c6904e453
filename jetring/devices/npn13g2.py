# ----------------------------------------------------------------------------
# npn13g2.py   the kit's predefined npn13G2 read into a layout
# ----------------------------------------------------------------------------

import klayout.db as db

from .. import rules
from ..layers import kit_root, layer

KIT_LIBRARY   = "libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"
NPN           = "npn13G2"


class KitDeviceError(RuntimeError):
    pass


def npn13g2(layout):
    """The kit's npn13G2 cell tree, read once into layout."""
    if layout.has_cell(NPN):
        return layout.cell(NPN)
    library = kit_root() / KIT_LIBRARY
    if not library.is_file():
        raise KitDeviceError(f"the kit's device library is missing: {library}")
    kit = db.Layout()
    kit.read(str(library))
    if not kit.has_cell(NPN) or kit.dbu != layout.dbu:
        raise KitDeviceError(f"{library} holds no {NPN} at a database unit of {layout.dbu} um")
    cell = layout.create_cell(NPN)
    cell.copy_tree(kit.cell(NPN))
    trans = db.Region(cell.begin_shapes_rec(layout.layer(*layer("TRANS")))).bbox()
    if trans != db.Box(*rules.NPN13G2_TRANS):
        raise KitDeviceError(f"TRANS of the kit's {NPN} is {trans}, not rules.NPN13G2_TRANS")
    return cell
