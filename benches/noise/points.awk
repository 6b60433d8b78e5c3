FNR == NR { phase[$1] = $2; order[++kicks] = $1; next }
FNR == 1 { next }
{ time[++n] = $1; for (c = 2; c <= 8; c++) level[n, c] = $c }

END {
    for (j = 1; j <= kicks; j++) {
        k = order[j]
        t = start + phase[k] * period
        for (i = 2; i <= n && time[i] < t; i++);
        if (i > n || time[i - 1] > t) {
            print "phase " phase[k] " lies outside the waveform" > "/dev/stderr"
            exit 1
        }
        r = (t - time[i - 1]) / (time[i] - time[i - 1])
        printf "%d %.5f", k, phase[k]
        # tap_div, tap_out, out1, out2, out5
        for (c = 2; c <= 8; c++) {
            if (c == 4 || c == 5) continue
            printf " %.6f", level[i - 1, c] + r * (level[i, c] - level[i - 1, c])
        }
        printf "\n"
    }
}
