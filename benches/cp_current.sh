#!/bin/bash
set -euo pipefail

: "${SIGNOFF_DIR:?}" "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}" "${SIGNOFF_VDD:?}"
cd "$SIGNOFF_DIR"
vdd=$SIGNOFF_VDD
deck=cp_current.sp
log=cp_current.log

cat > "$deck" <<EOF
* charge pump currents
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.option method=trap

* SUPPLY AND BIAS
Vdd vdd 0 $vdd
* ideal 10 uA sink in place of biasref, and its vmid
Iref ibias 0 10u
Vmid vmid 0 0.6

* CONTROL INPUTS THROUGH 1 KOHM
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
let at_mid = 24
let iup_mid = dc1.iup[at_mid]
let idn_mid = idn[at_mid]
let vmid_check = dc1.vsweep[at_mid]

echo figure vmid_check $&vmid_check
echo figure icp_up_ua $&iup_mid
echo figure icp_dn_ua $&idn_mid
echo figure mismatch_pct $&worst

* pump open, detector held in reset
alter Vdn dc=0
alter Vdnb dc=$vdd
alter Ven dc=0
op
let leak = i(vctrl)
echo figure leak_na $&leak
.endc
.end
EOF

ngspice -b "$deck" > "$log" 2>&1 || { echo "ngspice failed, see $SIGNOFF_DIR/$log" >&2; exit 1; }

awk -v logfile="$SIGNOFF_DIR/$log" '
  $1 == "figure" { value[$2] = $3 }
  END {
    if (!("vmid_check" in value) || value["vmid_check"] + 0 < 0.599 || value["vmid_check"] + 0 > 0.601) {
      print "sweep point is not 0.6 V, see " logfile > "/dev/stderr"; exit 1
    }
    n = split("icp_up_ua icp_dn_ua mismatch_pct leak_na", names, " ")
    scale["icp_up_ua"] = 1e6; scale["icp_dn_ua"] = 1e6; scale["mismatch_pct"] = 1; scale["leak_na"] = 1e9
    for (i = 1; i <= n; i++) {
      if (!(names[i] in value) || value[names[i]] !~ /^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$/) {
        print "missing " names[i] ", see " logfile > "/dev/stderr"; exit 1
      }
      printf "%s = %.4g\n", names[i], value[names[i]] * scale[names[i]]
    }
  }' "$log"
