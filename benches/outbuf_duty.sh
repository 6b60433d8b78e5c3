#!/bin/bash
set -euo pipefail

vdd=${SIGNOFF_VDD:?}
dir=${SIGNOFF_DIR:?}
root=$(pwd)
rtmeas=$root/build/bin/rtmeas

# KIT MODELS
# The kit's OSDI models load from a .spiceinit beside the decks, written here when the
# caller has not placed one.
if [[ ! -f $dir/.spiceinit ]]; then
    osdi=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.tech/ngspice/osdi
    {
        echo "set num_threads=1"
        echo "set ng_nomodcheck"
        for model in mosvar psp103 psp103_nqs r3_cmc; do echo "osdi $osdi/$model.osdi"; done
    } > "$dir/.spiceinit"
fi

# one run at the given frequency in MHz: writes NAME.dat and prints the supply power in uW
simulate() {
    local mhz=$1 name=$2
    local period
    period=$(awk -v f="$mhz" 'BEGIN { printf "%.6g", 1e3 / f }')

    cat > "$dir/$name.spice" <<EOF
outbuf duty testbench
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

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
wrdata $dir/$name.dat v(tap) v(clk_out)
quit
.endc
.end
EOF
    if ! (cd "$dir" && ngspice -b "$name.spice" > "$name.log" 2>&1); then
        echo "outbuf: ngspice failed, see $dir/$name.log" >&2
        return 2
    fi
    awk '$1 == "figure" && $2 == "power_uw" && $3 == "=" { print $4 }' "$dir/$name.log" | tail -n 1
}

# duty cycle of clk_out over the last ten cycles, at vdd/2
duty() {
    local mhz=$1 name=$2
    local from
    from=$(awk -v f="$mhz" 'BEGIN { printf "%.6g", 6e-6 / f }')
    "$rtmeas" duty "$dir/$name.dat" "v(clk_out)" --from "$from" \
        --level "$(awk -v v="$vdd" 'BEGIN { print v / 2 }')" | awk '$1 == "duty_pct" { print $2 }'
}

# RUNS
power_uw=$(simulate 600 duty_600) || exit 1
simulate 300 duty_300 > /dev/null || exit 1
duty_pct=$(duty 600 duty_600) || exit 1
duty_300_pct=$(duty 300 duty_300) || exit 1

# FIGURES
status=0
for name in duty_pct duty_300_pct power_uw; do
    value=${!name}
    if [[ ! $value =~ ^-?[0-9.]+([eE][-+]?[0-9]+)?$ ]]; then
        echo "outbuf: measure $name missing" >&2
        status=1
        continue
    fi
    echo "$name = $value"
done
exit $status
