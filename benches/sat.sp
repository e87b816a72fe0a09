* sat: operating points at 0 and +-150 mV differential DC input, device listings for the saturation margin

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

* DC input through 1 kohm a side
vsrcp srcp 0 dc 1.25
vsrcn srcn 0 dc 1.25
rinp srcp inp 1k
rinn srcn inn 1k

* ADC load
cloadp outp 0 2p
cloadn outn 0 2p

* PD low, trim code 16 (T4 high)
xdut vdd 0 inp inn outp outn vcm iref range 0 vdd 0 0 0 0 biquad

.control
* The column form of show cuts device names at 20 characters, so altshow is
* set to list each device in a block of its own under its full name.
set altshow

op
echo "* listing begin" > sat_zero.txt
show m : vds vdsat vgs id w l >> sat_zero.txt
echo "* listing end" >> sat_zero.txt

alter vsrcp dc=1.325
alter vsrcn dc=1.175
op
echo "* listing begin" > sat_pos.txt
show m : vds vdsat vgs id w l >> sat_pos.txt
echo "* listing end" >> sat_pos.txt

alter vsrcp dc=1.175
alter vsrcn dc=1.325
op
echo "* listing begin" > sat_neg.txt
show m : vds vdsat vgs id w l >> sat_neg.txt
echo "* listing end" >> sat_neg.txt
.endc

.end
