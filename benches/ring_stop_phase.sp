* ----------------------------------------------------------------------------
* ring_stop_phase.sp   enable stage VCE as a BiCMOS ring stops
* ----------------------------------------------------------------------------

* The enable-phase-rings target of the Makefile writes a run deck for each
* ring, corner and instant of EN's fall. The deck sets the kit's corner, vdd,
* the ring's stage count stages, its period and offset, includes the
* extracted netlists and then this bench.

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------

* The ring starts as in the period benches and runs five periods before the
* window of one period in which EN falls, offset into it. Every run of a ring
* and corner ends at the same time, 2 ns after the window closes.
.param enable   = 3n
.param ramp     = 0.5n
.param rise     = 20p
.param edge     = 50p
.param window   = {enable + 5 * period}
.param en_fall  = {window + offset}
.param stop     = {window + period + 2n}
.param mid      = {vdd / 2}

ven    en        0  pwl(0 0 {enable} 0 {enable + rise} {vdd} {en_fall - edge / 2} {vdd} {en_fall + edge / 2} 0)
vdd    vdd       0  pwl(0 0 {ramp} {vdd})
vring  ring_vdd  0  pwl(0 0 {ramp} {vdd})

* ----------------------------------------------------------------------------
* Ring
* ----------------------------------------------------------------------------

* The enable stage's npn13G2 has its collector on the ring's supply and its
* emitter on n1, and its A input is the last stage node. ngspice looks up the
* subcircuit of the branch not taken as well, so the run deck includes both
* rings.
.if (stages == 7)
xdut   en  out  ring_vdd  0  ring7_bicmos
.save  v(xdut.n7)
.meas  tran a_fall  when v(xdut.n7)={mid} fall=last to={en_fall}
.else
xdut   en  out  ring_vdd  0  ring27_bicmos
.save  v(xdut.n27)
.meas  tran a_fall  when v(xdut.n27)={mid} fall=last to={en_fall}
.endif
xnext  out  next  vdd  0  cmos_inv

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

* A 1 ps step resolves the peaks, as in bicmos_en_stress
.param max_step = 1p
.tran 1p {stop} 0 {max_step}
.save v(en) v(ring_vdd) v(xdut.n1)

* The period is the mean of the two before the window. The last point of a
* run can lie a rounding error short of stop, so the end level is read 1 ps
* before it.
.meas  tran en_cross     when v(en)={mid} fall=1
.meas  tran period_from  when v(xdut.n1)={mid} rise=1 td={window - 3 * period}
.meas  tran period_to    when v(xdut.n1)={mid} rise=3 td={window - 3 * period}
.meas  tran period_ps    param='(period_to - period_from) / 2 * 1e12'
.meas  tran after_a_ps   param='(en_cross - a_fall) * 1e12'
.meas  tran vce_peak     max par('v(ring_vdd) - v(xdut.n1)')
.meas  tran vce_after    max par('v(ring_vdd) - v(xdut.n1)') from={en_fall - edge / 2}
.meas  tran n1_end       find v(xdut.n1) at={stop - 1p}
