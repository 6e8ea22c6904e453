#!/bin/sh
# ----------------------------------------------------------------------------
# fake_ngspice.sh   ngspice stand-in that answers decks with known figures
# ----------------------------------------------------------------------------
# Called as `fake_ngspice.sh -b run.sp` in the run folder. Delay and slew are
# linear in input slew and load, so a table read between its points equals
# the figure given here. FAKE_DELAY_SCALE scales every delay, FAKE_SETTLED
# moves every settled output by that many volts towards mid-swing, and
# FAKE_ERROR prints an error line.

[ -n "$FAKE_ERROR" ] && echo "Error: $FAKE_ERROR"

exec awk -v scale="${FAKE_DELAY_SCALE:-1}" -v short="${FAKE_SETTLED:-0}" '

# Title, supply and run of each edge
NR == 1                        { pin = $3; slew = ($7 == "ps") ? $6 : 0 }
/^vdd +vdd +0 /                { vdd = $4 }
/^\* load /                    { load = $3 }
/^alter @v_[a-z]+\[pwl\]/      { rising = ($6 + 0 == 0) }
/^meas tran delay /            { edge = ($NF ~ /^rise/) ? "rise" : "fall" }

# Delay and output slew in ps from input slew in ps and load in fF, input
# charge of 2 fF (3 fF on EN) over the swing, supply charge of the load and
# 10 fC, leakage of 1 nA a state number
/^echo (point|state|charge) /  {
    charge = (pin == "EN" ? 3e-15 : 2e-15) * vdd * (rising ? -1 : 1)
    if ($2 == "point") {
        delay = 10 + 0.5 * slew + 2 * load + (edge == "rise" ? 5 : 0) + (pin == "EN" ? 3 : 0)
        settled = (edge == "rise") ? vdd - short : short
        printf "point %d %.9g %.9g %.9g %.9g %.9g\n", $3, scale * delay * 1e-12,
               (20 + 0.25 * slew + 4 * load) * 1e-12, -(load * 1e-15 * vdd + 1e-14), charge, settled
    } else if ($2 == "state") {
        printf "state %d %.9g %.9g\n", $3, ($3 + 1) * 1e-9, vdd * ($3 + 1) * 1e-9
    } else {
        printf "charge %d %.9g\n", $3, charge
    }
}
' "$2"
