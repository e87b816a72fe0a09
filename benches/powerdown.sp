* powerdown: supply current with PD high from the start, inputs at VCM, IREF sink on

.include ../cells/biquad.spice
.include ../cells/biquad_core.spice

* supply, common mode and range (1 MHz)
vdd vdd 0 {vdd}
vcm vcmsrc 0 1.25
vcmmeter vcmsrc vcmfeed 0
rvcm vcmfeed vcm 1k
vrange range 0 0

* PD high from the chip's logic
vpd pdsrc 0 {vdd}
rpd pdsrc pd 1k

* IREF sink: 5 uA mirrored by an nfet_01v8 pair
iset 0 dref 5u
xmrd dref dref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmro iref dref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* inputs at VCM through 1 kohm a side
vsrcp srcp vcmsrc 0
vsrcn srcn vcmsrc 0
rinp srcp inp 1k
rinn srcn inn 1k

* ADC load
cloadp outp 0 2p
cloadn outn 0 2p

* PD high, trim code 16 (T4 high)
xdut vdd 0 inp inn outp outn vcm iref range pd vdd 0 0 0 0 biquad

* The run starts from the operating point with PD high, which is the state a
* long power-down leaves. Nodes that only leakage defines would need
* milliseconds to get there from a ramp. The first and last microseconds are
* both printed, so a start that was not settled shows as a difference between
* them, and the figure is the average of the last 10 us.
.control
save vdd i(vdd) i(vcmmeter) iref
tran 10n 20u
let idd = -i(vdd)
let first = time le 1u
let last = time ge 19u
let window = time ge 10u
let span_first = integ(first)
let span_last = integ(last)
let span = integ(window)
let sum_first = integ(idd * first)
let sum_last = integ(idd * last)
let sum = integ(idd * window)
let sum_vcm = integ(-i(vcmmeter) * window)
let end = length(time) - 1
let idd_na = sum[end] / span[end] * 1e9
let vcm_pin_na = sum_vcm[end] / span[end] * 1e9
let idd_first_us_na = sum_first[end] / span_first[end] * 1e9
let idd_last_us_na = sum_last[end] / span_last[end] * 1e9
let iref_pin_v = v(iref)[end]
echo "idd_na = $&idd_na"
echo "vcm_pin_na = $&vcm_pin_na"
echo "idd_first_us_na = $&idd_first_us_na"
echo "idd_last_us_na = $&idd_last_us_na"
echo "iref_pin_v = $&iref_pin_v"
.endc

.end
