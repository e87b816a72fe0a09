* ac: differential response of the filter, 1 MHz range then 250 kHz range

.include ../cells/biquad.spice
.include ../cells/biquad_core.spice

.param range_high=0

* supply, common mode and range
vdd vdd 0 {vdd}
vcm vcmsrc 0 1.25
rvcm vcmsrc vcm 1k
vrange range 0 {vdd*range_high}

* IREF sink: 5 uA mirrored by an nfet_01v8 pair
iset 0 dref 5u
xmrd dref dref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmro iref dref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* differential input through 1 kohm a side
vsrcp srcp 0 dc 1.25 ac 0.5
vsrcn srcn 0 dc 1.25 ac 0.5 180
rinp srcp inp 1k
rinn srcn inn 1k

* ADC load
cloadp outp 0 2p
cloadn outn 0 2p

* PD low, trim code 16 (T4 high)
xdut vdd 0 inp inn outp outn vcm iref range 0 vdd 0 0 0 0 biquad

.control
save outp outn srcp srcn
ac dec 50 1k 100Meg
write ac_1m.raw v(outp) v(outn) v(srcp) v(srcn)

alterparam range_high=1
reset
ac dec 50 1k 100Meg
write ac_250k.raw v(outp) v(outn) v(srcp) v(srcn)
.endc

.end
