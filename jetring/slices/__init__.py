# ----------------------------------------------------------------------------
# slices   one generator a slice
# ----------------------------------------------------------------------------

from . import bicmos_en, bicmos_inv, cap_load, cmos_inv, ring_en, tap_fill

SLICES = {module.NAME: module for module in (cmos_inv, bicmos_inv, ring_en, bicmos_en, tap_fill, cap_load)}
