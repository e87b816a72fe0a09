* sassafras-biquad: range capacitor bank of node 1 (n1p, n1n)
* Written by cells/cap_bank.py; edit the script, not this file.
* Drawn by layout/cap_bank1.tcl (layout/cap_bank.tcl). The bottom plates' capacitance
* to the substrate is in the extraction, which the filter simulates, so this
* schematic carries none.
.subckt cap_bank1 TOPP TOPN RANGE T4B T3B T2B T1B T0B LEVEL BIAS VSS

* fixed part
xcfp TOPP VSS sky130_fd_pr__cap_mim_m3_1 w=6.3 l=6.3  $ the node's fixed share
xcfn TOPN VSS sky130_fd_pr__cap_mim_m3_1 w=6.3 l=6.3

* range units, positive side
xcsp1 TOPP botp sky130_fd_pr__cap_mim_m3_1 w=17.78 l=17.78  $ a fifth of 3 times the node's 1 MHz capacitance, less the 15 trim units of code 16
xcsp2 TOPP botp sky130_fd_pr__cap_mim_m3_1 w=17.78 l=17.78
xcsp3 TOPP botp sky130_fd_pr__cap_mim_m3_1 w=17.78 l=17.78
xcsp4 TOPP botp sky130_fd_pr__cap_mim_m3_1 w=17.78 l=17.78
xcsp5 TOPP botp sky130_fd_pr__cap_mim_m3_1 w=17.78 l=17.78
XMSP  botp  RANGE VSS  VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ W/L = 8, about 530 ohm at ss, 0 C, 1.62 V
xtiep botp LEVEL BIAS VSS plate_tie

* range units, negative side
xcsn1 TOPN botn sky130_fd_pr__cap_mim_m3_1 w=17.78 l=17.78
xcsn2 TOPN botn sky130_fd_pr__cap_mim_m3_1 w=17.78 l=17.78
xcsn3 TOPN botn sky130_fd_pr__cap_mim_m3_1 w=17.78 l=17.78
xcsn4 TOPN botn sky130_fd_pr__cap_mim_m3_1 w=17.78 l=17.78
xcsn5 TOPN botn sky130_fd_pr__cap_mim_m3_1 w=17.78 l=17.78
XMSN  botn  RANGE VSS  VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtien botn LEVEL BIAS VSS plate_tie

* trim units, 250 kHz range
* Bit k is 2^k units a side, connected when RANGE is high and T<k> is
* low, so a higher code leaves less capacitance on the node. Every unit
* has its own RANGE switch and code switch in series, so that the switch
* capacitance left on an open bit scales with its weight like the plates.
* Each switched plate takes a tie to LEVEL, which keeps the switches'
* junctions reverse-biased while the plate floats.

* trim bit 0, positive side
xctp0_1  TOPP trimp0 sky130_fd_pr__cap_mim_m3_1 w=5.64 l=5.64  $ 1.2 % of the node's 250 kHz capacitance
XMRTp0_1  trimp0  RANGE  trimp0s_1  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ W/L = 1, about 10 kohm for the pair at ss, 0 C, 1.62 V, a zero above 100 MHz
XMCTp0_1  trimp0s_1  T0B    VSS        VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtiep0 trimp0 LEVEL BIAS VSS plate_tie

* trim bit 1, positive side
xctp1_1  TOPP trimp1 sky130_fd_pr__cap_mim_m3_1 w=5.64 l=5.64
xctp1_2  TOPP trimp1 sky130_fd_pr__cap_mim_m3_1 w=5.64 l=5.64
XMRTp1_1  trimp1  RANGE  trimp1s_1  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMCTp1_1  trimp1s_1  T1B    VSS        VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMRTp1_2  trimp1  RANGE  trimp1s_2  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMCTp1_2  trimp1s_2  T1B    VSS        VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtiep1 trimp1 LEVEL BIAS VSS plate_tie

* trim bit 2, positive side
xctp2_1  TOPP trimp2 sky130_fd_pr__cap_mim_m3_1 w=5.64 l=5.64
xctp2_2  TOPP trimp2 sky130_fd_pr__cap_mim_m3_1 w=5.64 l=5.64
xctp2_3  TOPP trimp2 sky130_fd_pr__cap_mim_m3_1 w=5.64 l=5.64
xctp2_4  TOPP trimp2 sky130_fd_pr__cap_mim_m3_1 w=5.64 l=5.64
XMRTp2_1  trimp2  RANGE  trimp2s_1  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMCTp2_1  trimp2s_1  T2B    VSS        VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMRTp2_2  trimp2  RANGE  trimp2s_2  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMCTp2_2  trimp2s_2  T2B    VSS        VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMRTp2_3  trimp2  RANGE  trimp2s_3  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMCTp2_3  trimp2s_3  T2B    VSS        VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMRTp2_4  trimp2  RANGE  trimp2s_4  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMCTp2_4  trimp2s_4  T2B    VSS        VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtiep2 trimp2 LEVEL BIAS VSS plate_tie

* trim bit 3, positive side
xctp3_1  TOPP trimp3 sky130_fd_pr__cap_mim_m3_1 w=5.64 l=5.64
xctp3_2  TOPP trimp3 sky130_fd_pr__cap_mim_m3_1 w=5.64 l=5.64
xctp3_3  TOPP trimp3 sky130_fd_pr__cap_mim_m3_1 w=5.64 l=5.64
xctp3_4  TOPP trimp3 sky130_fd_pr__cap_mim_m3_1 w=5.64 l=5.64
xctp3_5  TOPP trimp3 sky130_fd_pr__cap_mim_m3_1 w=5.64 l=5.64
xctp3_6  TOPP trimp3 sky130_fd_pr__cap_mim_m3_1 w=5.64 l=5.64
xctp3_7  TOPP trimp3 sky130_fd_pr__cap_mim_m3_1 w=5.64 l=5.64
xctp3_8  TOPP trimp3 sky130_fd_pr__cap_mim_m3_1 w=5.64 l=5.64
XMRTp3_1  trimp3  RANGE  trimp3s_1  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMCTp3_1  trimp3s_1  T3B    VSS        VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMRTp3_2  trimp3  RANGE  trimp3s_2  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMCTp3_2  trimp3s_2  T3B    VSS        VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMRTp3_3  trimp3  RANGE  trimp3s_3  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMCTp3_3  trimp3s_3  T3B    VSS        VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMRTp3_4  trimp3  RANGE  trimp3s_4  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMCTp3_4  trimp3s_4  T3B    VSS        VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMRTp3_5  trimp3  RANGE  trimp3s_5  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMCTp3_5  trimp3s_5  T3B    VSS        VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMRTp3_6  trimp3  RANGE  trimp3s_6  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMCTp3_6  trimp3s_6  T3B    VSS        VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMRTp3_7  trimp3  RANGE  trimp3s_7  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMCTp3_7  trimp3s_7  T3B    VSS        VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMRTp3_8  trimp3  RANGE  trimp3s_8  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMCTp3_8  trimp3s_8  T3B    VSS        VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtiep3 trimp3 LEVEL BIAS VSS plate_tie

* trim bit 4, positive side
xctp4_1  TOPP trimp4 sky130_fd_pr__cap_mim_m3_1 w=5.64 l=5.64
xctp4_2  TOPP trimp4 sky130_fd_pr__cap_mim_m3_1 w=5.64 l=5.64
xctp4_3  TOPP trimp4 sky130_fd_pr__cap_mim_m3_1 w=5.64 l=5.64
xctp4_4  TOPP trimp4 sky130_fd_pr__cap_mim_m3_1 w=5.64 l=5.64
xctp4_5  TOPP trimp4 sky130_fd_pr__cap_mim_m3_1 w=5.64 l=5.64
xctp4_6  TOPP trimp4 sky130_fd_pr__cap_mim_m3_1 w=5.64 l=5.64
xctp4_7  TOPP trimp4 sky130_fd_pr__cap_mim_m3_1 w=5.64 l=5.64
xctp4_8  TOPP trimp4 sky130_fd_pr__cap_mim_m3_1 w=5.64 l=5.64
xctp4_9  TOPP trimp4 sky130_fd_pr__cap_mim_m3_1 w=5.64 l=5.64
xctp4_10 TOPP trimp4 sky130_fd_pr__cap_mim_m3_1 w=5.64 l=5.64
xctp4_11 TOPP trimp4 sky130_fd_pr__cap_mim_m3_1 w=5.64 l=5.64
xctp4_12 TOPP trimp4 sky130_fd_pr__cap_mim_m3_1 w=5.64 l=5.64
xctp4_13 TOPP trimp4 sky130_fd_pr__cap_mim_m3_1 w=5.64 l=5.64
xctp4_14 TOPP trimp4 sky130_fd_pr__cap_mim_m3_1 w=5.64 l=5.64
xctp4_15 TOPP trimp4 sky130_fd_pr__cap_mim_m3_1 w=5.64 l=5.64
xctp4_16 TOPP trimp4 sky130_fd_pr__cap_mim_m3_1 w=5.64 l=5.64
XMRTp4_1  trimp4  RANGE  trimp4s_1  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMCTp4_1  trimp4s_1  T4B    VSS        VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMRTp4_2  trimp4  RANGE  trimp4s_2  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMCTp4_2  trimp4s_2  T4B    VSS        VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMRTp4_3  trimp4  RANGE  trimp4s_3  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMCTp4_3  trimp4s_3  T4B    VSS        VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMRTp4_4  trimp4  RANGE  trimp4s_4  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMCTp4_4  trimp4s_4  T4B    VSS        VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMRTp4_5  trimp4  RANGE  trimp4s_5  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMCTp4_5  trimp4s_5  T4B    VSS        VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMRTp4_6  trimp4  RANGE  trimp4s_6  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMCTp4_6  trimp4s_6  T4B    VSS        VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMRTp4_7  trimp4  RANGE  trimp4s_7  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMCTp4_7  trimp4s_7  T4B    VSS        VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMRTp4_8  trimp4  RANGE  trimp4s_8  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMCTp4_8  trimp4s_8  T4B    VSS        VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMRTp4_9  trimp4  RANGE  trimp4s_9  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMCTp4_9  trimp4s_9  T4B    VSS        VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMRTp4_10 trimp4  RANGE  trimp4s_10 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMCTp4_10 trimp4s_10 T4B    VSS        VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMRTp4_11 trimp4  RANGE  trimp4s_11 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMCTp4_11 trimp4s_11 T4B    VSS        VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMRTp4_12 trimp4  RANGE  trimp4s_12 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMCTp4_12 trimp4s_12 T4B    VSS        VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMRTp4_13 trimp4  RANGE  trimp4s_13 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMCTp4_13 trimp4s_13 T4B    VSS        VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMRTp4_14 trimp4  RANGE  trimp4s_14 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMCTp4_14 trimp4s_14 T4B    VSS        VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMRTp4_15 trimp4  RANGE  trimp4s_15 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMCTp4_15 trimp4s_15 T4B    VSS        VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMRTp4_16 trimp4  RANGE  trimp4s_16 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMCTp4_16 trimp4s_16 T4B    VSS        VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtiep4 trimp4 LEVEL BIAS VSS plate_tie

* trim bit 0, negative side
xctn0_1  TOPN trimn0 sky130_fd_pr__cap_mim_m3_1 w=5.64 l=5.64
XMRTn0_1  trimn0  RANGE  trimn0s_1  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMCTn0_1  trimn0s_1  T0B    VSS        VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtien0 trimn0 LEVEL BIAS VSS plate_tie

* trim bit 1, negative side
xctn1_1  TOPN trimn1 sky130_fd_pr__cap_mim_m3_1 w=5.64 l=5.64
xctn1_2  TOPN trimn1 sky130_fd_pr__cap_mim_m3_1 w=5.64 l=5.64
XMRTn1_1  trimn1  RANGE  trimn1s_1  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMCTn1_1  trimn1s_1  T1B    VSS        VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMRTn1_2  trimn1  RANGE  trimn1s_2  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMCTn1_2  trimn1s_2  T1B    VSS        VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtien1 trimn1 LEVEL BIAS VSS plate_tie

* trim bit 2, negative side
xctn2_1  TOPN trimn2 sky130_fd_pr__cap_mim_m3_1 w=5.64 l=5.64
xctn2_2  TOPN trimn2 sky130_fd_pr__cap_mim_m3_1 w=5.64 l=5.64
xctn2_3  TOPN trimn2 sky130_fd_pr__cap_mim_m3_1 w=5.64 l=5.64
xctn2_4  TOPN trimn2 sky130_fd_pr__cap_mim_m3_1 w=5.64 l=5.64
XMRTn2_1  trimn2  RANGE  trimn2s_1  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMCTn2_1  trimn2s_1  T2B    VSS        VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMRTn2_2  trimn2  RANGE  trimn2s_2  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMCTn2_2  trimn2s_2  T2B    VSS        VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMRTn2_3  trimn2  RANGE  trimn2s_3  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMCTn2_3  trimn2s_3  T2B    VSS        VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMRTn2_4  trimn2  RANGE  trimn2s_4  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMCTn2_4  trimn2s_4  T2B    VSS        VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtien2 trimn2 LEVEL BIAS VSS plate_tie

* trim bit 3, negative side
xctn3_1  TOPN trimn3 sky130_fd_pr__cap_mim_m3_1 w=5.64 l=5.64
xctn3_2  TOPN trimn3 sky130_fd_pr__cap_mim_m3_1 w=5.64 l=5.64
xctn3_3  TOPN trimn3 sky130_fd_pr__cap_mim_m3_1 w=5.64 l=5.64
xctn3_4  TOPN trimn3 sky130_fd_pr__cap_mim_m3_1 w=5.64 l=5.64
xctn3_5  TOPN trimn3 sky130_fd_pr__cap_mim_m3_1 w=5.64 l=5.64
xctn3_6  TOPN trimn3 sky130_fd_pr__cap_mim_m3_1 w=5.64 l=5.64
xctn3_7  TOPN trimn3 sky130_fd_pr__cap_mim_m3_1 w=5.64 l=5.64
xctn3_8  TOPN trimn3 sky130_fd_pr__cap_mim_m3_1 w=5.64 l=5.64
XMRTn3_1  trimn3  RANGE  trimn3s_1  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMCTn3_1  trimn3s_1  T3B    VSS        VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMRTn3_2  trimn3  RANGE  trimn3s_2  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMCTn3_2  trimn3s_2  T3B    VSS        VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMRTn3_3  trimn3  RANGE  trimn3s_3  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMCTn3_3  trimn3s_3  T3B    VSS        VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMRTn3_4  trimn3  RANGE  trimn3s_4  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMCTn3_4  trimn3s_4  T3B    VSS        VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMRTn3_5  trimn3  RANGE  trimn3s_5  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMCTn3_5  trimn3s_5  T3B    VSS        VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMRTn3_6  trimn3  RANGE  trimn3s_6  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMCTn3_6  trimn3s_6  T3B    VSS        VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMRTn3_7  trimn3  RANGE  trimn3s_7  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMCTn3_7  trimn3s_7  T3B    VSS        VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMRTn3_8  trimn3  RANGE  trimn3s_8  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMCTn3_8  trimn3s_8  T3B    VSS        VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtien3 trimn3 LEVEL BIAS VSS plate_tie

* trim bit 4, negative side
xctn4_1  TOPN trimn4 sky130_fd_pr__cap_mim_m3_1 w=5.64 l=5.64
xctn4_2  TOPN trimn4 sky130_fd_pr__cap_mim_m3_1 w=5.64 l=5.64
xctn4_3  TOPN trimn4 sky130_fd_pr__cap_mim_m3_1 w=5.64 l=5.64
xctn4_4  TOPN trimn4 sky130_fd_pr__cap_mim_m3_1 w=5.64 l=5.64
xctn4_5  TOPN trimn4 sky130_fd_pr__cap_mim_m3_1 w=5.64 l=5.64
xctn4_6  TOPN trimn4 sky130_fd_pr__cap_mim_m3_1 w=5.64 l=5.64
xctn4_7  TOPN trimn4 sky130_fd_pr__cap_mim_m3_1 w=5.64 l=5.64
xctn4_8  TOPN trimn4 sky130_fd_pr__cap_mim_m3_1 w=5.64 l=5.64
xctn4_9  TOPN trimn4 sky130_fd_pr__cap_mim_m3_1 w=5.64 l=5.64
xctn4_10 TOPN trimn4 sky130_fd_pr__cap_mim_m3_1 w=5.64 l=5.64
xctn4_11 TOPN trimn4 sky130_fd_pr__cap_mim_m3_1 w=5.64 l=5.64
xctn4_12 TOPN trimn4 sky130_fd_pr__cap_mim_m3_1 w=5.64 l=5.64
xctn4_13 TOPN trimn4 sky130_fd_pr__cap_mim_m3_1 w=5.64 l=5.64
xctn4_14 TOPN trimn4 sky130_fd_pr__cap_mim_m3_1 w=5.64 l=5.64
xctn4_15 TOPN trimn4 sky130_fd_pr__cap_mim_m3_1 w=5.64 l=5.64
xctn4_16 TOPN trimn4 sky130_fd_pr__cap_mim_m3_1 w=5.64 l=5.64
XMRTn4_1  trimn4  RANGE  trimn4s_1  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMCTn4_1  trimn4s_1  T4B    VSS        VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMRTn4_2  trimn4  RANGE  trimn4s_2  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMCTn4_2  trimn4s_2  T4B    VSS        VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMRTn4_3  trimn4  RANGE  trimn4s_3  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMCTn4_3  trimn4s_3  T4B    VSS        VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMRTn4_4  trimn4  RANGE  trimn4s_4  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMCTn4_4  trimn4s_4  T4B    VSS        VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMRTn4_5  trimn4  RANGE  trimn4s_5  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMCTn4_5  trimn4s_5  T4B    VSS        VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMRTn4_6  trimn4  RANGE  trimn4s_6  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMCTn4_6  trimn4s_6  T4B    VSS        VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMRTn4_7  trimn4  RANGE  trimn4s_7  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMCTn4_7  trimn4s_7  T4B    VSS        VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMRTn4_8  trimn4  RANGE  trimn4s_8  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMCTn4_8  trimn4s_8  T4B    VSS        VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMRTn4_9  trimn4  RANGE  trimn4s_9  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMCTn4_9  trimn4s_9  T4B    VSS        VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMRTn4_10 trimn4  RANGE  trimn4s_10 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMCTn4_10 trimn4s_10 T4B    VSS        VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMRTn4_11 trimn4  RANGE  trimn4s_11 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMCTn4_11 trimn4s_11 T4B    VSS        VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMRTn4_12 trimn4  RANGE  trimn4s_12 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMCTn4_12 trimn4s_12 T4B    VSS        VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMRTn4_13 trimn4  RANGE  trimn4s_13 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMCTn4_13 trimn4s_13 T4B    VSS        VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMRTn4_14 trimn4  RANGE  trimn4s_14 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMCTn4_14 trimn4s_14 T4B    VSS        VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMRTn4_15 trimn4  RANGE  trimn4s_15 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMCTn4_15 trimn4s_15 T4B    VSS        VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMRTn4_16 trimn4  RANGE  trimn4s_16 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMCTn4_16 trimn4s_16 T4B    VSS        VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtien4 trimn4 LEVEL BIAS VSS plate_tie

.ends cap_bank1
