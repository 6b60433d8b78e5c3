# BAND SOURCES
# bit_level CODE BIT prints the source level of one band bit
bit_level() {
    calc "$((($1 >> $2) & 1)) * $vdd"
}

# band_sources START HOLD CODE ... prints the BANDk fields of codes held in turn
band_sources() {
    local start=$1 hold=$2 bit code levels
    shift 2
    for bit in 0 1 2 3 4; do
        levels=()
        for code in "$@"; do
            levels+=("$(bit_level "$code" "$bit")")
        done
        echo "BAND$bit=$(pwl_steps "$start" "$hold" "${levels[@]}")"
    done
}

# PERIOD LAW AT THE CORNER
# Band b holds n + b half-unit legs, n the fixed legs, so its period is close to
# d0 + K(vctrl)/(n + b). Codes 4 and 28 at vdd/2 give d0 and K, and code 28 at 0.45 V gives the slope of K. A step across
# several bits upsets vbp and vbn for about 15 ns, so each step holds 22 ns and the last 10 ns
# are measured. period_law runs law.sp on the duty bench's deck and sets d0, k0 and slope.
period_law() {
    local template=$root/benches/duty/ring.sp mid start=10e-9 hold=22e-9 k from to period
    local codes=(4 28 28) volts bands
    mid=$(calc "$vdd/2")
    volts=("$mid" "$mid" 0.45)
    mapfile -t bands < <(band_sources "$start" "$hold" "${codes[@]}")
    write_deck "$template" law.sp "${bands[@]}" "VCTRL=$(pwl_steps "$start" "$hold" "${volts[@]}")" \
        "STOP=$(calc "$start + ${#codes[@]}*$hold")" "MAXSTEP=40p" "WAVE=law.txt"
    run_spice law law.txt

    echo "code vctrl period" > law_points.txt
    for k in "${!codes[@]}"; do
        from=$(calc "$start + $k*$hold + 12e-9")
        to=$(calc "$start + ($k + 1)*$hold")
        period=$(figure period_s freq law.txt "v(clk_out)" --from "$from" --to "$to" --level "$mid")
        echo "${codes[k]} ${volts[k]} $period" >> law_points.txt
    done

    # d0 and K0 from the codes at vdd/2, and the slope of K relative to K0
    read -r d0 k0 slope < <(awk -v mid="$mid" -v legs="$fixed_legs" '
        NR == 1 { next }
        $2 == mid { x = 1/(legs + $1); n++; sx += x; sy += $3; sxx += x*x; sxy += x*$3 }
        $1 == 28 { p[$2] = $3 }
        END {
            k = (n*sxy - sx*sy)/(n*sxx - sx*sx); d = (sy - k*sx)/n
            printf "%.6e %.6e %.6e\n", d, k, (p[mid] - p[0.45])*(legs + 28)/(mid - 0.45)/k
        }' law_points.txt)
    awk -v k="$k0" -v s="$slope" 'BEGIN { exit !(k > 0 && s < 0) }' ||
        fail "the period law did not fit (see $PWD/law_points.txt)"
}

# choose_setting HZ prints the band and vctrl for one frequency
choose_setting() {
    awk -v f="$1" -v d="$d0" -v k="$k0" -v s="$slope" -v mid="$(calc "$vdd/2")" -v legs="$fixed_legs" 'BEGIN {
        b = int(k/(1/f - d) - legs + 0.5)
        if (b < 0) b = 0
        if (b > 31) b = 31
        v = mid + ((1/f - d)*(legs + b)/k - 1)/s
        printf "%d %.4f\n", b, v
    }'
}

# check_setting HZ BAND VCTRL fails when vctrl falls outside the range the law was fitted on
check_setting() {
    awk -v v="$3" 'BEGIN { exit !(v >= 0.3 && v <= 0.9) }' ||
        fail "band $2 needs vctrl = $3 V for $1 Hz"
}
