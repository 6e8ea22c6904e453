* cmos_inv_sizing   PMOS to NMOS ratio for equal rise and fall at fanout four

.lib cornerMOSlv.lib mos_tt
.temp 25
.param wn = 1.0u
.param wp = 2.0u

.subckt inverter a y vdd vss
xn  y  a  vss  vss  sg13_lv_nmos  w={wn}  l=0.13u  ng=1
xp  y  a  vdd  vdd  sg13_lv_pmos  w={wp}  l=0.13u  ng=1
.ends inverter

.subckt loaded in vdd
x0  in   out  vdd  0  inverter
x1  out  o1   vdd  0  inverter
x2  out  o2   vdd  0  inverter
x3  out  o3   vdd  0  inverter
x4  out  o4   vdd  0  inverter
.ends loaded

* ----------------------------------------------------------------------------
* Fanout-of-four chain, as in the cmos_inv_fo4 bench
* ----------------------------------------------------------------------------

vdd  vdd  0  1.2
vin  in   0  pulse(0 1.2 0.5n 80p 80p 0.92n 2n)

* Shaping stage, driver and the driver's three siblings
xshape  in      shaped  vdd  0  inverter
xdrive  shaped  a       vdd  0  inverter
xd1     shaped  vdd     loaded
xd2     shaped  vdd     loaded
xd3     shaped  vdd     loaded

* Device, its three siblings and its four loads
xdut    a       y       vdd  0  inverter
xs1     a       vdd     loaded
xs2     a       vdd     loaded
xs3     a       vdd     loaded
xl1     y       vdd     loaded
xl2     y       vdd     loaded
xl3     y       vdd     loaded
xl4     y       vdd     loaded

* ----------------------------------------------------------------------------
* Sweep, second cycle, 20% to 80% edges of Y
* ----------------------------------------------------------------------------

.control
set num_threads=1
foreach ratio 1.90 2.00 2.05 2.10 2.15 2.20 2.25 2.30 2.40
  alterparam wp = {$ratio * 1.0u}
  reset
  tran 2p 4.5n
  meas tran rise trig v(y) val=0.24 rise=2 targ v(y) val=0.96 rise=2
  meas tran fall trig v(y) val=0.96 fall=2 targ v(y) val=0.24 fall=2
  let rise_ps = rise * 1e12
  let fall_ps = fall * 1e12
  let fall_over_rise = fall / rise
  echo "ratio $ratio rise_ps $&rise_ps fall_ps $&fall_ps fall_over_rise $&fall_over_rise"
end
.endc
.end
