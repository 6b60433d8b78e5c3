# DEVICE NAMES
# Prints 'instance name' for every device of the subcircuit cell in the netlist (second file),
# in lower case, with the name the device has in the schematic (first file). An extracted
# netlist numbers its devices and may swap drain and source, so devices are matched by model
# and nets, a MOSFET's drain and source in either order. A device that the schematic lacks is
# named by its model and nets, and one whose nets fit several schematic devices by all their
# names joined with '+'.

function plain(text) {
    gsub(/[^a-z0-9_]/, "_", text)
    return text
}

# Terminals in matching order: a MOSFET's gate, then drain and source sorted; otherwise the
# first two sorted, then the rest.
function terminals(count,    mos, a, b, i, list) {
    mos = (word[count] ~ /mos/ && count == 6)
    a = word[2]; b = word[mos ? 4 : 3]
    if (b < a) { list = a; a = b; b = list }
    if (mos) return word[3] " " a " " b
    if (count < 4) return word[2]
    list = a " " b
    for (i = 4; i < count; i++) list = list " " word[i]
    return list
}

# An element line with its continuations: the words that are not parameters
function split_element(text,    fields, field, i) {
    sub(/[ \t]\$.*/, "", text)
    gsub(/[ \t]*=[ \t]*/, "=", text)
    fields = split(tolower(text), field, /[ \t]+/)
    count = 0
    for (i = 1; i <= fields; i++) if (field[i] != "" && field[i] !~ /=/) word[++count] = field[i]
}

function finish(    model, key, name, list, i, nets) {
    if (pending == "") return
    split_element(pending)
    pending = ""
    if (count < 3 || word[1] !~ /^[xmrdq]/) return
    model = word[count]
    if (model ~ /^[0-9.]/) model = substr(word[1], 1, 1)
    list = terminals(count)
    key = model "|" list
    if (file == 1) {
        schematic[word[1]] = key
        if (key in named) name = named[key] "+" plain(word[1])
        else name = plain(word[1])
        named[key] = name
        return
    }
    if ((word[1] in schematic) && schematic[word[1]] == key) name = plain(word[1])
    else if (key in named) name = named[key]
    else {
        nets = split(list, net, " ")
        name = plain(model)
        for (i = 1; i <= nets; i++) name = name "." plain(net[i])
    }
    print word[1], name
    found++
}

FNR == 1 { finish(); file++; inside = 0 }

/^[ \t]*\+/ { if (pending != "") pending = pending " " substr($0, index($0, "+") + 1); next }

{ finish() }

tolower($1) == ".subckt" { inside = (tolower($2) == tolower(cell)); if (inside && file == 1) cells++; next }
tolower($1) == ".ends" { inside = 0; next }
inside && $0 !~ /^[ \t]*\*/ && NF > 0 { pending = $0 }

END {
    finish()
    if (cells == 0 || found == 0) exit 1
}
