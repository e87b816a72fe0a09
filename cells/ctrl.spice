* sassafras-biquad: inverted control pins for the switch networks

.subckt ctrl VDD VSS PD RANGE T4 T3 T2 T1 T0 PDB RANGEB T4B T3B T2B T1B T0B

* The pins are static, so the inverters are sized for leakage, not speed:
* long channels and an hvt PMOS keep their leakage down at ff, 70 C.

* power-down, for the PMOS hold switches
XMNPD    PDB    PD    VSS  VSS sky130_fd_pr__nfet_01v8     w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPPD    PDB    PD    VDD  VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* range
XMNRANGE RANGEB RANGE VSS  VSS sky130_fd_pr__nfet_01v8     w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPRANGE RANGEB RANGE VDD  VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* trim code
XMNT4    T4B    T4    VSS  VSS sky130_fd_pr__nfet_01v8     w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPT4    T4B    T4    VDD  VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNT3    T3B    T3    VSS  VSS sky130_fd_pr__nfet_01v8     w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPT3    T3B    T3    VDD  VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNT2    T2B    T2    VSS  VSS sky130_fd_pr__nfet_01v8     w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPT2    T2B    T2    VDD  VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNT1    T1B    T1    VSS  VSS sky130_fd_pr__nfet_01v8     w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPT1    T1B    T1    VDD  VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNT0    T0B    T0    VSS  VSS sky130_fd_pr__nfet_01v8     w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPT0    T0B    T0    VDD  VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends ctrl
