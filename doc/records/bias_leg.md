# Bias-leg fault

Written by `make bias-leg`; do not edit. The patch tests/faults/bias_leg.patch is applied to a copy of the project, and the cutoff, function and model benches run there at every corner. The cutoff and function rows must stay met, and the run exits with status 1 because model_fc is missed.

## Every corner, with the patch

Command: `env -C build/records/bias_leg/tree signoff sim signoff/sassafras_biquad.toml ac function model --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 7 --out ../run` (exit 1)

    Not a sign-off. Schematic of ctrl, bias, plate_bias, cap_bank, trim_dac and 1 more; runs in /work/main/build/records/bias_leg/run/spec
    row fc_250k, met on the schematic: 331.35 kHz (at least 162.5, at most 337.5) at ff_cold; 5 values from 214.88 to 331.35
    row model_fc, missed on the schematic: 6.181 % (at most 3) at ss_cold; 10 values from 4.864 to 6.181, 10 outside
    Not a sign-off. Schematic of ctrl, bias, plate_bias, cap_bank, trim_dac and 1 more; runs in /work/main/build/records/bias_leg/run/spec

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| in-band gain at fc/5 after power-up, both ranges, typical | at least -1, at most 1 | -0.20758 | dB | ss_hot | -0.20758 | -0.1039 | met on the schematic |
| in-band gain at fc/5 after power-up, both ranges | at least -1, at most 1 | -0.20758 | dB | ss_hot | -0.20758 | -0.1039 | met on the schematic |
| cutoff, 1 MHz range, untrimmed, within 35% of nominal | at least 650, at most 1350 | 1168.4 | kHz | ff_cold | 916.93 | 1168.4 | met on the schematic |
| cutoff, 250 kHz range, untrimmed, within 35% of nominal | at least 162.5, at most 337.5 | 331.35 | kHz | ff_cold | 214.88 | 331.35 | met on the schematic |
| cutoff of the Verilog-A biquad against the transistor filter at the same corner, both ranges | at most 3 | 6.181 | % | ss_cold | 4.864 | 6.181 | missed on the schematic |
