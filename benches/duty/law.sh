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
# d0 + K(vctrl)/(n + b). Codes 28 and 4 at vdd/2 give d0 and K, and code 28 at 0.45 V gives the
# slope of K. Each code runs from the ring's start at 4 ns and is read from 20 ns. The ring settles
# faster from a start than after a step of vctrl (30 to 50 ns) or of the band (over 20 ns, with a
# slow tail), so each code has a run of its own. period_law runs law_28.sp, law_4.sp and
# law_low.sp on the duty bench's deck and sets d0, k0 and slope.
law_runs=(law_28 law_4 law_low)
period_law() {
    local template=$root/benches/duty/ring.sp mid codes=(28 4 28) volts stops=(25e-9 33e-9 25e-9) k bands
    mid=$(calc "$vdd/2")
    volts=("$mid" "$mid" 0.45)

    echo "code vctrl period" > law_points.txt
    for k in "${!law_runs[@]}"; do
        mapfile -t bands < <(band_sources 0 1 "${codes[k]}")
        write_deck "$template" "${law_runs[k]}.sp" "${bands[@]}" "VCTRL=${volts[k]}" "STOP=${stops[k]}" "MAXSTEP=40p" \
            "WAVE=${law_runs[k]}.txt"
        run_spice "${law_runs[k]}" "${law_runs[k]}.txt"
        echo "${codes[k]} ${volts[k]} $(figure period_s freq "${law_runs[k]}.txt" "v(clk_out)" --from 20e-9 \
            --to "${stops[k]}" --level "$mid")" >> law_points.txt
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

law_cpu() {
    awk '{ s += $1 + $2 } END { printf "%.1f", s }' "${law_runs[@]/%/.cpu}"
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
