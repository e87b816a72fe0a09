* cmfb: loop gain of the node 1 and node 2 common-mode loops by Tian's probe, 1 MHz range then 250 kHz range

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

* quiet input through 1 kohm a side
vsrcp srcp 0 1.25
vsrcn srcn 0 1.25
rinp srcp inp 1k
rinn srcn inn 1k

* ADC load
cloadp outp 0 2p
cloadn outn 0 2p

* A probe sits in each loop, between the CMFB output and the current-source
* gates. With both of its sources at zero it is a plain wire, so the loop
* that is not measured stays closed.
xdut vdd 0 inp inn outp outn vcm iref range 0 vdd 0 0 0 0 cmo1 cmi1 cmo2 cmi2 biquad_core
vtian1 cmi1 cmo1 dc 0 ac 0
itian1 0 cmi1 dc 0 ac 0
vtian2 cmi2 cmo2 dc 0 ac 0
itian2 0 cmi2 dc 0 ac 0

.control
save cmi1 cmi2 vtian1#branch vtian2#branch

* 1 MHz range, node 1 loop
alter vtian1 acmag=1
ac dec 20 10 1G
write cmfb_n1_1m_v.raw v(cmi1) i(vtian1)
alter vtian1 acmag=0
alter itian1 acmag=1
ac dec 20 10 1G
write cmfb_n1_1m_i.raw v(cmi1) i(vtian1)
alter itian1 acmag=0

* 1 MHz range, node 2 loop
alter vtian2 acmag=1
ac dec 20 10 1G
write cmfb_n2_1m_v.raw v(cmi2) i(vtian2)
alter vtian2 acmag=0
alter itian2 acmag=1
ac dec 20 10 1G
write cmfb_n2_1m_i.raw v(cmi2) i(vtian2)

* 250 kHz range; the reset clears every AC magnitude
alterparam range_high=1
reset

* 250 kHz range, node 1 loop
alter vtian1 acmag=1
ac dec 20 10 1G
write cmfb_n1_250k_v.raw v(cmi1) i(vtian1)
alter vtian1 acmag=0
alter itian1 acmag=1
ac dec 20 10 1G
write cmfb_n1_250k_i.raw v(cmi1) i(vtian1)
alter itian1 acmag=0

* 250 kHz range, node 2 loop
alter vtian2 acmag=1
ac dec 20 10 1G
write cmfb_n2_250k_v.raw v(cmi2) i(vtian2)
alter vtian2 acmag=0
alter itian2 acmag=1
ac dec 20 10 1G
write cmfb_n2_250k_i.raw v(cmi2) i(vtian2)
.endc

.end
