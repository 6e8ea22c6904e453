* ringdiv_bicmos   period of the BiCMOS ring of the routed block ringdiv

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------

* The supply ramps up from zero and EN of the BiCMOS ring rises at a fixed
* time after the stopped ring has settled, as in the bench of ring7_bicmos.
* EN of the CMOS ring stays low, so that ring rests and only leaks.

* The run lasts 40 expected periods after EN rises, which hold the start-up,
* the 36 rising crossings that the post script reads and three to spare. The
* slow corner, the only one below 1.14 V, has an expected period of its own,
* and the typical one serves the faster corners. A run that ends short fails
* in the post script.
.param enable   = 3n
.param ramp     = 0.5n
.param edge     = 20p
.param period   = {vdd < 1.14 ? 1.95n : 1.22n}
.param stop     = {enable + 40 * period}
.param max_step = 5p

ven   en    0  pwl(0 0 {enable} 0 {enable + edge} {vdd})
vdd   vdd   0  pwl(0 0 {ramp} {vdd})

* ----------------------------------------------------------------------------
* Block
* ----------------------------------------------------------------------------

* The block has its own supply, whose current the post script averages. Each
* output drives one cmos_inv, as a divider's input would load it.
vblock  block_vdd  0  pwl(0 0 {ramp} {vdd})
xdut    en  out  0  cmos_out  block_vdd  0  ringdiv
xnext       out       next       vdd  0  cmos_inv
xcmos_next  cmos_out  cmos_next  vdd  0  cmos_inv

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

.tran {max_step} {stop} 0 {max_step}

.control
save v(out) i(vblock) v(xdut.ring7_bicmos_n1) v(xdut.ring7_bicmos_n2) v(xdut.ring7_bicmos_n3) v(xdut.ring7_bicmos_n4) v(xdut.ring7_bicmos_n5) v(xdut.ring7_bicmos_n6) v(xdut.ring7_bicmos_n7)
run
set wr_singlescale
set wr_vecnames

let node   = v(xdut.ring7_bicmos_n4)
let out    = v(out)
let supply = i(vblock)
wrdata ring.dat node out supply

let n1  = v(xdut.ring7_bicmos_n1)
let n2  = v(xdut.ring7_bicmos_n2)
let n3  = v(xdut.ring7_bicmos_n3)
let n4  = v(xdut.ring7_bicmos_n4)
let n5  = v(xdut.ring7_bicmos_n5)
let n6  = v(xdut.ring7_bicmos_n6)
let n7  = v(xdut.ring7_bicmos_n7)
wrdata nodes.dat n1 n2 n3 n4 n5 n6 n7
.endc

.end
