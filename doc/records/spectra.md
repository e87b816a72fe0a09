# Long output spectra

Written by `make spectra` from the run folder; do not edit.

## tt

Command: `signoff sim records/model.toml spectra --corner tt --out build/records/model/spectra` (exit 0)

    Not a sign-off. Schematic of bias, cap_bank; runs in build/records/model/spectra/spec

No row judges these figures.

65536 points a record, coherent, no window. Each tone is 100 mV peak differential; the two tones sit 12 bins apart around fc/5. Devices are silent in a transient, so the noise is a seeded source in series with INP, shaped to the input-referred density that the model's own .noise gives on that range. SNDR counts every bin up to Nyquist; the noise density is the mean from 10 kHz to the nominal cutoff, without the tones and their products up to the ninth order. THD and IM3 here include the noise that falls in their bins, so they read higher than the noiseless THD-against-amplitude record.

| Record | Range | SNDR (dB) | THD or IM3 (dBc) | noise (nV/rtHz) |
|---|---|---|---|---|
| one tone | 1 MHz | 49.5 | -70.9 (THD) | 201 |
| two tone | 1 MHz | 52.2 | -68.7 (IM3) | 195 |
| one tone | 250 kHz | 54.0 | -73.5 (THD) | 227 |
| two tone | 250 kHz | 56.0 | -69.9 (IM3) | 222 |

The model's .noise integrates to 228 uVrms on the 1 MHz range and 142 uVrms on the 250 kHz range, at the differential output from 10 Hz to 2 MHz.

Model parameters of one gm_cell at this corner: Gm 12.05 uS, a3 -0.06464 1/V^2, a5 -1.269 1/V^4, output conductance 172.8 nS, input capacitance 493.6 fF, output capacitance 89.77 fF.
