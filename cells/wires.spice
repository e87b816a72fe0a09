* sassafras-biquad: the top's own wiring on the integrating nodes, as estimates

* The drawn top replaces these with its extraction (cells/wires_drawn.spice).
.subckt wires N1P N1N OUTP OUTN VSS
cw_n1p  N1P  VSS 15f $ wire estimate
cw_n1n  N1N  VSS 15f $ wire estimate
cw_outp OUTP VSS 15f $ wire estimate
cw_outn OUTN VSS 15f $ wire estimate
.ends wires
