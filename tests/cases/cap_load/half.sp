* ----------------------------------------------------------------------------
* half.sp   ideal cap_load of 50 fF to VSS, half the drawn load
* ----------------------------------------------------------------------------

.subckt cap_load A VDD VSS
cstand_vss  A  VSS  50f
.ends cap_load
