# PSRR under mismatch

Written by `make psrr-samples` from the tables and values that signoff sim leaves; do not edit.

All four gm_cells run from the extracted layout, and bias and cap_bank as schematics. The psrr bench prints the 1 MHz range first, and the yield table takes the figures of each sample in that order.

## Corner choice: five corners, 20 samples

Command: `signoff sim signoff/sassafras_biquad.toml psrr --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 20 -j 3 --out build/records/psrr_samples/corners` (exit 0)

    psrr tt mismatch: psrr_db=60.589..66.432(sigma 1.47)
    psrr ss_cold mismatch: psrr_db=51.516..66.495(sigma 3.67)
    psrr ss_hot mismatch: psrr_db=51.357..68.657(sigma 4.05)
    psrr ff_cold mismatch: psrr_db=63.243..67.654(sigma 1.09)
    psrr ff_hot mismatch: psrr_db=62.359..66.232(sigma 0.98)
    Not a sign-off. Schematic of bias, cap_bank; runs in build/records/psrr_samples/corners/spec

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| differential PSRR from VDD at 100 kHz, both ranges | at least 40 | 63.94 | dB | ss_hot | 63.94 | 66.911 | met on the schematic |
| differential PSRR from VDD at 100 kHz under mismatch, both ranges, every sample | at least 40 | 51.357 | dB | ss_hot sample 2 | 51.357 | 68.657 | met on the schematic |
| differential PSRR from VDD at 100 kHz under mismatch (stretch) | at least 50 | 51.357 | dB | ss_hot sample 2 | 51.357 | 68.657 | met on the schematic (stretch) |

The least figure of this run is 51.3568 dB, at ss_hot sample 2, so the long runs are at tt and ss_hot.

## tt, 200 samples

Command: `signoff sim signoff/sassafras_biquad.toml psrr --corner tt --samples 200 -j 3 --out build/records/psrr_samples/tt` (exit 0)

    psrr tt mismatch: psrr_db=60.525..69.174(sigma 1.55)
    Not a sign-off. Schematic of bias, cap_bank; runs in build/records/psrr_samples/tt/spec

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| differential PSRR from VDD at 100 kHz, both ranges | at least 40 | 65.425 | dB | tt | 65.425 | 65.971 | met on the schematic |
| differential PSRR from VDD at 100 kHz under mismatch, both ranges, every sample | at least 40 | 60.525 | dB | tt sample 88 | 60.525 | 69.174 | met on the schematic |
| differential PSRR from VDD at 100 kHz under mismatch (stretch) | at least 50 | 60.525 | dB | tt sample 88 | 60.525 | 69.174 | met on the schematic (stretch) |

## ss_hot, 200 samples

Command: `signoff sim signoff/sassafras_biquad.toml psrr --corner ss_hot --samples 200 -j 3 --out build/records/psrr_samples/ss_hot` (exit 0)

    psrr ss_hot mismatch: psrr_db=49.605..74.286(sigma 3.95)
    Not a sign-off. Schematic of bias, cap_bank; runs in build/records/psrr_samples/ss_hot/spec

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| differential PSRR from VDD at 100 kHz, both ranges | at least 40 | 63.94 | dB | ss_hot | 63.94 | 64.716 | met on the schematic |
| differential PSRR from VDD at 100 kHz under mismatch, both ranges, every sample | at least 40 | 49.605 | dB | ss_hot sample 26 | 49.605 | 74.286 | met on the schematic |
| differential PSRR from VDD at 100 kHz under mismatch (stretch) | at least 50 | 49.605 | dB | ss_hot sample 26 | 49.605 | 74.286 | missed on the schematic (stretch) |

## Yield

Command: `python3 -m meas.psrr_yield build/records/psrr_samples/tt/spec/values.csv build/records/psrr_samples/ss_hot/spec/values.csv --samples 200 --limits 40,50 --csv doc/records/psrr_samples.csv` (exit 0)

| Corner | Range | Samples | Yield at 40 dB | Yield at 50 dB | Least (dB) | Its sample | Mean (dB) | Sigma (dB) | Greatest (dB) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1 MHz | 200 | 200/200 (100.0 %) | 200/200 (100.0 %) | 60.59 | 2 | 65.39 | 1.54 | 69.17 |
| tt | 250 kHz | 200 | 200/200 (100.0 %) | 200/200 (100.0 %) | 60.53 | 88 | 64.78 | 1.51 | 68.37 |
| ss_hot | 1 MHz | 200 | 200/200 (100.0 %) | 199/200 (99.5 %) | 49.61 | 26 | 61.11 | 3.70 | 66.93 |
| ss_hot | 250 kHz | 200 | 200/200 (100.0 %) | 200/200 (100.0 %) | 50.18 | 26 | 60.65 | 4.17 | 74.29 |
