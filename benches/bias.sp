* bias: the bias block alone at trim code 16, 1 MHz range, each IB leg into a gm_cell's IB diode

* supply
vdd vdd 0 {vdd}

* IREF sink: 5 uA mirrored by an nfet_01v8 pair
iset 0 dref 5u
xmrd dref dref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmro pin dref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* PD low, 1 MHz range, code 16, with the complements that ctrl drives
vpd pd 0 0
vpdb pdb 0 {vdd}
vrange range 0 0
vrangeb rangeb 0 {vdd}
vt4 t4 0 {vdd}
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0
vt4b t4b 0 0
vt3b t3b 0 {vdd}
vt2b t2b 0 {vdd}
vt1b t1b 0 {vdd}
vt0b t0b 0 {vdd}

xdut vdd 0 pin ib1 ib2 ib3 ib4 pd pdb range rangeb t4 t3 t2 t1 t0 t4b t3b t2b t1b t0b bias

* each leg into two 12/6 pfet_01v8_lvt diode units, as gm_cell's XMBD and XMBD2, through an ammeter
vm1 load1 ib1 0
xl1a load1 load1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xl1b load1 load1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
vm2 load2 ib2 0
xl2a load2 load2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xl2b load2 load2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
vm3 load3 ib3 0
xl3a load3 load3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xl3b load3 load3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
vm4 load4 ib4 0
xl4a load4 load4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xl4b load4 load4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58

* The design value is the 2.93 uA of I0 at code 16 on which the model is characterised.
.control
op
let design = 2.93e-6
let ib1 = i(vm1)
let ib2 = i(vm2)
let ib3 = i(vm3)
let ib4 = i(vm4)
let ua1 = ib1 * 1e6
let ua2 = ib2 * 1e6
let ua3 = ib3 * 1e6
let ua4 = ib4 * 1e6
echo "ib_ua = $&ua1"
echo "ib_ua = $&ua2"
echo "ib_ua = $&ua3"
echo "ib_ua = $&ua4"
let err1 = (ib1 / design - 1) * 100
let err2 = (ib2 / design - 1) * 100
let err3 = (ib3 / design - 1) * 100
let err4 = (ib4 / design - 1) * 100
echo "ib_err_pct = $&err1"
echo "ib_err_pct = $&err2"
echo "ib_err_pct = $&err3"
echo "ib_err_pct = $&err4"
.endc
.end
