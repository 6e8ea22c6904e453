* ----------------------------------------------------------------------------
* bicmos_en.spice   npn13G2 enable stage of the BiCMOS rings, Y = !(A & EN)
* ----------------------------------------------------------------------------

* The A devices are those of bicmos_inv. EN does not move while the ring
* runs, so its series NMOS is 2.8 times as wide as the A pull-down. EN turns
* XMPE on at once and XMNE off only through the long pull-down of XMNG, so
* that Y is rising before stack floats and the fall of EN does not reach
* stack through the gate of XMNE.
.subckt bicmos_en A EN Y VDD VSS
XQ1   VDD    base  Y      VSS  npn13G2       Nx=1
XMPB  base   A     VDD    VDD  sg13_lv_pmos  w=4.4u   l=0.13u  ng=2
XMPF  Y      A     VDD    VDD  sg13_lv_pmos  w=8.8u   l=0.13u  ng=4
XMPE  Y      EN    VDD    VDD  sg13_lv_pmos  w=1.0u   l=0.13u  ng=1
XMND  base   A     Y      VSS  sg13_lv_nmos  w=2.4u   l=0.13u  ng=1
XMNP  Y      A     stack  VSS  sg13_lv_nmos  w=12.0u  l=0.13u  ng=5
XMNE  stack  gate  VSS    VSS  sg13_lv_nmos  w=33.6u  l=0.13u  ng=14
XMPI  enb    EN    VDD    VDD  sg13_lv_pmos  w=1.0u   l=0.13u  ng=1
XMNI  enb    EN    VSS    VSS  sg13_lv_nmos  w=0.3u   l=0.13u  ng=1
XMPG  gate   enb   VDD    VDD  sg13_lv_pmos  w=1.0u   l=1.0u   ng=1
XMNG  gate   enb   VSS    VSS  sg13_lv_nmos  w=0.3u   l=1.0u   ng=1
.ends bicmos_en
