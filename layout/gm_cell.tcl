# gm_cell: transconductor, its four level shifters and its CMFB, from the kit's device generators

set out build/layout

# devices: model, w, l, units
# A device of several units is drawn as that many parallel units of w/units
# (XMB1_1 to XMB1_4), which LVS merges again.
set devices {
    XMBD        plvt  12   6   3
    XMBD2       plvt  12   6   3
    XMBN        plvt  12   6   3
    XMND        nfet  1    4   1
    XMND2       nfet  1    4   1
    XM1         nfet  1.9  7   2
    XM2         nfet  1.9  7   2
    XMT         nfet  4    2   1
    XMTD        nfet  4    2   1
    XMA         plvt  4    2   1
    XMAD1       plvt  4    2   1
    XMAD2       plvt  4    2   1
    XMAD3       plvt  4    2   1
    XMAD4       plvt  4    2   1
    XM7         nfet  2.5  7   2
    XM9         nfet  2.5  7   2
    XM3         nfet  2.3  7   2
    XM4         nfet  2.3  7   2
    XMB12       plvt  16   4   4
    XMB13       plvt  16   4   4
    XMB1        plvt  16   4   4
    XMB2        plvt  16   4   4
    XMB3        plvt  16   4   4
    XMB4        plvt  16   4   4
    XMB5        plvt  16   4   4
    XMB6        plvt  16   4   4
    XMB7        plvt  16   4   4
    XMB8        plvt  16   4   4
    XMC1        plvt  8    2   2
    XMC2        plvt  8    2   2
    tsp_XMF     nfet  1.25 14  1
    tsn_XMF     nfet  1.25 14  1
    csp_XMF     nfet  1.15 7   1
    csn_XMF     nfet  1.15 7   1
    tsp_XMB     plvt  12   6   3
    tsn_XMB     plvt  12   6   3
    csp_XMB     plvt  12   6   3
    csn_XMB     plvt  12   6   3
    tsp_XML     nlvt  1    1   1
    tsn_XML     nlvt  1    1   1
    csp_XML     nlvt  1    1   1
    csn_XML     nlvt  1    1   1
    tsp_XMLB    nfet  1    4   1
    tsn_XMLB    nfet  1    4   1
    csp_XMLB    nfet  1    4   1
    csn_XMLB    nfet  1    4   1
    tsp_XMS     nfet  10   1   1
    tsn_XMS     nfet  10   1   1
    csp_XMS     nfet  10   1   1
    csn_XMS     nfet  10   1   1
    tsp_XMCAP   nfet  11   11  1
    tsn_XMCAP   nfet  11   11  1
    csp_XMCAP   nfet  11   11  1
    csn_XMCAP   nfet  11   11  1
    XMA1        nfet  0.5  6   1
    XMA2        nfet  0.5  6   1
    XMB1C       nfet  0.5  6   1
    XMB2C       nfet  0.5  6   1
    XMTA        nfet  0.97 4   1
    XMTB        nfet  0.97 4   1
    XMLS        plvt  8    2   2
    XMLO        plvt  8    2   2
}

# wiring: drain, gate, source
# An entry names a device, and every unit takes its nets, or a single unit
# (XM1_2), which then overrides its device. Bodies are VSS for NMOS and VDD
# for PMOS.
set nets {
    XMBD        IB       IB       VDD
    XMBD2       IB       IB       VDD
    XMBN        vbn      IB       VDD
    XMND        vbn      vbn      VSS
    XMND2       vbn      vbn      VSS
    XM1         OUTN     INP      cs
    XM2         OUTP     INN      cs
    XMT         cs       tail     VSS
    XMTD        tail     tail     VSS
    XMA         tail     sqd      VDD
    XMAD1       sqd      sqd      VDD
    XMAD2       sqd      sqd      VDD
    XMAD3       sqd      sqd      VDD
    XMAD4       sqd      sqd      VDD
    XM7         sqd      INP      tsn
    XM9         sqd      INN      tsp
    XM3         cord     INP      csn
    XM4         cord     INN      csp
    XMB12       OUTN     cord     VDD
    XMB13       OUTP     cord     VDD
    XMB1        cord     cord     VDD
    XMB2        cord     cord     VDD
    XMB3        cord     cord     VDD
    XMB4        cord     cord     VDD
    XMB5        cord     cord     VDD
    XMB6        cord     cord     VDD
    XMB7        cord     cord     VDD
    XMB8        cord     cord     VDD
    XMC1        OUTP     CMI      VDD
    XMC2        OUTN     CMI      VDD
    tsp_XMF     tsp_drv  INP      tsp
    tsn_XMF     tsn_drv  INN      tsn
    csp_XMF     csp_drv  INP      csp
    csn_XMF     csn_drv  INN      csn
    tsp_XMB     tsp_drv  IB       VDD
    tsn_XMB     tsn_drv  IB       VDD
    csp_XMB     csp_drv  IB       VDD
    csn_XMB     csn_drv  IB       VDD
    tsp_XML     VDD      tsp_drv  gtsp
    tsn_XML     VDD      tsn_drv  gtsn
    csp_XML     VDD      csp_drv  gcsp
    csn_XML     VDD      csn_drv  gcsn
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
    XMA1        sense    OUTP     ta
    XMA2        CMO      VCM      ta
    XMB1C       sense    OUTN     tb
    XMB2C       CMO      VCM      tb
    XMTA        ta       vbn      VSS
    XMTB        tb       vbn      VSS
    XMLS        sense    sense    VDD
    XMLO        CMO      CMO      VDD
}

# rows from the bottom: type, then units from the left
# Each mention of a device places its next unit. -NAME is a dummy of NAME's
# size tied to the row's rail, and +x leaves x um of space.
# The input pair and both squaring pairs are cross-coupled quads over two
# rows. The beta mirror has one unit of every diode in each of its four rows,
# with XMB12 and XMB13 crossed in the middle. The bias diodes change places
# from one IB row to the next. The spaces in the second row put each XMLB
# drain under the column of its shunt gate.
set rows {
    n {csp_XML csp_XMS csp_XMCAP csn_XML csn_XMS csn_XMCAP tsp_XML tsp_XMS tsp_XMCAP tsn_XML tsn_XMS tsn_XMCAP XMTD XMT}
    n {+2.2 csp_XMLB XMND +6.22 csn_XMLB XMND2 +5.92 tsp_XMLB +10.96 tsn_XMLB +4.7 XMTA XMTB}
    n {-XM1 XM1 XM2 -XM2 XM7 XM9 -XM9 XMA1 XMA2}
    n {-XM2 XM2 XM1 -XM1 XM9 XM7 -XM7 XMB1C XMB2C}
    n {-XM3 XM3 XM4 -XM4 csp_XMF tsp_XMF}
    n {-XM4 XM4 XM3 -XM3 csn_XMF tsn_XMF}
    p {-tsp_XMB tsp_XMB tsn_XMB XMBD XMBN XMBD2 -XMBD2 -XMAD1 XMAD1 XMAD2 XMA XMAD3 XMAD4 -XMAD4}
    p {-tsp_XMB tsp_XMB tsn_XMB XMBN XMBD2 XMBD csp_XMB csp_XMB csn_XMB -csn_XMB}
    p {-tsp_XMB tsp_XMB tsn_XMB XMBD2 XMBD XMBN csp_XMB csn_XMB csn_XMB -csn_XMB}
    p {-XMB1 XMB1 XMB2 XMB3 XMB4 XMB12 XMB13 XMB5 XMB6 XMB7 XMB8 -XMB8 XMC1 XMC2 -XMC2}
    p {-XMB1 XMB1 XMB2 XMB3 XMB4 XMB13 XMB12 XMB5 XMB6 XMB7 XMB8 -XMB8 XMC2 XMC1 -XMC1}
    p {-XMB1 XMB1 XMB2 XMB3 XMB4 XMB13 XMB12 XMB5 XMB6 XMB7 XMB8 -XMB8 XMLS XMLO -XMLO}
    p {-XMB1 XMB1 XMB2 XMB3 XMB4 XMB12 XMB13 XMB5 XMB6 XMB7 XMB8 -XMB8 XMLO XMLS -XMLS}
}

# metal3 columns across rows: net, x
set columns {
    VSS      0.3
    VDD      1.2
    gcsp     2.5
    cord     9.5
    OUTN     12.0
    OUTP     13.0
    gcsn     18.5
    cs       21.5
    csp      24.0
    csn      24.9
    vbn      26.0
    INP      27.3
    INN      28.2
    IB       30.0
    csp_drv  31.5
    csn_drv  32.4
    gtsp     34.4
    sqd      36.5
    tsp_drv  40.5
    tsn_drv  41.4
    tsp      47.9
    tsn      48.8
    gtsn     50.2
    sense    56.3
    tail     59.5
    CMI      61.0
    CMO      63.3
    VCM      65.0
    ta       66.6
    tb       67.6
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
    plvt sky130_fd_pr__pfet_01v8_lvt
}
set ports {VDD VSS INP INN OUTP OUTN VCM IB CMO CMI}

# pitches
set pitch 0.5
set half_track 0.16
set half_stub 0.13
set half_column 0.2
set column_space 0.8
set track_space 0.3
set gap(n) 0.36
set gap(p) 0.0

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

# tap strip with its first metal, across the row
proc tap_strip {type x1 x2 y} {
    box [on_grid $x1]um [on_grid [expr {$y - 0.13}]]um [on_grid $x2]um [on_grid [expr {$y + 0.13}]]um
    if {$type eq "n"} {
        sky130::subconn_draw
    } else {
        paint nsc
        pushbox
        box grow e 0.08um
        box grow w 0.08um
        paint li
        box grow e 0.04um
        box grow w 0.04um
        paint nsd
        popbox
    }
    sky130::mcon_draw
}

# generator geometry: bbox beyond the gate in x, diffusion above the bbox bottom, gate contact above the diffusion
set margin(n) 0.29
set margin(p) 0.47
set lift(n) 0.13
set lift(p) 0.31
set contact(n) 0.275
set contact(p) 0.32

load gm_cell
drc off

# units and their wiring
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

# placement along each row
set width 0.0
set row 0
set dummy 0
foreach {type units} $rows {
    set rail [expr {$type eq "n" ? "VSS" : "VDD"}]
    set x 0.0
    set placed {}
    foreach token $units {
        if {[string index $token 0] eq "+"} {
            set x [expr {$x + $token}]
            continue
        }
        if {[string index $token 0] eq "-"} {
            set device [string range $token 1 end]
            set name dummy_[incr dummy]
            set wiring($name) [list $rail $rail $rail]
        } else {
            set device $token
            set unit_names $unit_list($device)
            if {$unit_names eq ""} { error "$device has no unit left for row $row" }
            set name [lindex $unit_names 0]
            set unit_list($device) [lrange $unit_names 1 end]
        }
        lassign $size($device) model w l
        if {[string index $model 0] ne $type} { error "$device is not of the row's type $type" }
        set span [expr {$l + 2 * $margin($type)}]
        lappend placed [list $name $model $w $l $x]
        set unit_x($name) [expr {$x + $span / 2.0}]
        set x [expr {$x + $span + $gap($type)}]
    }
    set width [expr {max($width, $x - $gap($type))}]
    set row_type($row) $type
    set row_units($row) $placed
    incr row
}
set rowcount $row
foreach device [array names unit_list] {
    if {$unit_list($device) ne ""} { error "$device: [join $unit_list($device)] not placed" }
}

# terminals: net, x, and whether it is a drain or source or the gate
for {set row 0} {$row < $rowcount} {incr row} {
    set terminals($row) {}
    foreach entry $row_units($row) {
        lassign $entry name model w l
        set cx $unit_x($name)
        set reach [expr {$l / 2.0 + 0.145}]
        lassign $wiring($name) drain gate source
        lappend terminals($row) [list $drain [expr {$cx - $reach}] sd] [list $source [expr {$cx + $reach}] sd] [list $gate $cx gate]
    }
}

# metal3 column places
foreach {net x} $columns {
    set column_x($net) $x
}

# metal2 tracks, packed left to right
# A net's track runs from its leftmost to its rightmost terminal and on to its
# column. Tracks are numbered from the top of the band down.
for {set row 0} {$row < $rowcount} {incr row} {
    set rail [expr {$row_type($row) eq "n" ? "VSS" : "VDD"}]
    array unset reach_of
    foreach terminal $terminals($row) {
        lassign $terminal net x
        if {$net ne $rail} { lappend reach_of($net) $x }
    }
    set segments {}
    foreach net [array names reach_of] {
        if {[info exists column_x($net)]} { lappend reach_of($net) $column_x($net) }
        set xs [lsort -real $reach_of($net)]
        lappend segments [list [expr {[lindex $xs 0] - 0.2}] [expr {[lindex $xs end] + 0.2}] $net]
        lappend rows_of($net) $row
    }
    set ends {}
    foreach segment [lsort -real -index 0 $segments] {
        lassign $segment x1 x2 net
        set index 0
        while {$index < [llength $ends] && [lindex $ends $index] + $track_space > $x1} { incr index }
        if {$index == [llength $ends]} { lappend ends $x2 } else { lset ends $index $x2 }
        set track_index($row,$net) $index
        set track_span($row,$net) [list $x1 $x2]
    }
    set track_count($row) [llength $ends]
}
set missing {}
foreach net [lsort [array names rows_of]] {
    if {[llength $rows_of($net)] > 1 && ![info exists column_x($net)]} {
        lappend missing "$net (rows [join $rows_of($net)])"
    }
}
if {$missing ne ""} { error "no column for [join $missing {, }]" }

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
for {set row 0} {$row < $rowcount} {incr row} {
    tap_strip $row_type($row) 0.0 $width $row_tap($row)
}
rect nwell -0.4 $well_bottom [expr {$width + 0.4}] [expr {$height + 0.4}]

# metal1 drops to tracks and taps
for {set row 0} {$row < $rowcount} {incr row} {
    set rail [expr {$row_type($row) eq "n" ? "VSS" : "VDD"}]
    set start(sd) $row_top($row)
    set start(gate) [expr {$row_top($row) + $contact($row_type($row))}]
    foreach terminal $terminals($row) {
        lassign $terminal net x kind
        if {$net eq $rail} {
            set end $row_tap($row)
        } else {
            set end $track_of($row,$net)
            square via1 $x $end 0.13
            set end [expr {$end - 0.18}]
        }
        rect m1 [expr {$x - $half_stub}] $end [expr {$x + $half_stub}] $start($kind)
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
    set x $column_x($net)
    set stops {}
    if {[info exists rows_of($net)]} {
        foreach row $rows_of($net) {
            set yt $track_of($row,$net)
            square via2 $x $yt 0.14
            lappend stops $yt
        }
    }
    for {set row 0} {$row < $rowcount} {incr row} {
        set rail [expr {$row_type($row) eq "n" ? "VSS" : "VDD"}]
        if {$net eq $rail} {
            set yt $row_tap($row)
            square via1 $x $yt 0.13
            rect m2 [expr {$x - 0.19}] [expr {$yt - 0.19}] [expr {$x + 0.19}] [expr {$yt + 0.19}]
            square via2 $x $yt 0.14
            lappend stops $yt
        }
    }
    if {$stops eq ""} { error "column of $net meets no track" }
    set stops [lsort -real $stops]
    set column_span($net) [list [lindex $stops 0] [lindex $stops end]]
    rect m3 [expr {$x - $half_column}] [expr {[lindex $stops 0] - 0.2}] [expr {$x + $half_column}] [expr {[lindex $stops end] + 0.2}]
}
set faults {}
foreach a [lsort [array names column_x]] {
    foreach b [lsort [array names column_x]] {
        if {[string compare $a $b] < 0 && abs($column_x($a) - $column_x($b)) < $column_space} {
            lassign $column_span($a) a1 a2
            lassign $column_span($b) b1 b2
            if {$a1 < $b2 + 1 && $b1 < $a2 + 1} { lappend faults "columns of $a and $b meet" }
        }
    }
}
if {$faults ne ""} { error [join $faults "\n"] }

# labels
proc net_label {net text} {
    global column_x column_span rows_of track_of track_span
    if {[info exists column_x($net)]} {
        set x $column_x($net)
        set y [lindex $column_span($net) 0]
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
file mkdir $out
foreach cell [cellname list allcells] {
    if {$cell ne "(UNNAMED)"} {
        cellname filepath $cell $out
        writeall force $cell
    }
}
gds write $out/gm_cell.gds
quit -noprompt
