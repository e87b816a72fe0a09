# THD against amplitude

Written by `make thd-amplitude` from the run folder; do not edit.

## tt

Command: `signoff sim records/model.toml thd_amplitude --corner tt --out build/records/model/thd_amplitude` (exit 0)

    Not a sign-off. Schematic of bias, trim_dac, cap_bank, ctrl, plate_tie and 1 more; runs in build/records/model/thd_amplitude/spec

No row judges these figures.

THD of the differential output at fc/5 (200 kHz and 50 kHz), in dBc. The model is characterised on the extracted gm_cell at the same corner. The transistor points run the filter with the extracted gm_cell and every other block as a schematic.

| Amplitude (mV peak, differential) | 1 MHz model | 1 MHz extracted | difference | 250 kHz model | 250 kHz extracted | difference |
|---|---|---|---|---|---|---|
| 10 | -110.5 |  |  | -121.3 |  |  |
| 20 | -98.4 |  |  | -109.2 |  |  |
| 50 | -82.3 |  |  | -93.7 |  |  |
| 100 | -69.6 | -65.4 | -4.2 | -81.7 | -82.5 | +0.8 |
| 150 | -61.3 |  |  | -71.4 |  |  |
| 200 | -54.7 | -57.3 | +2.6 | -62.2 | -63.4 | +1.2 |
| 250 | -49.0 |  |  | -55.0 |  |  |
| 300 | -44.1 | -47.3 | +3.2 | -49.3 | -49.6 | +0.3 |
| 350 | -39.9 |  |  | -44.9 |  |  |
| 400 | -36.2 |  |  | -41.6 |  |  |

Model parameters of one gm_cell at this corner: Gm 12.48 uS, a3 0.03203 1/V^2, a5 -2.453 1/V^4, a7 5.901 1/V^6, transcapacitance -25.33 fF, its b2 61.71 1/V^2, its b4 705.3 1/V^4, output conductance 181.1 nS, input capacitance 492.1 fF, its b2 -0.3524 1/V^2, its b4 -1.616 1/V^4, output capacitance 83.38 fF. The model takes the transcapacitance's rise with the input (b2 and b4) but leaves out its value at 0 V, a delay that the cutoff comparison was set without.
