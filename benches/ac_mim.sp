* ac_mim: differential response with the MIM plates and node loads varied, 1 MHz range then 250 kHz range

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

* differential input through 1 kohm a side
vsrcp srcp 0 dc 1.25 ac 0.5
vsrcn srcn 0 dc 1.25 ac 0.5 180
rinp srcp inp 1k
rinn srcn inn 1k

* ADC load
cloadp outp 0 2p
cloadn outn 0 2p

* PD low, trim code 16 (T4 high)
xdut vdd 0 inp inn outp outn vcm iref range 0 vdd 0 0 0 0 biquad

* The kit's MIM density and width offset carry a random term, and ngspice
* keeps the first definition of such a parameter, so a later .param cannot
* replace them. Each variant therefore alters the plate capacitors that the
* kit has already sized, from a reset that restores them. The shrink assumes
* square plates, which every bank plate is. Run at typical caps only.
.control
save outp outn srcp srcn

* kit figures at tt: density in F/um^2, width offset in um
let density = 2.00e-15
let density_low = 1.778e-15
let density_high = 2.231e-15
let shrink = 0.15

* known steps for the node capacitance
let step = 100e-15

* every MIM of a bank: fixed, range units and trim units
set plates = ( xcfp xcfn xcsp1 xcsp2 xcsp3 xcsp4 xcsp5 xcsn1 xcsn2 xcsn3 xcsn4 xcsn5 )
set trims = ( xctp0_1 xctp1_1 xctp1_2 xctp2_1 xctp2_2 xctp2_3 xctp2_4 xctp3_1 xctp3_2 xctp3_3 xctp3_4 xctp3_5 xctp3_6 xctp3_7 xctp3_8 xctp4_1 xctp4_2 xctp4_3 xctp4_4 xctp4_5 xctp4_6 xctp4_7 xctp4_8 xctp4_9 xctp4_10 xctp4_11 xctp4_12 xctp4_13 xctp4_14 xctp4_15 xctp4_16 xctn0_1 xctn1_1 xctn1_2 xctn2_1 xctn2_2 xctn2_3 xctn2_4 xctn3_1 xctn3_2 xctn3_3 xctn3_4 xctn3_5 xctn3_6 xctn3_7 xctn3_8 xctn4_1 xctn4_2 xctn4_3 xctn4_4 xctn4_5 xctn4_6 xctn4_7 xctn4_8 xctn4_9 xctn4_10 xctn4_11 xctn4_12 xctn4_13 xctn4_14 xctn4_15 xctn4_16 )
set plates = ( $plates $trims )

foreach range 1m 250k
  if $range eq 250k
    alterparam range_high=1
  end

  * nominal
  reset
  ac dec 50 1k 100Meg
  write mim_nominal_{$range}.raw v(outp) v(outn) v(srcp) v(srcn)

  * node 1, a step on each fixed plate
  reset
  foreach plate xcfp xcfn
    set device = "c.xdut.xcore.xbank1.{$plate}.c1[capacitance]"
    let value = @$device + step
    alter @$device = $&value
  end
  ac dec 50 1k 100Meg
  write mim_node1_{$range}.raw v(outp) v(outn) v(srcp) v(srcn)

  * node 2, a step on each load
  reset
  let value = @cloadp[capacitance] + step
  alter @cloadp[capacitance] = $&value
  alter @cloadn[capacitance] = $&value
  ac dec 50 1k 100Meg
  write mim_node2_{$range}.raw v(outp) v(outn) v(srcp) v(srcn)

  * low density
  reset
  foreach bank xbank1 xbank2
    foreach plate $plates
      set device = "c.xdut.xcore.{$bank}.{$plate}.c1[capacitance]"
      let value = @$device * density_low / density
      alter @$device = $&value
    end
  end
  ac dec 50 1k 100Meg
  write mim_low_{$range}.raw v(outp) v(outn) v(srcp) v(srcn)

  * high density
  reset
  foreach bank xbank1 xbank2
    foreach plate $plates
      set device = "c.xdut.xcore.{$bank}.{$plate}.c1[capacitance]"
      let value = @$device * density_high / density
      alter @$device = $&value
    end
  end
  ac dec 50 1k 100Meg
  write mim_high_{$range}.raw v(outp) v(outn) v(srcp) v(srcn)

  * every plate side shorter
  reset
  foreach bank xbank1 xbank2
    foreach plate $plates
      set device = "c.xdut.xcore.{$bank}.{$plate}.c1[capacitance]"
      let side = sqrt(@$device / density)
      let value = density * (side - shrink) ^ 2
      alter @$device = $&value
    end
  end
  ac dec 50 1k 100Meg
  write mim_shrink_{$range}.raw v(outp) v(outn) v(srcp) v(srcn)
end

* MIM a side on each node, both parts
reset
foreach node 1 2
  set device = "c.xdut.xcore.xbank{$node}.xcfp.c1[capacitance]"
  let fixed_ff = @$device * 1e15
  let switched_ff = 0
  foreach plate xcsp1 xcsp2 xcsp3 xcsp4 xcsp5 xctp0_1 xctp1_1 xctp1_2 xctp2_1 xctp2_2 xctp2_3 xctp2_4 xctp3_1 xctp3_2 xctp3_3 xctp3_4 xctp3_5 xctp3_6 xctp3_7 xctp3_8
    set device = "c.xdut.xcore.xbank{$node}.{$plate}.c1[capacitance]"
    let switched_ff = switched_ff + @$device * 1e15
  end
  echo "mim_node{$node}_fixed_ff = $&fixed_ff"
  echo "mim_node{$node}_switched_ff = $&switched_ff"
end
.endc

.end
