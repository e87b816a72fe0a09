* wakeup: PD falls after a long power-down, tone at fc/5 on the input, 1 MHz range then 250 kHz range

.include ../cells/biquad.spice
.include ../cells/biquad_core.spice

.param range_high=0 ftone=200k

* supply, common mode and range
vdd vdd 0 {vdd}
vcm vcmsrc 0 1.25
rvcm vcmsrc vcm 1k
vrange range 0 {vdd*range_high}

* PD from the chip's logic, falling at 2 us with a 10 ns edge
vpd pdsrc 0 pwl(0 {vdd} 2u {vdd} 2.01u 0)
rpd pdsrc pd 1k

* IREF sink: 5 uA mirrored by an nfet_01v8 pair
iset 0 dref 5u
xmrd dref dref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmro iref dref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* tone, 50 mV a side, through 1 kohm a side, running through the power-down
vsrcp srcp vcmsrc sin(0 50m {ftone})
vsrcn srcn vcmsrc sin(0 -50m {ftone})
rinp srcp inp 1k
rinn srcn inn 1k

* ADC load
cloadp outp 0 2p
cloadn outn 0 2p

* PD from the source above, trim code 16 (T4 high)
xdut vdd 0 inp inn outp outn vcm iref range pd vdd 0 0 0 0 biquad

* Each run starts from the operating point with PD high, which is the state a
* long power-down leaves (the powerdown bench shows that it does not drift).
* The record ends 60 us after the edge on the 1 MHz range and 140 us on the
* 250 kHz range, and its last four tone periods give the final tone.
.control
save outp outn pd xdut.xcore.n1p xdut.xcore.n1n
tran 25n 62u 0 25n
linearize v(outp) v(outn) v(pd) v(xdut.xcore.n1p) v(xdut.xcore.n1n)
write wakeup_1m.raw v(outp) v(outn) v(pd) v(xdut.xcore.n1p) v(xdut.xcore.n1n)

alterparam range_high=1
alterparam ftone=50k
reset
tran 50n 142u 0 50n
linearize v(outp) v(outn) v(pd) v(xdut.xcore.n1p) v(xdut.xcore.n1n)
write wakeup_250k.raw v(outp) v(outn) v(pd) v(xdut.xcore.n1p) v(xdut.xcore.n1n)
.endc

.end
