* ----------------------------------------------------------------------------
* tap_fill.spice   NWell and substrate tie slice
* ----------------------------------------------------------------------------

.subckt tap_fill VDD VSS
.ends tap_fill
