# SIZES
# The M1 finger count sets the core: 140 draws the single-ended lna_core, 70 the half core of
# the differential version. The gate network scales with it, so Rbig and Rsw grow and the
# bypass switch and Cblk shrink as the fingers halve. The replica's fingers are set for
# each core, because MBc can't stay a 1:14 replica of 35 fingers.
set m1_fingers [expr {[info exists env(CORE_FINGERS)] ? $env(CORE_FINGERS) : 140}]
set cores {
    140 {lna_core 10 5}
    70  {lna_core_half 6 3}
}
if {![dict exists $cores $m1_fingers]} {
    error "no core is drawn with $m1_fingers M1 fingers"
}
lassign [dict get $cores $m1_fingers] cell mb_fingers mbc_fingers
set halves [expr {$m1_fingers / 70}]       ;# 2 single-ended, 1 half

set finger_w      5.0       ;# M1, M2, MB and MBc fingers
set finger_l      0.15
set m2_fingers    [expr {$m1_fingers / 2}]
set cascode_rows  5         ;# M2's rows are odd in the half core

set rc_l          3.2
set rf_l          2.4
set rsw_l         [expr {4.8 / $halves}]
set rbig_l        [expr {72.0 / $halves}]
set cblk_side     25.0
set cblk_units    $halves
set ramp_side     8.0       ;# XCr and XCr_b
set vcas_side     4.0       ;# XCvcas, at M2's gates

set mtn_w [expr {2.0 * $halves}] ; set mtn_nf 1 ; set mtn_l 0.15         ;# total width
set mtp_w [expr {4.0 * $halves}] ; set mtp_nf $halves ; set mtp_l 0.35
set inv_n_w 0.84
set inv_p_w 1.68
set mp5_w 0.42 ; set mp5_l 1.0
set mn4_w 0.42 ; set mn4_l 5.0
set pulldown_w 1.0

set out_dir [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]

# DRAWING PROCS
proc grid {v} { return [expr {round($v * 200.0) / 200.0}] }

proc rect {layer x0 y0 x1 y1} {
    set xa [grid [expr {min($x0, $x1)}]] ; set xb [grid [expr {max($x0, $x1)}]]
    set ya [grid [expr {min($y0, $y1)}]] ; set yb [grid [expr {max($y0, $y1)}]]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

# via1 of at least 0.26 um, with its metals
proc via1 {x0 y0 x1 y1} {
    rect via1 $x0 $y0 $x1 $y1
    rect m1 $x0 [expr {$y0 - 0.06}] $x1 [expr {$y1 + 0.06}]
    rect m2 [expr {$x0 - 0.06}] $y0 [expr {$x1 + 0.06}] $y1
}

proc via2 {x0 y0 x1 y1} {
    rect via2 $x0 $y0 $x1 $y1
    rect m2 $x0 [expr {$y0 - 0.06}] $x1 [expr {$y1 + 0.06}]
    rect m3 [expr {$x0 - 0.06}] $y0 [expr {$x1 + 0.06}] $y1
}

proc via3 {x0 y0 x1 y1} {
    rect via3 $x0 $y0 $x1 $y1
    rect m3 [expr {$x0 - 0.06}] [expr {$y0 - 0.06}] [expr {$x1 + 0.06}] [expr {$y1 + 0.06}]
    rect m4 [expr {$x0 - 0.06}] [expr {$y0 - 0.06}] [expr {$x1 + 0.06}] [expr {$y1 + 0.06}]
}

# m1 to m4 in a column 0.4 um wide
proc stack {x y {half 0.2}} {
    via1 [expr {$x - 0.2}] [expr {$y - $half}] [expr {$x + 0.2}] [expr {$y + $half}]
    via2 [expr {$x - 0.2}] [expr {$y - $half}] [expr {$x + 0.2}] [expr {$y + $half}]
    via3 [expr {$x - 0.2}] [expr {$y - $half}] [expr {$x + 0.2}] [expr {$y + $half}]
}

# substrate or well tap along a line, li only unless metal is asked for
proc tap {type x0 y0 x1 y1 {metal 0}} {
    if {$type == "p"} { set c psc ; set d psd } else { set c nsc ; set d nsd }
    rect $c $x0 $y0 $x1 $y1
    if {[expr {abs($x1 - $x0)}] >= [expr {abs($y1 - $y0)}]} {
        rect li [expr {$x0 - 0.08}] $y0 [expr {$x1 + 0.08}] $y1
        rect $d [expr {$x0 - 0.12}] [expr {$y0 - 0.06}] [expr {$x1 + 0.12}] [expr {$y1 + 0.06}]
        if {$metal} {
            rect mcon $x0 $y0 $x1 $y1
            rect m1 [expr {$x0 - 0.06}] [expr {$y0 - 0.03}] [expr {$x1 + 0.06}] [expr {$y1 + 0.03}]
        }
    } else {
        rect li $x0 [expr {$y0 - 0.08}] $x1 [expr {$y1 + 0.08}]
        rect $d [expr {$x0 - 0.06}] [expr {$y0 - 0.12}] [expr {$x1 + 0.06}] [expr {$y1 + 0.12}]
        if {$metal} {
            rect mcon $x0 $y0 $x1 $y1
            rect m1 [expr {$x0 - 0.03}] [expr {$y0 - 0.06}] [expr {$x1 + 0.03}] [expr {$y1 + 0.06}]
        }
    }
}

# horizontal p tap on vss, strapped in m1 except where an m1 column crosses it (holes:
# x spans of the crossing columns)
proc tap_line {x0 x1 y holes} {
    tap p $x0 [expr {$y - 0.085}] $x1 [expr {$y + 0.085}]
    set start $x0
    foreach hole [concat [lsort -real -index 0 $holes] [list [list [expr {$x1 + 0.36}] 0]]] {
        set stop [expr {[lindex $hole 0] - 0.36}]
        if {$stop - $start >= 0.17} {
            rect mcon $start [expr {$y - 0.085}] $stop [expr {$y + 0.085}]
            rect m1 [expr {$start - 0.06}] [expr {$y - 0.115}] [expr {$stop + 0.06}] [expr {$y + 0.115}]
        }
        set start [expr {[lindex $hole 1] + 0.36}]
    }
}

# DEVICE CELLS
# Each generator draws its device around the origin of a cell of its own; the cells are
# placed and flattened at the end.
set cell_count 0
proc device {generator params} {
    global cell_count devcells
    set key "$generator $params"
    if {[info exists devcells($key)]} { return $devcells($key) }
    set name "dev[incr cell_count]"
    cellname create $name
    load $name
    box values 0 0 0 0
    set full [dict merge [sky130::${generator}_defaults] $params]
    if {[info procs sky130::${generator}_check] != ""} {
        set full [sky130::${generator}_check $full]
    }
    sky130::${generator}_draw $full
    set devcells($key) $name
    return $name
}

proc place {cell x y {orient 0}} {
    load lna_core_tree
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    getcell $cell $orient child 0 0
}

proc mos {type nf w l args} {
    set params [dict create w $w l $l nf $nf m 1 guard 0 topc 1 botc 0 min_allc 0 \
        viasrc 100 viadrn 100 viagate 100 diffcov 100 polycov 100 full_metal 1 \
        doverlap 1 poverlap 0]
    foreach {key value} $args { dict set params $key $value }
    return [device sky130_fd_pr__$type $params]
}

# finger pitch and contact offset of the kit's MOS generator
proc contact_offset {l nf} {
    set half [expr {$l / 2.0}]
    if {$nf > 1 && $half < 0.0925} { set half 0.095 }
    return [expr {$half + 0.145}]
}

proc contact_x {cx l nf i} {
    set pitch [expr {2 * [contact_offset $l $nf]}]
    if {$nf == 1} { return [expr {$cx + ($i == 0 ? -1 : 1) * [contact_offset $l 1]}] }
    return [expr {$cx + ($i - $nf / 2.0) * $pitch}]
}

proc gate_x {cx l nf j} {
    set pitch [expr {2 * [contact_offset $l $nf]}]
    return [expr {$cx + ($j + 0.5 - $nf / 2.0) * $pitch}]
}

# poly, li and m1 across the gate pads of a multi-finger row; pad centre at yc
proc gate_bar {cx l nf yc} {
    set half_pad [expr {max($l, 0.33) / 2.0}]
    set x0 [expr {[gate_x $cx $l $nf 0] - $half_pad}]
    set x1 [expr {[gate_x $cx $l $nf [expr {$nf - 1}]] + $half_pad}]
    rect poly $x0 [expr {$yc - 0.165}] $x1 [expr {$yc + 0.165}]
    rect li   $x0 [expr {$yc - 0.085}] $x1 [expr {$yc + 0.085}]
    rect m1   [expr {$x0 + 0.02}] [expr {$yc - 0.115}] [expr {$x1 - 0.02}] [expr {$yc + 0.115}]
}


# FINGER ARRAYS
# A row is the device in the middle and a two-finger dummy at each end. Each dummy sits on
# a diffusion island of its own, one diffusion gap from the device, with source, drain and
# gate on vss through an li sheet that reaches the tap lines above and below. A dummy that
# shares diffusion with a signal net makes Magic count that net's junction twice.
set pitch [expr {2 * [contact_offset $finger_l 2]}]
set half_w [expr {$finger_w / 2}]
set pad [expr {$half_w + 0.275}]            ;# gate pad centre from the row's centre
set row_pitch 6.5
set tap_dy [expr {$row_pitch / 2.0}]        ;# tap line from the row's centre
set island [expr {$pitch + 0.145}]          ;# half width of a dummy island

proc dummy_x {nf} {
    global pitch island
    return [expr {$nf * $pitch / 2.0 + 0.145 + 0.27 + $island}]
}

# outer edge of a row's dummy islands, from the row's centre
proc row_half {nf} {
    global island
    return [expr {[dummy_x $nf] + $island}]
}

proc finger_row {nf cx cy} {
    global finger_w finger_l pad tap_dy island
    set active [mos nfet_01v8 $nf $finger_w $finger_l botc 1 viasrc 0 viadrn 0]
    set dummy [mos nfet_01v8 2 $finger_w $finger_l botc 1 viasrc 0 viadrn 0 viagate 0]
    set dx [dummy_x $nf]
    place $active $cx $cy
    place $dummy [expr {$cx - $dx}] $cy
    place $dummy [expr {$cx + $dx}] $cy
    load lna_core_tree
    gate_bar $cx $finger_l $nf [expr {$cy + $pad}]
    gate_bar $cx $finger_l $nf [expr {$cy - $pad}]
    foreach x [list [expr {$cx - $dx}] [expr {$cx + $dx}]] {
        foreach yc [list [expr {$cy + $pad}] [expr {$cy - $pad}]] {
            rect poly [expr {$x - 0.405}] [expr {$yc - 0.165}] [expr {$x + 0.405}] [expr {$yc + 0.165}]
        }
        rect li [expr {$x - $island + 0.06}] [expr {$cy - $tap_dy}] [expr {$x + $island - 0.06}] \
            [expr {$cy + $tap_dy}]
    }
}

# S/D columns: li over the whole finger, and mcon, m1 and via1 only in the strap band on
# the column's own side (the upper band for contacts i with i % 2 == up), so the m1 of
# neighbouring columns never runs side by side
proc row_columns {nf cx cy up} {
    global finger_l
    for {set i 0} {$i <= $nf} {incr i} {
        set x [contact_x $cx $finger_l $nf $i]
        set side [expr {$i % 2 == $up ? 1 : -1}]
        set y0 [expr {$cy + $side * 0.3}] ; set y1 [expr {$cy + $side * 2.2}]
        rect mcon [expr {$x - 0.085}] $y0 [expr {$x + 0.085}] $y1
        rect m1 [expr {$x - 0.13}] [expr {min($y0, $y1) - 0.06}] [expr {$x + 0.13}] [expr {max($y0, $y1) + 0.06}]
        rect via1 [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] $y1
    }
}

proc last_even {nf} { return [expr {$nf - $nf % 2}] }
proc last_odd {nf} { return [expr {$nf - 1 + $nf % 2}] }

cellname rename (UNNAMED) lna_core_tree

# CASCODE ARRAY
# Row k holds M1's share on the left and M2's on the right. Straps per row in m2: d1 in the
# upper half over both devices, s1 (M1) and out (M2) in the lower half. s1, d1 and out join
# their rows on m3 spines over the dummies and in the gap between the devices; the m3 of
# s1 and out covers only their own bands, never d1's. An odd M2 row ends in an out column
# on the right.
if {$m1_fingers % (2 * $cascode_rows) || $m2_fingers % $cascode_rows} {
    error "M1 fingers must split into an even count per row, and M2 fingers into whole rows"
}
set m1_row [expr {$m1_fingers / $cascode_rows}]
set m2_row [expr {$m2_fingers / $cascode_rows}]
set top_row [expr {($cascode_rows - 1) * $row_pitch}]
set yr [expr {-$row_pitch}]                 ;# replica row
set casc_lo [expr {-$pad - 0.525}]
set casc_hi [expr {$top_row + $pad + 0.525}]
set xc1 0.0
set xc2 [grid [expr {$xc1 + [row_half $m1_row] + [row_half $m2_row] + 1.0}]]
set g1_x1 [expr {$xc1 - [row_half $m1_row] - 0.45}] ; set g1_x0 [expr {$g1_x1 - 0.8}]
set iref_x0 [expr {$xc2 + [row_half $mbc_fingers] + 0.5}] ; set iref_x1 [expr {$iref_x0 + 0.8}]
set vcas_x0 [expr {max($xc2 + [row_half $m2_row], $iref_x1) + 0.45}] ; set vcas_x1 [expr {$vcas_x0 + 0.8}]
set g1_c [expr {($g1_x0 + $g1_x1) / 2}]
set vcas_c [expr {($vcas_x0 + $vcas_x1) / 2}]
set s1_x0 [expr {$xc1 - [dummy_x $m1_row] - 0.55}] ; set s1_x1 [expr {$s1_x0 + 1.1}]
set out_x1 [expr {$xc2 + [dummy_x $m2_row] + 0.55}] ; set out_x0 [expr {$out_x1 - 1.1}]
set d1_x0 [expr {$xc1 + [row_half $m1_row] + 0.05}] ; set d1_x1 [expr {$xc2 - [row_half $m2_row] - 0.05}]
set ring_x0 [expr {$g1_x0 - 0.8}] ; set ring_x1 [expr {$vcas_x1 + 0.8}]
set ring_y0 [expr {$yr - $tap_dy}] ; set ring_y1 [expr {$top_row + $tap_dy}]
set s1_end [expr {[contact_x $xc1 $finger_l $m1_row $m1_row] + 0.25}]
set out_start [expr {[contact_x $xc2 $finger_l $m2_row 1] - 0.25}]

for {set k 0} {$k < $cascode_rows} {incr k} {
    set cy [expr {$k * $row_pitch}]
    finger_row $m1_row $xc1 $cy
    finger_row $m2_row $xc2 $cy
    row_columns $m1_row $xc1 $cy 1
    row_columns $m2_row $xc2 $cy 0
    set up0 [expr {$cy + 0.2}] ; set up1 [expr {$cy + 2.3}]
    set lo0 [expr {$cy - 2.3}] ; set lo1 [expr {$cy - 0.2}]
    rect m2 [expr {[contact_x $xc1 $finger_l $m1_row 1] - 0.25}] $up0 [expr {[contact_x $xc2 $finger_l $m2_row [last_even $m2_row]] + 0.25}] $up1
    rect via2 [expr {$d1_x0 + 0.1}] [expr {$up0 + 0.12}] [expr {$d1_x1 - 0.1}] [expr {$up1 - 0.12}]
    rect m2 $s1_x0 $lo0 $s1_end $lo1
    rect m3 $s1_x0 $lo0 [expr {$s1_end + 0.05}] $lo1
    rect via2 [expr {$s1_x0 + 0.1}] [expr {$lo0 + 0.12}] [expr {$s1_end - 0.1}] [expr {$lo1 - 0.12}]
    rect m2 $out_start $lo0 $out_x1 $lo1
    rect m3 [expr {$out_start - 0.05}] $lo0 $out_x1 $lo1
    rect via2 [expr {$out_start + 0.1}] [expr {$lo0 + 0.12}] [expr {$out_x1 - 0.1}] [expr {$lo1 - 0.12}]

    # gate pads to the g1 collector (m1) and the vcas collector (m2)
    foreach yc [list [expr {$cy + $pad}] [expr {$cy - $pad}]] {
        rect m1 $g1_x0 [expr {$yc - 0.115}] [gate_x $xc1 $finger_l $m1_row 0] [expr {$yc + 0.115}]
        rect m1 [gate_x $xc2 $finger_l $m2_row [expr {$m2_row - 1}]] [expr {$yc - 0.115}] $vcas_x1 [expr {$yc + 0.115}]
        via1 [expr {$vcas_x0 + 0.1}] [expr {$yc - 0.13}] [expr {$vcas_x1 - 0.1}] [expr {$yc + 0.13}]
    }
}
rect m1 $g1_x0 [expr {-$pad - 0.115}] $g1_x1 [expr {$top_row + $pad + 0.115}]
rect m2 $vcas_x0 [expr {$ring_y0 - 0.7}] $vcas_x1 [expr {$top_row + $pad + 0.19}]
rect m3 $s1_x0 -2.3 $s1_x1 [expr {$top_row - 0.2}]
rect m3 $out_x0 -2.3 $out_x1 [expr {$top_row - 0.2}]
rect m3 $d1_x0 0.2 $d1_x1 [expr {$top_row + 2.3}]

# REPLICA ROW
# MB under M1 and MBc under M2, in their fingers, orientation and dummies. x is strapped
# like d1; vb leaves MB's gate pads on the side away from g1.
finger_row $mb_fingers $xc1 $yr
finger_row $mbc_fingers $xc2 $yr
row_columns $mb_fingers $xc1 $yr 1
row_columns $mbc_fingers $xc2 $yr 0
set vb_x0 [expr {$xc1 + [row_half $mb_fingers] + 0.5}] ; set vb_x1 [expr {$vb_x0 + 0.8}]
set vssr_x1 [expr {$xc1 - [dummy_x $mb_fingers] + 0.3}] ; set vssr_x0 [expr {$vssr_x1 - 0.6}]
set vb_c [expr {($vb_x0 + $vb_x1) / 2}]
set iref_c [expr {($iref_x0 + $iref_x1) / 2}]
set up0 [expr {$yr + 0.2}] ; set up1 [expr {$yr + 2.3}]
set lo0 [expr {$yr - 2.3}] ; set lo1 [expr {$yr - 0.2}]
rect m2 [expr {[contact_x $xc1 $finger_l $mb_fingers 1] - 0.25}] $up0 \
    [expr {[contact_x $xc2 $finger_l $mbc_fingers [last_even $mbc_fingers]] + 0.25}] $up1
rect m2 $vssr_x0 $lo0 [expr {[contact_x $xc1 $finger_l $mb_fingers [last_even $mb_fingers]] + 0.25}] $lo1
rect m2 $vb_x0 $lo0 [expr {[contact_x $xc2 $finger_l $mbc_fingers [last_odd $mbc_fingers]] + 0.25}] $lo1
via1 [expr {$vssr_x0 + 0.1}] [expr {$lo0 + 0.1}] [expr {$vssr_x1 - 0.1}] [expr {$lo1 - 0.1}]
via1 [expr {$vb_x0 + 0.1}] [expr {$lo0 + 0.1}] [expr {$vb_x1 - 0.1}] [expr {$lo1 - 0.1}]
rect m1 $vssr_x0 $ring_y0 $vssr_x1 [expr {$yr + $tap_dy}]
foreach yc [list [expr {$yr + $pad}] [expr {$yr - $pad}]] {
    rect m1 [gate_x $xc1 $finger_l $mb_fingers [expr {$mb_fingers - 1}]] [expr {$yc - 0.115}] $vb_x1 [expr {$yc + 0.115}]
    rect m1 [gate_x $xc2 $finger_l $mbc_fingers [expr {$mbc_fingers - 1}]] [expr {$yc - 0.115}] $iref_x1 [expr {$yc + 0.115}]
}
rect m1 $vb_x0 [expr {$yr - $pad - 0.115}] $vb_x1 [expr {$yr + $pad + 0.115}]
rect m1 $iref_x0 [expr {$yr - $pad - 0.115}] $iref_x1 [expr {$yr + $pad + 0.115}]

# GUARD RING AND TAP LINES
# A p+ ring on vss round the array and the replica, with a tap line between every two
# rows; all strapped in m1, broken only where an m1 column crosses.
set g1_hole [list $g1_x0 $g1_x1]
for {set k 0} {$k < $cascode_rows - 1} {incr k} {
    tap_line $ring_x0 $ring_x1 [expr {($k + 0.5) * $row_pitch}] [list $g1_hole]
}
tap_line $ring_x0 $ring_x1 [expr {$yr + $tap_dy}] [list $g1_hole]
tap_line $ring_x0 $ring_x1 $ring_y1 {}
tap_line $ring_x0 $ring_x1 $ring_y0 [list $g1_hole [list [expr {$vb_c - 0.4}] [expr {$vb_c + 0.4}]] \
    [list [expr {$iref_c - 0.4}] [expr {$iref_c + 0.4}]]]
foreach x [list $ring_x0 $ring_x1] {
    tap p [expr {$x - 0.085}] $ring_y0 [expr {$x + 0.085}] $ring_y1 1
}

# CASCODE GATE DECOUPLING
# beside the vcas collector, top plate up on m4 to it, bottom plate on m2 under the
# capacitor to the ring
set vdec_cell [device sky130_fd_pr__cap_mim_m3_1 [dict create w $vcas_side l $vcas_side nx 1 ny 1 \
    dummy 0 square 0 bconnect 1 tconnect 1 ccov 100 dc 0]]
set vdec_x [expr {$vcas_x1 + 1.6 + $vcas_side / 2.0 + 0.73}]
set vdec_y [expr {$top_row / 2.0}]
place $vdec_cell $vdec_x $vdec_y
load lna_core_tree
rect m4 [expr {$vcas_c - 0.3}] [expr {$vdec_y - 1.5}] [expr {$vdec_x - $vcas_side / 2.0}] [expr {$vdec_y + 1.5}]
via2 [expr {$vcas_c - 0.2}] [expr {$vdec_y - 1.4}] [expr {$vcas_c + 0.2}] [expr {$vdec_y + 1.4}]
via3 [expr {$vcas_c - 0.2}] [expr {$vdec_y - 1.4}] [expr {$vcas_c + 0.2}] [expr {$vdec_y + 1.4}]
set vdec_foot [expr {$vdec_x + $vcas_side / 2.0 - 0.3}]
via2 [expr {$vdec_foot - 0.2}] [expr {$vdec_y - 1.0}] [expr {$vdec_foot + 0.2}] [expr {$vdec_y + 1.0}]
rect m2 [expr {$ring_x1 - 0.19}] [expr {$vdec_y - 1.06}] [expr {$vdec_foot + 0.26}] [expr {$vdec_y + 1.06}]
via1 [expr {$ring_x1 - 0.13}] [expr {$vdec_y - 1.0}] [expr {$ring_x1 + 0.13}] [expr {$vdec_y + 1.0}]

# BIAS ROW
# One row of the small devices with a channel above (gates, resistor heads) and one below
# (sources, drains, resistor feet). Each net has one m2 track in a channel; m1 drops join
# pins to tracks, and jumpers join a net's two tracks.
set upper_nets {vss vb vcas iref pd byp byp_b bias_en byp_in byp_n}
set lower_nets {g1 sw vss vdd iref vb vcas pd pd_b byp_n byp_b byp}
set track_pitch 0.8
set u0 [expr {$ring_y0 - 1.1}]
set i 0
foreach net $upper_nets { set track(upper,$net) [expr {$u0 - $track_pitch * $i}] ; incr i }
set u_last [expr {$u0 - $track_pitch * ($i - 1)}]
set reach [expr {max(max($rc_l, $rf_l), $rsw_l) / 2.0 - 0.08 + 2.13}]
set yd [expr {$u_last - 0.6 - $reach}]
set l0 [expr {$yd - $reach - 0.6}]
set i 0
foreach net $lower_nets { set track(lower,$net) [expr {$l0 - $track_pitch * $i}] ; incr i }
set l_last [expr {$l0 - $track_pitch * ($i - 1)}]

set pins {}
proc pin {channel net x y {half 0.13}} {
    global pins
    lappend pins [list $channel $net $x $y $half]
}

set cursor [expr {$g1_x1 + 2.8}]
set gap 0.8
set reserved {}
foreach x [list $vb_c $iref_c $vcas_c $xc1 $xc2] { lappend reserved [list [expr {$x - 0.7}] [expr {$x + 0.7}]] }
proc advance {width} {
    global cursor gap reserved
    foreach span $reserved {
        lassign $span a b
        if {$cursor < $b && $cursor + $width > $a} { set cursor $b }
    }
    set centre [expr {$cursor + $width / 2.0}]
    set cursor [expr {$cursor + $width + $gap}]
    return $centre
}

proc row_mos {type nf w l gate nets} {
    global yd
    set gpc [expr {[string match pfet* $type] ? 0.32 : 0.275}]
    set offset [contact_offset $l $nf]
    set half [expr {$nf == 1 ? $offset + 0.145 : $nf * $offset + 0.145}]
    set cx [advance [expr {2 * $half}]]
    place [mos $type $nf $w $l] $cx $yd
    load lna_core_tree
    # The generator centres the bounding box, which a gate pad at one end only makes
    # lopsided, so the channel sits below the placement point.
    set cy [expr {$yd - [grid [expr {($gpc + 0.035) / 2.0}]]}]
    set ypad [expr {$cy + $w / 2.0 + $gpc}]
    if {$nf > 1} { gate_bar $cx $l $nf $ypad }
    pin upper $gate $cx $ypad
    for {set i 0} {$i <= $nf} {incr i} {
        pin lower [lindex $nets $i] [contact_x $cx $l $nf $i] [expr {$cy - $w / 2.0 + 0.1}]
    }
}

proc res_params {w l} {
    return [dict create w $w l $l m 1 nx 1 guard 0 snake 0 full_metal 1 vias 1 \
        viagb 0 viagt 0 viagl 0 viagr 0 n_guard 0 hv_guard 0 dummy 0 roverlap 0]
}

proc row_res {variant w l top bottom} {
    global yd
    set cx [advance 0.6]
    place [device sky130_fd_pr__res_high_po_$variant [res_params $w $l]] $cx $yd
    set body [expr {($l - 0.16) / 2.0}]
    pin upper $top $cx [expr {$yd + $body + 1.0}]
    pin lower $bottom $cx [expr {$yd - $body - 1.0}]
}

proc row_tap {type net} {
    global yd
    set cx [advance 0.3]
    load lna_core_tree
    tap $type [expr {$cx - 0.085}] [expr {$yd - 0.5}] [expr {$cx + 0.085}] [expr {$yd + 0.5}] 1
    pin lower $net $cx [expr {$yd - 0.3}]
}

proc row_jumper {net} {
    global yd
    set cx [advance 0.26]
    pin upper $net $cx $yd
    pin lower $net $cx $yd
}

proc nwell_from {x0 half_h} {
    global cursor gap yd
    load lna_core_tree
    rect nwell [expr {$x0 - 0.6}] [expr {$yd - $half_h}] [expr {$cursor - $gap + 0.6}] [expr {$yd + $half_h}]
    set cursor [expr {$cursor + 1.2}]
}

row_mos nfet_01v8 1 $pulldown_w 0.15 pd {g1 vss}
row_mos nfet_01v8_lvt $mtn_nf [expr {$mtn_w / $mtn_nf}] $mtn_l byp {g1 sw g1}
row_tap p vss
row_jumper vss
set cursor [expr {$cursor + 1.2}]
set well $cursor
row_mos pfet_01v8_lvt $mtp_nf [expr {$mtp_w / $mtp_nf}] $mtp_l byp_b {g1 sw g1 sw g1}
row_tap n vdd
nwell_from $well [expr {$mtp_w / $mtp_nf / 2.0 + 0.6}]
row_res 0p69 0.69 $rsw_l vb sw
row_res 0p69 0.69 $rc_l vb iref
row_res 0p69 0.69 $rf_l vcas iref
row_jumper iref
row_jumper vb
row_jumper vcas
row_mos nfet_01v8 1 $pulldown_w 0.15 pd {vb vss}
row_mos nfet_01v8 1 $pulldown_w 0.15 pd {vcas vss}
row_jumper pd
row_mos nfet_01v8 1 $inv_n_w 0.15 bias_en {pd vss}
row_mos nfet_01v8 1 $inv_n_w 0.15 pd {pd_b vss}
row_mos nfet_01v8 1 $inv_n_w 0.15 byp_in {byp_n vss}
row_mos nfet_01v8 1 $inv_n_w 0.15 byp_in {byp_b vss}
row_mos nfet_01v8 1 $mn4_w $mn4_l byp_n {byp vss}
row_tap p vss
row_jumper byp_n
row_jumper byp
row_jumper byp_b
set cursor [expr {$cursor + 1.2}]
set well $cursor
row_mos pfet_01v8 1 $inv_p_w 0.15 bias_en {pd vdd}
row_mos pfet_01v8 1 $inv_p_w 0.15 pd {pd_b vdd}
row_mos pfet_01v8 1 $inv_p_w 0.15 byp_in {byp_n vdd}
row_mos pfet_01v8 1 $mp5_w $mp5_l byp_in {byp_b vdd}
row_mos pfet_01v8 1 $inv_p_w 0.15 byp_n {byp vdd}
row_tap n vdd
nwell_from $well [expr {$inv_p_w / 2.0 + 0.6}]

# RAMP CAPACITORS
# below the lower channel, past the row's end; top plates up on m4, bottom plates to vss
load lna_core_tree
set cap_y [expr {$l_last - 3.2 - $ramp_side / 2.0}]
set cap_x [expr {$cursor + $ramp_side / 2.0 + 1.0}]
set ramp_cell [device sky130_fd_pr__cap_mim_m3_1 [dict create w $ramp_side l $ramp_side nx 1 ny 1 \
    dummy 0 square 0 bconnect 1 tconnect 1 ccov 100 dc 0]]
foreach net {byp byp_b} {
    place $ramp_cell $cap_x $cap_y
    load lna_core_tree
    set top [expr {$cap_y + $ramp_side / 2.0}]
    rect m4 [expr {$cap_x - 0.5}] [expr {$top - 0.5}] [expr {$cap_x + 0.5}] [expr {$top + 2.2}]
    stack $cap_x [expr {$top + 1.9}]
    pin lower $net $cap_x [expr {$top + 1.9}] 0.2
    set xb [expr {$cap_x + $ramp_side / 2.0 + 0.67}]
    via2 [expr {$xb - 0.2}] [expr {$top - 0.5}] [expr {$xb + 0.2}] [expr {$top - 0.1}]
    via1 [expr {$xb - 0.2}] [expr {$top - 0.5}] [expr {$xb + 0.2}] [expr {$top - 0.1}]
    pin lower vss $xb [expr {$top - 0.3}] 0.2
    set cap_x [expr {$cap_x + $ramp_side + 3.0}]
}


# RBIG AND CBLK
# Rbig runs down outside the ring beside g1's column, joined to it at its head on m2; its
# foot (vb) is far from g1. A longer Rbig is folded into an odd count of legs at the
# kit's array pitch, joined in m1 at alternate ends, so it stays no taller than the
# single-ended one and its foot still lands at the bottom. The head leg is nearest g1 and
# the foot leaves under the other legs' feet, so neither g1 nor vb crosses a joint, whose
# coupling to them would shunt part of Rbig. Cblk's units stack down from the array's top
# at the gin side, with their top plates on m4 to g1's column.
set rbig_legs 1
while {$rbig_l / $rbig_legs > 36.0} { incr rbig_legs 2 }    ;# the single-ended length
set rbig_leg_l [expr {$rbig_l / $rbig_legs}]
set leg_pitch 0.83
set rbig_x [expr {$ring_x0 - 1.5}]
set rbig_body [expr {($rbig_leg_l - 0.16) / 2.0}]
set rbig_y [expr {$casc_lo - 2.13 - $rbig_body}]
set head0 [expr {$rbig_y + $rbig_body + 0.3}] ; set head1 [expr {$head0 + 1.5}]
set foot0 [expr {$rbig_y - $rbig_body - 1.8}] ; set foot1 [expr {$rbig_y - $rbig_body - 0.3}]
set rbig_cell [device sky130_fd_pr__res_high_po_0p35 [res_params 0.35 $rbig_leg_l]]
for {set leg 0} {$leg < $rbig_legs} {incr leg} {
    set leg_x($leg) [expr {$rbig_x - $leg * $leg_pitch}]
    place $rbig_cell $leg_x($leg) $rbig_y
}
load lna_core_tree
for {set leg 1} {$leg < $rbig_legs} {incr leg} {
    set x0 [expr {$leg_x($leg) - 0.125}] ; set x1 [expr {$leg_x([expr {$leg - 1}]) + 0.125}]
    if {$leg % 2} { rect m1 $x0 $foot0 $x1 $foot1 } else { rect m1 $x0 $head0 $x1 $head1 }
}
via1 [expr {$leg_x(0) - 0.13}] $head0 [expr {$leg_x(0) + 0.13}] $head1
via1 [expr {$g1_c - 0.13}] $head0 [expr {$g1_c + 0.13}] $head1
rect m2 [expr {$leg_x(0) - 0.19}] $head0 [expr {$g1_c + 0.19}] $head1
set vb_foot [expr {$g1_x1 + 0.5}]
set foot_leg [expr {$rbig_legs - 1}]
set vb_y0 $foot0 ; set vb_y1 $foot1
if {$rbig_legs > 1} {
    set vb_y1 [expr {$rbig_y - $rbig_body - 2.43}] ; set vb_y0 [expr {$vb_y1 - 0.3}]
    rect m1 [expr {$leg_x($foot_leg) - 0.125}] $vb_y0 [expr {$leg_x($foot_leg) + 0.125}] $foot1
}
rect m1 [expr {$leg_x($foot_leg) - 0.125}] $vb_y0 [expr {$vb_foot + 0.13}] $vb_y1
pin lower vb $vb_foot [expr {max($vb_y0 + 0.15, $vb_y1 - 0.7)}]

set cblk_cell [device sky130_fd_pr__cap_mim_m3_1 [dict create w $cblk_side l $cblk_side nx 1 ny 1 \
    dummy 0 square 0 bconnect 1 tconnect 1 ccov 100 dc 0]]
set cblk_x [expr {$rbig_x - 1.2 - $cblk_side / 2.0 - 0.93}]
set cblk_y1 [expr {$casc_hi - $cblk_side / 2.0 - 0.2}]
set cblk_y0 [expr {$cblk_y1 - ($cblk_units - 1) * ($cblk_side + 1.4)}]
for {set unit [expr {$cblk_units - 1}]} {$unit >= 0} {incr unit -1} {
    set y [expr {$cblk_y1 - $unit * ($cblk_side + 1.4)}]
    place $cblk_cell $cblk_x $y 180
    load lna_core_tree
    rect m4 [expr {$cblk_x + $cblk_side / 2.0 - 1.0}] [expr {$y - 3.0}] [expr {$g1_c + 0.3}] [expr {$y + 3.0}]
    stack $g1_c $y 2.9
}
if {$cblk_units > 1} {
    rect m3 [expr {$cblk_x - $cblk_side / 2.0 - 0.93}] [expr {$cblk_y0 + $cblk_side / 2.0}] \
        [expr {$cblk_x + $cblk_side / 2.0 + 0.93}] [expr {$cblk_y1 - $cblk_side / 2.0}]
}
set gin_x0 [expr {$cblk_x - $cblk_side / 2.0 - 2.5}]
set gin_x1 [expr {$cblk_x - $cblk_side / 2.0 - 0.83}]
rect m3 $gin_x0 [expr {$cblk_y0 - $cblk_side / 2.0}] $gin_x1 [expr {$cblk_y1 + $cblk_side / 2.0}]

# COLUMNS INTO THE CHANNELS
# vcas comes down the ring on m2 and drops to m1 below it
pin lower g1 $g1_c [expr {-$pad - 0.115}] 0.4
pin upper vb $vb_c $yr 0.4
pin upper iref $iref_c $yr 0.4
via1 [expr {$vcas_c - 0.13}] [expr {$ring_y0 - 0.63}] [expr {$vcas_c + 0.13}] [expr {$ring_y0 - 0.37}]
pin upper vcas $vcas_c [expr {$ring_y0 - 0.5}] 0.2
pin upper vss $xc1 $ring_y0 0.2
pin upper vss $xc2 $ring_y0 0.2

# TRACKS
load lna_core_tree
foreach p $pins {
    lassign $p channel net x y half
    set ty $track($channel,$net)
    set ext [expr {$y > $ty ? -0.19 : 0.19}]
    rect m1 [expr {$x - $half}] $y [expr {$x + $half}] [expr {$ty + $ext}]
    via1 [expr {$x - $half}] [expr {$ty - 0.13}] [expr {$x + $half}] [expr {$ty + 0.13}]
    lappend span($channel,$net) $x
}
foreach key [array names span] {
    set xs [lsort -real $span($key)]
    set ty $track($key)
    set extent($key) [list [expr {[lindex $xs 0] - 0.3}] [expr {[lindex $xs end] + 0.3}]]
    rect m2 [lindex $extent($key) 0] [expr {$ty - 0.16}] [lindex $extent($key) 1] [expr {$ty + 0.16}]
}


# LABELS
proc track_label {channel net} {
    global extent track
    lassign $extent($channel,$net) a b
    return [list $net m2 [expr {($a + $b) / 2}] $track($channel,$net)]
}
set labels [concat \
    [list gin m3 [expr {($gin_x0 + $gin_x1) / 2}] $cblk_y0] \
    [list s1 m3 [expr {($s1_x0 + $s1_x1) / 2}] [expr {$top_row / 2.0}]] \
    [list out m3 [expr {($out_x0 + $out_x1) / 2}] [expr {$top_row / 2.0}]] \
    [list iref m1 $iref_c $yr] \
    [list vcas m2 $vcas_c [expr {$top_row / 2.0 + $row_pitch / 2.0}]] \
    [track_label upper bias_en] [track_label upper byp_in] [track_label upper pd] \
    [track_label lower pd_b] [track_label lower vdd] \
    [list vss m1 $ring_x0 [expr {$top_row / 2.0}]] \
    [list g1 m1 $g1_c [expr {$top_row / 2.0}]] \
    [list vb m1 $vb_c $yr] \
    [list xcascode_d1 m2 $xc1 1.2]]

# FLATTEN AND LABEL
load lna_core_tree
flatten $cell
load $cell
foreach {name layer x y} $labels {
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    label $name c $layer
}
file mkdir $out_dir
save $out_dir/$cell.mag
gds write $out_dir/$cell.gds
quit -noprompt
