# SIZES
set finger_w      5.0       ;# M1, M2, MB and MBc fingers
set finger_l      0.15
set m1_fingers    140
set m2_fingers    70
set mb_fingers    10
set mbc_fingers   5
set cascode_rows  5

set rc_l          3.2
set rf_l          2.4
set rsw_l         2.4
set rbig_l        36.0
set cblk_side     25.0      ;# two units in parallel
set ramp_side     8.0       ;# XCr and XCr_b

set mtn_w 4.0 ; set mtn_nf 1 ; set mtn_l 0.15   ;# total width
set mtp_w 8.0 ; set mtp_nf 2 ; set mtp_l 0.35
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

# p tap along y0..y1 from x0 to x1 in li, with its diffusion broken where poly crosses
proc tap_across {x0 y0 x1 y1 holes} {
    rect li $x0 $y0 $x1 $y1
    set start $x0
    foreach hole [concat [lsort -real $holes] [expr {$x1 + 0.4}]] {
        set stop [expr {$hole - 0.4}]
        if {$stop - $start > 0.4} { tap p $start $y0 $stop $y1 }
        set start [expr {$hole + 0.4}]
    }
}

# mcon on an li tap, under m1
proc tapmetal {x y} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect m1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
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

# S/D column to an m2 strap between y0 and y1
proc column_via {x y0 y1} {
    rect m1 [expr {$x - 0.13}] [expr {$y0 - 0.06}] [expr {$x + 0.13}] [expr {$y1 + 0.06}]
    rect via1 [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] $y1
}

# S/D columns of a finger row: the inner odd contacts go to the strap band on one side of
# the row, the rest (dummies included) to the other
proc row_columns {contacts nf cy inner} {
    set bands [list [expr {$cy + 0.3}] [expr {$cy + 2.2}] [expr {$cy - 2.2}] [expr {$cy - 0.3}]]
    if {$inner == "down"} { set bands [concat [lrange $bands 2 3] [lrange $bands 0 1]] }
    for {set i 0} {$i < [llength $contacts]} {incr i} {
        if {$i % 2 == 1 && $i > 1 && $i < $nf + 3} {
            column_via [lindex $contacts $i] [lindex $bands 0] [lindex $bands 1]
        } else {
            column_via [lindex $contacts $i] [lindex $bands 2] [lindex $bands 3]
        }
    }
}

# FINGER ARRAYS
# An array row: the device in the middle and two dummy fingers at each end, in one
# diffusion, with the gates contacted at both ends and strapped across the pads
proc finger_row {nf cx cy} {
    global finger_w finger_l
    set active [mos nfet_01v8 $nf $finger_w $finger_l botc 1]
    set dummy [mos nfet_01v8 2 $finger_w $finger_l topc 0 botc 0 viagate 0]
    set pitch [expr {2 * [contact_offset $finger_l 2]}]
    set shift [expr {($nf / 2.0 + 1) * $pitch}]
    place $active $cx $cy
    place $dummy [expr {$cx - $shift}] $cy
    place $dummy [expr {$cx + $shift}] $cy
    load lna_core_tree
    set pad [expr {$finger_w / 2 + 0.275}]
    gate_bar $cx $finger_l $nf [expr {$cy + $pad}]
    gate_bar $cx $finger_l $nf [expr {$cy - $pad}]
}

proc dummy_gates {nf cx} {
    global finger_l
    set pitch [expr {2 * [contact_offset $finger_l 2]}]
    set half [expr {$nf * $pitch / 2.0}]
    return [list [expr {$cx - $half - 1.5 * $pitch}] [expr {$cx - $half - 0.5 * $pitch}] \
                 [expr {$cx + $half + 0.5 * $pitch}] [expr {$cx + $half + 1.5 * $pitch}]]
}

# all contact x of a row, dummies included, from the left dummy's outer contact
proc row_contacts {nf cx} {
    global finger_l
    set pitch [expr {2 * [contact_offset $finger_l 2]}]
    set list {}
    for {set i -2} {$i <= $nf + 2} {incr i} {
        lappend list [expr {$cx + ($i - $nf / 2.0) * $pitch}]
    }
    return $list
}

# Dummy gates run on as poly columns past the row's last gate strap, and a pair is tied at
# one end to the net of its own diffusion, so that gate, drain and source are one net.
proc dummy_stripes {xs y0 y1} {
    global finger_l
    foreach x $xs { rect poly [expr {$x - $finger_l / 2}] $y0 [expr {$x + $finger_l / 2}] $y1 }
}

# poly contact joining a pair of dummy columns at height y; with a layer, a via stack up to it
proc dummy_tie {xa xb y {layer li}} {
    set xm [expr {($xa + $xb) / 2.0}]
    rect poly [expr {$xa - 0.075}] [expr {$y - 0.165}] [expr {$xb + 0.075}] [expr {$y + 0.165}]
    rect pc [expr {$xm - 0.085}] [expr {$y - 0.085}] [expr {$xm + 0.085}] [expr {$y + 0.085}]
    rect li [expr {$xm - 0.085}] [expr {$y - 0.165}] [expr {$xm + 0.085}] [expr {$y + 0.165}]
    if {$layer == "li"} { return }
    rect mcon [expr {$xm - 0.085}] [expr {$y - 0.085}] [expr {$xm + 0.085}] [expr {$y + 0.085}]
    rect m1 [expr {$xm - 0.2}] [expr {$y - 0.145}] [expr {$xm + 0.2}] [expr {$y + 0.145}]
    via1 [expr {$xm - 0.15}] [expr {$y - 0.15}] [expr {$xm + 0.15}] [expr {$y + 0.15}]
    if {$layer == "m3"} { via2 [expr {$xm - 0.15}] [expr {$y - 0.15}] [expr {$xm + 0.15}] [expr {$y + 0.15}] }
}

cellname rename (UNNAMED) lna_core_tree

# CASCODE ARRAY
# Row k holds M1's share on the left and M2's on the right. Straps per row in m2: d1 in
# the upper half over both devices, s1 (M1) and out (M2) in the lower half. s1 and out
# leave on m3 plates over their devices.
if {$m1_fingers % (2 * $cascode_rows) || $m2_fingers % (2 * $cascode_rows)} {
    error "M1 and M2 fingers must split into an even count per row"
}
set m1_row [expr {$m1_fingers / $cascode_rows}]
set m2_row [expr {$m2_fingers / $cascode_rows}]
set pitch [expr {2 * [contact_offset $finger_l 2]}]
set row_pitch 6.5
set half_w [expr {$finger_w / 2}]
set bar_in [expr {$half_w + 0.16}]          ;# inner edge of a gate strap
set bar_out [expr {$half_w + 0.8}]          ;# outer edge of the first and last straps
set xc1 0.0
set xc2 [grid [expr {$xc1 + ($m1_row + $m2_row) * $pitch / 2.0 + 6 * $pitch + 1.4}]]
set m1_left [expr {$xc1 - ($m1_row / 2.0 + 2) * $pitch}]
set m1_right [expr {$xc1 + ($m1_row / 2.0 + 2) * $pitch}]
set m2_left [expr {$xc2 - ($m2_row / 2.0 + 2) * $pitch}]
set m2_right [expr {$xc2 + ($m2_row / 2.0 + 2) * $pitch}]
set d1_x0 [expr {$m1_right + 0.9}] ; set d1_x1 [expr {$m2_left - 0.9}]
set g1_x0 [expr {$m1_left - 1.4}] ; set g1_x1 [expr {$m1_left - 0.4}]
set vcas_x0 [expr {$m2_right + 0.4}] ; set vcas_x1 [expr {$m2_right + 1.4}]
set top_row [expr {($cascode_rows - 1) * $row_pitch}]
set casc_lo [expr {-$bar_out}]
set casc_hi [expr {$top_row + $bar_out}]
set casc_tap_lo [expr {$casc_lo - 1.1}]
set casc_tap_hi [expr {$casc_hi + 0.9}]

for {set k 0} {$k < $cascode_rows} {incr k} {
    set cy [expr {$k * $row_pitch}]
    finger_row $m1_row $xc1 $cy
    finger_row $m2_row $xc2 $cy
    set c1 [row_contacts $m1_row $xc1]
    set c2 [row_contacts $m2_row $xc2]
    set up0 [expr {$cy + 0.2}] ; set up1 [expr {$cy + 2.3}]
    set lo0 [expr {$cy - 2.3}] ; set lo1 [expr {$cy - 0.2}]
    row_columns $c1 $m1_row $cy up
    row_columns $c2 $m2_row $cy down
    rect m2 [expr {[lindex $c1 3] - 0.25}] $up0 [expr {[lindex $c2 end] + 0.25}] $up1
    rect m2 [expr {[lindex $c1 0] - 0.25}] $lo0 [expr {[lindex $c1 end] + 0.25}] $lo1
    rect m2 [expr {[lindex $c2 3] - 0.25}] $lo0 [expr {[lindex $c2 end-3] + 0.25}] $lo1
    rect via2 [expr {[lindex $c1 0] - 0.1}] [expr {$lo0 + 0.12}] [expr {[lindex $c1 end] + 0.1}] [expr {$lo1 - 0.12}]
    rect via2 [expr {[lindex $c2 3] - 0.1}] [expr {$lo0 + 0.12}] [expr {[lindex $c2 end-3] + 0.1}] [expr {$lo1 - 0.12}]

    # gate straps between rows, joined to the collectors at the array's ends
    set yb [expr {$cy - $half_w - ($k == 0 ? 0.8 : 0.16)}]
    if {$k == 0} {
        rect m1 $g1_x0 $yb [expr {[gate_x $xc1 $finger_l $m1_row [expr {$m1_row - 1}]] + 0.145}] [expr {$cy - $bar_in}]
        rect m1 [expr {[gate_x $xc2 $finger_l $m2_row 0] - 0.145}] $yb $vcas_x1 [expr {$cy - $bar_in}]
    }
    set ytop_edge [expr {$k == $cascode_rows - 1 ? $cy + $bar_out : $cy + $row_pitch - $bar_in}]
    rect m1 $g1_x0 [expr {$cy + $bar_in}] [expr {[gate_x $xc1 $finger_l $m1_row [expr {$m1_row - 1}]] + 0.145}] $ytop_edge
    rect m1 [expr {[gate_x $xc2 $finger_l $m2_row 0] - 0.145}] [expr {$cy + $bar_in}] $vcas_x1 $ytop_edge
}
rect m1 $g1_x0 $casc_lo $g1_x1 $casc_hi
rect m1 $vcas_x0 $casc_lo $vcas_x1 $casc_hi

# d1 of every row joined on m3 in the gap between M1 and M2
rect m3 $d1_x0 0.2 $d1_x1 [expr {$top_row + 2.3}]
for {set k 0} {$k < $cascode_rows} {incr k} {
    set cy [expr {$k * $row_pitch}]
    rect via2 [expr {$d1_x0 + 0.1}] [expr {$cy + 0.32}] [expr {$d1_x1 - 0.1}] [expr {$cy + 2.18}]
}
set c1 [row_contacts $m1_row $xc1]
set c2 [row_contacts $m2_row $xc2]
rect m3 [expr {[lindex $c1 0] - 0.2}] [expr {-$half_w}] [expr {[lindex $c1 end] + 0.3}] [expr {$top_row + $half_w}]
rect m3 [expr {[lindex $c2 3] - 0.3}] [expr {-$half_w}] [expr {[lindex $c2 end-3] + 0.3}] [expr {$top_row + $half_w}]

# M1's dummies tie to s1 on its plate, M2's to d1 on a bar below the array
set tie_y [expr {$casc_lo - 0.585}]
dummy_stripes [concat [dummy_gates $m1_row $xc1] [dummy_gates $m2_row $xc2]] \
    [expr {$tie_y - 0.165}] [expr {$casc_hi + 0.3}]
foreach {xa xb} [concat [dummy_gates $m1_row $xc1] [dummy_gates $m2_row $xc2]] {
    dummy_tie $xa $xb $tie_y m3
}
rect m3 [expr {[lindex $c1 0] - 0.2}] [expr {$tie_y - 0.3}] [expr {[lindex $c1 end] + 0.3}] 0
rect m3 $d1_x0 [expr {$tie_y - 0.3}] [expr {[lindex [dummy_gates $m2_row $xc2] end] + 0.3}] [expr {$tie_y + 0.3}]
rect m3 $d1_x0 [expr {$tie_y - 0.3}] $d1_x1 0.5
set vss_x0 [expr {$vcas_x1 + 0.5}] ; set vss_x1 [expr {$vss_x0 + 0.8}]
set vssl_x0 [expr {$g1_x1 + 0.8}] ; set vssl_x1 [expr {$vssl_x0 + 0.8}]
tap p [expr {$m1_left - 0.2}] [expr {$casc_tap_lo - 0.17}] $vss_x1 $casc_tap_lo

# taps between rows, so no channel is far from one
set holes [concat [dummy_gates $m1_row $xc1] [dummy_gates $m2_row $xc2]]
for {set k 0} {$k < $cascode_rows - 1} {incr k} {
    set y [expr {($k + 0.5) * $row_pitch}]
    tap_across [expr {$m1_left - 0.2}] [expr {$y - 0.085}] $vss_x1 [expr {$y + 0.085}] $holes
    tapmetal [expr {($vss_x0 + $vss_x1) / 2}] $y
}
tap p [expr {$m1_left - 0.2}] $casc_tap_hi $vss_x1 [expr {$casc_tap_hi + 0.17}]

# REPLICA ROW
# MB under M1 and MBc under M2, in their fingers, orientation and dummies. x is strapped
# like d1, vb leaves MB's gate straps on the side away from g1.
set yr [expr {$casc_tap_lo - 5.2}]
finger_row $mb_fingers $xc1 $yr
finger_row $mbc_fingers $xc2 $yr
set cb [row_contacts $mb_fingers $xc1]
set cc [row_contacts $mbc_fingers $xc2]
set up0 [expr {$yr + 0.2}] ; set up1 [expr {$yr + 2.3}]
set lo0 [expr {$yr - 2.3}] ; set lo1 [expr {$yr - 0.2}]
row_columns $cb $mb_fingers $yr up
set last_x 0
for {set i 0} {$i < [llength $cc]} {incr i} {
    set x [lindex $cc $i]
    if {$i < 2 || ($i % 2 == 0 && $i < $mbc_fingers + 3)} {
        column_via $x [expr {$up0 + 0.1}] [expr {$up1 - 0.1}]
        set last_x $x
    } else {
        column_via $x [expr {$lo0 + 0.1}] [expr {$lo1 - 0.1}]
    }
}
set vb_x0 [expr {[lindex $cb end] + 0.6}] ; set vb_x1 [expr {$vb_x0 + 0.8}]
set iref_x0 [expr {[lindex $cc end] + 0.4}] ; set iref_x1 [expr {$iref_x0 + 0.8}]
rect m2 [expr {[lindex $cb 3] - 0.25}] $up0 [expr {$last_x + 0.25}] $up1
rect m2 $vssl_x0 $lo0 [expr {[lindex $cb end] + 0.25}] $lo1
rect m2 $vb_x0 $lo0 [expr {[lindex $cc end] + 0.25}] $lo1
via1 [expr {$vssl_x0 + 0.1}] [expr {$lo0 + 0.1}] [expr {$vssl_x1 - 0.1}] [expr {$lo1 - 0.1}]
via1 [expr {$vb_x0 + 0.1}] [expr {$lo0 + 0.1}] [expr {$vb_x1 - 0.1}] [expr {$lo1 - 0.1}]
set mb_pad0 [expr {[gate_x $xc1 $finger_l $mb_fingers 0] - 0.145}]
set mbc_pad0 [expr {[gate_x $xc2 $finger_l $mbc_fingers 0] - 0.145}]
foreach sign {1 -1} {
    rect m1 $mb_pad0 [expr {$yr + $sign * $bar_in}] $vb_x1 [expr {$yr + $sign * $bar_out}]
    rect m1 $mbc_pad0 [expr {$yr + $sign * $bar_in}] $iref_x1 [expr {$yr + $sign * $bar_out}]
}
rect m1 $vb_x0 [expr {$yr - $bar_out}] $vb_x1 [expr {$yr + $bar_out}]
rect m1 $iref_x0 [expr {$yr - $bar_out}] $iref_x1 [expr {$yr + $bar_out}]
# MB's dummies tie to the vss taps, MBc's to x (left, on m2 to the upper strap) and to vb
# (right, on m2 to the lower strap)
set rep_tap_lo [expr {$yr - $bar_out - 1.1}]
set rep_tap_hi [expr {$yr + $bar_out + 1.1}]
set tie_lo [expr {$yr - $bar_out - 0.585}]
set tie_hi [expr {$yr + $bar_out + 0.585}]
dummy_stripes [concat [dummy_gates $mb_fingers $xc1] [dummy_gates $mbc_fingers $xc2]] \
    [expr {$tie_lo - 0.165}] [expr {$tie_hi + 0.165}]
foreach {xa xb} [dummy_gates $mb_fingers $xc1] {
    set xm [expr {($xa + $xb) / 2.0}]
    dummy_tie $xa $xb $tie_lo
    dummy_tie $xa $xb $tie_hi
    rect li [expr {$xm - 0.085}] $rep_tap_lo [expr {$xm + 0.085}] $tie_lo
    rect li [expr {$xm - 0.085}] $tie_hi [expr {$xm + 0.085}] $rep_tap_hi
}
lassign [dummy_gates $mbc_fingers $xc2] xa xb xc xd
dummy_tie $xa $xb $tie_hi m2
set xm [expr {($xa + $xb) / 2.0}]
rect m2 [expr {$xm - 0.15}] [expr {$yr + 1.0}] [expr {$xm + 0.15}] [expr {$tie_hi + 0.15}]
dummy_tie $xc $xd $tie_lo m2
set xm [expr {($xc + $xd) / 2.0}]
rect m2 [expr {$xm - 0.15}] [expr {$tie_lo - 0.15}] [expr {$xm + 0.15}] [expr {$yr - 1.0}]
tap p $vssl_x0 [expr {$rep_tap_lo - 0.17}] $vss_x1 $rep_tap_lo
tap p $vssl_x0 $rep_tap_hi $vss_x1 [expr {$rep_tap_hi + 0.17}]
foreach x [list [expr {($vssl_x0 + $vssl_x1) / 2}] [expr {($vss_x0 + $vss_x1) / 2}]] {
    foreach y [list [expr {$rep_tap_lo - 0.085}] [expr {$rep_tap_hi + 0.085}] [expr {$casc_tap_lo - 0.085}]] {
        tapmetal $x $y
    }
}
tapmetal [expr {($vss_x0 + $vss_x1) / 2}] [expr {$casc_tap_hi + 0.085}]

# BIAS ROW
# One row of the small devices with a channel above (gates, resistor heads) and one below
# (sources, drains, resistor feet). Each net has one m2 track in a channel; m1 drops join
# pins to tracks, and jumpers join a net's two tracks.
set upper_nets {vss vb vcas iref pd byp byp_b bias_en byp_in byp_n}
set lower_nets {g1 sw vss vdd iref vb vcas pd pd_b byp_n byp_b byp}
set track_pitch 0.8
set u0 [expr {$rep_tap_lo - 0.17 - 0.9}]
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

set cursor [expr {$vssl_x1 + 1.2}]
set gap 0.8
set reserved [list [list [expr {$vb_x0 - 0.3}] [expr {$vb_x1 + 0.3}]] \
                   [list [expr {$iref_x0 - 0.3}] [expr {$iref_x1 + 0.3}]] \
                   [list [expr {$vcas_x0 - 0.3}] [expr {$vcas_x1 + 0.3}]]]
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
# Rbig runs down beside g1's column from g1 at its head; its foot (vb) is far from g1.
# Cblk's two units sit at the gin side with their top plates on m4 to g1's column.
set g1_c [expr {($g1_x0 + $g1_x1) / 2}]
set rbig_x [expr {$g1_x0 - 1.2}]
set rbig_body [expr {($rbig_l - 0.16) / 2.0}]
set rbig_y [expr {$casc_lo - 2.13 - $rbig_body}]
place [device sky130_fd_pr__res_high_po_0p35 [res_params 0.35 $rbig_l]] $rbig_x $rbig_y
load lna_core_tree
rect m1 [expr {$rbig_x - 0.125}] [expr {$rbig_y + $rbig_body + 0.3}] $g1_x0 [expr {$rbig_y + $rbig_body + 1.8}]
set vb_foot [expr {$g1_x1 + 0.5}]
rect m1 [expr {$rbig_x - 0.125}] [expr {$rbig_y - $rbig_body - 1.8}] [expr {$vb_foot + 0.13}] [expr {$rbig_y - $rbig_body - 0.3}]
pin lower vb $vb_foot [expr {$rbig_y - $rbig_body - 1.0}]

set cblk_cell [device sky130_fd_pr__cap_mim_m3_1 [dict create w $cblk_side l $cblk_side nx 1 ny 1 \
    dummy 0 square 0 bconnect 1 tconnect 1 ccov 100 dc 0]]
set cblk_x [expr {$rbig_x - 1.2 - $cblk_side / 2.0 - 0.93}]
set cblk_y1 [expr {$casc_hi - $cblk_side / 2.0 - 0.2}]
set cblk_y0 [expr {$cblk_y1 - $cblk_side - 1.4}]
foreach y [list $cblk_y0 $cblk_y1] {
    place $cblk_cell $cblk_x $y 180
    load lna_core_tree
    rect m4 [expr {$cblk_x + $cblk_side / 2.0 - 1.0}] [expr {$y - 3.0}] [expr {$g1_c + 0.3}] [expr {$y + 3.0}]
    stack $g1_c $y 2.9
}
rect m3 [expr {$cblk_x - $cblk_side / 2.0 - 0.93}] [expr {$cblk_y0 + $cblk_side / 2.0}] \
    [expr {$cblk_x + $cblk_side / 2.0 + 0.93}] [expr {$cblk_y1 - $cblk_side / 2.0}]
set gin_x0 [expr {$cblk_x - $cblk_side / 2.0 - 2.5}]
set gin_x1 [expr {$cblk_x - $cblk_side / 2.0 - 0.83}]
rect m3 $gin_x0 [expr {$cblk_y0 - $cblk_side / 2.0}] $gin_x1 [expr {$cblk_y1 + $cblk_side / 2.0}]

# COLUMNS INTO THE CHANNELS
rect m1 $g1_x0 $casc_lo $g1_x1 $casc_hi
pin lower g1 $g1_c $casc_lo 0.5
pin upper vss [expr {($vssl_x0 + $vssl_x1) / 2}] [expr {$casc_tap_lo - 0.1}] 0.4
pin upper vss [expr {($vss_x0 + $vss_x1) / 2}] [expr {$casc_tap_hi + 0.1}] 0.4
pin upper vb [expr {($vb_x0 + $vb_x1) / 2}] $yr 0.4
pin upper iref [expr {($iref_x0 + $iref_x1) / 2}] $yr 0.4
pin upper vcas [expr {($vcas_x0 + $vcas_x1) / 2}] $casc_lo 0.5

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
    [list s1 m3 $xc1 [expr {$top_row / 2.0}]] \
    [list out m3 $xc2 [expr {$top_row / 2.0}]] \
    [list iref m1 [expr {($iref_x0 + $iref_x1) / 2}] $yr] \
    [list vcas m1 [expr {($vcas_x0 + $vcas_x1) / 2}] [expr {$top_row / 2.0}]] \
    [track_label upper bias_en] [track_label upper byp_in] [track_label upper pd] \
    [track_label lower pd_b] [track_label lower vdd] \
    [list vss m1 [expr {($vss_x0 + $vss_x1) / 2}] $top_row] \
    [list g1 m1 $g1_c [expr {$top_row / 2.0}]] \
    [list vb m1 [expr {($vb_x0 + $vb_x1) / 2}] $yr] \
    [list xcascode_d1 m2 $xc1 1.2]]

# FLATTEN AND LABEL
load lna_core_tree
flatten lna_core
load lna_core
foreach {name layer x y} $labels {
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    label $name c $layer
}
file mkdir $out_dir
save $out_dir/lna_core.mag
gds write $out_dir/lna_core.gds
quit -noprompt
