# gm_cell: transconductor, its four level shifters, its CMFB and its power-down switches, from the kit's device generators

set out build/layout

# devices: model, w, l, units
# A device of several units is drawn as that many parallel units of w/units
# (XMB1_1 to XMB1_4), which LVS merges again.
set devices {
    XMBD        plvt  12   6    2
    XMBD2       plvt  12   6    2
    XMBN        plvt  12   6    2
    XMND        nfet  1    4    1
    XMND2       nfet  1    4    1
    XM1         nfet  1.9  7    2
    XM2         nfet  1.9  7    2
    XMT         nfet  4    2    2
    XMTD        nfet  4    2    2
    XMA         plvt  4    2    2
    XMAD1       plvt  4    2    2
    XMAD2       plvt  4    2    2
    XMAD3       plvt  4    2    2
    XMAD4       plvt  4    2    2
    XM7         nfet  2.5  7    2
    XM9         nfet  2.5  7    2
    XM3         nfet  2.3  7    2
    XM4         nfet  2.3  7    2
    XMB12       plvt  16   4    4
    XMB13       plvt  16   4    4
    XMB1        plvt  16   4    4
    XMB2        plvt  16   4    4
    XMB3        plvt  16   4    4
    XMB4        plvt  16   4    4
    XMB5        plvt  16   4    4
    XMB6        plvt  16   4    4
    XMB7        plvt  16   4    4
    XMB8        plvt  16   4    4
    XMC1        plvt  8    2    2
    XMC2        plvt  8    2    2
    tsp_XMF     nfet  1.25 14   1
    tsn_XMF     nfet  1.25 14   1
    csp_XMF     nfet  1.15 7    1
    csn_XMF     nfet  1.15 7    1
    tsp_XMB     plvt  12   6    2
    tsn_XMB     plvt  12   6    2
    csp_XMB     plvt  12   6    2
    csn_XMB     plvt  12   6    2
    tsp_XML     nlvt  1    1    1
    tsn_XML     nlvt  1    1    1
    csp_XML     nlvt  1    1    1
    csn_XML     nlvt  1    1    1
    tsp_XMLB    nfet  1    4    1
    tsn_XMLB    nfet  1    4    1
    csp_XMLB    nfet  1    4    1
    csn_XMLB    nfet  1    4    1
    tsp_XMS     nfet  10   1    1
    tsn_XMS     nfet  10   1    1
    csp_XMS     nfet  10   1    1
    csn_XMS     nfet  10   1    1
    tsp_XMCAP   nfet  11   11   1
    tsn_XMCAP   nfet  11   11   1
    csp_XMCAP   nfet  11   11   1
    csn_XMCAP   nfet  11   11   1
    tsp_XMPD    nfet  0.5  0.5  1
    tsn_XMPD    nfet  0.5  0.5  1
    csp_XMPD    nfet  0.5  0.5  1
    csn_XMPD    nfet  0.5  0.5  1
    XMA1        nfet  0.5  6    1
    XMA2        nfet  0.5  6    1
    XMB1C       nfet  0.5  6    1
    XMB2C       nfet  0.5  6    1
    XMTA        nfet  0.97 4    1
    XMTB        nfet  0.97 4    1
    XMLS        plvt  8    2    2
    XMLO        plvt  8    2    2
    XMH         phvt  64   0.15 16
    XMHP        phvt  0.42 0.15 1
    XMHN        phvt  0.42 0.15 1
    XMPIB       pfet  1    0.5  2
    XMPCO       pfet  1    0.5  2
    XMPCM       pfet  1    0.5  2
}

# wiring: drain, gate, source
# An entry names a device, and every unit takes its nets, or a single unit
# (XM1_2), which then overrides its device. Bodies are VSS for NMOS and VDD
# for PMOS, and the PMOS sources sit on vddsw behind the header XMH.
set nets {
    XMBD        IB       IB       vddsw
    XMBD2       IB       IB       vddsw
    XMBN        vbn      IB       vddsw
    XMND        vbn      vbn      VSS
    XMND2       vbn      vbn      VSS
    XM1         OUTN     INP      cs
    XM2         OUTP     INN      cs
    XMT         cs       tail     VSS
    XMTD        tail     tail     VSS
    XMA         tail     sqd      vddsw
    XMAD1       sqd      sqd      vddsw
    XMAD2       sqd      sqd      vddsw
    XMAD3       sqd      sqd      vddsw
    XMAD4       sqd      sqd      vddsw
    XM7         sqd      INP      tsn
    XM9         sqd      INN      tsp
    XM3         cord     INP      csn
    XM4         cord     INN      csp
    XMB12       OUTN     cord     vddsw
    XMB13       OUTP     cord     vddsw
    XMB1        cord     cord     vddsw
    XMB2        cord     cord     vddsw
    XMB3        cord     cord     vddsw
    XMB4        cord     cord     vddsw
    XMB5        cord     cord     vddsw
    XMB6        cord     cord     vddsw
    XMB7        cord     cord     vddsw
    XMB8        cord     cord     vddsw
    XMC1        OUTP     CMI      vddsw
    XMC2        OUTN     CMI      vddsw
    tsp_XMF     tsp_drv  INP      tsp
    tsn_XMF     tsn_drv  INN      tsn
    csp_XMF     csp_drv  INP      csp
    csn_XMF     csn_drv  INN      csn
    tsp_XMB     tsp_drv  IB       vddsw
    tsn_XMB     tsn_drv  IB       vddsw
    csp_XMB     csp_drv  IB       vddsw
    csn_XMB     csn_drv  IB       vddsw
    tsp_XML     vddsw    tsp_drv  gtsp
    tsn_XML     vddsw    tsn_drv  gtsn
    csp_XML     vddsw    csp_drv  gcsp
    csn_XML     vddsw    csn_drv  gcsn
    tsp_XMLB    gtsp     vbn      VSS
    tsn_XMLB    gtsn     vbn      VSS
    csp_XMLB    gcsp     vbn      VSS
    csn_XMLB    gcsn     vbn      VSS
    tsp_XMS     tsp      gtsp     VSS
    tsn_XMS     tsn      gtsn     VSS
    csp_XMS     csp      gcsp     VSS
    csn_XMS     csn      gcsn     VSS
    tsp_XMCAP   VSS      tsp_drv  VSS
    tsn_XMCAP   VSS      tsn_drv  VSS
    csp_XMCAP   VSS      csp_drv  VSS
    csn_XMCAP   VSS      csn_drv  VSS
    tsp_XMPD    gtsp     PD       VSS
    tsn_XMPD    gtsn     PD       VSS
    csp_XMPD    gcsp     PD       VSS
    csn_XMPD    gcsn     PD       VSS
    XMA1        sense    OUTP     ta
    XMA2        CMO      VCM      ta
    XMB1C       sense    OUTN     tb
    XMB2C       CMO      VCM      tb
    XMTA        ta       vbn      VSS
    XMTB        tb       vbn      VSS
    XMLS        sense    sense    vddsw
    XMLO        CMO      CMO      vddsw
    XMH         vddsw    PD       VDD
    XMHP        OUTP     PDB      VCM
    XMHN        OUTN     PDB      VCM
    XMPIB       IB       PDB      VDD
    XMPCO       cord     PDB      VDD
    XMPCM       CMI      PDB      VDD
}

# mirror partners
# Each row below is its left half, and the right half is that half mirrored
# about the cell's axis with every device and net swapped for its partner, so
# the two sides of each differential pair see the same layout.
set partners {
    XM1 XM2  XM7 XM9  XM3 XM4  XMB12 XMB13  XMC1 XMC2  XMND XMND2
    XMA1 XMB1C  XMA2 XMB2C  XMTA XMTB  XMHP XMHN
    INP INN  OUTP OUTN  tsp tsn  csp csn  gtsp gtsn  gcsp gcsn
    tsp_drv tsn_drv  csp_drv csn_drv  ta tb
}
foreach part {XMF XMB XML XMLB XMS XMCAP XMPD} {
    lappend partners tsp_$part tsn_$part csp_$part csn_$part
}

# left half of each row from the bottom, from the cell's edge to its axis
# Each mention of a device places its next unit, and the mirror places one
# of its partner. -NAME is a dummy of NAME's size tied to the row's rail, +x
# leaves x um of space, ^NET is a channel where the gates of the short
# devices beside it, joined on metal1 above them, drop to NET's track, and
# =NET makes the row carry the one crossing of NET and its partner between
# their columns on the two sides.
# Mirrored, the input pair and both squaring pairs are cross-coupled quads
# about the axis, and so are the beta outputs XMB12 and XMB13 over the four
# beta rows. Within a row each net of a pair stays on one side of the axis,
# so that a pair only crosses in its own short crossing. The n rows come
# first, then the switch and alpha row, the bias rows and the beta rows.
set rows {
    n {csp_XML csp_XMS csp_XMCAP tsp_XML tsp_XMS tsp_XMCAP =tsp =csp}
    n {csp_XMLB tsp_XMLB XMND XMTB csp_XMPD tsp_XMPD ^PD XMTD XMT}
    n {-XM3 XM3 XM7 XM1 XMB1C +0.4}
    n {-XM4 XM4 XM9 XM2 XMB2C +0.4}
    n {csp_XMF tsp_XMF +1 =INP =OUTP}
    p {XMH XMH XMH XMH XMH XMH XMH XMH ^PD -XMAD1 XMAD1 XMAD2 XMAD3 XMAD4 XMA +0.6 XMPIB XMPCO XMPCM XMHP ^PDB}
    p {-tsp_XMB tsp_XMB tsp_XMB XMBD XMBN}
    p {-csp_XMB csp_XMB csp_XMB XMBD2 -XMBD2}
    p {-XMB1 XMB1 XMB2 XMB3 XMB4 XMC2 XMB12}
    p {-XMB1 XMB1 XMB2 XMB3 XMB4 XMC1 XMB13}
    p {-XMB5 XMB5 XMB6 XMB7 XMB8 XMLS XMB13}
    p {-XMB5 XMB5 XMB6 XMB7 XMB8 XMLO XMB12}
}

# metal3 columns of the left half: net, x
# Each column is mirrored, so a net of a pair gets its partner's column on
# the other side and every other net gets two columns, one on each side. The
# pairs that the quads put on both sides are listed with both their nets.
# PDB sits on the axis as one pad on the short track of the hold switches,
# which is where the level above reaches it.
set columns {
    VSS      0.3
    VDD      1.2
    vddsw    2.2
    csp_drv  17.4
    tsp_drv  18.2
    gcsp     19.0
    gtsp     22.0
    cord     24.9
    sqd      25.7
    IB       26.5
    PD       27.3
    vbn      28.1
    tb       28.9
    sense    29.7
    CMO      30.5
    CMI      31.3
    VCM      32.1
    tail     32.9
    cs       33.7
    csn      34.5
    csp      35.3
    tsn      36.1
    tsp      36.9
    INN      37.7
    INP      38.5
    OUTN     39.3
    OUTP     40.1
    PDB      40.92
}

# probed inner nets
# Magic takes no / in a label, so each carries its extracted name (xota/tsp
# becomes xota_tsp), which is also where the bench's v(xdut.xota.tsp) lands.
set probes {
    tsp xota_tsp
    csp xota_csp
}

set models {
    nfet sky130_fd_pr__nfet_01v8
    nlvt sky130_fd_pr__nfet_01v8_lvt
    pfet sky130_fd_pr__pfet_01v8
    plvt sky130_fd_pr__pfet_01v8_lvt
    phvt sky130_fd_pr__pfet_01v8_hvt
}
set ports {VDD VSS INP INN OUTP OUTN VCM IB CMO CMI PD PDB}
set rail(n) VSS
set rail(p) vddsw
set tap(n) VSS
set tap(p) VDD

# pitches
set pitch 0.5
set half_track 0.16
set half_stub 0.13
set half_column 0.2
set column_space 0.8
set track_space 0.3
set channel 0.6
set gap(n) 0.36
set gap(p) 0.0
# room at each edge for the supply columns
set edge 2.0
# a gate drop over the channel fits beside its drain and source drops from
# this length up
set short_gate 0.52

source [file join [file dirname [info script]] paint.tcl]

# generator geometry: bbox beyond the gate in x, diffusion above the bbox bottom, gate contact above the diffusion
set margin(n) 0.29
set margin(p) 0.47
set lift(n) 0.13
set lift(p) 0.31
set contact(n) 0.275
set contact(p) 0.32
set half_pad 0.115

load gm_cell
drc off

# units, wiring and partners
foreach {device model w l units} $devices {
    set unit_names {}
    for {set i 1} {$i <= $units} {incr i} {
        lappend unit_names [expr {$units == 1 ? $device : "${device}_$i"}]
    }
    set unit_list($device) $unit_names
    set size($device) [list $model [expr {double($w) / $units}] $l]
}
foreach {name drain gate source} $nets {
    set given($name) [list $drain $gate $source]
}
foreach device [array names unit_list] {
    if {![info exists given($device)]} { error "$device has no nets" }
    foreach unit $unit_list($device) {
        set wiring($unit) [expr {[info exists given($unit)] ? $given($unit) : $given($device)}]
    }
}
pair_up $partners

# next unit of a device, or a new dummy of its size
set dummy 0
proc take {token type} {
    global unit_list wiring rail dummy
    if {[string index $token 0] eq "-"} {
        set name dummy_[incr dummy]
        set wiring($name) [list $rail($type) $rail($type) $rail($type)]
        return [list $name [string range $token 1 end]]
    }
    set unit_names $unit_list($token)
    if {$unit_names eq ""} { error "$token has no unit left" }
    set unit_list($token) [lrange $unit_names 1 end]
    return [list [lindex $unit_names 0] $token]
}

# left halves: units and channels from the edge, then the widest half
set half 0.0
set row 0
foreach {type tokens} $rows {
    set x 0.0
    set items {}
    foreach token $tokens {
        switch -- [string index $token 0] {
            + { set x [expr {$x + $token}] }
            = { lappend row_crossings($row) [string range $token 1 end] }
            ^ {
                lappend items [list channel [string range $token 1 end] $x]
                set x [expr {$x + $channel + $gap($type)}]
            }
            default {
                lassign $size([string trimleft $token -]) model w l
                if {[string index $model 0] ne $type} { error "$token is not of the row's type $type" }
                lappend items [list unit $token $x [expr {$l + 2 * $margin($type)}]]
                set x [expr {$x + $l + 2 * $margin($type) + $gap($type)}]
            }
        }
    }
    set half [expr {max($half, $x - $gap($type) / 2.0)}]
    set row_type($row) $type
    set row_items($row) $items
    set row_half($row) $x
    incr row
}
set rowcount $row
set axis [on_grid [expr {$edge + $half}]]
set width [expr {2 * $axis}]

# both halves: each unit is placed at its left edge, each channel at its centre
# The left half ends half a gap short of the axis, and the right half is its
# mirror image.
for {set row 0} {$row < $rowcount} {incr row} {
    set type $row_type($row)
    set offset [expr {$axis - $row_half($row) + $gap($type) / 2.0}]
    set placed {}
    set channels {}
    foreach item $row_items($row) {
        lassign $item kind token x span
        set left [on_grid [expr {$offset + $x}]]
        if {$kind eq "channel"} {
            set centre [on_grid [expr {$left + $channel / 2.0}]]
            lappend channels [list $token $centre] [list [partner $token] [expr {2 * $axis - $centre}]]
            continue
        }
        set mirrored [expr {[string index $token 0] eq "-" ? "-[partner [string range $token 1 end]]" : [partner $token]}]
        foreach {who at} [list $token $left $mirrored [expr {2 * $axis - $left - $span}]] {
            lassign [take $who $type] name device
            lassign $size($device) model w l
            lappend placed [list $name $model $w $l $at]
            set unit_x($name) [expr {$at + $span / 2.0}]
            set flipped($name) [expr {$at > $axis}]
        }
    }
    set row_units($row) $placed
    set row_channels($row) $channels
}
foreach device [array names unit_list] {
    if {$unit_list($device) ne ""} { error "$device: [join $unit_list($device)] not placed" }
}

# terminals: net, x, and whether it is a drain or source, a gate or a channel
# A unit on the right half has its drain on its right, as the mirror image of
# its partner. Short gates are left to the metal1 above them.
for {set row 0} {$row < $rowcount} {incr row} {
    set terminals($row) {}
    foreach entry $row_units($row) {
        lassign $entry name model w l
        set cx $unit_x($name)
        set reach [expr {$l / 2.0 + 0.145}]
        if {$flipped($name)} { set reach [expr {-$reach}] }
        lassign $wiring($name) drain gate source
        lappend terminals($row) [list $drain [expr {$cx - $reach}] sd] [list $source [expr {$cx + $reach}] sd]
        if {$l >= $short_gate} {
            lappend terminals($row) [list $gate $cx gate]
        } else {
            lappend short_gates($row,$gate,$flipped($name)) $cx
        }
    }
    foreach entry $row_channels($row) {
        lassign $entry net x
        lappend terminals($row) [list $net $x channel]
        lappend short_gates($row,$net,[expr {$x > $axis}]) $x
    }
}

# metal3 column places, mirrored
foreach {net x} $columns {
    lappend column_x($net) $x
    lappend column_x([partner $net]) [expr {2 * $axis - $x}]
}

# metal2 tracks
# A net's track runs from its leftmost to its rightmost terminal and on to its
# columns. Tracks are numbered from the top of the band down, and a net and
# its partner take the same number, so each track has its mirror image.
for {set row 0} {$row < $rowcount} {incr row} {
    set type $row_type($row)
    array unset reach_of
    foreach terminal $terminals($row) {
        lassign $terminal net x
        if {$net ne $rail($type)} { lappend reach_of($net) $x }
    }
    if {[info exists row_crossings($row)]} {
        foreach net $row_crossings($row) {
            foreach member [list $net [partner $net]] {
                lappend reach_of($member) {*}$column_x($member)
                set joined($member) $row
            }
        }
    }
    foreach net [array names reach_of] {
        # a net on one side of the axis goes to its columns on that side, if it has any
        set sides [lsort -unique [lmap x $reach_of($net) {expr {$x > $axis}}]]
        if {[info exists column_x($net)]} {
            set near {}
            foreach x $column_x($net) {
                if {[llength $sides] == 2 || ($x > $axis) == $sides} { lappend near $x }
            }
            if {$near eq ""} { set near $column_x($net) }
            lappend reach_of($net) {*}$near
        }
        set xs [lsort -real $reach_of($net)]
        set span_of($net) [list [expr {[lindex $xs 0] - 0.2}] [expr {[lindex $xs end] + 0.2}]]
        lappend rows_of($net) $row
    }
    set groups {}
    foreach net [array names reach_of] {
        set other [partner $net]
        if {$other ne $net && [info exists reach_of($other)]} {
            if {[string compare $net $other] > 0} { continue }
            set members [list $net $other]
        } else {
            set members [list $net]
        }
        set first [tcl::mathfunc::min {*}[lmap member $members {lindex $span_of($member) 0}]]
        lappend groups [list $first $members]
    }
    set used {}
    foreach group [lsort -real -index 0 $groups] {
        set members [lindex $group 1]
        # A pair that crosses the axis cannot share a track, so its two nets
        # run on neighbouring tracks.
        set levels [list $members]
        if {[llength $members] == 2} {
            lassign $span_of([lindex $members 0]) a1 a2
            lassign $span_of([lindex $members 1]) b1 b2
            if {$a1 < $b2 + $track_space && $b1 < $a2 + $track_space} {
                set levels [lmap member $members {list $member}]
                lappend stacked "[join $members /] (row $row)"
            }
        }
        set index 0
        while 1 {
            set free 1
            foreach level $levels offset {0 1} {
                if {$level eq ""} continue
                set taken [lindex $used [expr {$index + $offset}]]
                foreach member $level {
                    lassign $span_of($member) x1 x2
                    foreach interval $taken {
                        lassign $interval t1 t2
                        if {$x1 < $t2 + $track_space && $t1 < $x2 + $track_space} { set free 0 }
                    }
                }
            }
            if {$free} break
            incr index
        }
        foreach level $levels offset {0 1} {
            if {$level eq ""} continue
            set at [expr {$index + $offset}]
            while {[llength $used] <= $at} { lappend used {} }
            foreach member $level {
                lset used $at [concat [lindex $used $at] [list $span_of($member)]]
                set track_index($row,$member) $at
                set track_span($row,$member) $span_of($member)
            }
        }
    }
    set track_count($row) [llength $used]

    foreach net [array names reach_of] {
        lassign $span_of($net) x1 x2
        lassign $span_of([expr {[info exists span_of([partner $net])] ? [partner $net] : $net}]) y1 y2
        if {abs($x1 + $y2 - $width) > 1e-6 || abs($x2 + $y1 - $width) > 1e-6} {
            lappend off_mirror "$net (row $row)"
        }
    }
    array unset span_of
}
set missing {}
foreach net [lsort [array names rows_of]] {
    set reached $rows_of($net)
    foreach type {n p} {
        if {$net eq $rail($type)} { lappend reached $type }
    }
    if {[llength $reached] > 1 && ![info exists column_x($net)]} {
        lappend missing "$net (rows [join $rows_of($net)])"
    }
}
if {$missing ne ""} { error "no column for [join $missing {, }]" }
foreach net [array names column_x] {
    set sides [lsort -unique [lmap x $column_x($net) {expr {$x > $axis}}]]
    if {[llength $sides] == 2 && [partner $net] ne $net && ![info exists joined($net)]} {
        error "the columns of $net on the two sides are never joined"
    }
}

# rows upwards: tap strip, track band, devices
# Units in a row share the top of their diffusion, so the track band below it
# may reach under the wider ones.
set y 0.0
for {set row 0} {$row < $rowcount} {incr row} {
    set type $row_type($row)
    set wmax 0.0
    foreach entry $row_units($row) { set wmax [expr {max($wmax, [lindex $entry 2])}] }
    set tap_y [expr {$y + 0.3}]
    set band [expr {0.88 + ($track_count($row) - 1) * $pitch}]
    set diffusion_top [on_grid [expr {$tap_y + max($band, 0.9 + $wmax)}]]
    set row_tap($row) $tap_y

    foreach entry $row_units($row) {
        lassign $entry name model w l x0
        set y0 [on_grid [expr {$diffusion_top - $w - $lift($type)}]]
        box [on_grid $x0]um ${y0}um [on_grid $x0]um ${y0}um
        # Gates are contacted on top only, so that drain and source drops pass below.
        magic::gencell sky130::[dict get $models $model] $name w $w l $l nf 1 m 1 guard 0 topc 1 botc 0
    }
    set row_top($row) $diffusion_top
    foreach key [array names track_index $row,*] {
        set track_of($key) [expr {$diffusion_top - 0.34 - $track_index($key) * $pitch}]
    }
    set y [expr {$diffusion_top + $contact($type) + 0.21 + 0.35}]
    if {$type eq "n" && $row + 1 < $rowcount && $row_type([expr {$row + 1}]) eq "p"} {
        set well_bottom [expr {$y + 0.3}]
        set y [expr {$y + 0.8}]
    }
}
set height $y

# tap strips across the whole cell
# The n-well taps keep their first metal only where the VDD columns land, and
# the rest of that strip carries vddsw, which the PMOS sources drop to.
for {set row 0} {$row < $rowcount} {incr row} {
    set yt $row_tap($row)
    box 0um [on_grid [expr {$yt - 0.13}]]um [on_grid $width]um [on_grid [expr {$yt + 0.13}]]um
    if {$row_type($row) eq "n"} {
        sky130::subconn_draw
        sky130::mcon_draw
        continue
    }
    paint nsc
    box grow e 0.08um
    box grow w 0.08um
    paint li
    box grow e 0.04um
    box grow w 0.04um
    paint nsd
    foreach x $column_x(VDD) {
        box [on_grid [expr {$x - 0.2}]]um [on_grid [expr {$yt - 0.13}]]um [on_grid [expr {$x + 0.2}]]um [on_grid [expr {$yt + 0.13}]]um
        sky130::mcon_draw
    }
    set inner [expr {[lindex [lsort -real $column_x(VDD)] 0] + 0.6}]
    rect m1 $inner [expr {$yt - 0.13}] [expr {$width - $inner}] [expr {$yt + 0.13}]
}
rect nwell -0.4 $well_bottom [expr {$width + 0.4}] [expr {$height + 0.4}]

# metal1 drops to tracks and rails, and the joined short gates
for {set row 0} {$row < $rowcount} {incr row} {
    set type $row_type($row)
    set pad [expr {$row_top($row) + $contact($type)}]
    set start(sd) $row_top($row)
    set start(gate) $pad
    set start(channel) [expr {$pad + $half_pad}]
    foreach terminal $terminals($row) {
        lassign $terminal net x kind
        if {$net eq $rail($type)} {
            set end $row_tap($row)
        } else {
            set end $track_of($row,$net)
            square via1 $x $end 0.13
            set end [expr {$end - 0.18}]
        }
        rect m1 [expr {$x - $half_stub}] $end [expr {$x + $half_stub}] $start($kind)
    }
    foreach key [array names short_gates $row,*] {
        set dropped 0
        set xs [lsort -real $short_gates($key)]
        set x1 [lindex $xs 0]
        set x2 [lindex $xs end]
        foreach terminal $terminals($row) {
            lassign $terminal net x kind
            if {$kind eq "gate" && $x > $x1 && $x < $x2} { error "gate of $net inside the short gates of [lindex [split $key ,] 1]" }
            if {$kind eq "channel" && $net eq [lindex [split $key ,] 1] && $x >= $x1 && $x <= $x2} { set dropped 1 }
        }
        if {!$dropped} { error "short gates of [lindex [split $key ,] 1] in row $row have no channel" }
        rect m1 [expr {$x1 - $half_stub}] [expr {$pad - $half_pad}] [expr {$x2 + $half_stub}] [expr {$pad + $half_pad}]
    }
}

# metal2 tracks
foreach key [array names track_of] {
    lassign $track_span($key) x1 x2
    set yt $track_of($key)
    rect m2 $x1 [expr {$yt - $half_track}] $x2 [expr {$yt + $half_track}]
}

# metal3 columns
foreach net [array names column_x] {
    foreach x $column_x($net) {
        set stops {}
        if {[info exists rows_of($net)]} {
            foreach row $rows_of($net) {
                lassign $track_span($row,$net) x1 x2
                if {$x < $x1 || $x > $x2} continue
                set yt $track_of($row,$net)
                square via2 $x $yt 0.14
                lappend stops $yt
            }
        }
        for {set row 0} {$row < $rowcount} {incr row} {
            set type $row_type($row)
            if {$net eq $rail($type) || $net eq $tap($type)} {
                set yt $row_tap($row)
                square via1 $x $yt 0.13
                rect m2 [expr {$x - 0.19}] [expr {$yt - 0.19}] [expr {$x + 0.19}] [expr {$yt + 0.19}]
                square via2 $x $yt 0.14
                lappend stops $yt
            }
        }
        if {$stops eq ""} { error "column of $net meets no track" }
        set stops [lsort -real $stops]
        lappend column_span($net) [list $x [lindex $stops 0] [lindex $stops end]]
        # a column of one stop is a pad, lengthened to metal3's least area
        set reach [expr {[lindex $stops end] - [lindex $stops 0] < 0.3 ? 0.35 : 0.2}]
        rect m3 [expr {$x - $half_column}] [expr {[lindex $stops 0] - $reach}] [expr {$x + $half_column}] [expr {[lindex $stops end] + $reach}]
    }
}
set faults {}
set names [lsort [array names column_span]]
foreach a $names {
    foreach b $names {
        if {[string compare $a $b] >= 0} continue
        foreach column_a $column_span($a) {
            foreach column_b $column_span($b) {
                lassign $column_a xa a1 a2
                lassign $column_b xb b1 b2
                if {abs($xa - $xb) < $column_space - 1e-6 && $a1 < $b2 + 1 && $b1 < $a2 + 1} { lappend faults "columns of $a and $b meet" }
            }
        }
    }
}
if {$faults ne ""} { error [join $faults "\n"] }

# labels, on the left column of a net or on its first track
proc net_label {net text} {
    global column_span rows_of track_of track_span
    if {[info exists column_span($net)]} {
        lassign [lindex [lsort -real -index 0 $column_span($net)] 0] x y
        set layer m3
    } else {
        set row [lindex $rows_of($net) 0]
        set y $track_of($row,$net)
        set x [expr {[lindex $track_span($row,$net) 0] + 0.2}]
        set layer m2
    }
    box [on_grid [expr {$x - 0.1}]]um [on_grid [expr {$y - 0.1}]]um [on_grid [expr {$x + 0.1}]]um [on_grid [expr {$y + 0.1}]]um
    label $text c $layer
}
foreach port $ports { net_label $port $port }
foreach {net text} $probes { net_label $net $text }

# cell and devices out
select top cell
puts "gm_cell: [on_grid $width] um by [on_grid $height] um"
if {[info exists off_mirror]} {
    puts "gm_cell: tracks off their mirror image: [join $off_mirror {, }]"
} else {
    puts "gm_cell: every track has its mirror image"
}
if {[info exists stacked]} {
    puts "gm_cell: pairs crossing the axis on neighbouring tracks: [join $stacked {, }]"
}
write_out gm_cell $out
quit -noprompt
