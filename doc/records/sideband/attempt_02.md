# Supply sidebands, attempt 2

The project row sideband holds the larger supply sideband of a 100 mV peak
differential tone at 200 kHz with 10 mV of 100 kHz ripple on VDD, 1 MHz
range, at -66 dBc or less (`signoff sim signoff/sassafras_biquad.toml
sideband --corner C`). Attempts 4 to 13 each ran a copy of the cells of
attempt 3 with one change.

Change: the beta mirror, the common-mode sources and the CMFB loads at 16/4 um, with the DDA tails at 1.03 um.

Result: The cmfb bench read 52.0 degrees at ff, 70 C, under the 55 degrees of cmfb_pm. Not kept.

Design notes: Supply ripple moved the gain at 1.62 V.
