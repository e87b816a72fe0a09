# THD against amplitude

Written by `make thd-amplitude` from the run folder; do not edit.

## tt

Command: `signoff sim records/model.toml thd_amplitude --corner tt --out build/records/model/thd_amplitude` (exit 0)

    Not a sign-off. Schematic of bias, cap_bank, ctrl, plate_tie, plate_bias; runs in build/records/model/thd_amplitude/spec

No row judges these figures.

THD of the differential output at fc/5 (200 kHz and 50 kHz), in dBc. The model is characterised on the extracted gm_cell at the same corner. The transistor points run the filter with the extracted gm_cell and every other block as a schematic.

| Amplitude (mV peak, differential) | 1 MHz model | 1 MHz extracted | difference | 250 kHz model | 250 kHz extracted | difference |
|---|---|---|---|---|---|---|
| 10 | -108.4 |  |  | -119.0 |  |  |
| 20 | -96.3 |  |  | -106.9 |  |  |
| 50 | -80.3 |  |  | -91.4 |  |  |
| 100 | -67.8 | -67.9 | +0.1 | -79.8 | -79.3 | -0.5 |
| 150 | -59.8 |  |  | -69.5 |  |  |
| 200 | -53.4 | -54.2 | +0.8 | -60.3 | -60.8 | +0.6 |
| 250 | -47.9 |  |  | -53.0 |  |  |
| 300 | -43.2 | -44.4 | +1.2 | -47.5 | -47.7 | +0.2 |
| 350 | -39.3 |  |  | -43.3 |  |  |
| 400 | -36.0 |  |  | -40.3 |  |  |

Model parameters of one gm_cell at this corner: Gm 12.06 uS, a3 0.04156 1/V^2, a5 -3.213 1/V^4, a7 8.769 1/V^6, transcapacitance -25.39 fF, its b2 74.81 1/V^2, its b4 500.6 1/V^4, output conductance 172.8 nS, input capacitance 493.6 fF, its b2 -0.3862 1/V^2, its b4 -1.548 1/V^4, output capacitance 89.77 fF. The model takes the transcapacitance's rise with the input (b2 and b4) but leaves out its value at 0 V, a delay that the cutoff comparison was set without.
