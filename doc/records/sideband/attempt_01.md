# Supply sidebands, attempt 1

The project row sideband holds the larger supply sideband of a 100 mV peak
differential tone at 200 kHz with 10 mV of 100 kHz ripple on VDD, 1 MHz
range, at -66 dBc or less (`signoff sim signoff/sassafras_biquad.toml
sideband --corner C`). Attempts 4 to 13 each ran a copy of the cells of
attempt 3 with one change.

Change: IB diodes and shifter sources at 12/6 um, and the beta mirror, the common-mode sources and the CMFB loads at 8/2 um.

Result: The sidebands met -66 dBc at every corner on the schematic, but the common mode of both nodes settled 12.5 mV above VCM at ff, 70 C, outside the start-up row's 10 mV. Not kept.

Design notes: Supply ripple moved the gain at 1.62 V.
