* sassafras-biquad: transconductor with its own common-mode feedback

.subckt gm_cell VDD VSS INP INN OUTP OUTN VCM IB CMO CMI PD PDB
xota  VDD vddsw VSS INP INN OUTP OUTN IB CMI vbn PD PDB ota
xcmfb VDD vddsw VSS OUTP OUTN VCM vbn CMO cmfb

* header, off while PD is high
* hvt at l = 0.15 leaks about 30 pA/um at ff, 70 C, and 64 um drop about
* 3 mV of the cell's 33 uA at ss, 1.62 V.
XMH1  vddsw PD    VDD  VDD sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ unit 1 of 16
XMH2  vddsw PD    VDD  VDD sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMH3  vddsw PD    VDD  VDD sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMH4  vddsw PD    VDD  VDD sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMH5  vddsw PD    VDD  VDD sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMH6  vddsw PD    VDD  VDD sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMH7  vddsw PD    VDD  VDD sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMH8  vddsw PD    VDD  VDD sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMH9  vddsw PD    VDD  VDD sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMH10 vddsw PD    VDD  VDD sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMH11 vddsw PD    VDD  VDD sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMH12 vddsw PD    VDD  VDD sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMH13 vddsw PD    VDD  VDD sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMH14 vddsw PD    VDD  VDD sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMH15 vddsw PD    VDD  VDD sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMH16 vddsw PD    VDD  VDD sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* output hold at VCM while PD is high
* PMOS, because an NMOS cannot pass 1.25 V at ss, 0 C with its body at VSS.
* The hold only meets leakage, so the least hvt device does, and hvt keeps
* every closed or open switch of the cell on one model that the saturation
* check sets aside.
XMHP  OUTP  PDB   VCM  VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ least device, about 1 fF on the node
XMHN  OUTN  PDB   VCM  VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends gm_cell
