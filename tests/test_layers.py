# ----------------------------------------------------------------------------
# test_layers.py   layer properties parsing and kit lookup
# ----------------------------------------------------------------------------

import shutil
from pathlib import Path

import pytest

from jetring import layers
from jetring.layers import LayerMapError

CASES = Path(__file__).parent / "cases" / "layers"

NORMAL = {
    "Activ.drawing":        (1, 0),
    "Metal1.drawing":       (8, 0),
    "Metal1.text":          (8, 25),
    "prBoundary.boundary":  (189, 4),
}


def kit_copy(root, kit="ihp-sg13g2"):
    """A PDK root whose kit folder holds only the hand-written layer properties."""
    path = root / kit / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    path.parent.mkdir(parents=True)
    shutil.copy(CASES / "normal.lyp", path)
    return root


# ----------------------------------------------------------------------------
# parse
# ----------------------------------------------------------------------------

def test_parse_reads_names_and_sources():
    assert layers.parse((CASES / "normal.lyp").read_text()) == NORMAL


def test_parse_refuses_an_unreadable_source():
    with pytest.raises(LayerMapError, match="Metal1.drawing"):
        layers.parse((CASES / "unreadable_source.lyp").read_text())


def test_parse_refuses_an_empty_file():
    with pytest.raises(LayerMapError):
        layers.parse((CASES / "empty.lyp").read_text())


# ----------------------------------------------------------------------------
# Kit lookup
# ----------------------------------------------------------------------------

def test_kit_layers_reads_the_kit_under_a_given_root(tmp_path):
    assert layers.kit_layers(str(kit_copy(tmp_path))) == NORMAL


def test_layer_of_the_kit():
    assert layers.layer("Metal1") == (8, 0)
    assert layers.layer("Metal2", "pin") == (10, 2)


@pytest.mark.parametrize("name, purpose", [("NoSuchLayer", "drawing"), ("Metal1", "nosuchpurpose")])
def test_layer_refuses_an_unknown_name(name, purpose):
    with pytest.raises(LayerMapError, match=f"{name}.{purpose}"):
        layers.layer(name, purpose)


def test_properties_file_refuses_a_root_without_the_kit(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(kit_copy(tmp_path, kit="nokit")))
    with pytest.raises(LayerMapError, match="missing"):
        layers.properties_file()


def test_properties_file_refuses_an_unset_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(LayerMapError, match="PDK_ROOT"):
        layers.properties_file()


def test_properties_file_prefers_the_given_root(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    root = kit_copy(tmp_path / "root")
    assert layers.properties_file(str(root)) == root / layers.LAYER_PROPERTIES
