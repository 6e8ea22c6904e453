# ----------------------------------------------------------------------------
# layers.py   kit layer names read from the SG13G2 layer properties
# ----------------------------------------------------------------------------

import os
import re
from functools import lru_cache
from pathlib import Path

KIT              = "ihp-sg13g2"
LAYER_PROPERTIES = f"{KIT}/libs.tech/klayout/tech/sg13g2.lyp"


class LayerMapError(RuntimeError):
    pass


def pdk_root(given=None):
    root = given or os.environ.get("PDK_ROOT")
    if not root:
        raise LayerMapError("PDK_ROOT is not set, so the kit can't be found")
    return Path(root)


def kit_root(given=None):
    path = pdk_root(given) / KIT
    if not path.is_dir():
        raise LayerMapError(f"the kit is missing: {path}")
    return path


def properties_file(given=None):
    path = pdk_root(given) / LAYER_PROPERTIES
    if not path.is_file():
        raise LayerMapError(f"the kit's layer properties are missing: {path}")
    return path


def parse(text):
    """{'Activ.drawing': (1, 0), ...} from the text of a KLayout .lyp file."""
    found = {}
    for name, source in re.findall(r"<name>([^<]*)</name>\s*<source>([^<]*)</source>", text):
        match = re.fullmatch(r"(\d+)/(\d+)(@\d+)?", source.strip())
        if not match:
            raise LayerMapError(f"layer {name} has an unreadable source '{source}'")
        found[name.strip()] = (int(match[1]), int(match[2]))
    if not found:
        raise LayerMapError("the layer properties name no layer")
    return found


@lru_cache(maxsize=None)
def kit_layers(given=None):
    return parse(properties_file(given).read_text())


def layer(name, purpose="drawing"):
    """(GDS layer, datatype) of a kit layer such as layer('Metal1', 'pin')."""
    key = f"{name}.{purpose}"
    table = kit_layers()
    if key not in table:
        raise LayerMapError(f"the kit has no layer {key}")
    return table[key]


# ----------------------------------------------------------------------------
# Layers of the slice outline
# ----------------------------------------------------------------------------

BOUNDARY = ("prBoundary", "boundary")
