# Supply sidebands, attempt 3

The project row sideband holds the larger supply sideband of a 100 mV peak
differential tone at 200 kHz with 10 mV of 100 kHz ripple on VDD, 1 MHz
range, at -66 dBc or less (`signoff sim signoff/sassafras_biquad.toml
sideband --corner C`). Attempts 4 to 13 each ran a copy of the cells of
attempt 3 with one change.

Change: the beta mirror alone at 16/4 um, the common-mode sources and CMFB loads back at 8/2 um.

Result: -68.0 dBc on the schematic at ss, 70 C; on the extracted core the same design later read -63.9 dBc at ss, 70 C. Kept, and the design since.

Design notes: Supply ripple moved the gain at 1.62 V, and Supply sidebands on the extracted core.
