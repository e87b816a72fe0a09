* sassafras-biquad: differential-difference-pair common-mode feedback

.subckt cmfb VDD VSS OUTP OUTN VCM VBN CMO

* sense pair on OUTP
XMA1  sense OUTP  ta   VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ W/L = 2 for weak inversion: the loop gain sets the 5 mV common-mode error
XMA2  CMO   VCM   ta   VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTA  ta    VBN   VSS  VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ I0/4

* sense pair on OUTN
XMB1  sense OUTN  tb   VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB2  CMO   VCM   tb   VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTB  tb    VBN   VSS  VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ I0/4

* loads
XMLS  sense sense VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ matches the CMO diode, so both drains sit alike
XMLO  CMO   CMO   VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 1:1 with each output source, I0/4 at balance

.ends cmfb
