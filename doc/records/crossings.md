# Crossing corners

Written by `make crossings` from the tables that signoff sim leaves; do not edit.

## x_ss_cold_1v80

Command: `signoff sim records/crossings.toml gm shifter sat ac cmfb startup function --corner x_ss_cold_1v80 -j 6 --out build/records/crossings/x_ss_cold_1v80` (exit 0)

    gm x_ss_cold_1v80: tail_shift_excursion_mv=26.878, corr_shift_excursion_mv=26.224, gm_error_pct=1.7398..1.9946, gm0_us=12.232
    row gm_error, met: 1.99464 % (at most 5) at x_ss_cold_1v80; 2 values from 1.7398 to 1.9946
    Not a sign-off. Schematic of shifter, bias, cap_bank; runs in build/records/crossings/x_ss_cold_1v80/spec

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| in-band gain at fc/5 after power-up, both ranges, typical | at least -1, at most 1 | -0.14489 | dB | x_ss_cold_1v80 | -0.14489 | -0.13306 | met on the schematic |
| in-band gain at fc/5 after power-up, both ranges | at least -1, at most 1 | -0.14489 | dB | x_ss_cold_1v80 | -0.14489 | -0.13306 | met on the schematic |
| cutoff, 1 MHz range, untrimmed, within 35% of nominal | at least 650, at most 1350 | 990.12 | kHz | x_ss_cold_1v80 | 990.12 | 990.12 | met on the schematic |
| cutoff, 250 kHz range, untrimmed, within 35% of nominal | at least 162.5, at most 337.5 | 251.32 | kHz | x_ss_cold_1v80 | 251.32 | 251.32 | met on the schematic |
| transconductor (Gm max - Gm min)/Gm(0) over +-150 mV differential, each output and their difference | at most 5 | 1.9946 | % | x_ss_cold_1v80 | 1.7398 | 1.9946 | met |
| phase margin of each CMFB loop (node 1, where three cells join their CMFB, and node 2), both ranges | at least 55 | 77.354 | deg | x_ss_cold_1v80 | 77.354 | 91.926 | met on the schematic |
| least Vds - Vdsat of every MOS device that is meant to be saturated (bank switches aside), at the operating points with 0 and +-150 mV differential DC input | at least 0 | 97.73 | mV | x_ss_cold_1v80 | 97.73 | 176.84 | met on the schematic |
| time from the end of a 10 us VDD ramp until both integrator nodes sit within 10 mV of VCM in common mode and 5 mV in difference, both ranges | at most 50 | 18.07 | us | x_ss_cold_1v80 | 1.47 | 18.07 | met on the schematic |
| phase margin of a tail-pair and a correction-pair level-shift loop, at 0 and +-150 mV differential input | at least 55 | 71.482 | deg | x_ss_cold_1v80 | 71.482 | 78.313 | met on the schematic |

## x_ff_hot_1v62

Command: `signoff sim records/crossings.toml gm shifter sat ac cmfb startup function --corner x_ff_hot_1v62 -j 6 --out build/records/crossings/x_ff_hot_1v62` (exit 0)

    gm x_ff_hot_1v62: tail_shift_excursion_mv=27.328, corr_shift_excursion_mv=26.379, gm_error_pct=1.4497..2.9364, gm0_us=11.511
    row gm_error, met: 2.93644 % (at most 5) at x_ff_hot_1v62; 2 values from 1.4497 to 2.9364
    Not a sign-off. Schematic of shifter, bias, cap_bank; runs in build/records/crossings/x_ff_hot_1v62/spec

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| in-band gain at fc/5 after power-up, both ranges, typical | at least -1, at most 1 | -0.20342 | dB | x_ff_hot_1v62 | -0.20342 | -0.20154 | met on the schematic |
| in-band gain at fc/5 after power-up, both ranges | at least -1, at most 1 | -0.20342 | dB | x_ff_hot_1v62 | -0.20342 | -0.20154 | met on the schematic |
| cutoff, 1 MHz range, untrimmed, within 35% of nominal | at least 650, at most 1350 | 925.42 | kHz | x_ff_hot_1v62 | 925.42 | 925.42 | met on the schematic |
| cutoff, 250 kHz range, untrimmed, within 35% of nominal | at least 162.5, at most 337.5 | 256.53 | kHz | x_ff_hot_1v62 | 256.53 | 256.53 | met on the schematic |
| transconductor (Gm max - Gm min)/Gm(0) over +-150 mV differential, each output and their difference | at most 5 | 2.9364 | % | x_ff_hot_1v62 | 1.4497 | 2.9364 | met |
| phase margin of each CMFB loop (node 1, where three cells join their CMFB, and node 2), both ranges | at least 55 | 75.121 | deg | x_ff_hot_1v62 | 75.121 | 92.75 | met on the schematic |
| least Vds - Vdsat of every MOS device that is meant to be saturated (bank switches aside), at the operating points with 0 and +-150 mV differential DC input | at least 0 | 112.41 | mV | x_ff_hot_1v62 | 112.41 | 190.86 | met on the schematic |
| time from the end of a 10 us VDD ramp until both integrator nodes sit within 10 mV of VCM in common mode and 5 mV in difference, both ranges | at most 50 | 18.71 | us | x_ff_hot_1v62 | 1.89 | 18.71 | met on the schematic |
| phase margin of a tail-pair and a correction-pair level-shift loop, at 0 and +-150 mV differential input | at least 55 | 71.496 | deg | x_ff_hot_1v62 | 71.496 | 79.225 | met on the schematic |

## x_ss_cold_1v98

Command: `signoff sim records/crossings.toml gm shifter sat ac cmfb startup function --corner x_ss_cold_1v98 -j 6 --out build/records/crossings/x_ss_cold_1v98` (exit 0)

    gm x_ss_cold_1v98: tail_shift_excursion_mv=26.713, corr_shift_excursion_mv=26.133, gm_error_pct=1.8804..2.155, gm0_us=12.39
    row gm_error, met: 2.15504 % (at most 5) at x_ss_cold_1v98; 2 values from 1.8804 to 2.155
    Not a sign-off. Schematic of shifter, bias, cap_bank; runs in build/records/crossings/x_ss_cold_1v98/spec

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| in-band gain at fc/5 after power-up, both ranges, typical | at least -1, at most 1 | -0.13651 | dB | x_ss_cold_1v98 | -0.13651 | -0.11963 | met on the schematic |
| in-band gain at fc/5 after power-up, both ranges | at least -1, at most 1 | -0.13651 | dB | x_ss_cold_1v98 | -0.13651 | -0.11963 | met on the schematic |
| cutoff, 1 MHz range, untrimmed, within 35% of nominal | at least 650, at most 1350 | 1007.8 | kHz | x_ss_cold_1v98 | 1007.8 | 1007.8 | met on the schematic |
| cutoff, 250 kHz range, untrimmed, within 35% of nominal | at least 162.5, at most 337.5 | 234.17 | kHz | x_ss_cold_1v98 | 234.17 | 234.17 | met on the schematic |
| transconductor (Gm max - Gm min)/Gm(0) over +-150 mV differential, each output and their difference | at most 5 | 2.155 | % | x_ss_cold_1v98 | 1.8804 | 2.155 | met |
| phase margin of each CMFB loop (node 1, where three cells join their CMFB, and node 2), both ranges | at least 55 | 77.24 | deg | x_ss_cold_1v98 | 77.24 | 91.722 | met on the schematic |
| least Vds - Vdsat of every MOS device that is meant to be saturated (bank switches aside), at the operating points with 0 and +-150 mV differential DC input | at least 0 | 94.16 | mV | x_ss_cold_1v98 | 94.16 | 173.41 | met on the schematic |
| time from the end of a 10 us VDD ramp until both integrator nodes sit within 10 mV of VCM in common mode and 5 mV in difference, both ranges | at most 50 | 19.19 | us | x_ss_cold_1v98 | 1.57 | 19.19 | met on the schematic |
| phase margin of a tail-pair and a correction-pair level-shift loop, at 0 and +-150 mV differential input | at least 55 | 71.393 | deg | x_ss_cold_1v98 | 71.393 | 78.266 | met on the schematic |

## x_ff_capHigh

Command: `signoff sim records/crossings.toml gm shifter sat ac cmfb startup function --corner x_ff_capHigh -j 6 --out build/records/crossings/x_ff_capHigh` (exit 0)

    gm x_ff_capHigh: tail_shift_excursion_mv=26.396, corr_shift_excursion_mv=25.861, gm_error_pct=2.0633..2.294, gm0_us=13.329
    row gm_error, met: 2.29399 % (at most 5) at x_ff_capHigh; 3 values from 2.0633 to 2.294
    Not a sign-off. Schematic of shifter, bias, cap_bank; runs in build/records/crossings/x_ff_capHigh/spec

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| in-band gain at fc/5 after power-up, both ranges, typical | at least -1, at most 1 | -0.1263 | dB | x_ff_capHigh | -0.1263 | -0.11296 | met on the schematic |
| in-band gain at fc/5 after power-up, both ranges | at least -1, at most 1 | -0.1263 | dB | x_ff_capHigh | -0.1263 | -0.11296 | met on the schematic |
| cutoff, 1 MHz range, untrimmed, within 35% of nominal | at least 650, at most 1350 | 1089.5 | kHz | x_ff_capHigh | 1089.5 | 1089.5 | met on the schematic |
| cutoff, 250 kHz range, untrimmed, within 35% of nominal | at least 162.5, at most 337.5 | 253.15 | kHz | x_ff_capHigh | 253.15 | 253.15 | met on the schematic |
| transconductor (Gm max - Gm min)/Gm(0) over +-150 mV differential, each output and their difference | at most 5 | 2.294 | % | x_ff_capHigh | 2.0633 | 2.294 | met |
| phase margin of each CMFB loop (node 1, where three cells join their CMFB, and node 2), both ranges | at least 55 | 74.461 | deg | x_ff_capHigh | 74.461 | 91.382 | met on the schematic |
| least Vds - Vdsat of every MOS device that is meant to be saturated (bank switches aside), at the operating points with 0 and +-150 mV differential DC input | at least 0 | 133.33 | mV | x_ff_capHigh | 133.33 | 213.19 | met on the schematic |
| time from the end of a 10 us VDD ramp until both integrator nodes sit within 10 mV of VCM in common mode and 5 mV in difference, both ranges | at most 50 | 19.01 | us | x_ff_capHigh | 1.2625 | 19.01 | met on the schematic |
| phase margin of a tail-pair and a correction-pair level-shift loop, at 0 and +-150 mV differential input | at least 55 | 71.646 | deg | x_ff_capHigh | 71.646 | 78.22 | met on the schematic |

## x_ss_capLow

Command: `signoff sim records/crossings.toml gm shifter sat ac cmfb startup function --corner x_ss_capLow -j 6 --out build/records/crossings/x_ss_capLow` (exit 0)

    gm x_ss_capLow: tail_shift_excursion_mv=28.149, corr_shift_excursion_mv=26.853, gm_error_pct=1.4745..3.0464, gm0_us=10.654
    row gm_error, met: 3.04639 % (at most 5) at x_ss_capLow; 2 values from 1.4745 to 3.0464
    Not a sign-off. Schematic of shifter, bias, cap_bank; runs in build/records/crossings/x_ss_capLow/spec

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| in-band gain at fc/5 after power-up, both ranges, typical | at least -1, at most 1 | -0.21413 | dB | x_ss_capLow | -0.21413 | -0.21122 | met on the schematic |
| in-band gain at fc/5 after power-up, both ranges | at least -1, at most 1 | -0.21413 | dB | x_ss_capLow | -0.21413 | -0.21122 | met on the schematic |
| cutoff, 1 MHz range, untrimmed, within 35% of nominal | at least 650, at most 1350 | 851.75 | kHz | x_ss_capLow | 851.75 | 851.75 | met on the schematic |
| cutoff, 250 kHz range, untrimmed, within 35% of nominal | at least 162.5, at most 337.5 | 236.21 | kHz | x_ss_capLow | 236.21 | 236.21 | met on the schematic |
| transconductor (Gm max - Gm min)/Gm(0) over +-150 mV differential, each output and their difference | at most 5 | 3.0464 | % | x_ss_capLow | 1.4745 | 3.0464 | met |
| phase margin of each CMFB loop (node 1, where three cells join their CMFB, and node 2), both ranges | at least 55 | 77.798 | deg | x_ss_capLow | 77.798 | 93.113 | met on the schematic |
| least Vds - Vdsat of every MOS device that is meant to be saturated (bank switches aside), at the operating points with 0 and +-150 mV differential DC input | at least 0 | 75.08 | mV | x_ss_capLow | 75.08 | 153.56 | met on the schematic |
| time from the end of a 10 us VDD ramp until both integrator nodes sit within 10 mV of VCM in common mode and 5 mV in difference, both ranges | at most 50 | 18.43 | us | x_ss_capLow | 1.85 | 18.43 | met on the schematic |
| phase margin of a tail-pair and a correction-pair level-shift loop, at 0 and +-150 mV differential input | at least 55 | 71.667 | deg | x_ss_capLow | 71.667 | 79.252 | met on the schematic |
