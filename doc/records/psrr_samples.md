# PSRR under mismatch

Written by `make psrr-samples` from the tables and values that signoff sim leaves; do not edit.

Every drawn leaf (the four gm_cells, both banks, the bias, ctrl and plate_bias) runs from its extracted layout, and the wires of the top as the estimates of cells/wires.spice. The psrr bench prints the 1 MHz range first, and the yield table takes the figures of each sample in that order.

## Corner choice: five corners, 20 samples

Command: `signoff sim signoff/sassafras_biquad.toml psrr --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 20 -j 7 --out build/records/psrr_samples/corners` (exit 0)

    psrr tt mismatch: psrr_db=66.947..88.202(sigma 4.42)
    psrr ss_cold mismatch: psrr_db=55.146..112.99(sigma 9.39)
    psrr ss_hot mismatch: psrr_db=55.064..82.044(sigma 6.23)
    psrr ff_cold mismatch: psrr_db=70.671..89.305(sigma 4.63)
    psrr ff_hot mismatch: psrr_db=69.697..95.73(sigma 5.16)
    Not a sign-off. Schematic of wires; runs in build/records/psrr_samples/corners/spec

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| differential PSRR from VDD at 100 kHz, both ranges | at least 40 | 75.638 | dB | ff_hot | 75.638 | 91.756 | met on the schematic |
| differential PSRR from VDD at 100 kHz under mismatch, both ranges, every sample | at least 40 | 55.064 | dB | ss_hot sample 14 | 55.064 | 112.99 | met on the schematic |
| differential PSRR from VDD at 100 kHz under mismatch (stretch) | at least 50 | 55.064 | dB | ss_hot sample 14 | 55.064 | 112.99 | met on the schematic (stretch) |

The least figure of this run is 55.064 dB, at ss_hot sample 14, so the long runs are at tt and ss_hot.

## tt, 200 samples

Command: `signoff sim signoff/sassafras_biquad.toml psrr --corner tt --samples 200 -j 7 --out build/records/psrr_samples/tt` (exit 0)

    psrr tt mismatch: psrr_db=62.769..100.15(sigma 5.54)
    Not a sign-off. Schematic of wires; runs in build/records/psrr_samples/tt/spec

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| differential PSRR from VDD at 100 kHz, both ranges | at least 40 | 76.049 | dB | tt | 76.049 | 91.05 | met on the schematic |
| differential PSRR from VDD at 100 kHz under mismatch, both ranges, every sample | at least 40 | 62.769 | dB | tt sample 113 | 62.769 | 100.15 | met on the schematic |
| differential PSRR from VDD at 100 kHz under mismatch (stretch) | at least 50 | 62.769 | dB | tt sample 113 | 62.769 | 100.15 | met on the schematic (stretch) |

## ss_hot, 200 samples

Command: `signoff sim signoff/sassafras_biquad.toml psrr --corner ss_hot --samples 200 -j 7 --out build/records/psrr_samples/ss_hot` (exit 0)

    psrr ss_hot mismatch: psrr_db=51.513..91.682(sigma 6.71)
    Not a sign-off. Schematic of wires; runs in build/records/psrr_samples/ss_hot/spec

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| differential PSRR from VDD at 100 kHz, both ranges | at least 40 | 75.933 | dB | ss_hot | 75.933 | 89.702 | met on the schematic |
| differential PSRR from VDD at 100 kHz under mismatch, both ranges, every sample | at least 40 | 51.513 | dB | ss_hot sample 113 | 51.513 | 91.682 | met on the schematic |
| differential PSRR from VDD at 100 kHz under mismatch (stretch) | at least 50 | 51.513 | dB | ss_hot sample 113 | 51.513 | 91.682 | met on the schematic (stretch) |

## Yield

Command: `python3 -m meas.psrr_yield build/records/psrr_samples/tt/spec/values.csv build/records/psrr_samples/ss_hot/spec/values.csv --samples 200 --limits 40,50 --csv doc/records/psrr_samples.csv` (exit 0)

| Corner | Range | Samples | Yield at 40 dB | Yield at 50 dB | Least (dB) | Its sample | Mean (dB) | Sigma (dB) | Greatest (dB) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1 MHz | 200 | 200/200 (100.0 %) | 200/200 (100.0 %) | 62.77 | 113 | 72.74 | 4.67 | 90.95 |
| tt | 250 kHz | 200 | 200/200 (100.0 %) | 200/200 (100.0 %) | 64.61 | 113 | 76.01 | 5.86 | 100.15 |
| ss_hot | 1 MHz | 200 | 200/200 (100.0 %) | 200/200 (100.0 %) | 51.51 | 113 | 64.75 | 6.77 | 91.68 |
| ss_hot | 250 kHz | 200 | 200/200 (100.0 %) | 200/200 (100.0 %) | 51.53 | 111 | 64.36 | 6.67 | 90.81 |
