# ctrl: the seven control inverters in one row pair

set out build/layout
set inputs {PD RANGE T4 T3 T2 T1 T0}
set ports {VDD VSS PD RANGE T4 T3 T2 T1 T0 PDB RANGEB T4B T3B T2B T1B T0B}

# device size and generator geometry, um
# The generator puts a device's contacts l/2 + 0.145 either side of the gate
# centre, and the first metal of the gate pad 0.16 to 0.39 above the diffusion.
set w 0.42
set l 1
set contact [expr {$l / 2.0 + 0.145}]
set half_n [expr {$l / 2.0 + 0.29}]
set half_p [expr {$l / 2.0 + 0.47}]
set pad_low 0.16
set pad_high 0.39

# columns and levels
set pitch 1.9
set first 2.4
set width [expr {2 * $first + ([llength $inputs] - 1) * $pitch}]
set vss_tap 0.45
set n_bottom 0.85
set n_top [expr {$n_bottom + $w}]
set well_bottom [expr {$n_top + 0.34}]
set p_bottom [expr {$n_top + 0.65}]
set p_top [expr {$p_bottom + $w}]
set vdd_tap [expr {$p_top + 0.4}]
set height [expr {$vdd_tap + 0.13 + 0.2}]

# a length in um, on the 5 nm grid, as Magic takes it
proc um {value} {
    return [format %.3fum [expr {round($value * 200) / 200.0}]]
}

source [file join [file dirname [info script]] paint.tcl]

proc via1 {x y} {
    box [um [expr {$x - 0.13}]] [um [expr {$y - 0.13}]] [um [expr {$x + 0.13}]] [um [expr {$y + 0.13}]]
    sky130::via1_draw
}

# lower-left corner of the next generated device
proc place {x y} {
    box [um $x] [um $y] [um $x] [um $y]
}

# first metal of a tap strip up to a metal3 supply column
proc supply_stack {x y} {
    via1 $x $y
    square m2 $x $y 0.19
    square via2 $x $y 0.14
}

load ctrl
drc off

# inverters, NMOS below and PMOS above
# The NMOS gate pad between the rows is the inverter's only gate contact,
# and a poly bridge carries the gate on to the PMOS.
foreach input $inputs {
    set cx [expr {$first + [lsearch $inputs $input] * $pitch}]
    place [expr {$cx - $half_n}] [expr {$n_bottom - 0.13}]
    magic::gencell sky130::sky130_fd_pr__nfet_01v8 XMN$input w $w l $l nf 1 m 1 guard 0 topc 1 botc 0
    place [expr {$cx - $half_p}] [expr {$p_bottom - 0.31}]
    magic::gencell sky130::sky130_fd_pr__pfet_01v8_hvt XMP$input w $w l $l nf 1 m 1 guard 0 topc 0 botc 0
    rect poly [expr {$cx - $l / 2.0}] [expr {$n_top + 0.4}] [expr {$cx + $l / 2.0}] [expr {$p_bottom - 0.1}]

    # sources to the rails
    set sx [expr {$cx + $contact}]
    rect m1 [expr {$sx - 0.115}] [expr {$vss_tap + 0.1}] [expr {$sx + 0.115}] [expr {$n_bottom + 0.1}]
    rect m1 [expr {$sx - 0.115}] [expr {$p_top - 0.1}] [expr {$sx + 0.115}] [expr {$vdd_tap - 0.1}]

    # output and input down to the bottom edge on metal2
    set dx [expr {$cx - $contact}]
    via1 $dx [expr {$p_bottom + $w / 2.0}]
    via1 $dx [expr {$n_bottom + $w / 2.0}]
    rect m2 [expr {$dx - 0.1}] 0 [expr {$dx + 0.1}] [expr {$p_bottom + $w / 2.0}]
    set gy [expr {$n_top + ($pad_low + $pad_high) / 2.0}]
    via1 $cx $gy
    rect m2 [expr {$cx - 0.1}] 0 [expr {$cx + 0.1}] $gy

    set pin($input) [list $cx m2]
    set pin(${input}B) [list $dx m2]
}

# tap strips across the cell
box [um 0.32] [um [expr {$vss_tap - 0.13}]] [um [expr {$width - 0.32}]] [um [expr {$vss_tap + 0.13}]]
sky130::subconn_draw
sky130::mcon_draw
foreach {layer grow} {nsd 0.12 li 0.08 nsc 0} {
    rect $layer [expr {0.32 - $grow}] [expr {$vdd_tap - 0.13}] [expr {$width - 0.32 + $grow}] [expr {$vdd_tap + 0.13}]
}
sky130::mcon_draw
rect nwell 0 $well_bottom $width $height

# supply columns on metal3, full height at both edges
foreach {net inset y} [list VSS 0.3 $vss_tap VDD 1.2 $vdd_tap] {
    foreach x [list $inset [expr {$width - $inset}]] {
        rect m3 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] $height
        supply_stack $x $y
    }
    set pin($net) [list $inset m3]
}

# port labels at the bottom edge
foreach port $ports {
    lassign $pin($port) x layer
    box [um [expr {$x - 0.05}]] 0um [um [expr {$x + 0.05}]] 0.1um
    label $port c $layer
}

# cell and devices out
select top cell
puts [format "ctrl: %.3f um by %.3f um" $width $height]
write_out ctrl $out
quit -noprompt
