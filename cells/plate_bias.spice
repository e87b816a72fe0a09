* sassafras-biquad: level and tie bias for the switched bottom plates

.subckt plate_bias VDD VSS PD LEVEL BIAS

* supply current, cut by PD
XMS   BIAS  PD    VDD   VDD sky130_fd_pr__pfet_01v8     w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ longest unit that every corner models, about 0.7 uA at tt

* tie replica, four units
XMR1  BIAS  BIAS  LEVEL VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ lvt and wide, so each tie carries well under 1 nA
XMR2  BIAS  BIAS  LEVEL VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMR3  BIAS  BIAS  LEVEL VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMR4  BIAS  BIAS  LEVEL VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* level sink
* Its gate is on BIAS, so LEVEL is the difference between its Vgs and the
* replica's, about 0.3 V, and the two temperature drifts largely cancel.
XML   LEVEL BIAS  VSS   VSS sky130_fd_pr__nfet_01v8     w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ narrow and long, so it needs the larger Vgs

* ties off under PD
XMPD  BIAS  PD    VSS   VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends plate_bias
