* ----------------------------------------------------------------------------
* ring7_bicmos.spice   folded loaded ring of bicmos_inv with enable and buffer
* ----------------------------------------------------------------------------

* Instances in row order. Stage K drives nK, its load sits on nK, and the
* buffer taps n4, the output of the stage at the turn of the fold.
.subckt ring7_bicmos EN OUT VDD VSS
xenable  n7 EN n1 VDD VSS  bicmos_en
xload1   n1 VDD VSS        cap_load
xload7   n7 VDD VSS        cap_load
xstage7  n6 n7 VDD VSS     bicmos_inv
xstage2  n1 n2 VDD VSS     bicmos_inv
xload2   n2 VDD VSS        cap_load
xload6   n6 VDD VSS        cap_load
xstage6  n5 n6 VDD VSS     bicmos_inv
xstage3  n2 n3 VDD VSS     bicmos_inv
xload3   n3 VDD VSS        cap_load
xload5   n5 VDD VSS        cap_load
xstage5  n4 n5 VDD VSS     bicmos_inv
xstage4  n3 n4 VDD VSS     bicmos_inv
xload4   n4 VDD VSS        cap_load
xbuffer  n4 OUT VDD VSS    cmos_inv
.ends ring7_bicmos
