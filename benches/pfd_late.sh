#!/bin/bash
set -euo pipefail
source "$(dirname "${BASH_SOURCE[0]}")/lib.sh"
bench_init pfd_late
half=$(calc "$vdd / 2")

# STIMULUS PLAN
# 50 MHz reference with its first rising edge at 20 ns. Each run starts with two cycles at zero
# offset, then steps the offset with ref leading and then with fb leading, each side from its
# smallest offset up. A sweep run takes one cycle per offset, from 0.1 to 1.9 ns in 200 ps steps
# and then 2.0 ns, and finds where late switches on each side. The steps below 0.5 ns keep a
# window that is far too short measurable. The zero-error point follows 2.0 ns of lead, so late
# must clear on the narrowest pulse. A second run then takes one cycle at each 50 ps step across
# the sweep's bracket, ends included, with the zero-error point between its sides, and gives the
# threshold. Each side must start with late low, as in the sweep, because late can stay high on
# a pulse just under the threshold: at ff_cold a lag side that followed the lead side's last point
# kept late high 25 ps under it.
# With the argument coarse (the loop model's fit) the sweep runs from 0.5 to 1.6 ns in 100 ps
# steps, then 1.8 and 2.0 ns, and its bracket gives the threshold within 50 ps, with no second run.
resolution=${1:-fine}
[[ $resolution == fine || $resolution == coarse ]] || fail "fine or coarse, not $resolution"
period=20
first=20
edge=0.1
sweep_steps="$(seq -s ' ' 2 4 38) 40"
[[ $resolution == fine ]] || sweep_steps="$(seq -s ' ' 10 2 32) 36 40"

# make_plan CYCLES ZERO offset|kind LEAD LAG prints the plan of one run, with CYCLES cycles at
# each offset of LEAD and of LAG (counts of 50 ps), and at ZERO between them unless it is empty.
make_plan() {
  awk -v n="$1" -v zero="$2" -v what="$3" -v lead="$4" -v lag="$5" '
    function emit(value, kind,   c) { for (c = 1; c <= n; c++) printf " %s", (what == "kind" ? kind : value) }
    BEGIN {
      printf (what == "kind" ? "start start" : "0 0")
      count = split(lead, steps, " ")
      for (k = 1; k <= count; k++) emit(sprintf("%.2f", steps[k] / 20), "lead")
      if (zero != "") emit(sprintf("%.4f", zero), "zero")
      count = split(lag, steps, " ")
      for (k = 1; k <= count; k++) emit(sprintf("%.2f", -steps[k] / 20), "lag")
    }'
}
plan=$(make_plan 1 0 offset "$sweep_steps" "$sweep_steps")

pwl() {
  # rising edge at every reference edge, moved by the cycle offset for fb
  awk -v name="$1" -v f=$first -v p=$period -v e=$edge -v v="$vdd" -v plan="$plan" -v n="$2" 'BEGIN {
    split(plan, s, " ")
    printf "+ 0 0"
    for (k = 1; k <= n; k++) {
      t = f + (k - 1) * p + (name == "fb" ? s[k] : 0)
      printf "\n+ %.4fn 0 %.4fn %s %.4fn %s %.4fn 0", t, t + e, v, t + p / 2, v, t + p / 2 + e
    }
    printf "\n"
  }'
}

# The operating point skips its first direct iteration (noopiter), because at ss, -40 C and 1.14 V
# that iteration takes biasref to NaN and the stepping after it fails.
common() {
  cat <<EOF
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $root/benches/cp_pulse/bias.sp
.option method=trap noopiter

Vdd vdd 0 $vdd
Vctrl vctrl 0 $vctrl_mid

* CONTROL THROUGH 1 KOHM
Ven en_src 0 pwl(0 0 5n 0 5.1n $vdd)
Ren en_src cp_en 1k
Vpre pre_src 0 0
Rpre pre_src preset 1k

* DETECTOR AND ITS PUMP
Vref ref_src 0 pwl(
$(pwl ref "$1"))
Vfb fb_src 0 pwl(
$(pwl fb "$1"))
Rref ref_src ref_clk 1k
Rfb fb_src fb_clk 1k
xpfd ref_clk fb_clk cp_en up up_b dn dn_b late vdd 0 pfd
xcp up up_b dn dn_b cp_en preset vmid ibias vctrl vdd 0 cp

* TOP-LEVEL WIRE LOADS
cw_ref_clk ref_clk 0 40f
cw_fb_clk fb_clk 0 20f
cw_up up 0 10f
cw_up_b up_b 0 10f
cw_dn dn 0 10f
cw_dn_b dn_b 0 10f
EOF
}

# pulse_run prints the transient of both decks below and its measures of the first reference edge
# and the first up and dn pulse after 35 ns.
pulse_run() {
    cat <<EOF
.option reltol=1e-4
.tran 10p 55n 0 20p
.control
set num_threads=1
run
meas tran ref_edge when v(ref_clk)=$half rise=1 td=35n
meas tran up_rise when v(up)=$half rise=1 td=35n
meas tran dn_rise when v(dn)=$half rise=1 td=35n
meas tran up_fall when v(up)=$half fall=1 td=35n
meas tran dn_fall when v(dn)=$half fall=1 td=35n
EOF
}

# DELAYS AT ZERO OFFSET
# The first two cycles of the plan run with tight tolerances. A plain kit flip-flop on the same
# reference, loaded by a flip-flop clock and an inverter like ck_ref, gives the clock-to-Q that
# the loop model uses for the controller's outputs. The reset overlap is the time up and dn are
# both high.
cat > pfd_delay.sp <<EOF
* detector delays at zero offset
$(common 2)
Vrd rd_src 0 pwl(0 0 30n 0 30.1n $vdd)
Rrd rd_src rd 1k
Xrt rt rt_n ref_clk rd cp_en vdd 0 sg13g2_dfrbp_1
Xrtl rt_l1 rt_l2 rt vdd cp_en vdd 0 sg13g2_dfrbp_1
Xrti rt_l3 rt vdd 0 sg13g2_inv_1

$(pulse_run)
meas tran ckref_edge when v(xpfd.ck_ref)=$half rise=1 td=35n
meas tran ckfb_edge when v(xpfd.ck_fb)=$half rise=1 td=35n
meas tran retime_edge when v(rt)=$half rise=1 td=35n
let ckref_delay = 1e9*(ckref_edge - ref_edge)
let retime_delay = 1e9*(retime_edge - ref_edge)
let skew = 1e9*(ckfb_edge - ckref_edge)
let last_rise = up_rise
if dn_rise > up_rise
  let last_rise = dn_rise
end
let first_fall = up_fall
if dn_fall < up_fall
  let first_fall = dn_fall
end
let overlap = 1e9*(first_fall - last_rise)
echo figure ck_ref_delay_ns \$&ckref_delay
echo figure retime_ckq_ns \$&retime_delay
echo figure reset_pulse_ns \$&overlap
echo figure zero_offset_error_ns \$&skew
.endc
.end
EOF
run_spice pfd_delay
awk '$1 == "figure" { print $2, $3 }' pfd_delay.log > pfd_late.figures
skew=$(awk '$1 == "zero_offset_error_ns" { print $2 }' pfd_late.figures)
[[ "$skew" =~ ^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$ ]] || fail "zero-offset error not measured (see $PWD/pfd_delay.log)"

# PULSE WIDTHS AT ZERO PHASE ERROR
# fb_clk gets the wire load of ref_clk here, so both pins see the same edge at the same time and
# up and dn differ only by the detector's own paths. The launch flip-flops' clock-to-Q moves with
# the edge rate at the pin, so aligning the crossings of two different edges would not do. The
# loop model's fit reads no width, so the coarse bench leaves this run out.
if [[ $resolution == fine ]]; then
cat > pfd_widths.sp <<EOF
* detector pulse widths with aligned clocks
$(common 2)
cw_fb_clk_match fb_clk 0 20f

$(pulse_run)
meas tran fb_edge when v(fb_clk)=$half rise=1 td=35n
let up_width = 1e9*(up_fall - up_rise)
let dn_width = 1e9*(dn_fall - dn_rise)
let difference = 1e3*abs(up_width - dn_width)
let residual = 1e12*abs(fb_edge - ref_edge)
echo figure up_width_ns \$&up_width
echo figure dn_width_ns \$&dn_width
echo figure width_difference_ps \$&difference
echo figure pin_residual_ps \$&residual
.endc
.end
EOF
run_spice pfd_widths
awk '$1 == "figure" { print $2, $3 }' pfd_widths.log >> pfd_late.figures
awk '$1 == "pin_residual_ps" { found = 1; aligned = ($2 < 0.5) } END { exit !(found && aligned) }' pfd_late.figures ||
  fail "ref_clk and fb_clk were not aligned (see $PWD/pfd_widths.log)"
fi

# OFFSET RUNS
# The detector phase error of each point is its source offset plus the error measured at zero
# offset, because the paths from the sources to ck_ref and ck_fb do not change with the offset.
# offset_run NAME CYCLES ZERO LEAD LAG writes NAME.sp on the plan of make_plan, runs it and keeps
# that plan in NAME.plan and NAME.kinds.
offset_run() {
  local name=$1 cycles=$2 zero=$3 lead=$4 lag=$5 count stop
  plan=$(make_plan "$cycles" "$zero" offset "$lead" "$lag")
  make_plan "$cycles" "$zero" kind "$lead" "$lag" > "$name.kinds"
  echo "$plan" > "$name.plan"
  count=$(wc -w <<< "$plan")
  stop=$(awk -v f=$first -v p=$period -v n="$count" 'BEGIN { print f + n * p }')
  cat > "$name.sp" <<EOD
* pfd lock window
$(common "$count")

.save v(late)
* A tight truncation error is needed here, because the default moves the threshold by 0.1 ns.
.option trtol=1
.tran 10p ${stop}n 0 200p
.control
set num_threads=1
run
wrdata $name.txt v(late)
.endc
.end
EOD
  run_spice "$name" "$name.txt"
}

# THRESHOLDS
# thresholds NAME CYCLES prints 'SIDE LOW HIGH LOW_STEP HIGH_STEP' for each side of run NAME: the
# largest error that leaves late low and the smallest that sets it, in ns, and their offsets in
# counts of 50 ps. late of each point is read 14 ns after the reference edge of its last cycle. A
# side where late does not switch exactly once is left out, and late must clear at zero error.
thresholds() {
  awk -v f=$first -v p=$period -v h="$half" -v plan="$(cat "$1.plan")" -v kinds="$(cat "$1.kinds")" -v cyc="$2" \
    -v skew="$skew" '
  BEGIN { n = split(plan, shift, " "); split(kinds, kind, " "); k = 1 }
  {
    t = $1 * 1e9
    while (k <= n && t >= f + (k - 1) * p + 14) { late_at[k] = ($2 > h); k++ }
  }
  END {
    lo["lead"] = -1; hi["lead"] = -1; lo["lag"] = -1; hi["lag"] = -1
    for (j = 2 + cyc; j <= n; j += cyc) {
      if (!(j in late_at)) { print "late not sampled in cycle " j > "/dev/stderr"; exit 1 }
      x = kind[j]
      if (x == "zero") {
        if (late_at[j]) { print "late does not clear at zero phase error" > "/dev/stderr"; exit 1 }
        continue
      }
      err = shift[j] + skew
      mag = err < 0 ? -err : err
      step = int((shift[j] < 0 ? -shift[j] : shift[j]) * 20 + 0.5)
      if (kind[j - cyc] == x && late_at[j] != late_at[j - cyc]) flips[x]++
      if (!late_at[j] && mag > lo[x]) { lo[x] = mag; lo_step[x] = step }
      if (late_at[j] && (hi[x] < 0 || mag < hi[x])) { hi[x] = mag; hi_step[x] = step }
    }
    for (x in lo)
      if (flips[x] == 1 && lo[x] >= 0 && hi[x] > lo[x]) print x, lo[x], hi[x], lo_step[x], hi_step[x]
  }' "$1.txt"
}

negative_skew=$(awk -v s="$skew" 'BEGIN { print -s }')
offset_run pfd_late 1 "$negative_skew" "$sweep_steps" "$sweep_steps"
thresholds pfd_late 1 > sweep.txt || fail "the sweep could not be read (see $PWD/pfd_late.txt)"
final=pfd_late
if [[ $resolution == fine ]]; then
  for side in lead lag; do
    read -r low_step high_step < <(awk -v x=$side '$1 == x { print $4, $5 }' sweep.txt) ||
      fail "late does not switch exactly once with $side in the sweep (see $PWD/pfd_late.txt)"
    declare "${side}_steps=$(seq -s ' ' "$low_step" "$high_step")"
  done
  offset_run pfd_refine 1 "$negative_skew" "$lead_steps" "$lag_steps"
  final=pfd_refine
fi
thresholds "$final" 1 | awk '{ print "late_threshold_" $1 "_ns", ($2 + $3) / 2 }' >> pfd_late.figures ||
  fail "the thresholds could not be read (see $PWD/$final.txt)"
cpu="$(cpu_seconds pfd_delay) and $(cpu_seconds pfd_late)"
[[ $resolution == coarse ]] || cpu="$(cpu_seconds pfd_delay), $(cpu_seconds pfd_widths), $(cpu_seconds pfd_late) and $(cpu_seconds pfd_refine)"
echo "pfd_late: $cpu s of CPU in ngspice" >&2

# Every figure must be present and numeric, or the bench fails.
names="late_threshold_lead_ns late_threshold_lag_ns reset_pulse_ns ck_ref_delay_ns retime_ckq_ns"
[[ $resolution == coarse ]] || names="$names up_width_ns dn_width_ns width_difference_ps"
status=0
for name in $names; do
  value=$(awk -v n="$name" '$1 == n { print $2 }' pfd_late.figures)
  if [[ "$value" =~ ^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$ ]]; then
    printf '%s = %.3f\n' "$name" "$value"
  else
    echo "pfd_late: missing $name (see $PWD/pfd_late.log and pfd_delay.log)" >&2
    status=1
  fi
done
exit $status
