* startup: 10 us VDD ramp, settling of both integrator nodes, 1 MHz range then 250 kHz range

.include ../cells/biquad.spice
.include ../cells/biquad_core.spice

.param range_high=0

* supply, common mode and range ramp together
vdd vdd 0 pwl(0 0 10u {vdd})
vcm vcmsrc 0 pwl(0 0 10u 1.25)
rvcm vcmsrc vcm 1k
vrange range 0 pwl(0 0 10u {vdd*range_high})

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

* Every node starts at 0 V (uic), as at power-up. Samples after the ramp are
* lifted by 10 V so that the IREF minimum covers the ramp alone.
.control
save outp outn iref xdut.xcore.n1p xdut.xcore.n1n
tran 20n 100u 0 20n uic
write startup_1m.raw v(xdut.xcore.n1p) v(xdut.xcore.n1n) v(outp) v(outn)
let ramp_iref = v(iref) + 10 * (time gt 10u)
let iref_min_v = vecmin(ramp_iref)
echo "iref_min_v = $&iref_min_v"

alterparam range_high=1
reset
tran 20n 100u 0 20n uic
write startup_250k.raw v(xdut.xcore.n1p) v(xdut.xcore.n1n) v(outp) v(outn)
let ramp_iref = v(iref) + 10 * (time gt 10u)
let iref_min_v = vecmin(ramp_iref)
echo "iref_min_v = $&iref_min_v"
.endc

.end
