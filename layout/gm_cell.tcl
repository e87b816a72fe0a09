# gm_cell: transconductor, its four level shifters and its CMFB, from the kit's device generators

set out build/layout

# device sizes: model, w, l, units
# A device of several units is drawn as that many parallel devices of w/units
# (XM1_1, XM1_2), which LVS merges again.
set sizes {
    XMBD        plvt  4    4   1
    XMBD2       plvt  4    4   1
    XMBN        plvt  4    4   1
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
    XMB12       plvt  2    4   1
    XMB13       plvt  2    4   1
    XMB1        plvt  2    4   1
    XMB2        plvt  2    4   1
    XMB3        plvt  2    4   1
    XMB4        plvt  2    4   1
    XMB5        plvt  2    4   1
    XMB6        plvt  2    4   1
    XMB7        plvt  2    4   1
    XMB8        plvt  2    4   1
    XMC1        plvt  2    4   1
    XMC2        plvt  2    4   1
    tsp_XMF     nfet  1.25 14  1
    tsn_XMF     nfet  1.25 14  1
    csp_XMF     nfet  1.15 7   1
    csn_XMF     nfet  1.15 7   1
    tsp_XMB     plvt  4    4   1
    tsn_XMB     plvt  4    4   1
    csp_XMB     plvt  4    4   1
    csn_XMB     plvt  4    4   1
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
    XMA1        nfet  4    2   1
    XMA2        nfet  4    2   1
    XMB1C       nfet  4    2   1
    XMB2C       nfet  4    2   1
    XMTA        nfet  1    4   1
    XMTB        nfet  1    4   1
    XMLS        plvt  2    4   1
    XMLO        plvt  2    4   1
    DN95        nfet  0.95 7   1
    DN125       nfet  1.25 7   1
    DN115       nfet  1.15 7   1
    DP44        plvt  4    4   1
    DP42        plvt  4    2   1
    DP24        plvt  2    4   1
}

# unit wiring: drain, gate, source
# Bodies are VSS for NMOS and VDD for PMOS. Dummies (DN, DP) sit on that rail.
set nets {
    XMBD        IB       IB       VDD
    XMBD2       IB       IB       VDD
    XMBN        vbn      IB       VDD
    XMND        vbn      vbn      VSS
    XMND2       vbn      vbn      VSS
    XM1_1       OUTN     INP      cs
    XM1_2       OUTN     INP      cs
    XM2_1       OUTP     INN      cs
    XM2_2       OUTP     INN      cs
    XMT         cs       tail     VSS
    XMTD        tail     tail     VSS
    XMA         tail     sqd      VDD
    XMAD1       sqd      sqd      VDD
    XMAD2       sqd      sqd      VDD
    XMAD3       sqd      sqd      VDD
    XMAD4       sqd      sqd      VDD
    XM7_1       sqd      INP      tsn
    XM7_2       sqd      INP      tsn
    XM9_1       sqd      INN      tsp
    XM9_2       sqd      INN      tsp
    XM3_1       cord     INP      csn
    XM3_2       cord     INP      csn
    XM4_1       cord     INN      csp
    XM4_2       cord     INN      csp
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

# rows from the bottom: type, units from the left (+x adds space), tracks from the top
# The input pair and both squaring pairs are cross-coupled quads over two rows,
# and the beta mirror is split over two rows about XMB12 and XMB13, all with
# dummies at their ends. Nets that share a track must not overlap along it. A
# terminal on the row's rail drops to the tap strip instead of a track.
set rows {
    n {tsp_XMS tsp_XMCAP tsn_XMS tsn_XMCAP csp_XMS csp_XMCAP csn_XMS csn_XMCAP}
      {{gtsp gtsn gcsp gcsn} {csp csn} {tsp} {tsn} {tsp_drv tsn_drv csp_drv csn_drv}}
    n {tsp_XMLB tsp_XML XMND +2.06 tsn_XMLB tsn_XML XMTA +2.06 csp_XMLB csp_XML XMTB +2.06 csn_XMLB csn_XML XMND2}
      {{VDD} {tsp_drv tsn_drv ta csp_drv tb csn_drv} {gtsp gtsn gcsp gcsn} {vbn}}
    n {+22.55 XMT XMTD XMA1 XMA2 XMB2C XMB1C}
      {{tail} {cs} {OUTP} {OUTN} {VCM} {sense} {CMO} {ta tb}}
    n {DN95 XM1_1 XM2_1 DN125 XM7_1 XM9_1 DN125}
      {{INP} {INN} {OUTN OUTP sqd} {cs tsn tsp}}
    n {DN95 XM2_2 XM1_2 DN125 XM9_2 XM7_2 DN125}
      {{INP} {INN} {OUTP sqd} {OUTN tsn} {cs tsp}}
    n {DN115 XM3_1 XM4_1 DN115 csp_XMF tsp_XMF}
      {{INP} {INN tsp} {cord csp_drv} {csn} {csp} {tsp_drv}}
    n {DN115 XM4_2 XM3_2 DN115 csn_XMF tsn_XMF}
      {{INP tsn} {INN} {cord csn_drv} {csp} {csn} {tsn_drv}}
    p {DP44 tsp_XMB tsn_XMB XMBD XMBN XMBD2 csp_XMB csn_XMB DP44 XMLS XMLO}
      {{IB} {tsp_drv tsn_drv vbn csp_drv csn_drv} {sense} {CMO}}
    p {DP24 XMB1 XMB2 XMB12 XMB3 XMB4 DP24 DP42 XMAD1 XMAD2 XMA XMAD3 XMAD4 DP42}
      {{cord} {OUTN} {sqd} {tail}}
    p {DP24 XMB5 XMB6 XMB13 XMB7 XMB8 DP24 XMC1 XMC2}
      {{cord} {OUTP} {CMI} {OUTN}}
}

# metal3 columns across rows: net, unit, offset from its centre
set columns {
    VSS      tsp_XMS     -0.67
    VDD      tsp_XMS      0.13
    tsp      XM9_1        3.0
    gtsp     tsp_XMS      2.0
    tsp_drv  tsp_XMS      4.5
    tsn      XM9_1       -3.5
    gtsn     tsn_XMS      3.0
    tsn_drv  tsn_XMS      4.3
    csp      csp_XMS      0.6
    gcsp     csp_XMS      2.6
    csp_drv  csp_XMS      4.6
    csn      csn_XMS      0.6
    gcsn     csn_XMS      2.6
    csn_drv  csn_XMS      5.0
    vbn      XMBN        -1.2
    INP      XM1_1        0
    INN      XM2_1        0.2
    cs       XMT         -1.14
    tail     XMTD        -0.5
    ta       XMA1         0.28
    tb       XMB2C        1.69
    OUTP     XM2_1       -3.37
    OUTN     XM1_1       -3.13
    cord     XM1_1        1.57
    sqd      XM9_1        -1.3
    sense    XMLS        -1.6
    CMO      XMLO        -1.0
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

foreach {name model w l units} $sizes {
    set size($name) [list $model [expr {double($w) / $units}] $l]
}
foreach {name drain gate source} $nets {
    set wiring($name) [list $drain $gate $source]
}

# placement, row by row
set y 0.0
set width 0.0
set row 0
set terminals {}
set dummy 0
foreach {type units tracks} $rows {
    set x 0.0
    set wmin 1e9
    set placed {}
    foreach unit $units {
        if {[string index $unit 0] eq "+"} {
            set x [expr {$x + $unit}]
            continue
        }
        if {[info exists wiring($unit)]} {
            set name $unit
            regsub {_[0-9]+$} $unit {} device
            if {![info exists size($device)]} { set device $unit }
        } else {
            set device $unit
            set name ${unit}_[incr dummy]
            set rail [expr {$type eq "n" ? "VSS" : "VDD"}]
            set wiring($name) [list $rail $rail $rail]
        }
        lassign $size($device) model w l
        set bodytype [string index $model 0]
        if {$bodytype ne $type} { error "$unit is not of the row's type $type" }
        set wmin [expr {min($wmin, $w)}]
        set span [expr {$l + 2 * $margin($type)}]
        lappend placed [list $name $model $w $l $x $span]
        set x [expr {$x + $span + $gap($type)}]
    }
    set rowwidth [expr {$x - $gap($type)}]
    set width [expr {max($width, $rowwidth)}]

    # tap strip, track band, devices
    set tap_y [expr {$y + 0.3}]
    set count [llength $tracks]
    set below [expr {0.34 + ($count - 1) * $pitch - $wmin}]
    set base [expr {max($tap_y + 0.16 + 0.2 + 0.18 + $below, $tap_y + 0.9)}]
    set base [on_grid $base]
    set band_top [expr {$base + $wmin - 0.34}]
    set i 0
    foreach track $tracks {
        foreach net $track {
            if {[info exists track_of($row,$net)]} { error "$net twice in row $row" }
            set track_of($row,$net) [expr {$band_top - $i * $pitch}]
        }
        incr i
    }
    set row_tap($row) $tap_y
    set row_type($row) $type

    set top 0.0
    foreach entry $placed {
        lassign $entry name model w l x0 span
        box [on_grid $x0]um [on_grid [expr {$base - $lift($type)}]]um [on_grid $x0]um [on_grid [expr {$base - $lift($type)}]]um
        # Gates are contacted on top only, so that drain and source drops pass below.
        magic::gencell sky130::[dict get $models $model] $name w $w l $l nf 1 m 1 guard 0 topc 1 botc 0
        set cx [expr {$x0 + $span / 2.0}]
        set unit_x($name) $cx
        set reach [expr {$l / 2.0 + 0.145}]
        set gate_y [expr {$base + $w + $contact($type)}]
        lassign $wiring($name) drain gate source
        lappend terminals [list $row $drain [expr {$cx - $reach}] [expr {$base + $w}] sd]
        lappend terminals [list $row $source [expr {$cx + $reach}] [expr {$base + $w}] sd]
        lappend terminals [list $row $gate $cx $gate_y gate]
        set top [expr {max($top, $gate_y + 0.21)}]
    }
    set y [expr {$top + 0.35}]
    if {$type eq "n" && [lindex $rows [expr {3 * $row + 3}]] eq "p"} {
        set well_bottom [expr {$y + 0.3}]
        set y [expr {$y + 0.8}]
    }
    incr row
}
set height $y
set rowcount $row

# tap strips across the whole cell
for {set row 0} {$row < $rowcount} {incr row} {
    tap_strip $row_type($row) 0.0 $width $row_tap($row)
}
rect nwell -0.4 $well_bottom [expr {$width + 0.4}] [expr {$height + 0.4}]

# metal1 drops to tracks and taps
foreach terminal $terminals {
    lassign $terminal row net x y kind
    set rail [expr {$row_type($row) eq "n" ? "VSS" : "VDD"}]
    if {$net eq $rail} {
        set end $row_tap($row)
    } elseif {[info exists track_of($row,$net)]} {
        set end $track_of($row,$net)
        if {$kind eq "sd" && $end > $y - 0.18} {
            error "row $row: track of $net lies above a drain or source at $x"
        }
        square via1 $x $end 0.13
        set end [expr {$end - 0.18}]
        lappend spans($row,$net) $x
    } else {
        error "row $row: $net has no track"
    }
    rect m1 [expr {$x - $half_stub}] [expr {min($end, $y)}] [expr {$x + $half_stub}] [expr {max($end, $y)}]
}

# metal3 columns
foreach {net unit offset} $columns {
    set column_x($net) [expr {$unit_x($unit) + $offset}]
}
foreach key [array names track_of] {
    lassign [split $key ,] row net
    if {![info exists spans($row,$net)]} { error "row $row: track of $net has no terminal" }
    lappend rows_of($net) $row
}
set missing {}
foreach net [lsort [array names rows_of]] {
    if {[llength $rows_of($net)] > 1 && ![info exists column_x($net)]} {
        lappend missing "$net (rows [lsort -integer $rows_of($net)])"
    }
}
if {$missing ne ""} { error "no column for [join $missing {, }]" }
foreach net [array names column_x] {
    set x $column_x($net)
    set low 1e9
    set high -1e9
    if {[info exists rows_of($net)]} {
        foreach row $rows_of($net) {
            set yt $track_of($row,$net)
            lappend spans($row,$net) $x
            square via2 $x $yt 0.14
            set low [expr {min($low, $yt)}]
            set high [expr {max($high, $yt)}]
        }
    }
    for {set row 0} {$row < $rowcount} {incr row} {
        set rail [expr {$row_type($row) eq "n" ? "VSS" : "VDD"}]
        if {$net eq $rail} {
            set yt $row_tap($row)
            square via1 $x $yt 0.13
            rect m2 [expr {$x - 0.19}] [expr {$yt - 0.19}] [expr {$x + 0.19}] [expr {$yt + 0.19}]
            square via2 $x $yt 0.14
            set low [expr {min($low, $yt)}]
            set high [expr {max($high, $yt)}]
        }
    }
    set column_span($net) [list $low $high]
    rect m3 [expr {$x - $half_column}] [expr {$low - 0.2}] [expr {$x + $half_column}] [expr {$high + 0.2}]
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

# metal2 tracks
foreach key [array names spans] {
    lassign [split $key ,] row net
    set xs [lsort -real $spans($key)]
    set x1 [expr {[lindex $xs 0] - 0.2}]
    set x2 [expr {[lindex $xs end] + 0.2}]
    set yt $track_of($row,$net)
    lappend segments($row,$yt) [list $x1 $x2 $net]
    rect m2 $x1 [expr {$yt - $half_track}] $x2 [expr {$yt + $half_track}]
}
foreach key [array names segments] {
    set previous ""
    foreach segment [lsort -real -index 0 $segments($key)] {
        if {$previous ne "" && [lindex $segment 0] < [lindex $previous 1] + 0.3} {
            lappend faults "row [lindex [split $key ,] 0]: tracks of [lindex $previous 2] and [lindex $segment 2] meet"
        }
        set previous $segment
    }
}

if {$faults ne ""} { error [join $faults "\n"] }

# labels
proc net_label {net text} {
    global column_x column_span rows_of track_of spans
    if {[info exists column_x($net)]} {
        set x $column_x($net)
        set y [lindex $column_span($net) 0]
        set layer m3
    } else {
        set row [lindex $rows_of($net) 0]
        set y $track_of($row,$net)
        set x [lindex [lsort -real $spans($row,$net)] 0]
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
