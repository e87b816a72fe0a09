# Range-change record

Written by `make range-change` from the logs that signoff sim leaves; do not edit.

Each RANGE edge comes from a logic driver with a 10 ns edge through 1 kohm and is judged up to the next edge or the end of the record. The settling figures (to_250k_settle_us, to_1m_settle_us) run from the RANGE crossing at half of VDD until the common mode of node 1 and that of the output both stay within 10 mV of the value that each holds at the end of that stretch. The step figures (to_250k_step_mv, to_1m_step_mv) are the largest common-mode departure from that value, and bottom1_v and bottom2_v are the switched plates of the node 1 and node 2 banks 1 us before RANGE rises. Every drawn leaf (the four gm_cells, both banks, the bias, ctrl and plate_bias) runs from its extracted layout, and the wires of the top as the estimates of cells/wires.spice.

## From the running level, and back from 0 V

Command: `signoff sim signoff/sassafras_biquad.toml range_change --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 7 --out build/records/range_change/rows` (exit 0)

    range_change tt: bottom1_v=0.3483, bottom2_v=0.3483, to_250k_settle_us=9.5209, to_250k_step_mv=278.33, to_1m_settle_us=17.624, to_1m_step_mv=43.168
    range_change ss_cold: bottom1_v=0.3007, bottom2_v=0.3007, to_250k_settle_us=10.463, to_250k_step_mv=246.28, to_1m_settle_us=15.672, to_1m_step_mv=41.333
    range_change ss_hot: bottom1_v=0.33442, bottom2_v=0.33442, to_250k_settle_us=12.042, to_250k_step_mv=272.95, to_1m_settle_us=18.944, to_1m_step_mv=42.692
    range_change ff_cold: bottom1_v=0.37216, bottom2_v=0.37216, to_250k_settle_us=8.0432, to_250k_step_mv=292.08, to_1m_settle_us=15.016, to_1m_step_mv=44.373
    range_change ff_hot: bottom1_v=0.40787, bottom2_v=0.40787, to_250k_settle_us=9.2441, to_250k_step_mv=319.54, to_1m_settle_us=18.035, to_1m_step_mv=46.445
    Not a sign-off. Schematic of wires; runs in build/records/range_change/rows/spec

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| time from a RANGE rise, with the switched plates at their running level, until the common mode of node 1 and of the output stays within 10 mV of its final value | at most 25 | 12.042 | us | ss_hot | 8.0432 | 12.042 | met on the schematic |
| time from a RANGE fall, with the switched plates at 0 V, until the common mode of node 1 and of the output stays within 10 mV of its final value | at most 25 | 18.944 | us | ss_hot | 15.016 | 18.944 | met on the schematic |

The filter starts from its operating point on the 1 MHz range, RANGE rises at 5 us and falls at 60 us, and the record ends at 140 us. This bench carries the rows range_up and range_down.

## Soon after power-up

Command: `signoff sim records/range_change.toml range_change_powerup --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 7 --out build/records/range_change/powerup` (exit 0)

    range_change_powerup tt: bottom1_v=1.2335, bottom2_v=1.2375, to_250k_settle_us=18.365, to_250k_step_mv=971.38, to_1m_settle_us=18.378, to_1m_step_mv=36.687
    range_change_powerup ss_cold: bottom1_v=1.2408, bottom2_v=1.2437, to_250k_settle_us=20.669, to_250k_step_mv=1005.2, to_1m_settle_us=16.65, to_1m_step_mv=36.175
    range_change_powerup ss_hot: bottom1_v=1.2356, bottom2_v=1.2387, to_250k_settle_us=21.756, to_250k_step_mv=991.78, to_1m_settle_us=20.322, to_1m_step_mv=36.907
    range_change_powerup ff_cold: bottom1_v=1.2298, bottom2_v=1.2351, to_250k_settle_us=15.29, to_250k_step_mv=941.7, to_1m_settle_us=15.458, to_1m_step_mv=44.449
    range_change_powerup ff_hot: bottom1_v=1.2242, bottom2_v=1.2306, to_250k_settle_us=16.027, to_250k_step_mv=925.67, to_1m_settle_us=18.656, to_1m_step_mv=47.487
    Not a sign-off. Schematic of wires; runs in build/records/range_change/powerup/spec

No row judges these figures.

The filter powers up on the 1 MHz range from 0 V, RANGE rises at 60 us and falls at 200 us, and the record ends at 300 us. The switched plates ride up with their nodes during the VDD ramp, and the ties bring them down at a fraction of a nanoampere, so at 60 us they still sit near VCM.
