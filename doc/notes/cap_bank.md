# cap_bank layout notes

## Floating plates load the 1 MHz range

With RANGE low every switched plate floats, so whatever loads it, and
whatever loads the top plates, adds to the integrating node. The first
drawing read 466.6 fF (cap_bank1) and 410.7 fF (cap_bank2) a side in the
model bench at tt, against 252.5 and 138.8 fF on the schematic with its
estimates, and took the 1 MHz cutoff at tt from 985 to 898 kHz. The largest
shares in the extraction are the plates' own metal3 to substrate, the
top-plate buses and joiners over open substrate, the coupling of the two
joiners, and the metal2 lanes that run 0.1 um beside plates of the other side
in the 1.7 um gaps. The cell widths are at their limits, so the lanes cannot
move further from the plates.

## Joiners 0.4 um apart

The TOPP and TOPN joiners ran side by side on metal3, 0.4 um apart, across
the whole cell. That put 11.4 fF between the top plates of cap_bank1 and
11.6 fF in cap_bank2, which counts twice in differential mode. The joiners
now sit 2.4 um apart, which leaves 7.8 and 6.8 fF and makes each bank 2 um
taller.

## Top strip's metal3 raised along the whole width

The ring's metal3 was raised 0.6 um above the top strip along the whole width
for the strip's ties, and faced the lower joiner at 0.7 um. It is now raised
only in pads at the ties.

## Narrower top-plate buses

Buses 0.3 um wide instead of 0.5 um failed LVS in both banks. The via3 box at
each joiner shrinks with the bus, and at 0.22 um the kit's via3 generator drew
no contact, so the gap buses lost their joiners. The buses stay 0.5 um wide.
