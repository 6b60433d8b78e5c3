NR == 1 { next }
$1 >= start && $1 <= start + period { time[++n] = $1; level[n] = $3 }

END {
    if (n < 20) exit 1

    # DENSITY
    # Half of the kicks are spread evenly in time and half follow the slope of tap_out, where
    # the sensitivity is large and changes fast.
    for (i = 2; i <= n; i++) {
        slope[i] = level[i] - level[i - 1]; if (slope[i] < 0) slope[i] = -slope[i]
        total += slope[i]
    }
    for (i = 2; i <= n; i++) {
        step = (time[i] - time[i - 1]) / period
        mass[i] = mass[i - 1] + 0.5 * step + 0.5 * slope[i] / total
    }
    for (i = 2; i <= n; i++) mass[i] /= mass[n]

    # PHASES AT EVEN STEPS OF THE DENSITY
    i = 2
    for (j = 0; j < kicks; j++) {
        target = (j + 0.5) / kicks
        while (mass[i] < target) i++
        r = (target - mass[i - 1]) / (mass[i] - mass[i - 1])
        phase[j] = (time[i - 1] + r * (time[i] - time[i - 1]) - start) / period
    }

    # TIMES
    # Each next kick takes the unused phase that comes soonest after a quarter cycle, so kicks
    # are at least 1.25 periods apart and each response settles before the next kick.
    t = reference + phase[0] * period
    while (t < first) t += period
    j = 0
    for (k = 0; k < kicks; k++) {
        if (k > 0) {
            best = -1
            for (i = 0; i < kicks; i++) {
                if (used[i]) continue
                d = phase[i] - phase[j]
                while (d < 0.25) d += 1
                if (best < 0 || d < best) { best = d; next_j = i }
            }
            t += (1 + best) * period
            j = next_j
        }
        used[j] = 1
        printf "%d %.6e\n", k, t
    }
}
