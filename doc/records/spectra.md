# Long output spectra

Written by `make spectra` from the run folder; do not edit.

## tt

Command: `signoff sim records/model.toml spectra --corner tt --out build/records/model/spectra` (exit 0)

    Not a sign-off. Schematic of bias, cap_bank, ctrl, plate_tie, plate_bias; runs in build/records/model/spectra/spec

No row judges these figures.

65536 points a record, coherent, no window. Each tone is 100 mV peak differential; the two tones sit 12 bins apart around fc/5. Devices are silent in a transient, so the noise is a seeded source in series with INP, shaped to the input-referred density that the model's own .noise gives on that range. SNDR counts every bin up to Nyquist; the noise density is the mean from 10 kHz to the nominal cutoff, without the tones and their products up to the ninth order. THD and IM3 here include the noise that falls in their bins, so they read higher than the noiseless THD-against-amplitude record.

| Record | Range | SNDR (dB) | THD or IM3 (dBc) | noise (nV/rtHz) |
|---|---|---|---|---|
| one tone | 1 MHz | 49.5 | -66.5 (THD) | 202 |
| two tone | 1 MHz | 50.9 | -69.2 (IM3) | 196 |
| one tone | 250 kHz | 54.0 | -76.2 (THD) | 226 |
| two tone | 250 kHz | 56.1 | -72.2 (IM3) | 221 |

The model's .noise integrates to 228 uVrms on the 1 MHz range and 142 uVrms on the 250 kHz range, at the differential output from 10 Hz to 2 MHz.

Model parameters of one gm_cell at this corner: Gm 12.06 uS, a3 0.04156 1/V^2, a5 -3.213 1/V^4, a7 8.769 1/V^6, transcapacitance -25.39 fF, its b2 74.81 1/V^2, its b4 500.6 1/V^4, output conductance 172.8 nS, input capacitance 493.6 fF, its b2 -0.3862 1/V^2, its b4 -1.548 1/V^4, output capacitance 89.77 fF. The model takes the transcapacitance's rise with the input (b2 and b4) but leaves out its value at 0 V, a delay that the cutoff comparison was set without.
