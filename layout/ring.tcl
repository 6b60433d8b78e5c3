drc off
gds readonly true
gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds

# DRAWING HELPERS
proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# 0.05 um of metal on every side meets both endcap rules
proc via {level x y} {
    set metals {m1 m2 m3 m4 m5}
    rect [lindex $metals [expr {$level - 1}]] [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect [lindex $metals $level] [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# inner pads 0.4 um square for the metal minimum area
proc stack {from to x y} {
    set metals {m1 m2 m3 m4 m5}
    for {set level $from} {$level < $to} {incr level} {
        via $level $x $y
        if {$level > $from} {
            rect [lindex $metals [expr {$level - 1}]] [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        }
    }
}

# a new cell, never one read from a stale file in the run folder
proc edit {cell} {
    cellname create $cell
    load $cell
}

proc place {cell x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent ${x}um ${y}um
}

# A device cell from the kit's generator. With gate contacts on one side only, its diffusion
# centre lies 0.095 um off the origin, towards the other side.
proc mos {name kind w l nf side} {
    edit $name
    box values 0 0 0 0
    set top [expr {$side eq "top"}]
    sg13g2::${kind}_draw [dict merge [sg13g2::${kind}_defaults] \
        [list w $w l $l nf $nf m 1 guard 0 topc $top botc [expr {1 - $top}] conn_gates 0 \
             viasrc 0 viadrn 0 viagate 0 doports 0]]
}

# contact column and gate x in a row centred on xc
proc column {xc pitch nf i} { expr {$xc + ($i - $nf / 2.0) * $pitch} }
proc gate {xc pitch nf j} { expr {$xc + ($j + 0.5 - $nf / 2.0) * $pitch} }

# via1 onto a metal2 line at y
proc strap {xc pitch nf first last step y} {
    for {set i $first} {$i <= $last} {incr i $step} {
        via 1 [column $xc $pitch $nf $i] $y
    }
}

# DEVICES
mos ring_legs_p sg13_lv_pmos 1.9 0.26 39 top
mos ring_legs_n sg13_lv_nmos 1.8 0.26 39 bottom
mos ring_stage_p sg13_lv_pmos 2 0.13 24 bottom
mos ring_stage_n sg13_lv_nmos 2 0.13 12 top
mos ring_nand_p sg13_lv_pmos 2 0.13 26 bottom
mos ring_nand_n sg13_lv_nmos 2 0.13 72 top
edit ring_cap
box values 0 0 0 0
sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] {w 2.58 l 2.58 doports 0}]

# RING LEGS
# Each side is one row of 39 fingers on shared diffusion: an end dummy held off, 7 fixed, then
# bands 4 to 0, contacted towards their buses. The dummy's gate is tied to the source line, and
# it gives the fixed legs a finger on either side. Buses and rails belong to the top cell.
set stage_width 27.5
set legs_x 13.75
set legs_pitch 0.64
set legs_groups {off 0 0 vb 1 7 b4 8 23 b3 24 31 b2 32 35 b1 36 37 b0 38 38}
# bus track centres, outwards from the row
set bus_y {vb 7.6 b0 8.7 b1 9.5 b2 10.3 b3 11.1 b4 11.9}

edit ring_legs
place ring_legs_p $legs_x 4.245
place ring_legs_n $legs_x -4.195

foreach {sign side} {1 p -1 n} {
    # drain line towards the inverter, source line outwards
    set x1 [expr {[column $legs_x $legs_pitch 39 0] - 0.15}]
    set x2 [expr {[column $legs_x $legs_pitch 39 39] + 0.15}]
    rect m2 $x1 [expr {$sign > 0 ? 3.35 : -3.95}] $x2 [expr {$sign > 0 ? 3.95 : -3.35}]
    rect m2 $x1 [expr {$sign > 0 ? 4.35 : -4.85}] $x2 [expr {$sign > 0 ? 4.95 : -4.25}]
    strap $legs_x $legs_pitch 39 0 38 2 [expr {$sign * 3.65}]
    strap $legs_x $legs_pitch 39 1 39 2 [expr {$sign > 0 ? 4.65 : -4.55}]
    # source line up to the rail
    for {set i 1} {$i <= 39} {incr i 4} {
        via 2 [column $legs_x $legs_pitch 39 $i] [expr {$sign > 0 ? 4.65 : -4.55}]
    }

    # gate groups, each with one metal2 riser to its bus
    set pad_y [expr {$sign > 0 ? 5.32 : -5.22}]
    foreach {group first last} $legs_groups {
        set xa [expr {[gate $legs_x $legs_pitch 39 $first] - 0.13}]
        set xb [expr {[gate $legs_x $legs_pitch 39 $last] + 0.13}]
        if {$sign > 0} {
            rect m1 $xa 5.24 $xb 5.69
        } else {
            rect m1 $xa -5.69 $xb -5.14
        }
        set xr [gate $legs_x $legs_pitch 39 [expr {($first + $last + 1) / 2}]]
        set yr [expr {$sign * 5.52}]
        via 1 $xr $yr
        if {$group eq "off"} {
            set ys [expr {$sign > 0 ? 4.65 : -4.55}]
            rect m2 [expr {$xr - 0.15}] [expr {min($yr, $ys) - 0.15}] [expr {$xr + 0.15}] [expr {max($yr, $ys) + 0.15}]
            continue
        }
        set yb [expr {$sign * [dict get $bus_y $group]}]
        rect m2 [expr {$xr - 0.15}] [expr {min($yr, $yb) - 0.15}] [expr {$xr + 0.15}] [expr {max($yr, $yb) + 0.15}]
        via 2 $xr $yb
    }

    # tap row just beyond the gate straps, a micron from every leg
    set tx1 [column $legs_x $legs_pitch 39 0]
    set tx2 [column $legs_x $legs_pitch 39 39]
    set ty [expr {$sign * 6.2}]
    rect [expr {$sign > 0 ? "nsd" : "psd"}] $tx1 [expr {$ty - 0.2}] $tx2 [expr {$ty + 0.2}]
    rect [expr {$sign > 0 ? "nsc" : "psc"}] [expr {$tx1 + 0.07}] [expr {$ty - 0.08}] [expr {$tx2 - 0.07}] [expr {$ty + 0.08}]
    rect m1 $tx1 [expr {$ty - 0.15}] $tx2 [expr {$ty + 0.15}]
    foreach i {1 9 13 21 25 31} {
        stack 1 3 [column $legs_x $legs_pitch 39 $i] $ty
    }
}
rect nwell 0 0.15 $stage_width 6.7

# RING STAGE
# The inverter sits between the leg rows, its sources joined to the leg drains by metal2 plates.
set stage_pitch 0.51
set stage_p_x 13.75
set stage_n_x 10.69
set stage_out_x 10.69
set stage_in_x 17.0

edit ring_stage
place ring_legs 0 0
place ring_stage_p $stage_p_x 1.405
place ring_stage_n $stage_n_x -1.405

set p1 [expr {[column $stage_p_x $stage_pitch 24 0] - 0.15}]
set p2 [expr {[column $stage_p_x $stage_pitch 24 24] + 0.15}]
set n1 [expr {[column $stage_n_x $stage_pitch 12 0] - 0.15}]
set n2 [expr {[column $stage_n_x $stage_pitch 12 12] + 0.15}]
rect m2 $p1 1.7 $p2 3.95
rect m2 $p1 0.7 $p2 1.3
rect m2 $n1 -3.95 $n2 -1.7
rect m2 $n1 -1.3 $n2 1.3
strap $stage_p_x $stage_pitch 24 0 24 2 2.0
strap $stage_p_x $stage_pitch 24 1 23 2 1.0
strap $stage_n_x $stage_pitch 12 0 12 2 -2.0
strap $stage_n_x $stage_pitch 12 1 11 2 -1.0

rect m1 [expr {[gate $stage_p_x $stage_pitch 24 0] - 0.13}] -0.36 [expr {[gate $stage_p_x $stage_pitch 24 23] + 0.13}] 0.36
stack 1 3 $stage_in_x 0
via 2 $stage_out_x 0

# NAND STAGE
# NMOS fingers by thirds: en_drive, out5, held_drive, with nand1 on every even diffusion. The
# PMOS held_drive gate reaches its third through metal5, above the ring tracks.
set nand_width 38.5
set nand_legs_x 5.5
set nand_n_x 19.25
set nand_p_x 18.74
set nand_out_x 16.0
set nand_in_x 22.0
set nand_en_x [gate $nand_n_x $stage_pitch 72 10]
set nand_held_x [gate $nand_n_x $stage_pitch 72 60]
set nand_held_p_x [gate $nand_p_x $stage_pitch 26 1]

edit ring_nand
place ring_legs $nand_legs_x 0
place ring_nand_p $nand_p_x 1.405
place ring_nand_n $nand_n_x -1.405
rect nwell 0 0.15 $nand_width 6.7

proc nand_n {i} { column $::nand_n_x $::stage_pitch 72 $i }
proc nand_p {i} { column $::nand_p_x $::stage_pitch 26 $i }
set legs_m2_left [expr {$nand_legs_x + [column $legs_x $legs_pitch 39 0] - 0.15}]
set legs_m2_right [expr {$nand_legs_x + [column $legs_x $legs_pitch 39 39] + 0.15}]

# NMOS row: nand1 | out1 | nand1 above, sn1 | nand1 | sn1 below
rect m2 [expr {[nand_n 0] - 0.15}] -1.3 [expr {[nand_n 24] + 0.15}] -0.7
rect m2 [expr {[nand_n 25] - 0.15}] -1.3 [expr {[nand_n 47] + 0.15}] -0.7
rect m2 [expr {[nand_n 48] - 0.15}] -1.3 [expr {[nand_n 72] + 0.15}] -0.7
rect m2 [expr {[nand_n 1] - 0.15}] -2.3 [expr {[nand_n 23] + 0.15}] -1.7
rect m2 [expr {[nand_n 24] - 0.15}] -2.3 [expr {[nand_n 48] + 0.15}] -1.7
rect m2 [expr {[nand_n 49] - 0.15}] -2.3 [expr {[nand_n 71] + 0.15}] -1.7
strap $nand_n_x $stage_pitch 72 0 24 2 -1.0
strap $nand_n_x $stage_pitch 72 25 47 2 -1.0
strap $nand_n_x $stage_pitch 72 48 72 2 -1.0
strap $nand_n_x $stage_pitch 72 1 23 2 -2.0
strap $nand_n_x $stage_pitch 72 24 48 2 -2.0
strap $nand_n_x $stage_pitch 72 49 71 2 -2.0
rect m2 $legs_m2_left -3.95 [expr {[nand_n 23] + 0.15}] -1.7
rect m2 [expr {[nand_n 49] - 0.15}] -3.95 $legs_m2_right -1.7

# PMOS row: sp1 above, out1 below; stop1 (column 1) stays in metal1
rect m2 [expr {[nand_p 2] - 0.15}] 1.7 [expr {[nand_p 26] + 0.15}] 3.95
rect m2 [expr {[nand_p 0] - 0.15}] 0.7 [expr {[nand_p 25] + 0.15}] 1.3
strap $nand_p_x $stage_pitch 26 2 26 2 2.0
via 1 [nand_p 0] 1.0
strap $nand_p_x $stage_pitch 26 3 25 2 1.0
rect m2 13.49 -1.3 18.5 1.3

# gates
rect m1 [expr {[gate $nand_p_x $stage_pitch 26 2] - 0.13}] -0.36 [expr {[gate $nand_p_x $stage_pitch 26 25] + 0.13}] 0.36
rect m1 [expr {[gate $nand_n_x $stage_pitch 72 0] - 0.13}] -0.36 [expr {[gate $nand_n_x $stage_pitch 72 23] + 0.13}] -0.2
rect m1 [expr {[gate $nand_n_x $stage_pitch 72 48] - 0.13}] -0.36 [expr {[gate $nand_n_x $stage_pitch 72 71] + 0.13}] -0.2
rect m1 [expr {[gate $nand_p_x $stage_pitch 26 0] - 0.13}] -0.36 [expr {[gate $nand_p_x $stage_pitch 26 0] + 0.13}] 0.36
rect m1 [expr {$nand_held_p_x - 0.15}] 0.06 [expr {$nand_held_p_x + 0.15}] 0.36
rect m1 [expr {$nand_held_x - 0.15}] -0.36 [expr {$nand_held_x + 0.15}] -0.06
rect m1 [expr {$nand_en_x - 0.15}] -0.36 [expr {$nand_en_x + 0.15}] -0.06
stack 1 5 $nand_held_p_x 0.21
stack 1 5 $nand_held_x -0.21
stack 1 5 $nand_en_x -0.21
rect m5 [expr {$nand_held_p_x - 0.2}] -0.41 [expr {$nand_held_x + 0.2}] 0.41
stack 1 3 $nand_in_x 0
via 2 $nand_out_x 0

# BAND GROUP SWITCHES
# One slice a band at the west end, where the group buses start: PMOS pair above, NMOS pair
# below, inverter in the cell row. band and band_n run down each slice in metal4.
set switch_widths {
    mps {1 2 4 8 16} mpo {0.5 1 1 1 1}
    mno {0.5 1 1 1 1} mns {0.5 1 2 4 8}
}
set column_width 30.0
set row_y -22.0

# fingers of at most 2 um
proc fingers {w} {
    if {$w <= 2} {return [list $w 1]}
    list 2 [expr {int($w / 2)}]
}

proc diff_width {w} {
    lassign [fingers $w] finger nf
    expr {$nf * 0.51 + 0.3}
}

proc switch_cell {type w} {
    set name ring_sw_${type}[expr {int($w * 100)}]
    if {[cellname list exists $name] eq 0} {
        lassign [fingers $w] finger nf
        if {$type eq "p"} {
            mos $name sg13_lv_pmos $finger 0.13 $nf top
        } else {
            mos $name sg13_lv_nmos $finger 0.13 $nf bottom
        }
    }
    return $name
}

# switch centred on xc, returning its gate stack
proc band_switch {type w xc source_y drain_y} {
    lassign [fingers $w] finger nf
    set sign [expr {$type eq "p" ? 1 : -1}]
    place [switch_cell $type $w] $xc [expr {$sign * 14.095}]
    for {set i 0} {$i <= $nf} {incr i} {
        set x [column $xc 0.51 $nf $i]
        set target [expr {$i % 2 ? $drain_y : $source_y}]
        via 1 $x [expr {$sign * 14.0}]
        rect m2 [expr {$x - 0.15}] [expr {min($target, $sign * 14.0)}] [expr {$x + 0.15}] [expr {max($target, $sign * 14.0)}]
        via 2 $x $target
    }
    set pad [expr {$sign * (14.0 + $finger / 2.0 + 0.22)}]
    set xa [expr {[gate $xc 0.51 $nf 0] - 0.13}]
    set xb [expr {[gate $xc 0.51 $nf [expr {$nf - 1}]] + 0.13}]
    rect m1 $xa [expr {min($pad - 0.08 * $sign, $pad + 0.4 * $sign)}] $xb [expr {max($pad - 0.08 * $sign, $pad + 0.4 * $sign)}]
    set y [expr {$pad + 0.2 * $sign}]
    stack 1 4 $xc $y
    return [list $xc $y]
}

foreach {type key} {p mps p mpo n mno n mns} {
    foreach width [dict get $switch_widths $key] {switch_cell $type $width}
}

# TOP CELL
edit ring

# band column
set x0 2.5
for {set k 0} {$k < 5} {incr k} {
    foreach key {mps mpo mno mns} {
        set w($key) [lindex [dict get $switch_widths $key] $k]
        set d($key) [diff_width $w($key)]
    }
    set slice [expr {max($d(mps) + $d(mpo), $d(mno) + $d(mns)) + 2.6}]
    set west [expr {$x0 + 0.4}]
    set east [expr {$x0 + $slice - 0.4}]
    set bus [dict get $bus_y b$k]
    set gates(mps) [band_switch p $w(mps) [expr {$x0 + 0.9 + $d(mps) / 2}] 7.6 $bus]
    set gates(mpo) [band_switch p $w(mpo) [expr {$x0 + 0.9 + $d(mps) + 0.8 + $d(mpo) / 2}] 5.4 $bus]
    set gates(mno) [band_switch n $w(mno) [expr {$x0 + 0.9 + $d(mno) / 2}] -5.4 -$bus]
    set gates(mns) [band_switch n $w(mns) [expr {$x0 + 0.9 + $d(mno) + 0.8 + $d(mns) / 2}] -7.6 -$bus]
    foreach {key side} {mps west mno west mpo east mns east} {
        lassign $gates($key) gx gy
        set vx [set $side]
        rect m4 [expr {min($gx, $vx) - 0.15}] [expr {$gy - 0.15}] [expr {max($gx, $vx) + 0.15}] [expr {$gy + 0.15}]
    }

    set inv_x [expr {$x0 + $slice / 2 - 0.72}]
    place sg13g2_inv_1 $inv_x $row_y
    set ay [expr {$row_y + 1.685}]
    set yy [expr {$row_y + 2.6}]
    via 1 [expr {$inv_x + 0.4675}] $ay
    rect m2 [expr {$inv_x + 0.3175}] [expr {$ay - 0.15}] [expr {$east + 0.15}] [expr {$ay + 0.15}]
    stack 2 4 $east $ay
    via 1 [expr {$inv_x + 0.97}] $yy
    rect m2 [expr {$west - 0.15}] [expr {$yy - 0.15}] [expr {$inv_x + 1.12}] [expr {$yy + 0.15}]
    stack 2 4 $west $yy
    rect m4 [expr {$west - 0.15}] $yy [expr {$west + 0.15}] [lindex $gates(mps) 1]
    rect m4 [expr {$east - 0.15}] $ay [expr {$east + 0.15}] [lindex $gates(mpo) 1]
    set band_x($k) $east
    set x0 [expr {$x0 + $slice}]
}

# P-GROUP NMOS SWITCHES
# vbp sits only 0.45 to 0.6 V above vss, where the PMOS switch is barely on at ss, so each
# p-group net also gets an NMOS switch on band, which makes a transmission gate. They sit in a
# column of their own west of the band column, on the NMOS side, and band reaches each from its
# slice's metal4 line through metal5 under the switches.
set pass_widths {0.5 1 2 4 8}
set span 0.9
foreach width $pass_widths {
    set span [expr {$span + [diff_width $width] + 0.8}]
}
set west_edge [expr {-($span + 0.1)}]
set x [expr {$west_edge + 0.9}]
for {set k 0} {$k < 5} {incr k} {
    set width [lindex $pass_widths $k]
    set pass_width [diff_width $width]
    lassign [band_switch n $width [expr {$x + $pass_width / 2}] 7.6 [dict get $bus_y b$k]] gx gy
    set y5 [expr {-17.4 - 0.6 * $k}]
    rect m4 [expr {$gx - 0.15}] [expr {$y5 - 0.15}] [expr {$gx + 0.15}] $gy
    via 4 $gx $y5
    rect m5 [expr {$gx - 0.15}] [expr {$y5 - 0.15}] [expr {$band_x($k) + 0.15}] [expr {$y5 + 0.15}]
    via 4 $band_x($k) $y5
    set x [expr {$x + $pass_width + 0.8}]
}

# column taps, tied down the west edge to the rails
rect nwell 0.6 12.6 [expr {$column_width - 0.3}] 17.1
rect nsd 1.2 16.4 [expr {$column_width - 0.6}] 16.8
rect nsc 1.27 16.52 [expr {$column_width - 0.67}] 16.68
rect m1 1.2 16.45 [expr {$column_width - 0.6}] 16.75
rect psd [expr {$west_edge + 0.6}] -16.8 [expr {$column_width - 0.6}] -16.4
rect psc [expr {$west_edge + 0.67}] -16.68 [expr {$column_width - 0.67}] -16.52
rect m1 [expr {$west_edge + 0.6}] -16.75 [expr {$column_width - 0.6}] -16.45
foreach sign {1 -1} {
    via 1 1.5 [expr {$sign * 16.6}]
    rect m2 1.35 [expr {min($sign * 16.6, $sign * 5.4)}] 1.65 [expr {max($sign * 16.6, $sign * 5.4)}]
    via 2 1.5 [expr {$sign * 5.4}]
}

# RING ROW
# Order from west: NAND (stage 1), stages 5, 2, 4, 3. Interleaving keeps every hop within
# two stage pitches, stage 5 back to the NAND included, and the shorter wires get stubs so
# that all five outputs carry the same length of track.
set nand_x $column_width
set stage_x {5 68.5 2 96.0 4 123.5 3 151.0}
set row_end 178.5
place ring_nand $nand_x 0
foreach {stage x} $stage_x {
    place ring_stage $x 0
    set out_x($stage) [expr {$x + $stage_out_x}]
    set in_x($stage) [expr {$x + $stage_in_x}]
}
set out_x(1) [expr {$nand_x + $nand_out_x}]
set in_x(1) [expr {$nand_x + $nand_in_x}]

# Rails and buses run the whole length in metal3. The rails, over the leg sources and taps,
# are over 2 um wide. vbp and vbn enter at the west end, where vcobias sits, and are 1 um
# wide, next to the rails, to hold them against the band buses switching beside them.
rect m3 $west_edge 4.35 $row_end 6.5
rect m3 $west_edge -6.5 $row_end -4.25
foreach {group y} $bus_y {
    set half [expr {$group eq "vb" ? 0.5 : 0.2}]
    rect m3 $west_edge [expr {$y - $half}] $row_end [expr {$y + $half}]
    rect m3 $west_edge [expr {-$y - $half}] $row_end [expr {-$y + $half}]
}

# one metal4 track per output over the inverter rows, all of the longest hop's length
set track_y {1 1.1 2 -2.3 3 3.5 4 2.3 5 -1.1}
set length 0
foreach stage {1 2 3 4 5} {
    set next [expr {$stage % 5 + 1}]
    set length [expr {max($length, abs($in_x($next) - $out_x($stage)))}]
}
foreach stage {1 2 3 4 5} {
    set next [expr {$stage % 5 + 1}]
    set y [dict get $track_y $stage]
    set xa [expr {min($in_x($next), $out_x($stage))}]
    set xb [expr {max($in_x($next), $out_x($stage))}]
    if {$xa + $length <= $row_end} {
        set xb [expr {$xa + $length}]
    } else {
        set xa [expr {$xb - $length}]
    }
    rect m4 [expr {$xa - 0.25}] [expr {$y - 0.25}] [expr {$xb + 0.25}] [expr {$y + 0.25}]
    set track($stage) [list $xa $xb $y]
    foreach x [list $out_x($stage) $in_x($next)] {
        rect m3 [expr {$x - 0.15}] [expr {min(0, $y) - 0.15}] [expr {$x + 0.15}] [expr {max(0, $y) + 0.15}]
        via 3 $x $y
    }
}

# CELL ROW
# band inverters, enable logic and dummy loads in one row under the block
set row_east 123.8
rect m1 0.3 [expr {$row_y - 0.22}] $row_east [expr {$row_y + 0.22}]
rect m1 0.3 [expr {$row_y + 3.56}] $row_east [expr {$row_y + 4.0}]

proc drop {stage x y} {
    lassign $::track($stage) xa xb ty
    via 4 $x $ty
    rect m5 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $ty
}
proc pin {cell dx dy} {
    list [expr {$::cell_x($cell) + $dx}] [expr {$::row_y + $dy}]
}

foreach {cell type x} {
    en_buffer sg13g2_buf_8 30.0 retime sg13g2_dfrbp_1 36.24 hold sg13g2_dllr_1 50.16
    held_buffer sg13g2_buf_8 59.28 dummy_gate4 sg13g2_nand2b_1 86.0 dummy_gate13 sg13g2_nand2b_1 95.0
    dummy_tap1 sg13g2_inv_2 97.4 dummy_tap5 sg13g2_inv_2 108.08 window sg13g2_nand2b_1 110.0
    dummy_tap2 sg13g2_inv_2 112.4
} {
    place $type $x $row_y
    set cell_x($cell) $x
}

# en and held: metal3 above the pins
set logic_y [expr {$row_y + 3.1}]
foreach {cell dx dy} {en_buffer 1.04 1.685 retime 13.34 0.89 held_buffer 1.04 1.685 hold 7.13 0.89} {
    lassign [pin $cell $dx $dy] x y
    stack 1 3 $x $y
    rect m3 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $logic_y
}
lassign [pin hold 0.91 2.0] x y
via 1 $x $y
rect m2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.45}]
via 2 $x [expr {$y + 0.3}]
rect m3 [expr {$x - 0.15}] [expr {$y + 0.3}] [expr {$x + 0.15}] $logic_y
rect m3 [expr {[lindex [pin en_buffer 1.04 0] 0] - 0.15}] [expr {$logic_y - 0.15}] [expr {$x + 0.15}] [expr {$logic_y + 0.15}]
rect m3 [expr {[lindex [pin hold 7.13 0] 0] - 0.15}] [expr {$logic_y - 0.15}] [expr {[lindex [pin held_buffer 1.04 0] 0] + 0.15}] [expr {$logic_y + 0.15}]

# window_n back to the latch in metal4
set window_y [expr {$row_y + 2.9}]
lassign [pin hold 1.45 1.64] gx gy
via 1 $gx $gy
rect m2 [expr {$gx - 0.15}] [expr {$gy - 0.15}] [expr {$gx + 0.85}] [expr {$gy + 0.15}]
stack 2 4 [expr {$gx + 0.7}] $gy
lassign [pin window 1.95 0.96] wx wy
stack 1 4 $wx $wy
rect m4 [expr {$gx + 0.55}] [expr {$window_y - 0.15}] [expr {$wx + 0.15}] [expr {$window_y + 0.15}]
rect m4 [expr {$gx + 0.55}] $gy [expr {$gx + 0.85}] $window_y
rect m4 [expr {$wx - 0.15}] $wy [expr {$wx + 0.15}] $window_y

# en_drive and held_drive up to the NAND in metal5
foreach {cell stack_x} [list en_buffer [expr {$nand_x + $nand_en_x}] held_buffer [expr {$nand_x + $nand_held_x}]] {
    lassign [pin $cell 5.6 1.68] x y
    stack 1 5 $x $y
    rect m5 [expr {min($x, $stack_x) - 0.15}] [expr {$y - 0.15}] [expr {max($x, $stack_x) + 0.15}] [expr {$y + 0.15}]
    rect m5 [expr {$stack_x - 0.15}] $y [expr {$stack_x + 0.15}] -0.21
}

# tie-offs: both RESET_B to vdd, the spare NAND input to vss
foreach {cell dx dy rail} {retime 2.45 1.74 3.78 hold 6.28 1.61 3.78 dummy_gate4 0.4 1.68 0} {
    lassign [pin $cell $dx $dy] x y
    via 1 $x $y
    rect m2 [expr {$x - 0.15}] [expr {min($y, $row_y + $rail)}] [expr {$x + 0.15}] [expr {max($y, $row_y + $rail)}]
    via 1 $x [expr {$row_y + $rail}]
}

# ring loads
# One metal5 drop per output, onto its gate input. The inverter and MIM loads hang off that
# input in the row, as the divider and buffer hang off the taps.
foreach {stage cell dx} {4 dummy_gate4 1.02 3 dummy_gate13 0.4 1 dummy_gate13 1.02 5 window 0.4 2 window 1.02} {
    lassign [pin $cell $dx 1.68] x y
    stack 1 5 $x $y
    drop $stage $x $y
    set drop_x($stage) $x
}
set cap_y [expr {$row_y - 1.2}]
foreach {stage cell side} {1 dummy_tap1 1 5 dummy_tap5 -1 2 dummy_tap2 1} {
    lassign [pin $cell 0.445 1.685] x y
    rect m2 [expr {min($x, $drop_x($stage)) - 0.15}] [expr {$y - 0.15}] [expr {max($x, $drop_x($stage)) + 0.15}] [expr {$y + 0.15}]
    stack 1 5 $x $y
    rect m5 [expr {$x - 0.15}] $cap_y [expr {$x + 0.15}] $y
    set cx [expr {$x + 3.0 * $side}]
    place ring_cap $cx $cap_y
    rect m5 [expr {$x - 0.31}] [expr {$cap_y - 0.31}] [expr {$x + 0.31}] [expr {$cap_y + 0.31}]
    rect via5 [expr {$x - 0.31}] [expr {$cap_y - 0.31}] [expr {$x + 0.31}] [expr {$cap_y + 0.31}]
    rect m6 [expr {min($x, $cx) - 0.63}] [expr {$cap_y - 0.82}] [expr {max($x, $cx) + 0.63}] [expr {$cap_y + 0.82}]
    stack 1 5 $cx $row_y
}

# row supplies: metal2 straps up to the rails at stage boundaries, clear of the legs
foreach x {68.5} {
    via 1 $x [expr {$row_y + 3.78}]
    rect m2 [expr {$x - 0.15}] [expr {$row_y + 3.78}] [expr {$x + 0.15}] 5.4
    via 2 $x 5.4
}
foreach x {30.0 123.5} {
    via 1 $x $row_y
    rect m2 [expr {$x - 0.15}] $row_y [expr {$x + 0.15}] -5.4
    via 2 $x -5.4
}

# PORTS
proc port_label {name layer x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make
}
set port_y [expr {$row_y - 1.4}]
port_label vbp m3 0.5 7.6
port_label vbn m3 0.5 -7.6
for {set k 0} {$k < 5} {incr k} {
    port_label band$k m4 $band_x($k) [expr {$row_y + 5.0}]
}
foreach {name dx dy} {ring_en 0.43 1.48 ref_clk 6.72 1.68} {
    lassign [pin retime $dx $dy] x y
    via 1 $x $y
    rect m2 [expr {$x - 0.15}] [expr {$port_y - 0.3}] [expr {$x + 0.15}] $y
    port_label $name m2 $x $port_y
}
port_label tap_div m4 [expr {[lindex $track(3) 0] + 0.5}] [lindex $track(3) 2]
port_label tap_out m4 [expr {[lindex $track(4) 1] - 0.5}] [lindex $track(4) 2]
port_label vdd m3 0.5 5.4
port_label vss m3 0.5 -5.4

gds write ring.gds
quit -noprompt
