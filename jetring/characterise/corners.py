# ----------------------------------------------------------------------------
# corners.py   process corners and their ngspice model sections
# ----------------------------------------------------------------------------

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

MODELS   = "ihp-sg13g2/libs.tech/ngspice/models"
OSDI     = "ihp-sg13g2/libs.tech/ngspice/osdi"
OSDI_LIBRARIES = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
SPREADS   = ("typ", "bcs", "wcs")


class CornerError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name:    str
    process: str
    vdd:     float
    temp:    float
    res:     str = "typ"
    cap:     str = "typ"
    hbt:     str = "typ"

    def header(self, pdk_root):
        """Model sections, temperature and supply as signoff writes them for this corner."""
        models = Path(pdk_root) / MODELS
        return "\n".join([
            f"* {self.name}, {self.process}, {self.vdd:g} V, {self.temp:g} C",
            f".lib {models}/cornerMOSlv.lib mos_{self.process}",
            f".lib {models}/cornerMOShv.lib mos_{self.process}",
            f".lib {models}/cornerRES.lib res_{self.res}",
            f".lib {models}/cornerCAP.lib cap_{self.cap}",
            f".lib {models}/cornerHBT.lib hbt_{self.hbt}",
            f".lib {models}/cornerDIO.lib dio_{self.process}",
            f".include {models}/sg13g2_bondpad.lib",
            ".option seed=1",
            f".temp {self.temp:g}",
            f".param vdd={self.vdd:g}",
        ])


def spiceinit(pdk_root):
    """The kit's compiled device models and one thread a run."""
    osdi = Path(pdk_root) / OSDI
    lines = [f"osdi '{osdi / name}'" for name in OSDI_LIBRARIES]
    return "\n".join(["set num_threads=1", *lines]) + "\n"


def read_corners(path):
    """The [[corner]] tables of a signoff limits file."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CornerError(f"{path}: {error}") from None
    tables = data.get("corner", [])
    if not isinstance(tables, list) or not all(isinstance(table, dict) for table in tables):
        raise CornerError(f"{path}: corners must be [[corner]] tables")
    corners = []
    for table in tables:
        try:
            corner = Corner(table["name"], table["process"], float(table["vdd"]), float(table["temp"]),
                            table.get("res", "typ"), table.get("cap", "typ"), table.get("hbt", "typ"))
        except (KeyError, TypeError, ValueError) as error:
            raise CornerError(f"{path}: corner {table.get('name', '?')} lacks {error}") from None
        if corner.process not in PROCESSES:
            raise CornerError(f"{path}: corner {corner.name} has process {corner.process}")
        for spread in (corner.res, corner.cap, corner.hbt):
            if spread not in SPREADS:
                raise CornerError(f"{path}: corner {corner.name} has spread {spread}")
        if not math.isfinite(corner.vdd) or corner.vdd <= 0 or not math.isfinite(corner.temp):
            raise CornerError(f"{path}: corner {corner.name} has supply {corner.vdd}, temperature {corner.temp}")
        if any(other.name == corner.name for other in corners):
            raise CornerError(f"{path}: corner {corner.name} twice")
        corners.append(corner)
    if not corners:
        raise CornerError(f"{path}: no corner")
    return corners
