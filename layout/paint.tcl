# painting helpers and the cell writer shared by the layout scripts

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

# partners of the nets of differential pairs, and a net's partner, which is
# the net itself for a net of no pair
proc pair_up {pairs} {
    global partner_of
    foreach {a b} $pairs {
        set partner_of($a) $b
        set partner_of($b) $a
    }
}
proc partner {net} {
    global partner_of
    return [expr {[info exists partner_of($net)] ? $partner_of($net) : $net}]
}

# every cell of the session into the folder, then the top cell's GDS
# A bare writeall would try to write "(UNNAMED)".
proc write_out {top folder} {
    file mkdir $folder
    foreach cell [cellname list allcells] {
        if {$cell ne "(UNNAMED)"} {
            cellname filepath $cell $folder
            writeall force $cell
        }
    }
    gds write $folder/$top.gds
}
