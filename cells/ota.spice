* sassafras-biquad: adaptively biased linear MOS transconductor

.subckt ota VDD VDDSW VSS INP INN OUTP OUTN IB CMI VBN PD PDB

* local bias
XMBD  IB    IB    VDDSW  VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ IB diode, unit 1 of 2; W/L = 2 for Vsg headroom at 1.62 V, l = 6 for matching
XMBD2 IB    IB    VDDSW  VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ IB diode, unit 2 of 2
XMBN  VBN   IB    VDDSW  VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ I0/2 into the NMOS bias diode
XMND  VBN   VBN   VSS  VSS sky130_fd_pr__nfet_01v8     w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ NMOS bias, unit 1 of 2
XMND2 VBN   VBN   VSS  VSS sky130_fd_pr__nfet_01v8     w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ NMOS bias, unit 2 of 2

* input pair
* Each device is two units of 0.95 um, as drawn for the common-centroid quad.
* The narrow units have about 15 % less K than one 1.9 um device.
XM1A  OUTN  INP   cs   VSS sky130_fd_pr__nfet_01v8 w=0.95 l=7 ad=0.2755 as=0.2755 pd=2.48 ps=2.48  $ K about 26 uA/V^2 with its twin, for Gm = sqrt(2*K*I0) = 12 uS
XM1B  OUTN  INP   cs   VSS sky130_fd_pr__nfet_01v8 w=0.95 l=7 ad=0.2755 as=0.2755 pd=2.48 ps=2.48
XM2A  OUTP  INN   cs   VSS sky130_fd_pr__nfet_01v8 w=0.95 l=7 ad=0.2755 as=0.2755 pd=2.48 ps=2.48
XM2B  OUTP  INN   cs   VSS sky130_fd_pr__nfet_01v8 w=0.95 l=7 ad=0.2755 as=0.2755 pd=2.48 ps=2.48

* tail: alpha = 1/4 of the squaring current, turned around
XMT   cs    tail  VSS  VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58      $ low overdrive so cs keeps its headroom at ss, 0 C
XMTD  tail  tail  VSS  VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58      $ 1:1 turnaround
XMA   tail  sqd   VDDSW  VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ alpha mirror output, one unit
XMAD1 sqd   sqd   VDDSW  VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ alpha mirror diode, unit 1 of 4
XMAD2 sqd   sqd   VDDSW  VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ unit 2 of 4
XMAD3 sqd   sqd   VDDSW  VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ unit 3 of 4
XMAD4 sqd   sqd   VDDSW  VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ unit 4 of 4

* tail squaring pair: K*(V0 +- vid)^2, sources on the other input shifted by Vt + V0
XM7A  sqd   INP   tsn  VSS sky130_fd_pr__nfet_01v8 w=1.25 l=7 ad=0.3625 as=0.3625 pd=3.08 ps=3.08  $ effective K of the pair, which runs at lower current density and higher Vsb; 2 x 1.25 um gave the least Gm error
XM7B  sqd   INP   tsn  VSS sky130_fd_pr__nfet_01v8 w=1.25 l=7 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
XM9A  sqd   INN   tsp  VSS sky130_fd_pr__nfet_01v8 w=1.25 l=7 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
XM9B  sqd   INN   tsp  VSS sky130_fd_pr__nfet_01v8 w=1.25 l=7 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
Xtsp  VDD VDDSW VSS INP tsp IB VBN gtsp gtsp PD shifter wf=1.25 lf=14
Xtsn  VDD VDDSW VSS INN tsn IB VBN gtsn gtsn PD shifter wf=1.25 lf=14

* correction pair: K*(Vc +- vid)^2, Vc = sqrt(I0/K)
XM3A  cord  INP   csn  VSS sky130_fd_pr__nfet_01v8 w=1.15 l=7 ad=0.3335 as=0.3335 pd=2.88 ps=2.88  $ effective K of the pair again; 2 x 1.15 um gave the least error at each output
XM3B  cord  INP   csn  VSS sky130_fd_pr__nfet_01v8 w=1.15 l=7 ad=0.3335 as=0.3335 pd=2.88 ps=2.88
XM4A  cord  INN   csp  VSS sky130_fd_pr__nfet_01v8 w=1.15 l=7 ad=0.3335 as=0.3335 pd=2.88 ps=2.88
XM4B  cord  INN   csp  VSS sky130_fd_pr__nfet_01v8 w=1.15 l=7 ad=0.3335 as=0.3335 pd=2.88 ps=2.88
Xcsp  VDD VDDSW VSS INP csp IB VBN gcsp gcsp PD shifter wf=1.15 lf=7
Xcsn  VDD VDDSW VSS INN csn IB VBN gcsn gcsn PD shifter wf=1.15 lf=7

* beta = 1/8 mirror, one unit into each output
XMB12 OUTN  cord  VDDSW  VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ subtracts K*vid^2/4 at M1's drain; W/L = 4 keeps Vsd low at 1.62 V, l = 4 keeps the ratio from moving with the output's Vsd
XMB13 OUTP  cord  VDDSW  VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ subtracts K*vid^2/4 at M2's drain
XMB1  cord  cord  VDDSW  VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ beta diode, unit 1 of 8
XMB2  cord  cord  VDDSW  VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ unit 2 of 8
XMB3  cord  cord  VDDSW  VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ unit 3 of 8
XMB4  cord  cord  VDDSW  VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ unit 4 of 8
XMB5  cord  cord  VDDSW  VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ unit 5 of 8
XMB6  cord  cord  VDDSW  VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ unit 6 of 8
XMB7  cord  cord  VDDSW  VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ unit 7 of 8
XMB8  cord  cord  VDDSW  VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ unit 8 of 8

* common-mode current sources
XMC1  OUTP  CMI   VDDSW  VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ I0/4, the share the beta mirror leaves; l = 2 keeps CMO's pole high for the node 1 loop's margin
XMC2  OUTN  CMI   VDDSW  VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ I0/4

* power-down pulls
* The PMOS gates that face the held outputs go to VDD, so that no PMOS
* conducts backwards from an output into the dead VDDSW.
XMPIB IB    PDB   VDD  VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ l = 0.5 leaks femtoamperes when off
XMPCO cord  PDB   VDD  VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPCM CMI   PDB   VDD  VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends ota
