* bicmos_inv_stress   npn13G2 stress of bicmos_inv driven by its own kind

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------

* Five full cycles, each with a rising and a falling output edge. A half
* period lets the heavy output settle at the slow corner before the next
* edge. The source's 50 ps edges only start the chain, because the shaper
* and the driver set the edge that the device under test sees.
.param half     = 2n
.param period   = {2 * half}
.param start    = 0.5n
.param edge     = 50p
.param cycles   = 5
.param load     = 100f

vin  in   0  pulse(0 {vdd} {start} {edge} {edge} {half - edge} {period})
vdd  vdd  0  {vdd}

* ----------------------------------------------------------------------------
* Light case
* ----------------------------------------------------------------------------

* Only the device under test is judged, in this case and the heavy one. The
* shaper is not, because its input is the ideal source edge, which no
* bicmos_inv sees in use. The driver gives the device its real input edge,
* and the next stage and the terminator give it its real load.
xlight_shape  in           light_shaped  vdd        0  bicmos_inv
xlight_drive  light_shaped light_a       vdd        0  bicmos_inv
vlight_vdd    light_vdd    0             {vdd}
xlight_dut    light_a      light_y       light_vdd  0  bicmos_inv
xlight_next   light_y      light_n       vdd        0  bicmos_inv
xlight_end    light_n      light_t       vdd        0  bicmos_inv

* ----------------------------------------------------------------------------
* Heavy case
* ----------------------------------------------------------------------------

* The load of the device under test is fed through vheavy_load, so that its
* current gives the load capacitance that the post script compares with the
* collector current.
xheavy_shape  in           heavy_shaped  vdd        0  bicmos_inv
xheavy_drive  heavy_shaped heavy_a       vdd        0  bicmos_inv
cheavy_a      heavy_a      0             {load}
vheavy_vdd    heavy_vdd    0             {vdd}
xheavy_dut    heavy_a      heavy_y       heavy_vdd  0  bicmos_inv
vheavy_load   heavy_y      heavy_load    0
cheavy_load   heavy_load   0             {load}
xheavy_next   heavy_load   heavy_n       vdd        0  bicmos_inv
xheavy_end    heavy_n      heavy_t       vdd        0  bicmos_inv

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

* A 1 ps step resolves the peaks. At the fast corner, 1.32 V, -40 C and
* 125 C, a 0.5 ps step moved no voltage by more than 0.1 mV and no current or
* ratio by more than 0.4%.
.param max_step = 1p
.tran 1p {start + cycles * period} 0 {max_step}

* Each case goes to its own file, with columns DEVICE_vc, _vb, _ve and _ic
* for collector, base, emitter and collector current, and _iload for the load
* current where the post script compares the two.
.control
save v(light_vdd) v(xlight_dut.base) v(light_y) @q.xlight_dut.xq1.qnpn13g2[ic]
save v(heavy_vdd) v(xheavy_dut.base) v(heavy_y) @q.xheavy_dut.xq1.qnpn13g2[ic] i(vheavy_load)
run

let dut_vc    = v(light_vdd)
let dut_vb    = v(xlight_dut.base)
let dut_ve    = v(light_y)
let dut_ic    = @q.xlight_dut.xq1.qnpn13g2[ic]
set wr_singlescale
set wr_vecnames
wrdata stress_light.dat dut_vc dut_vb dut_ve dut_ic

let dut_vc    = v(heavy_vdd)
let dut_vb    = v(xheavy_dut.base)
let dut_ve    = v(heavy_y)
let dut_ic    = @q.xheavy_dut.xq1.qnpn13g2[ic]
let dut_iload = i(vheavy_load)
wrdata stress_heavy.dat dut_vc dut_vb dut_ve dut_ic dut_iload
.endc

.end
