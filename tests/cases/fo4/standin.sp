* ----------------------------------------------------------------------------
* standin.sp   ideal nets in place of the cmos_inv chain
* ----------------------------------------------------------------------------
* A and Y are driven as straight ramps, the device's rails carry set currents
* and the held copies are resistors, so every figure of the bench is known.

* A rises over 100 ps and falls over 150 ps, Y falls over 150 ps and rises
* over 100 ps
vstand_a   cmos_a     0  pwl(0 0  0.6n 0  0.7n 1.2  2.6n 1.2  2.75n 0  4.6n 0  4.7n 1.2  6.6n 1.2  6.75n 0)
vstand_y   cmos_y     0  pwl(0 1.2  0.65n 1.2  0.8n 0  2.66n 0  2.76n 1.2  4.65n 1.2  4.8n 0  6.66n 0  6.76n 1.2)

* Input and load capacitance
vcmos_in   cmos_a     cmos_ain   0
cstand_in  cmos_ain   0          5f
vcmos_out  cmos_y     cmos_load  0
cstand_l   cmos_load  0          20f

* Supply current, 1.5 uA with A low, 0.6 uA with A high, and 30 fC as Y rises.
* The static currents are far above a real cell's so that they count.
vcmos_vdd  cmos_vdd   0  {vdd}
istand_lk  cmos_vdd   0  pwl(0 1.5u  0.65n 1.5u  0.651n 0.6u  2.65n 0.6u  2.651n 1.5u  4.65n 1.5u  4.651n 0.6u  6.65n 0.6u  6.651n 1.5u)
istand_q   cmos_vdd   0  pwl(0 0  6.66n 0  6.71n 0.6m  6.76n 0)

* Ground current, 28 fC as Y falls
vcmos_vss  cmos_vss   0  0
istand_g   0          cmos_vss  pwl(0 0  4.65n 0  4.7n 0.56m  4.75n 0)

* Held copies, 0.4 mA through the NMOS and 0.5 mA through the PMOS
vcmos_n1   cmos_n1    0  {vdd}
vcmos_n2   cmos_n2    0  {vdd / 2}
vcmos_p1   cmos_p1    0  0
vcmos_p2   cmos_p2    0  {vdd / 2}
rstand_n1  cmos_n1    0    3k
rstand_n2  cmos_n2    0    1.5k
rstand_p1  vdd        cmos_p1  2.4k
rstand_p2  vdd        cmos_p2  1.2k
