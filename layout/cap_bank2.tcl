# cap_bank2: the range bank of node 2 (OUTP, OUTN); the drawing is layout/cap_bank.tcl
set bank cap_bank2
source [file join [file dirname [info script]] cap_bank.tcl]
