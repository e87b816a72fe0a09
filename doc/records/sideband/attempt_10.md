# Supply sidebands, attempt 10

The project row sideband holds the larger supply sideband of a 100 mV peak
differential tone at 200 kHz with 10 mV of 100 kHz ripple on VDD, 1 MHz
range, at -66 dBc or less (`signoff sim signoff/sassafras_biquad.toml
sideband --corner C`). Attempts 4 to 13 each ran a copy of the cells of
attempt 3 with one change.

Change: the alpha mirror at 12/6 um.

Result: -67.2 dBc on the schematic at ss, 70 C.

Design notes: Supply sidebands on the extracted core.
