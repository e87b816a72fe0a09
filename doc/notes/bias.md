# Design notes: bias layout

1. **Via1 at a narrow drop.** The first drawing failed Magic's via.5a rule
   at 952 places: a drain or source drop of 0.23 um, the width of the
   generator's contact strip, leaves the 0.26 um via1 without the 0.03 um of
   metal1 beyond it in either direction. Each via1 now sits on a metal1 pad
   of 0.26 by 0.32 um.
2. **The reference switch stood above the top row.** Its 8 um finger in the
   top PMOS row, lifted a well space clear of the row below, added 7 um to
   the height of the whole cell. It now stands at the end of the switch row,
   where its own n-well reaches up beside the PMOS rows, and the lowest PMOS
   tap strip reaches the right VDD column on metal2 across it. The cell went
   from 60.9 to 54.0 um high.
3. **The sat benches judged the extracted switches.** The benches set the
   reference switch and the DAC switches aside by name (.xbias.xmrs. and
   .xsw), and the extraction renumbers them, so the sat bench at tt read
   -774 mV on an off DAC switch. meas.sat now also takes SCOPE:MODEL:W:L,
   which sets aside the devices under SCOPE of that model and size. It needs
   w and l in the listings (show m : vds vdsat vgs id w l). With them, the
   extracted filter at tt sets aside the same 426 devices as the schematic
   and reads the same 107.03 and 96.30 mV.
