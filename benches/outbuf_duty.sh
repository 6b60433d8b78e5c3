#!/bin/bash
set -euo pipefail
source "$(dirname "${BASH_SOURCE[0]}")/lib.sh"
bench_init outbuf_duty

# one run at the given frequency in MHz: writes NAME.dat and prints the supply power in uW
simulate() {
    local mhz=$1 name=$2
    local period
    period=$(awk -v f="$mhz" 'BEGIN { printf "%.6g", 1e3 / f }')

    cat > "$name.sp" <<EOF
outbuf duty testbench
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $cells

vsupply vdd 0 $vdd
vdrive vdrive 0 $vdd

* TAP-LIKE INPUT
* A kit inverter with 25 fF on its output gives 150 to 300 ps edges, as a current-starved
* ring stage does. The capacitor includes the tap's own 10 fF of wire. The source's low time
* is 18 ps longer than half a period because the inverter rises that much slower than it
* falls, which leaves the tap itself at 50% at tt.
vsource source 0 pulse($vdd 0 0.3n 100p 100p $(awk -v p="$period" 'BEGIN { print p / 2 - 0.1 + 0.018 }')n ${period}n)
xtap tap source vdrive 0 sg13g2_inv_1
ctap_edge tap 0 25f

venable enable_in 0 0
xenable clk_en enable_in vdrive 0 sg13g2_inv_1

xoutbuf tap clk_en clk_out vdd 0 outbuf

* LOAD
cw_clk_out clk_out 0 100f
xroot root clk_out vdrive 0 sg13g2_buf_16

.option method=trap
.control
set num_threads=1
save v(tap) v(clk_out) i(vsupply)
tran $(awk -v p="$period" 'BEGIN { print p / 100 }')n $(awk -v p="$period" 'BEGIN { print p * 16 }')n
meas tran supply avg i(vsupply) from=$(awk -v p="$period" 'BEGIN { print p * 6 }')n to=$(awk -v p="$period" 'BEGIN { print p * 16 }')n
let power_uw = -supply * $vdd * 1e6
echo "figure power_uw = \$&power_uw"
set wr_singlescale
set wr_vecnames
wrdata $name.dat v(tap) v(clk_out)
quit
.endc
.end
EOF
    run_spice "$name" "$name.dat"
    awk '$1 == "figure" && $2 == "power_uw" && $3 == "=" { print $4 }' "$name.log" | tail -n 1
}

# duty cycle of clk_out over the last ten cycles, at vdd/2
duty() {
    local mhz=$1 name=$2
    local from
    from=$(awk -v f="$mhz" 'BEGIN { printf "%.6g", 6e-6 / f }')
    "$rtmeas" duty "$name.dat" "v(clk_out)" --from "$from" \
        --level "$(awk -v v="$vdd" 'BEGIN { print v / 2 }')" | awk '$1 == "duty_pct" { print $2 }'
}

# RUNS
power_uw=$(simulate 600 duty_600)
simulate 300 duty_300 > /dev/null
duty_pct=$(duty 600 duty_600)
duty_300_pct=$(duty 300 duty_300)

# FIGURES
for name in duty_pct duty_300_pct power_uw; do
    [[ ${!name} =~ ^-?[0-9.]+([eE][-+]?[0-9]+)?$ ]] || fail "measure $name missing"
done
for name in duty_pct duty_300_pct power_uw; do
    echo "$name = ${!name}"
done
