units microns
cellname create vcobias
load vcobias

# UNIT COUNTS
# XMO's units and the fingers of XMND, XMNM and XMPD follow the ring's legs. The other counts
# are fingers of each group, split evenly over its rows. Every device east of a group is placed
# from these counts.
set units 68
set legs 32
set replica 6                 ;# XMOR units
set loads 8                   ;# XMAR, XMRM, XMA1, XMA2 in two rows
set sources 64                ;# XMBD, XMB1, XMB2 in eight rows
set sinks 16                  ;# XMRS in eight rows
set pairs 48                  ;# XMD1, XMD2 in four rows
set reswidth 4                ;# XRD, l = 9 um

# HELPERS
# Coordinates in um, vss rail on y = 0, west edge on x = 0

proc rect {layer x1 y1 x2 y2} {
    box values [format %.3f $x1] [format %.3f $y1] [format %.3f $x2] [format %.3f $y2]
    paint $layer
}

proc hwire {layer y x1 x2 {w 0.3}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {$y - $h}] [expr {max($x1, $x2) + $h}] [expr {$y + $h}]
}

proc vwire {layer x y1 y2 {w 0.3}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2) - $h}] [expr {$x + $h}] [expr {max($y1, $y2) + $h}]
}

proc via {type x y {size 0.3}} {
    set h [expr {$size / 2.0}]
    rect $type [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# p or n tap on an active rectangle
proc tap {kind x1 y1 x2 y2} {
    rect ${kind}sd $x1 $y1 $x2 $y2
    rect ${kind}sc [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
    rect m1 [expr {$x1 + 0.02}] [expr {$y1 + 0.02}] [expr {$x2 - 0.02}] [expr {$y2 - 0.02}]
}

# Metal1 up to Metal4, inner pads 0.4 um square for the metal minimum area
proc stack {x y {top 3}} {
    for {set level 1} {$level <= $top} {incr level} {
        via via$level $x $y
        if {$level > 1} {
            via m$level $x $y 0.4
        }
    }
}

# count split evenly over rows
proc rowsof {count rows} {
    if {$count % $rows} {
        error "$count fingers do not split over $rows rows"
    }
    return [lrepeat $rows [expr {$count / $rows}]]
}

proc place {name cell x y} {
    load vcobias
    box values 0 0 0 0
    getcell $cell child 0 0 parent [format %.3f $x] [format %.3f $y]
    identify $name
}

# A transistor is placed by the lower left corner (xl, yb) of its diffusion, as rows of fingers
# stacked upwards, one kit cell a row with nf from the list, and the gate strap on the top or
# bottom side of each row, and optional extra space under given rows. Columns k = 0..nf
# alternate drain and source from the west, each a Metal1 strip with a Metal2 strip on it. Rows
# are listed shortest first, so that every column of a row is also in the rows above it. The
# Metal2 strips are joined from row to row, and so are the gate straps, by Metal2 between the
# columns.
proc fet {name type xl yb w l nflist side {gaps {}}} {
    global fet fetcell
    set pitch [expr {$l + 0.38}]
    set rowpitch [expr {$w + 0.73}]
    if {$side eq "top"} {
        set contacts {topc 1 botc 0}
        set offset 0.095
    } else {
        set contacts {topc 0 botc 1}
        set offset -0.095
    }
    set x0 [expr {$xl + 0.15}]
    set rows {}
    set count [llength $nflist]
    set rb $yb
    for {set i 0} {$i < $count} {incr i} {
        set nf [lindex $nflist $i]
        set key [list $type $w $l $nf $side]
        if {![info exists fetcell($key)]} {
            set fetcell($key) [magic::gencell_makecell sg13g2::$type w $w l $l nf $nf m 1 \
                                   conn_gates 1 viagate 0 {*}$contacts]
        }
        if {[dict exists $gaps $i]} {
            set rb [expr {$rb + [dict get $gaps $i]}]
        }
        set rt [expr {$rb + $w}]
        set yg [expr {$side eq "top" ? $rt + 0.22 : $rb - 0.22}]
        set x [expr {round(($x0 + $nf * $pitch / 2.0) / 0.005) * 0.005}]
        set y [expr {round(($rb + $w / 2.0 + $offset) / 0.005) * 0.005}]
        place [expr {$count > 1 ? "${name}_$i" : $name}] $fetcell($key) $x $y
        lappend rows [dict create nf $nf yb $rb yt $rt yg $yg]
        set rb [expr {$rb + $rowpitch}]
    }
    set nfmin [tcl::mathfunc::min {*}$nflist]
    set nfmax [tcl::mathfunc::max {*}$nflist]
    set fet($name) [dict create x0 $x0 pitch $pitch nf $nfmax nfmin $nfmin rows $rows \
                        yb $yb yt [dict get [lindex $rows end] yt] side $side]
    if {$count == 1} {
        return
    }

    set top [lindex $rows end]
    for {set k 0} {$k <= $nfmax} {incr k} {
        foreach row $rows {
            if {[dict get $row nf] >= $k} {
                set ya [expr {([dict get $row yb] + [dict get $row yt]) / 2.0}]
                break
            }
        }
        set yz [expr {([dict get $top yb] + [dict get $top yt]) / 2.0}]
        vwire m2 [column $name $k] $ya $yz 0.2
    }
    for {set k 0} {$k < $nfmin} {incr k} {
        set x [gatecenter $name $k]
        foreach row $rows {
            via via1 $x [dict get $row yg]
        }
        vwire m2 $x [dict get [lindex $rows 0] yg] [dict get $top yg] 0.2
    }
}

proc param {name key} {
    global fet
    return [dict get $fet($name) $key]
}

proc column {name k} {
    return [expr {[param $name x0] + $k * [param $name pitch]}]
}

proc gatecenter {name k} {
    return [expr {[column $name $k] + [param $name pitch] / 2.0}]
}

# the row holding y
proc rowat {name y} {
    foreach row [param $name rows] {
        if {$y > [dict get $row yb] && $y < [dict get $row yt]} {
            return $row
        }
    }
    error "$name has no row at $y"
}

# Metal3 strap at y over the drain (even) or source (odd) columns of the row there, stretched to
# any x given
proc strap {name parity y args} {
    set nf [dict get [rowat $name $y] nf]
    set xs $args
    for {set k $parity} {$k <= $nf} {incr k 2} {
        set x [column $name $k]
        via via2 $x $y
        lappend xs $x
    }
    hwire m3 $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
}

# Metal3 strap at y over every gate, stretched to any x given. A single row gets a Metal2 stub
# from its gate strap at each finger.
proc gate {name y args} {
    set xs $args
    set rows [param $name rows]
    for {set k 0} {$k < [param $name nfmin]} {incr k} {
        set x [gatecenter $name $k]
        if {[llength $rows] == 1} {
            set yg [dict get [lindex $rows 0] yg]
            via via1 $x $yg
            vwire m2 $x $yg $y 0.2
        }
        via via2 $x $y
        lappend xs $x
    }
    hwire m3 $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
}

# drain columns of a single row to its gate strap
proc diode {name} {
    set row [lindex [param $name rows] 0]
    set yg [dict get $row yg]
    for {set k 0} {$k <= [dict get $row nf]} {incr k 2} {
        set x [column $name $k]
        if {[param $name side] eq "top"} {
            rect m1 [expr {$x - 0.15}] [expr {[dict get $row yt] - 0.1}] [expr {$x + 0.15}] [expr {$yg + 0.08}]
        } else {
            rect m1 [expr {$x - 0.15}] [expr {$yg - 0.08}] [expr {$x + 0.15}] [expr {[dict get $row yb] + 0.1}]
        }
    }
}

# source columns of the row nearest a rail, in Metal1 to the rail edge at y
proc supply {name y} {
    set rows [param $name rows]
    set row [lindex $rows [expr {$y < [param $name yb] ? 0 : "end"}]]
    for {set k 1} {$k <= [dict get $row nf]} {incr k 2} {
        set x [column $name $k]
        if {$y < [param $name yb]} {
            rect m1 [expr {$x - 0.15}] $y [expr {$x + 0.15}] [expr {[dict get $row yb] + 0.1}]
        } else {
            rect m1 [expr {$x - 0.15}] [expr {[dict get $row yt] - 0.1}] [expr {$x + 0.15}] $y
        }
    }
}

# source columns of a single row in Metal2 across the tap strip at ytap to a Metal3 bus at y
proc tiedown {name ytap y} {
    set row [lindex [param $name rows] 0]
    for {set k 1} {$k <= [dict get $row nf]} {incr k 2} {
        set x [column $name $k]
        vwire m2 $x [expr {([dict get $row yb] + [dict get $row yt]) / 2.0}] $y 0.2
        via via1 $x $ytap
        via via2 $x $y
    }
}

proc left {name} {
    return [expr {[column $name 0] - 0.15}]
}

proc right {name} {
    return [expr {[column $name [param $name nf]] + 0.15}]
}

proc rowtop {name index} {
    return [dict get [lindex [param $name rows] $index] yt]
}

# Metal4 line with Via3 on each listed track
proc jump {x args} {
    vwire m4 $x [tcl::mathfunc::min {*}$args] [tcl::mathfunc::max {*}$args]
    foreach y $args {
        via via3 $x $y
    }
}

# FLOORPLAN
# Sinks, loads and the vbn diodes sit on the vss rail (N1), the followers and the
# converter pair with its resistor above them (N2), and the PMOS under the vdd rail (P), with the
# output units in a short row of their own beneath it. Each device is wired by Metal3 straps
# across its own rows, and Metal4 lines join the straps from row to row. The decoupling caps sit
# east of P, and vbn and vbp rise to them east of N1 and N2.

# N1: sources on the vss rail
# Sinks, loads and the vbn diodes, each group side by side in one orientation
fet XMKD sg13_lv_nmos 0.60 3.4 10 1 4 top
fet XMK1 sg13_lv_nmos 7.22 3.4 10 1 4 top
fet XMK2 sg13_lv_nmos 13.84 3.4 10 1 4 top
set x 21.26
foreach name {XMAR XMRM XMA1 XMA2} {
    fet $name sg13_lv_nmos $x 3.4 5.4 2 [rowsof $loads 2] top
    set x [expr {[right $name] + 0.8}]
}
fet XMND sg13_lv_nmos [expr {[right XMA2] + 1.6}] 3.4 1.8 0.26 $legs top
fet XMNM sg13_lv_nmos [expr {[right XMA2] + 1.6}] 5.93 1.8 0.26 $legs top

# N2: followers and converter pair, four rows each
# XMD1 and XMD2 sit in their own wells, tied on both sides, with XRD between them.
fet XMF1 sg13_lv_nmos 0.60 16.7 10 1.5 {10 10 10 10} top
fet XMF2 sg13_lv_nmos 20.50 16.7 10 1.5 {10 10 10 10} top
set well1 [expr {[right XMF2] + 0.6}]
fet XMD1 sg13_lv_pmos [expr {$well1 + 1.3}] 16.7 10 1.5 [rowsof $pairs 4] top
set resx [expr {[right XMD1] + 2.35 + $reswidth / 2.0}]
set well2 [expr {$resx + 1.05 + $reswidth / 2.0}]
fet XMD2 sg13_lv_pmos [expr {$well2 + 1.3}] 16.7 10 1.5 [rowsof $pairs 4] top

# Magic writes rppd without EXTBlock (Rppd.d), so the resistor cell carries it as a mask
# hint, 0.18 um beyond the poly.
set rescell [magic::gencell_makecell sg13g2::rppd w $reswidth l 9 bar 0]
set hint [expr {$reswidth / 2.0 + 0.2}]
cellname property $rescell MASKHINTS_EXTBLOCK "-$hint -5.11 $hint 5.11"
place XRD $rescell $resx 25.14

# Output units and the replica and vbp diodes, in one row under P
fet XMOR sg13_lv_pmos 0.60 62.59 1.8 1 $replica bottom
fet XMO sg13_lv_pmos [expr {[right XMOR] + 0.8}] 62.59 1.8 1 $units bottom
fet XMPD sg13_lv_pmos [expr {[right XMO] + 0.8}] 62.59 1.9 0.26 $legs bottom

# P: I0 sources side by side, eight rows each, tops under the vdd rail
# Tie rows over the third and sixth rows keep every part of them within 20 um of a tie.
set tierows {2 5}
set x 0.60
foreach {name count} [list XMRS $sinks XMBD $sources XMB1 $sources XMB2 $sources] {
    fet $name sg13_lv_pmos $x 65.3 10 3 [rowsof $count 8] bottom {3 0.9 6 0.9}
    set x [expr {[right $name] + 0.8}]
}
set ytop [expr {[param XMB2 yt] + 3.0}]

# Decoupling caps east of P
set capx [expr {[right XMB2] + 14.6}]
set vbny 80.0
set vbpy 110.0
set capcell [magic::gencell_makecell sg13g2::cap_cmim w 26 l 26]
place XCN $capcell $capx $vbny
place XCP $capcell $capx $vbpy

load vcobias
set east [expr {max($capx + 17.4, [right XMPD] + 0.9)}]

# RAILS AND TAPS
# vss along the south edge, vdd along the north edge, Metal1 to Metal3
foreach layer {m1 m2 m3} {
    rect $layer 0 0 $east 2.4
    rect $layer 0 [expr {$ytop - 2.4}] $east $ytop
}
rect via1 0.4 0.3 [expr {$east - 0.4}] 0.9
rect via2 0.4 1.5 [expr {$east - 0.4}] 2.1
rect via1 0.4 [expr {$ytop - 0.9}] [expr {$east - 0.4}] [expr {$ytop - 0.3}]
rect via2 0.4 [expr {$ytop - 2.1}] [expr {$east - 0.4}] [expr {$ytop - 1.5}]
tap p 0.4 0.5 [expr {$east - 0.4}] 1.9

# P well, ties along the rail, under the output row and over the tie rows
rect nwell 0 61.29 $east $ytop
tap n 0.4 [expr {$ytop - 2.0}] [expr {$east - 0.4}] [expr {$ytop - 0.4}]
tap n 0.3 61.59 [expr {max([right XMB2], [right XMPD])}] 61.99
foreach index $tierows {
    set y [expr {[rowtop XMB2 $index] + 0.6}]
    tap n 0.3 $y [right XMB2] [expr {$y + 0.4}]
}

# N2 ties under and over the rows, clear of the pair wells, and a column between XMF1 and XMF2
# that joins them, so that every part of the followers' middle rows lies within 20 um of a tie
# (LU.b); its diffusion keeps 0.21 um from theirs and its implant 0.18 um.
tap p 0.3 15.7 [expr {$well1 - 0.3}] 16.1
tap p 0.3 59.6 [expr {$well1 - 0.3}] 60.0
set tiex [expr {([right XMF1] + [left XMF2]) / 2.0}]
tap p [expr {$tiex - 0.19}] 15.7 [expr {$tiex + 0.19}] 60.0
tap p [expr {[right XMD1] + 1.6}] 15.7 [expr {$well2 - 0.3}] 16.1

# Ties to the vss rail: Metal1 between N1 groups, Metal4 to the upper row and the XRD ring
rect m1 20.28 2.3 20.64 15.8
stack 14.0 15.9
stack 14.0 59.8
vwire m4 14.0 1.2 59.8 1.0
via via3 14.0 1.2
rect m1 [expr {$resx - 0.18}] 15.8 [expr {$resx + 0.18}] 19.65
stack $resx 17.2
vwire m4 $resx 1.2 17.2
via via3 $resx 1.2

# XMD1 and XMD2 each in its own well, tied to its own source (s1, s2)
foreach {name west} [list XMD1 $well1 XMD2 $well2] {
    set x [right $name]
    rect nwell $west 16.1 [expr {$x + 1.3}] 59.49
    tap n [expr {$west + 0.3}] 16.7 [expr {$west + 0.7}] 58.89
    tap n [expr {$x + 0.6}] 16.7 [expr {$x + 1.0}] 58.89
}

# SUPPLY CONNECTIONS
foreach name {XMKD XMK1 XMK2 XMAR XMRM XMA1 XMA2 XMND} {
    supply $name 2.3
}
foreach name {XMRS XMBD XMB1 XMB2} {
    supply $name [expr {$ytop - 2.3}]
    foreach index $tierows {
        set row [lindex [param $name rows] $index]
        for {set k 1} {$k <= [dict get $row nf]} {incr k 2} {
            set x [column $name $k]
            rect m1 [expr {$x - 0.15}] [expr {[dict get $row yt] - 0.1}] [expr {$x + 0.15}] \
                [expr {[dict get $row yt] + 0.67}]
        }
    }
}

# Output row sources down to a vdd bus, follower drains, and vdd Metal4 to the rail
hwire m3 60.7 0.6 [right XMPD] 0.6
foreach name {XMOR XMO XMPD} {
    tiedown $name 61.79 60.7
}
hwire m3 18.0 [column XMF1 0] [column XMF2 10]
foreach name {XMF1 XMF2} {
    for {set k 0} {$k <= 10} {incr k 2} {
        via via2 [column $name $k] 18.0
    }
}
foreach x {8.5 23.5 32.4} {
    vwire m4 $x 18.0 [expr {$ytop - 1.2}] 1.0
    foreach y [list 18.0 60.7 [expr {$ytop - 1.2}]] {
        via via3 $x $y
    }
}

# DIODES
foreach name {XMKD XMND XMOR XMPD} {
    diode $name
}

# NETS
# vsink
strap XMKD 0 12.0 [gatecenter XMK2 3]
gate XMK1 12.0
gate XMK2 12.0
strap XMRS 0 70.0
jump 6.0 12.0 70.0

# vbr: the replica diodes and XMRM's gate
strap XMAR 0 11.0 3.0
gate XMAR 11.0
gate XMRM 11.0 [column XMAR 0]
strap XMOR 0 63.2 3.0
jump 3.0 11.0 63.2

# vpb: the I0 sources' gates and XMBD's drain on one line
strap XMRM 0 5.0
set last [gatecenter XMB2 [expr {[param XMB2 nfmin] - 1}]]
foreach name {XMRS XMBD XMB1 XMB2} {
    gate $name 80.0 [gatecenter XMRS 0] $last
}
strap XMBD 0 80.0
jump [column XMRM 2] 5.0 80.0

# vf1 and vf2
strap XMK1 0 10.0
strap XMF1 1 19.2
set x [gatecenter XMD1 2]
hwire m3 40.0 11.0 $x
gate XMD1 31.2
jump 11.0 10.0 19.2 40.0
jump $x 31.2 40.0
strap XMK2 0 10.0 17.0
strap XMF2 1 19.2
set x [gatecenter XMD2 1]
hwire m3 40.6 17.0 $x
gate XMD2 31.2
jump 17.0 10.0 40.6
jump 30.5 19.2 40.6
jump $x 31.2 40.6

# vb1 and vb2
# vb1 rises over XMD1's first drain column, vb2 between XMD1's well and XRD.
set x [column XMD1 0]
strap XMA1 0 12.5 $x
gate XMA1 12.5
strap XMD1 0 21.6 $x
gate XMO 63.2
jump $x 12.5 21.6 63.2
set x [expr {[right XMD1] + 1.65}]
strap XMA2 0 13.5 $x
gate XMA2 13.5
strap XMD2 0 21.6 $x
jump $x 13.5 21.6

# s1 and s2: pair sources, well ties and resistor ends
set ties1 [list [expr {$well1 + 0.5}] [expr {[right XMD1] + 0.8}]]
set ties2 [list [expr {$well2 + 0.5}] [expr {[right XMD2] + 0.8}]]
strap XMD1 1 20.4 {*}$ties1 $resx
strap XMD2 1 29.88 {*}$ties2 $resx
foreach x $ties1 {
    stack $x 20.4 2
}
foreach x $ties2 {
    stack $x 29.88 2
}
via via2 $resx 20.4
via via2 $resx 29.88
strap XMB1 0 70.0
strap XMB2 0 71.0
jump [column XMD1 5] 20.4 70.0
jump [column XMD2 5] 29.88 71.0

# vctrl and vmid from the west edge
gate XMF1 30.0 0.15
gate XMF2 30.6 0.15

# vbn and vbp
# The straps of N1 and of the output row run east of N1, N2 and the output units to one Metal4
# line for each net, which rises to its cap.
set vbnx [expr {max([right XMD2] + 1.3, [right XMO]) + 0.8}]
set vbpx [expr {$vbnx + 1.4}]
strap XMND 0 3.9 $vbnx
strap XMO 0 64.0 $vbnx
hwire m3 $vbny $vbnx [expr {$east - 0.75}] 1.5
jump $vbnx 3.9 64.0 $vbny
strap XMNM 0 6.33 $vbpx
strap XMPD 0 63.2 $vbpx
hwire m3 $vbpy $vbpx [expr {$east - 0.75}] 1.5
jump $vbpx 6.33 63.2 $vbpy

# XMNM sits over XMND. Its sources reach the rail in Metal4 east of the rows, and its gate strap
# joins XMND's on a Metal1 spine at the west end.
set x [expr {[right XMNM] + 0.8}]
strap XMNM 1 7.23 $x
jump $x 1.2 7.23
set spine [expr {[column XMND 0] - 0.6}]
set low [dict get [lindex [param XMND rows] 0] yg]
set high [dict get [lindex [param XMNM rows] 0] yg]
vwire m1 $spine $low $high 0.25
foreach name {XMND XMNM} y [list $low $high] {
    rect m1 [expr {$spine - 0.125}] [expr {$y - 0.08}] [gatecenter $name 0] [expr {$y + 0.08}]
}

# CAPS
# XCN bottom plate to the vss rail
set x1 [expr {$capx + 6.6}]
set x2 [expr {$capx + 12.6}]
rect m5 $x1 0.3 $x2 [expr {$vbny - 13.4}]
rect m4 $x1 0.3 $x2 2.3
rect via4 [expr {$x1 + 0.5}] 1.4 [expr {$x2 - 0.5}] 2.0
rect via3 [expr {$x1 + 0.5}] 0.5 [expr {$x2 - 0.5}] 1.1

# XCN top plate to the vbn line, east of the plate
rect m6 [expr {$capx + 12.4}] [expr {$vbny - 1.0}] [expr {$east - 0.4}] [expr {$vbny + 1.0}]
rect m5 [expr {$east - 2.3}] [expr {$vbny - 1.0}] [expr {$east - 0.4}] [expr {$vbny + 1.0}]
rect m4 [expr {$east - 2.3}] [expr {$vbny - 0.75}] [expr {$east - 0.4}] [expr {$vbny + 0.75}]
foreach type {via5 via4 via3} {
    rect $type [expr {$east - 1.9}] [expr {$vbny - 0.5}] [expr {$east - 0.9}] [expr {$vbny + 0.5}]
}

# XCP bottom plate to the vbp line
rect m5 [expr {$capx + 12.4}] [expr {$vbpy - 1.0}] [expr {$east - 0.4}] [expr {$vbpy + 1.0}]
rect m4 [expr {$east - 2.3}] [expr {$vbpy - 0.75}] [expr {$east - 0.4}] [expr {$vbpy + 0.75}]
foreach type {via4 via3} {
    rect $type [expr {$east - 1.9}] [expr {$vbpy - 0.5}] [expr {$east - 0.9}] [expr {$vbpy + 0.5}]
}

# XCP top plate to the vdd rail
rect m6 [expr {$capx - 3.6}] [expr {$vbpy + 12.4}] [expr {$capx + 6.4}] $ytop
rect m5 [expr {$capx - 3.6}] [expr {$ytop - 2.4}] [expr {$capx + 6.4}] $ytop
rect m4 [expr {$capx - 3.6}] [expr {$ytop - 2.4}] [expr {$capx + 6.4}] $ytop
foreach type {via5 via4 via3} {
    rect $type [expr {$capx - 3.1}] [expr {$ytop - 1.9}] [expr {$capx + 5.9}] [expr {$ytop - 0.5}]
}

# PORTS
proc pin {name index x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    label $name c m3
    port make $index
}
pin vctrl 1 0.0 29.85 0.3 30.15
pin vmid 2 0.0 30.45 0.3 30.75
pin vbp 3 [expr {$east - 1.0}] [expr {$vbpy - 0.75}] $east [expr {$vbpy + 0.75}]
pin vbn 4 [expr {$east - 1.0}] [expr {$vbny - 0.75}] $east [expr {$vbny + 0.75}]
pin vdd 5 0.0 [expr {$ytop - 2.4}] 2.0 $ytop
pin vss 6 0.0 0.0 2.0 2.4

gds write vcobias.gds
quit -noprompt
