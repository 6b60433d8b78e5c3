#!/bin/bash
set -euo pipefail

vdd=${SIGNOFF_VDD:?}
dir=${SIGNOFF_DIR:?}
deck=$dir/refbuf_bench.spice
log=$dir/refbuf_bench.log

# DECK
cat > "$deck" <<EOF
refbuf testbench
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include ${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* The load has a supply of its own, so the supply current is the block's alone.
vsupply vdd 0 $vdd
vload vddload 0 $vdd
vsource source 0 dc 0 pulse(0 $vdd 1n 0.5n 0.5n 9.5n 20n)
rsource source ref_in 1k

xrefbuf ref_in ref_clk retime_clk vdd 0 refbuf

* LOAD
* the detector's launch flip-flop and one more for margin on ref_clk, the two restart retime
* flip-flops on retime_clk
xff1 q1 qn1 ref_clk qn1 vddload vddload 0 sg13g2_dfrbp_1
xff2 q2 qn2 ref_clk qn2 vddload vddload 0 sg13g2_dfrbp_1
xff3 q3 qn3 retime_clk qn3 vddload vddload 0 sg13g2_dfrbp_1
xff4 q4 qn4 retime_clk qn4 vddload vddload 0 sg13g2_dfrbp_1
* controller clock tree input
xtree tree ref_clk vddload 0 sg13g2_buf_4
ctree tree 0 20f
* wire estimates as in the analog top
cw_ref_clk ref_clk 0 40f
cw_retime_clk retime_clk 0 20f

.option method=trap
.control
set num_threads=1
tran 5p 50n 0 5p
meas tran t_in when v(ref_in)=$vdd/2 rise=2
meas tran t_out when v(ref_clk)=$vdd/2 rise=2
meas tran t_retime when v(retime_clk)=$vdd/2 rise=2
meas tran t_fall when v(ref_clk)=$vdd/2 fall=2
meas tran t_next when v(ref_clk)=$vdd/2 rise=3
meas tran t_10 when v(ref_clk)=$vdd*0.1 rise=2
meas tran t_90 when v(ref_clk)=$vdd*0.9 rise=2
meas tran i_avg avg i(vsupply) from=t_out to=t_next
let delay_ps = (t_out - t_in)*1e12
let retime_lead_ps = (t_out - t_retime)*1e12
let rise_ps = (t_90 - t_10)*1e12
let duty_pct = (t_fall - t_out)/(t_next - t_out)*100
let power_uw = -i_avg*$vdd*1e6
echo "figure delay_ps = \$&delay_ps"
echo "figure retime_lead_ps = \$&retime_lead_ps"
echo "figure rise_ps = \$&rise_ps"
echo "figure duty_pct = \$&duty_pct"
echo "figure power_uw = \$&power_uw"

dc vsource 0 $vdd 1m
meas dc v_up when v(ref_clk)=$vdd/2 rise=1
set threshold_up = "\$&v_up"
dc vsource $vdd 0 -1m
meas dc v_down when v(ref_clk)=$vdd/2 fall=1
let hysteresis_mv = (\$threshold_up - v_down)*1e3
echo "figure hysteresis_mv = \$&hysteresis_mv"
quit
.endc
.end
EOF

# RUN
cd "$dir"
if ! ngspice -b "$deck" > "$log" 2>&1; then
    echo "refbuf: ngspice failed, see $log" >&2
    exit 1
fi

# FIGURES
status=0
for name in delay_ps retime_lead_ps rise_ps hysteresis_mv duty_pct power_uw; do
    value=$(awk -v n="$name" '$1 == "figure" && $2 == n && $3 == "=" { print $4 }' "$log" | tail -n 1)
    if [[ ! $value =~ ^-?[0-9.]+([eE][-+]?[0-9]+)?$ ]]; then
        echo "refbuf: measure $name missing, see $log" >&2
        status=1
        continue
    fi
    echo "$name = $value"
done
exit $status
