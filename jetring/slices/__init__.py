# ----------------------------------------------------------------------------
# slices   one generator a slice
# ----------------------------------------------------------------------------

from . import cmos_inv, tap_fill

SLICES = {module.NAME: module for module in (cmos_inv, tap_fill)}
