* psrr: differential response at 100 kHz from VDD and from the input, 1 MHz range then 250 kHz range

.include ../cells/biquad.spice
.include ../cells/biquad_core.spice

.param range_high=0

* supply, common mode and range
vdd vdd 0 dc {vdd} ac 0
vcm vcmsrc 0 dc 1.25 ac 0
rvcm vcmsrc vcm 1k
vrange range 0 {vdd*range_high}

* IREF sink: 5 uA mirrored by an nfet_01v8 pair
iset 0 dref 5u
xmrd dref dref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmro iref dref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* differential input through 1 kohm a side, off until its own run
vsrcp srcp 0 dc 1.25 ac 0
vsrcn srcn 0 dc 1.25 ac 0 180
rinp srcp inp 1k
rinn srcn inn 1k

* ADC load
cloadp outp 0 2p
cloadn outn 0 2p

* PD low, trim code 16 (T4 high)
xdut vdd 0 inp inn outp outn vcm iref range 0 vdd 0 0 0 0 biquad

* Each range runs twice, 1 V of ripple on VDD and then 1 V differential at the
* sources. The reset for the second range also clears the AC magnitudes.
.control
save outp outn

alter vdd acmag=1
ac lin 5 80k 120k
write psrr_1m_vdd.raw v(outp) v(outn)
alter vdd acmag=0
alter vsrcp acmag=0.5
alter vsrcn acmag=0.5
ac lin 5 80k 120k
write psrr_1m_in.raw v(outp) v(outn)

alterparam range_high=1
reset
alter vdd acmag=1
ac lin 5 80k 120k
write psrr_250k_vdd.raw v(outp) v(outn)
alter vdd acmag=0
alter vsrcp acmag=0.5
alter vsrcn acmag=0.5
ac lin 5 80k 120k
write psrr_250k_in.raw v(outp) v(outn)
.endc

.end
