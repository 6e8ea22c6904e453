* bicmos_en_stress   npn13G2 stress of bicmos_en in its ring

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------

* Six cycles, each with a rising and a falling output edge, as in
* bicmos_inv_stress. The post script asks for five, which the light case
* still shows before its EN falls.
.param half     = 2n
.param period   = {2 * half}
.param start    = 0.5n
.param edge     = 50p
.param cycles   = 6
.param load     = 100f

vin  in   0  pulse(0 {vdd} {start} {edge} {edge} {half - edge} {period})
vdd  vdd  0  {vdd}

* In the light case EN falls a quarter period into the sixth cycle, while A
* is high and Y low, so that Y is pulled up by the EN PMOS alone and the
* case also takes the stop of a running ring.
.param stop_at  = {start + 5 * period + half / 2}
ven  light_en  0  pwl(0 {vdd} {stop_at} {vdd} {stop_at + edge} 0)

* ----------------------------------------------------------------------------
* Light case
* ----------------------------------------------------------------------------

* In a ring bicmos_en is driven by a bicmos_inv and drives one, so the driver
* and the next stage are bicmos_inv, and only the device under test is judged.
xlight_shape  in            light_shaped  vdd        0       bicmos_inv
xlight_drive  light_shaped  light_a       vdd        0       bicmos_inv
vlight_vdd    light_vdd     0             {vdd}
xlight_dut    light_a       light_en      light_y    light_vdd  0  bicmos_en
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
.endc

.end
