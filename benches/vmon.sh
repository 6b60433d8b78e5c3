#!/bin/bash
set -euo pipefail
source "$(dirname "${BASH_SOURCE[0]}")/lib.sh"
bench_init vmon

write_deck "$root/benches/vmon/ramp.sp" vmon.sp VDD="$vdd" HALF="$(calc "$vdd / 2")"
run_spice vmon vmon.txt
echo "vmon: $(cpu_seconds vmon) s of CPU in ngspice" >&2

# Each flag must switch exactly once each way over the ramp.
for flag in vhi vlo; do
    edges=$("$rtmeas" edges vmon.txt "v($flag)" --level "$(calc "$vdd / 2")") || fail "rtmeas found no $flag edge"
    [[ $(grep -c '^edge' <<< "$edges") -eq 1 ]] || fail "$flag did not rise exactly once"
    edges=$("$rtmeas" edges vmon.txt "v($flag)" --fall --level "$(calc "$vdd / 2")") || fail "rtmeas found no $flag edge"
    [[ $(grep -c '^edge' <<< "$edges") -eq 1 ]] || fail "$flag did not fall exactly once"
done

high_rise=$(measured high_rise_v vmon.log)
high_fall=$(measured high_fall_v vmon.log)
low_fall=$(measured low_fall_v vmon.log)
low_rise=$(measured low_rise_v vmon.log)
echo "high_rise_v = $high_rise"
echo "high_fall_v = $high_fall"
echo "low_fall_v = $low_fall"
echo "low_rise_v = $low_rise"
calc "1000 * (($high_rise - $high_fall) < ($low_rise - $low_fall) ? ($high_rise - $high_fall) : ($low_rise - $low_fall))" |
    awk '{ print "hysteresis_mv = " $1 }'
echo "current_ua = $(measured current_ua vmon.log)"
