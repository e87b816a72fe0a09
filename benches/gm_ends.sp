* gm_ends: one gm_cell on the bias block's current at trim codes 0 and 31, DC sweep of the differential input over +-150 mV, outputs held at VCM

* supply and common mode
vdd vdd 0 {vdd}
vcm vcmsrc 0 1.25
rvcm vcmsrc vcm 1k

* IREF sink: 5 uA mirrored by an nfet_01v8 pair
iset 0 dref 5u
xmrd dref dref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmro iref dref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* PD low, 1 MHz range, trim code
.param code=0
vrange range 0 0
vt4 t4 0 {vdd*floor(code/16)}
vt3 t3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vt2 t2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vt1 t1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vt0 t0 0 {vdd*(code-2*floor(code/2))}

* bias block, IB1 into the cell through an ammeter
xctrl vdd 0 0 range t4 t3 t2 t1 t0 pdb rangeb t4b t3b t2b t1b t0b ctrl
xbias vdd 0 iref ib1 ib2 ib3 ib4 0 pdb range rangeb t4 t3 t2 t1 t0 t4b t3b t2b t1b t0b bias
vib ib ib1 0

* the other legs, each into an IB diode like a gm_cell's
xib2a ib2 ib2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xib2b ib2 ib2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xib3a ib3 ib3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xib3b ib3 ib3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xib4a ib4 ib4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xib4b ib4 ib4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58

* differential input through 1 kohm a side
vd d 0 0
ep srcp vcmsrc d 0 0.5
en srcn vcmsrc d 0 -0.5
rinp srcp inp 1k
rinn srcn inn 1k

* outputs held at the common mode through ammeters
vop outp vcmsrc 0
von outn vcmsrc 0

xdut vdd 0 inp inn outp outn vcm ib cm cm 0 pdb gm_cell

* tight tolerances, since the figure is the derivative of the sweep
.option reltol=1e-7 abstol=1e-15 vntol=1e-10

.control
save i(vop) i(von) i(vib)
dc vd -0.15 0.15 0.001
write gm_code0.raw i(vop) i(von)
let i0 = i(vib)[150] * 1e6
echo "i0_code0_ua = $&i0"

alterparam code=31
reset
dc vd -0.15 0.15 0.001
write gm_code31.raw i(vop) i(von)
let i0 = i(vib)[150] * 1e6
echo "i0_code31_ua = $&i0"
.endc
.end
