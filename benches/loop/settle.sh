#!/bin/bash
set -euo pipefail
source "$(dirname "${BASH_SOURCE[0]}")/../lib.sh"

# settle.sh BAND VCTRL P0 P1 CKQ_NS SKEW_PS runs the settling run in $SIGNOFF_DIR from the loop
# bench's fit of the preset band (period = P0 + P1 vctrl), the retime clock-to-Q and the restart
# skew of level 6.
bench_init settle
(( $# == 6 )) || fail "usage: settle.sh BAND VCTRL P0 P1 CKQ_NS SKEW_PS"
band=$1 vctrl=$2 p0=$3 p1=$4 ckq_ns=$5 skew_ps=$6
level=$(calc "$vdd / 2")
# 100 cycles, 2 us, for two thirds of the CPU of 150. Over 150 cycles the error last left 50 ps
# of its final mean at 0.99 to 1.07 us at the three corners and ended at 31 to 49 ps (CI run of
# revision 36b48bb). The loop's slow tail still moves it after that. At tt (make
# loop-behavioural) 100 cycles ended at 53.0 ps with 51 cycles under 50 ps, and 80 cycles at
# 73.3 ps with 34, still falling by about 5 ps every 100 ns at 1.6 us.
cycles=100
limit_ps=50
phase_error_s=2.5e-9
first_edge_s=10e-9
period_s=20e-9

# VCOBIAS INPUT LOAD
write_deck "$root/benches/loop/vcobias_load.sp" vcobias_load.sp "VCTRL=$vctrl"
run_spice vcobias_load
vcobias_c=$(awk -v b="$(measured "imag(y_input)" vcobias_load.log)" 'BEGIN {
    c = b / (2 * 3.14159265358979 * 1e7); if (c <= 0) exit 1; printf "%.4e", c }') ||
    fail "vcobias's input capacitance is not positive"

# TOP WITH BEHAVIOURAL BLOCKS
# The analog top is copied with ring, vcobias and divider swapped for their behavioural forms.
# outbuf is left out, since nothing in the run reads clk_out. The taps' wire loads are dropped:
# on the behavioural ring's ideal sources they change nothing, and their truncation error held
# the time step to a few ps at every ring edge.
sed -e 's/^\.subckt rintile_analog /.subckt rintile_settle /' -e 's/^\.ends rintile_analog/.ends rintile_settle/' \
    -e '/^cw_tap_\(div\|out\) /d' \
    -e 's/^\(x[a-z_]* .* \)\(vcobias\|ring\|divider\)\( *\$.*\)\{0,1\}$/\1\2_behavioural\3/' \
    -e 's/^x[a-z_]* .* outbuf\( *\$.*\)\{0,1\}$/rclk_out clk_out vss 1meg/' "$root/circuits/rintile_analog.sp" > settle_top.sp
(( $(grep -c '^x.* [a-z]*_behavioural\b' settle_top.sp) == 3 )) && grep -q '^rclk_out ' settle_top.sp &&
    ! grep -q '^cw_tap_' settle_top.sp ||
    fail "circuits/rintile_analog.sp no longer places ring, vcobias, divider, outbuf and the tap loads as expected"

# REFERENCE
# Edges every 20 ns from 10 ns, and every edge after the first comes phase_error_s late.
stop_s=$(calc "$first_edge_s + $phase_error_s + $cycles * $period_s + 5e-9")
reference=$(reference_pwl phase 20e-9 "$phase_error_s" "$stop_s")

# SETTLING RUN
# A restart's first fb_clk edge comes N - 0.2 ring periods after the enable, so the divider's delay
# of the skew plus 0.2 periods puts it the restart skew after the N-th reference period at 600 MHz.
fields=()
for bit in 0 1 2 3 4; do
    fields+=("BAND$bit=$(( (band >> bit) & 1 ? 1 : 0 ))")
done
write_deck "$root/benches/loop/settle.sp" settle.sp "${fields[@]/%=1/=$vdd}" "TOP=$PWD/settle_top.sp" \
    "RING_P0=$p0" "RING_P1=$p1" "RETIME_CKQ=${ckq_ns}n" "DIVIDER_DELAY=$(calc "$skew_ps * 1e-12 + 0.2 / 600e6")" \
    "VCOBIAS_C=$vcobias_c" "REFERENCE=$reference" "VCTRL=$vctrl" "STOP=$stop_s" "MAXSTEP=33p" "WAVE=settle.txt"
run_spice settle settle.txt
last=$(awk 'END { print $1 }' settle.txt)
awk -v t="$last" -v s="$stop_s" 'BEGIN { exit !(t >= 0.999 * s) }' || fail "the settling run stopped at $last s"

# FIGURES
# From the first compared edge on, the last time the phase error at ref_clk and fb_clk was more
# than the limit away from its mean over the run's last 20 reference cycles, and the reference
# cycles since, which the lock_settling row holds to 10. The static error alone comes near the
# limit at ss_hot. lock_error_ps is the largest error over the last 20 reference cycles.
"$rtmeas" response settle.txt "v(ref_clk)" "v(fb_clk)" "v(vctrl)" --ratio 12 --from 24e-9 --level "$level" \
    > settle.csv || fail "rtmeas response failed on the settling run"
settled=$("$rtmeas" settle settle.txt "v(ref_clk)" "v(fb_clk)" --limit "${limit_ps}p" --settled 20 --from 24e-9 \
    --level "$level") || fail "rtmeas settle failed on the settling run"
window=$(calc "$stop_s - 5e-9 - 19.5 * $period_s")
last20=$("$rtmeas" settle settle.txt "v(ref_clk)" "v(fb_clk)" --limit "${limit_ps}p" --from "$window" --level "$level") ||
    fail "rtmeas settle failed on the last 20 cycles"
edges=$(awk '$1 == "edges" { print $2 }' <<< "$last20")
[[ $edges == 20 ]] || fail "the last window holds $edges reference edges, not 20"

echo "lock_error_ps and settle_*: settling run, ring, vcobias and divider behavioural, $cycles reference cycles from $(calc "$phase_error_s * 1e9") ns off"
echo "settle_cycles_under: reference cycles at the end with the phase error within ${limit_ps} ps of its mean over the last 20 cycles"
awk '$1 == "worst_ps" { printf "lock_error_ps = %.1f\n", ($2 < 0 ? -$2 : $2) }' <<< "$last20"
awk '$1 == "settled_mean_ps" { printf "settle_mean_ps = %.1f\n", $2 }' <<< "$settled"
awk '$1 == "last_over_s" { printf "settle_last_over_us = %.3f\n", $2 * 1e6 }' <<< "$settled"
echo "settle_cycles_under = $(awk '$1 == "cycles_under" { print $2 }' <<< "$settled")"
echo "settle_count_error = $(awk '$1 == "count_error" { print $2 }' <<< "$last20")"
echo "settle_vcobias_c_pf = $(calc "$vcobias_c * 1e12")"
echo "settling run: $(cpu_seconds settle) s of CPU"
