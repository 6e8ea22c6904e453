* ----------------------------------------------------------------------------
* bicmos_en_phase_study.sp   bicmos_en VCE with EN falling at any phase
* ----------------------------------------------------------------------------

* The enable-phase-cell target of the Makefile writes a run deck for each
* corner and phase, which sets the kit's corner, vdd and offset, includes the
* extracted netlists and then this bench.

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------

* The input of bicmos_en_stress, with A toggling from the start. The judged
* edge is the second fall of A, the first after a full cycle, and EN's
* mid-rail fall lies offset from it.
.param half     = 2n
.param period   = {2 * half}
.param start    = 0.5n
.param edge     = 50p
.param after    = 0.5n
.param mid      = {vdd / 2}

* With A toggling, A crosses mid-rail this long after the source, to within
* 3 ps over the sweep. The phase is measured, so the spread only moves the
* grid.
.param chain    = {vdd < 1.14 ? 88p : 61p}
.param judged   = {start + half + period + edge / 2 + chain}
.param en_fall  = {judged + offset}
.param stop     = {judged + after}

vin  in   0  pulse(0 {vdd} {start} {edge} {edge} {half - edge} {period})
vdd  vdd  0  {vdd}
ven  en   0  pwl(0 {vdd} {en_fall - edge / 2} {vdd} {en_fall + edge / 2} 0)

* ----------------------------------------------------------------------------
* Light case
* ----------------------------------------------------------------------------

* As in bicmos_en_stress, a shaping and a driving bicmos_inv feed A, Y drives
* one bicmos_inv with its own load, and the device under test has a supply of
* its own.
xshape  in      shaped  vdd  0    bicmos_inv
xdrive  shaped  a       vdd  0    bicmos_inv
vdut    dut     0       {vdd}
xdut    a       en      y    dut  0  bicmos_en
xnext   y       next    vdd  0    bicmos_inv
xend    next    end     vdd  0    bicmos_inv

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

* A 1 ps step resolves the peaks, as in bicmos_en_stress
.param max_step = 1p
.tran 1p {stop} 0 {max_step}
.save v(a) v(en) v(y) v(dut)

* The last point of a run can lie a rounding error short of stop, so the end
* level is read 1 ps before it.
.meas  tran en_cross   when v(en)={mid} fall=1
.meas  tran a_cross    when v(a)={mid} fall=2
.meas  tran phase_ps   param='(en_cross - a_cross) * 1e12'
.meas  tran vce_peak   max par('v(dut) - v(y)')
.meas  tran vce_after  max par('v(dut) - v(y)') from={en_fall - edge / 2}
.meas  tran y_end      find v(y) at={stop - 1p}
