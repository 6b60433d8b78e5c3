#!/bin/bash
set -euo pipefail
source "$(dirname "${BASH_SOURCE[0]}")/lib.sh"
bench_init divider

# one run: ndiv, input frequency in MHz, number of feedback periods, run name
simulate() {
    local ndiv=$1 mhz=$2 periods=$3 name=$4
    local period step start stop
    period=$(awk -v f="$mhz" 'BEGIN { printf "%.6g", 1e3 / f }')
    step=$(awk -v p="$period" 'BEGIN { printf "%.4g", p / 50 }')
    start=3
    stop=$(awk -v p="$period" -v n="$ndiv" -v k="$periods" -v s="$start" 'BEGIN { printf "%.4g", s + (k + 1.5) * n * p }')
    local bits=() bit
    for bit in 0 1 2 3; do
        if (( (ndiv >> bit) & 1 )); then bits+=(0); else bits+=("$vdd"); fi
    done

    cat > "$name.sp" <<EOF
divider testbench
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $cells

vsupply vdd 0 $vdd
vdrive vdrive 0 $vdd

* RING TAP
* clk sits high until the clock starts, as tap_div does while the ring is stopped, and the
* divider's first counted edge is the first rise of clk.
vsource source 0 pulse(0 $vdd ${start}n 50p 50p $(awk -v p="$period" 'BEGIN { print p / 2 - 0.05 }')n ${period}n)
xtap clk source vdrive 0 sg13g2_inv_2
cw_tap_div clk 0 10f

* CONTROLS
vndiv0 nin0 0 ${bits[0]}
vndiv1 nin1 0 ${bits[1]}
vndiv2 nin2 0 ${bits[2]}
vndiv3 nin3 0 ${bits[3]}
xndiv0 ndiv0 nin0 vdrive 0 sg13g2_inv_1
xndiv1 ndiv1 nin1 vdrive 0 sg13g2_inv_1
xndiv2 ndiv2 nin2 vdrive 0 sg13g2_inv_1
xndiv3 ndiv3 nin3 vdrive 0 sg13g2_inv_1

* div_sync is low at the first reference edge and high at the second
vsync syncin 0 pwl(0 $vdd 0.8n $vdd 0.9n 0)
xsync div_sync syncin vdrive 0 sg13g2_inv_1
vref refin 0 pwl(0 0 0.2n 0 0.5n $vdd 0.9n $vdd 1.2n 0 1.4n 0 1.7n $vdd)
rref refin ref_clk 1k
cw_ref_clk ref_clk 0 40f

xdivider clk ndiv0 ndiv1 ndiv2 ndiv3 div_sync ref_clk fb_clk vdd 0 divider

* LOAD
* detector flip-flop and controller counter clock
xdetector q1 q1n fb_clk q1n vdrive vdrive 0 sg13g2_dfrbp_1
xcounter q2 q2n fb_clk q2n vdrive vdrive 0 sg13g2_dfrbp_1
cw_fb_clk fb_clk 0 20f

.option method=trap
.control
set num_threads=1
save v(clk) v(fb_clk) v(xdivider.sync) i(vsupply)
tran ${step}n ${stop}n 0 ${step}n
set wr_singlescale
set wr_vecnames
wrdata $name.dat v(clk) v(fb_clk) v(xdivider.sync) i(vsupply)
quit
.endc
.end
EOF
    run_spice "$name" "$name.dat"
}

# clock periods between the start and the first feedback edge, then between feedback edges,
# printed one count a line
counts() {
    local name=$1 file=$1.dat
    local start
    start=$("$rtmeas" edges "$file" "v(xdivider.sync)" | awk '$1 == "edge" { print $2; exit }')
    [[ -n $start ]] || fail "the divider never left reset in $name"
    "$rtmeas" edges "$file" "v(clk)" --level "$(calc "$vdd / 2")" > "$name.clock"
    "$rtmeas" edges "$file" "v(fb_clk)" --level "$(calc "$vdd / 2")" > "$name.fb"
    awk -v start="$start" '
        FNR == NR { if ($1 == "edge") clock[++nclock] = $2; next }
        $1 == "edge" && $2 > start {
            count = 0
            for (i = 1; i <= nclock; i++) if (clock[i] > start && clock[i] < $2) count++
            print count
            start = $2
        }' "$name.clock" "$name.fb"
}

# number of wrong counts in a run that must show at least the given number of periods
errors() {
    local ndiv=$1 name=$2 periods=$3
    local list
    list=$(counts "$name") || return 2
    awk -v n="$ndiv" -v k="$periods" '
        { seen++; if ($1 != n) wrong++ }
        END { if (seen < k + 1) wrong += k + 1 - seen; print wrong + 0 }' <<< "$list"
}

# COUNT AT 600 MHZ
count_errors=0
for ndiv in 6 7 8 9 10 11 12; do
    simulate "$ndiv" 600 3 "count_$ndiv"
    wrong=$(errors "$ndiv" "count_$ndiv" 3)
    count_errors=$((count_errors + wrong))
done

# POWER AT 600 MHZ, N = 12
fb=$(awk '$1 == "edge" { print $2 }' count_12.fb | tail -n 4)
from=$(sed -n 1p <<< "$fb")
to=$(sed -n 4p <<< "$fb")
[[ -n $from && -n $to ]] || fail "too few feedback edges for the power window"
power_uw=$(awk -v a="$from" -v b="$to" -v v="$vdd" '
    NR > 1 && $1 >= a && $1 <= b {
        if (started) area += (($5 + last) / 2) * ($1 - time)
        started = 1; time = $1; last = $5
    }
    END { if (b > a) printf "%.4g", -area / (b - a) * v * 1e6 }' count_12.dat)

# HIGHEST INPUT FREQUENCY
# Steps of 25% from 600 MHz up to the first failure of N = 6, 8 or 12, then three halvings of
# that gap. N = 8 is added to the two ends of the range because its step from 7 to 8 ripples
# through all four stages, so it fails first.
passes() {
    local mhz=$1 ndiv wrong
    for ndiv in 8 12 6; do
        if (( mhz == 600 )); then
            wrong=$(errors "$ndiv" "count_$ndiv" 3) || return 2
        else
            simulate "$ndiv" "$mhz" 2 "fmax_${mhz}_$ndiv" || return 2
            wrong=$(errors "$ndiv" "fmax_${mhz}_$ndiv" 2) || return 2
        fi
        (( wrong == 0 )) || return 1
    done
}
low=0
high=600
while (( high <= 8000 )); do
    if passes "$high"; then
        low=$high
        high=$((high * 5 / 4))
    else
        (( $? == 1 )) || exit 1
        break
    fi
done
if (( low > 0 && high <= 8000 )); then
    for step in 1 2 3; do
        middle=$(((low + high) / 2))
        if passes "$middle"; then
            low=$middle
        else
            (( $? == 1 )) || exit 1
            high=$middle
        fi
    done
fi
f_max=$low

# FIGURES
[[ $power_uw =~ ^[0-9.]+([eE][-+]?[0-9]+)?$ ]] || fail "power measure missing"
echo "count_errors = $count_errors"
echo "f_max_mhz = $f_max"
echo "power_uw = $power_uw"
