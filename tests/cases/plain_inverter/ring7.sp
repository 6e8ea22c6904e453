* ----------------------------------------------------------------------------
* ring7.sp   7-stage rings of the report's plain inverter
* ----------------------------------------------------------------------------

.lib cornerMOSlv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.temp 25

.param vdd  = 1.2
.param load = 100f

* ----------------------------------------------------------------------------
* Plain inverter
* ----------------------------------------------------------------------------

* The inverter of the report, figs. 4.11 and 5.5, with the sizes of bicmos_inv
* and without its full-swing path. The small NMOS discharges the base to VSS.
.subckt plain_inv A Y VDD VSS
XQ1   VDD   base  Y     VSS   npn13G2       Nx=1
XMPB  base  A     VDD   VDD   sg13_lv_pmos  w=4.4u   l=0.13u  ng=2
XMND  base  A     VSS   VSS   sg13_lv_nmos  w=2.4u   l=0.13u  ng=1
XMNP  Y     A     VSS   VSS   sg13_lv_nmos  w=12.0u  l=0.13u  ng=5
.ends plain_inv

* ----------------------------------------------------------------------------
* Rings
* ----------------------------------------------------------------------------

* Each ring holds its first node at VDD until 1 ns, as ring_en does while EN
* is low, and then runs free.
.model start_switch sw vt={vdd / 2} vh=0.1 ron=100 roff=1e12

vdd    vdd   0     {vdd}
vhold  hold  0     pwl(0 {vdd} 1n {vdd} 1.01n 0)

* Unloaded
su     vdd   u0    hold  0  start_switch
xu0    u0    u1    vdd   0  plain_inv
xu1    u1    u2    vdd   0  plain_inv
xu2    u2    u3    vdd   0  plain_inv
xu3    u3    u4    vdd   0  plain_inv
xu4    u4    u5    vdd   0  plain_inv
xu5    u5    u6    vdd   0  plain_inv
xu6    u6    u0    vdd   0  plain_inv

* 100 fF on every stage, as in RING7
sl     vdd   l0    hold  0  start_switch
xl0    l0    l1    vdd   0  plain_inv
xl1    l1    l2    vdd   0  plain_inv
xl2    l2    l3    vdd   0  plain_inv
xl3    l3    l4    vdd   0  plain_inv
xl4    l4    l5    vdd   0  plain_inv
xl5    l5    l6    vdd   0  plain_inv
xl6    l6    l0    vdd   0  plain_inv
cl0    l0    0     {load}
cl1    l1    0     {load}
cl2    l2    0     {load}
cl3    l3    0     {load}
cl4    l4    0     {load}
cl5    l5    0     {load}
cl6    l6    0     {load}

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

* 20 ns at a 2 ps maximum step, at least 10000 steps
.control
set num_threads=1
set rndseed=1
set wr_singlescale
set wr_vecnames
tran 2p 20n 0 2p
wrdata plain_ring.txt v(u0) v(u1) v(u2) v(u3) v(u4) v(u5) v(u6) v(l0) v(l1) v(l2) v(l3) v(l4) v(l5) v(l6)
.endc
.end
