units microns
cellname create vcobias
load vcobias

# HELPERS
# Coordinates in um, vss rail on y = 0, west edge on x = 0

proc rect {layer x1 y1 x2 y2} {
    box values [format %.3f $x1] [format %.3f $y1] [format %.3f $x2] [format %.3f $y2]
    paint $layer
}

proc hwire {layer y x1 x2 {w 0.3}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {$x1 - $h}] [expr {$y - $h}] [expr {$x2 + $h}] [expr {$y + $h}]
}

proc vwire {layer x y1 y2 {w 0.3}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y1 - $h}] [expr {$x + $h}] [expr {$y2 + $h}]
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

proc place {name cell x y} {
    load vcobias
    box values 0 0 0 0
    getcell $cell child 0 0 parent [format %.3f $x] [format %.3f $y]
    identify $name
}

# A transistor is placed by the lower left corner (xl, yb) of its diffusion, with the gate
# strap on the top or bottom side. Columns k = 0..nf alternate drain and source from the
# west; each is a Metal1 strip with a Metal2 strip on it.
proc fet {name type xl yb w l nf side {m 1}} {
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
    set key [list $type $w $l $nf $m $side]
    if {![info exists fetcell($key)]} {
        set fetcell($key) [magic::gencell_makecell sg13g2::$type w $w l $l nf $nf m $m \
                               conn_gates 1 viagate 0 {*}$contacts]
    }
    set x [expr {$xl + 0.15 + $nf * $pitch / 2.0}]
    set y [expr {round(($yb + $w / 2.0 + $offset + ($m - 1) * $rowpitch / 2.0) / 0.005) * 0.005}]
    place $name $fetcell($key) $x $y
    set yt [expr {$yb + ($m - 1) * $rowpitch + $w}]
    if {$side eq "top"} {
        set yg [expr {$yt + 0.22}]
    } else {
        set yg [expr {$yb - 0.22}]
    }
    set fet($name) [dict create x0 [expr {$xl + 0.15}] pitch $pitch nf $nf yb $yb yt $yt \
                        yg $yg side $side]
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

proc middle {name} {
    return [expr {([param $name yb] + [param $name yt]) / 2.0}]
}

# column k up or down to a Metal3 track
proc sdpin {name k y} {
    set x [column $name $k]
    vwire m2 $x [middle $name] $y 0.2
    via via2 $x $y
}

# gate strap at finger k up or down to a Metal3 track
proc gatepin {name k y} {
    set x [gatecenter $name $k]
    set yg [param $name yg]
    via via1 $x $yg
    vwire m2 $x $yg $y 0.2
    via via2 $x $y
}

# column k to a Metal3 strap over the device
proc sdvia {name k y} {
    via via2 [column $name $k] $y
}

# drain column k to the gate strap
proc diode {name k} {
    set x [column $name $k]
    set yg [param $name yg]
    if {[param $name side] eq "top"} {
        rect m1 [expr {$x - 0.15}] [expr {[param $name yt] - 0.1}] [expr {$x + 0.15}] [expr {$yg + 0.08}]
    } else {
        rect m1 [expr {$x - 0.15}] [expr {$yg - 0.08}] [expr {$x + 0.15}] [expr {[param $name yb] + 0.1}]
    }
    if {[param $name nf] == 1} {
        rect m1 [expr {$x - 0.15}] [expr {$yg - 0.08}] [gatecenter $name 0] [expr {$yg + 0.08}]
    }
}

# source column k to a rail or tap edge at y
proc supply {name k y} {
    set x [column $name $k]
    if {$y < [param $name yb]} {
        rect m1 [expr {$x - 0.15}] $y [expr {$x + 0.15}] [expr {[param $name yb] + 0.1}]
    } else {
        rect m1 [expr {$x - 0.15}] [expr {[param $name yt] - 0.1}] [expr {$x + 0.15}] $y
    }
}

# Metal4 jumper with Via3 on each listed track
proc jump {x args} {
    vwire m4 $x [lindex $args 0] [lindex $args end]
    foreach y $args {
        via via3 $x $y
    }
}

# FLOORPLAN
# Three rows: sinks and loads on the vss rail (N1), followers, converter pair and resistor
# (N2), and the PMOS under the vdd rail (P). Metal3 tracks ta..td run in the channel above
# N1, te..ti (N2) and tj..tn (P) in the channel below P; Metal4 jumps between them.
# The ring sits on the east edge, so vbn and vbp leave there, each beside its cap.
set east 101.0
set ytop 88.4
lassign {24.3 24.9 25.5 26.1} ta tb tc td
lassign {38.8 39.4 40.0 40.6 41.2} te tf tg th ti
lassign {42.0 42.6 43.2 43.8 44.4} tj tk tl tm tn

# N1: sources on the vss rail
# Pairs XMK1/XMK2, XMA1/XMA2 and XMND/XMNM side by side, same orientation
fet XMAR sg13_lv_nmos 1.60 3.4 5.4 2 1 top
fet XMRM sg13_lv_nmos 5.88 3.4 5.4 2 1 top
fet XMKR sg13_lv_nmos 10.16 3.4 20 2 1 top
fet XMKD sg13_lv_nmos 14.44 3.4 20 2 1 top
fet XMK1 sg13_lv_nmos 18.72 3.4 10 2 1 top
fet XMK2 sg13_lv_nmos 23.00 3.4 10 2 1 top
fet XMA1 sg13_lv_nmos 27.28 3.4 5.4 2 1 top
fet XMA2 sg13_lv_nmos 31.56 3.4 5.4 2 1 top
fet XMKO sg13_lv_nmos 35.84 3.4 20 2 1 top
fet XMND sg13_lv_nmos 40.12 3.4 5 1 9 top
fet XMNM sg13_lv_nmos 54.44 3.4 5 1 9 top

# N2: followers, converter pair and resistor
# Pairs XMF1/XMF2 and XMD1/XMD2 side by side, same orientation
fet XMFR sg13_lv_nmos 1.60 27.9 10 1 6 top
fet XMF1 sg13_lv_nmos 11.78 27.9 10 1 10 top
fet XMF2 sg13_lv_nmos 27.48 27.9 10 1 10 top
fet XMD1 sg13_lv_pmos 43.80 27.9 10 1 2 top
fet XMD2 sg13_lv_pmos 48.90 27.9 10 1 2 top
fet XMFO sg13_lv_nmos 57.30 27.9 10 1 6 top

# Magic writes rppd without EXTBlock (Rppd.d), so the resistor cell carries it as a mask
# hint, 0.18 um beyond the poly.
set rescell [magic::gencell_makecell sg13g2::rppd w 0.5 l 9 bar 0]
cellname property $rescell MASKHINTS_EXTBLOCK "-0.45 -5.11 0.45 5.11"
place XRD $rescell 54.7 32.9

# P: tops aligned under the vdd rail
# XMO as 6 fingers by 3 rows of 1.8 um units; pair XMB1/XMB2 side by side
fet XMOR sg13_lv_pmos 1.60 83.6 1.8 1 1 bottom
fet XMBD sg13_lv_pmos 4.88 45.4 40 1 1 bottom
fet XMRS sg13_lv_pmos 8.16 65.4 20 1 1 bottom
fet XMO sg13_lv_pmos 11.44 78.54 1.8 1 6 bottom 3
fet XMPD sg13_lv_pmos 21.62 76.27 9.125 1 12 bottom
fet XMB1 sg13_lv_pmos 41.00 45.4 40 1 1 bottom
fet XMB2 sg13_lv_pmos 44.28 45.4 40 1 1 bottom

# Decoupling caps in the east column
set capcell [magic::gencell_makecell sg13g2::cap_cmim w 26 l 26]
place XCN $capcell 83.6 16.6
place XCP $capcell 83.6 46.6

load vcobias

# RAILS AND TAPS
# vss along the south edge, vdd along the north edge, Metal1 to Metal3
foreach layer {m1 m2 m3} {
    rect $layer 0 0 $east 2.4
    rect $layer 0 86.0 $east $ytop
}
rect via1 0.4 0.3 [expr {$east - 0.4}] 0.9
rect via2 0.4 1.5 [expr {$east - 0.4}] 2.1
rect via1 0.4 87.5 [expr {$east - 0.4}] 88.1
rect via2 0.4 86.3 [expr {$east - 0.4}] 86.9
tap p 0.4 0.5 [expr {$east - 0.4}] 1.9

# P well, ties along the rail and between devices
rect nwell 0 44.7 48.2 88.6
tap n 0.4 86.4 47.6 88.0
foreach x {0.80 4.08 7.36 10.64 20.82 39.74 43.48 46.76} {
    tap n [expr {$x - 0.2}] 45.4 [expr {$x + 0.2}] 86.6
}

# N1 ties between devices
foreach x {0.80 5.08 9.36 13.64 17.92 22.20 26.48 30.76 35.04 39.32 53.64 67.96} {
    tap p [expr {$x - 0.2}] 1.8 [expr {$x + 0.2}] 23.4
}

# N2 ties under the row, fed from four N1 ties
foreach x {5.08 26.48 39.32 67.96} {
    rect m1 [expr {$x - 0.18}] 23.0 [expr {$x + 0.18}] 27.1
}
tap p 1.0 26.7 42.4 27.1
tap p 56.8 26.7 68.16 27.1

# XMD1 and XMD2 each in its own well, tied to its own source (s1, s2)
foreach name {XMD1 XMD2} {
    set xl [expr {[column $name 0] - 0.15}]
    rect nwell [expr {$xl - 0.6}] 26.3 [expr {$xl + 3.66}] 38.3
    tap n $xl 26.75 [expr {$xl + 3.06}] 27.15
    foreach k {0 2} {
        supply $name $k 27.1
    }
}

# SUPPLY CONNECTIONS
foreach name {XMAR XMRM XMKR XMKD XMK1 XMK2 XMA1 XMA2 XMKO} {
    supply $name 1 2.3
}
foreach k {1 3 5 7 9} {
    supply XMND $k 2.3
    supply XMNM $k 2.3
}
foreach name {XMOR XMBD XMRS XMB1 XMB2} {
    supply $name 1 86.1
}
foreach k {1 3 5} {
    supply XMO $k 86.1
}
foreach k {1 3 5 7 9 11} {
    supply XMPD $k 86.1
}

# Follower drains
hwire m3 $te 1.6 41.6
hwire m3 $te 57.3 65.9
foreach {name ks} {XMFR {0 2 4 6} XMF1 {0 2 4 6 8 10} XMF2 {0 2 4 6 8 10} XMFO {0 2 4 6}} {
    foreach k $ks {
        sdpin $name $k $te
    }
}
foreach x {15.0 26.7 60.9} {
    vwire m4 $x $te 87.2 1.0
    via via3 $x $te
    via via3 $x 87.2
}

# XMO rows joined column by column
foreach k {0 1 2 3 4 5 6} {
    vwire m2 [column XMO $k] 78.67 85.27 0.2
}

# DIODES
foreach name {XMAR XMKD XMA1 XMA2 XMBD} {
    diode $name 0
}
foreach k {0 2 4 6 8} {
    diode XMND $k
}
foreach k {0 2 4 6 8 10 12} {
    diode XMPD $k
}

# NETS
# vbr
hwire m3 $tb 1.0 [gatecenter XMRM 0]
sdpin XMAR 0 $tb
gatepin XMRM 0 $tb
hwire m3 $tg 1.0 [gatecenter XMFR 1]
gatepin XMFR 1 $tg
hwire m3 $ti 1.0 [column XMOR 0]
sdpin XMOR 0 $ti
jump 1.0 $tb $tg $ti

# vgr
hwire m3 $tc 9.9 [column XMKR 0]
sdpin XMKR 0 $tc
hwire m3 $tf [column XMFR 1] 9.9
foreach k {1 3 5} {
    sdpin XMFR $k $tf
}
hwire m3 $th [gatecenter XMOR 0] 9.9
gatepin XMOR 0 $th
jump 9.9 $tc $tf $th

# vpb
hwire m3 $tc [column XMRM 0] 6.6
sdpin XMRM 0 $tc
hwire m3 $tm [gatecenter XMBD 0] [gatecenter XMB2 0]
foreach name {XMBD XMRS XMB1 XMB2} {
    gatepin $name 0 $tm
}
jump 6.6 $tc $tm

# vsink
hwire m3 $ta 10.9 [gatecenter XMKO 0]
gatepin XMKR 0 $ta
sdpin XMKD 0 $ta
foreach name {XMK1 XMK2 XMKO} {
    gatepin $name 0 $ta
}
hwire m3 $tn [column XMRS 0] 10.9
sdpin XMRS 0 $tn
jump 10.9 $ta $tn

# vf1 and vf2
foreach {side x track} [list 1 19.5 $th 2 29.5 $ti] {
    hwire m3 $tc [column XMK$side 0] $x
    sdpin XMK$side 0 $tc
    hwire m3 $tf [column XMF$side 1] [column XMF$side 9]
    foreach k {1 3 5 7 9} {
        sdpin XMF$side $k $tf
    }
    hwire m3 $track $x [gatecenter XMD$side 0]
    gatepin XMD$side 0 $track
    jump $x $tc $tf $track
}

# vb1
hwire m3 $td [column XMA1 0] 28.0
sdpin XMA1 0 $td
hwire m3 $tg 28.0 [gatecenter XMFO 0]
sdpin XMD1 1 $tg
gatepin XMFO 0 $tg
jump 28.0 $td $tg

# vb2
hwire m3 $td [column XMA2 0] 42.2
sdpin XMA2 0 $td
hwire m3 $tf 42.2 [column XMD2 1]
sdpin XMD2 1 $tf
jump 42.2 $td $tf

# vg
hwire m3 $tc [column XMKO 0] 36.6
sdpin XMKO 0 $tc
hwire m3 $tf [column XMFO 1] 64.9
foreach k {1 3 5} {
    sdpin XMFO $k $tf
}
set x [gatecenter XMO 0]
foreach y {83.38 80.85 78.32} {
    via via1 $x $y
}
vwire m2 $x $tl 83.38 0.2
via via2 $x $tl
hwire m3 $tl $x 64.9
jump 36.6 $tc $tl
jump 64.9 $tf $tl

# s1 and s2: pair sources and resistor ends, across the N2 row
hwire m3 37.64 43.3 54.7
hwire m3 28.16 47.9 54.7
foreach k {0 2} {
    sdvia XMD1 $k 37.64
    sdvia XMD2 $k 28.16
}
foreach y {37.64 28.16} {
    rect m2 54.52 [expr {$y - 0.25}] 54.88 [expr {$y + 0.25}]
    via via2 54.7 $y
}
hwire m3 $tj [column XMB1 0] 43.3
sdpin XMB1 0 $tj
hwire m3 $tk [column XMB2 0] 47.9
sdpin XMB2 0 $tk
jump 43.3 37.64 $tj
jump 47.9 28.16 $tk

# vctrl and vmid from the west edge
hwire m3 $tj 0.15 [gatecenter XMF1 0]
gatepin XMF1 0 $tj
hwire m3 $tk 0.15 [gatecenter XMF2 0]
gatepin XMF2 0 $tk

# vbn
hwire m3 $tb 40.5 55.0
hwire m3 $tb 55.0 [expr {$east - 0.75}] 1.5
gatepin XMND 0 $tb
gatepin XMNM 0 $tb
hwire m3 82.0 [column XMO 0] [column XMO 6]
foreach k {0 2 4 6} {
    sdvia XMO $k 82.0
}
vwire m2 [column XMO 6] $tj 79.0 0.2
via via2 [column XMO 6] $tj
hwire m3 $tj [column XMO 6] 40.5
jump 40.5 $tb $tj

# vbp
hwire m3 6.0 [column XMNM 0] 66.4
foreach k {0 2 4 6 8} {
    sdvia XMNM $k 6.0
}
hwire m3 $tn [gatecenter XMPD 0] 55.0
hwire m3 $tn 55.0 [expr {$east - 0.75}] 1.5
gatepin XMPD 0 $tn
jump 66.4 6.0 $tn

# CAPS
# XCN bottom plate to the vss rail
rect m5 71.0 0.3 96.2 3.2
rect m4 71.0 0.3 96.2 2.3
rect via4 71.5 1.4 95.7 2.0
rect via3 71.5 0.5 95.7 1.1

# XCN top plate to the vbn line, east of the plate
rect m6 96.0 23.9 100.6 25.9
rect m5 98.7 23.9 100.6 25.9
rect m4 98.7 24.15 100.6 25.65
foreach type {via5 via4 via3} {
    rect $type 99.1 24.4 100.1 25.4
}

# XCP bottom plate to the vbp line
rect m5 96.0 43.4 100.6 45.4
rect m4 98.7 43.65 100.6 45.15
foreach type {via4 via3} {
    rect $type 99.1 43.9 100.1 44.9
}

# XCP top plate to the vdd rail
rect m6 80.0 59.0 90.0 $ytop
rect m5 80.0 86.0 90.0 $ytop
rect m4 80.0 86.0 90.0 $ytop
foreach type {via5 via4 via3} {
    rect $type 80.5 86.5 89.5 87.9
}

# PORTS
proc pin {name index x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    label $name c m3
    port make $index
}
pin vctrl 1 0.0 [expr {$tj - 0.15}] 0.3 [expr {$tj + 0.15}]
pin vmid 2 0.0 [expr {$tk - 0.15}] 0.3 [expr {$tk + 0.15}]
pin vbp 3 [expr {$east - 1.0}] [expr {$tn - 0.75}] $east [expr {$tn + 0.75}]
pin vbn 4 [expr {$east - 1.0}] [expr {$tb - 0.75}] $east [expr {$tb + 0.75}]
pin vdd 5 0.0 86.0 2.0 $ytop
pin vss 6 0.0 0.0 2.0 2.4

gds write vcobias.gds
quit -noprompt
