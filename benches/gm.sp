* gm: one gm_cell, DC sweep of the differential input over +-150 mV, outputs held at VCM

* supply and common mode
vdd vdd 0 {vdd}
vcm vcmsrc 0 1.25
rvcm vcmsrc vcm 1k

* I0 from the bench: an nfet_01v8 mirror sinks it out of IB
iref vdd ibd 2.93u
xmrd ibd ibd 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmro ib ibd 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* differential input through 1 kohm a side
vd d 0 0
ep srcp vcmsrc d 0 0.5
en srcn vcmsrc d 0 -0.5
rinp srcp inp 1k
rinn srcn inn 1k

* outputs held at the common mode through ammeters
vop outp vcmsrc 0
von outn vcmsrc 0

xdut vdd 0 inp inn outp outn vcm ib cm cm 0 vdd gm_cell

* tight tolerances, since the figure is the derivative of the sweep
.option reltol=1e-7 abstol=1e-15 vntol=1e-10

.control
dc vd -0.15 0.15 0.001
write gm.raw i(vop) i(von)
let shift_t = v(inp) - v(xdut.xota.tsp)
let shift_c = v(inp) - v(xdut.xota.csp)
let exc_t = (vecmax(shift_t) - vecmin(shift_t)) * 1000
let exc_c = (vecmax(shift_c) - vecmin(shift_c)) * 1000
echo "tail_shift_excursion_mv = $&exc_t"
echo "corr_shift_excursion_mv = $&exc_c"
.endc
.end
