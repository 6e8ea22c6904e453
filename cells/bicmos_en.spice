* ----------------------------------------------------------------------------
* bicmos_en.spice   npn13G2 enable stage of the BiCMOS rings, Y = !(A & EN)
* ----------------------------------------------------------------------------

* The A devices are those of bicmos_inv. EN does not move while the ring
* runs, so its pull-up is the least contacted PMOS and its series NMOS is
* 2.8 times as wide as the A pull-down.
.subckt bicmos_en A EN Y VDD VSS
XQ1   VDD    base  Y      VSS  npn13G2       Nx=1
XMPB  base   A     VDD    VDD  sg13_lv_pmos  w=4.4u   l=0.13u  ng=2
XMPF  Y      A     VDD    VDD  sg13_lv_pmos  w=8.8u   l=0.13u  ng=4
XMPE  Y      EN    VDD    VDD  sg13_lv_pmos  w=0.3u   l=0.13u  ng=1
XMND  base   A     Y      VSS  sg13_lv_nmos  w=2.4u   l=0.13u  ng=1
XMNP  Y      A     stack  VSS  sg13_lv_nmos  w=12.0u  l=0.13u  ng=5
XMNE  stack  EN    VSS    VSS  sg13_lv_nmos  w=33.6u  l=0.13u  ng=14
.ends bicmos_en
