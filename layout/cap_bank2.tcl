# cap_bank2: the range bank of node 2 (OUTP, OUTN); the drawing is layout/cap_bank.tcl
set bank cap_bank2
set wfixed 2
set wrange 24.45
set wtrim 7.77
source [file join [file dirname [info script]] cap_bank.tcl]
