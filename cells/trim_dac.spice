* sassafras-biquad: cutoff trim of the 1 MHz range, a current DAC on the turnaround diode

.subckt trim_dac VDD VSS IREF TURN PD RANGE RANGEB T4 T3 T2 T1 T0 T4B T3B T2B T1B T0B

* reference unit
XSWPD fsrc  PD    VDD  VDD sky130_fd_pr__pfet_01v8    w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ header, open while PD is high
XMF   dacn  IREF  fsrc VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ one unit of the reference diode
XSWPL dacn  PD    VSS  VSS sky130_fd_pr__nfet_01v8    w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ holds every DAC gate low while PD is high

* divider diode
* Each DAC unit mirrors a twelfth of the reference unit, about 38 nA or
* 1/76 of I0 at code 16, so a code step moves the 1 MHz cutoff by about 0.7 %.
XMD1  dacn  dacn  VSS  VSS sky130_fd_pr__nfet_01v8    w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ the turnaround diode's unit, so that a DAC unit matches it
XMD2  dacn  dacn  VSS  VSS sky130_fd_pr__nfet_01v8    w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD3  dacn  dacn  VSS  VSS sky130_fd_pr__nfet_01v8    w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD4  dacn  dacn  VSS  VSS sky130_fd_pr__nfet_01v8    w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD5  dacn  dacn  VSS  VSS sky130_fd_pr__nfet_01v8    w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD6  dacn  dacn  VSS  VSS sky130_fd_pr__nfet_01v8    w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD7  dacn  dacn  VSS  VSS sky130_fd_pr__nfet_01v8    w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD8  dacn  dacn  VSS  VSS sky130_fd_pr__nfet_01v8    w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD9  dacn  dacn  VSS  VSS sky130_fd_pr__nfet_01v8    w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD10 dacn  dacn  VSS  VSS sky130_fd_pr__nfet_01v8    w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD11 dacn  dacn  VSS  VSS sky130_fd_pr__nfet_01v8    w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD12 dacn  dacn  VSS  VSS sky130_fd_pr__nfet_01v8    w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* fixed units
* Code 16 draws 15 switched and 5 fixed units, 20/12 of a reference unit, from
* the two extra turnaround units, which leaves 2.93 uA of I0 at tt.
XMUF1  TURN  dacn  VSS  VSS sky130_fd_pr__nfet_01v8    w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ a DAC unit
XMUF2  TURN  dacn  VSS  VSS sky130_fd_pr__nfet_01v8    w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMUF3  TURN  dacn  VSS  VSS sky130_fd_pr__nfet_01v8    w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMUF4  TURN  dacn  VSS  VSS sky130_fd_pr__nfet_01v8    w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMUF5  TURN  dacn  VSS  VSS sky130_fd_pr__nfet_01v8    w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* switched units, 2^k on bit k
* A bit draws its current out of TURN when its gates sit on dacn and is off
* when they are pulled to VSS. Bits 3 to 0 are on while T<k> is low or RANGE
* is high, bit 4 only while T4 and RANGE are both low, so the 250 kHz range
* always sees the current of code 16. An off unit keeps its drain on TURN
* and stays a saturated device to the sat bench.

* bit 0
XMU0_1  TURN  gate0 VSS  VSS sky130_fd_pr__nfet_01v8    w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ a DAC unit
XSW0R   dacn  RANGE  gate0 VSS sky130_fd_pr__nfet_01v8    w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ l = 1 keeps the leakage of an open switch far under a unit's 41 nA
XSW0T   dacn  T0B    gate0 VSS sky130_fd_pr__nfet_01v8    w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSW0OR  gate0 RANGEB off0  VSS sky130_fd_pr__nfet_01v8    w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSW0OT  off0  T0     VSS   VSS sky130_fd_pr__nfet_01v8    w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit 1
XMU1_1  TURN  gate1 VSS  VSS sky130_fd_pr__nfet_01v8    w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU1_2  TURN  gate1 VSS  VSS sky130_fd_pr__nfet_01v8    w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSW1R   dacn  RANGE  gate1 VSS sky130_fd_pr__nfet_01v8    w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSW1T   dacn  T1B    gate1 VSS sky130_fd_pr__nfet_01v8    w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSW1OR  gate1 RANGEB off1  VSS sky130_fd_pr__nfet_01v8    w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSW1OT  off1  T1     VSS   VSS sky130_fd_pr__nfet_01v8    w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit 2
XMU2_1  TURN  gate2 VSS  VSS sky130_fd_pr__nfet_01v8    w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU2_2  TURN  gate2 VSS  VSS sky130_fd_pr__nfet_01v8    w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU2_3  TURN  gate2 VSS  VSS sky130_fd_pr__nfet_01v8    w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU2_4  TURN  gate2 VSS  VSS sky130_fd_pr__nfet_01v8    w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSW2R   dacn  RANGE  gate2 VSS sky130_fd_pr__nfet_01v8    w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSW2T   dacn  T2B    gate2 VSS sky130_fd_pr__nfet_01v8    w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSW2OR  gate2 RANGEB off2  VSS sky130_fd_pr__nfet_01v8    w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSW2OT  off2  T2     VSS   VSS sky130_fd_pr__nfet_01v8    w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit 3
XMU3_1  TURN  gate3 VSS  VSS sky130_fd_pr__nfet_01v8    w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU3_2  TURN  gate3 VSS  VSS sky130_fd_pr__nfet_01v8    w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU3_3  TURN  gate3 VSS  VSS sky130_fd_pr__nfet_01v8    w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU3_4  TURN  gate3 VSS  VSS sky130_fd_pr__nfet_01v8    w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU3_5  TURN  gate3 VSS  VSS sky130_fd_pr__nfet_01v8    w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU3_6  TURN  gate3 VSS  VSS sky130_fd_pr__nfet_01v8    w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU3_7  TURN  gate3 VSS  VSS sky130_fd_pr__nfet_01v8    w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU3_8  TURN  gate3 VSS  VSS sky130_fd_pr__nfet_01v8    w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSW3R   dacn  RANGE  gate3 VSS sky130_fd_pr__nfet_01v8    w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSW3T   dacn  T3B    gate3 VSS sky130_fd_pr__nfet_01v8    w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSW3OR  gate3 RANGEB off3  VSS sky130_fd_pr__nfet_01v8    w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSW3OT  off3  T3     VSS   VSS sky130_fd_pr__nfet_01v8    w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit 4
XMU4_1  TURN  gate4 VSS  VSS sky130_fd_pr__nfet_01v8    w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU4_2  TURN  gate4 VSS  VSS sky130_fd_pr__nfet_01v8    w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU4_3  TURN  gate4 VSS  VSS sky130_fd_pr__nfet_01v8    w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU4_4  TURN  gate4 VSS  VSS sky130_fd_pr__nfet_01v8    w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU4_5  TURN  gate4 VSS  VSS sky130_fd_pr__nfet_01v8    w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU4_6  TURN  gate4 VSS  VSS sky130_fd_pr__nfet_01v8    w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU4_7  TURN  gate4 VSS  VSS sky130_fd_pr__nfet_01v8    w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU4_8  TURN  gate4 VSS  VSS sky130_fd_pr__nfet_01v8    w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU4_9  TURN  gate4 VSS  VSS sky130_fd_pr__nfet_01v8    w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU4_10 TURN  gate4 VSS  VSS sky130_fd_pr__nfet_01v8    w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU4_11 TURN  gate4 VSS  VSS sky130_fd_pr__nfet_01v8    w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU4_12 TURN  gate4 VSS  VSS sky130_fd_pr__nfet_01v8    w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU4_13 TURN  gate4 VSS  VSS sky130_fd_pr__nfet_01v8    w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU4_14 TURN  gate4 VSS  VSS sky130_fd_pr__nfet_01v8    w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU4_15 TURN  gate4 VSS  VSS sky130_fd_pr__nfet_01v8    w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU4_16 TURN  gate4 VSS  VSS sky130_fd_pr__nfet_01v8    w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSW4R   dacn  RANGEB on4   VSS sky130_fd_pr__nfet_01v8    w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSW4T   on4   T4B    gate4 VSS sky130_fd_pr__nfet_01v8    w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSW4OR  gate4 RANGE  VSS   VSS sky130_fd_pr__nfet_01v8    w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSW4OT  gate4 T4     VSS   VSS sky130_fd_pr__nfet_01v8    w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends trim_dac
