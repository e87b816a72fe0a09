* sassafras-biquad: level and tie bias for the switched bottom plates

.subckt plate_bias VDD VSS PD PDB LEVEL BIAS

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
XML   LEVEL BIAS  sink  VSS sky130_fd_pr__nfet_01v8     w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ narrow and long, so it needs the larger Vgs
XMLS  sink  PDB   VSS   VSS sky130_fd_pr__nfet_01v8     w=1    l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ opens under PD

* keeper, on through power-down
* A copy of the supply and the sink at a twentieth of the current, about
* 35 nA at tt. Under PD it alone feeds the replica, so LEVEL sits about 0.1 V
* above its running value and every plate stays above LEVEL. The ties then
* only sink their few nA, and wake-up neither refills the plates through the
* integrator nodes nor loads them with a tie in conduction.
XMK1   keep1  VSS  VDD    VDD sky130_fd_pr__pfet_01v8     w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ twenty long units in series, a twentieth of XMS
XMK2   keep2  VSS  keep1  VDD sky130_fd_pr__pfet_01v8     w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMK3   keep3  VSS  keep2  VDD sky130_fd_pr__pfet_01v8     w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMK4   keep4  VSS  keep3  VDD sky130_fd_pr__pfet_01v8     w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMK5   keep5  VSS  keep4  VDD sky130_fd_pr__pfet_01v8     w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMK6   keep6  VSS  keep5  VDD sky130_fd_pr__pfet_01v8     w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMK7   keep7  VSS  keep6  VDD sky130_fd_pr__pfet_01v8     w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMK8   keep8  VSS  keep7  VDD sky130_fd_pr__pfet_01v8     w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMK9   keep9  VSS  keep8  VDD sky130_fd_pr__pfet_01v8     w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMK10  keep10 VSS  keep9  VDD sky130_fd_pr__pfet_01v8     w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMK11  keep11 VSS  keep10 VDD sky130_fd_pr__pfet_01v8     w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMK12  keep12 VSS  keep11 VDD sky130_fd_pr__pfet_01v8     w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMK13  keep13 VSS  keep12 VDD sky130_fd_pr__pfet_01v8     w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMK14  keep14 VSS  keep13 VDD sky130_fd_pr__pfet_01v8     w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMK15  keep15 VSS  keep14 VDD sky130_fd_pr__pfet_01v8     w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMK16  keep16 VSS  keep15 VDD sky130_fd_pr__pfet_01v8     w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMK17  keep17 VSS  keep16 VDD sky130_fd_pr__pfet_01v8     w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMK18  keep18 VSS  keep17 VDD sky130_fd_pr__pfet_01v8     w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMK19  keep19 VSS  keep18 VDD sky130_fd_pr__pfet_01v8     w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMK20  BIAS   VSS  keep19 VDD sky130_fd_pr__pfet_01v8     w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

XMLK1  LEVEL  BIAS hold1  VSS sky130_fd_pr__nfet_01v8     w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ twenty XML units in series, for XML's current density at the keeper's current
XMLK2  hold1  BIAS hold2  VSS sky130_fd_pr__nfet_01v8     w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLK3  hold2  BIAS hold3  VSS sky130_fd_pr__nfet_01v8     w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLK4  hold3  BIAS hold4  VSS sky130_fd_pr__nfet_01v8     w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLK5  hold4  BIAS hold5  VSS sky130_fd_pr__nfet_01v8     w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLK6  hold5  BIAS hold6  VSS sky130_fd_pr__nfet_01v8     w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLK7  hold6  BIAS hold7  VSS sky130_fd_pr__nfet_01v8     w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLK8  hold7  BIAS hold8  VSS sky130_fd_pr__nfet_01v8     w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLK9  hold8  BIAS hold9  VSS sky130_fd_pr__nfet_01v8     w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLK10 hold9  BIAS hold10 VSS sky130_fd_pr__nfet_01v8     w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLK11 hold10 BIAS hold11 VSS sky130_fd_pr__nfet_01v8     w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLK12 hold11 BIAS hold12 VSS sky130_fd_pr__nfet_01v8     w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLK13 hold12 BIAS hold13 VSS sky130_fd_pr__nfet_01v8     w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLK14 hold13 BIAS hold14 VSS sky130_fd_pr__nfet_01v8     w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLK15 hold14 BIAS hold15 VSS sky130_fd_pr__nfet_01v8     w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLK16 hold15 BIAS hold16 VSS sky130_fd_pr__nfet_01v8     w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLK17 hold16 BIAS hold17 VSS sky130_fd_pr__nfet_01v8     w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLK18 hold17 BIAS hold18 VSS sky130_fd_pr__nfet_01v8     w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLK19 hold18 BIAS hold19 VSS sky130_fd_pr__nfet_01v8     w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLK20 hold19 BIAS VSS    VSS sky130_fd_pr__nfet_01v8     w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends plate_bias
