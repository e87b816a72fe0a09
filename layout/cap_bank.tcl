# cap_bank1 and cap_bank2: the range capacitor banks, from the kit's MIM layers and device generators
#
# layout/cap_bank1.tcl and layout/cap_bank2.tcl set the bank's name and
# source this file. The unit sizes come from the bank's schematic
# (cells/cap_bank1.spice and cells/cap_bank2.spice, written by
# cells/cap_bank.py), so that cells/cap_bank.py holds them once.

set out build/layout

# unit sizes, um: the fixed unit, a range unit and a trim unit of the P side
set bank_file [open [file join [file dirname [info script]] .. cells $bank.spice]]
set bank_netlist [read $bank_file]
close $bank_file
foreach {size_name unit_name} {wfixed xcfp wrange xcsp1 wtrim xctp0_1} {
    if {![regexp -line "^$unit_name\\s.*\\sw=(\\S+)\\s+l=(\\S+)" $bank_netlist -> unit_w unit_l] || $unit_w != $unit_l} {
        error "cells/$bank.spice: no square unit $unit_name"
    }
    set $size_name $unit_w
}

# ---- arrangement -----------------------------------------------------------

# Columns of the right half, from the axis outward: name, unit kind, the side
# that its switches and gate lanes take (inner, towards the axis, or outer)
# and its blocks from the bottom. A block is a group, a side and a unit
# count; the units of a block are stacked on one shared metal3 plate. The
# left half is the mirror image with every p and n exchanged, so the mirror
# maps each P unit onto an N unit. Within a column a group has as many P
# units as N units where its count allows, and the mirror puts the same
# counts at the same distance from the axis on the other side, so the P and
# N units of a group share their centroid. Odd counts leave:
# - range, 5 units a side: 3 of one side and 2 of the other in each range
#   column, so the P centroid lies a fifth of the column's distance from the
#   axis left of it and the N centroid as far right, at the same height;
# - bit 0 and fixed, 1 unit a side: P left and N right, at their column's
#   distance (printed below), at the same height.
#
# The plates that RANGE leaves floating load the node through whatever lies
# near them, and a P plate near N wiring counts twice in the differential
# load, so the wiring keeps off other nets' plates: under a plate lie only
# its own switches and its own lane, the metal4 top-plate buses and every
# other lane run down the gaps between the columns, P wiring only in the
# gaps of the TOPP buses and N wiring only in those of TOPN, and each block
# reaches its gap on metal1 in the channel below it. The range column's
# upper block takes its own bus up over itself, and its plate crosses the
# axis to its partner in the channel below it. Below the array the metal1
# tracks put no P plate beside an N plate.
set columns {
    R   range outer {fixed n 1  range n 3  range p 2}
    T1  trim  inner {bit3 n 4  bit3 p 4  bit2 n 2  bit2 p 2  bit1 n 1  bit1 p 1  bit0 n 1}
    T2  trim  outer {bit4 n 8  bit4 p 8}
}

# the ties of the switched plates, one a group and side: tie, plate
set ties {
    tiep botp  tien botn
    tiep0 trimp0  tien0 trimn0  tiep1 trimp1  tien1 trimn1  tiep2 trimp2  tien2 trimn2
    tiep3 trimp3  tien3 trimn3  tiep4 trimp4  tien4 trimn4
}

# ---- rules and pitches, um -------------------------------------------------

# capm to capm on one plate, and below a block, where the plate's tab to its
# lane hangs into the gap and keeps the 1.34 um that metal3 of another net
# keeps from a capm; between columns the gaps hold the wiring
set same_plate 0.84
set channel 1.8
set least_gap 1.5
set enclosure 0.14
# mimcc inside its capm, and the width of each unit's contact strip
set contact_in 0.2
set strip 1.0
set ring_width 1.0
# metal2 lanes in the gaps: from a capm, between lanes, from a lane to the
# metal1 spine and from a capm to the spine
set lane_from_capm 0.31
set lane_pitch 0.36
set lane_half 0.07
set lane_to_spine 0.48
set spine_from_capm 0.45
# metal1 tracks below the array
set track_pitch 0.52
set track_half 0.13
# metal4 top-plate buses in the gaps
set bus_half 0.25

source [file join [file dirname [info script]] paint.tcl]

# ---- drawing primitives ----------------------------------------------------

# Right-half shapes are kept in u, the distance from the axis, and drawn
# twice; whole-cell shapes are drawn once in x.
set half_shapes {}
proc half {what u1 y1 u2 y2} {
    global half_shapes
    lappend half_shapes [list $what [expr {min($u1, $u2)}] [expr {min($y1, $y2)}] [expr {max($u1, $u2)}] [expr {max($y1, $y2)}]]
}
proc half_via1 {u y} {
    half via1 [expr {$u - 0.13}] [expr {$y - 0.13}] [expr {$u + 0.13}] [expr {$y + 0.13}]
}
# devices of the right half: kind, lower left corner
set half_devices {}

# generator bounding boxes and terminals, relative to the lower left corner:
# width, height, the two diffusion terminals' centres, the diffusion's span,
# the gate pad's centre and half width, and the generator's w, l, topc, botc
array set device {
    switch_top {1.08 1.07 0.145 0.935 0.13 0.63 0.54 0.905 0.23 0.5 0.5 1 0}
    switch_bottom {1.08 1.07 0.145 0.935 0.44 0.94 0.54 0.165 0.23 0.5 0.5 0 1}
    range_switch {1.08 4.57 0.145 0.935 0.13 4.13 0.54 4.405 0.23 4 0.5 1 0}
    tie {8.58 0.99 0.145 8.435 0.13 0.55 4.29 0.825 3.98 0.42 8 1 0}
}
proc dev {kind field} {
    global device
    set names {width height left right bottom top gate_x gate_y gate_half w l topc botc}
    return [lindex $device($kind) [lsearch $names $field]]
}

# ---- nets ------------------------------------------------------------------

proc plate_net {group side} {
    if {$group eq "fixed"} { return VSS }
    if {$group eq "range"} { return bot$side }
    return trim$side[string range $group 3 end]
}
proc top_net {side} { return [expr {$side eq "p" ? "TOPP" : "TOPN"}] }
proc gate_net {group} { return [expr {$group eq "range" ? "RANGE" : "T[string range $group 3 end]B"}] }
proc partner {net} {
    if {[regexp {^(bot|trim|TOP)([pnPN])(\d*)$} $net -> stem side rest]} {
        return $stem[string map {p n n p P N N P} $side]$rest
    }
    return $net
}
# gap g lies inside column g; the gaps' buses alternate, TOPP at the axis
proc gap_net {g} { return [expr {$g % 2 == 0 ? "TOPP" : "TOPN"}] }

# ---- what each gap carries -------------------------------------------------

# A column's first block takes its lane straight down under itself; every
# other block brings its plate through the channel below it to a pass lane
# in the gap on the side of its own bus, where only its side's wiring runs.
# The gate lanes and the VSS spine sit in the gap on the switches' side.
set names {}
set index 0
foreach {name kind switch_side blocks} $columns {
    lappend names $name
    set column($name,index) $index
    set column($name,kind) $kind
    set column($name,switch_side) $switch_side
    set column($name,blocks) $blocks
    set inner $index
    set outer [expr {$index + 1}]
    set column($name,switch_gap) [expr {$switch_side eq "inner" ? $inner : $outer}]
    set gates {}
    set first 1
    foreach {group side count} $blocks {
        if {$group eq "fixed"} continue
        set net [plate_net $group $side]
        if {$group ne "range" || $side eq "n"} {
            # every trim unit has its pair, and the range side has one switch
            foreach gate [list RANGE [gate_net $group]] {
                if {[lsearch $gates $gate] < 0} { lappend gates $gate }
            }
        }
        if {$first} {
            set first 0
            continue
        }
        if {$group eq "range"} continue
        set g [expr {[gap_net $inner] eq [top_net $side] ? $inner : $outer}]
        lappend pass($g,$name) $net
    }
    set column($name,gates) $gates
    lappend gate_lanes($column($name,switch_gap),$name) {*}$gates
    incr index
}
set gap_count [llength $names]

# ---- columns across ----------------------------------------------------------

# Each gap from its left capm: the left column's pass lanes and gate lanes, the
# spine, the right column's gate lanes and pass lanes. Gap 0 is half the axis
# gap and holds only the first column's pass lanes, mirrored.
# lanes stacked out from a column's capm: each lane with its distance, the
# stack's depth, and what it ends on
proc stack_lanes {lanes owner} {
    global lane_from_capm lane_pitch
    set items {}
    set at 0.0
    set last capm
    foreach lane $lanes {
        set at [expr {$at + ($last eq "capm" ? $lane_from_capm : $lane_pitch)}]
        lappend items [list {*}$lane $at $owner]
        set last lane
    }
    return [list $items $at $last]
}

# a RANGE gate up to its level on metal1, across to its lane, and down on via1
proc gate_to_lane {gate_u gate_y level gap name} {
    global lane_tops
    set lane [lane_at $gap RANGE $name]
    half m1 [expr {$gate_u - 0.115}] $gate_y [expr {$gate_u + 0.115}] [expr {$level + 0.13}]
    half m1 $gate_u [expr {$level - 0.13}] $lane [expr {$level + 0.13}]
    half m1 [expr {$lane - 0.18}] [expr {$level - 0.13}] [expr {$lane + 0.18}] [expr {$level + 0.13}]
    half_via1 $lane $level
    lappend lane_tops($gap,RANGE,$name) $level
}

proc lanes_of {g name} {
    global pass gate_lanes
    set lanes {}
    if {[info exists pass($g,$name)]} { lappend lanes {*}[lmap net $pass($g,$name) {list $net pass}] }
    if {[info exists gate_lanes($g,$name)]} { lappend lanes {*}[lmap net $gate_lanes($g,$name) {list $net gate}] }
    return $lanes
}
set first [lindex $names 0]
set lanes0 [lanes_of 0 $first]
if {[llength [lsearch -all -index 1 $lanes0 gate]]} { error "no switches on the axis side" }
set u [expr {max(0.9, 0.14 + [llength $lanes0] * $lane_pitch + $lane_from_capm)}]
set at [expr {$u - $lane_from_capm}]
foreach lane $lanes0 {
    lappend gap_lanes(0) [list {*}$lane [on_grid $at] $first]
    set at [expr {$at - $lane_pitch}]
}
set gap_bus(0) 0.4
set gap_spine(0) ""
for {set i 0} {$i < $gap_count} {incr i} {
    set name [lindex $names $i]
    set kind $column($name,kind)
    set w [expr {$kind eq "range" ? $wrange : $wtrim}]
    set column($name,left) $u
    set column($name,right) [expr {$u + $w}]
    set u [expr {$u + $w}]
    # the gap outside this column
    set g [expr {$i + 1}]
    set right [expr {$i + 1 < $gap_count ? [lindex $names [expr {$i + 1}]] : ""}]
    set left_lanes [lanes_of $g $name]
    set right_lanes [expr {$right ne "" ? [lanes_of $g $right] : {}}]
    set spine [expr {$column($name,switch_gap) == $g || ($right ne "" && $column($right,switch_gap) == $g)}]
    lassign [stack_lanes $left_lanes $name] items at last
    if {$spine} {
        set at [expr {$at + ($last eq "capm" ? $spine_from_capm : $lane_to_spine)}]
        set spine_at $at
        set last spine
    }
    lassign [stack_lanes $right_lanes $right] right_items back rlast
    set between [expr {$last eq "spine" ? ($rlast eq "capm" ? $spine_from_capm : $lane_to_spine) : \
                      ($last eq "capm" ? ($rlast eq "capm" ? 0 : $lane_from_capm) : ($rlast eq "capm" ? $lane_from_capm : $lane_pitch))}]
    set width_of_gap [expr {max($least_gap, $at + $between + $back)}]
    set gap_lanes($g) {}
    foreach item $items {
        lassign $item net role at_u owner
        lappend gap_lanes($g) [list $net $role [on_grid [expr {$u + $at_u}]] $owner]
    }
    foreach item $right_items {
        lassign $item net role back_u owner
        lappend gap_lanes($g) [list $net $role [on_grid [expr {$u + $width_of_gap - $back_u}]] $owner]
    }
    set gap_spine($g) [expr {$spine ? [on_grid [expr {$u + $spine_at}]] : ""}]
    set gap_bus($g) [on_grid [expr {$u + $width_of_gap / 2.0}]]
    set gap_left($g) $u
    set u [expr {$u + $width_of_gap}]
}
set ring_left $u
set ring_right [expr {$u + $ring_width}]
set half_width [on_grid [expr {$ring_right + $enclosure + 0.5}]]
set width [expr {2 * $half_width}]
set axis $half_width
# the ring's gap takes its bus off the ring's side strip
set gap_bus($gap_count) [on_grid [expr {min($gap_bus($gap_count), $ring_left - 0.8)}]]

# ---- columns up --------------------------------------------------------------

# y relative to the array's first capm; the rest of the cell is built round it
set array_top 0.0
foreach name $names {
    set y 0.0
    set units {}
    set block_list {}
    set previous ""
    foreach {group side count} $column($name,blocks) {
        set ukind [expr {$group eq "fixed" ? "fixed" : ($group eq "range" ? "range" : "trim")}]
        set w [expr {$ukind eq "fixed" ? $wfixed : ($ukind eq "range" ? $wrange : $wtrim)}]
        if {$previous ne ""} { set y [expr {$y + $channel}] }
        set first_unit [llength $units]
        for {set i 0} {$i < $count} {incr i} {
            if {$i > 0} { set y [expr {$y + $same_plate}] }
            lappend units [list $group $side $w $y]
            set y [expr {$y + $w}]
        }
        lappend block_list [list $group $side $first_unit [expr {[llength $units] - 1}]]
        set previous $group
    }
    set column($name,units) $units
    set column($name,block_list) $block_list
    set array_top [expr {max($array_top, $y)}]
}

# ---- units ---------------------------------------------------------------------

# x of the side of a column, towards or away from the axis
proc edge_of {name side} {
    global column
    return [expr {$side eq "inner" ? $column($name,left) : $column($name,right)}]
}
# the distance inward from that edge, as u
proc from_edge {name side d} {
    global column
    return [expr {$side eq "inner" ? $column($name,left) + $d : $column($name,right) - $d}]
}
proc lane_at {g net owner} {
    global gap_lanes
    foreach lane $gap_lanes($g) {
        lassign $lane lane_net role at who
        if {$lane_net eq $net && $who eq $owner} { return $at }
    }
    error "no lane for $net of $owner in gap $g"
}
proc gap_of_side {name side} {
    global column
    return [expr {$side eq "inner" ? $column($name,index) : $column($name,index) + 1}]
}

set bottom_lanes {}
set up_buses {}
foreach name $names {
    set left $column($name,left)
    set right $column($name,right)
    set inner $column($name,index)
    set sw $column($name,switch_side)
    set sg $column($name,switch_gap)
    # the switches' plate lane under each block, at the side of its switches
    set own [from_edge $name $sw [expr {$column($name,kind) eq "range" ? $wfixed + 0.6 : 2.9}]]
    foreach block $column($name,block_list) {
        lassign $block group side first last
        set units [lrange $column($name,units) $first $last]
        set top [top_net $side]
        set contact_side [expr {[gap_net $inner] eq $top ? "inner" : "outer"}]
        set up [expr {$group eq "range" && $block eq [lindex $column($name,block_list) end]}]
        if {$up} {
            set bus ""
        } else {
            set bus $gap_bus([gap_of_side $name $contact_side])
            set bus_used([gap_of_side $name $contact_side]) 1
            lassign [lindex $column($name,units) $first] - - w0 y0
            lappend bus_from([gap_of_side $name $contact_side]) [expr {$y0 + $contact_in}]
        }
        set net [plate_net $group $side]
        set vias {}
        foreach entry $units {
            lassign $entry - - w y
            if {$group eq "fixed"} {
                # at the edge of its bus, so that its plate runs down to the ring
                set u1 [expr {$contact_side eq "inner" ? $left : $right - $w}]
            } else {
                set u1 $left
            }
            set u2 [expr {$u1 + $w}]
            set y2 [expr {$y + $w}]
            half mimcap $u1 $y $u2 $y2
            # the top plate: a contact strip along the side of its bus, and a
            # metal4 bridge from it across the gap to the bus, narrow enough
            # that no metal4 counts as wide
            set s [expr {min($strip, $w - 2 * $contact_in)}]
            set centre [expr {$y + $w / 2.0}]
            set bridge [expr {min(1.0, $w / 2.0 - $contact_in)}]
            if {$up} {
                # a strip down the middle, under the block's own bus
                set c1 [expr {($u1 + $u2 - $s) / 2.0}]
                set c2 [expr {$c1 + $s}]
                half mimcc $c1 [expr {$y + $contact_in}] $c2 [expr {$y2 - $contact_in}]
                lappend up_buses [list [expr {($c1 + $c2) / 2.0}] [expr {$s / 2.0 + 0.005}] $top [expr {$y + $contact_in - 0.005}]]
            } elseif {$contact_side eq "inner"} {
                set c1 [expr {$u1 + $contact_in}]
                set c2 [expr {$c1 + $s}]
                half mimcc $c1 [expr {$y + $contact_in}] $c2 [expr {$y2 - $contact_in}]
                half m4 [expr {$c1 - 0.005}] [expr {$y + $contact_in - 0.005}] [expr {$c2 + 0.005}] [expr {$y2 - $contact_in + 0.005}]
                if {$up} {
                    # the block's own bus, over its units and on up to the joiners
                    lappend up_buses [list [expr {($c1 + $c2) / 2.0}] [expr {($c2 - $c1) / 2.0 + 0.005}] $top [expr {$y + $contact_in - 0.005}]]
                } else {
                    half m4 [expr {$bus - $bus_half}] [expr {$centre - $bridge}] [expr {$c2 + 0.005}] [expr {$centre + $bridge}]
                }
            } else {
                set c2 [expr {$u2 - $contact_in}]
                set c1 [expr {$c2 - $s}]
                half mimcc $c1 [expr {$y + $contact_in}] $c2 [expr {$y2 - $contact_in}]
                half m4 [expr {$c1 - 0.005}] [expr {$y + $contact_in - 0.005}] [expr {$c2 + 0.005}] [expr {$y2 - $contact_in + 0.005}]
                if {$up} {
                    lappend up_buses [list [expr {($c1 + $c2) / 2.0}] [expr {($c2 - $c1) / 2.0 + 0.005}] $top [expr {$y + $contact_in - 0.005}]]
                } else {
                    half m4 [expr {$c1 - 0.005}] [expr {$centre - $bridge}] [expr {$bus + $bus_half}] [expr {$centre + $bridge}]
                }
            }
            if {$group eq "range" && ![info exists range_plate($side)]} {
                set range_plate($side) [list $u1 $y $u2 $y2]
            }
            if {$group eq "fixed"} continue
            # switches under their own plate
            set centre [expr {$y + $w / 2.0}]
            if {$group eq "range"} {
                if {$side ne "n" || [llength $vias]} continue
                # the side's one range switch, under its first unit here
                set x0 [from_edge $name $sw 0.1]
                set u0 [expr {$sw eq "outer" ? $x0 - [dev range_switch width] : $x0}]
                set y0 [on_grid [expr {$centre - [dev range_switch height] / 2.0}]]
                lappend half_devices [list range_switch $u0 $y0]
                set toward_gap [expr {$sw eq "outer" ? "right" : "left"}]
                set source_u [expr {$u0 + [dev range_switch [expr {$toward_gap eq "right" ? "right" : "left"}]]}]
                set drain_u [expr {$u0 + [dev range_switch [expr {$toward_gap eq "right" ? "left" : "right"}]]}]
                set d1 [expr {$y0 + [dev range_switch bottom]}]
                set spine $gap_spine($sg)
                half m1 $source_u $d1 $spine [expr {$d1 + 0.5}]
                half m1 $drain_u $d1 $own [expr {$d1 + 0.5}]
                half m1 [expr {$source_u - 0.115}] $d1 [expr {$source_u + 0.115}] [expr {$d1 + 0.5}]
                half m1 [expr {$drain_u - 0.115}] $d1 [expr {$drain_u + 0.115}] [expr {$d1 + 0.5}]
                set yv [expr {$d1 + 0.25}]
                half_via1 $own $yv
                lappend vias $yv
                gate_to_lane [expr {$u0 + [dev range_switch gate_x]}] [expr {$y0 + [dev range_switch gate_y]}] \
                    [expr {$y0 + [dev range_switch height] + 0.35}] $sg $name
                continue
            }
            # the series pair: the code switch (gate contact below) next to
            # the gap, the RANGE switch (gate contact on top) beside it
            set ya [on_grid [expr {$centre - 0.35}]]
            set yb [expr {$ya - 0.31}]
            set near [from_edge $name $sw 0.1]
            if {$sw eq "outer"} {
                set ub [expr {$near - 1.08}]
                set ua [expr {$ub - 1.35}]
                set source_u [expr {$ub + [dev switch_bottom right]}]
                set middle1 [expr {$ub + [dev switch_bottom left]}]
                set middle2 [expr {$ua + [dev switch_top right]}]
                set drain_u [expr {$ua + [dev switch_top left]}]
            } else {
                set ub $near
                set ua [expr {$ub + 1.35}]
                set source_u [expr {$ub + [dev switch_bottom left]}]
                set middle1 [expr {$ub + [dev switch_bottom right]}]
                set middle2 [expr {$ua + [dev switch_top left]}]
                set drain_u [expr {$ua + [dev switch_top right]}]
            }
            lappend half_devices [list switch_top $ua $ya] [list switch_bottom $ub $yb]
            set d1 [expr {$ya + [dev switch_top bottom]}]
            set d2 [expr {$ya + [dev switch_top top]}]
            half m1 [expr {$middle1 - 0.115}] $d1 [expr {$middle2 + 0.115}] $d2
            half m1 [expr {$middle2 - 0.115}] $d1 [expr {$middle1 + 0.115}] $d2
            half m1 [expr {$source_u - 0.115}] $d1 $gap_spine($sg) $d2
            half m1 [expr {$source_u + 0.115}] $d1 $gap_spine($sg) $d2
            half m1 [expr {$drain_u - 0.115}] $d1 $own $d2
            half m1 [expr {$drain_u + 0.115}] $d1 $own $d2
            set yv [expr {($d1 + $d2) / 2.0}]
            half_via1 $own $yv
            lappend vias $yv
            # the code gate: down, then to its lane
            set gate_u [expr {$ub + [dev switch_bottom gate_x]}]
            set level [expr {$ya - 0.75}]
            set lane [lane_at $sg [gate_net $group] $name]
            half m1 [expr {$gate_u - 0.115}] [expr {$level - 0.13}] [expr {$gate_u + 0.115}] [expr {$yb + [dev switch_bottom gate_y]}]
            half m1 $gate_u [expr {$level - 0.13}] $lane [expr {$level + 0.13}]
            half m1 [expr {$lane - 0.18}] [expr {$level - 0.13}] [expr {$lane + 0.18}] [expr {$level + 0.13}]
            half_via1 $lane $level
            lappend lane_tops($sg,[gate_net $group],$name) $level
            # the RANGE gate: up, then to its lane
            gate_to_lane [expr {$ua + [dev switch_top gate_x]}] [expr {$ya + [dev switch_top gate_y]}] [expr {$ya + 1.45}] $sg $name
        }
        # the block's plate
        lassign [lindex $units 0] - - w y1
        lassign [lindex $units end] - - - ylast
        set y2 [expr {$ylast + $w}]
        if {$group eq "fixed"} {
            set u1 [expr {$contact_side eq "inner" ? $left : $right - $w}]
            set u2 [expr {$u1 + $w}]
            # a VSS plate, joined to the ring's bottom strip below it
            half m3 [expr {$u1 - $enclosure}] [expr {$y1 - $channel}] [expr {$u2 + $enclosure}] [expr {$y2 + $enclosure}]
            continue
        }
        half m3 [expr {$left - $enclosure}] [expr {$y1 - $enclosure}] [expr {$right + $enclosure}] [expr {$y2 + $enclosure}]
        # the tab below the block, at the switches' lane or near its pass lane
        set is_first [expr {$block eq [lindex $column($name,block_list) [expr {[lindex [lindex $column($name,block_list) 0] 0] eq "fixed" ? 1 : 0}]]}]
        if {[llength $vias]} {
            set tab $own
        } else {
            set g [expr {[gap_net $inner] eq $top ? $inner : $inner + 1}]
            set tab [from_edge $name [expr {$g == $inner ? "inner" : "outer"}] 0.5]
            if {$group eq "range"} { set tab [expr {$left + 1.4}] }
        }
        half via2 [expr {$tab - 0.14}] [expr {$y1 - 0.42}] [expr {$tab + 0.14}] [expr {$y1 - 0.14}]
        if {[llength $vias]} {
            half m2 [expr {$tab - $lane_half}] [expr {$y1 - 0.3}] [expr {$tab + $lane_half}] [expr {[tcl::mathfunc::max {*}$vias] + 0.18}]
        }
        if {$group eq "range" && !$is_first} {
            # The range plates cross the axis in this channel: this block's tab
            # below it, the first block's tab above that one, and in the
            # mirror the partners' tabs, joined by whole-cell wires below.
            lassign [lindex $column($name,units) [lindex [lindex $column($name,block_list) end-1] 3]] - - wb yb
            set channel_bottom [expr {$yb + $wb}]
            set up_tab [expr {$left + 0.6}]
            half via2 [expr {$up_tab - 0.14}] [expr {$channel_bottom + 0.14}] [expr {$up_tab + 0.14}] [expr {$channel_bottom + 0.42}]
            set crossing [list $tab [expr {$y1 - 0.28}] $up_tab [expr {$channel_bottom + 0.28}] $net [plate_net range [expr {$side eq "p" ? "n" : "p"}]]]
            continue
        }
        if {$is_first} {
            # straight down, under nothing else
            lappend bottom_lanes [list $net $tab [expr {$y1 - 0.14}]]
        } else {
            # across the channel on metal1 to the pass lane
            set g [expr {[gap_net $inner] eq $top ? $inner : $inner + 1}]
            set lane [lane_at $g $net $name]
            set yc [expr {$y1 - 0.28}]
            half_via1 $tab $yc
            half m1 $tab [expr {$yc - 0.13}] $lane [expr {$yc + 0.13}]
            half m1 [expr {$lane - 0.18}] [expr {$yc - 0.13}] [expr {$lane + 0.18}] [expr {$yc + 0.13}]
            half_via1 $lane $yc
            lappend lane_tops($g,$net,$name) $yc
        }
    }
}

# ---- lanes in x, the ring's place in y ---------------------------------------

set ring_bottom [expr {-$channel - $ring_width}]
set ring_top [expr {$array_top + 1.5}]
set ring_m3_bottom [expr {$ring_bottom - 0.7}]

# every lane that reaches the tracks: net in its own half, x, top (relative y)
set lanes_x {}
for {set g 0} {$g <= $gap_count} {incr g} {
    if {![info exists gap_lanes($g)]} continue
    foreach lane $gap_lanes($g) {
        lassign $lane net role at owner
        if {![info exists lane_tops($g,$net,$owner)]} { error "lane $net of $owner in gap $g meets nothing" }
        set top [expr {[tcl::mathfunc::max {*}$lane_tops($g,$net,$owner)] + 0.19}]
        lappend lanes_x [list $net [expr {$axis + $at}] $top] [list [partner $net] [expr {$axis - $at}] $top]
    }
}
foreach lane $bottom_lanes {
    lassign $lane net at top
    lappend lanes_x [list $net [expr {$axis + $at}] $top] [list [partner $net] [expr {$axis - $at}] $top]
}
set gate_tracks {RANGE T4B T3B T2B T1B T0B}
set plate_nets {}
foreach lane $lanes_x {
    set net [lindex $lane 0]
    if {[lsearch $gate_tracks $net] < 0 && [lsearch $plate_nets $net] < 0} { lappend plate_nets $net }
}
set plate_nets [lsort $plate_nets]
# ---- ties --------------------------------------------------------------------

# The ties sit in two rows below the tracks, N ties in the right half and
# their P partners mirrored in the left. Each tie's three metal2 stubs rise
# to their tracks, so each is placed where its stubs miss every lane.
proc clear_of {xs taken gap} {
    foreach x $xs {
        foreach t $taken {
            if {abs($x - $t) < $gap} { return 0 }
        }
    }
    return 1
}
set taken {}
foreach entry $lanes_x { lappend taken [lindex $entry 1] }
set row_start {1.0 1.0}
set tie_place {}
foreach {tie plate} $ties {
    if {![string match tien* $tie]} continue
    set placed 0
    for {set row 0} {$row < 2 && !$placed} {incr row} {
        for {set u [lindex $row_start $row]} {$u + [dev tie width] < $half_width - 1.0} {set u [expr {$u + 0.25}]} {
            set drain [expr {$u + [dev tie left]}]
            set source [expr {$u + [dev tie right]}]
            set xs [list [expr {$axis + $drain}] [expr {$axis + $source}] [expr {$axis - $drain}] [expr {$axis - $source}]]
            if {![clear_of $xs $taken 0.55]} continue
            set gate ""
            for {set g [expr {$u + 0.7}]} {$g < $u + [dev tie width] - 0.7} {set g [expr {$g + 0.1}]} {
                if {[clear_of [list [expr {$axis + $g}] [expr {$axis - $g}]] [concat $taken $xs] 0.55]} { set gate $g; break }
            }
            if {$gate eq ""} continue
            lappend taken {*}$xs [expr {$axis + $gate}] [expr {$axis - $gate}]
            lappend tie_place [list $plate $row $u $drain $source $gate]
            lset row_start $row [expr {$u + [dev tie width] + 0.4}]
            set placed 1
            break
        }
    }
    if {!$placed} { error "no room for $tie" }
}

# ---- tracks ------------------------------------------------------------------

# Metal1 tracks below the array, from the bottom: LEVEL, the P plates, BIAS,
# the N plates in the mirror order, RANGE and the codes. No P plate lies next
# to an N plate, and each P plate's neighbours are its partner's partners'
# kin: LEVEL and RANGE, both at rest, at the two ends. Each plate's track
# runs from its leftmost to its rightmost lane or tie stub.
foreach net $plate_nets { set reach($net) {} }
foreach entry $lanes_x {
    lassign $entry net x
    if {[info exists reach($net)]} { lappend reach($net) $x }
}
foreach entry $tie_place {
    lassign $entry plate row u drain
    lappend reach($plate) [expr {$axis + $drain}]
    lappend reach([partner $plate]) [expr {$axis - $drain}]
}
foreach net $plate_nets {
    set xs [lsort -real $reach($net)]
    set span($net) [list [expr {[lindex $xs 0] - 0.3}] [expr {[lindex $xs end] + 0.3}]]
}
set p_plates [lsort -decreasing [lsearch -all -inline -regexp $plate_nets {^trimp}]]
lappend p_plates {*}[lsearch -all -inline $plate_nets botp]
set track_order [list LEVEL {*}$p_plates BIAS {*}[lreverse [lmap net $p_plates {partner $net}]] {*}$gate_tracks]
if {[llength $track_order] != [llength $plate_nets] + 8} { error "tracks: $track_order against $plate_nets" }

# ---- heights -------------------------------------------------------------------

# bottom: a tap strip, tie row 1, a tap strip, tie row 0, the tracks, the ring
set tap_y {0.5 2.6}
set tie_y {3.1 1.0}
set y 4.8
foreach members $track_order {
    foreach net $members { set track_y($net) $y }
    set y [expr {$y + $track_pitch}]
}
set track_top [expr {$y - $track_pitch}]
set dy [expr {$track_top + $track_half + 0.45 - $ring_m3_bottom}]
set ring_b [expr {$ring_bottom + $dy}]
set ring_m3_bottom_abs [expr {$ring_m3_bottom + $dy}]
set ring_t [expr {$ring_top + $dy}]
# above the ring: its metal3 raised for the top strip's tie, then the
# joiners of the top plates
set ring_m3_top [expr {$ring_t + $ring_width + 0.74}]
set joiner(TOPP) [expr {$ring_t + $ring_width + 1.34 + 0.1 + 0.5}]
# The two joiners run side by side across the whole cell, so they sit 2.4 um
# apart: at 0.4 um their coupling put 11 fF between TOPP and TOPN.
set joiner(TOPN) [expr {$joiner(TOPP) + 3.4}]
set height [on_grid [expr {$joiner(TOPN) + 0.5 + 0.5}]]

# ---- drawing -------------------------------------------------------------------

proc put {layer x1 y1 x2 y2} {
    box [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
    switch -- $layer {
        via1 { sky130::via1_draw }
        via2 { sky130::via2_draw }
        via3 { sky130::via3_draw }
        tap { sky130::subconn_draw; sky130::mcon_draw }
        default { paint $layer }
    }
}
proc gen {kind x y} {
    global devices_made
    box [on_grid $x]um [on_grid $y]um [on_grid $x]um [on_grid $y]um
    magic::gencell sky130::sky130_fd_pr__nfet_01v8 m[incr devices_made] w [dev $kind w] l [dev $kind l] nf 1 m 1 guard 0 topc [dev $kind topc] botc [dev $kind botc]
}
set devices_made 0
set labels {}

load $bank
drc off

foreach shape $half_shapes {
    lassign $shape layer u1 y1 u2 y2
    put $layer [expr {$axis + $u1}] [expr {$y1 + $dy}] [expr {$axis + $u2}] [expr {$y2 + $dy}]
    put $layer [expr {$axis - $u2}] [expr {$y1 + $dy}] [expr {$axis - $u1}] [expr {$y2 + $dy}]
}
foreach entry $half_devices {
    lassign $entry kind u y
    gen $kind [expr {$axis + $u}] [expr {$y + $dy}]
    gen $kind [expr {$axis - $u - [dev $kind width]}] [expr {$y + $dy}]
}

# lanes, from their tracks up to their last via
foreach lane $lanes_x {
    lassign $lane net x top
    set yt $track_y($net)
    put m2 [expr {$x - $lane_half}] [expr {$yt - 0.18}] [expr {$x + $lane_half}] [expr {$top + $dy}]
    put via1 [expr {$x - 0.13}] [expr {$yt - 0.13}] [expr {$x + 0.13}] [expr {$yt + 0.13}]
}

# tracks, and the ports at both edges
foreach members $track_order {
    foreach net $members {
        set yt $track_y($net)
        if {[info exists span($net)]} {
            lassign $span($net) x1 x2
        } else {
            set x1 0.55
            set x2 [expr {$width - 0.55}]
            foreach x [list 0.7 [expr {$width - 0.7}]] {
                put via1 [expr {$x - 0.13}] [expr {$yt - 0.13}] [expr {$x + 0.13}] [expr {$yt + 0.13}]
            }
            put m2 0 [expr {$yt - 0.13}] 0.9 [expr {$yt + 0.13}]
            put m2 [expr {$width - 0.9}] [expr {$yt - 0.13}] $width [expr {$yt + 0.13}]
            lappend labels [list $net m2 0.15 $yt] [list $net m2 [expr {$width - 0.15}] $yt]
        }
        put m1 $x1 [expr {$yt - $track_half}] $x2 [expr {$yt + $track_half}]
    }
}

# ties and their stubs
foreach entry $tie_place {
    lassign $entry plate row u drain source gate
    set y0 [lindex $tie_y $row]
    foreach {sign net} [list 1 $plate -1 [partner $plate]] {
        if {$sign > 0} {
            gen tie [expr {$axis + $u}] $y0
        } else {
            gen tie [expr {$axis - $u - [dev tie width]}] $y0
        }
        foreach {at yv to} [list $drain [expr {$y0 + 0.34}] $net $source [expr {$y0 + 0.34}] LEVEL $gate [expr {$y0 + [dev tie gate_y]}] BIAS] {
            set x [expr {$axis + $sign * $at}]
            set yt $track_y($to)
            put via1 [expr {$x - 0.13}] [expr {$yv - 0.13}] [expr {$x + 0.13}] [expr {$yv + 0.13}]
            put m2 [expr {$x - $lane_half}] [expr {$yv - 0.18}] [expr {$x + $lane_half}] [expr {$yt + 0.18}]
            put via1 [expr {$x - 0.13}] [expr {$yt - 0.13}] [expr {$x + 0.13}] [expr {$yt + 0.13}]
        }
    }
}

# substrate taps below and between the tie rows, tied to the rails
foreach yt $tap_y {
    put tap 0.6 [expr {$yt - 0.13}] [expr {$width - 0.6}] [expr {$yt + 0.13}]
    put m1 0.15 [expr {$yt - 0.16}] [expr {$width - 0.15}] [expr {$yt + 0.16}]
    foreach x [list 0.3 [expr {$width - 0.3}]] {
        put via1 [expr {$x - 0.13}] [expr {$yt - 0.13}] [expr {$x + 0.13}] [expr {$yt + 0.13}]
        put via2 [expr {$x - 0.14}] [expr {$yt - 0.14}] [expr {$x + 0.14}] [expr {$yt + 0.14}]
    }
}

# VSS spines: a tap strip under metal1 in the gaps where switches are,
# joined to the ring's bottom strip through a via stack below its capm
for {set g 0} {$g <= $gap_count} {incr g} {
    if {$gap_spine($g) eq ""} continue
    foreach x [list [expr {$axis + $gap_spine($g)}] [expr {$axis - $gap_spine($g)}]] {
        put tap [expr {$x - 0.13}] [expr {$ring_b - 0.31}] [expr {$x + 0.13}] [expr {$ring_t + 0.5}]
        put m1 [expr {$x - 0.16}] [expr {$ring_b - 0.45}] [expr {$x + 0.16}] [expr {$ring_t + 0.5}]
        put via1 [expr {$x - 0.13}] [expr {$ring_b - 0.44}] [expr {$x + 0.13}] [expr {$ring_b - 0.18}]
        put via2 [expr {$x - 0.14}] [expr {$ring_b - 0.45}] [expr {$x + 0.14}] [expr {$ring_b - 0.17}]
    }
}

# the ring: narrow capm strips round the array on one metal3 ring, which the
# VSS rails at the edges join; each strip's top plate is tied to the ring
set side_l [expr {$axis - $ring_right}]
set side_r [expr {$axis - $ring_left}]
# The cross strips stop as far from the side strips as plates of different
# nets, since the kit's deck takes the inside corner of two plates closer
# than 1.2 um for a spacing error unless metal3 fills it.
set inner_l [expr {$side_r + 1.48}]
set inner_r [expr {$width - $inner_l}]
foreach {x1 x2} [list $side_l $side_r [expr {$width - $side_r}] [expr {$width - $side_l}]] {
    put mimcap $x1 $ring_b $x2 [expr {$ring_t + $ring_width}]
    put mimcc [expr {$x1 + $contact_in}] [expr {$ring_b + $contact_in}] [expr {$x2 - $contact_in}] [expr {$ring_t + $ring_width - $contact_in}]
    put m4 [expr {$x1 + $contact_in - 0.005}] [expr {$ring_b + $contact_in - 0.005}] [expr {$x2 - $contact_in + 0.005}] [expr {$ring_t + $ring_width - $contact_in + 0.005}]
}
put mimcap $inner_l $ring_b $inner_r [expr {$ring_b + $ring_width}]
put mimcc [expr {$inner_l + $contact_in}] [expr {$ring_b + $contact_in}] [expr {$inner_r - $contact_in}] [expr {$ring_b + $ring_width - $contact_in}]
put m4 [expr {$inner_l + $contact_in - 0.005}] [expr {$ring_b + $contact_in - 0.005}] [expr {$inner_r - $contact_in + 0.005}] [expr {$ring_b + $ring_width - $contact_in + 0.005}]
put mimcap $inner_l $ring_t $inner_r [expr {$ring_t + $ring_width}]
# bottom corners: via3 to the ring between a side strip and the bottom strip
set yc [expr {$ring_b + $ring_width / 2.0}]
foreach {xc xa xb} [list [expr {($side_r + $inner_l) / 2.0}] [expr {$side_r - $contact_in}] [expr {$inner_l + $contact_in}] \
                         [expr {$width - ($side_r + $inner_l) / 2.0}] [expr {$width - $inner_l - $contact_in}] [expr {$width - $side_r + $contact_in}]] {
    put via3 [expr {$xc - 0.16}] [expr {$yc - 0.16}] [expr {$xc + 0.16}] [expr {$yc + 0.16}]
    put m4 $xa [expr {$yc - 0.3}] $xb [expr {$yc + 0.3}]
}
# the top strip, which the buses cross, is contacted over the outer column
# between its two buses, and tied to pads of the ring's metal3 above it
set last [lindex $names end]
set s1 [expr {$gap_bus([expr {$gap_count - 1}]) + $bus_half + 0.35}]
set s2 [expr {$gap_bus($gap_count) - $bus_half - 0.35}]
set s2 [expr {min($s2, $ring_left - 1.48 - $contact_in)}]
if {$s2 - $s1 < 0.32} { error "no room to tie the top strip's plate" }
foreach {x1 x2} [list [expr {$axis + $s1}] [expr {$axis + $s2}] [expr {$axis - $s2}] [expr {$axis - $s1}]] {
    put mimcc $x1 [expr {$ring_t + $contact_in}] $x2 [expr {$ring_t + $ring_width - $contact_in}]
    put m4 [expr {$x1 - 0.005}] [expr {$ring_t + $contact_in - 0.005}] [expr {$x2 + 0.005}] [expr {$ring_t + $ring_width + 0.545}]
    put via3 $x1 [expr {$ring_t + $ring_width + 0.22}] $x2 [expr {$ring_t + $ring_width + 0.54}]
    put m3 [expr {$x1 - 0.06}] [expr {$ring_t - $enclosure}] [expr {$x2 + 0.06}] $ring_m3_top
}
# ring metal3 and the rails
put m3 0.1 $ring_m3_bottom_abs [expr {$side_r + $enclosure}] [expr {$ring_t + $ring_width + $enclosure}]
put m3 [expr {$width - $side_r - $enclosure}] $ring_m3_bottom_abs [expr {$width - 0.1}] [expr {$ring_t + $ring_width + $enclosure}]
put m3 0.1 $ring_m3_bottom_abs [expr {$width - 0.1}] [expr {$ring_b + $ring_width + $enclosure}]
# The top strip's metal3 is raised only at its ties, since along the whole
# width it faced the lower joiner at 0.7 um.
put m3 0.1 [expr {$ring_t - $enclosure}] [expr {$width - 0.1}] [expr {$ring_t + $ring_width + $enclosure}]
put m3 0.1 0 0.5 $height
put m3 [expr {$width - 0.5}] 0 [expr {$width - 0.1}] $height
lappend labels [list VSS m3 0.3 [expr {$height / 2.0}]] [list VSS m3 [expr {$width - 0.3}] [expr {$height / 2.0}]]

# the range plates' crossing: this half's upper plate to the mirror of its
# lower one on metal2, and the lower one to the mirror of the upper on metal1
lassign $crossing down_u down_y up_u up_y upper lower
set down_y [expr {$down_y + $dy}]
set up_y [expr {$up_y + $dy}]
put m2 [expr {$axis - $up_u - $lane_half}] [expr {$down_y - 0.14}] [expr {$axis + $down_u}] [expr {$down_y + 0.14}]
put m2 [expr {$axis - $up_u - 0.14}] [expr {$up_y - 0.14}] [expr {$axis - $up_u + 0.14}] [expr {$down_y + 0.14}]
foreach {x yv} [list [expr {$axis + $up_u}] $up_y [expr {$axis - $down_u}] $down_y] {
    put via1 [expr {$x - 0.13}] [expr {$yv - 0.13}] [expr {$x + 0.13}] [expr {$yv + 0.13}]
}
put m1 [expr {$axis - $down_u - 0.13}] [expr {$up_y - 0.13}] [expr {$axis + $up_u + 0.13}] [expr {$up_y + 0.13}]
put m1 [expr {$axis - $down_u - 0.13}] [expr {$up_y - 0.13}] [expr {$axis - $down_u + 0.13}] [expr {$down_y + 0.13}]

# top-plate buses: metal4 down each gap, from the lowest unit that each
# serves, up to its joiner on metal3 above the ring. Each net takes the
# upper joiner in the half where it is P's partner's mirror and the lower in
# the other, so both nets see the same joiners; they cross at the axis, TOPP
# on metal4 over TOPN's metal3. The buses of the gap outside the first
# column go on to the top edge as the ports, TOPP left of the axis and TOPN
# at its mirror place.
set low $joiner(TOPP)
set high $joiner(TOPN)
array set joiner_level [list TOPP,right $high TOPN,right $low TOPP,left $low TOPN,left $high]
foreach key {TOPP,right TOPN,right TOPP,left TOPN,left} { set joined($key) {} }
proc bus_to_joiner {x half_w from net where end} {
    global joiner_level joined
    set yj $joiner_level($net,$where)
    put m4 [expr {$x - $half_w}] $from [expr {$x + $half_w}] [expr {$end eq "" ? $yj + 0.5 : $end}]
    put via3 [expr {$x - $half_w + 0.04}] [expr {$yj - 0.4}] [expr {$x + $half_w - 0.04}] [expr {$yj + 0.4}]
    lappend joined($net,$where) [expr {$x - $half_w}] [expr {$x + $half_w}]
}
foreach entry $up_buses {
    lassign $entry at half_w top from
    bus_to_joiner [expr {$axis + $at}] $half_w [expr {$from + $dy}] $top right ""
    bus_to_joiner [expr {$axis - $at}] $half_w [expr {$from + $dy}] [partner $top] left ""
}
for {set g 0} {$g <= $gap_count} {incr g} {
    if {![info exists bus_used($g)]} continue
    set at $gap_bus($g)
    set top [gap_net $g]
    set from [expr {[tcl::mathfunc::min {*}$bus_from($g)] + $dy}]
    set end [expr {$g == 1 ? $height : ""}]
    bus_to_joiner [expr {$axis + $at}] $bus_half $from $top right $end
    bus_to_joiner [expr {$axis - $at}] $bus_half $from [partner $top] left $end
    if {$g == 1} {
        lappend labels [list $top m4 [expr {$axis + $at}] [expr {$height - 0.3}]] [list [partner $top] m4 [expr {$axis - $at}] [expr {$height - 0.3}]]
    }
}
# joiners: TOPN's two pieces meet at the axis on metal3, TOPP's on metal4 over it
set right_end(TOPN) [tcl::mathfunc::max {*}$joined(TOPN,right)]
set left_end(TOPN) [tcl::mathfunc::min {*}$joined(TOPN,left)]
set right_end(TOPP) [tcl::mathfunc::max {*}$joined(TOPP,right)]
set left_end(TOPP) [tcl::mathfunc::min {*}$joined(TOPP,left)]
put m3 [expr {$axis - 1.0}] [expr {$low - 0.5}] $right_end(TOPN) [expr {$low + 0.5}]
put m3 [expr {$axis - 1.0}] [expr {$low - 0.5}] $axis [expr {$high + 0.5}]
put m3 $left_end(TOPN) [expr {$high - 0.5}] $axis [expr {$high + 0.5}]
put m3 $left_end(TOPP) [expr {$low - 0.5}] [expr {$axis - 1.6}] [expr {$low + 0.5}]
put m3 [expr {$axis + 0.6}] [expr {$high - 0.5}] $right_end(TOPP) [expr {$high + 0.5}]
put m4 [expr {$axis - 2.1}] [expr {$low - 0.4}] [expr {$axis - 1.6}] [expr {$high + 0.4}]
put m4 [expr {$axis - 2.1}] [expr {$high - 0.4}] [expr {$axis + 1.1}] [expr {$high + 0.4}]
put via3 [expr {$axis - 2.06}] [expr {$low - 0.36}] [expr {$axis - 1.64}] [expr {$low + 0.36}]
put via3 [expr {$axis + 0.64}] [expr {$high - 0.36}] [expr {$axis + 1.06}] [expr {$high + 0.36}]

# range plates, labelled for the benches' probes
lassign $range_plate(n) u1 y1 u2 y2
lappend labels [list botn m3 [expr {$axis + $u1 + 0.5}] [expr {$y1 + $dy + 0.5}]]
lappend labels [list botp m3 [expr {$axis - $u1 - 0.5}] [expr {$y1 + $dy + 0.5}]]

foreach entry $labels {
    lassign $entry text layer x y
    box [on_grid [expr {$x - 0.1}]]um [on_grid [expr {$y - 0.1}]]um [on_grid [expr {$x + 0.1}]]um [on_grid [expr {$y + 0.1}]]um
    label $text c $layer
}

# ---- report and out ------------------------------------------------------------

set range_u [expr {($column(R,left) + $column(R,right)) / 2.0}]
set bit0_u [expr {($column(T1,left) + $column(T1,right)) / 2.0}]
puts "$bank: [on_grid $width] um by [on_grid $height] um, [format %.0f [expr {$width * $height}]] um^2"
puts "$bank: centroids of P and N at the same height; range [format %.2f [expr {$range_u / 5.0}]] um either side of the axis, bit 0 [format %.2f $bit0_u] um, fixed [format %.2f [expr {$column(R,right) - $wfixed / 2.0}]] um"
select top cell
write_out $bank $out
quit -noprompt
