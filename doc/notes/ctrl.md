# ctrl layout notes

## Bare via1 squares failed both decks

Vias painted as bare 0.26 um via1 squares left metal1 and metal2 with too
little overlap on two adjacent sides (via.5a and m2.5, 168 Magic and 14
KLayout errors). The script now draws each via1 with sky130::via1_draw, which
widens metal1 east and west and metal2 north and south.

## The n-tap strip reached the n-well edge

In Magic, nsd is the tap diffusion itself, not an implant, so growing the
strip's nsd to the cell edge left it inside the 0.18 um that the n-well must
overlap a tap (diff/tap.10). The strips now start 0.32 um in from each side,
so their nsd keeps 0.2 um to the edge of the well.
