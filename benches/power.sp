* power: supply power after power-up, quiet input, 1 MHz range

.include ../cells/biquad.spice
.include ../cells/biquad_core.spice

* supply and common mode ramp together, RANGE low
vdd vdd 0 pwl(0 0 10u {vdd})
vcm vcmsrc 0 pwl(0 0 10u 1.25)
rvcm vcmsrc vcm 1k
vrange range 0 0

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

* Every node starts at 0 V (uic), as at power-up. The average runs from 30 us
* to 40 us, long after the 1 MHz range settles. The IREF sink's own 5 uA comes
* from the bench, not from VDD.
.control
save vdd i(vdd)
tran 20n 40u 0 20n uic
let supply = -v(vdd) * i(vdd)
let window = (time ge 30u) * (time le 40u)
let weighted = supply * window
let power_avg = integ(weighted)
let span_avg = integ(window)
let power_uw = power_avg[length(power_avg) - 1] / span_avg[length(span_avg) - 1] * 1e6
echo "power_uw = $&power_uw"
.endc

.end
