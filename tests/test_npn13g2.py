# ----------------------------------------------------------------------------
# test_npn13g2.py   drawn npn13G2 against the kit's predefined device
# ----------------------------------------------------------------------------

from collections import Counter

import klayout.db as db
import pytest

from jetring import rules
from jetring.devices import npn13g2
from jetring.devices.npn13g2 import CORE, DEVICE, KIT_CELL, PINS, TRANS, KitDeviceError, kit_npn13g2
from jetring.layers import LayerMapError, layer
from jetring.rulecheck.structures import PATTERNS
from jetring.rules import GRID


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

def layer_indexes(layout):
    return {(info.layer, info.datatype): index
            for index in layout.layer_indexes() for info in [layout.get_info(index)]}


def region(cell, index, flattened):
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index) if flattened else cell.shapes(index))


def texts(cell, index, flattened):
    """Labels on one layer as (string, x, y, rotation, mirrored, size, halign, valign)."""
    if index is None:
        return Counter()
    found = []
    if flattened:
        walk = cell.begin_shapes_rec(index)
        while not walk.at_end():
            if walk.shape().is_text():
                found.append(walk.shape().text.transformed(walk.trans()))
            walk.next()
    else:
        found = [shape.text for shape in cell.shapes(index).each(db.Shapes.STexts)]
    return Counter((text.string, text.x, text.y, text.trans.angle, text.trans.is_mirror(), text.size,
                    int(text.halign), int(text.valign)) for text in found)


def compare_level(level, drawn, kit, flattened):
    drawn_layers, kit_layers = layer_indexes(drawn.layout()), layer_indexes(kit.layout())
    found = []
    for key in sorted(set(drawn_layers) | set(kit_layers)):
        name = "%d/%d" % key
        ours = region(drawn, drawn_layers.get(key), flattened)
        theirs = region(kit, kit_layers.get(key), flattened)
        apart = ours ^ theirs
        if not apart.is_empty():
            found.append(f"{level}: {name} differs within {apart.bbox()}")
        elif ours.count() != theirs.count():
            found.append(f"{level}: {name} holds {ours.count()} shapes, the kit's {theirs.count()}")
        ours, theirs = texts(drawn, drawn_layers.get(key), flattened), texts(kit, kit_layers.get(key), flattened)
        for label in sorted(ours - theirs):
            found.append(f"{level}: {name} label {label} is not in the kit")
        for label in sorted(theirs - ours):
            found.append(f"{level}: {name} label {label} is missing")
    return found


def subcells(cell):
    return [(cell.layout().cell(instance.cell_index), instance) for instance in cell.each_inst()]


def differences(drawn, kit):
    """What a drawn device tree has unlike the kit's, a line each, flattened and level by level."""
    found = compare_level("flattened", drawn, kit, True)
    found += compare_level("device level", drawn, kit, False)
    ours, theirs = subcells(drawn), subcells(kit)
    if len(ours) != 1 or len(theirs) != 1:
        return found + [f"the device level places {len(ours)} subcells, the kit's {len(theirs)}"]

    (core, placed), (kit_core, kit_placed) = ours[0], theirs[0]
    if placed.cplx_trans != kit_placed.cplx_trans or placed.is_regular_array() or kit_placed.is_regular_array():
        found.append(f"the core is placed at {placed.cplx_trans}, the kit's at {kit_placed.cplx_trans}")
    if subcells(core) or subcells(kit_core):
        found.append(f"the core places {len(subcells(core))} subcells, the kit's {len(subcells(kit_core))}")
    return found + compare_level("core level", core, kit_core, False)


# ----------------------------------------------------------------------------
# Fixtures
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def kit_layout():
    return kit_npn13g2()


@pytest.fixture
def kit(kit_layout):
    return kit_layout.cell(KIT_CELL)


def fresh_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


@pytest.fixture
def drawn():
    layout = fresh_layout()
    yield npn13g2.npn13g2(layout)


def shapes(cell, key):
    return cell.shapes(cell.layout().layer(*layer(*key)))


def core_of(device):
    return subcells(device)[0][0]


# ----------------------------------------------------------------------------
# The drawn device against the kit's
# ----------------------------------------------------------------------------

def test_drawn_device_equals_the_kit(drawn, kit):
    assert differences(drawn, kit) == []


def test_comparison_sees_every_layer_of_both(drawn, kit):
    drawn_layers = {key for key, index in layer_indexes(drawn.layout()).items()
                    if not drawn.bbox_per_layer(index).empty()}
    kit_layers = {key for key, index in layer_indexes(kit.layout()).items()
                  if not kit.bbox_per_layer(index).empty()}
    assert drawn_layers == kit_layers
    assert len(drawn_layers) == 14


def test_drawn_tree_is_not_flat(drawn):
    assert drawn.name == DEVICE and [cell.name for cell, _ in subcells(drawn)] == [CORE]
    assert not subcells(core_of(drawn))
    assert shapes(drawn, ("EmWind", "drawing")).is_empty()
    assert shapes(core_of(drawn), ("EmWind", "drawing")).size() == 2


def test_drawing_reuses_the_device():
    layout = fresh_layout()
    first = npn13g2.npn13g2(layout)
    assert npn13g2.npn13g2(layout).cell_index() == first.cell_index()
    assert layout.cells() == 2


def test_drawing_refuses_another_database_unit():
    layout = db.Layout()
    layout.dbu = 0.005
    with pytest.raises(ValueError, match="database unit"):
        npn13g2.npn13g2(layout)


def test_drawn_device_is_placed_unflattened(tmp_path, kit):
    layout = fresh_layout()
    structure = layout.create_cell("npnG2_d_at")
    PATTERNS["npnG2.d.N_Activ"].draw(structure, rules.RULES["npnG2.d"], 0)
    path = tmp_path / "placed.gds"
    layout.write(str(path))

    read = db.Layout()
    read.read(str(path))
    top = read.cell("npnG2_d_at")
    assert [cell.name for cell, _ in subcells(top)] == [DEVICE]
    assert not read.has_cell(KIT_CELL)
    assert all(shapes(top, key).is_empty() for key in (("TRANS", "drawing"), ("EmWind", "drawing")))
    assert differences(read.cell(DEVICE), kit) == []


def test_pins_lie_on_their_metal_under_their_label(kit):
    layout = kit.layout()
    assert {name: pin.layer for name, pin in PINS.items()} == {
        "C": ("Metal1", "pin"), "B": ("Metal1", "pin"), "E": ("Metal2", "pin")}
    for name, pin in PINS.items():
        metal = db.Region(kit.begin_shapes_rec(layout.layer(*layer(pin.layer[0]))))
        labels = db.Texts(kit.shapes(layout.layer(*layer("TEXT"))))
        assert (db.Region(pin.box) - db.Region(pin.metal)).is_empty(), name
        assert metal.interacting(db.Region(pin.metal)).bbox() == pin.metal, name
        assert (db.Region(pin.metal) - metal).is_empty(), name
        assert labels.with_text(name, False).interacting(db.Region(pin.box)).count() == 1, name
    assert PINS["C"].box.center().y > 0 > PINS["B"].box.center().y


def test_outline_is_that_of_the_kit(kit):
    def extent(name, purpose="drawing"):
        return kit.bbox_per_layer(kit.layout().layer(*layer(name, purpose)))

    assert TRANS == extent("TRANS") == db.Box(*rules.NPN13G2_TRANS)
    assert npn13g2.TIE_PSD == extent("pSD") == db.Box(*rules.NPN13G2_TIE_PSD)
    tie = db.Region(kit.shapes(kit.layout().layer(*layer("Activ"))))
    assert npn13g2.TIE == tie.bbox()
    assert npn13g2.TIE_HOLE == tie.holes().bbox() and tie.holes().count() == 1


# ----------------------------------------------------------------------------
# The comparison finds every change
# ----------------------------------------------------------------------------

def moved(cell, key, box):
    found = [shape for shape in shapes(cell, key).each() if shape.is_box() and shape.box == box]
    assert len(found) == 1
    found[0].box = box.moved(GRID, 0)


def move_trans(device):
    moved(device, ("TRANS", "drawing"), TRANS)


def move_via(device):
    moved(core_of(device), ("Via1", "drawing"), db.Box(110, 530, 300, 720))


def drop_label(device):
    found = [shape for shape in shapes(device, ("TEXT", "drawing")).each() if shape.text_string == "B"]
    shapes(device, ("TEXT", "drawing")).erase(found[0])


def rename_label(device):
    found = [shape for shape in shapes(core_of(device), ("TEXT", "drawing")).each()]
    found[0].text_string = "npn13G2L"


def resize_label(device):
    found = [shape for shape in shapes(device, ("TEXT", "drawing")).each() if shape.text_string == "E"]
    found[0].text_size = 700


def turn_label(device):
    found = [shape for shape in shapes(device, ("TEXT", "drawing")).each() if shape.text_string.startswith("Ae=")]
    found[0].text_rot = 0


def add_shape(device):
    shapes(device, ("Metal1", "drawing")).insert(db.Box(2800, -500, 3000, 500))


def add_duplicate(device):
    shapes(core_of(device), ("EmWind", "drawing")).insert(db.Box(-35, -450, 35, 450))


def unmirror_core(device):
    instance = next(device.each_inst())
    instance.trans = db.Trans()


def flatten(device):
    device.flatten(True)


CHANGES = {
    "moved TRANS":          (move_trans,     "flattened: 26/0 differs within (-2450,-2430;2455,2880)"),
    "moved Via1":           (move_via,       "core level: 19/0 differs within (110,530;305,720)"),
    "missing label":        (drop_label,     "device level: 63/0 label ('B', 5, -1140, 0, False, 120, 1, 1) is missing"),
    "label renamed":        (rename_label,   "core level: 63/0 label ('npn13G2L', 15, -2310, 0, False, 350, 1, 1) "
                                             "is not in the kit"),
    "label resized":        (resize_label,   "device level: 63/0 label ('E', 0, -5, 0, False, 700, 1, 1) "
                                             "is not in the kit"),
    "label turned":         (turn_label,     "device level: 63/0 label ('Ae=1*1*0.07*0.90', -1977, -2546, 0, False, "
                                             "350, 0, 2) is not in the kit"),
    "extra shape":          (add_shape,      "device level: 8/0 differs within (2800,-500;3000,500)"),
    "extra duplicate":      (add_duplicate,  "core level: 33/0 holds 3 shapes, the kit's 2"),
    "core not mirrored":    (unmirror_core,  "the core is placed at r0 *1 0,0, the kit's at m0 *1 0,0"),
    "flattened":            (flatten,        "the device level places 0 subcells, the kit's 1"),
}


@pytest.mark.parametrize("name", CHANGES)
def test_comparison_finds_the_change(name, drawn, kit):
    change, line = CHANGES[name]
    change(drawn)
    assert line in differences(drawn, kit)


def test_comparison_finds_a_shape_the_drawing_lacks(drawn, kit):
    shapes(core_of(drawn), ("Cont", "drawing")).clear()
    found = differences(drawn, kit)
    assert "flattened: 6/0 differs within (-825,-1220;825,1210)" in found
    assert "core level: 6/0 differs within (-825,-1210;825,1220)" in found


def test_kit_against_itself_is_equal(kit):
    assert differences(kit, kit) == []


# ----------------------------------------------------------------------------
# A kit that can't be read
# ----------------------------------------------------------------------------

def test_missing_library_fails(tmp_path):
    with pytest.raises(KitDeviceError, match="library is missing: .*absent.gds"):
        kit_npn13g2(tmp_path / "absent.gds")


def test_garbled_library_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_text("not a layout\n")
    with pytest.raises(KitDeviceError, match="can't be read"):
        kit_npn13g2(path)


def test_library_without_the_device_fails(tmp_path):
    layout = fresh_layout()
    layout.create_cell("nokit_device")
    path = tmp_path / "other.gds"
    layout.write(str(path))
    with pytest.raises(KitDeviceError, match="holds no npn13G2"):
        kit_npn13g2(path)


def test_missing_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(LayerMapError, match="PDK_ROOT"):
        kit_npn13g2()


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(LayerMapError, match="kit is missing"):
        kit_npn13g2()
