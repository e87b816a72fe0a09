# Range-change record

Written by `make range-change` from the logs that signoff sim leaves; do not edit.

Each RANGE edge comes from a logic driver with a 10 ns edge through 1 kohm and is judged up to the next edge or the end of the record. The settling figures (to_250k_settle_us, to_1m_settle_us) run from the RANGE crossing at half of VDD until the common mode of node 1 and that of the output both stay within 10 mV of the value that each holds at the end of that stretch. The step figures (to_250k_step_mv, to_1m_step_mv) are the largest common-mode departure from that value, and bottom1_v and bottom2_v are the switched plates of the node 1 and node 2 banks 1 us before RANGE rises. All four gm_cells run from the extracted layout, and the other blocks as schematics.

## From the running level, and back from 0 V

Command: `signoff sim signoff/sassafras_biquad.toml range_change --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 5 --out build/records/range_change/rows` (exit 0)

    range_change tt: bottom1_v=0.3483, bottom2_v=0.3483, to_250k_settle_us=9.7861, to_250k_step_mv=285.33, to_1m_settle_us=17.544, to_1m_step_mv=33.714
    range_change ss_cold: bottom1_v=0.3007, bottom2_v=0.3007, to_250k_settle_us=10.303, to_250k_step_mv=249.88, to_1m_settle_us=15.812, to_1m_step_mv=20.764
    range_change ss_hot: bottom1_v=0.33442, bottom2_v=0.33442, to_250k_settle_us=11.945, to_250k_step_mv=276.88, to_1m_settle_us=19.103, to_1m_step_mv=22.561
    range_change ff_cold: bottom1_v=0.37216, bottom2_v=0.37216, to_250k_settle_us=8.0841, to_250k_step_mv=299.45, to_1m_settle_us=14.828, to_1m_step_mv=45.729
    range_change ff_hot: bottom1_v=0.40787, bottom2_v=0.40787, to_250k_settle_us=9.4802, to_250k_step_mv=328.28, to_1m_settle_us=17.82, to_1m_step_mv=48.735
    Not a sign-off. Schematic of ctrl, bias, plate_bias, cap_bank; runs in build/records/range_change/rows/spec

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| time from a RANGE rise, with the switched plates at their running level, until the common mode of node 1 and of the output stays within 10 mV of its final value | at most 25 | 11.945 | us | ss_hot | 8.0841 | 11.945 | met on the schematic |
| time from a RANGE fall, with the switched plates at 0 V, until the common mode of node 1 and of the output stays within 10 mV of its final value | at most 25 | 19.103 | us | ss_hot | 14.828 | 19.103 | met on the schematic |

The filter starts from its operating point on the 1 MHz range, RANGE rises at 5 us and falls at 60 us, and the record ends at 140 us. This bench carries the rows range_up and range_down.

## Soon after power-up

Command: `signoff sim records/range_change.toml range_change_powerup --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 5 --out build/records/range_change/powerup` (exit 0)

    range_change_powerup tt: bottom1_v=1.2343, bottom2_v=1.2377, to_250k_settle_us=18.308, to_250k_step_mv=987.15, to_1m_settle_us=18.265, to_1m_step_mv=34.511
    range_change_powerup ss_cold: bottom1_v=1.2417, bottom2_v=1.2442, to_250k_settle_us=20.703, to_250k_step_mv=1019.2, to_1m_settle_us=16.768, to_1m_step_mv=21.373
    range_change_powerup ss_hot: bottom1_v=1.2364, bottom2_v=1.239, to_250k_settle_us=22.118, to_250k_step_mv=1006.5, to_1m_settle_us=20.441, to_1m_step_mv=23.343
    range_change_powerup ff_cold: bottom1_v=1.2305, bottom2_v=1.2352, to_250k_settle_us=15.379, to_250k_step_mv=960.4, to_1m_settle_us=15.274, to_1m_step_mv=46.672
    range_change_powerup ff_hot: bottom1_v=1.2247, bottom2_v=1.2306, to_250k_settle_us=16.17, to_250k_step_mv=943.6, to_1m_settle_us=18.453, to_1m_step_mv=49.819
    Not a sign-off. Schematic of ctrl, bias, plate_bias, cap_bank; runs in build/records/range_change/powerup/spec

No row judges these figures.

The filter powers up on the 1 MHz range from 0 V, RANGE rises at 60 us and falls at 200 us, and the record ends at 300 us. The switched plates ride up with their nodes during the VDD ramp, and the ties bring them down at a fraction of a nanoampere, so at 60 us they still sit near VCM.
