# bias: reference, turnaround, output legs and cutoff trim DAC, from the kit's device generators

set out build/layout

# device kinds: model, w, l
set kinds {
    unit    nfet 1   8
    punit   plvt 1   4
    switch  nfet 1   1
    npull   nfet 0.5 0.5
    ppull   pfet 0.5 0.5
    header  pfet 1   0.5
    refsw   plvt 8   0.75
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
set models {
    nfet sky130_fd_pr__nfet_01v8
    pfet sky130_fd_pr__pfet_01v8
    plvt sky130_fd_pr__pfet_01v8_lvt
}
set rail(n) VSS
set rail(p) VDD

# generator geometry: diffusion beyond the gate in x, bbox beyond the
# diffusion in x and below it, bbox above the diffusion
set overhang 0.29
set side(n) 0.0
set side(p) 0.18
set lift(n) 0.13
set lift(p) 0.31
set crown(n) 0.44
set crown(p) 0.5

# spacing
set diff_space 0.27
set edge 1.6
set pitch 0.5
set track_space 0.3
set column_pitch 0.8
set well_space 1.27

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

# placement in x, rows left-aligned so that the unit columns line up
set width 0.0
set dummies 0
set row 0
foreach {dummy tokens} $rows {
    set type [string index [lindex $size($dummy) 0] 0]
    set type [expr {$type eq "n" ? "n" : "p"}]
    set x $edge
    set units {}
    foreach token $tokens {
        if {[string index $token 0] eq "+"} {
            set x [expr {$x + $token}]
            continue
        }
        if {$token eq "x"} {
            incr dummies
            set kind $dummy
            set nets [list $rail($type) $rail($type) $rail($type)]
        } else {
            if {$left($token) == 0} { error "row $row: no unit of $token left" }
            incr left($token) -1
            lassign $group($token) kind drain gate source
            set nets [list $drain $gate $source]
        }
        lassign $size($kind) model w l
        set half [expr {$l / 2.0 + $overhang}]
        lappend units [list $token $kind [expr {$x + $half}] $nets]
        set x [expr {$x + 2 * $half + $diff_space}]
    }
    set row_type($row) $type
    set row_units($row) $units
    set width [expr {max($width, $x - $diff_space)}]
    incr row
}
set rowcount $row
set width [on_grid [expr {$width + $edge}]]
foreach token [array names left] {
    if {$left($token) != 0} { error "$token: $left($token) units not placed" }
}

# terminals: net, x and kind (sd or gate), drain on the left
for {set row 0} {$row < $rowcount} {incr row} {
    set terminals($row) {}
    foreach unit $row_units($row) {
        lassign $unit token kind cx nets
        lassign $nets drain gate source
        set l [lindex $size($kind) 2]
        set reach [expr {$l / 2.0 + 0.145}]
        lappend terminals($row) [list $drain [expr {$cx - $reach}] sd $l] \
            [list $gate $cx gate $l] [list $source [expr {$cx + $reach}] sd $l]
    }
}

# metal3 columns: every port and every net of more than one row
# Each takes the free place on the column grid nearest the mean of its
# terminals, so its tracks stay short.
foreach row [lsort -integer [array names terminals]] {
    foreach terminal $terminals($row) {
        lassign $terminal net x
        if {$net eq $rail($row_type($row))} continue
        lappend net_x($net) $x
        lappend net_rows($net) $row
    }
}
set wanted {}
foreach net [array names net_x] {
    set rows_of($net) [lsort -unique -integer $net_rows($net)]
    if {[llength $rows_of($net)] > 1 || $net in $ports} {
        set mean [expr {[tcl::mathop::+ {*}$net_x($net)] / [llength $net_x($net)]}]
        lappend wanted [list $net $mean]
    }
}
set first_slot [expr {$edge + 0.4}]
set slots [expr {int(($width - 2 * $first_slot) / $column_pitch) + 1}]
foreach entry [lsort -real -index 1 $wanted] {
    lassign $entry net mean
    set best ""
    for {set k 0} {$k < $slots} {incr k} {
        if {[info exists taken($k)]} continue
        set distance [expr {abs($first_slot + $k * $column_pitch - $mean)}]
        if {$best eq "" || $distance < $best_distance} {
            set best $k
            set best_distance $distance
        }
    }
    set taken($best) $net
    set column_x($net) [on_grid [expr {$first_slot + $best * $column_pitch}]]
}

# metal2 tracks, numbered from the top of each row's band
# The gate of a short device takes the top track, so that its drain and
# source drops pass beside the gate drop and not beside its via.
for {set row 0} {$row < $rowcount} {incr row} {
    array unset spread
    array unset first
    foreach terminal $terminals($row) {
        lassign $terminal net x kind l
        if {$net eq $rail($row_type($row))} continue
        lappend spread($net) $x
        if {$kind eq "gate" && $l < 0.7} { set first($net) 1 }
    }
    set order {}
    foreach net [array names spread] {
        if {[info exists column_x($net)]} { lappend spread($net) $column_x($net) }
        set xs [lsort -real $spread($net)]
        set span($row,$net) [list [expr {[lindex $xs 0] - 0.2}] [expr {[lindex $xs end] + 0.2}]]
        lappend order [list [expr {[info exists first($net)] ? 0 : 1}] [lindex $xs 0] $net]
    }
    set used {}
    foreach entry [lsort -integer -index 0 [lsort -real -index 1 $order]] {
        set net [lindex $entry 2]
        lassign $span($row,$net) x1 x2
        set index 0
        while 1 {
            set free 1
            foreach interval [lindex $used $index] {
                lassign $interval t1 t2
                if {$x1 < $t2 + $track_space && $t1 < $x2 + $track_space} { set free 0 }
            }
            if {$free} break
            incr index
        }
        while {[llength $used] <= $index} { lappend used {} }
        lset used $index [concat [lindex $used $index] [list [list $x1 $x2]]]
        set track($row,$net) $index
    }
    set tracks($row) [llength $used]
}

# rows upwards: tap strip, track band, devices
set y 0.0
for {set row 0} {$row < $rowcount} {incr row} {
    set type $row_type($row)
    if {$row > 0 && $type eq "p" && $row_type([expr {$row - 1}]) eq "n"} {
        set y [expr {$y + 0.3}]
        set well_bottom [expr {$y + 0.3 - 0.36}]
    }
    set tap_y($row) [expr {$y + 0.3}]
    set band_top [expr {$tap_y($row) + 0.55 + max($tracks($row) - 1, 0) * $pitch}]
    foreach key [array names track $row,*] {
        set track_y($key) [expr {$band_top - $track($key) * $pitch}]
    }
    set bottom($row) [on_grid [expr {$band_top + 0.45}]]
    set top $bottom($row)
    foreach unit $row_units($row) {
        lassign $unit token kind cx nets
        lassign $size($kind) model w l
        set own [string index $model 0]
        set diffusion $bottom($row)
        if {$kind eq "refsw"} { set isolated [list $cx $diffusion $w] }
        set unit_bottom($row,$cx) $diffusion
        set x0 [expr {$cx - $l / 2.0 - $overhang - $side($own)}]
        box [on_grid $x0]um [on_grid [expr {$diffusion - $lift($own)}]]um [on_grid $x0]um [on_grid [expr {$diffusion - $lift($own)}]]um
        magic::gencell sky130::[dict get $models $model] bias_[incr placed] w $w l $l nf 1 m 1 guard 0 topc 1 botc 0
        set unit_top [expr {$diffusion + $w + $crown($own)}]
        if {$kind ne "refsw"} { set top [expr {max($top, $unit_top)}] }
        set height_top [expr {[info exists height_top] ? max($height_top, $unit_top) : $unit_top}]
    }
    set row_top($row) $top
    set y [expr {$top + 0.15}]
}
set height [on_grid [expr {max($y, $height_top) + 0.3}]]

# reference switch: its own n-well and a body tap joined to its source
set well_right [expr {$width - 0.4}]
if {[info exists isolated]} {
    lassign $isolated rs_x rs_bottom rs_w
    set rs_tap [expr {$rs_x + 0.375 + $overhang + 0.4 + 0.13}]
    set well_left [expr {$rs_x - 0.375 - $overhang - 0.18}]
    rect nwell $well_left [expr {$rs_bottom - $lift(p)}] [expr {$rs_tap + 0.13 + 0.3}] [expr {$rs_bottom + $rs_w + $crown(p)}]
    box [on_grid [expr {$rs_tap - 0.13}]]um [on_grid [expr {$rs_bottom + 1.0}]]um [on_grid [expr {$rs_tap + 0.13}]]um [on_grid [expr {$rs_bottom + $rs_w - 1.0}]]um
    paint nsc
    box grow n 0.08um
    box grow s 0.08um
    paint li
    box grow n 0.04um
    box grow s 0.04um
    paint nsd
    box [on_grid [expr {$rs_tap - 0.13}]]um [on_grid [expr {$rs_bottom + 1.0}]]um [on_grid [expr {$rs_tap + 0.13}]]um [on_grid [expr {$rs_bottom + $rs_w - 1.0}]]um
    sky130::mcon_draw vert
    rect m1 [expr {$rs_x + 0.405}] [expr {$rs_bottom + 3.8}] [expr {$rs_tap + 0.13}] [expr {$rs_bottom + 4.2}]
    set well_right [expr {$well_left - $well_space}]
}

# n-well of the PMOS rows, short of the reference switch's well
set p_rows {}
for {set row 0} {$row < $rowcount} {incr row} {
    if {$row_type($row) eq "p"} { lappend p_rows $row }
}
foreach row $p_rows {
    foreach unit $row_units($row) {
        lassign $unit token kind cx
        if {$cx + [lindex $size($kind) 2] / 2.0 + $overhang + 0.18 > $well_right} { error "$token is too close to the reference switch's well" }
    }
}
rect nwell 0.4 $well_bottom $well_right $row_top([lindex $p_rows end])

# tap strips across each row, tied to the supply columns at both edges
# The PMOS strips stop short of the reference switch's well, so the lowest
# one reaches the right VDD column on metal2, across the switch.
for {set row 0} {$row < $rowcount} {incr row} {
    set yt $tap_y($row)
    if {$row_type($row) eq "n"} {
        box 0.2um [on_grid [expr {$yt - 0.13}]]um [on_grid [expr {$width - 0.2}]]um [on_grid [expr {$yt + 0.13}]]um
        sky130::subconn_draw
        sky130::mcon_draw
        set stacks [list 0.3 [expr {$width - 0.3}]]
    } else {
        set right [expr {$well_right - 0.4}]
        box 0.9um [on_grid [expr {$yt - 0.13}]]um [on_grid $right]um [on_grid [expr {$yt + 0.13}]]um
        paint nsc
        box grow e 0.08um
        box grow w 0.08um
        paint li
        box grow e 0.04um
        box grow w 0.04um
        paint nsd
        box 0.9um [on_grid [expr {$yt - 0.13}]]um [on_grid $right]um [on_grid [expr {$yt + 0.13}]]um
        sky130::mcon_draw
        set stacks 1.2
        if {![info exists isolated]} {
            lappend stacks [expr {$width - 1.2}]
        } elseif {$row == [lindex $p_rows 0]} {
            set x [expr {$right - 0.2}]
            square via1 $x $yt 0.13
            rect m2 [expr {$x - 0.2}] [expr {$yt - 0.16}] [expr {$width - 1.0}] [expr {$yt + 0.16}]
            square via2 [expr {$width - 1.2}] $yt 0.14
        }
    }
    foreach x $stacks {
        square via1 $x $yt 0.13
        rect m2 [expr {$x - 0.19}] [expr {$yt - 0.19}] [expr {$x + 0.19}] [expr {$yt + 0.19}]
        square via2 $x $yt 0.14
    }
}

# metal1 drops from every terminal to its track or to the row's tap strip
for {set row 0} {$row < $rowcount} {incr row} {
    set type $row_type($row)
    foreach unit $row_units($row) {
        lassign $unit token kind cx nets
        lassign $size($kind) model w l
        set diffusion $unit_bottom($row,$cx)
        set reach [expr {$l / 2.0 + 0.145}]
        foreach net $nets x [list [expr {$cx - $reach}] $cx [expr {$cx + $reach}]] part {sd gate sd} {
            if {$part eq "gate"} {
                set start [expr {$diffusion + $w + 0.3}]
                set half 0.13
            } else {
                set start [expr {$diffusion + 0.1}]
                set half 0.115
            }
            if {$net eq $rail($type)} {
                set end $tap_y($row)
            } else {
                set yt $track_y($row,$net)
                set end [expr {$yt - 0.18}]
                square via1 $x $yt 0.13
                rect m1 [expr {$x - 0.13}] [expr {$yt - 0.16}] [expr {$x + 0.13}] [expr {$yt + 0.16}]
            }
            rect m1 [expr {$x - $half}] $end [expr {$x + $half}] $start
        }
    }
}

# metal2 tracks
foreach key [array names track_y] {
    lassign $span($key) x1 x2
    set yt $track_y($key)
    rect m2 $x1 [expr {$yt - 0.16}] $x2 [expr {$yt + 0.16}]
}

# metal3 columns, the ports' down to the bottom edge
foreach net [array names column_x] {
    set x $column_x($net)
    set stops {}
    foreach row $rows_of($net) {
        set yt $track_y($row,$net)
        square via2 $x $yt 0.14
        lappend stops $yt
    }
    set stops [lsort -real $stops]
    set low [expr {$net in $ports ? 0.0 : [lindex $stops 0] - 0.2}]
    rect m3 [expr {$x - 0.2}] $low [expr {$x + 0.2}] [expr {[lindex $stops end] + 0.2}]
}

# supply columns along both side edges
foreach {net x} [list VSS 0.3 VDD 1.2 VSS [expr {$width - 0.3}] VDD [expr {$width - 1.2}]] {
    rect m3 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] $height
}

# port labels at the bottom edge
foreach port $ports {
    set x [expr {$port eq "VSS" ? 0.3 : $port eq "VDD" ? 1.2 : $column_x($port)}]
    box [on_grid [expr {$x - 0.1}]]um 0.1um [on_grid [expr {$x + 0.1}]]um 0.3um
    label $port c m3
}

# cell and devices out
select top cell
set count 0
foreach {token kind units drain gate source} $groups { incr count $units }
puts "bias: [on_grid $width] um by [on_grid $height] um, $count devices and $dummies dummies"
foreach port $ports {
    if {[info exists column_x($port)]} { puts "bias: $port on metal3 at x = $column_x($port) um" }
}
file mkdir $out
foreach cell [cellname list allcells] {
    if {$cell ne "(UNNAMED)"} {
        cellname filepath $cell $out
        writeall force $cell
    }
}
gds write $out/bias.gds
quit -noprompt
