FNR == NR { phase[$1] = $2; advance[$1] = $3; kicks++; next }
$1 == "cap" { cap[$2] = $3; next }
$1 == "device" { white[$2] += $4; flicker[$2, $3] = $5; names[$3] = 1; next }

END {
    # WEIGHTS
    # Each kick stands for the stretch of cycle halfway to its neighbours in phase.
    for (k = 0; k < kicks; k++) sorted[k] = k
    for (i = 1; i < kicks; i++)
        for (j = i; j > 0 && phase[sorted[j - 1]] > phase[sorted[j]]; j--) {
            t = sorted[j]; sorted[j] = sorted[j - 1]; sorted[j - 1] = t
        }
    for (i = 0; i < kicks; i++) {
        before = phase[sorted[(i + kicks - 1) % kicks]]
        after = phase[sorted[(i + 1) % kicks]]
        here = phase[sorted[i]]
        gap_before = here - before + (i == 0)
        gap_after = after - here + (i == kicks - 1)
        weight[sorted[i]] = (gap_before + gap_after) / 2
    }

    # NOISE
    # Gamma/q_max = 2 pi f0 advance/q, so the noise needs no q_max. White noise is weighted by
    # the square of the sensitivity. Flicker noise is slow against the cycle, so each device's
    # amplitude is weighted by the sensitivity and summed over the cycle before it is squared.
    for (k = 0; k < kicks; k++) {
        if (!(k in cap)) exit 1
        c += weight[k] * cap[k]
        r = advance[k] / q
        a2 += weight[k] * r * r * white[k]
        for (name in names) amplitude[name] += weight[k] * r * sqrt(flicker[k, name])
    }
    for (name in names) a3 += amplitude[name] ^ 2
    a2 *= stages * f0 * f0
    a3 *= stages * f0 * f0

    # GAMMA
    q_max = c * vdd
    for (k = 0; k < kicks; k++) {
        gamma = 2 * 3.14159265358979 * f0 * advance[k] * q_max / q
        rms += weight[k] * gamma * gamma
        dc += weight[k] * gamma
    }
    printf "%.6e %.6e %.4f %.4f %.6e\n", a2, a3, sqrt(rms), dc, q_max
}
