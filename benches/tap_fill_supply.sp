* tap_fill_supply   supply current of a lone tap_fill

xdut vdd 0 tap_fill
vdd vdd 0 {vdd}

.control
op
let idd_na = -i(vdd) * 1e9
echo "idd_na = $&idd_na"
.endc
.end
