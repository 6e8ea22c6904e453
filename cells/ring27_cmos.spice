* ----------------------------------------------------------------------------
* ring27_cmos.spice   folded unloaded ring of cmos_inv with enable and buffer
* ----------------------------------------------------------------------------

* Instances in row order. Stage K drives nK, and the buffer taps n14, the
* output of the stage at the turn of the fold.
.subckt ring27_cmos EN OUT VDD VSS
xenable   n27 EN n1 VDD VSS  ring_en
xstage27  n26 n27 VDD VSS    cmos_inv
xstage2   n1 n2 VDD VSS      cmos_inv
xstage26  n25 n26 VDD VSS    cmos_inv
xstage3   n2 n3 VDD VSS      cmos_inv
xstage25  n24 n25 VDD VSS    cmos_inv
xstage4   n3 n4 VDD VSS      cmos_inv
xstage24  n23 n24 VDD VSS    cmos_inv
xstage5   n4 n5 VDD VSS      cmos_inv
xstage23  n22 n23 VDD VSS    cmos_inv
xstage6   n5 n6 VDD VSS      cmos_inv
xstage22  n21 n22 VDD VSS    cmos_inv
xstage7   n6 n7 VDD VSS      cmos_inv
xstage21  n20 n21 VDD VSS    cmos_inv
xstage8   n7 n8 VDD VSS      cmos_inv
xstage20  n19 n20 VDD VSS    cmos_inv
xstage9   n8 n9 VDD VSS      cmos_inv
xstage19  n18 n19 VDD VSS    cmos_inv
xstage10  n9 n10 VDD VSS     cmos_inv
xstage18  n17 n18 VDD VSS    cmos_inv
xstage11  n10 n11 VDD VSS    cmos_inv
xstage17  n16 n17 VDD VSS    cmos_inv
xstage12  n11 n12 VDD VSS    cmos_inv
xstage16  n15 n16 VDD VSS    cmos_inv
xstage13  n12 n13 VDD VSS    cmos_inv
xstage15  n14 n15 VDD VSS    cmos_inv
xstage14  n13 n14 VDD VSS    cmos_inv
xbuffer   n14 OUT VDD VSS    cmos_inv
.ends ring27_cmos
