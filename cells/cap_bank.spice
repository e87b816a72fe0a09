* sassafras-biquad: range capacitor bank, one integrating node

* Five switched units a side keep each MIM under the 30 um side that the
* kit's generator allows, even for the 7.9 pF of node 2. The parameters are
* the plate sizes of one unit.
.subckt cap_bank TOPP TOPN RANGE LEVEL BIAS VSS wfixed=14.28 lfixed=14.28 wswitched=20.39 lswitched=20.39

* fixed part
xcfp TOPP VSS sky130_fd_pr__cap_mim_m3_1 w={wfixed} l={lfixed}  $ the node's fixed share, set by the instance
xcfn TOPN VSS sky130_fd_pr__cap_mim_m3_1 w={wfixed} l={lfixed}

* switched part, positive side
xcsp1 TOPP botp sky130_fd_pr__cap_mim_m3_1 w={wswitched} l={lswitched}  $ a fifth of 3 times the node's 1 MHz capacitance
xcsp2 TOPP botp sky130_fd_pr__cap_mim_m3_1 w={wswitched} l={lswitched}
xcsp3 TOPP botp sky130_fd_pr__cap_mim_m3_1 w={wswitched} l={lswitched}
xcsp4 TOPP botp sky130_fd_pr__cap_mim_m3_1 w={wswitched} l={lswitched}
xcsp5 TOPP botp sky130_fd_pr__cap_mim_m3_1 w={wswitched} l={lswitched}

* switched part, negative side
xcsn1 TOPN botn sky130_fd_pr__cap_mim_m3_1 w={wswitched} l={lswitched}
xcsn2 TOPN botn sky130_fd_pr__cap_mim_m3_1 w={wswitched} l={lswitched}
xcsn3 TOPN botn sky130_fd_pr__cap_mim_m3_1 w={wswitched} l={lswitched}
xcsn4 TOPN botn sky130_fd_pr__cap_mim_m3_1 w={wswitched} l={lswitched}
xcsn5 TOPN botn sky130_fd_pr__cap_mim_m3_1 w={wswitched} l={lswitched}

* bottom-plate parasitics
* The kit's MIM model has none, so we add metal3 to substrate for five units
* (12.37 aF/um^2 over the plate with 0.14 um enclosure, 40.99 aF/um fringe).
cest_botp botp VSS {5*(12.37e-18*(wswitched+0.28)*(lswitched+0.28) + 40.99e-18*2*(wswitched+lswitched+0.56))} $ bottom-plate estimate
cest_botn botn VSS {5*(12.37e-18*(wswitched+0.28)*(lswitched+0.28) + 40.99e-18*2*(wswitched+lswitched+0.56))} $ bottom-plate estimate

* range switches
XMSP  botp  RANGE VSS  VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ W/L = 8, about 530 ohm at ss, 0 C, 1.62 V
XMSN  botn  RANGE VSS  VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ matches XMSP

* plate ties
* On the 1 MHz range each switched plate rests at LEVEL, so the node's swing
* never takes the switch's drain below VSS.
xtiep botp LEVEL BIAS VSS plate_tie
xtien botn LEVEL BIAS VSS plate_tie

.ends cap_bank
