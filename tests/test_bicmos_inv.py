# ----------------------------------------------------------------------------
# test_bicmos_inv.py   the npn13G2 as placed in the bicmos_inv slice
# ----------------------------------------------------------------------------

import klayout.db as db
import pytest

from jetring import template
from jetring.devices import npn13g2
from jetring.layers import BOUNDARY, layer
from jetring.slices import bicmos_inv

from test_npn13g2 import differences

# Shapes that the slice itself may draw over TRANS (SG13G2 Layout Rules, section 6.1),
# besides the outline that covers the whole slice
CONNECTING    = {layer("Metal1"), layer("Metal2"), layer(*BOUNDARY)}


# ----------------------------------------------------------------------------
# Slice and device
# ----------------------------------------------------------------------------

def drawn():
    layout = db.Layout()
    layout.dbu = 0.001
    bicmos_inv.draw(layout)
    return layout


@pytest.fixture(scope="module")
def layout():
    return drawn()


@pytest.fixture
def slice_cell(layout):
    return layout.cell(bicmos_inv.NAME)


def devices(cell):
    return [instance for instance in cell.each_inst()
            if cell.layout().cell(instance.cell_index).name == npn13g2.DEVICE]


def trans_in_slice(cell):
    (instance,) = devices(cell)
    return npn13g2.TRANS.transformed(instance.trans)


def own_shapes_over(cell, box):
    """Layers of the slice's own shapes, not the device's, that overlap box."""
    found = []
    layout = cell.layout()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if not (db.Region(cell.shapes(index)) & db.Region(box)).is_empty():
            found.append((info.layer, info.datatype))
    return found


def stray_layers(cell):
    return sorted(set(own_shapes_over(cell, trans_in_slice(cell))) - CONNECTING)


# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------

def test_one_device_is_placed_unflattened(slice_cell):
    placed = devices(slice_cell)
    assert len(placed) == 1
    assert not placed[0].trans.is_mirror() and placed[0].trans.angle == 0
    device = slice_cell.layout().cell(placed[0].cell_index)
    assert list(device.each_child_cell()), "the device cell has lost its core"


def test_placed_device_equals_the_kit(slice_cell):
    kit = npn13g2.kit_npn13g2()
    device = slice_cell.layout().cell(devices(slice_cell)[0].cell_index)
    assert differences(device, kit.cell(npn13g2.KIT_CELL)) == []


def test_trans_keeps_its_inset(slice_cell):
    trans = trans_in_slice(slice_cell)
    outline = db.Box(0, 0, bicmos_inv.SITES * template.SITE_WIDTH, template.HEIGHT)
    assert min(trans.left - outline.left, trans.bottom - outline.bottom,
               outline.right - trans.right, outline.top - trans.top) >= template.TRANS_INSET


def test_only_connecting_metal_over_trans(slice_cell):
    assert stray_layers(slice_cell) == []


def test_stray_cont_over_trans_is_found():
    layout = drawn()
    cell = layout.cell(bicmos_inv.NAME)
    trans = trans_in_slice(cell)
    spot = db.Box(trans.left + 500, trans.bottom + 500, trans.left + 660, trans.bottom + 660)
    cell.shapes(layout.layer(*layer("Cont"))).insert(spot)
    assert stray_layers(cell) == [layer("Cont")]
