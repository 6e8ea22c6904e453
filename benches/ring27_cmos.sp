* ring27_cmos   period of the unloaded CMOS ring beside an open chain of its stages

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------

* The supplies ramp up from zero, and EN rises at a fixed time after the
* stopped ring has settled. At full supply the operating point of a ring of
* 26 npn13G2 does not converge, because the thermal node of the device model
* turns NaN on the first iteration, so every ring takes this start. The run
* is long enough for the start-up and the kept periods at the slow corner,
* and the post script keeps a fixed count.
.param enable     = 3n
.param ramp       = 0.5n
.param edge       = 20p
.param stop       = 100n
.param max_step   = 2p
.param chain_half = 1n
ven   en    0  pwl(0 0 {enable} 0 {enable + edge} {vdd})
vdd   vdd   0  pwl(0 0 {ramp} {vdd})

* ----------------------------------------------------------------------------
* Ring
* ----------------------------------------------------------------------------

* The ring has its own supply, whose current the post script averages. The
* output drives one cmos_inv, as a divider's input would load it.
vring  ring_vdd  0         pwl(0 0 {ramp} {vdd})
xdut   en        out       ring_vdd  0  ring27_cmos
xnext  out       next      vdd       0  cmos_inv

* ----------------------------------------------------------------------------
* Open chain
* ----------------------------------------------------------------------------

* One stage of each kind of the ring, in ring order, each loaded by the next
* stage as in the ring. The post script sums their delays into a second
* figure for the period.
vchain         chain_in    0           pulse(0 {vdd} {enable} {edge} {edge} {chain_half - edge} {2 * chain_half})
xchain_shape   chain_in    chain_a     vdd          0    cmos_inv
xchain_enable  chain_a     vdd         chain_en     vdd  0  ring_en
xchain_stage   chain_en    chain_inv   vdd          0    cmos_inv
xchain_next    chain_inv   chain_next  vdd          0    cmos_inv
xchain_end     chain_next  chain_end   vdd          0    cmos_inv

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

.tran {max_step} {stop} 0 {max_step}

.control
save v(xdut.n4) v(out) i(vring) v(chain_a) v(chain_en) v(chain_inv)
run
set wr_singlescale
set wr_vecnames

let node   = v(xdut.n4)
let out    = v(out)
let supply = i(vring)
wrdata ring.dat node out supply

let stage0 = v(chain_a)
let stage1 = v(chain_en)
let stage2 = v(chain_inv)
wrdata chain.dat stage0 stage1 stage2
.endc

.end
