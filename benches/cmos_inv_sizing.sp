* cmos_inv_sizing   PMOS to NMOS ratio for equal rise and fall at fanout four

.lib cornerMOSlv.lib mos_tt
.temp 25
.param wn=1.0u wp=2.0u

.subckt inverter a y vdd vss
xn y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1
xp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1
.ends

* Drive, device, four loads and their loads
vdd vdd 0 1.2
vin in  0 pulse(0 1.2 200p 20p 20p 1.5n 3n)
xdrv in a  vdd 0 inverter
xdut a  y  vdd 0 inverter
xl1  y  l1 vdd 0 inverter
xl2  y  l2 vdd 0 inverter
xl3  y  l3 vdd 0 inverter
xl4  y  l4 vdd 0 inverter
xn1  l1 m1 vdd 0 inverter
xn2  l2 m2 vdd 0 inverter
xn3  l3 m3 vdd 0 inverter
xn4  l4 m4 vdd 0 inverter

.control
set num_threads=1
foreach ratio 1.90 2.00 2.05 2.10 2.15 2.20 2.25 2.30 2.40
  alterparam wp = {$ratio * 1.0u}
  reset
  tran 1p 6.2n
  meas tran rise trig v(y) val=0.24 rise=2 targ v(y) val=0.96 rise=2
  meas tran fall trig v(y) val=0.96 fall=2 targ v(y) val=0.24 fall=2
  let rise_ps = rise * 1e12
  let fall_ps = fall * 1e12
  let fall_over_rise = fall / rise
  echo "ratio $ratio rise_ps $&rise_ps fall_ps $&fall_ps fall_over_rise $&fall_over_rise"
end
.endc
.end
