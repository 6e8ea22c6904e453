* ----------------------------------------------------------------------------
* bicmos_inv.spice   npn13G2 follower inverter with a full-swing path
* ----------------------------------------------------------------------------

* Fingers of 2.2 um PMOS and 2.4 um NMOS in six gate columns
.subckt bicmos_inv A Y VDD VSS
XQ1   VDD   base  Y     VSS   npn13G2       Nx=1
XMPB  base  A     VDD   VDD   sg13_lv_pmos  w=4.4u   l=0.13u  ng=2
XMPF  Y     A     VDD   VDD   sg13_lv_pmos  w=8.8u   l=0.13u  ng=4
XMND  base  A     Y     VSS   sg13_lv_nmos  w=2.4u   l=0.13u  ng=1
XMNP  Y     A     VSS   VSS   sg13_lv_nmos  w=12.0u  l=0.13u  ng=5
.ends bicmos_inv
