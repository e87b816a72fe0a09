* sassafras-biquad: the top's own wiring on the integrating nodes, as estimates

* The drawn top carries these wires in its own extraction
* (cells/wires_drawn.spice); make top-wires measures them on it.
.subckt wires N1P N1N OUTP OUTN VSS
cw_n1p  N1P  VSS 63f $ the drawn top's wires on node 1, from its extraction
cw_n1n  N1N  VSS 63f
cw_outp OUTP VSS 66f $ and on node 2
cw_outn OUTN VSS 66f
.ends wires
