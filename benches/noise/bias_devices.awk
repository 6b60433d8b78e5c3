# BIAS NOISE BY DEVICE
# The first file holds 'instance name' for the devices that count (xbias.x1 xmo), and the
# second is the noise plot written by 'wrdata all'. Some generator names of the kit's resistor
# hold spaces, so a header word that does not begin a vector name continues the one before.
# Prints the total and each named device's output noise (V/rtHz), a device's generators and
# instances summed in power.
FNR == NR { name[$1] = $2; if (!($2 in listed)) { listed[$2] = 1; order[++names] = $2 }; next }

FNR == 1 {
    for (i = 1; i <= NF; i++) {
        if ($i ~ /^(onoise_|inoise_|frequency$)/) vector[++vectors] = $i
        else if (vectors > 0) vector[vectors] = vector[vectors] " " $i
        else exit 1
    }
    for (i = 1; i <= vectors; i++) known[vector[i]] = 1
    for (i = 1; i <= vectors; i++) {
        if (vector[i] == "onoise_spectrum") total = i
        if (vector[i] !~ /^onoise_[^ ]*\./) continue
        stem = vector[i]; sub(/_[^_.]*$/, "", stem)
        if (stem != vector[i] && stem in known) continue
        device[++devices] = i
        path = substr(vector[i], index(vector[i], ".") + 1)
        split(path, part, ".")
        instance = part[1] "." part[2]
        if (instance in name) group[i] = name[instance]
        else if (part[1] == top) { missed = instance; exit 1 }
    }
    if (total == 0 || devices == 0) exit 1
    printf "frequency total"
    for (k = 1; k <= names; k++) printf " %s", order[k]
    printf "\n"
    next
}

{
    if (NF != vectors) { bad = "row " FNR " holds " NF " fields, the header " vectors; exit 1 }
    sum = 0
    for (k = 1; k <= names; k++) power[order[k]] = 0
    for (d = 1; d <= devices; d++) {
        i = device[d]; p = $i * $i; sum += p
        if (i in group) power[group[i]] += p
    }
    # The device totals must add up to the output noise.
    p = $total * $total
    if (sum < 0.999 * p || sum > 1.001 * p) { bad = "devices give " sum ", the total " p " at " $1 " Hz"; exit 1 }
    printf "%s %.6e", $1, $total
    for (k = 1; k <= names; k++) printf " %.6e", sqrt(power[order[k]])
    printf "\n"
    rows++
}

END {
    if (missed != "") print "no name for " missed > "/dev/stderr"
    if (bad != "") print bad > "/dev/stderr"
    if (missed != "" || bad != "" || rows < 4) exit 1
}
