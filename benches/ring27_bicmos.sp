* ring27_bicmos   period of the unloaded BiCMOS ring beside its CMOS twin

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------

* The supplies ramp up from zero, and EN rises at a fixed time after the
* stopped ring has settled. At full supply the operating point of a ring of
* 26 npn13G2 does not converge, because the thermal node of the device model
* turns NaN on the first iteration, so every ring takes this start. The run
* is long enough for the start-up and the kept periods at the slow corner,
* and the post script keeps a fixed count.
.param enable   = 3n
.param ramp     = 0.5n
.param edge     = 20p
.param stop     = 115n
.param max_step = 2p

ven   en    0  pwl(0 0 {enable} 0 {enable + edge} {vdd})
vdd   vdd   0  pwl(0 0 {ramp} {vdd})

* ----------------------------------------------------------------------------
* Ring
* ----------------------------------------------------------------------------

* The ring has its own supply, whose current the post script averages. The
* output drives one cmos_inv, as a divider's input would load it.
vring  ring_vdd  0         pwl(0 0 {ramp} {vdd})
xdut   en        out       ring_vdd  0  ring27_bicmos
xnext  out       next      vdd       0  cmos_inv

* ----------------------------------------------------------------------------
* Reference ring
* ----------------------------------------------------------------------------

* The CMOS ring of the same length and pitch runs in the same deck from its
* own supply, so that the post script can give the ratio of the periods.
vreference       reference_vdd  0               pwl(0 0 {ramp} {vdd})
xreference       en             reference_out   reference_vdd  0  ring27_cmos
xreference_next  reference_out  reference_next  vdd            0  cmos_inv

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

.tran {max_step} {stop} 0 {max_step}

.control
save v(xdut.n4) v(out) i(vring) v(xreference.n4) v(reference_out) i(vreference)
run
set wr_singlescale
set wr_vecnames

let node   = v(xdut.n4)
let out    = v(out)
let supply = i(vring)
wrdata ring.dat node out supply

let node   = v(xreference.n4)
let out    = v(reference_out)
let supply = i(vreference)
wrdata reference.dat node out supply
.endc

.end
