* noise_spectrum: differential output noise density, 10 Hz to 10 MHz, 1 MHz range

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

* differential input through 1 kohm a side, one source between the sides
vsrcn srcn 0 1.25
vid srcp srcn dc 0 ac 1
rinp srcp inp 1k
rinn srcn inn 1k

* ADC load
cloadp outp 0 2p
cloadn outn 0 2p

* PD low, trim code 16 (T4 high)
xdut vdd 0 inp inn outp outn vcm iref range 0 vdd 0 0 0 0 biquad

* The first run is kept for its spectrum, which noise leaves in the plot
* noise1. The second covers the noise row's band and gives its total.
.control
noise v(outp,outn) vid dec 50 10 10Meg
setplot noise1
write noise_1m.raw onoise_spectrum

noise v(outp,outn) vid dec 50 10 2Meg
let onoise_uvrms = onoise_total * 1e6
echo "onoise_uvrms = $&onoise_uvrms"
.endc

.end
