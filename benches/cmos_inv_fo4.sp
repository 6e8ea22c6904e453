* cmos_inv_fo4   cmos_inv in a fanout-of-four chain of its own kind

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------

* Each half period is long enough for the device's supply current to settle
* to its static value before the next edge, at the slow corner too.
.param half   = 2n
.param period = {2 * half}
.param start  = 0.5n
.param edge   = 80p
.param ln2    = 0.693147

vdd  vdd  0  {vdd}
vin  in   0  pulse(0 {vdd} {start} {edge} {edge} {half - edge} {period})

* ----------------------------------------------------------------------------
* A cell loaded by four of its own
* ----------------------------------------------------------------------------

.subckt loaded_cmos in vdd
x0  in   out  vdd  0  cmos_inv
x1  out  o1   vdd  0  cmos_inv
x2  out  o2   vdd  0  cmos_inv
x3  out  o3   vdd  0  cmos_inv
x4  out  o4   vdd  0  cmos_inv
.ends loaded_cmos

* ----------------------------------------------------------------------------
* cmos_inv chain
* ----------------------------------------------------------------------------

* Shaping stage, driver and the driver's three siblings
xcmos_shape  in           cmos_shaped  vdd       0         cmos_inv
xcmos_drive  cmos_shaped  cmos_a       vdd       0         cmos_inv
xcmos_d1     cmos_shaped  vdd          loaded_cmos
xcmos_d2     cmos_shaped  vdd          loaded_cmos
xcmos_d3     cmos_shaped  vdd          loaded_cmos

* Device on its own rails, its three siblings and its four loads
vcmos_in     cmos_a       cmos_ain     0
vcmos_vdd    cmos_vdd     0            {vdd}
vcmos_vss    cmos_vss     0            0
xcmos_dut    cmos_ain     cmos_y       cmos_vdd  cmos_vss  cmos_inv
xcmos_s1     cmos_a       vdd          loaded_cmos
xcmos_s2     cmos_a       vdd          loaded_cmos
xcmos_s3     cmos_a       vdd          loaded_cmos
vcmos_out    cmos_y       cmos_load    0
xcmos_l1     cmos_load    vdd          loaded_cmos
xcmos_l2     cmos_load    vdd          loaded_cmos
xcmos_l3     cmos_load    vdd          loaded_cmos
xcmos_l4     cmos_load    vdd          loaded_cmos

* Held copies for the drive resistance, output at VDD and at VDD/2
vcmos_n1     cmos_n1      0            {vdd}
vcmos_n2     cmos_n2      0            {vdd / 2}
vcmos_p1     cmos_p1      0            0
vcmos_p2     cmos_p2      0            {vdd / 2}
xcmos_n1     vdd          cmos_n1      vdd       0         cmos_inv
xcmos_n2     vdd          cmos_n2      vdd       0         cmos_inv
xcmos_p1     0            cmos_p1      vdd       0         cmos_inv
xcmos_p2     0            cmos_p2      vdd       0         cmos_inv

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

* The second cycle is measured. A rises at start + period and falls half a
* period later. Charge windows open 0.3 ns before an edge of the source and
* close 0.3 ns before the next; leakage windows take the last 0.4 ns of a
* half period, ending 0.1 ns before the next edge of the source.
.param rise_from  = {start + period - 0.3n}
.param fall_from  = {start + period + half - 0.3n}
.param cycle_end  = {start + 2 * period - 0.3n}
.param high_from  = {start + period + half - 0.5n}
.param high_to    = {start + period + half - 0.1n}
.param low_from   = {start + 2 * period - 0.5n}
.param low_to     = {start + 2 * period - 0.1n}

.tran 2p {start + 2 * period}

* ----------------------------------------------------------------------------
* cmos_inv figures
* ----------------------------------------------------------------------------

* Edges and delays, 20% to 80% and 50% thresholds
.meas tran rise_s                  trig v(cmos_y) val={0.2 * vdd} rise=2 targ v(cmos_y) val={0.8 * vdd} rise=2
.meas tran fall_s                  trig v(cmos_y) val={0.8 * vdd} fall=2 targ v(cmos_y) val={0.2 * vdd} fall=2
.meas tran tplh_s                  trig v(cmos_a) val={0.5 * vdd} fall=2 targ v(cmos_y) val={0.5 * vdd} rise=2
.meas tran tphl_s                  trig v(cmos_a) val={0.5 * vdd} rise=2 targ v(cmos_y) val={0.5 * vdd} fall=2
.meas tran input_rise_s            trig v(cmos_a) val={0.2 * vdd} rise=2 targ v(cmos_a) val={0.8 * vdd} rise=2
.meas tran input_fall_s            trig v(cmos_a) val={0.8 * vdd} fall=2 targ v(cmos_a) val={0.2 * vdd} fall=2

* Charges over each edge, Miller charge included at A
.meas tran q_in_rise               integ i(vcmos_in)  from={rise_from} to={fall_from}
.meas tran q_in_fall               integ i(vcmos_in)  from={fall_from} to={cycle_end}
.meas tran q_load_fall             integ i(vcmos_out) from={rise_from} to={fall_from}
.meas tran q_load_rise             integ i(vcmos_out) from={fall_from} to={cycle_end}
.meas tran q_vss_fall              integ i(vcmos_vss) from={rise_from} to={fall_from}
.meas tran q_vdd_rise              integ i(vcmos_vdd) from={fall_from} to={cycle_end}
.meas tran q_vdd_cycle             integ i(vcmos_vdd) from={rise_from} to={cycle_end}

* Supply current with A static
.meas tran i_high                  avg i(vcmos_vdd) from={high_from} to={high_to}
.meas tran i_low                   avg i(vcmos_vdd) from={low_from}  to={low_to}

* Held currents
.meas tran i_n_full                find i(vcmos_n1) at={start}
.meas tran i_n_half                find i(vcmos_n2) at={start}
.meas tran i_p_full                find i(vcmos_p1) at={start}
.meas tran i_p_half                find i(vcmos_p2) at={start}

* Hand figures. A step input gives ln2 R C, with R the mean of V/I at VDD
* and VDD/2, and C four input capacitances plus the charge that the device
* itself takes on that output edge (drains, wiring and the current through
* both devices). Half the full swing time of the measured input edge is added
* in root sum of squares.
.meas tran r_n                     param='-(vdd / i_n_full + 0.5 * vdd / i_n_half) / 2'
.meas tran r_p                     param='(vdd / i_p_full + 0.5 * vdd / i_p_half) / 2'
.meas tran c_fall                  param='(-4 * q_in_fall + q_vss_fall + q_load_fall) / vdd'
.meas tran c_rise                  param='(4 * q_in_rise - q_vdd_rise - q_load_rise) / vdd'
.meas tran tphl_step_s             param='ln2 * r_n * c_fall'
.meas tran tphl_hand_s             param='sqrt(tphl_step_s * tphl_step_s + input_rise_s * input_rise_s / 1.44)'
.meas tran tplh_step_s             param='ln2 * r_p * c_rise'
.meas tran tplh_hand_s             param='sqrt(tplh_step_s * tplh_step_s + input_fall_s * input_fall_s / 1.44)'

* Printed figures
.meas tran rise_ps                 param='rise_s * 1e12'
.meas tran fall_ps                 param='fall_s * 1e12'
.meas tran tplh_ps                 param='tplh_s * 1e12'
.meas tran tphl_ps                 param='tphl_s * 1e12'
.meas tran fall_over_rise          param='fall_s / rise_s'
.meas tran input_over_output       param='input_rise_s / rise_s'
.meas tran cin_rise_ff             param='q_in_rise / vdd * 1e15'
.meas tran cin_fall_ff             param='-q_in_fall / vdd * 1e15'
.meas tran leak_high_pa            param='-i_high * 1e12'
.meas tran leak_low_pa             param='-i_low * 1e12'
.meas tran energy_fj               param='(-q_vdd_cycle + (i_high + i_low) * half) * vdd * 1e15'
.meas tran tphl_hand_ps            param='tphl_hand_s * 1e12'
.meas tran tplh_hand_ps            param='tplh_hand_s * 1e12'
.meas tran tphl_over_hand          param='tphl_s / tphl_hand_s'
.meas tran tplh_over_hand          param='tplh_s / tplh_hand_s'

.end
