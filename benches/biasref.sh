#!/bin/bash
set -euo pipefail

vdd=${SIGNOFF_VDD:?}
dir=${SIGNOFF_DIR:?}
deck=$dir/biasref_bench.spice
log=$dir/biasref_bench.log

# DECK
# Three copies share the deck: one on a steady supply for the operating point and the
# supply sweeps, and two whose supplies ramp from 0 V in 1 us and in 10 us.
cat > "$deck" <<EOF
biasref testbench
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* PUMP INPUT AND PRESET PATH
.subckt biasref_load ibias vmid supply vss
* copy of the pump's input: rail device, diode and the gates of its mirrors
xrail rail vss supply supply sg13_lv_pmos w=16u l=0.13u ng=4
xdiode ibias ibias rail supply sg13_lv_pmos w=40u l=2u ng=4
xmirrors supply ibias supply supply sg13_lv_pmos w=160u l=2u ng=16
* preset transmission gate, held on through start-up
xpresetn vmid supply vctrl vss sg13_lv_nmos w=2u l=0.3u
xpresetp vmid vss vctrl supply sg13_lv_pmos w=1u l=0.3u
xfilter vctrl filter vss rppd w=1u l=53.6u
xc1 filter vss cap_cmim w=163u l=163u
xc2 vctrl vss cap_cmim w=28u l=28u
* follower gate of the oscillator bias
xfollower vss vmid vss vss sg13_lv_nmos w=100u l=1u ng=10
cw_vmid vmid vss 20f
cw_ibias ibias vss 20f
.ends biasref_load

* The loads have supplies of their own, so the supply current is the block's alone.
vsteady steady 0 $vdd
vfast fast 0 pwl(0 0 100n 0 1.1u $vdd)
vslow slow 0 pwl(0 0 100n 0 10.1u $vdd)
vsteady_load steady_load 0 $vdd
vfast_load fast_load 0 pwl(0 0 100n 0 1.1u $vdd)
vslow_load slow_load 0 pwl(0 0 100n 0 10.1u $vdd)

xsteady ibias_steady vmid_steady steady 0 biasref
vprobe_steady load_steady ibias_steady 0
xload_steady load_steady vmid_steady steady_load 0 biasref_load

xfast ibias_fast vmid_fast fast 0 biasref
vprobe_fast load_fast ibias_fast 0
xload_fast load_fast vmid_fast fast_load 0 biasref_load

xslow ibias_slow vmid_slow slow 0 biasref
vprobe_slow load_slow ibias_slow 0
xload_slow load_slow vmid_slow slow_load 0 biasref_load

.option method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8

op
let ibias_ua = i(vprobe_steady)*1e6
let vmid_v = v(vmid_steady)
let power_uw = -i(vsteady)*$vdd*1e6
echo "figure ibias_ua = \$&ibias_ua"
echo "figure vmid_v = \$&vmid_v"
echo "figure power_uw = \$&power_uw"

dc vsteady 0 $vdd 0.01
wrdata $dir/biasref_sweep_up.txt i(vprobe_steady)
dc vsteady $vdd 0 -0.01
wrdata $dir/biasref_sweep_down.txt i(vprobe_steady)

tran 10n 30u 0 10n
wrdata $dir/biasref_startup.txt v(fast) i(vprobe_fast) v(slow) i(vprobe_slow)
quit
.endc
.end
EOF

# RUN
cd "$dir"
rm -f biasref_sweep_up.txt biasref_sweep_down.txt biasref_startup.txt
if ! ngspice -b "$deck" > "$log" 2>&1; then
    echo "biasref: ngspice failed, see $log" >&2
    exit 1
fi
for file in biasref_sweep_up.txt biasref_sweep_down.txt biasref_startup.txt; do
    if [[ ! -s $file ]]; then
        echo "biasref: $file not written, see $log" >&2
        exit 1
    fi
done

figure() {
    awk -v n="$1" '$1 == "figure" && $2 == n && $3 == "=" { print $4 }' "$log" | tail -n 1
}
number='^-?[0-9.]+([eE][-+]?[0-9]+)?$'

ibias_ua=$(figure ibias_ua)
vmid_v=$(figure vmid_v)
power_uw=$(figure power_uw)
for value in "$ibias_ua" "$vmid_v" "$power_uw"; do
    if [[ ! $value =~ $number ]]; then
        echo "biasref: operating point figure missing, see $log" >&2
        exit 1
    fi
done

# UNIQUE OPERATING POINT
# The upward sweep starts from the zero-current solution and must meet the downward one.
if ! awk -v tolerance="$(awk -v i="$ibias_ua" 'BEGIN { print 0.02e-6*i }')" '
    FNR == 1 { next }
    { key = int($1*100 + 1000.5) - 1000 }
    FNR == NR { up[key] = $2; next }
    {
        if (!(key in up)) { missing = 1; next }
        difference = up[key] - $2
        if (difference < 0) difference = -difference
        if (difference > tolerance) { printf "biasref: sweeps differ by %g A at %.2f V\n", difference, key/100 > "/dev/stderr"; bad = 1 }
        matched++
    }
    END { exit (bad || missing || matched < 10) }
' biasref_sweep_up.txt biasref_sweep_down.txt; then
    echo "biasref: operating point is not unique over the supply sweep" >&2
    exit 1
fi

# START-UP
# Time from the supply reaching 90% to the last sample outside 5% of the operating point.
startup_us=$(awk -v vdd="$vdd" -v final="$ibias_ua" '
    FNR == 1 { next }
    {
        for (ramp = 0; ramp < 2; ramp++) {
            supply = $(2 + 2*ramp); current = $(3 + 2*ramp)*1e6
            if (!(ramp in t90) && supply >= 0.9*vdd) t90[ramp] = $1
            error = current - final
            if (error < 0) error = -error
            if (error > 0.05*final) last[ramp] = $1
        }
        end = $1
    }
    END {
        worst = 0
        for (ramp = 0; ramp < 2; ramp++) {
            if (!(ramp in t90)) exit 1
            settle = (ramp in last) ? last[ramp] - t90[ramp] : 0
            if (settle < 0) settle = 0
            if (last[ramp] == end) settle = end - t90[ramp]
            if (settle > worst) worst = settle
        }
        printf "%.4g\n", worst*1e6
    }
' biasref_startup.txt) || { echo "biasref: start-up run incomplete" >&2; exit 1; }

echo "ibias_ua = $ibias_ua"
echo "vmid_v = $vmid_v"
echo "startup_us = $startup_us"
echo "power_uw = $power_uw"
