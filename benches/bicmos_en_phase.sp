* bicmos_en_phase   bicmos_en stress with EN falling across a falling edge of A

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------

* Every case is the light case of bicmos_en_stress with its EN falling at a
* phase of its own. The run starts settled with A high and Y low, A falls
* once, and the run ends when Y has long risen.
.param fall     = 0.25n
.param edge     = 50p
.param after    = 0.25n

* A crosses mid-rail about 87 ps after the source at the slow corner, the
* only one below 1.14 V, 60 ps after it at the typical corner and 44 ps to
* 62 ps after it at 1.32 V, where the process is not known to the deck. The
* post script measures each phase from the waveforms, so the spread only
* moves the grid by up to 10 ps.
.param chain    = {vdd < 1.14 ? 87p : vdd < 1.26 ? 60p : 53p}
.param cross    = {fall + edge / 2 + chain}
.param stop     = {cross + after}

vin  in   0  pwl(0 {vdd} {fall} {vdd} {fall + edge} 0)
vdd  vdd  0  {vdd}

* ----------------------------------------------------------------------------
* One case
* ----------------------------------------------------------------------------

* As in bicmos_en_stress, a shaping bicmos_inv and a driving bicmos_inv feed
* A, Y drives one bicmos_inv with its own load, and the device under test has
* a supply of its own.
.subckt light_case in en a y vdd
xshape  in      shaped  vdd      0  bicmos_inv
xdrive  shaped  a       vdd      0  bicmos_inv
vdut    dut     0       {vdd}
xdut    a       en      y        dut  0  bicmos_en
xnext   y       next    vdd      0  bicmos_inv
xend    next    end     vdd      0  bicmos_inv
.ends light_case

* ----------------------------------------------------------------------------
* Sweep
* ----------------------------------------------------------------------------

* EN falls in 50 ps from an ideal source, its mid-rail point from 215 ps
* before A's to 65 ps after it in steps of 20 ps.
ven01  en01  0  pwl(0 {vdd} {cross - 215p - edge / 2} {vdd} {cross - 215p + edge / 2} 0)
ven02  en02  0  pwl(0 {vdd} {cross - 195p - edge / 2} {vdd} {cross - 195p + edge / 2} 0)
ven03  en03  0  pwl(0 {vdd} {cross - 175p - edge / 2} {vdd} {cross - 175p + edge / 2} 0)
ven04  en04  0  pwl(0 {vdd} {cross - 155p - edge / 2} {vdd} {cross - 155p + edge / 2} 0)
ven05  en05  0  pwl(0 {vdd} {cross - 135p - edge / 2} {vdd} {cross - 135p + edge / 2} 0)
ven06  en06  0  pwl(0 {vdd} {cross - 115p - edge / 2} {vdd} {cross - 115p + edge / 2} 0)
ven07  en07  0  pwl(0 {vdd} {cross -  95p - edge / 2} {vdd} {cross -  95p + edge / 2} 0)
ven08  en08  0  pwl(0 {vdd} {cross -  75p - edge / 2} {vdd} {cross -  75p + edge / 2} 0)
ven09  en09  0  pwl(0 {vdd} {cross -  55p - edge / 2} {vdd} {cross -  55p + edge / 2} 0)
ven10  en10  0  pwl(0 {vdd} {cross -  35p - edge / 2} {vdd} {cross -  35p + edge / 2} 0)
ven11  en11  0  pwl(0 {vdd} {cross -  15p - edge / 2} {vdd} {cross -  15p + edge / 2} 0)
ven12  en12  0  pwl(0 {vdd} {cross +   5p - edge / 2} {vdd} {cross +   5p + edge / 2} 0)
ven13  en13  0  pwl(0 {vdd} {cross +  25p - edge / 2} {vdd} {cross +  25p + edge / 2} 0)
ven14  en14  0  pwl(0 {vdd} {cross +  45p - edge / 2} {vdd} {cross +  45p + edge / 2} 0)
ven15  en15  0  pwl(0 {vdd} {cross +  65p - edge / 2} {vdd} {cross +  65p + edge / 2} 0)

xcase01  in  en01  a01  y01  vdd  light_case
xcase02  in  en02  a02  y02  vdd  light_case
xcase03  in  en03  a03  y03  vdd  light_case
xcase04  in  en04  a04  y04  vdd  light_case
xcase05  in  en05  a05  y05  vdd  light_case
xcase06  in  en06  a06  y06  vdd  light_case
xcase07  in  en07  a07  y07  vdd  light_case
xcase08  in  en08  a08  y08  vdd  light_case
xcase09  in  en09  a09  y09  vdd  light_case
xcase10  in  en10  a10  y10  vdd  light_case
xcase11  in  en11  a11  y11  vdd  light_case
xcase12  in  en12  a12  y12  vdd  light_case
xcase13  in  en13  a13  y13  vdd  light_case
xcase14  in  en14  a14  y14  vdd  light_case
xcase15  in  en15  a15  y15  vdd  light_case

* ----------------------------------------------------------------------------
* EN from a kit gate
* ----------------------------------------------------------------------------

* EN comes through sg13g2_inv_1 and sg13g2_inv_2 of the kit. The source is
* timed for a mid-rail point at bicmos_en 60 ps before A's if the two gates
* take 60 ps, and the post script measures where it lands.
.param gates    = 60p
ven16     en16_in   0         pwl(0 {vdd} {cross - 60p - gates - edge / 2} {vdd} {cross - 60p - gates + edge / 2} 0)
xgate16a  en16_mid  en16_in   vdd  0  sg13g2_inv_1
xgate16b  en16      en16_mid  vdd  0  sg13g2_inv_2
xcase16   in        en16      a16  y16  vdd  light_case

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

* Every case's peaks lie within 1 mV of those at a 1 ps step, at each of
* the eight conditions of the rows (jetring datasheet, section 9.5)
.param max_step = 2p
.tran 1p {stop} 0 {max_step}

* One file, with columns CASE_vc, _vb, _ve and _ic of each npn13G2 and CASE_a
* and CASE_en for the inputs of its bicmos_en. The sweep's cases are named
* sweep01 to sweep15, and the case of the kit gate is named gate.
.control
foreach case 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15 16
  save v(xcase{$case}.dut) v(xcase{$case}.xdut.base) v(y{$case}) @q.xcase{$case}.xdut.xq1.qnpn13g2[ic] v(a{$case}) v(en{$case})
end
run
set wr_singlescale
set wr_vecnames

set columns = ( )
foreach case 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15
  let sweep{$case}_vc = v(xcase{$case}.dut)
  let sweep{$case}_vb = v(xcase{$case}.xdut.base)
  let sweep{$case}_ve = v(y{$case})
  let sweep{$case}_ic = @q.xcase{$case}.xdut.xq1.qnpn13g2[ic]
  let sweep{$case}_a  = v(a{$case})
  let sweep{$case}_en = v(en{$case})
  set columns = ( $columns sweep{$case}_vc sweep{$case}_vb sweep{$case}_ve sweep{$case}_ic sweep{$case}_a sweep{$case}_en )
end

let gate_vc   = v(xcase16.dut)
let gate_vb   = v(xcase16.xdut.base)
let gate_ve   = v(y16)
let gate_ic   = @q.xcase16.xdut.xq1.qnpn13g2[ic]
let gate_a    = v(a16)
let gate_en   = v(en16)
wrdata phase.dat $columns gate_vc gate_vb gate_ve gate_ic gate_a gate_en
.endc

.end
