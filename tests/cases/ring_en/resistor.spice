* ring_en with a resistor among its devices
.subckt ring_en A EN Y VDD VSS
XMNA  Y      A   stack  VSS  sg13_lv_nmos  w=1.3u   l=0.13u  ng=1
R1    stack  VSS 10
XMPA  Y      A   VDD    VDD  sg13_lv_pmos  w=2.15u  l=0.13u  ng=1
XMPE  Y      EN  VDD    VDD  sg13_lv_pmos  w=0.3u   l=0.13u  ng=1
.ends ring_en
