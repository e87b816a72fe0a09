* sassafras-biquad: static control pins

.subckt ctrl VDD VSS PD PDB

* power-down, inverted for the PMOS hold switches
XMPN  PDB   PD    VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPP  PDB   PD    VDD  VDD sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58

.ends ctrl
