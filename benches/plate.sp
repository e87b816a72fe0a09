* plate: switched bottom plates from 0 V under a 400 mV peak differential tone, 1 MHz range

.include ../cells/biquad.spice
.include ../cells/biquad_core.spice

.param ftone=200k pd_high=0

* supply, common mode, range (1 MHz) and PD
vdd vdd 0 {vdd}
vpd pd 0 {vdd*pd_high}
vcm vcmsrc 0 1.25
rvcm vcmsrc vcm 1k
vrange range 0 0

* IREF sink: 5 uA mirrored by an nfet_01v8 pair
iset 0 dref 5u
xmrd dref dref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmro iref dref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* tone, 200 mV a side, through 1 kohm a side
vsrcp srcp vcmsrc sin(0 200m {ftone})
vsrcn srcn vcmsrc sin(0 -200m {ftone})
rinp srcp inp 1k
rinn srcn inn 1k

* ADC load
cloadp outp 0 2p
cloadn outn 0 2p

* trim code 16 (T4 high)
xdut vdd 0 inp inn outp outn vcm iref range pd vdd 0 0 0 0 biquad

* The plates start at 0 V, as a long power-down or the 250 kHz range leaves
* them, while every other node starts at its operating point.
.ic v(xdut.xcore.xbank1.botp)=0 v(xdut.xcore.xbank1.botn)=0 v(xdut.xcore.xbank2.botp)=0 v(xdut.xcore.xbank2.botn)=0

* The tone at fc/5 drives the output to its full swing, the tone at fc node 1.
* The operating points at the end give the level with PD low and high. The
* plate bias's own supply current is left to the bench of
* signoff/plate_bias.toml, since the devices of an extracted cell carry no
* names to probe.
.control
save xdut.xcore.xbank1.botp xdut.xcore.xbank1.botn xdut.xcore.xbank2.botp xdut.xcore.xbank2.botn xdut.xcore.plate_level
tran 50n 80u
write plate_200k.raw v(xdut.xcore.xbank1.botp) v(xdut.xcore.xbank1.botn) v(xdut.xcore.xbank2.botp) v(xdut.xcore.xbank2.botn) v(xdut.xcore.plate_level)

alterparam ftone=1Meg
reset
tran 50n 80u
write plate_1m.raw v(xdut.xcore.xbank1.botp) v(xdut.xcore.xbank1.botn) v(xdut.xcore.xbank2.botp) v(xdut.xcore.xbank2.botn) v(xdut.xcore.plate_level)

op
let plate_level_mv = v(xdut.xcore.plate_level) * 1e3
echo "plate_level_mv = $&plate_level_mv"

alterparam pd_high=1
reset
op
let plate_level_off_mv = v(xdut.xcore.plate_level) * 1e3
echo "plate_level_off_mv = $&plate_level_off_mv"
.endc

.end
