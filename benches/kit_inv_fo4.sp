* kit_inv_fo4   sg13g2_inv_1 and sg13g2_inv_2 in fanout-of-four chains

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

.subckt loaded_kit1 in vdd
x0  out  in   vdd  0  sg13g2_inv_1
x1  o1   out  vdd  0  sg13g2_inv_1
x2  o2   out  vdd  0  sg13g2_inv_1
x3  o3   out  vdd  0  sg13g2_inv_1
x4  o4   out  vdd  0  sg13g2_inv_1
.ends loaded_kit1

.subckt loaded_kit2 in vdd
x0  out  in   vdd  0  sg13g2_inv_2
x1  o1   out  vdd  0  sg13g2_inv_2
x2  o2   out  vdd  0  sg13g2_inv_2
x3  o3   out  vdd  0  sg13g2_inv_2
x4  o4   out  vdd  0  sg13g2_inv_2
.ends loaded_kit2

* ----------------------------------------------------------------------------
* sg13g2_inv_1 chain
* ----------------------------------------------------------------------------

* Shaping stage, driver and the driver's three siblings
xkit1_shape  kit1_shaped  in           vdd       0         sg13g2_inv_1
xkit1_drive  kit1_a       kit1_shaped  vdd       0         sg13g2_inv_1
xkit1_d1     kit1_shaped  vdd          loaded_kit1
xkit1_d2     kit1_shaped  vdd          loaded_kit1
xkit1_d3     kit1_shaped  vdd          loaded_kit1

* Device on its own rails, its three siblings and its four loads
vkit1_in     kit1_a       kit1_ain     0
vkit1_vdd    kit1_vdd     0            {vdd}
vkit1_vss    kit1_vss     0            0
xkit1_dut    kit1_y       kit1_ain     kit1_vdd  kit1_vss  sg13g2_inv_1
xkit1_s1     kit1_a       vdd          loaded_kit1
xkit1_s2     kit1_a       vdd          loaded_kit1
xkit1_s3     kit1_a       vdd          loaded_kit1
vkit1_out    kit1_y       kit1_load    0
xkit1_l1     kit1_load    vdd          loaded_kit1
xkit1_l2     kit1_load    vdd          loaded_kit1
xkit1_l3     kit1_load    vdd          loaded_kit1
xkit1_l4     kit1_load    vdd          loaded_kit1

* Held copies for the drive resistance, output at VDD and at VDD/2
vkit1_n1     kit1_n1      0            {vdd}
vkit1_n2     kit1_n2      0            {vdd / 2}
vkit1_p1     kit1_p1      0            0
vkit1_p2     kit1_p2      0            {vdd / 2}
xkit1_n1     kit1_n1      vdd          vdd       0         sg13g2_inv_1
xkit1_n2     kit1_n2      vdd          vdd       0         sg13g2_inv_1
xkit1_p1     kit1_p1      0            vdd       0         sg13g2_inv_1
xkit1_p2     kit1_p2      0            vdd       0         sg13g2_inv_1

* ----------------------------------------------------------------------------
* sg13g2_inv_2 chain
* ----------------------------------------------------------------------------

* Shaping stage, driver and the driver's three siblings
xkit2_shape  kit2_shaped  in           vdd       0         sg13g2_inv_2
xkit2_drive  kit2_a       kit2_shaped  vdd       0         sg13g2_inv_2
xkit2_d1     kit2_shaped  vdd          loaded_kit2
xkit2_d2     kit2_shaped  vdd          loaded_kit2
xkit2_d3     kit2_shaped  vdd          loaded_kit2

* Device on its own rails, its three siblings and its four loads
vkit2_in     kit2_a       kit2_ain     0
vkit2_vdd    kit2_vdd     0            {vdd}
vkit2_vss    kit2_vss     0            0
xkit2_dut    kit2_y       kit2_ain     kit2_vdd  kit2_vss  sg13g2_inv_2
xkit2_s1     kit2_a       vdd          loaded_kit2
xkit2_s2     kit2_a       vdd          loaded_kit2
xkit2_s3     kit2_a       vdd          loaded_kit2
vkit2_out    kit2_y       kit2_load    0
xkit2_l1     kit2_load    vdd          loaded_kit2
xkit2_l2     kit2_load    vdd          loaded_kit2
xkit2_l3     kit2_load    vdd          loaded_kit2
xkit2_l4     kit2_load    vdd          loaded_kit2

* Held copies for the drive resistance, output at VDD and at VDD/2
vkit2_n1     kit2_n1      0            {vdd}
vkit2_n2     kit2_n2      0            {vdd / 2}
vkit2_p1     kit2_p1      0            0
vkit2_p2     kit2_p2      0            {vdd / 2}
xkit2_n1     kit2_n1      vdd          vdd       0         sg13g2_inv_2
xkit2_n2     kit2_n2      vdd          vdd       0         sg13g2_inv_2
xkit2_p1     kit2_p1      0            vdd       0         sg13g2_inv_2
xkit2_p2     kit2_p2      0            vdd       0         sg13g2_inv_2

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
* sg13g2_inv_1 figures
* ----------------------------------------------------------------------------

.meas tran kit1_rise_s             trig v(kit1_y) val={0.2 * vdd} rise=2 targ v(kit1_y) val={0.8 * vdd} rise=2
.meas tran kit1_fall_s             trig v(kit1_y) val={0.8 * vdd} fall=2 targ v(kit1_y) val={0.2 * vdd} fall=2
.meas tran kit1_tplh_s             trig v(kit1_a) val={0.5 * vdd} fall=2 targ v(kit1_y) val={0.5 * vdd} rise=2
.meas tran kit1_tphl_s             trig v(kit1_a) val={0.5 * vdd} rise=2 targ v(kit1_y) val={0.5 * vdd} fall=2
.meas tran kit1_input_rise_s       trig v(kit1_a) val={0.2 * vdd} rise=2 targ v(kit1_a) val={0.8 * vdd} rise=2
.meas tran kit1_input_fall_s       trig v(kit1_a) val={0.8 * vdd} fall=2 targ v(kit1_a) val={0.2 * vdd} fall=2

.meas tran kit1_q_in_rise          integ i(vkit1_in)  from={rise_from} to={fall_from}
.meas tran kit1_q_in_fall          integ i(vkit1_in)  from={fall_from} to={cycle_end}
.meas tran kit1_q_load_fall        integ i(vkit1_out) from={rise_from} to={fall_from}
.meas tran kit1_q_load_rise        integ i(vkit1_out) from={fall_from} to={cycle_end}
.meas tran kit1_q_vss_fall         integ i(vkit1_vss) from={rise_from} to={fall_from}
.meas tran kit1_q_vdd_rise         integ i(vkit1_vdd) from={fall_from} to={cycle_end}
.meas tran kit1_q_vdd_cycle        integ i(vkit1_vdd) from={rise_from} to={cycle_end}

.meas tran kit1_i_high             avg i(vkit1_vdd) from={high_from} to={high_to}
.meas tran kit1_i_low              avg i(vkit1_vdd) from={low_from}  to={low_to}

.meas tran kit1_i_n_full           find i(vkit1_n1) at={start}
.meas tran kit1_i_n_half           find i(vkit1_n2) at={start}
.meas tran kit1_i_p_full           find i(vkit1_p1) at={start}
.meas tran kit1_i_p_half           find i(vkit1_p2) at={start}

.meas tran kit1_r_n                param='-(vdd / kit1_i_n_full + 0.5 * vdd / kit1_i_n_half) / 2'
.meas tran kit1_r_p                param='(vdd / kit1_i_p_full + 0.5 * vdd / kit1_i_p_half) / 2'
.meas tran kit1_c_fall             param='(-4 * kit1_q_in_fall + kit1_q_vss_fall + kit1_q_load_fall) / vdd'
.meas tran kit1_c_rise             param='(4 * kit1_q_in_rise - kit1_q_vdd_rise - kit1_q_load_rise) / vdd'
.meas tran kit1_tphl_step_s        param='ln2 * kit1_r_n * kit1_c_fall'
.meas tran kit1_tphl_hand_s        param='sqrt(kit1_tphl_step_s * kit1_tphl_step_s + kit1_input_rise_s * kit1_input_rise_s / 1.44)'
.meas tran kit1_tplh_step_s        param='ln2 * kit1_r_p * kit1_c_rise'
.meas tran kit1_tplh_hand_s        param='sqrt(kit1_tplh_step_s * kit1_tplh_step_s + kit1_input_fall_s * kit1_input_fall_s / 1.44)'

.meas tran kit1_rise_ps            param='kit1_rise_s * 1e12'
.meas tran kit1_fall_ps            param='kit1_fall_s * 1e12'
.meas tran kit1_tplh_ps            param='kit1_tplh_s * 1e12'
.meas tran kit1_tphl_ps            param='kit1_tphl_s * 1e12'
.meas tran kit1_fall_over_rise     param='kit1_fall_s / kit1_rise_s'
.meas tran kit1_input_over_output  param='kit1_input_rise_s / kit1_rise_s'
.meas tran kit1_cin_rise_ff        param='kit1_q_in_rise / vdd * 1e15'
.meas tran kit1_cin_fall_ff        param='-kit1_q_in_fall / vdd * 1e15'
.meas tran kit1_leak_high_pa       param='-kit1_i_high * 1e12'
.meas tran kit1_leak_low_pa        param='-kit1_i_low * 1e12'
.meas tran kit1_energy_fj          param='(-kit1_q_vdd_cycle + (kit1_i_high + kit1_i_low) * half) * vdd * 1e15'
.meas tran kit1_tphl_hand_ps       param='kit1_tphl_hand_s * 1e12'
.meas tran kit1_tplh_hand_ps       param='kit1_tplh_hand_s * 1e12'
.meas tran kit1_tphl_over_hand     param='kit1_tphl_s / kit1_tphl_hand_s'
.meas tran kit1_tplh_over_hand     param='kit1_tplh_s / kit1_tplh_hand_s'

* ----------------------------------------------------------------------------
* sg13g2_inv_2 figures
* ----------------------------------------------------------------------------

.meas tran kit2_rise_s             trig v(kit2_y) val={0.2 * vdd} rise=2 targ v(kit2_y) val={0.8 * vdd} rise=2
.meas tran kit2_fall_s             trig v(kit2_y) val={0.8 * vdd} fall=2 targ v(kit2_y) val={0.2 * vdd} fall=2
.meas tran kit2_tplh_s             trig v(kit2_a) val={0.5 * vdd} fall=2 targ v(kit2_y) val={0.5 * vdd} rise=2
.meas tran kit2_tphl_s             trig v(kit2_a) val={0.5 * vdd} rise=2 targ v(kit2_y) val={0.5 * vdd} fall=2
.meas tran kit2_input_rise_s       trig v(kit2_a) val={0.2 * vdd} rise=2 targ v(kit2_a) val={0.8 * vdd} rise=2
.meas tran kit2_input_fall_s       trig v(kit2_a) val={0.8 * vdd} fall=2 targ v(kit2_a) val={0.2 * vdd} fall=2

.meas tran kit2_q_in_rise          integ i(vkit2_in)  from={rise_from} to={fall_from}
.meas tran kit2_q_in_fall          integ i(vkit2_in)  from={fall_from} to={cycle_end}
.meas tran kit2_q_load_fall        integ i(vkit2_out) from={rise_from} to={fall_from}
.meas tran kit2_q_load_rise        integ i(vkit2_out) from={fall_from} to={cycle_end}
.meas tran kit2_q_vss_fall         integ i(vkit2_vss) from={rise_from} to={fall_from}
.meas tran kit2_q_vdd_rise         integ i(vkit2_vdd) from={fall_from} to={cycle_end}
.meas tran kit2_q_vdd_cycle        integ i(vkit2_vdd) from={rise_from} to={cycle_end}

.meas tran kit2_i_high             avg i(vkit2_vdd) from={high_from} to={high_to}
.meas tran kit2_i_low              avg i(vkit2_vdd) from={low_from}  to={low_to}

.meas tran kit2_i_n_full           find i(vkit2_n1) at={start}
.meas tran kit2_i_n_half           find i(vkit2_n2) at={start}
.meas tran kit2_i_p_full           find i(vkit2_p1) at={start}
.meas tran kit2_i_p_half           find i(vkit2_p2) at={start}

.meas tran kit2_r_n                param='-(vdd / kit2_i_n_full + 0.5 * vdd / kit2_i_n_half) / 2'
.meas tran kit2_r_p                param='(vdd / kit2_i_p_full + 0.5 * vdd / kit2_i_p_half) / 2'
.meas tran kit2_c_fall             param='(-4 * kit2_q_in_fall + kit2_q_vss_fall + kit2_q_load_fall) / vdd'
.meas tran kit2_c_rise             param='(4 * kit2_q_in_rise - kit2_q_vdd_rise - kit2_q_load_rise) / vdd'
.meas tran kit2_tphl_step_s        param='ln2 * kit2_r_n * kit2_c_fall'
.meas tran kit2_tphl_hand_s        param='sqrt(kit2_tphl_step_s * kit2_tphl_step_s + kit2_input_rise_s * kit2_input_rise_s / 1.44)'
.meas tran kit2_tplh_step_s        param='ln2 * kit2_r_p * kit2_c_rise'
.meas tran kit2_tplh_hand_s        param='sqrt(kit2_tplh_step_s * kit2_tplh_step_s + kit2_input_fall_s * kit2_input_fall_s / 1.44)'

.meas tran kit2_rise_ps            param='kit2_rise_s * 1e12'
.meas tran kit2_fall_ps            param='kit2_fall_s * 1e12'
.meas tran kit2_tplh_ps            param='kit2_tplh_s * 1e12'
.meas tran kit2_tphl_ps            param='kit2_tphl_s * 1e12'
.meas tran kit2_fall_over_rise     param='kit2_fall_s / kit2_rise_s'
.meas tran kit2_input_over_output  param='kit2_input_rise_s / kit2_rise_s'
.meas tran kit2_cin_rise_ff        param='kit2_q_in_rise / vdd * 1e15'
.meas tran kit2_cin_fall_ff        param='-kit2_q_in_fall / vdd * 1e15'
.meas tran kit2_leak_high_pa       param='-kit2_i_high * 1e12'
.meas tran kit2_leak_low_pa        param='-kit2_i_low * 1e12'
.meas tran kit2_energy_fj          param='(-kit2_q_vdd_cycle + (kit2_i_high + kit2_i_low) * half) * vdd * 1e15'
.meas tran kit2_tphl_hand_ps       param='kit2_tphl_hand_s * 1e12'
.meas tran kit2_tplh_hand_ps       param='kit2_tplh_hand_s * 1e12'
.meas tran kit2_tphl_over_hand     param='kit2_tphl_s / kit2_tphl_hand_s'
.meas tran kit2_tplh_over_hand     param='kit2_tplh_s / kit2_tplh_hand_s'

.end
