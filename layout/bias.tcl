# bias: reference, turnaround, output legs and cutoff trim DAC, from the kit's device generators

set folder build/layout

# device kinds: kit model, w, l
set kinds {
    unit    nfet_01v8      1   8
    punit   pfet_01v8_lvt  1   4
    switch  nfet_01v8      1   1
    npull   nfet_01v8      0.5 0.5
    ppull   pfet_01v8      0.5 0.5
    header  pfet_01v8      1   0.5
    refsw   pfet_01v8_lvt  8   0.75
}

# groups: token, kind, units, drain, gate, source
# Each mention of a token in the rows below places its next unit. The
# reference switch has its body on its source, in an n-well of its own.
set groups {
    N    unit   2  turn   turn   VSS
    1    unit   2  IB1    turn   VSS
    2    unit   2  IB2    turn   VSS
    3    unit   2  IB3    turn   VSS
    4    unit   2  IB4    turn   VSS
    D    unit  12  dacn   dacn   VSS
    F    unit   5  turn   dacn   VSS
    b0   unit   1  turn   gate0  VSS
    b1   unit   2  turn   gate1  VSS
    b2   unit   4  turn   gate2  VSS
    b3   unit   8  turn   gate3  VSS
    b4   unit  16  turn   gate4  VSS
    R    punit 11  IREF   IREF   VDD
    T    punit  8  turn   IREF   VDD
    M    punit  1  dacn   IREF   fsrc
    RS   refsw  1  PIN    PD     IREF
    PR   ppull  1  IREF   PDB    VDD
    PT   npull  1  turn   PD     VSS
    HD   header 1  fsrc   PD     VDD
    PL   switch 1  dacn   PD     VSS
}
foreach k {0 1 2 3} {
    lappend groups ${k}R switch 1 dacn RANGE gate$k
    lappend groups ${k}T switch 1 dacn T${k}B gate$k
    lappend groups ${k}OR switch 1 gate$k RANGEB off$k
    lappend groups ${k}OT switch 1 off$k T$k VSS
}
lappend groups 4R switch 1 dacn RANGEB on4
lappend groups 4T switch 1 on4 T4B gate4
lappend groups 4OR switch 1 gate4 RANGE VSS
lappend groups 4OT switch 1 gate4 T4 VSS

# rows from the bottom: the kind of the row's dummies, then its tokens
# x is a dummy tied to the row's rail and +N leaves N um. The eight unit rows
# are point-symmetric about the centre of the array, so every leg, the two
# diodes and each DAC bit have their centroid there (the fixed units and
# bit 0, five and one units, pair with a dummy where the count is odd). The
# power-down pulls and the header sit at the ends of their units' rows, the
# DAC switches in the row above the array. The reference switch stands at
# the end of the switch row and reaches up beside the PMOS rows, a well
# space clear of their n-well.
set rows {
    unit   {x b4 D  b3 b4 F  b2 b4 D  x}
    unit   {x D  b4 x  F  b0 b3 b4 x  x}
    unit   {x b4 D  b2 F  b1 b3 D  b4 x}
    unit   {x b4 1  2  N  3  4  D  b3 x PT}
    unit   {x b3 D  4  3  N  2  1  b4 x}
    unit   {x b4 D  b3 b1 x  b2 D  b4 x}
    unit   {x x  b4 b3 x  F  x  b4 D  x}
    unit   {x D  b4 b2 F  b4 b3 D  b4 x}
    switch {PL 0R 0T 0OR 0OT 1R 1T 1OR 1OT 2R 2T 2OR 2OT 3R 3T 3OR 3OT 4R 4T 4OR 4OT +23 RS}
    punit  {x R  T  R  T  R  M  R  T  R  T  x HD}
    punit  {x R  T  R  T  R  R  T  R  T  R  x PR}
}

set ports {VDD VSS PIN IB1 IB2 IB3 IB4 PD PDB RANGE RANGEB T4 T3 T2 T1 T0 T4B T3B T2B T1B T0B}
array set rail {n VSS p VDD}

# generator geometry: diffusion beyond the gate in x, bbox beyond the
# diffusion in x and below it, bbox above the diffusion
set overhang 0.29
array set side {n 0.0 p 0.18}
array set lift {n 0.13 p 0.31}
array set crown {n 0.44 p 0.5}

# spacing
set diff_space 0.27
set edge 1.6
set track_pitch 0.5
set track_gap 0.3
set column_pitch 0.8
set well_space 1.27

# on the 5 nm grid, as a number and as a box coordinate
proc grid_point {value} {
    return [expr {round($value * 200) / 200.0}]
}

proc um {value} {
    return "[format %.3f [grid_point $value]]um"
}

proc layer_box {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc centred {layer x y half {tall ""}} {
    if {$tall eq ""} { set tall $half }
    layer_box $layer [expr {$x - $half}] [expr {$y - $tall}] [expr {$x + $half}] [expr {$y + $tall}]
}

# drain and source strips of the generator, either side of the gate
proc strip_offset {l} {
    return [expr {$l / 2.0 + 0.145}]
}

# a supply tap tied up to its metal3 column
proc supply_stack {x y} {
    centred via1 $x $y 0.13
    centred m2 $x $y 0.19
    centred via2 $x $y 0.14
}

# whether a span keeps the gap to every interval already on a track
proc fits {intervals span gap} {
    lassign $span x1 x2
    foreach held $intervals {
        lassign $held h1 h2
        if {$x1 < $h2 + $gap && $h1 < $x2 + $gap} { return 0 }
    }
    return 1
}

load bias
drc off

# units of every group
foreach {kind model w l} $kinds {
    set size($kind) [list $model $w $l]
}
foreach {token kind count drain gate source} $groups {
    set left($token) $count
    set group($token) [list $kind $drain $gate $source]
}
proc polarity {model} {
    return [expr {[string match n* $model] ? "n" : "p"}]
}

# placement in x, rows left-aligned so that the unit columns line up
set width 0.0
set dummies 0
set all_rows {}
foreach {dummy tokens} $rows {
    set row [llength $all_rows]
    lappend all_rows $row
    set kind_of_row($row) [polarity [lindex $size($dummy) 0]]
    set x $edge
    set placed_units {}
    foreach token $tokens {
        if {[string match +* $token]} {
            set x [expr {$x + $token}]
            continue
        }
        if {$token eq "x"} {
            incr dummies
            set supply $rail($kind_of_row($row))
            set kind $dummy
            set nets [list $supply $supply $supply]
        } else {
            if {[incr left($token) -1] < 0} { error "row $row: no unit of $token left" }
            lassign $group($token) kind drain gate source
            set nets [list $drain $gate $source]
        }
        set reach [expr {[lindex $size($kind) 2] / 2.0 + $overhang}]
        lappend placed_units [list $token $kind [expr {$x + $reach}] $nets]
        set x [expr {$x + 2 * $reach + $diff_space}]
    }
    set row_units($row) $placed_units
    set width [expr {max($width, $x - $diff_space)}]
}
set width [grid_point [expr {$width + $edge}]]
foreach token [array names left] {
    if {$left($token) != 0} { error "$token: $left($token) units not placed" }
}

# terminals of each row: net, x, drain/source or gate, gate length
foreach row $all_rows {
    set pins($row) {}
    foreach unit $row_units($row) {
        lassign $unit name kind cx nets
        set l [lindex $size($kind) 2]
        set offset [strip_offset $l]
        foreach net $nets dx [list [expr {-$offset}] 0 $offset] part {sd gate sd} {
            lappend pins($row) [list $net [expr {$cx + $dx}] $part $l]
        }
    }
}

# metal3 columns: every port and every net of more than one row
# Each takes the free place on the column grid nearest the mean of its
# terminals, so its tracks stay short.
foreach row $all_rows {
    foreach pin $pins($row) {
        lassign $pin net x
        if {$net ne $rail($kind_of_row($row))} {
            lappend pin_x($net) $x
            lappend pin_rows($net) $row
        }
    }
}
set wanted {}
foreach net [array names pin_x] {
    set rows_of($net) [lsort -unique -integer $pin_rows($net)]
    if {[llength $rows_of($net)] > 1 || $net in $ports} {
        lappend wanted [list $net [expr {[tcl::mathop::+ {*}$pin_x($net)] / [llength $pin_x($net)]}]]
    }
}
set first_slot [expr {$edge + 0.4}]
set slots {}
for {set x $first_slot} {$x <= $width - $first_slot + 1e-6} {set x [expr {$x + $column_pitch}]} {
    lappend slots [grid_point $x]
}
foreach entry [lsort -real -index 1 $wanted] {
    lassign $entry net mean
    set nearest [lindex [lsort -real -index 1 [lmap slot $slots {list $slot [expr {abs($slot - $mean)}]}]] 0 0]
    set column_x($net) $nearest
    set slots [lsearch -all -inline -not -exact $slots $nearest]
}

# metal2 tracks, numbered from the top of each row's band
# The gate of a short device takes the top track, so that its drain and
# source drops pass beside the gate drop and not beside its via.
foreach row $all_rows {
    array unset extent
    array unset short
    foreach pin $pins($row) {
        lassign $pin net x part l
        if {$net eq $rail($kind_of_row($row))} continue
        lappend extent($net) $x
        if {$part eq "gate" && $l < 0.7} { set short($net) 1 }
    }
    set queue {}
    foreach net [array names extent] {
        if {[info exists column_x($net)]} { lappend extent($net) $column_x($net) }
        set low [tcl::mathfunc::min {*}$extent($net)]
        set span($row,$net) [list [expr {$low - 0.2}] [expr {[tcl::mathfunc::max {*}$extent($net)] + 0.2}]]
        lappend queue [list [expr {![info exists short($net)]}] $low $net]
    }
    set levels {}
    foreach entry [lsort -integer -index 0 [lsort -real -index 1 $queue]] {
        set net [lindex $entry 2]
        set level 0
        while {![fits [lindex $levels $level] $span($row,$net) $track_gap]} { incr level }
        while {[llength $levels] <= $level} { lappend levels {} }
        lset levels $level [linsert [lindex $levels $level] end $span($row,$net)]
        set track($row,$net) $level
    }
    set track_count($row) [llength $levels]
}

# rows from the bottom: tap strip, track band, devices
# The units of a row share the bottom of their diffusion, and the reference
# switch stands up out of its row.
set y 0.0
set previous ""
foreach row $all_rows {
    set polarity $kind_of_row($row)
    if {$previous eq "n" && $polarity eq "p"} {
        set y [expr {$y + 0.3}]
        set well_bottom [expr {$y - 0.06}]
    }
    set previous $polarity
    set tap_y($row) [expr {$y + 0.3}]
    set band_top [expr {$tap_y($row) + 0.55 + max($track_count($row) - 1, 0) * $track_pitch}]
    foreach key [array names track $row,*] {
        set track_y($key) [expr {$band_top - $track($key) * $track_pitch}]
    }
    set base($row) [grid_point [expr {$band_top + 0.45}]]
    set top $base($row)
    foreach unit $row_units($row) {
        lassign $unit name kind cx
        lassign $size($kind) model w l
        set own [polarity $model]
        if {$kind eq "refsw"} { set isolated [list $cx $base($row) $w] }
        set corner_x [expr {$cx - $l / 2.0 - $overhang - $side($own)}]
        set corner_y [expr {$base($row) - $lift($own)}]
        box [um $corner_x] [um $corner_y] [um $corner_x] [um $corner_y]
        magic::gencell sky130::sky130_fd_pr__$model bias_[incr devices] w $w l $l nf 1 m 1 guard 0 topc 1 botc 0
        set unit_top [expr {$base($row) + $w + $crown($own)}]
        lappend tops $unit_top
        if {$kind ne "refsw"} { set top [expr {max($top, $unit_top)}] }
    }
    set row_top($row) $top
    set y [expr {$top + 0.15}]
}
set height [grid_point [expr {max($y, [tcl::mathfunc::max {*}$tops]) + 0.3}]]

# reference switch: its own n-well and a body tap joined to its source
set well_right [expr {$width - 0.4}]
if {[info exists isolated]} {
    lassign $isolated switch_x switch_y switch_w
    set body_x [expr {$switch_x + 0.375 + $overhang + 0.4 + 0.13}]
    set well_left [expr {$switch_x - 0.375 - $overhang - 0.18}]
    layer_box nwell $well_left [expr {$switch_y - $lift(p)}] [expr {$body_x + 0.43}] [expr {$switch_y + $switch_w + $crown(p)}]
    set tap_low [expr {$switch_y + 1.0}]
    set tap_high [expr {$switch_y + $switch_w - 1.0}]
    layer_box nsc [expr {$body_x - 0.13}] $tap_low [expr {$body_x + 0.13}] $tap_high
    layer_box li [expr {$body_x - 0.13}] [expr {$tap_low - 0.08}] [expr {$body_x + 0.13}] [expr {$tap_high + 0.08}]
    layer_box nsd [expr {$body_x - 0.13}] [expr {$tap_low - 0.12}] [expr {$body_x + 0.13}] [expr {$tap_high + 0.12}]
    box [um [expr {$body_x - 0.13}]] [um $tap_low] [um [expr {$body_x + 0.13}]] [um $tap_high]
    sky130::mcon_draw vert
    layer_box m1 [expr {$switch_x + 0.405}] [expr {$switch_y + 3.8}] [expr {$body_x + 0.13}] [expr {$switch_y + 4.2}]
    set well_right [expr {$well_left - $well_space}]
}

# n-well of the PMOS rows, short of the reference switch's well
set p_rows [lmap row $all_rows {expr {$kind_of_row($row) eq "p" ? $row : [continue]}}]
foreach row $p_rows {
    foreach unit $row_units($row) {
        lassign $unit name kind cx
        if {$cx + [lindex $size($kind) 2] / 2.0 + $overhang + 0.18 > $well_right} { error "$name is too close to the reference switch's well" }
    }
}
layer_box nwell 0.4 $well_bottom $well_right $row_top([lindex $p_rows end])

# tap strips across each row, tied to the supply columns at both edges
# The PMOS strips stop short of the reference switch's well, so the lowest
# one reaches the right VDD column on metal2, across the switch.
foreach row $all_rows {
    set yt $tap_y($row)
    if {$kind_of_row($row) eq "n"} {
        box 0.2um [um [expr {$yt - 0.13}]] [um [expr {$width - 0.2}]] [um [expr {$yt + 0.13}]]
        sky130::subconn_draw
        sky130::mcon_draw
        supply_stack 0.3 $yt
        supply_stack [expr {$width - 0.3}] $yt
        continue
    }
    set right [expr {$well_right - 0.4}]
    layer_box nsc 0.9 [expr {$yt - 0.13}] $right [expr {$yt + 0.13}]
    layer_box li 0.82 [expr {$yt - 0.13}] [expr {$right + 0.08}] [expr {$yt + 0.13}]
    layer_box nsd 0.78 [expr {$yt - 0.13}] [expr {$right + 0.12}] [expr {$yt + 0.13}]
    box 0.9um [um [expr {$yt - 0.13}]] [um $right] [um [expr {$yt + 0.13}]]
    sky130::mcon_draw
    supply_stack 1.2 $yt
    if {![info exists isolated]} {
        supply_stack [expr {$width - 1.2}] $yt
    } elseif {$row == [lindex $p_rows 0]} {
        set x [expr {$right - 0.2}]
        centred via1 $x $yt 0.13
        layer_box m2 [expr {$x - 0.2}] [expr {$yt - 0.16}] [expr {$width - 1.0}] [expr {$yt + 0.16}]
        centred via2 [expr {$width - 1.2}] $yt 0.14
    }
}

# metal1 drops from every terminal to its track or to the row's tap strip
# A drain or source drop keeps the width of the generator's strip, and each
# via1 gets a pad that covers it with metal1 above and below.
foreach row $all_rows {
    foreach unit $row_units($row) {
        lassign $unit name kind cx nets
        set w [lindex $size($kind) 1]
        set l [lindex $size($kind) 2]
        foreach net $nets part {sd gate sd} dx [list [expr {-[strip_offset $l]}] 0 [strip_offset $l]] {
            set x [expr {$cx + $dx}]
            set from [expr {$part eq "gate" ? $base($row) + $w + 0.3 : $base($row) + 0.1}]
            set half [expr {$part eq "gate" ? 0.13 : 0.115}]
            if {$net eq $rail($kind_of_row($row))} {
                set to $tap_y($row)
            } else {
                set yt $track_y($row,$net)
                set to [expr {$yt - 0.18}]
                centred via1 $x $yt 0.13
                centred m1 $x $yt 0.13 0.16
            }
            layer_box m1 [expr {$x - $half}] $to [expr {$x + $half}] $from
        }
    }
}

# metal2 track bars
foreach key [array names track_y] {
    centred m2 [expr {[tcl::mathop::+ {*}$span($key)] / 2.0}] $track_y($key) \
        [expr {([lindex $span($key) 1] - [lindex $span($key) 0]) / 2.0}] 0.16
}

# metal3 columns, the ports' down to the bottom edge
foreach net [array names column_x] {
    set x $column_x($net)
    set levels [lsort -real [lmap row $rows_of($net) {set track_y($row,$net)}]]
    foreach yt $levels { centred via2 $x $yt 0.14 }
    set low [expr {$net in $ports ? 0.0 : [lindex $levels 0] - 0.2}]
    layer_box m3 [expr {$x - 0.2}] $low [expr {$x + 0.2}] [expr {[lindex $levels end] + 0.2}]
}

# supply columns along both side edges
set column_x(VSS) 0.3
set column_x(VDD) 1.2
foreach x [list 0.3 1.2 [expr {$width - 1.2}] [expr {$width - 0.3}]] {
    layer_box m3 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] $height
}

# port labels at the bottom edge
foreach port $ports {
    centred m3 $column_x($port) 0.2 0.1
    label $port c m3
}

# write the cell and its devices
set count [tcl::mathop::+ {*}[lmap {token kind units drain gate source} $groups {set units}]]
puts "bias: [grid_point $width] um by [grid_point $height] um, $count devices and $dummies dummies"
foreach port $ports {
    puts "bias: $port on metal3 at x = $column_x($port) um"
}
file mkdir $folder
foreach cell [lsearch -all -inline -not -exact [cellname list allcells] "(UNNAMED)"] {
    cellname filepath $cell $folder
    writeall force $cell
}
gds write $folder/bias.gds
quit -noprompt
