* ----------------------------------------------------------------------------
* bicmos_en_input.sp   schematic input capacitance and drive of bicmos_en
* ----------------------------------------------------------------------------

.lib cornerMOSlv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.temp 25

.include ../cells/bicmos_en.spice
.include ../cells/bicmos_inv.spice

.param vdd    = 1.2
.param start  = 0.5n
.param edge   = 80p
.param half   = 2n
.param period = {2 * half}
.param load   = 100f

* Input charge windows open 0.3 ns before an edge of the source's second
* cycle and close 0.3 ns before the next
.csparam vdd      = {vdd}
.csparam rise_at  = {start + period - 0.3n}
.csparam fall_at  = {start + period + half - 0.3n}
.csparam cycle_at = {start + 2 * period - 0.3n}

vdd  vdd  0  {vdd}
vin  in   0  pulse(0 {vdd} {start} {edge} {edge} {half - edge} {period})

* ----------------------------------------------------------------------------
* Cells under measure
* ----------------------------------------------------------------------------

* Each input is driven through a shaper and a driver of bicmos_inv, with the
* other input held at VDD, and Y drives the next stage of a BiCMOS ring
xas   in     as1   vdd  0    bicmos_inv
xad   as1    as2   vdd  0    bicmos_inv
va    as2    am    0
xa    am     vdd   ay   vdd  0  bicmos_en
xan   ay     an    vdd  0    bicmos_inv

xes   in     es1   vdd  0    bicmos_inv
xed   es1    es2   vdd  0    bicmos_inv
ven   es2    enm   0
xen   vdd    enm   ey   vdd  0  bicmos_en
xenn  ey     enn   vdd  0    bicmos_inv

* bicmos_en with A switching and bicmos_inv side by side, each driven alike
* and carrying 100 fF beside its next stage, as a stage of a loaded ring does
xls   in     ls1   vdd  0    bicmos_inv
xld   ls1    ls2   vdd  0    bicmos_inv
xl    ls2    vdd   ly   vdd  0  bicmos_en
xln   ly     ln    vdd  0    bicmos_inv
cl    ly     0     {load}

xcs   in     cs1   vdd  0    bicmos_inv
xcd   cs1    cs2   vdd  0    bicmos_inv
xc    cs2    cy    vdd  0    bicmos_inv
xcn   cy     cn    vdd  0    bicmos_inv
cc    cy     0     {load}

* ----------------------------------------------------------------------------
* Run and figures
* ----------------------------------------------------------------------------

* Input capacitance is the mean of the rising and falling input charge over
* VDD, Miller charge included. Both outputs must swing rail to rail. Delays
* run from 50% of the input to 50% of the output on the second input cycle.
.control
set num_threads=1
save am enm ay ey ls2 ly cs2 cy i(va) i(ven)
let mid = vdd / 2
tran 1p 9n 0 1p

meas tran a_q_rise   integ i(va)  from=$&rise_at to=$&fall_at
meas tran a_q_fall   integ i(va)  from=$&fall_at to=$&cycle_at
meas tran en_q_rise  integ i(ven) from=$&rise_at to=$&fall_at
meas tran en_q_fall  integ i(ven) from=$&fall_at to=$&cycle_at
meas tran a_low      min v(ay)    from=$&rise_at to=$&cycle_at
meas tran a_high     max v(ay)    from=$&rise_at to=$&cycle_at
meas tran en_low     min v(ey)    from=$&rise_at to=$&cycle_at
meas tran en_high    max v(ey)    from=$&rise_at to=$&cycle_at
let a_rise_ff  = a_q_rise / vdd * 1e15
let a_fall_ff  = -a_q_fall / vdd * 1e15
let en_rise_ff = en_q_rise / vdd * 1e15
let en_fall_ff = -en_q_fall / vdd * 1e15
let a_cin_ff   = (a_rise_ff + a_fall_ff) / 2
let en_cin_ff  = (en_rise_ff + en_fall_ff) / 2

meas tran bicmos_en_tphl   trig v(ls2) val=$&mid rise=2 targ v(ly) val=$&mid fall=2
meas tran bicmos_en_tplh   trig v(ls2) val=$&mid fall=2 targ v(ly) val=$&mid rise=2
meas tran bicmos_inv_tphl  trig v(cs2) val=$&mid rise=2 targ v(cy) val=$&mid fall=2
meas tran bicmos_inv_tplh  trig v(cs2) val=$&mid fall=2 targ v(cy) val=$&mid rise=2
let bicmos_en_tphl_ps  = bicmos_en_tphl * 1e12
let bicmos_en_tplh_ps  = bicmos_en_tplh * 1e12
let bicmos_inv_tphl_ps = bicmos_inv_tphl * 1e12
let bicmos_inv_tplh_ps = bicmos_inv_tplh * 1e12
let tphl_over          = bicmos_en_tphl / bicmos_inv_tphl
let tplh_over          = bicmos_en_tplh / bicmos_inv_tplh

echo
echo "input  rise_ff  fall_ff  mean_ff  y_low_v  y_high_v"
echo "A      $&a_rise_ff  $&a_fall_ff  $&a_cin_ff  $&a_low  $&a_high"
echo "EN     $&en_rise_ff  $&en_fall_ff  $&en_cin_ff  $&en_low  $&en_high"
echo
echo "cell at 100 fF  tphl_ps  tplh_ps"
echo "bicmos_en A to Y   $&bicmos_en_tphl_ps  $&bicmos_en_tplh_ps"
echo "bicmos_inv         $&bicmos_inv_tphl_ps  $&bicmos_inv_tplh_ps"
echo "bicmos_en_over_bicmos_inv  tphl $&tphl_over  tplh $&tplh_over"
.endc
.end
