# DEVICE TOTALS
# A column is a device's total unless it is another column's name with a generator suffix.
# keep holds the prefixes of the devices that count, separated by spaces.
NR == 1 {
    prefixes = split(keep, prefix, " ")
    for (i = 1; i <= NF; i++) known[$i] = 1
    for (i = 1; i <= NF; i++) {
        name = $i
        kept = 0
        for (j = 1; j <= prefixes; j++) if (index(name, "onoise_" prefix[j]) == 1) kept = 1
        if (!kept) continue
        stem = name; sub(/_[^_.]*$/, "", stem)
        if (stem != name && stem in known) continue
        column[++devices] = i; label[devices] = substr(name, 8)
    }
    printf "cap %d %s\n", k, cap
    next
}

# FIT AS IN FIT.AWK
$1 >= lo * 0.999 && $1 <= hi * 1.001 {
    rows++
    for (d = 1; d <= devices; d++) {
        a = $(column[d])
        if (a <= 0) continue
        s = a * a; u = 1 / s; v = 1 / ($1 * s)
        uu[d] += u * u; uv[d] += u * v; vv[d] += v * v; su[d] += u; sv[d] += v
    }
}

END {
    if (devices == 0 || rows < 4) exit 1
    for (d = 1; d <= devices; d++) {
        if (vv[d] == 0) continue
        det = uu[d] * vv[d] - uv[d] * uv[d]
        white = (su[d] * vv[d] - sv[d] * uv[d]) / det
        flicker = (sv[d] * uu[d] - su[d] * uv[d]) / det
        if (white < 0) { white = 0; flicker = sv[d] / vv[d] }
        if (flicker < 0) { flicker = 0; white = su[d] / uu[d] }
        printf "device %d %s %.6e %.6e\n", k, label[d], white, flicker
    }
}
