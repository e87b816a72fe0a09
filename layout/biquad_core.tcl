# biquad_core: the drawn leaves in one column on the differential axis, wired by hand

set out build/layout
addpath $out

# gm_cell geometry: width, height with its n-well, and its axis
set cell_width 81.84
set cell_height 81.855
set cell_axis 40.92
set gap 2.1

# column, from the bottom: instance, cell
# The four transconductors share node 1, so they are neighbours, and
# cap_bank1 sits right under the last of them.
set column {
    xgm2 gm_cell
    xgm3 gm_cell
    xgm4 gm_cell
    xgm1 gm_cell
}

# left-half trunks on metal4, in gm_cell's own x
# Each trunk has its mirror image on the right half, carrying the partner of a
# differential net and the same net otherwise.
set trunks {
    n1p   24.2
    outp  22.6
    inp   21.0
    PDB   19.4
    VCM   17.8
    PD    16.2
    CMO1  14.6
    CMI1  13.0
    CMO2  11.4
    CMI2  9.8
    ib1   8.2
    ib2   6.6
    ib3   5.0
    ib4   3.4
}

# left-half stubs into each gm_cell: net, metal3 column, height in the cell
# The columns are gm_cell's left columns of its ports INP, OUTP or OUTN, PD,
# VCM, CMO, PDB, IB and CMI.
set stubs {
    xgm1 {inp 38.5 22.4  n1p 40.1 45.0  PD 27.3 15.0  VCM 32.1 26.0  CMO1 30.5 29.4  PDB 40.92 35.255  ib1 26.5 40.5  CMI1 31.3 50.0}
    xgm4 {n1p 38.5 22.4  n1p 39.3 45.0  PD 27.3 15.0  VCM 32.1 26.0  CMO1 30.5 29.4  PDB 40.92 35.255  ib4 26.5 40.5  CMI1 31.3 50.0}
    xgm3 {outp 38.5 22.4 n1p 39.3 45.0  PD 27.3 15.0  VCM 32.1 26.0  CMO1 30.5 29.4  PDB 40.92 35.255  ib3 26.5 40.5  CMI1 31.3 50.0}
    xgm2 {n1p 38.5 22.4  outp 40.1 45.0 PD 27.3 15.0  VCM 32.1 26.0  CMO2 30.5 29.4  PDB 40.92 35.255  ib2 26.5 40.5  CMI2 31.3 50.0}
}
set partners {n1p n1n outp outn inp inn}

# supply straps beside the cells, in gm_cell's own x
# VDD runs inside VSS, and the VSS bridges cross it on metal5.
set vdd_strap {-4.6 -1.0}
set vss_strap {-9.0 -5.4}
set vdd_taps {55.0 70.0}
set vss_taps {5.0 10.0}
set margin 9.5

# stubs that land in the columns next to the axis drop to metal4 here
set landing 35.9

proc on_grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

load biquad_core
drc off

# mirror of a left-half x, and the partner of a net
set axis [expr {$margin + $cell_axis}]
proc mirror {x} {
    global axis
    return [expr {2 * $axis - $x}]
}
foreach {a b} $partners {
    set partner($a) $b
    set partner($b) $a
}
proc partner {net} {
    global partner
    return [expr {[info exists partner($net)] ? $partner($net) : $net}]
}

# placement, from the bottom
set y 0.0
foreach {instance cell} $column {
    box 0 0 0 0
    getcell $cell child 0 0 parent ${margin}um ${y}um
    identify $instance
    set base($instance) $y
    set y [expr {$y + $cell_height + $gap}]
}
set height [expr {$y - $gap}]
set width [expr {2 * $axis}]

# stubs on metal5 from each trunk into its cell's column
# A column next to the axis is reached on metal4 from the landing, since the
# metal5 of the two halves would meet there.
foreach {instance entries} $stubs {
    foreach {net column at} $entries {
        set yc [expr {$base($instance) + $at}]
        foreach side {left right} {
            set name [expr {$side eq "left" ? $net : [partner $net]}]
            set trunk_x [expr {$margin + [dict get $trunks $net]}]
            set column_x [expr {$margin + $column}]
            set via_x [expr {$column > $landing && $column < $cell_axis ? $margin + $landing : $column_x}]
            if {$side eq "right"} {
                set trunk_x [mirror $trunk_x]
                set column_x [mirror $column_x]
                set via_x [mirror $via_x]
            }
            lappend reach($side,$name) $yc
            square via3 $column_x $yc 0.16
            if {$via_x != $column_x} {
                rect m4 [expr {min($via_x, $column_x) - 0.2}] [expr {$yc - 0.2}] [expr {max($via_x, $column_x) + 0.2}] [expr {$yc + 0.2}]
            }
            square via4 $via_x $yc 0.59
            square via4 $trunk_x $yc 0.59
            rect m5 [expr {min($via_x, $trunk_x) - 0.8}] [expr {$yc - 0.8}] [expr {max($via_x, $trunk_x) + 0.8}] [expr {$yc + 0.8}]
        }
    }
}

# trunks, each from its highest stub to its lowest
foreach key [array names reach] {
    lassign [split $key ,] side net
    set x [expr {$margin + [dict get $trunks [expr {$side eq "left" ? $net : [partner $net]}]]}]
    if {$side eq "right"} { set x [mirror $x] }
    set ys [lsort -real $reach($key)]
    rect m4 [expr {$x - 0.2}] [expr {[lindex $ys 0] - 0.59}] [expr {$x + 0.2}] [expr {[lindex $ys end] + 0.59}]
}

# supply straps and their taps into every gm_cell
foreach side {left right} {
    foreach {strap} {vdd_strap vss_strap} {
        lassign [set $strap] x1 x2
        set x1 [expr {$margin + $x1}]
        set x2 [expr {$margin + $x2}]
        if {$side eq "right"} { lassign [list [mirror $x2] [mirror $x1]] x1 x2 }
        rect m4 $x1 0 $x2 $height
    }
    foreach {instance cell} $column {
        if {$cell ne "gm_cell"} continue
        foreach at $vdd_taps {
            set yc [expr {$base($instance) + $at}]
            set x1 [expr {$margin + [lindex $vdd_strap 1]}]
            set x2 [expr {$margin + 1.2}]
            if {$side eq "right"} { lassign [list [mirror $x2] [mirror $x1]] x1 x2 }
            rect m4 [expr {$x1 - 0.16}] [expr {$yc - 0.3}] [expr {$x2 + 0.16}] [expr {$yc + 0.3}]
            square via3 [expr {$side eq "left" ? $x2 : $x1}] $yc 0.16
        }
        foreach at $vss_taps {
            set yc [expr {$base($instance) + $at}]
            set strap_x [expr {$margin + ([lindex $vss_strap 0] + [lindex $vss_strap 1]) / 2.0}]
            set column_x [expr {$margin + 0.3}]
            if {$side eq "right"} { set strap_x [mirror $strap_x]; set column_x [mirror $column_x] }
            square via3 $column_x $yc 0.16
            square via4 $column_x $yc 0.59
            square via4 $strap_x $yc 0.59
            rect m5 [expr {min($strap_x, $column_x) - 0.8}] [expr {$yc - 0.8}] [expr {max($strap_x, $column_x) + 0.8}] [expr {$yc + 0.8}]
        }
    }
}

# cell out
puts "biquad_core: [on_grid $width] um by [on_grid $height] um"
file mkdir $out
cellname filepath biquad_core $out
writeall force biquad_core
gds write $out/biquad_core.gds
quit -noprompt
