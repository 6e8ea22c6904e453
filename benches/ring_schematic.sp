* ----------------------------------------------------------------------------
* ring_schematic.sp   7-stage ring periods of bicmos_inv and cmos_inv
* ----------------------------------------------------------------------------

.lib cornerMOSlv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.temp 25

.include ../cells/bicmos_inv.spice
.include ../cells/cmos_inv.spice

.param vdd    = 1.2
.param load   = 100f
.param start  = 0.5n
.param edge   = 80p
.param half   = 2n
.param period = {2 * half}

* Input charge windows open 0.3 ns before an edge of the source's second
* cycle and close 0.3 ns before the next
.csparam vdd      = {vdd}
.csparam rise_at  = {start + period - 0.3n}
.csparam fall_at  = {start + period + half - 0.3n}
.csparam cycle_at = {start + 2 * period - 0.3n}

vdd  vdd  0  {vdd}

* ----------------------------------------------------------------------------
* Start of the rings
* ----------------------------------------------------------------------------

* Each ring holds its first node at VDD until 1 ns, as ring_en does while EN
* is low, and then runs free. Holding the node low instead would let the
* npn13G2 of the stage before it drive the switch.
.model start_switch sw vt={vdd / 2} vh=0.1 ron=10 roff=1e12

vhold_unloaded  hold_unloaded  0  pwl(0 {vdd} 1n {vdd} 1.01n 0)
vhold_loaded    hold_loaded    0  pwl(0 {vdd} 1n {vdd} 1.01n 0)

* ----------------------------------------------------------------------------
* bicmos_inv rings
* ----------------------------------------------------------------------------

* Unloaded
sbu    vdd  bu0  hold_unloaded  0  start_switch
xbu0   bu0  bu1  vdd   0  bicmos_inv
xbu1   bu1  bu2  vdd   0  bicmos_inv
xbu2   bu2  bu3  vdd   0  bicmos_inv
xbu3   bu3  bu4  vdd   0  bicmos_inv
xbu4   bu4  bu5  vdd   0  bicmos_inv
xbu5   bu5  bu6  vdd   0  bicmos_inv
xbu6   bu6  bu0  vdd   0  bicmos_inv

* 100 fF on every stage
sbl    vdd  bl0  hold_loaded    0  start_switch
xbl0   bl0  bl1  vdd   0  bicmos_inv
xbl1   bl1  bl2  vdd   0  bicmos_inv
xbl2   bl2  bl3  vdd   0  bicmos_inv
xbl3   bl3  bl4  vdd   0  bicmos_inv
xbl4   bl4  bl5  vdd   0  bicmos_inv
xbl5   bl5  bl6  vdd   0  bicmos_inv
xbl6   bl6  bl0  vdd   0  bicmos_inv
cbl0   bl0  0    {load}
cbl1   bl1  0    {load}
cbl2   bl2  0    {load}
cbl3   bl3  0    {load}
cbl4   bl4  0    {load}
cbl5   bl5  0    {load}
cbl6   bl6  0    {load}

* ----------------------------------------------------------------------------
* cmos_inv rings
* ----------------------------------------------------------------------------

* Unloaded
scu    vdd  cu0  hold_unloaded  0  start_switch
xcu0   cu0  cu1  vdd   0  cmos_inv
xcu1   cu1  cu2  vdd   0  cmos_inv
xcu2   cu2  cu3  vdd   0  cmos_inv
xcu3   cu3  cu4  vdd   0  cmos_inv
xcu4   cu4  cu5  vdd   0  cmos_inv
xcu5   cu5  cu6  vdd   0  cmos_inv
xcu6   cu6  cu0  vdd   0  cmos_inv

* 100 fF on every stage
scl    vdd  cl0  hold_loaded    0  start_switch
xcl0   cl0  cl1  vdd   0  cmos_inv
xcl1   cl1  cl2  vdd   0  cmos_inv
xcl2   cl2  cl3  vdd   0  cmos_inv
xcl3   cl3  cl4  vdd   0  cmos_inv
xcl4   cl4  cl5  vdd   0  cmos_inv
xcl5   cl5  cl6  vdd   0  cmos_inv
xcl6   cl6  cl0  vdd   0  cmos_inv
ccl0   cl0  0    {load}
ccl1   cl1  0    {load}
ccl2   cl2  0    {load}
ccl3   cl3  0    {load}
ccl4   cl4  0    {load}
ccl5   cl5  0    {load}
ccl6   cl6  0    {load}

* ----------------------------------------------------------------------------
* Open chains for the second figure
* ----------------------------------------------------------------------------

* Shaper, driver, the stage under measure, its next stage and a terminator,
* each stage loaded as in the ring. The unloaded chains also give the input
* charge of the stage under measure.
vin     in    0     pulse(0 {vdd} {start} {edge} {edge} {half - edge} {period})

xbuc0   in    buc1  vdd  0  bicmos_inv
xbuc1   buc1  buc2  vdd  0  bicmos_inv
vbuc    buc2  bucm  0
xbuc2   bucm  buc3  vdd  0  bicmos_inv
xbuc3   buc3  buc4  vdd  0  bicmos_inv
xbuc4   buc4  buc5  vdd  0  bicmos_inv

xblc0   in    blc1  vdd  0  bicmos_inv
xblc1   blc1  blc2  vdd  0  bicmos_inv
xblc2   blc2  blc3  vdd  0  bicmos_inv
xblc3   blc3  blc4  vdd  0  bicmos_inv
xblc4   blc4  blc5  vdd  0  bicmos_inv
cblc1   blc1  0     {load}
cblc2   blc2  0     {load}
cblc3   blc3  0     {load}
cblc4   blc4  0     {load}
cblc5   blc5  0     {load}

xcuc0   in    cuc1  vdd  0  cmos_inv
xcuc1   cuc1  cuc2  vdd  0  cmos_inv
vcuc    cuc2  cucm  0
xcuc2   cucm  cuc3  vdd  0  cmos_inv
xcuc3   cuc3  cuc4  vdd  0  cmos_inv
xcuc4   cuc4  cuc5  vdd  0  cmos_inv

xclc0   in    clc1  vdd  0  cmos_inv
xclc1   clc1  clc2  vdd  0  cmos_inv
xclc2   clc2  clc3  vdd  0  cmos_inv
xclc3   clc3  clc4  vdd  0  cmos_inv
xclc4   clc4  clc5  vdd  0  cmos_inv
cclc1   clc1  0     {load}
cclc2   clc2  0     {load}
cclc3   clc3  0     {load}
cclc4   clc4  0     {load}
cclc5   clc5  0     {load}

* ----------------------------------------------------------------------------
* Run and figures
* ----------------------------------------------------------------------------

* The period is the mean interval between rising crossings of VDD/2 at the
* first node, over ten periods after the first five. The second figure is 14
* times the mean of tpHL and tpLH of the chain stage on the second input
* cycle. Input capacitance is the mean of the rising and falling input charge
* over VDD, Miller charge included.
*
* The unloaded rings and the chains run first at a 1 ps step. The loaded rings
* run on their own at a 5 ps step, with the unloaded rings held and the chains
* at rest, so that the step can follow their slower edges.
.control
set num_threads=1
save bu0 bl0 cu0 cl0 buc2 buc3 blc2 blc3 cuc2 cuc3 clc2 clc3 i(vbuc) i(vcuc)

let mid      = vdd / 2
let first    = 5
let last     = 15
let periods  = last - first

* Unloaded rings and chains
tran 1p 10n 0 1p

foreach ring bu cu
  meas tran {$ring}_t1 when v({$ring}0)=$&mid rise=$&first
  meas tran {$ring}_t2 when v({$ring}0)=$&mid rise=$&last
  let t1 = {$ring}_t1
  let t2 = {$ring}_t2
  meas tran {$ring}_low  min v({$ring}0) from=$&t1 to=$&t2
  meas tran {$ring}_high max v({$ring}0) from=$&t1 to=$&t2
  let {$ring}_period_ps = ({$ring}_t2 - {$ring}_t1) / periods * 1e12
end

foreach ring bu bl cu cl
  meas tran {$ring}_tphl trig v({$ring}c2) val=$&mid rise=2 targ v({$ring}c3) val=$&mid fall=2
  meas tran {$ring}_tplh trig v({$ring}c2) val=$&mid fall=2 targ v({$ring}c3) val=$&mid rise=2
  let {$ring}_chain_ps = 14 * ({$ring}_tphl + {$ring}_tplh) / 2 * 1e12
end

meas tran bu_q_rise integ i(vbuc) from=$&rise_at to=$&fall_at
meas tran bu_q_fall integ i(vbuc) from=$&fall_at to=$&cycle_at
meas tran cu_q_rise integ i(vcuc) from=$&rise_at to=$&fall_at
meas tran cu_q_fall integ i(vcuc) from=$&fall_at to=$&cycle_at
let bicmos_cin_ff = (bu_q_rise - bu_q_fall) / 2 / vdd * 1e15
let cmos_cin_ff   = (cu_q_rise - cu_q_fall) / 2 / vdd * 1e15
let bu_ratio      = bu_period_ps / bu_chain_ps
let cu_ratio      = cu_period_ps / cu_chain_ps
let unloaded_over = bu_period_ps / cu_period_ps

* Loaded rings
alter @vhold_unloaded[pwl] = [ 0 $&vdd 1 $&vdd ]
alter @vin[pulse] = [ 0 0 0 1n 1n 1n 2n ]
tran 5p 70n 0 5p

foreach ring bl cl
  meas tran {$ring}_t1 when v({$ring}0)=$&mid rise=$&first
  meas tran {$ring}_t2 when v({$ring}0)=$&mid rise=$&last
  let t1 = {$ring}_t1
  let t2 = {$ring}_t2
  meas tran {$ring}_low  min v({$ring}0) from=$&t1 to=$&t2
  meas tran {$ring}_high max v({$ring}0) from=$&t1 to=$&t2
  let {$ring}_period_ps = ({$ring}_t2 - {$ring}_t1) / periods * 1e12
  let {$ring}_ratio     = {$ring}_period_ps / tran1.{$ring}_chain_ps
end
let loaded_over = bl_period_ps / cl_period_ps

echo
echo "ring                  period_ps  chain_ps  period_over_chain  low_v  high_v"
echo "bicmos_inv unloaded   $&tran1.bu_period_ps  $&tran1.bu_chain_ps  $&tran1.bu_ratio  $&tran1.bu_low  $&tran1.bu_high"
echo "bicmos_inv 100 fF     $&bl_period_ps  $&tran1.bl_chain_ps  $&bl_ratio  $&bl_low  $&bl_high"
echo "cmos_inv unloaded     $&tran1.cu_period_ps  $&tran1.cu_chain_ps  $&tran1.cu_ratio  $&tran1.cu_low  $&tran1.cu_high"
echo "cmos_inv 100 fF       $&cl_period_ps  $&tran1.cl_chain_ps  $&cl_ratio  $&cl_low  $&cl_high"
echo "bicmos_over_cmos unloaded $&tran1.unloaded_over"
echo "bicmos_over_cmos 100 fF   $&loaded_over"
echo "input_capacitance_ff bicmos_inv $&tran1.bicmos_cin_ff"
echo "input_capacitance_ff cmos_inv   $&tran1.cmos_cin_ff"
.endc
.end
