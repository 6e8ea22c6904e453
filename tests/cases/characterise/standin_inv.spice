* ----------------------------------------------------------------------------
* standin_inv.spice   ideal cmos_inv of known drive and input charge
* ----------------------------------------------------------------------------
* Y is driven through 5 kohm from a source that switches as A crosses half
* the supply. A carries 2 fF to VSS and the rails 1 Mohm between them.

.subckt cmos_inv A Y VDD VSS
bdrive  drive  VSS  v = v(VDD, VSS) * (1 - tanh(200 * (v(A, VSS) - v(VDD, VSS) / 2))) / 2
rdrive  drive  Y    5k
cinput  A      VSS  2f
rleak   VDD    VSS  1meg
.ends
