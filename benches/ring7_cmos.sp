* ring7_cmos   period of the loaded CMOS ring

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------

* The supplies ramp up from zero, and EN rises at a fixed time after the
* stopped ring has settled. At full supply the operating point of a ring of
* 26 npn13G2 does not converge, because the thermal node of the device model
* turns NaN on the first iteration, so every ring takes this start.

* The run lasts 40 expected periods after EN rises, which hold the start-up,
* the 36 rising crossings that the post script reads and three to spare. The
* slow corner, the only one below 1.14 V, has an expected period of its own,
* and the typical one serves the faster corners. A run that ends short fails
* in the post script.
.param enable   = 3n
.param ramp     = 0.5n
.param edge     = 20p
.param period   = {vdd < 1.14 ? 8.1n : 4.6n}
.param stop     = {enable + 40 * period}
.param max_step = 5p

ven   en    0  pwl(0 0 {enable} 0 {enable + edge} {vdd})
vdd   vdd   0  pwl(0 0 {ramp} {vdd})

* ----------------------------------------------------------------------------
* Ring
* ----------------------------------------------------------------------------

* The ring has its own supply, whose current the post script averages. The
* output drives one cmos_inv, as a divider's input would load it.
vring  ring_vdd  0         pwl(0 0 {ramp} {vdd})
xdut   en        out       ring_vdd  0  ring7_cmos
xnext  out       next      vdd       0  cmos_inv

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

.tran {max_step} {stop} 0 {max_step}

.control
save v(out) i(vring) v(xdut.n1) v(xdut.n2) v(xdut.n3) v(xdut.n4) v(xdut.n5) v(xdut.n6) v(xdut.n7)
run
set wr_singlescale
set wr_vecnames

let node   = v(xdut.n4)
let out    = v(out)
let supply = i(vring)
wrdata ring.dat node out supply

let n1  = v(xdut.n1)
let n2  = v(xdut.n2)
let n3  = v(xdut.n3)
let n4  = v(xdut.n4)
let n5  = v(xdut.n5)
let n6  = v(xdut.n6)
let n7  = v(xdut.n7)
wrdata nodes.dat n1 n2 n3 n4 n5 n6 n7
.endc

.end
