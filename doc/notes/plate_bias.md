# plate_bias layout notes

## Replica units 0.2 um apart

The four replica units are turned a quarter turn so that they fit the
height of a row. At 0.2 um apart the poly of one unit's gate pad came within
0.21 um of the next unit's gate end (poly.2). They now sit 0.25 um apart.

## Tap strips 0.3 um above the gate pads

With the keeper rows 1.51 um apart, each n-well tap strip sat 0.3 um above
the gate pads of the row below, which is enough for metal1 but not for the
gate contacts' poly licon to the tap diffusion (licon.14) or for local
interconnect (li.3), about 5,000 errors along every row. The rows are now
1.62 um apart.

## Replicas over the n row's gate pads

The replica units first sat 0.06 um above the n row's poly, and the gate
contacts of the sink units came within 0.19 um of the replicas' diffusion
(licon.14). The replicas moved up by 0.05 um. That lifted the BIAS line on
metal2 along their tops, so the PD via stack above XMS now sits 0.36 um
above its pad, clear of that line below and of the next tap strip above.

## Device probes and skips by name

The plate bench summed the currents of XMS and XMK1 by name, and the
saturation benches set XMK, XMLK and XMLS aside by name. The extraction
numbers its devices (X0, X1, ...), so with plate_bias extracted the plate
bench stopped on "no such device or model name
m.xdut.xcore.xplate.xms..." and the saturation margin read -717 mV at tt,
on XMK1.
The plate bench now prints the level only, and the block's own supply
current comes from the bench of signoff/plate_bias.toml. The saturation
benches need a skip by model and size.
