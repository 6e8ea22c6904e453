* cap_load_charge   capacitance at A of a lone cap_load, charge over swing

xdut a vdd 0 cap_load
vdd vdd 0 {vdd}
va  a   0 pwl(0 0 0.1n 0 0.2n {vdd})

.control
tran 1p 1n
meas tran v_low  find v(a) at=0.05n
meas tran v_high find v(a) at=1n
meas tran charge integ i(va) from=0.05n to=1n

* Hand figure of the drawn MIM, 10.8 um by 6.09 um, at 1.5 fF/um2 and 40 aF/um of perimeter
let mim_w_um    = 10.8
let mim_l_um    = 6.09
let c_hand_ff   = 1.5 * mim_w_um * mim_l_um + 0.040 * 2 * (mim_w_um + mim_l_um)
let c_ff        = -charge / (v_high - v_low) * 1e15
let c_over_hand = c_ff / c_hand_ff
echo "c_ff = $&c_ff"
echo "c_hand_ff = $&c_hand_ff"
echo "c_over_hand = $&c_over_hand"
.endc
.end
