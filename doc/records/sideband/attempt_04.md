# Supply sidebands, attempt 4

The project row sideband holds the larger supply sideband of a 100 mV peak
differential tone at 200 kHz with 10 mV of 100 kHz ripple on VDD, 1 MHz
range, at -66 dBc or less (`signoff sim signoff/sassafras_biquad.toml
sideband --corner C`). Attempts 4 to 13 each ran a copy of the cells of
attempt 3 with one change.

Change: the beta mirror at 24/6 um.

Result: -68.2 dBc on the schematic at ss, 70 C, against -67.2 dBc for the design of attempt 3 in the same run; least cmfb_pm 69.9 degrees.

Design notes: Supply sidebands on the extracted core.
