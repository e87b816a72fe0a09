# THD against amplitude

Written by `make thd-amplitude` from the run folder; do not edit.

## tt

Command: `signoff sim records/model.toml thd_amplitude --corner tt --out build/records/model/thd_amplitude` (exit 0)

    Not a sign-off. Schematic of bias, cap_bank; runs in build/records/model/thd_amplitude/spec

No row judges these figures.

THD of the differential output at fc/5 (200 kHz and 50 kHz), in dBc. The model is characterised on the extracted gm_cell at the same corner; the transistor points run the filter with the extracted gm_cell and the schematic bias and cap_bank.

| Amplitude (mV peak, differential) | 1 MHz model | 1 MHz extracted | difference | 250 kHz model | 250 kHz extracted | difference |
|---|---|---|---|---|---|---|
| 10 | -117.9 |  |  | -118.0 |  |  |
| 20 | -105.9 |  |  | -106.0 |  |  |
| 50 | -89.6 |  |  | -89.7 |  |  |
| 100 | -76.2 | -67.2 | -9.0 | -76.3 | -79.3 | +3.0 |
| 150 | -67.2 |  |  | -67.4 |  |  |
| 200 | -60.1 | -53.3 | -6.8 | -60.2 | -60.8 | +0.6 |
| 250 | -54.1 |  |  | -54.3 |  |  |
| 300 | -49.0 | -43.5 | -5.5 | -49.1 | -47.7 | -1.4 |
| 350 | -44.5 |  |  | -44.7 |  |  |
| 400 | -40.6 |  |  | -40.7 |  |  |

Model parameters of one gm_cell at this corner: Gm 12.05 uS, a3 -0.06464 1/V^2, a5 -1.269 1/V^4, output conductance 172.8 nS, input capacitance 493.6 fF, output capacitance 89.77 fF.
