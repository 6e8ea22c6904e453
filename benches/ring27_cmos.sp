* ring27_cmos   period of the unloaded CMOS ring beside an open chain of its stages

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
.param enable     = 3n
.param ramp       = 0.5n
.param edge       = 20p
.param period     = {vdd < 1.14 ? 2.28n : 1.42n}
.param stop       = {enable + 40 * period}
.param max_step   = 5p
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

* The ring's stages in ring order, each driven and loaded as in the ring but
* for the track links: the enable stage, the inverter that it drives, and an
* inverter driven by an inverter, which stands for the other 25. The post
* script sums their delays by those counts into a second figure for the
* period, and sets the last one beside the settled stage delay.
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
save v(out) i(vring) v(xdut.n1) v(xdut.n2) v(xdut.n3) v(xdut.n4) v(xdut.n5) v(xdut.n6) v(xdut.n7) v(xdut.n8) v(xdut.n9) v(xdut.n10) v(xdut.n11) v(xdut.n12) v(xdut.n13) v(xdut.n14) v(xdut.n15) v(xdut.n16) v(xdut.n17) v(xdut.n18) v(xdut.n19) v(xdut.n20) v(xdut.n21) v(xdut.n22) v(xdut.n23) v(xdut.n24) v(xdut.n25) v(xdut.n26) v(xdut.n27) v(chain_a) v(chain_en) v(chain_inv) v(chain_next)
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
let n8  = v(xdut.n8)
let n9  = v(xdut.n9)
let n10 = v(xdut.n10)
let n11 = v(xdut.n11)
let n12 = v(xdut.n12)
let n13 = v(xdut.n13)
let n14 = v(xdut.n14)
let n15 = v(xdut.n15)
let n16 = v(xdut.n16)
let n17 = v(xdut.n17)
let n18 = v(xdut.n18)
let n19 = v(xdut.n19)
let n20 = v(xdut.n20)
let n21 = v(xdut.n21)
let n22 = v(xdut.n22)
let n23 = v(xdut.n23)
let n24 = v(xdut.n24)
let n25 = v(xdut.n25)
let n26 = v(xdut.n26)
let n27 = v(xdut.n27)
wrdata nodes.dat n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15 n16 n17 n18 n19 n20 n21 n22 n23 n24 n25 n26 n27

let stage0 = v(chain_a)
let stage1 = v(chain_en)
let stage2 = v(chain_inv)
let stage3 = v(chain_next)
wrdata chain.dat stage0 stage1 stage2 stage3
.endc

.end
