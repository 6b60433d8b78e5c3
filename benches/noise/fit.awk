NR == 1 { next }

# SUMS
# S(f) = white + flicker/f, with each point weighted by 1/S so that every decade counts alike.
$1 >= lo * 0.999 && $1 <= hi * 1.001 && $2 > 0 {
    s = $2 * $2; u = 1 / s; v = 1 / ($1 * s)
    uu += u * u; uv += u * v; vv += v * v; su += u; sv += v; rows++
}

END {
    if (rows < 4) exit 1
    det = uu * vv - uv * uv
    white = (su * vv - sv * uv) / det
    flicker = (sv * uu - su * uv) / det
    # A term that comes out negative is dropped and the other refitted alone.
    if (white < 0) { white = 0; flicker = sv / vv }
    if (flicker < 0) { flicker = 0; white = su / uu }
    printf "%.6e %.6e\n", white / scale^2, flicker / scale^2
}
