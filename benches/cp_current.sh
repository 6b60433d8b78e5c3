#!/bin/bash
set -euo pipefail
source "$(dirname "${BASH_SOURCE[0]}")/lib.sh"
bench_init cp_current

# SWEEP
# 5 mV steps over the central 80% of the control range. The line figures are read near its ends
# and at its middle, each at a whole sweep point.
step=0.005
line_points=("$vctrl_inner_low" "$vctrl_mid" "$vctrl_inner_high")
indices=()
for point in "${line_points[@]}"; do
    indices+=("$(awk -v v="$point" -v l="$vctrl_low" -v s="$step" 'BEGIN { printf "%d", (v - l) / s + 0.5 }')")
done

cat > cp_current.sp <<DECK
* charge pump currents
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $root/benches/cp_pulse/bias.sp
.option method=trap

Vdd vdd 0 $vdd

* CONTROL THROUGH 1 KOHM
Vup up_src 0 0
Vupb up_b_src 0 $vdd
Vdn dn_src 0 0
Vdnb dn_b_src 0 $vdd
Ven cp_en_src 0 $vdd
Vpre preset_src 0 0
Rup up_src up 1k
Rupb up_b_src up_b 1k
Rdn dn_src dn 1k
Rdnb dn_b_src dn_b 1k
Ren cp_en_src cp_en 1k
Rpre preset_src preset 1k

* PUMP ON A HELD CONTROL VOLTAGE
Vctrl vctrl 0 $vctrl_mid
xcp up up_b dn dn_b cp_en preset vmid ibias vctrl vdd 0 cp
xlpf vctrl 0 lpf

.control
set num_threads=1

* up on, dn idle
alter Vup dc=$vdd
alter Vupb dc=0
dc Vctrl $vctrl_low $vctrl_high $step
let iup = i(vctrl)
let vsweep = v(vctrl)

* dn on, up idle
alter Vup dc=0
alter Vupb dc=$vdd
alter Vdn dc=$vdd
alter Vdnb dc=0
dc Vctrl $vctrl_low $vctrl_high $step
let idn = -i(vctrl)

let mismatch = 200*abs(dc1.iup - idn)/(dc1.iup + idn)
let worst = vecmax(mismatch)
echo mismatch_pct = \$&worst
let final = dc1.vsweep[length(dc1.vsweep) - 1]
echo sweep_end = \$&final

foreach point ${indices[*]}
  let at = dc1.vsweep[\$point]
  let up = 1e6*dc1.iup[\$point]
  let dn = 1e6*idn[\$point]
  echo vctrl_\$point = \$&at
  echo icp_up_\$point = \$&up
  echo icp_dn_\$point = \$&dn
end

* pump open with the detector held in reset
alter Vdn dc=0
alter Vdnb dc=$vdd
alter Ven dc=0
op
let leak = 1e9*i(vctrl)
echo leak_na = \$&leak

.endc
.end
DECK
run_spice cp_current

at=$(measured sweep_end cp_current.log)
awk -v v="$at" -v w="$vctrl_high" 'BEGIN { exit !(v > w - 1e-3 && v < w + 1e-3) }' ||
    fail "the sweep ended at $at V, not $vctrl_high V (see $PWD/cp_current.log)"
for k in 0 1 2; do
    at=$(measured "vctrl_${indices[k]}" cp_current.log)
    awk -v v="$at" -v w="${line_points[k]}" 'BEGIN { exit !(v > w - 1e-3 && v < w + 1e-3) }' ||
        fail "sweep point ${indices[k]} is at $at V, not ${line_points[k]} V (see $PWD/cp_current.log)"
done

echo "icp_up_ua = $(measured "icp_up_${indices[1]}" cp_current.log)"
echo "icp_dn_ua = $(measured "icp_dn_${indices[1]}" cp_current.log)"
echo "mismatch_pct = $(measured mismatch_pct cp_current.log)"
echo "leak_na = $(measured leak_na cp_current.log)"
for k in 0 1 2; do
    tag=$(vctrl_tag "${line_points[k]}")
    echo "icp_up_${tag}_ua = $(measured "icp_up_${indices[k]}" cp_current.log)"
    echo "icp_dn_${tag}_ua = $(measured "icp_dn_${indices[k]}" cp_current.log)"
done
echo "cp_current: $(cpu_seconds cp_current) s of CPU in ngspice" >&2
