# cap_bank1: the range bank of node 1 (n1p, n1n); the drawing is layout/cap_bank.tcl
set bank cap_bank1
source [file join [file dirname [info script]] cap_bank.tcl]
