# Crossing corners

Written by `make crossings` from the tables that signoff sim leaves; do not edit.

## x_ss_cold_1v80

Command: `signoff sim records/crossings.toml gm shifter sat ac cmfb startup function --corner x_ss_cold_1v80 -j 7 --out build/records/crossings/x_ss_cold_1v80` (exit 0)

    gm x_ss_cold_1v80: tail_shift_excursion_mv=26.901, corr_shift_excursion_mv=26.246, gm_error_pct=1.4952..1.663, gm0_us=12.671
    row gm_error, met: 1.66304 % (at most 5) at x_ss_cold_1v80; 3 values from 1.4952 to 1.663
    Not a sign-off. Schematic of shifter, ctrl, bias, plate_bias, cap_bank; runs in build/records/crossings/x_ss_cold_1v80/spec

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| in-band gain at fc/5 after power-up, both ranges, typical | at least -1, at most 1 | -0.14447 | dB | x_ss_cold_1v80 | -0.14447 | -0.13306 | met on the schematic |
| in-band gain at fc/5 after power-up, both ranges | at least -1, at most 1 | -0.14447 | dB | x_ss_cold_1v80 | -0.14447 | -0.13306 | met on the schematic |
| cutoff, 1 MHz range, untrimmed, within 35% of nominal | at least 650, at most 1350 | 997.75 | kHz | x_ss_cold_1v80 | 997.75 | 997.75 | met on the schematic |
| cutoff, 250 kHz range, untrimmed, within 35% of nominal | at least 162.5, at most 337.5 | 256.78 | kHz | x_ss_cold_1v80 | 256.78 | 256.78 | met on the schematic |
| transconductor (Gm max - Gm min)/Gm(0) over +-150 mV differential, each output and their difference | at most 5 | 1.663 | % | x_ss_cold_1v80 | 1.4952 | 1.663 | met |
| phase margin of each CMFB loop (node 1, where three cells join their CMFB, and node 2), both ranges | at least 55 | 76.02 | deg | x_ss_cold_1v80 | 76.02 | 91.927 | met on the schematic |
| least Vds - Vdsat of every MOS device that is meant to be saturated (bank switches aside), at the operating points with 0 and +-150 mV differential DC input | at least 0 | 87.44 | mV | x_ss_cold_1v80 | 87.44 | 105.32 | met on the schematic |
| time from the end of a 10 us VDD ramp until both integrator nodes sit within 10 mV of VCM in common mode and 5 mV in difference, both ranges | at most 50 | 18.45 | us | x_ss_cold_1v80 | 2.61 | 18.45 | met on the schematic |
| phase margin of a tail-pair and a correction-pair level-shift loop, at 0 and +-150 mV differential input | at least 55 | 71.397 | deg | x_ss_cold_1v80 | 71.397 | 78.173 | met on the schematic |

## x_ff_hot_1v62

Command: `signoff sim records/crossings.toml gm shifter sat ac cmfb startup function --corner x_ff_hot_1v62 -j 7 --out build/records/crossings/x_ff_hot_1v62` (exit 0)

    gm x_ff_hot_1v62: tail_shift_excursion_mv=27.373, corr_shift_excursion_mv=26.416, gm_error_pct=1.3671..2.6314, gm0_us=11.913
    row gm_error, met: 2.63143 % (at most 5) at x_ff_hot_1v62; 2 values from 1.3671 to 2.6314
    Not a sign-off. Schematic of shifter, ctrl, bias, plate_bias, cap_bank; runs in build/records/crossings/x_ff_hot_1v62/spec

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| in-band gain at fc/5 after power-up, both ranges, typical | at least -1, at most 1 | -0.20728 | dB | x_ff_hot_1v62 | -0.20728 | -0.2064 | met on the schematic |
| in-band gain at fc/5 after power-up, both ranges | at least -1, at most 1 | -0.20728 | dB | x_ff_hot_1v62 | -0.20728 | -0.2064 | met on the schematic |
| cutoff, 1 MHz range, untrimmed, within 35% of nominal | at least 650, at most 1350 | 931.1 | kHz | x_ff_hot_1v62 | 931.1 | 931.1 | met on the schematic |
| cutoff, 250 kHz range, untrimmed, within 35% of nominal | at least 162.5, at most 337.5 | 262.82 | kHz | x_ff_hot_1v62 | 262.82 | 262.82 | met on the schematic |
| transconductor (Gm max - Gm min)/Gm(0) over +-150 mV differential, each output and their difference | at most 5 | 2.6314 | % | x_ff_hot_1v62 | 1.3671 | 2.6314 | met |
| phase margin of each CMFB loop (node 1, where three cells join their CMFB, and node 2), both ranges | at least 55 | 73.635 | deg | x_ff_hot_1v62 | 73.635 | 92.83 | met on the schematic |
| least Vds - Vdsat of every MOS device that is meant to be saturated (bank switches aside), at the operating points with 0 and +-150 mV differential DC input | at least 0 | 99.62 | mV | x_ff_hot_1v62 | 99.62 | 119.09 | met on the schematic |
| time from the end of a 10 us VDD ramp until both integrator nodes sit within 10 mV of VCM in common mode and 5 mV in difference, both ranges | at most 50 | 18.69 | us | x_ff_hot_1v62 | 2.0875 | 18.69 | met on the schematic |
| phase margin of a tail-pair and a correction-pair level-shift loop, at 0 and +-150 mV differential input | at least 55 | 71.37 | deg | x_ff_hot_1v62 | 71.37 | 79.073 | met on the schematic |

## x_ss_cold_1v98

Command: `signoff sim records/crossings.toml gm shifter sat ac cmfb startup function --corner x_ss_cold_1v98 -j 7 --out build/records/crossings/x_ss_cold_1v98` (exit 0)

    gm x_ss_cold_1v98: tail_shift_excursion_mv=26.759, corr_shift_excursion_mv=26.169, gm_error_pct=1.6447..1.8547, gm0_us=12.83
    row gm_error, met: 1.85471 % (at most 5) at x_ss_cold_1v98; 2 values from 1.6447 to 1.8547
    Not a sign-off. Schematic of shifter, ctrl, bias, plate_bias, cap_bank; runs in build/records/crossings/x_ss_cold_1v98/spec

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| in-band gain at fc/5 after power-up, both ranges, typical | at least -1, at most 1 | -0.13403 | dB | x_ss_cold_1v98 | -0.13403 | -0.11822 | met on the schematic |
| in-band gain at fc/5 after power-up, both ranges | at least -1, at most 1 | -0.13403 | dB | x_ss_cold_1v98 | -0.13403 | -0.11822 | met on the schematic |
| cutoff, 1 MHz range, untrimmed, within 35% of nominal | at least 650, at most 1350 | 1012.3 | kHz | x_ss_cold_1v98 | 1012.3 | 1012.3 | met on the schematic |
| cutoff, 250 kHz range, untrimmed, within 35% of nominal | at least 162.5, at most 337.5 | 238.39 | kHz | x_ss_cold_1v98 | 238.39 | 238.39 | met on the schematic |
| transconductor (Gm max - Gm min)/Gm(0) over +-150 mV differential, each output and their difference | at most 5 | 1.8547 | % | x_ss_cold_1v98 | 1.6447 | 1.8547 | met |
| phase margin of each CMFB loop (node 1, where three cells join their CMFB, and node 2), both ranges | at least 55 | 76.112 | deg | x_ss_cold_1v98 | 76.112 | 91.799 | met on the schematic |
| least Vds - Vdsat of every MOS device that is meant to be saturated (bank switches aside), at the operating points with 0 and +-150 mV differential DC input | at least 0 | 84.1 | mV | x_ss_cold_1v98 | 84.1 | 97.39 | met on the schematic |
| time from the end of a 10 us VDD ramp until both integrator nodes sit within 10 mV of VCM in common mode and 5 mV in difference, both ranges | at most 50 | 19.15 | us | x_ss_cold_1v98 | 2.03 | 19.15 | met on the schematic |
| phase margin of a tail-pair and a correction-pair level-shift loop, at 0 and +-150 mV differential input | at least 55 | 71.32 | deg | x_ss_cold_1v98 | 71.32 | 78.112 | met on the schematic |

## x_ff_capHigh

Command: `signoff sim records/crossings.toml gm shifter sat ac cmfb startup function --corner x_ff_capHigh -j 7 --out build/records/crossings/x_ff_capHigh` (exit 0)

    gm x_ff_capHigh: tail_shift_excursion_mv=26.439, corr_shift_excursion_mv=25.895, gm_error_pct=1.7995..1.9878, gm0_us=13.812
    row gm_error, met: 1.98782 % (at most 5) at x_ff_capHigh; 2 values from 1.7995 to 1.9878
    Not a sign-off. Schematic of shifter, ctrl, bias, plate_bias, cap_bank; runs in build/records/crossings/x_ff_capHigh/spec

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| in-band gain at fc/5 after power-up, both ranges, typical | at least -1, at most 1 | -0.1239 | dB | x_ff_capHigh | -0.1239 | -0.11161 | met on the schematic |
| in-band gain at fc/5 after power-up, both ranges | at least -1, at most 1 | -0.1239 | dB | x_ff_capHigh | -0.1239 | -0.11161 | met on the schematic |
| cutoff, 1 MHz range, untrimmed, within 35% of nominal | at least 650, at most 1350 | 1094.2 | kHz | x_ff_capHigh | 1094.2 | 1094.2 | met on the schematic |
| cutoff, 250 kHz range, untrimmed, within 35% of nominal | at least 162.5, at most 337.5 | 257.6 | kHz | x_ff_capHigh | 257.6 | 257.6 | met on the schematic |
| transconductor (Gm max - Gm min)/Gm(0) over +-150 mV differential, each output and their difference | at most 5 | 1.9878 | % | x_ff_capHigh | 1.7995 | 1.9878 | met |
| phase margin of each CMFB loop (node 1, where three cells join their CMFB, and node 2), both ranges | at least 55 | 73.132 | deg | x_ff_capHigh | 73.132 | 91.475 | met on the schematic |
| least Vds - Vdsat of every MOS device that is meant to be saturated (bank switches aside), at the operating points with 0 and +-150 mV differential DC input | at least 0 | 105.45 | mV | x_ff_capHigh | 105.45 | 105.45 | met on the schematic |
| time from the end of a 10 us VDD ramp until both integrator nodes sit within 10 mV of VCM in common mode and 5 mV in difference, both ranges | at most 50 | 18.63 | us | x_ff_capHigh | 1.31 | 18.63 | met on the schematic |
| phase margin of a tail-pair and a correction-pair level-shift loop, at 0 and +-150 mV differential input | at least 55 | 71.46 | deg | x_ff_capHigh | 71.46 | 78.099 | met on the schematic |

## x_ss_capLow

Command: `signoff sim records/crossings.toml gm shifter sat ac cmfb startup function --corner x_ss_capLow -j 7 --out build/records/crossings/x_ss_capLow` (exit 0)

    gm x_ss_capLow: tail_shift_excursion_mv=28.211, corr_shift_excursion_mv=26.886, gm_error_pct=1.3921..2.8227, gm0_us=11.016
    row gm_error, met: 2.82266 % (at most 5) at x_ss_capLow; 2 values from 1.3921 to 2.8227
    Not a sign-off. Schematic of shifter, ctrl, bias, plate_bias, cap_bank; runs in build/records/crossings/x_ss_capLow/spec

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| in-band gain at fc/5 after power-up, both ranges, typical | at least -1, at most 1 | -0.21866 | dB | x_ss_capLow | -0.21866 | -0.21615 | met on the schematic |
| in-band gain at fc/5 after power-up, both ranges | at least -1, at most 1 | -0.21866 | dB | x_ss_capLow | -0.21866 | -0.21615 | met on the schematic |
| cutoff, 1 MHz range, untrimmed, within 35% of nominal | at least 650, at most 1350 | 857.48 | kHz | x_ss_capLow | 857.48 | 857.48 | met on the schematic |
| cutoff, 250 kHz range, untrimmed, within 35% of nominal | at least 162.5, at most 337.5 | 241.86 | kHz | x_ss_capLow | 241.86 | 241.86 | met on the schematic |
| transconductor (Gm max - Gm min)/Gm(0) over +-150 mV differential, each output and their difference | at most 5 | 2.8227 | % | x_ss_capLow | 1.3921 | 2.8227 | met |
| phase margin of each CMFB loop (node 1, where three cells join their CMFB, and node 2), both ranges | at least 55 | 76.538 | deg | x_ss_capLow | 76.538 | 93.188 | met on the schematic |
| least Vds - Vdsat of every MOS device that is meant to be saturated (bank switches aside), at the operating points with 0 and +-150 mV differential DC input | at least 0 | 62.43 | mV | x_ss_capLow | 62.43 | 114.6 | met on the schematic |
| time from the end of a 10 us VDD ramp until both integrator nodes sit within 10 mV of VCM in common mode and 5 mV in difference, both ranges | at most 50 | 18.43 | us | x_ss_capLow | 2.51 | 18.43 | met on the schematic |
| phase margin of a tail-pair and a correction-pair level-shift loop, at 0 and +-150 mV differential input | at least 55 | 71.973 | deg | x_ss_capLow | 71.973 | 79.053 | met on the schematic |
