#!/bin/bash
set -euo pipefail
source "$(dirname "${BASH_SOURCE[0]}")/lib.sh"
bench_init cp_current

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
Vctrl vctrl 0 0.6
xcp up up_b dn dn_b cp_en preset vmid ibias vctrl vdd 0 cp
xlpf vctrl 0 lpf

.control
set num_threads=1

* up on, dn idle
alter Vup dc=$vdd
alter Vupb dc=0
dc Vctrl 0.36 0.84 0.01
let iup = i(vctrl)
let vsweep = v(vctrl)

* dn on, up idle
alter Vup dc=0
alter Vupb dc=$vdd
alter Vdn dc=$vdd
alter Vdnb dc=0
dc Vctrl 0.36 0.84 0.01
let idn = -i(vctrl)

let mismatch = 200*abs(dc1.iup - idn)/(dc1.iup + idn)
let worst = vecmax(mismatch)
echo mismatch_pct = \$&worst

* Sweep points 4, 24 and 44 are 0.40, 0.60 and 0.80 V.
foreach point 4 24 44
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

for point in 4 24 44; do
    at=$(measured vctrl_$point cp_current.log)
    awk -v v="$at" -v p=$point 'BEGIN { exit !(v > 0.36 + p * 0.01 - 1e-3 && v < 0.36 + p * 0.01 + 1e-3) }' ||
        fail "sweep point $point is at $at V (see $PWD/cp_current.log)"
done

echo "icp_up_ua = $(measured icp_up_24 cp_current.log)"
echo "icp_dn_ua = $(measured icp_dn_24 cp_current.log)"
echo "mismatch_pct = $(measured mismatch_pct cp_current.log)"
echo "leak_na = $(measured leak_na cp_current.log)"
for point in 4 24 44; do
    tag=$(printf '%03d' $(( 36 + point )))
    echo "icp_up_${tag}_ua = $(measured icp_up_$point cp_current.log)"
    echo "icp_dn_${tag}_ua = $(measured icp_dn_$point cp_current.log)"
done
echo "cp_current: $(cpu_seconds cp_current) s of CPU in ngspice" >&2
