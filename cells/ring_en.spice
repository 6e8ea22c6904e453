* ----------------------------------------------------------------------------
* ring_en.spice   ring enable slice, Y = !(A & EN)
* ----------------------------------------------------------------------------

* A drives the PMOS of cmos_inv and an NMOS 30% wider than cmos_inv's, next
* to Y, which makes up for the series EN device. EN holds still while the
* ring runs, so its NMOS next to VSS is four times cmos_inv's and its PMOS has
* the least width that takes a contact.
.subckt ring_en A EN Y VDD VSS
XMNA  Y      A   stack  VSS  sg13_lv_nmos  w=1.3u   l=0.13u  ng=1
XMNE  stack  EN  VSS    VSS  sg13_lv_nmos  w=4.0u   l=0.13u  ng=2
XMPA  Y      A   VDD    VDD  sg13_lv_pmos  w=2.15u  l=0.13u  ng=1
XMPE  Y      EN  VDD    VDD  sg13_lv_pmos  w=0.3u   l=0.13u  ng=1
.ends ring_en
