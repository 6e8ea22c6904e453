* cmos_inv_fo4   cmos_inv driven by its like and loaded by four of its inputs

vdd  vdd 0 {vdd}
vin  in  0 pulse(0 {vdd} 200p 20p 20p 1.5n 3n)

* Drive, device and load
xdrv in  a   vdd 0 cmos_inv
xdut a   y   vdd 0 cmos_inv
xl1  y   l1  vdd 0 cmos_inv
xl2  y   l2  vdd 0 cmos_inv
xl3  y   l3  vdd 0 cmos_inv
xl4  y   l4  vdd 0 cmos_inv
xn1  l1  m1  vdd 0 cmos_inv
xn2  l2  m2  vdd 0 cmos_inv
xn3  l3  m3  vdd 0 cmos_inv
xn4  l4  m4  vdd 0 cmos_inv

.tran 1p 6.2n

* Second cycle, 20% to 80% and 50% thresholds
.meas tran rise_s  trig v(y) val={0.2*vdd} rise=2 targ v(y) val={0.8*vdd} rise=2
.meas tran fall_s  trig v(y) val={0.8*vdd} fall=2 targ v(y) val={0.2*vdd} fall=2
.meas tran tplh_s  trig v(a) val={0.5*vdd} fall=2 targ v(y) val={0.5*vdd} rise=2
.meas tran tphl_s  trig v(a) val={0.5*vdd} rise=2 targ v(y) val={0.5*vdd} fall=2

.meas tran rise_ps         param='rise_s * 1e12'
.meas tran fall_ps         param='fall_s * 1e12'
.meas tran tplh_ps         param='tplh_s * 1e12'
.meas tran tphl_ps         param='tphl_s * 1e12'
.meas tran fall_over_rise  param='fall_s / rise_s'

.end
