* ----------------------------------------------------------------------------
* ring_en.spice   ring enable slice, Y = !(A & EN)
* ----------------------------------------------------------------------------

* A drives the NMOS next to Y, EN the one next to VSS
.subckt ring_en A EN Y VDD VSS
XMNA  Y      A   stack  VSS  sg13_lv_nmos  w=2.0u   l=0.13u  ng=1
XMNE  stack  EN  VSS    VSS  sg13_lv_nmos  w=2.0u   l=0.13u  ng=1
XMPA  Y      A   VDD    VDD  sg13_lv_pmos  w=2.15u  l=0.13u  ng=1
XMPE  Y      EN  VDD    VDD  sg13_lv_pmos  w=2.15u  l=0.13u  ng=1
.ends ring_en
