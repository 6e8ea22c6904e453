* ----------------------------------------------------------------------------
* ring27_kit.spice   reference ring of the kit's sg13g2_inv_1
* ----------------------------------------------------------------------------

* The kit's port order is Y first
.subckt ring27_kit EN OUT VDD VSS
xenable   n1 EN n27 VDD VSS  sg13g2_nand2_1
xstage2   n2 n1 VDD VSS      sg13g2_inv_1
xstage3   n3 n2 VDD VSS      sg13g2_inv_1
xstage4   n4 n3 VDD VSS      sg13g2_inv_1
xstage5   n5 n4 VDD VSS      sg13g2_inv_1
xstage6   n6 n5 VDD VSS      sg13g2_inv_1
xstage7   n7 n6 VDD VSS      sg13g2_inv_1
xstage8   n8 n7 VDD VSS      sg13g2_inv_1
xstage9   n9 n8 VDD VSS      sg13g2_inv_1
xstage10  n10 n9 VDD VSS     sg13g2_inv_1
xstage11  n11 n10 VDD VSS    sg13g2_inv_1
xstage12  n12 n11 VDD VSS    sg13g2_inv_1
xstage13  n13 n12 VDD VSS    sg13g2_inv_1
xstage14  n14 n13 VDD VSS    sg13g2_inv_1
xstage15  n15 n14 VDD VSS    sg13g2_inv_1
xstage16  n16 n15 VDD VSS    sg13g2_inv_1
xstage17  n17 n16 VDD VSS    sg13g2_inv_1
xstage18  n18 n17 VDD VSS    sg13g2_inv_1
xstage19  n19 n18 VDD VSS    sg13g2_inv_1
xstage20  n20 n19 VDD VSS    sg13g2_inv_1
xstage21  n21 n20 VDD VSS    sg13g2_inv_1
xstage22  n22 n21 VDD VSS    sg13g2_inv_1
xstage23  n23 n22 VDD VSS    sg13g2_inv_1
xstage24  n24 n23 VDD VSS    sg13g2_inv_1
xstage25  n25 n24 VDD VSS    sg13g2_inv_1
xstage26  n26 n25 VDD VSS    sg13g2_inv_1
xstage27  n27 n26 VDD VSS    sg13g2_inv_1
xbuffer   OUT n27 VDD VSS    sg13g2_inv_1
.ends ring27_kit
