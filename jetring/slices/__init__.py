# ----------------------------------------------------------------------------
# slices   one generator a slice
# ----------------------------------------------------------------------------

from . import bicmos_inv, cmos_inv, tap_fill

SLICES = {module.NAME: module for module in (cmos_inv, bicmos_inv, tap_fill)}
