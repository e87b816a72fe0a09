# Range-change record

Written by `make range-change` from the logs that signoff sim leaves; do not edit.

Each RANGE edge comes from a logic driver with a 10 ns edge through 1 kohm and is judged up to the next edge or the end of the record. The settling figures (to_250k_settle_us, to_1m_settle_us) run from the RANGE crossing at half of VDD until the common mode of node 1 and that of the output both stay within 10 mV of the value that each holds at the end of that stretch. The step figures (to_250k_step_mv, to_1m_step_mv) are the largest common-mode departure from that value, and bottom1_v and bottom2_v are the switched plates of the node 1 and node 2 banks 1 us before RANGE rises. All four gm_cells run from the extracted layout, and the other blocks as schematics.

## From the running level, and back from 0 V

Command: `signoff sim signoff/sassafras_biquad.toml range_change --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2 --out build/records/range_change/rows` (exit 0)

    range_change tt: bottom1_v=0.34753, bottom2_v=0.34753, to_250k_settle_us=10.498, to_250k_step_mv=299.69, to_1m_settle_us=16.41, to_1m_step_mv=25.514
    range_change ss_cold: bottom1_v=0.30053, bottom2_v=0.30053, to_250k_settle_us=11.128, to_250k_step_mv=262.27, to_1m_settle_us=12.304, to_1m_step_mv=15.014
    range_change ss_hot: bottom1_v=0.33398, bottom2_v=0.33398, to_250k_settle_us=12.803, to_250k_step_mv=289.96, to_1m_settle_us=15.024, to_1m_step_mv=16.042
    range_change ff_cold: bottom1_v=0.37107, bottom2_v=0.37107, to_250k_settle_us=8.6931, to_250k_step_mv=316.4, to_1m_settle_us=14.87, to_1m_step_mv=36.174
    range_change ff_hot: bottom1_v=0.40625, bottom2_v=0.40625, to_250k_settle_us=10.007, to_250k_step_mv=344.69, to_1m_settle_us=17.726, to_1m_step_mv=38.124
    Not a sign-off. Schematic of ctrl, bias, plate_bias, cap_bank; runs in build/records/range_change/rows/spec

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| time from a RANGE rise, with the switched plates at their running level, until the common mode of node 1 and of the output stays within 10 mV of its final value | at most 25 | 12.803 | us | ss_hot | 8.6931 | 12.803 | met on the schematic |
| time from a RANGE fall, with the switched plates at 0 V, until the common mode of node 1 and of the output stays within 10 mV of its final value | at most 25 | 17.726 | us | ff_hot | 12.304 | 17.726 | met on the schematic |

The filter starts from its operating point on the 1 MHz range, RANGE rises at 5 us and falls at 60 us, and the record ends at 140 us. This bench carries the rows range_up and range_down.

## Soon after power-up

Command: `signoff sim records/range_change.toml range_change_powerup --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2 --out build/records/range_change/powerup` (exit 0)

    range_change_powerup tt: bottom1_v=1.2354, bottom2_v=1.2386, to_250k_settle_us=19.313, to_250k_step_mv=1023.8, to_1m_settle_us=16.991, to_1m_step_mv=25.909
    range_change_powerup ss_cold: bottom1_v=1.2419, bottom2_v=1.244, to_250k_settle_us=21.733, to_250k_step_mv=1047, to_1m_settle_us=13.145, to_1m_step_mv=15.441
    range_change_powerup ss_hot: bottom1_v=1.237, bottom2_v=1.2396, to_250k_settle_us=23.088, to_250k_step_mv=1036.1, to_1m_settle_us=16.222, to_1m_step_mv=16.598
    range_change_powerup ff_cold: bottom1_v=1.2326, bottom2_v=1.2368, to_250k_settle_us=16.211, to_250k_step_mv=1005.7, to_1m_settle_us=15.172, to_1m_step_mv=36.447
    range_change_powerup ff_hot: bottom1_v=1.2284, bottom2_v=1.2336, to_250k_settle_us=17.259, to_250k_step_mv=996.94, to_1m_settle_us=18.207, to_1m_step_mv=38.498
    Not a sign-off. Schematic of ctrl, bias, plate_bias, cap_bank; runs in build/records/range_change/powerup/spec

No row judges these figures.

The filter powers up on the 1 MHz range from 0 V, RANGE rises at 60 us and falls at 200 us, and the record ends at 300 us. The switched plates ride up with their nodes during the VDD ramp, and the ties bring them down at a fraction of a nanoampere, so at 60 us they still sit near VCM.
