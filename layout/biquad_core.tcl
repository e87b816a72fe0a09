# biquad_core: the drawn leaves in one column on the differential axis, wired by hand

set out build/layout
addpath $out

# leaf sizes, um
set gm_width 81.84
set gm_height 81.855
set bias_width 92.78
set bias_height 54.01
set plate_width 95.83
set plate_height 9.05
set ctrl_width 16.2
set ctrl_height 3.07
set bank1_width 78.0
set bank1_height 131.42
set bank2_width 99.86
set bank2_height 165.48

# The node 2 bank is the widest block, and the bank controls pass it on
# metal3 at each side, so the axis sits that far in.
set axis [expr {$bank2_width / 2.0 + 3.47}]
set width [expr {2 * $axis}]

# column from the bottom: the node 2 bank flipped, so that its control ports
# face the node 1 bank's, then the four gm_cells, the channel, the bias and
# the plate bias
set bottom_gap 1.6
set bank_gap 2.4
set bank1_gap 2.6
set gm_pitch 83.955
set gm_cells {xgm2 xgm3 xgm4 xgm1}
set channel_height 23.0
set plate_gap 2.0
set top_gap 1.0

# ---- gm_cell region ------------------------------------------------------

# left-half trunks on metal4, in gm_cell's own x
# Each has its mirror image on the right half, carrying the partner of a
# differential net and the same net otherwise. IB, PD and PDB come up into
# the channel under the bias between its port columns.
set trunks {
    n1p   22.62
    PDB   24.72
    PD    20.52
    ib1   17.72
    outp  16.12
    VCM   14.52
    ib2   12.92
    CMO1  11.32
    ib3   9.72
    CMI1  7.72
    ib4   6.12
}

# left-half stubs into each gm_cell: net, metal3 column, height in the cell
# The columns are gm_cell's left columns of INP, OUTP or OUTN, PD, VCM, CMO,
# PDB, IB and CMI.
set stubs {
    xgm1 {inp 38.5 22.4  n1p 40.1 45.0  PD 27.3 15.0  VCM 32.1 26.0  CMO1 30.5 29.4  PDB 40.92 35.255  ib1 26.5 40.5  CMI1 31.3 50.0}
    xgm4 {n1p 38.5 22.4  n1p 39.3 45.0  PD 27.3 15.0  VCM 32.1 26.0  CMO1 30.5 29.4  PDB 40.92 35.255  ib4 26.5 40.5  CMI1 31.3 50.0}
    xgm3 {outp 38.5 22.4 n1p 39.3 45.0  PD 27.3 15.0  VCM 32.1 26.0  CMO1 30.5 29.4  PDB 40.92 35.255  ib3 26.5 40.5  CMI1 31.3 50.0}
    xgm2 {n1p 38.5 22.4  outp 40.1 45.0 PD 27.3 15.0  VCM 32.1 26.0  CMO2 30.5 29.4  PDB 40.92 35.255  ib2 26.5 40.5  CMI2 31.3 50.0}
}
set partners {n1p n1n outp outn inp inn}

# stubs that run on to the side edges as pins
set edge_pins {xgm1 inp  xgm1 VCM  xgm1 CMO1  xgm1 CMI1  xgm2 CMO2  xgm2 CMI2}

# stubs that land in the columns next to the axis drop to metal4 here
set landing 35.9

# ---- channel under the bias ----------------------------------------------

# Every net of the bias, ctrl and plate_bias has one metal4 level here, from
# the bottom. Terminals reach it on metal3 from above (the bias's port
# columns and the wires that come down over the bias on metal4), on metal3
# from below (the trunks), and on metal2 from ctrl, which sits flipped at the
# channel's foot. The order keeps every metal3 wire clear of the wires beside
# it: where a ctrl port sits under a port column of the bias, its level is
# the lower, and the two ports of an inverter never take neighbouring levels.
set levels {RANGE T0 T1 T2 T3 PD RANGEB T0B T1B T2B T3B T4B PDB T4 LEVEL BIAS ib4 ib3 ib2 ib1}
set level_pitch 0.8
set first_level 5.6

# bank controls, four down each side on metal3 from the end of their level,
# the higher levels further out: net, distance from the side edge
set side_left {RANGE 2.8  T0B 2.0  T1B 1.2  T2B 0.4}
set side_right {T3B 2.8  T4B 2.0  LEVEL 1.2  BIAS 0.4}
set side_start 4.4
set side_start_right [expr {$axis + 18.0}]

# leaf ports, in the leaf's own x
set bias_ports {
    T0B 6.0  T0 10.0  T1B 13.2  T1 17.2  RANGE 19.6  T2B 21.2  RANGEB 22.0  T2 24.4
    T3B 28.4  T3 32.4  T4B 35.6  ib4 38.8  T4 39.6  ib1 40.4  ib2 42.8  ib3 43.6
    PD 54.0  PDB 60.4  IREF 63.6
}
set ctrl_ports {
    PDB 1.755  PD 2.4  RANGEB 3.655  RANGE 4.3  T4B 5.555  T4 6.2  T3B 7.455  T3 8.1
    T2B 9.355  T2 10.0  T1B 11.255  T1 11.9  T0B 13.155  T0 13.8
}
set ctrl_x [expr {$axis - 10.0}]
set plate_ports {PDB 2.44  LEVEL 7.715  BIAS 29.09  PD 55.56}

# plate_bias ports move sideways in the gap over the bias, clear of the bias's
# own port columns, and come down over the bias on metal4: net, x from the axis
set plate_drops {PDB -43.6  LEVEL -42.0  BIAS -18.825  PD 7.63}

# pins at the top edge, down over plate_bias and the bias onto its columns
set top_pins {IREF T4 T3 T2 T1 T0 RANGE PD}

# ---- banks -----------------------------------------------------------------

# top plates on metal4 and control ports on metal2, in the bank's own
# unflipped coordinates
set bank1_top {18.27 59.73}
set bank2_top {22.53 77.33}
set bank_controls {LEVEL 4.8  BIAS 8.44  RANGE 12.08  T4B 12.6  T3B 13.12  T2B 13.64  T1B 14.16  T0B 14.68}

# ---- supplies --------------------------------------------------------------

# straps on metal4 over the left channel, from the side edge; the right ones
# are their mirror image
set vss_strap {0.2 1.7}
set vdd_strap {2.1 3.6}

# taps into gm_cell, VSS on metal5 across the VDD strap, in the cell's own y
set gm_vss_taps {5.0 10.0}
set gm_vdd_taps {55.0 70.0}

# ---- helpers ---------------------------------------------------------------

source [file join [file dirname [info script]] paint.tcl]

proc wire {layer x1 y1 x2 y2 half} {
    rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

proc mirror {x} {
    global axis
    return [expr {2 * $axis - $x}]
}

# A leaf drawn larger than the size written here would overlap its
# neighbours, so each placement checks that it stays inside its outline.
proc place {instance cell orientation x y {width {}} {height {}}} {
    box 0 0 0 0
    getcell $cell {*}$orientation child 0 0 parent ${x}um ${y}um
    identify $instance
    if {$width eq ""} return
    select cell $instance
    set drawn [lmap value [box values] {expr {$value * 0.005}}]
    set bottom [expr {$orientation eq "v" ? $y - $height : $y}]
    set outline [list $x $bottom [expr {$x + $width}] [expr {$bottom + $height}]]
    lassign $drawn x1 y1 x2 y2
    lassign $outline a1 b1 a2 b2
    if {$x1 < $a1 - 0.01 || $y1 < $b1 - 0.01 || $x2 > $a2 + 0.01 || $y2 > $b2 + 0.01} {
        error "$cell reaches past its outline of $width by $height um"
    }
}

# a cell left from an earlier run would be loaded and painted over
file delete $out/biquad_core.mag
load biquad_core
drc off

pair_up $partners

# ---- placement -------------------------------------------------------------

# The flipped bank keeps its x, and its cell origin lands on its top edge.
set bank2_x [expr {$axis - $bank2_width / 2.0}]
set bank2_y $bottom_gap
place xbank2 cap_bank2 v $bank2_x [expr {$bank2_y + $bank2_height}] $bank2_width $bank2_height
set bank2_top_y [expr {$bank2_y + $bank2_height}]

set bank1_x [expr {$axis - $bank1_width / 2.0}]
set bank1_y [expr {$bank2_top_y + $bank_gap}]
place xbank1 cap_bank1 {} $bank1_x $bank1_y $bank1_width $bank1_height
set bank1_top_y [expr {$bank1_y + $bank1_height}]

set gm_x [expr {$axis - $gm_width / 2.0}]
set y [expr {$bank1_top_y + $bank1_gap}]
foreach instance $gm_cells {
    place $instance gm_cell {} $gm_x $y
    set base($instance) $y
    set y [expr {$y + $gm_pitch}]
}
set channel_bottom [expr {$base(xgm1) + $gm_height}]

set ctrl_top [expr {$channel_bottom + 1.5 + $ctrl_height}]
place xctrl ctrl v $ctrl_x $ctrl_top $ctrl_width $ctrl_height

set bias_x [expr {$axis - $bias_width / 2.0}]
set bias_y [expr {$channel_bottom + $channel_height}]
place xbias bias {} $bias_x $bias_y $bias_width $bias_height

set plate_x [expr {$axis - $plate_width / 2.0}]
set plate_y [expr {$bias_y + $bias_height + $plate_gap}]
place xplate plate_bias {} $plate_x $plate_y $plate_width $plate_height
set height [expr {$plate_y + $plate_height + $top_gap}]

# ---- gm_cell stubs and trunks ----------------------------------------------

set edge_list {}
foreach {instance net} $edge_pins { lappend edge_list "$instance $net" }

# stubs on metal5 from each trunk into its cell's column
# A column next to the axis is reached on metal4 from the landing, since the
# metal5 of the two halves would meet there.
foreach {instance entries} $stubs {
    foreach {net column at} $entries {
        set yc [expr {$base($instance) + $at}]
        set to_edge [expr {[lsearch -exact $edge_list "$instance $net"] >= 0}]
        foreach half {left right} {
            set name [expr {$half eq "left" ? $net : [partner $net]}]
            set column_x [expr {$gm_x + $column}]
            set via_x [expr {$column > $landing && $column < $gm_width / 2.0 ? $gm_x + $landing : $column_x}]
            set end_x [expr {$to_edge ? 0.0 : $gm_x + [dict get $trunks $net]}]
            if {$half eq "right"} {
                foreach v {column_x via_x end_x} { set $v [mirror [set $v]] }
            }
            square via3 $column_x $yc 0.16
            if {$via_x != $column_x} { wire m4 $via_x $yc $column_x $yc 0.2 }
            square via4 $via_x $yc 0.59
            set x1 [expr {max(0.0, min($via_x, $end_x) - 0.8)}]
            set x2 [expr {min($width, max($via_x, $end_x) + 0.8)}]
            rect m5 $x1 [expr {$yc - 0.8}] $x2 [expr {$yc + 0.8}]
            if {$to_edge} {
                set edge [expr {$half eq "left" ? 0.0 : $width - 1.6}]
                pin [string toupper $name] m5 $edge [expr {$yc - 0.8}] [expr {$edge + 1.6}] [expr {$yc + 0.8}]
            }
            if {[dict exists $trunks $net]} {
                set trunk_x [expr {$gm_x + [dict get $trunks $net]}]
                if {$half eq "right"} { set trunk_x [mirror $trunk_x] }
                square via4 $trunk_x $yc 0.59
                lappend reach($half,$net) $yc
            }
        }
    }
}

# IB, PD and PDB rise into the channel; n1p comes down to its bank, and outp
# goes on down to metal5 over the node 1 bank
foreach net {ib1 ib2 ib3 ib4 PD PDB} {
    lappend reach(left,$net) [expr {$channel_bottom - 0.59}]
}
set jog1_y [expr {$bank1_top_y + 1.0}]
foreach half {left right} {
    lappend reach($half,n1p) $jog1_y
    lappend reach($half,outp) $jog1_y
}
foreach key [array names reach] {
    lassign [split $key ,] half net
    set x [expr {$gm_x + [dict get $trunks $net]}]
    if {$half eq "right"} { set x [mirror $x] }
    set ys [lsort -real $reach($key)]
    wire m4 $x [lindex $ys 0] $x [lindex $ys end] 0.2
    foreach end {0 end} { square m4 $x [lindex $ys $end] 0.59 }
}

# ---- banks -----------------------------------------------------------------

# node 1: metal4 from the trunk to the bank's top plate
# node 2: metal5 from the trunk over the node 1 bank, then metal4 under the
# node 2 bank to its top plate, and on to the bottom edge as the output pin
set jog2_y [expr {$bottom_gap / 2.0}]
foreach half {left right} index {0 1} {
    set n1_x [expr {$gm_x + [dict get $trunks n1p]}]
    set out_x [expr {$gm_x + [dict get $trunks outp]}]
    if {$half eq "right"} {
        set n1_x [mirror $n1_x]
        set out_x [mirror $out_x]
    }
    set top1_x [expr {$bank1_x + [lindex $bank1_top $index]}]
    wire m4 $n1_x $jog1_y $top1_x $jog1_y 0.2
    wire m4 $top1_x $jog1_y $top1_x [expr {$bank1_top_y - 0.3}] 0.2

    set top2_x [expr {$bank2_x + [lindex $bank2_top $index]}]
    square via4 $out_x $jog1_y 0.59
    rect m5 [expr {$out_x - 0.8}] 0 [expr {$out_x + 0.8}] [expr {$jog1_y + 0.8}]
    square via4 $out_x [expr {$jog2_y + 0.2}] 0.59
    wire m4 $out_x $jog2_y $top2_x $jog2_y 0.2
    wire m4 $top2_x $jog2_y $top2_x [expr {$bank2_y + 0.3}] 0.2
    set name [expr {$half eq "left" ? "OUTP" : "OUTN"}]
    pin $name m5 [expr {$out_x - 0.8}] 0 [expr {$out_x + 0.8}] 1.6
}

# bank controls: down each side on metal3, into both banks' side ports on metal2
foreach half {left right} {
    set entries [expr {$half eq "left" ? $side_left : $side_right}]
    foreach {net inset} $entries {
        set x [expr {$half eq "left" ? $inset : $width - $inset}]
        set at [dict get $bank_controls $net]
        set y1 [expr {$bank1_y + $at}]
        set y2 [expr {$bank2_top_y - $at}]
        set edge1 [expr {$half eq "left" ? $bank1_x + 0.3 : $bank1_x + $bank1_width - 0.3}]
        set edge2 [expr {$half eq "left" ? $bank2_x + 0.3 : $bank2_x + $bank2_width - 0.3}]
        foreach yc [list $y1 $y2] edge [list $edge1 $edge2] {
            square via2 $x $yc 0.14
            square m2 $x $yc 0.185
            wire m2 $x $yc $edge $yc 0.1
        }
        set side_x($net) $x
        set side_low($net) $y2
    }
}

# ---- channel under the bias ----------------------------------------------

set level_y {}
set index 0
foreach net $levels {
    dict set level_y $net [expr {$channel_bottom + $first_level + $index * $level_pitch}]
    incr index
}
set switch_y [expr {$bias_y - 0.6}]

# terminals: net, x, and how it arrives
set terminals {}
foreach {net x} $bias_ports {
    if {$net ne "IREF"} { lappend terminals [list $net [expr {$bias_x + $x}] above] }
}
foreach {net x} $plate_drops {
    if {$net ne "PD"} { lappend terminals [list $net [expr {$axis + $x}] above] }
}
foreach {net x} $ctrl_ports {
    lappend terminals [list $net [expr {$ctrl_x + $x}] ctrl]
}
foreach net {ib1 ib2 ib3 ib4 PD PDB} {
    lappend terminals [list $net [expr {$gm_x + [dict get $trunks $net]}] below]
}
foreach net [array names side_x] {
    lappend terminals [list $net $side_x($net) side]
}

foreach terminal $terminals {
    lassign $terminal net x kind
    set yl [dict get $level_y $net]
    switch $kind {
        above { wire m3 $x $yl $x [expr {$bias_y - 0.2}] 0.2 }
        below {
            wire m3 $x [expr {$channel_bottom - 0.59}] $x $yl 0.2
            square via3 $x [expr {$channel_bottom - 0.59}] 0.16
        }
        side {
            set start [expr {$x < $axis ? $side_start : $side_start_right}]
            wire m3 $x $side_low($net) $x $yl 0.2
            wire m3 $x $yl $start $yl 0.2
            set x $start
        }
        ctrl {
            wire m2 $x [expr {$ctrl_top - 0.3}] $x [expr {$yl - 0.25}] 0.15
            square via2 $x [expr {$yl - 0.45}] 0.14
            rect m3 [expr {$x - 0.2}] [expr {$yl - 0.65}] [expr {$x + 0.2}] [expr {$yl + 0.2}]
        }
    }
    square via3 $x $yl 0.16
    lappend span($net) $x
}
foreach net $levels {
    set xs [lsort -real $span($net)]
    set yl [dict get $level_y $net]
    wire m4 [lindex $xs 0] $yl [lindex $xs end] $yl 0.2
}

# plate_bias ports: down into the gap, sideways on metal3, then metal4 over the bias
set gap_y [expr {$plate_y - 0.7}]
foreach {net x} $plate_ports {
    set port_x [expr {$plate_x + $x}]
    set drop_x [expr {$axis + [dict get $plate_drops $net]}]
    wire m3 $port_x $gap_y $port_x [expr {$plate_y + 0.2}] 0.2
    wire m3 $port_x $gap_y $drop_x $gap_y 0.2
    square via3 $drop_x $gap_y 0.16
    wire m4 $drop_x $switch_y $drop_x $gap_y 0.2
    if {$net ne "PD"} { square via3 $drop_x $switch_y 0.16 }
}

# pins at the top edge, down to the bias's columns
foreach net $top_pins {
    set x [expr {$bias_x + [dict get $bias_ports $net]}]
    if {$net eq "PD"} { set x [expr {$axis + [dict get $plate_drops PD]}] }
    wire m4 $x $switch_y $x [expr {$height - 0.2}] 0.2
    wire m3 $x $switch_y $x [expr {$bias_y + 0.2}] 0.2
    square via3 $x $switch_y 0.16
    pin $net m4 [expr {$x - 0.2}] [expr {$height - 0.4}] [expr {$x + 0.2}] $height
}

# ---- supplies --------------------------------------------------------------

# VDD ends under the lowest gm_cell, and VSS runs on to the gap between the banks.
set vss_y [expr {$bank2_top_y + $bank_gap / 2.0}]
set vdd_low [expr {$base(xgm2) + [lindex $gm_vdd_taps 0] - 0.3}]
set vss_mid [expr {([lindex $vss_strap 0] + [lindex $vss_strap 1]) / 2.0}]
foreach half {left right} {
    lassign $vss_strap a b
    lassign $vdd_strap c d
    if {$half eq "right"} {
        lassign [list [mirror $b] [mirror $a] [mirror $d] [mirror $c]] a b c d
    }
    rect m4 $a [expr {$vss_y - 0.3}] $b $height
    rect m4 $c $vdd_low $d $height
    pin VSS m4 $a [expr {$height - 0.4}] $b $height
    pin VDD m4 $c [expr {$height - 0.4}] $d $height
}

# Each leaf carries VSS and VDD on metal3 columns 0.3 and 1.2 um in from its
# side edges. Where no wire runs beside a leaf, VSS leaves its column on
# metal3 for the strap, and VDD on metal4.
proc taps {x0 cell_width ys_vss ys_vdd how} {
    global vss_strap vdd_strap width
    foreach half {left right} {
        set vss_x [expr {$x0 + 0.3}]
        set vdd_x [expr {$x0 + 1.2}]
        set vss_to [expr {([lindex $vss_strap 0] + [lindex $vss_strap 1]) / 2.0}]
        set vdd_to [lindex $vdd_strap 1]
        if {$half eq "right"} {
            set vss_x [expr {$x0 + $cell_width - 0.3}]
            set vdd_x [expr {$x0 + $cell_width - 1.2}]
            set vss_to [mirror $vss_to]
            set vdd_to [mirror $vdd_to]
        }
        foreach yc $ys_vdd {
            wire m4 $vdd_x $yc $vdd_to $yc 0.2
            square via3 $vdd_x $yc 0.16
        }
        foreach yc $ys_vss {
            if {$how eq "metal3"} {
                wire m3 $vss_x $yc $vss_to $yc 0.2
                square via3 $vss_to $yc 0.16
            } else {
                square via3 $vss_x $yc 0.16
                square via4 $vss_x $yc 0.59
                square via4 $vss_to $yc 0.59
                wire m5 $vss_x $yc $vss_to $yc 0.8
            }
        }
    }
}
foreach instance $gm_cells {
    taps $gm_x $gm_width [lmap y $gm_vss_taps {expr {$base($instance) + $y}}] [lmap y $gm_vdd_taps {expr {$base($instance) + $y}}] metal5
}
taps $bias_x $bias_width [list [expr {$bias_y + 2.5}]] [list [expr {$bias_y + 30.0}]] metal3
taps $plate_x $plate_width [list [expr {$plate_y + 6.5}]] [list [expr {$plate_y + 2.0}]] metal3

# ctrl's supplies run left along its own height
set ctrl_vdd [expr {$ctrl_top - 1.0}]
set ctrl_vss [expr {$ctrl_top - 2.4}]
wire m4 [lindex $vdd_strap 1] $ctrl_vdd [expr {$ctrl_x + 1.2}] $ctrl_vdd 0.2
square via3 [expr {$ctrl_x + 1.2}] $ctrl_vdd 0.16
square via3 [expr {$ctrl_x + 0.3}] $ctrl_vss 0.16
square via4 [expr {$ctrl_x + 0.3}] $ctrl_vss 0.59
square via4 $vss_mid $ctrl_vss 0.59
wire m5 $vss_mid $ctrl_vss [expr {$ctrl_x + 0.3}] $ctrl_vss 0.8

# banks: their VSS columns come out into the gap between them
foreach half {left right} {
    set strap_x [expr {$half eq "left" ? $vss_mid : [mirror $vss_mid]}]
    set column1 [expr {$half eq "left" ? $bank1_x + 0.3 : $bank1_x + $bank1_width - 0.3}]
    set column2 [expr {$half eq "left" ? $bank2_x + 0.3 : $bank2_x + $bank2_width - 0.3}]
    wire m3 $column1 $vss_y $column1 [expr {$bank1_y + 0.2}] 0.2
    wire m3 $column2 $bank2_top_y $column2 $vss_y 0.2
    wire m4 $strap_x $vss_y $column1 $vss_y 0.2
    foreach x [list $column1 $column2] { square via3 $x $vss_y 0.16 }
}

# ---- cell and abstract out -------------------------------------------------

puts "biquad_core: [on_grid $width] um by [on_grid $height] um, [format %.0f [expr {$width * $height}]] um^2"
file mkdir $out
cellname filepath biquad_core $out
writeall force biquad_core
gds write $out/biquad_core.gds
lef write $out/biquad_core.lef -hide
quit -noprompt
