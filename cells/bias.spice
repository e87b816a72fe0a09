* sassafras-biquad: bias distribution from IREF

.subckt bias VDD VSS PIN IB1 IB2 IB3 IB4 PD PDB RANGE RANGEB T4 T3 T2 T1 T0 T4B T3B T2B T1B T0B

* reference switch from the IREF pin, open while PD is high
* Its n-well sits on the diode side, since with the body on VDD the diode
* at ss, 0 C left it too little gate drive and it dropped 0.65 V.
XMRS  PIN   PD    IREF IREF sky130_fd_pr__pfet_01v8_lvt w=8 l=0.75 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 52 mV at 5 uA at ss, 0 C and about 12 nA off at ff, 70 C; l = 0.5 leaked 53 nA

* reference diode, 11 units of 0.45 uA
XMR1  IREF  IREF  VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ lvt, so the diode drop leaves the bench sink its headroom at ss, 0 C
XMR2  IREF  IREF  VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ unit 2 of 11
XMR3  IREF  IREF  VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ unit 3 of 11
XMR4  IREF  IREF  VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ unit 4 of 11
XMR5  IREF  IREF  VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ unit 5 of 11
XMR6  IREF  IREF  VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ unit 6 of 11
XMR7  IREF  IREF  VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ unit 7 of 11
XMR8  IREF  IREF  VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ unit 8 of 11
XMR9  IREF  IREF  VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ unit 9 of 11
XMR10 IREF  IREF  VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ unit 10 of 11
XMR11 IREF  IREF  VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ unit 11 of 11

* turnaround
* 8 of 11 units, less the 20/12 of a unit that the trim DAC draws from turn
* at code 16, gives 2.88 uA. The drain sits about 0.25 V lower than the
* diode's, and channel-length modulation pulls the leg a little higher.
XMT1  turn  IREF  VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ unit 1 of 8
XMT2  turn  IREF  VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ unit 2 of 8
XMT3  turn  IREF  VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ unit 3 of 8
XMT4  turn  IREF  VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ unit 4 of 8
XMT5  turn  IREF  VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ unit 5 of 8
XMT6  turn  IREF  VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ unit 6 of 8
XMT7  turn  IREF  VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ unit 7 of 8
XMT8  turn  IREF  VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ unit 8 of 8
XMN1  turn  turn  VSS  VSS sky130_fd_pr__nfet_01v8     w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ about 0.3 V overdrive for matching, Vdsat 0.25 V at ss, 0 C
XMN2  turn  turn  VSS  VSS sky130_fd_pr__nfet_01v8     w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ unit 2 of 2

* cutoff trim, 1 MHz range
xdac VDD VSS IREF turn PD RANGE RANGEB T4 T3 T2 T1 T0 T4B T3B T2B T1B T0B trim_dac

* outputs, two units a leg (1:1 with the turnaround diode)
XMO1A IB1   turn  VSS  VSS sky130_fd_pr__nfet_01v8     w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ long L, about 20 Mohm a leg
XMO1B IB1   turn  VSS  VSS sky130_fd_pr__nfet_01v8     w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMO2A IB2   turn  VSS  VSS sky130_fd_pr__nfet_01v8     w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMO2B IB2   turn  VSS  VSS sky130_fd_pr__nfet_01v8     w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMO3A IB3   turn  VSS  VSS sky130_fd_pr__nfet_01v8     w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMO3B IB3   turn  VSS  VSS sky130_fd_pr__nfet_01v8     w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMO4A IB4   turn  VSS  VSS sky130_fd_pr__nfet_01v8     w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMO4B IB4   turn  VSS  VSS sky130_fd_pr__nfet_01v8     w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* power-down pulls
XMPR  IREF  PDB   VDD  VDD sky130_fd_pr__pfet_01v8     w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ diode and turnaround off
XMPT  turn  PD    VSS  VSS sky130_fd_pr__nfet_01v8     w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ every leg off

.ends bias
