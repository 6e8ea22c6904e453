* bicmos_en_phase_early   bicmos_en stress with EN falling well before A

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------

* The cases of bicmos_en_phase whose EN falls 0.3 ns to 1.1 ns before A,
* among them the phase of bicmos_en_stress, where EN falls 1 ns before the
* source of A does. The run starts settled with A high and Y low, A falls
* once, and the run ends when Y has long risen.
.param fall     = 1.1n
.param edge     = 50p
.param after    = 0.25n

* A crosses mid-rail this long after the source, as in bicmos_en_phase
.param chain    = {vdd < 1.14 ? 87p : vdd < 1.26 ? 60p : 53p}
.param cross    = {fall + edge / 2 + chain}
.param stop     = {cross + after}

vin  in   0  pwl(0 {vdd} {fall} {vdd} {fall + edge} 0)
vdd  vdd  0  {vdd}

* ----------------------------------------------------------------------------
* One case
* ----------------------------------------------------------------------------

.subckt light_case in en a y vdd
xshape  in      shaped  vdd      0  bicmos_inv
xdrive  shaped  a       vdd      0  bicmos_inv
vdut    dut     0       {vdd}
xdut    a       en      y        dut  0  bicmos_en
xnext   y       next    vdd      0  bicmos_inv
xend    next    end     vdd      0  bicmos_inv
.ends light_case

* ----------------------------------------------------------------------------
* Phases
* ----------------------------------------------------------------------------

* EN falls in 50 ps from an ideal source, its mid-rail point 800, 550 and
* 300 ps before A's, and in the steady case as in bicmos_en_stress.
ven01  en01  0  pwl(0 {vdd} {cross - 800p - edge / 2} {vdd} {cross - 800p + edge / 2} 0)
ven02  en02  0  pwl(0 {vdd} {cross - 550p - edge / 2} {vdd} {cross - 550p + edge / 2} 0)
ven03  en03  0  pwl(0 {vdd} {cross - 300p - edge / 2} {vdd} {cross - 300p + edge / 2} 0)
ven04  en04  0  pwl(0 {vdd} {fall - 1n} {vdd} {fall - 1n + edge} 0)

xcase01  in  en01  a01  y01  vdd  light_case
xcase02  in  en02  a02  y02  vdd  light_case
xcase03  in  en03  a03  y03  vdd  light_case
xcase04  in  en04  a04  y04  vdd  light_case

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

* A 1 ps step resolves the peaks, as in bicmos_en_stress
.param max_step = 1p
.tran 1p {stop} 0 {max_step}

* Columns as in bicmos_en_phase, the cases named early01 to early03 and steady
.control
foreach case 01 02 03 04
  save v(xcase{$case}.dut) v(xcase{$case}.xdut.base) v(y{$case}) @q.xcase{$case}.xdut.xq1.qnpn13g2[ic] v(a{$case}) v(en{$case})
end
run
set wr_singlescale
set wr_vecnames

set columns = ( )
foreach case 01 02 03
  let early{$case}_vc = v(xcase{$case}.dut)
  let early{$case}_vb = v(xcase{$case}.xdut.base)
  let early{$case}_ve = v(y{$case})
  let early{$case}_ic = @q.xcase{$case}.xdut.xq1.qnpn13g2[ic]
  let early{$case}_a  = v(a{$case})
  let early{$case}_en = v(en{$case})
  set columns = ( $columns early{$case}_vc early{$case}_vb early{$case}_ve early{$case}_ic early{$case}_a early{$case}_en )
end

let steady_vc = v(xcase04.dut)
let steady_vb = v(xcase04.xdut.base)
let steady_ve = v(y04)
let steady_ic = @q.xcase04.xdut.xq1.qnpn13g2[ic]
let steady_a  = v(a04)
let steady_en = v(en04)
wrdata phase.dat $columns steady_vc steady_vb steady_ve steady_ic steady_a steady_en
.endc

.end
