* function: power-up, then a 100 mV peak differential tone at fc/5, 1 MHz range then 250 kHz range

.include ../cells/biquad.spice
.include ../cells/biquad_core.spice

.param range_high=0 ftone=200k tone_start=20u

* supply, common mode and range ramp together
vdd vdd 0 pwl(0 0 10u {vdd})
vcm vcmsrc 0 pwl(0 0 10u 1.25)
rvcm vcmsrc vcm 1k
vrange range 0 pwl(0 0 10u {vdd*range_high})

* IREF sink: 5 uA mirrored by an nfet_01v8 pair
iset 0 dref 5u
xmrd dref dref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmro iref dref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* tone, 50 mV a side, through 1 kohm a side
vsrcp srcp vcmsrc sin(0 50m {ftone} {tone_start})
vsrcn srcn vcmsrc sin(0 -50m {ftone} {tone_start})
rinp srcp inp 1k
rinn srcn inn 1k

* ADC load
cloadp outp 0 2p
cloadn outn 0 2p

* PD low, trim code 16 (T4 high)
xdut vdd 0 inp inn outp outn vcm iref range 0 vdd 0 0 0 0 biquad

* Every node starts at 0 V (uic), as at power-up. Each range keeps the last
* four tone periods, on a uniform grid of 200 points a period, for the
* coherent measurement.
.control
save outp outn srcp srcn
tran 25n 60u 40u 25n uic
linearize v(outp) v(outn) v(srcp) v(srcn)
write function_1m.raw v(outp) v(outn) v(srcp) v(srcn)

alterparam range_high=1
alterparam ftone=50k
alterparam tone_start=60u
reset
tran 100n 180u 100u 100n uic
linearize v(outp) v(outn) v(srcp) v(srcn)
write function_250k.raw v(outp) v(outn) v(srcp) v(srcn)
.endc

.end
