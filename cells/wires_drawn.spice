* sassafras-biquad: the top's own wiring where the top is drawn

* The extraction of the drawn top carries every wire, so nothing stands for
* them here.
.subckt wires N1P N1N OUTP OUTN VSS
.ends wires
