# Crossing corners

Written by `make crossings` from the tables that signoff sim leaves; do not edit.

## x_ff_hot_1v62

Command: `signoff sim records/crossings.toml gm sat --corner x_ff_hot_1v62 -j 2 --out build/records/crossings/x_ff_hot_1v62` (exit 0)

    gm x_ff_hot_1v62: tail_shift_excursion_mv=27.409, corr_shift_excursion_mv=26.398, gm_error_pct=1.8185..1.8799, gm0_us=11.055
    row gm_error, met on the schematic: 1.87985 % (at most 5) at x_ff_hot_1v62; 2 values from 1.8185 to 1.8799
    Not a sign-off. Schematic of gm_cell, bias, cap_bank; runs in build/records/crossings/x_ff_hot_1v62/spec

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| transconductor (Gm max - Gm min)/Gm(0) over +-150 mV differential, each output and their difference | at most 5 | 1.8799 | % | x_ff_hot_1v62 | 1.8185 | 1.8799 | met on the schematic |
| least Vds - Vdsat of every MOS device that is meant to be saturated (bank switches aside), at the operating points with 0 and +-150 mV differential DC input | at least 0 | 67.73 | mV | x_ff_hot_1v62 | 67.73 | 135.97 | met on the schematic |
