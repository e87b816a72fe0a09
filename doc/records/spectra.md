# Long output spectra

Written by `make spectra` from the run folder; do not edit.

## tt

Command: `signoff sim records/model.toml spectra --corner tt --out build/records/model/spectra` (exit 0)

    Not a sign-off. Schematic of bias, trim_dac, cap_bank, ctrl, plate_tie and 1 more; runs in build/records/model/spectra/spec

No row judges these figures.

65536 points a record, coherent, no window. Each tone is 100 mV peak differential; the two tones sit 12 bins apart around fc/5. Devices are silent in a transient, so the noise is a seeded source in series with INP, shaped to the input-referred density that the model's own .noise gives on that range. SNDR counts every bin up to Nyquist; the noise density is the mean from 10 kHz to the nominal cutoff, without the tones and their products up to the ninth order. THD and IM3 here include the noise that falls in their bins, so they read higher than the noiseless THD-against-amplitude record.

| Record | Range | SNDR (dB) | THD or IM3 (dBc) | noise (nV/rtHz) |
|---|---|---|---|---|
| one tone | 1 MHz | 49.5 | -67.8 (THD) | 201 |
| two tone | 1 MHz | 51.3 | -70.8 (IM3) | 195 |
| one tone | 250 kHz | 54.0 | -76.9 (THD) | 226 |
| two tone | 250 kHz | 56.4 | -74.0 (IM3) | 222 |

The model's .noise integrates to 228 uVrms on the 1 MHz range and 143 uVrms on the 250 kHz range, at the differential output from 10 Hz to 2 MHz.

Model parameters of one gm_cell at this corner: Gm 12.48 uS, a3 0.03203 1/V^2, a5 -2.453 1/V^4, a7 5.901 1/V^6, transcapacitance -25.33 fF, its b2 61.71 1/V^2, its b4 705.3 1/V^4, output conductance 181.1 nS, input capacitance 492.1 fF, its b2 -0.3524 1/V^2, its b4 -1.616 1/V^4, output capacitance 83.38 fF. The model takes the transcapacitance's rise with the input (b2 and b4) but leaves out its value at 0 V, a delay that the cutoff comparison was set without.
