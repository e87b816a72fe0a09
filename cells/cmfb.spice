* sassafras-biquad: differential-difference-pair common-mode feedback

.subckt cmfb VDD VDDSW VSS OUTP OUTN VCM VBN CMO

* sense pair on OUTP
XMA1  sense OUTP  ta   VSS sky130_fd_pr__nfet_01v8 w=0.5 l=6 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ W/L = 1/12 in strong inversion, so the node 1 loop crosses low enough for its margin at ff, 0 C
XMA2  CMO   VCM   ta   VSS sky130_fd_pr__nfet_01v8 w=0.5 l=6 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMTA  ta    VBN   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.97 l=4 ad=0.281 as=0.281 pd=2.52 ps=2.52  $ 3 % under I0/4 with the narrow input-pair units, so the output sources meet the pair's current with the outputs at VCM

* sense pair on OUTN
XMB1  sense OUTN  tb   VSS sky130_fd_pr__nfet_01v8 w=0.5 l=6 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMB2  CMO   VCM   tb   VSS sky130_fd_pr__nfet_01v8 w=0.5 l=6 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMTB  tb    VBN   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.97 l=4 ad=0.281 as=0.281 pd=2.52 ps=2.52  $ matches XMTA

* loads
XMLS  sense sense VDDSW VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ matches the CMO diode, so both drains sit alike
XMLO  CMO   CMO   VDDSW VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 1:1 with each output source, I0/4 at balance

.ends cmfb
