* ----------------------------------------------------------------------------
* cap_load.spice   cap_cmim load slice from A to VSS
* ----------------------------------------------------------------------------

.subckt cap_load A VDD VSS
XC A VSS cap_cmim w=10.8u l=6.09u
.ends cap_load
