# PSRR under mismatch

Written by `make psrr-samples` from the tables and values that signoff sim leaves; do not edit.

All four gm_cells run from the extracted layout, and bias and cap_bank as schematics. The psrr bench prints the 1 MHz range first, and the yield table takes the figures of each sample in that order.

## Corner choice: five corners, 20 samples

Command: `signoff sim signoff/sassafras_biquad.toml psrr --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 20 -j 7 --out build/records/psrr_samples/corners` (exit 0)

    psrr tt mismatch: psrr_db=65.628..83.295(sigma 4.34)
    psrr ss_cold mismatch: psrr_db=53.698..85.683(sigma 7.84)
    psrr ss_hot mismatch: psrr_db=54.245..105.37(sigma 10.7)
    psrr ff_cold mismatch: psrr_db=69.854..94.213(sigma 4.74)
    psrr ff_hot mismatch: psrr_db=69.73..86.386(sigma 4.18)
    Not a sign-off. Schematic of ctrl, bias, plate_bias, cap_bank; runs in build/records/psrr_samples/corners/spec

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| differential PSRR from VDD at 100 kHz, both ranges | at least 40 | 106.57 | dB | ss_hot | 106.57 | 109.89 | met on the schematic |
| differential PSRR from VDD at 100 kHz under mismatch, both ranges, every sample | at least 40 | 53.698 | dB | ss_cold sample 1 | 53.698 | 105.37 | met on the schematic |
| differential PSRR from VDD at 100 kHz under mismatch (stretch) | at least 50 | 53.698 | dB | ss_cold sample 1 | 53.698 | 105.37 | met on the schematic (stretch) |

The least figure of this run is 53.6983 dB, at ss_cold sample 1, so the long runs are at tt and ss_cold.

## tt, 200 samples

Command: `signoff sim signoff/sassafras_biquad.toml psrr --corner tt --samples 200 -j 7 --out build/records/psrr_samples/tt` (exit 0)

    psrr tt mismatch: psrr_db=62.742..101.19(sigma 6.1)
    Not a sign-off. Schematic of ctrl, bias, plate_bias, cap_bank; runs in build/records/psrr_samples/tt/spec

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| differential PSRR from VDD at 100 kHz, both ranges | at least 40 | 108.63 | dB | tt | 108.63 | 108.76 | met on the schematic |
| differential PSRR from VDD at 100 kHz under mismatch, both ranges, every sample | at least 40 | 62.742 | dB | tt sample 87 | 62.742 | 101.19 | met on the schematic |
| differential PSRR from VDD at 100 kHz under mismatch (stretch) | at least 50 | 62.742 | dB | tt sample 87 | 62.742 | 101.19 | met on the schematic (stretch) |

## ss_cold, 200 samples

Command: `signoff sim signoff/sassafras_biquad.toml psrr --corner ss_cold --samples 200 -j 7 --out build/records/psrr_samples/ss_cold` (exit 0)

    psrr ss_cold mismatch: psrr_db=52.488..92.386(sigma 7.45)
    Not a sign-off. Schematic of ctrl, bias, plate_bias, cap_bank; runs in build/records/psrr_samples/ss_cold/spec

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| differential PSRR from VDD at 100 kHz, both ranges | at least 40 | 107.38 | dB | ss_cold | 107.38 | 107.84 | met on the schematic |
| differential PSRR from VDD at 100 kHz under mismatch, both ranges, every sample | at least 40 | 52.488 | dB | ss_cold sample 87 | 52.488 | 92.386 | met on the schematic |
| differential PSRR from VDD at 100 kHz under mismatch (stretch) | at least 50 | 52.488 | dB | ss_cold sample 87 | 52.488 | 92.386 | met on the schematic (stretch) |

## Yield

Command: `python3 -m meas.psrr_yield build/records/psrr_samples/tt/spec/values.csv build/records/psrr_samples/ss_cold/spec/values.csv --samples 200 --limits 40,50 --csv doc/records/psrr_samples.csv` (exit 0)

| Corner | Range | Samples | Yield at 40 dB | Yield at 50 dB | Least (dB) | Its sample | Mean (dB) | Sigma (dB) | Greatest (dB) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1 MHz | 200 | 200/200 (100.0 %) | 200/200 (100.0 %) | 62.74 | 87 | 75.34 | 5.83 | 98.90 |
| tt | 250 kHz | 200 | 200/200 (100.0 %) | 200/200 (100.0 %) | 63.96 | 87 | 75.80 | 6.37 | 101.19 |
| ss_cold | 1 MHz | 200 | 200/200 (100.0 %) | 200/200 (100.0 %) | 52.49 | 87 | 64.87 | 7.55 | 92.39 |
| ss_cold | 250 kHz | 200 | 200/200 (100.0 %) | 200/200 (100.0 %) | 52.59 | 87 | 65.34 | 7.36 | 86.89 |
