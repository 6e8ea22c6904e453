* bicmos_en_stress   npn13G2 stress of bicmos_en in its ring

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------

* Six full cycles with EN high, each with a rising and a falling output edge,
* as in bicmos_inv_stress. The post script asks for five, which the stop
* case still shows before its EN falls.
.param half     = 2n
.param period   = {2 * half}
.param start    = 0.5n
.param edge     = 50p
.param cycles   = 6
.param load     = 100f

vin  in   0  pulse(0 {vdd} {start} {edge} {edge} {half - edge} {period})
vdd  vdd  0  {vdd}

* In the stop case EN falls a quarter period into the sixth cycle, while A is
* high and Y low, so that Y is pulled up by the EN PMOS alone.
.param stop_at  = {start + 5 * period + half / 2}
ven  stop_en  0  pwl(0 {vdd} {stop_at} {vdd} {stop_at + edge} 0)

* ----------------------------------------------------------------------------
* Light case
* ----------------------------------------------------------------------------

* In a ring bicmos_en is driven by a bicmos_inv and drives one, so the driver
* and the next stage are bicmos_inv, and only the device under test is judged.
xlight_shape  in            light_shaped  vdd        0       bicmos_inv
xlight_drive  light_shaped  light_a       vdd        0       bicmos_inv
vlight_vdd    light_vdd     0             {vdd}
xlight_dut    light_a       vdd           light_y    light_vdd  0  bicmos_en
xlight_next   light_y       light_n       vdd        0       bicmos_inv
xlight_end    light_n       light_t       vdd        0       bicmos_inv

* ----------------------------------------------------------------------------
* Heavy case
* ----------------------------------------------------------------------------

* The load of the device under test is fed through vheavy_load, so that its
* current gives the load capacitance that the post script compares with the
* collector current.
xheavy_shape  in            heavy_shaped  vdd        0       bicmos_inv
xheavy_drive  heavy_shaped  heavy_a       vdd        0       bicmos_inv
cheavy_a      heavy_a       0             {load}
vheavy_vdd    heavy_vdd     0             {vdd}
xheavy_dut    heavy_a       vdd           heavy_y    heavy_vdd  0  bicmos_en
vheavy_load   heavy_y       heavy_load    0
cheavy_load   heavy_load    0             {load}
xheavy_next   heavy_load    heavy_n       vdd        0       bicmos_inv
xheavy_end    heavy_n       heavy_t       vdd        0       bicmos_inv

* ----------------------------------------------------------------------------
* Stop case
* ----------------------------------------------------------------------------

* The light case with EN falling while the ring runs
xstop_shape   in            stop_shaped   vdd        0       bicmos_inv
xstop_drive   stop_shaped   stop_a        vdd        0       bicmos_inv
vstop_vdd     stop_vdd      0             {vdd}
xstop_dut     stop_a        stop_en       stop_y     stop_vdd   0  bicmos_en
xstop_next    stop_y        stop_n        vdd        0       bicmos_inv
xstop_end     stop_n        stop_t        vdd        0       bicmos_inv

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

* A 1 ps step resolves the peaks, as in bicmos_inv_stress
.param max_step = 1p
.tran 1p {start + cycles * period} 0 {max_step}

* Each case goes to its own file, with columns DEVICE_vc, _vb, _ve and _ic
* for collector, base, emitter and collector current, and _iload for the load
* current where the post script compares the two.
.control
save v(light_vdd) v(xlight_dut.base) v(light_y) @q.xlight_dut.xq1.qnpn13g2[ic]
save v(heavy_vdd) v(xheavy_dut.base) v(heavy_y) @q.xheavy_dut.xq1.qnpn13g2[ic] i(vheavy_load)
save v(stop_vdd) v(xstop_dut.base) v(stop_y) @q.xstop_dut.xq1.qnpn13g2[ic]
run
set wr_singlescale
set wr_vecnames

let dut_vc    = v(light_vdd)
let dut_vb    = v(xlight_dut.base)
let dut_ve    = v(light_y)
let dut_ic    = @q.xlight_dut.xq1.qnpn13g2[ic]
wrdata stress_light.dat dut_vc dut_vb dut_ve dut_ic

let dut_vc    = v(heavy_vdd)
let dut_vb    = v(xheavy_dut.base)
let dut_ve    = v(heavy_y)
let dut_ic    = @q.xheavy_dut.xq1.qnpn13g2[ic]
let dut_iload = i(vheavy_load)
wrdata stress_heavy.dat dut_vc dut_vb dut_ve dut_ic dut_iload

let dut_vc    = v(stop_vdd)
let dut_vb    = v(xstop_dut.base)
let dut_ve    = v(stop_y)
let dut_ic    = @q.xstop_dut.xq1.qnpn13g2[ic]
wrdata stress_stop.dat dut_vc dut_vb dut_ve dut_ic
.endc

.end
