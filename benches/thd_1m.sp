* thd_1m: 100 mV peak differential at 200 kHz (fc/5), 1 MHz range, coherent record of the output

.include ../cells/biquad.spice
.include ../cells/biquad_core.spice

* supply, common mode and range (1 MHz)
vdd vdd 0 {vdd}
vcm vcmsrc 0 1.25
rvcm vcmsrc vcm 1k
vrange range 0 0

* IREF sink: 5 uA mirrored by an nfet_01v8 pair
iset 0 dref 5u
xmrd dref dref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmro iref dref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* tone, 50 mV a side, through 1 kohm a side
vsrcp srcp 0 dc 1.25 sin(1.25 50m 200k)
vsrcn srcn 0 dc 1.25 sin(1.25 -50m 200k)
rinp srcp inp 1k
rinn srcn inn 1k

* ADC load
cloadp outp 0 2p
cloadn outn 0 2p

* PD low, trim code 16 (T4 high)
xdut vdd 0 inp inn outp outn vcm iref range 0 vdd 0 0 0 0 biquad

* Two periods settle from the operating point, then eight periods are kept on
* a grid of 256 points a period. The tolerances are tight so that harmonics
* near -80 dBc stand above the integration error.
.control
option reltol=1e-6 vntol=1e-8 abstol=1e-13
save outp outn
tran 19.53125n 50u 10u 19.53125n
linearize v(outp) v(outn)
write thd.raw v(outp) v(outn)
.endc

.end
