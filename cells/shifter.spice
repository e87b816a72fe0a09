* sassafras-biquad: low-impedance level shift for the squaring sources

* OUT = IN - Vt - Vov(follower at I0/2).
* A flipped voltage follower whose shunt device takes the squaring current.
* GO and GI are the two ends of the shunt gate drive; the transconductor joins
* them, and the shifter bench breaks the loop there.
.subckt shifter VDD VDDSW VSS IN OUT VBP VBN GO GI PD wf=1.25 lf=14
* follower and its bias
XMF   drv   IN   OUT  VSS sky130_fd_pr__nfet_01v8     w={wf} l={lf} ad={0.29*wf} as={0.29*wf} pd={2*wf+0.58} ps={2*wf+0.58} $ K/4 (tail) or K/2 (correction) of its squaring device, for an overdrive of V0 or Vc at I0/2
XMB   drv   VBP  VDDSW VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58      $ I0/2, one unit of the IB diode's two
* level shift, so the follower keeps its Vdsat at ff, 70 C
XML   VDDSW drv  GO   VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ lifts drv by one lvt Vgs above the shunt gate
XMLB  GO    VBN  VSS  VSS sky130_fd_pr__nfet_01v8     w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ I0/4
* shunt
XMS   OUT   GI   VSS  VSS sky130_fd_pr__nfet_01v8     w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58    $ up to 10 uA with Vdsat near 0.1 V, since OUT sits at 0.15 V at ss, 0 C
* loop compensation
XMCAP VSS   drv  VSS  VSS sky130_fd_pr__nfet_01v8     w=11 l=11 ad=3.19 as=3.19 pd=22.58 ps=22.58   $ 1 pF dominant pole on the high-impedance drain; 0.5 pF left 56 deg at -150 mV
* power-down pull on the shunt gate
XMPD  GI    PD   VSS  VSS sky130_fd_pr__nfet_01v8     w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ l = 0.5 keeps its leakage off the I0/4 of XMLB
.ends shifter
