* offset: differential output offset at the operating point, quiet input, 1 MHz range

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

* quiet input through 1 kohm a side
vsrcp srcp 0 1.25
vsrcn srcn 0 1.25
rinp srcp inp 1k
rinn srcn inn 1k

* ADC load
cloadp outp 0 2p
cloadn outn 0 2p

* PD low, trim code 16 (T4 high)
xdut vdd 0 inp inn outp outn vcm iref range 0 vdd 0 0 0 0 biquad

.control
op
let offset_mv = (v(outp) - v(outn)) * 1000
let common_mv = ((v(outp) + v(outn)) / 2 - v(vcm)) * 1000
echo "offset_mv = $&offset_mv"
echo "common_mv = $&common_mv"
.endc

.end
