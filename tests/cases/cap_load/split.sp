* ----------------------------------------------------------------------------
* split.sp   ideal cap_load of 80 fF to VSS and 20 fF to VDD
* ----------------------------------------------------------------------------

.subckt cap_load A VDD VSS
cstand_vss  A  VSS  80f
cstand_vdd  A  VDD  20f
.ends cap_load
