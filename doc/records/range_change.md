# Range-change record

Written by `make range-change` from the logs that signoff sim leaves; do not edit.

Each RANGE edge comes from a logic driver with a 10 ns edge through 1 kohm and is judged up to the next edge or the end of the record. The settling figures (to_250k_settle_us, to_1m_settle_us) run from the RANGE crossing at half of VDD until the common mode of node 1 and that of the output both stay within 10 mV of the value that each holds at the end of that stretch. The step figures (to_250k_step_mv, to_1m_step_mv) are the largest common-mode departure from that value, and bottom1_v and bottom2_v are the switched plates of the node 1 and node 2 banks 1 us before RANGE rises. All four gm_cells run from the extracted layout, and the other blocks as schematics.

## From the running level, and back from 0 V

Command: `signoff sim signoff/sassafras_biquad.toml range_change --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 3 --out build/records/range_change/rows` (exit 0)

    range_change tt: bottom1_v=0.3483, bottom2_v=0.3483, to_250k_settle_us=9.7449, to_250k_step_mv=285.29, to_1m_settle_us=17.385, to_1m_step_mv=33.073
    range_change ss_cold: bottom1_v=0.3007, bottom2_v=0.3007, to_250k_settle_us=10.405, to_250k_step_mv=250.41, to_1m_settle_us=15.436, to_1m_step_mv=20.415
    range_change ss_hot: bottom1_v=0.33442, bottom2_v=0.33442, to_250k_settle_us=11.925, to_250k_step_mv=277.01, to_1m_settle_us=18.682, to_1m_step_mv=22.182
    range_change ff_cold: bottom1_v=0.37216, bottom2_v=0.37216, to_250k_settle_us=8.0844, to_250k_step_mv=299.8, to_1m_settle_us=14.793, to_1m_step_mv=44.82
    range_change ff_hot: bottom1_v=0.40787, bottom2_v=0.40787, to_250k_settle_us=9.2028, to_250k_step_mv=326.84, to_1m_settle_us=17.772, to_1m_step_mv=47.753
    Not a sign-off. Schematic of ctrl, bias, plate_bias, cap_bank; runs in build/records/range_change/rows/spec

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| time from a RANGE rise, with the switched plates at their running level, until the common mode of node 1 and of the output stays within 10 mV of its final value | at most 25 | 11.925 | us | ss_hot | 8.0844 | 11.925 | met on the schematic |
| time from a RANGE fall, with the switched plates at 0 V, until the common mode of node 1 and of the output stays within 10 mV of its final value | at most 25 | 18.682 | us | ss_hot | 14.793 | 18.682 | met on the schematic |

The filter starts from its operating point on the 1 MHz range, RANGE rises at 5 us and falls at 60 us, and the record ends at 140 us. This bench carries the rows range_up and range_down.

## Soon after power-up

Command: `signoff sim records/range_change.toml range_change_powerup --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 3 --out build/records/range_change/powerup` (exit 0)

    range_change_powerup tt: bottom1_v=1.2347, bottom2_v=1.2379, to_250k_settle_us=18.416, to_250k_step_mv=987.82, to_1m_settle_us=18.126, to_1m_step_mv=33.891
    range_change_powerup ss_cold: bottom1_v=1.242, bottom2_v=1.2444, to_250k_settle_us=20.839, to_250k_step_mv=1019.6, to_1m_settle_us=16.405, to_1m_step_mv=21.04
    range_change_powerup ss_hot: bottom1_v=1.2367, bottom2_v=1.2392, to_250k_settle_us=22.075, to_250k_step_mv=1006.2, to_1m_settle_us=20.039, to_1m_step_mv=22.98
    range_change_powerup ff_cold: bottom1_v=1.2311, bottom2_v=1.2355, to_250k_settle_us=15.26, to_250k_step_mv=960.14, to_1m_settle_us=15.222, to_1m_step_mv=45.777
    range_change_powerup ff_hot: bottom1_v=1.2254, bottom2_v=1.231, to_250k_settle_us=16.122, to_250k_step_mv=943.8, to_1m_settle_us=18.401, to_1m_step_mv=48.857
    Not a sign-off. Schematic of ctrl, bias, plate_bias, cap_bank; runs in build/records/range_change/powerup/spec

No row judges these figures.

The filter powers up on the 1 MHz range from 0 V, RANGE rises at 60 us and falls at 200 us, and the record ends at 300 us. The switched plates ride up with their nodes during the VDD ramp, and the ties bring them down at a fraction of a nanoampere, so at 60 us they still sit near VCM.
