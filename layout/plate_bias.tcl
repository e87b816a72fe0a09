# plate_bias: level and tie bias of the switched plates, series stacks folded into rows

set out build/layout
set ports {VDD VSS PD PDB LEVEL BIAS}

# cell and rows, um
# Rows from the bottom: the n row (XMLS, XML and the sink stack XMLK), the
# mixed row (the four replica units, then XMS, XMK20 and XMK19 in their own
# n-well), and three rows of six keeper units. The keeper runs as one
# serpentine from XMS to VDD.
set keeper_rows 3
set units_per_row 6
set long 15
set short 4
set side 1.9
set pitch_p [expr {$long + 0.29}]
set width [expr {2 * $side + $units_per_row * $pitch_p + 0.29}]

set n_tap 0.4
set n_top 1.83
set mixed_tap 2.55
set replica_y 2.95
set first_keeper_tap 4.35
set row_pitch 1.62

# generator geometry: device half width beyond the gate centre, and the
# first metal of a top gate pad above the diffusion
set skirt(n) 0.29
set skirt(p) 0.47
set lift(n) 0.13
set lift(p) 0.31
set pad_low 0.16
set pad_high 0.39
set pad_inset 0.02

# a length in um, on the 5 nm grid, as Magic takes it
proc um {value} {
    return [format %.3fum [expr {round($value * 200) / 200.0}]]
}

source [file join [file dirname [info script]] paint.tcl]

proc box_around {x y half} {
    box [um [expr {$x - $half}]] [um [expr {$y - $half}]] [um [expr {$x + $half}]] [um [expr {$y + $half}]]
}

proc via1 {x y} {
    box_around $x $y 0.13
    sky130::via1_draw
}

proc via2 {x y} {
    box_around $x $y 0.14
    sky130::via2_draw
}

# first metal up to metal3
proc stack {x y} {
    via1 $x $y
    box_around $x $y 0.19
    paint m2
    via2 $x $y
}

# one generated device, placed by its gate centre and diffusion bottom
proc device {name model w l type cx bottom} {
    global skirt lift
    box [um [expr {$cx - $l / 2.0 - $skirt($type)}]] [um [expr {$bottom - $lift($type)}]] \
        [um [expr {$cx - $l / 2.0 - $skirt($type)}]] [um [expr {$bottom - $lift($type)}]]
    magic::gencell sky130::$model $name w $w l $l nf 1 m 1 guard 0 topc 1 botc 0
}

# units in series on one diffusion, each contact shared with the next unit
# Returns the x of the contacts, from the left.
proc chain {names model w l type left bottom} {
    set pitch [expr {$l + 0.29}]
    set contacts [list [expr {$left + 0.145}]]
    set i 0
    foreach name $names {
        device $name $model $w $l $type [expr {$left + 0.29 + $l / 2.0 + $i * $pitch}] $bottom
        incr i
        lappend contacts [expr {$left + 0.145 + $i * $pitch}]
    }
    return $contacts
}

# gate pads of neighbouring units joined into one line
proc gate_line {x1 x2 top} {
    global pad_low pad_high
    rect m1 $x1 [expr {$top + $pad_low}] $x2 [expr {$top + $pad_high}]
}

# tap strip from x1 to x2, of type psub (VSS) or nwell (VDD)
proc tap {kind x1 x2 y} {
    if {$kind eq "psub"} {
        box [um $x1] [um [expr {$y - 0.13}]] [um $x2] [um [expr {$y + 0.13}]]
        sky130::subconn_draw
    } else {
        foreach {layer grow} {nsd 0.12 li 0.08 nsc 0} {
            rect $layer [expr {$x1 - $grow}] [expr {$y - 0.13}] [expr {$x2 + $grow}] [expr {$y + 0.13}]
        }
    }
    sky130::mcon_draw
}

# metal1 drop from a contact of a row to the row's tap strip
proc drop {x bottom y} {
    rect m1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] [expr {$bottom + 0.1}]
}

load plate_bias
drc off

# n row: XMLS apart, then XML and the twenty sink units on one diffusion
set nw 0.42
set n_bottom [expr {$n_top - $nw}]
set xmls_x [expr {$side + 0.29 + 0.25}]
device XMLS sky130_fd_pr__nfet_01v8 1 0.5 n $xmls_x [expr {$n_top - 1}]
set sink_names {XML}
for {set k 1} {$k <= 20} {incr k} { lappend sink_names XMLK$k }
set sink_left [expr {$side + 1.08 + 0.3}]
set sink [chain $sink_names sky130_fd_pr__nfet_01v8 $nw $short n $sink_left $n_bottom]
set level_x [lindex $sink 1]
set bias_first [expr {[lindex $sink 0] + 0.145 + $pad_inset}]
set bias_last [expr {[lindex $sink end] - 0.145 - $pad_inset}]
gate_line $bias_first $bias_last $n_top
rect m1 [expr {$xmls_x + 0.395 - 0.115}] [expr {$n_bottom + 0.05}] [expr {[lindex $sink 0] + 0.115}] [expr {$n_top - 0.05}]
drop [expr {$xmls_x - 0.395}] [expr {$n_top - 1}] $n_tap
drop [lindex $sink end] $n_bottom $n_tap
tap psub 0.32 [expr {$width - 0.32}] $n_tap

# replica units, turned so that they fit the height of a row
# Turned clockwise, a unit has its gate pad on the right, its LEVEL contact
# along the bottom and its BIAS contact along the top, and a patch of first
# metal joins the pad to the BIAS contact.
set replica_x {}
set x [expr {$side + 1.6}]
for {set i 1} {$i <= 4} {incr i} {
    box [um $x] [um [expr {$replica_y - 0.54}]] [um $x] [um [expr {$replica_y - 0.54}]]
    magic::gencell sky130::sky130_fd_pr__nfet_01v8_lvt XMR$i w 5 l 0.5 nf 1 m 1 guard 0 topc 1 botc 0
    rotate 90
    set cx [expr {$x + 2.785}]
    lappend replica_x $cx
    rect m1 [expr {$cx + 2.1}] [expr {$replica_y + 0.1}] [expr {$cx + 2.735}] [expr {$replica_y + 0.51}]
    foreach dx {-1.5 0 1.5} {
        via1 [expr {$cx - 0.155 + $dx}] [expr {$replica_y - 0.395}]
        via1 [expr {$cx - 0.155 + $dx}] [expr {$replica_y + 0.395}]
    }
    set x [expr {$x + 5.57 + 0.25}]
}
set replica_left [expr {[lindex $replica_x 0] - 2.655}]
set replica_right [expr {[lindex $replica_x end] + 2.345}]
rect m2 $replica_left [expr {$replica_y - 0.395 - 0.18}] $replica_right [expr {$replica_y - 0.395 + 0.18}]

# keeper, from the mixed row up, alternately leftwards and rightwards
set names {}
for {set k 1} {$k <= 20} {incr k} { lappend names XMK$k }
set keeper_left $side
set mixed_bottom [expr {$mixed_tap + 0.4}]
set mixed_left [expr {$keeper_left + ($units_per_row - 3) * $pitch_p}]
set mixed [chain {XMS XMK20 XMK19} sky130_fd_pr__pfet_01v8 0.42 $long p $mixed_left $mixed_bottom]
set row_bottoms [list $mixed_bottom]
set row_contacts [list $mixed]
for {set row 0} {$row < $keeper_rows} {incr row} {
    set first [expr {18 - ($row + 1) * $units_per_row}]
    set units [lrange $names $first [expr {$first + $units_per_row - 1}]]
    if {$row % 2} { set units [lreverse $units] }
    set tap_y [expr {$first_keeper_tap + $row * $row_pitch}]
    set bottom [expr {$tap_y + 0.4}]
    lappend row_bottoms $bottom
    lappend row_contacts [chain $units sky130_fd_pr__pfet_01v8 0.42 $long p $keeper_left $bottom]
    tap nwell 0.32 [expr {$width - 0.32}] $tap_y
}
tap nwell [expr {$mixed_left - 0.1}] [expr {$width - 0.32}] $mixed_tap

# keeper gates to VSS on the right column, XMS's gate alone on PD
set top_y 0
foreach bottom $row_bottoms contacts $row_contacts {
    set top [expr {$bottom + 0.42}]
    set start [expr {$bottom == $mixed_bottom ? [lindex $contacts 1] : [lindex $contacts 0]}]
    gate_line [expr {$start + 0.145 + $pad_inset}] [expr {$width - 0.12}] $top
    stack [expr {$width - 0.3}] [expr {$top + ($pad_low + $pad_high) / 2.0}]
    set top_y [expr {$top + $pad_high}]
}

# keeper ends and turns
# XMS's source and XMK1's source drop to their taps, and each turn is a
# metal2 hop between the ends of two rows.
drop [lindex $mixed 0] $mixed_bottom $mixed_tap
set last [lindex $row_contacts end]
drop [lindex $last [expr {$keeper_rows % 2 ? 0 : "end"}]] [lindex $row_bottoms end] [expr {$first_keeper_tap + ($keeper_rows - 1) * $row_pitch}]
for {set row 0} {$row < $keeper_rows} {incr row} {
    set lower [lindex $row_contacts $row]
    set upper [lindex $row_contacts [expr {$row + 1}]]
    set x [lindex $lower [expr {$row % 2 ? 0 : "end"}]]
    set y1 [expr {[lindex $row_bottoms $row] + 0.21}]
    set y2 [expr {[lindex $row_bottoms [expr {$row + 1}]] + 0.21}]
    via1 $x $y1
    via1 $x $y2
    rect m2 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
}

# BIAS: replica tops, XMS's drain, the sink gates, the port
set bias_y [expr {$replica_y + 0.395}]
set bias_x [expr {$replica_right + 3}]
set xms_drain [lindex $mixed 1]
via1 $xms_drain [expr {$mixed_bottom + 0.21}]
rect m2 $replica_left [expr {$bias_y - 0.18}] [expr {$xms_drain + 0.18}] [expr {$bias_y + 0.18}]
rect m2 [expr {$xms_drain - 0.18}] [expr {$mixed_bottom + 0.21}] [expr {$xms_drain + 0.18}] [expr {$bias_y + 0.18}]
stack $bias_x [expr {$n_top + ($pad_low + $pad_high) / 2.0}]
via2 $bias_x $bias_y
rect m3 [expr {$bias_x - 0.2}] 0 [expr {$bias_x + 0.2}] [expr {$bias_y + 0.19}]

# LEVEL: replica bottoms, XML's drain and XMLK1's, the port
set level_y [expr {$replica_y - 0.395}]
stack $level_x [expr {$n_bottom + 0.21}]
via2 $level_x $level_y
rect m3 [expr {$level_x - 0.2}] 0 [expr {$level_x + 0.2}] [expr {$level_y + 0.19}]

# PD from XMS's gate, PDB from XMLS's gate
set xms_x [expr {([lindex $mixed 0] + [lindex $mixed 1]) / 2.0}]
set pad_y [expr {$mixed_bottom + 0.42 + $pad_low}]
set pd_y [expr {$pad_y + 0.36}]
rect m1 [expr {$xms_x - 0.18}] $pad_y [expr {$xms_x + 0.18}] [expr {$pd_y + 0.13}]
stack $xms_x $pd_y
rect m3 [expr {$xms_x - 0.2}] 0 [expr {$xms_x + 0.2}] [expr {$pd_y + 0.19}]
set pdb_y [expr {$n_top + ($pad_low + $pad_high) / 2.0}]
stack $xmls_x $pdb_y
rect m3 [expr {$xmls_x - 0.2}] 0 [expr {$xmls_x + 0.2}] [expr {$pdb_y + 0.19}]
set pin(PD) $xms_x
set pin(PDB) $xmls_x
set pin(LEVEL) $level_x
set pin(BIAS) $bias_x

# n-wells of the keeper
set height [expr {round(($top_y + 0.25) * 200) / 200.0}]
rect nwell 0 [expr {$first_keeper_tap - 0.31}] $width $height
rect nwell [expr {$mixed_left - 0.45}] [expr {$mixed_tap - 0.31}] $width [expr {$first_keeper_tap - 0.31}]

# supply columns on metal3, full height at both edges
foreach {net inset} {VSS 0.3 VDD 1.2} {
    foreach x [list $inset [expr {$width - $inset}]] {
        rect m3 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] $height
    }
    set pin($net) $inset
}
foreach x {0.3 -0.3} { stack [expr {$x < 0 ? $width + $x : $x}] $n_tap }
for {set row 0} {$row < $keeper_rows} {incr row} {
    set tap_y [expr {$first_keeper_tap + $row * $row_pitch}]
    stack 1.2 $tap_y
    stack [expr {$width - 1.2}] $tap_y
}
stack [expr {$width - 1.2}] $mixed_tap

# port labels at the bottom edge
foreach port $ports {
    box [um [expr {$pin($port) - 0.05}]] 0um [um [expr {$pin($port) + 0.05}]] 0.1um
    label $port c m3
}

# cell and devices out
select top cell
puts [format "plate_bias: %.3f um by %.3f um" $width $height]
write_out plate_bias $out
quit -noprompt
