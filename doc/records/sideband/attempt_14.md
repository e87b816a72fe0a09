# Supply sidebands, attempt 14

The project row sideband holds the larger supply sideband of a 100 mV peak
differential tone at 200 kHz with 10 mV of 100 kHz ripple on VDD, 1 MHz
range, at -66 dBc or less (`signoff sim signoff/sassafras_biquad.toml
sideband --corner C`). Attempts 4 to 13 each ran a copy of the cells of
attempt 3 with one change.

Change: gm_cell redrawn mirror-symmetric about its axis, with its power-down header.

Result: -63.9 dBc at ss, 70 C and -65.1 dBc at ss, 0 C on the extracted core, as before the redraw. With the trim and the plate level in place (code 16, 2.93 uA of I0) the full sign-off run reads -64.8 dBc at ss, 70 C and -66.2 dBc at ss, 0 C.

Design notes: The drawn core was not mirror-symmetric, and Supply sidebands on the extracted core.
