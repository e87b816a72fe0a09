* range_change_powerup: power-up on the 1 MHz range, RANGE up to 250 kHz at 60 us, then back down

.include ../cells/biquad.spice
.include ../cells/biquad_core.spice

.param t_up=60u t_down=200u t_edge=10n

* supply and common mode ramp together
vdd vdd 0 pwl(0 0 10u {vdd})
vcm vcmsrc 0 pwl(0 0 10u 1.25)
rvcm vcmsrc vcm 1k

* RANGE from a logic driver, 10 ns edges through 1 kohm
vrange rangesrc 0 pwl(0 0 {t_up} 0 {t_up+t_edge} {vdd} {t_down} {vdd} {t_down+t_edge} 0)
rrange rangesrc range 1k

* IREF sink: 5 uA mirrored by an nfet_01v8 pair
iset 0 dref 5u
xmrd dref dref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmro iref dref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* quiet input through 1 kohm a side
vsrcp srcp vcmsrc 0
vsrcn srcn vcmsrc 0
rinp srcp inp 1k
rinn srcn inn 1k

* ADC load
cloadp outp 0 2p
cloadn outn 0 2p

* PD low, trim code 16 (T4 high)
xdut vdd 0 inp inn outp outn vcm iref range 0 vdd 0 0 0 0 biquad

* Every node starts at 0 V (uic), as at power-up. The switched plates ride up
* with their nodes, and their ties pull them down far more slowly than the
* record lasts, so RANGE rises at 60 us with the largest step that the banks
* can give. RANGE falls at 200 us and the record ends 100 us later.
.control
save range outp outn xdut.xcore.n1p xdut.xcore.n1n xdut.xcore.xbank1.botp xdut.xcore.xbank2.botp
tran 20n 300u 0 20n uic
write range_change.raw v(range) v(xdut.xcore.n1p) v(xdut.xcore.n1n) v(outp) v(outn)
meas tran bottom1_v find v(xdut.xcore.xbank1.botp) at=59u
meas tran bottom2_v find v(xdut.xcore.xbank2.botp) at=59u
.endc

.end
