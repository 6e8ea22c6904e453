* ring_en with one device that gives no width
.subckt ring_en A EN Y VDD VSS
XMNA  Y      A   stack  VSS  sg13_lv_nmos  w=1.3u   l=0.13u  ng=1
XMNE  stack  EN  VSS    VSS  sg13_lv_nmos  l=0.13u  ng=2
XMPA  Y      A   VDD    VDD  sg13_lv_pmos  w=2.15u  l=0.13u  ng=1
XMPE  Y      EN  VDD    VDD  sg13_lv_pmos  w=0.3u   l=0.13u  ng=1
.ends ring_en
