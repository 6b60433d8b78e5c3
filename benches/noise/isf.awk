FNR == NR { kick[$1] = $2; kicks++; next }
$1 == "plus" { plus[$2 " " $3, $4] = $5; count_plus[$2 " " $3] = $4 }
$1 == "minus" { minus[$2 " " $3, $4] = $5; count_minus[$2 " " $3] = $4 }

END {
    # EDGE COUNTS
    for (s in count_plus) {
        if (count_plus[s] != count_minus[s]) {
            print "the runs differ in their count of " s " edges" > "/dev/stderr"
            exit 1
        }
    }

    # WINDOWS
    # Window k runs from half a period after kick k to the next kick, and window -1 is the
    # period before the first kick.
    kick[-1] = kick[0] - 1.5 * period
    kick[kicks] = stop
    for (k = -1; k < kicks; k++) { sum[k] = 0; n[k] = 0; low[k] = 1; high[k] = -1 }
    for (s in count_plus) {
        for (i = 1; i <= count_plus[s]; i++) {
            middle = (plus[s, i] + minus[s, i]) / 2
            half = (plus[s, i] - minus[s, i]) / 2
            for (k = -1; k < kicks; k++) {
                if (middle >= kick[k] + 0.5 * period && middle <= kick[k + 1] - 15e-12) {
                    sum[k] += half; n[k]++
                    if (half < low[k]) low[k] = half
                    if (half > high[k]) high[k] = half
                }
            }
        }
    }
    for (k = -1; k < kicks; k++) {
        if (n[k] < 2) {
            print "window " k " holds " n[k] " edges" > "/dev/stderr"
            exit 1
        }
        shift[k] = sum[k] / n[k]
    }

    # PHASE AND ADVANCE
    # A positive kick that makes the edges earlier counts as a positive sensitivity. The
    # phase is taken after the last rising edge of tap_out before the kick.
    s = "tap_out rise"
    for (k = 0; k < kicks; k++) {
        edge = -1
        for (i = 1; i <= count_plus[s]; i++) {
            middle = (plus[s, i] + minus[s, i]) / 2
            if (middle < kick[k]) edge = middle
        }
        if (edge < 0) {
            print "no rising edge of tap_out before kick " k > "/dev/stderr"
            exit 1
        }
        phase = (kick[k] - edge) / period
        phase -= int(phase)
        printf "%d %.5f %.6e %.3e\n", k, phase, -(shift[k] - shift[k - 1]), high[k] - low[k]
    }
}
