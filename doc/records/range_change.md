# Range-change record

Written by `make range-change` from the logs that signoff sim leaves; do not edit.

The deck powers the filter up on the 1 MHz range, raises RANGE at 60 us with a 10 ns edge through 1 kohm, and lowers it again at 200 us. Each edge is judged up to the next one, or up to the end of the record at 300 us. The settling figures (to_250k_settle_us, to_1m_settle_us) run from the RANGE crossing at half of VDD until the common mode of node 1 and that of the output both stay within 10 mV of the value that each holds at the end of that stretch. The step figures (to_250k_step_mv, to_1m_step_mv) are the largest common-mode departure from that value, and bottom1_v and bottom2_v are the floating bottom plates of the node 1 and node 2 banks 1 us before RANGE rises. All four gm_cells run from the extracted layout, and bias and cap_bank run as schematics.

## tt

Command: `signoff sim records/range_change.toml range_change --corner tt --out build/records/range_change/tt` (exit 0)

    range_change tt: bottom1_v=1.2386, bottom2_v=1.2404, to_250k_settle_us=19.358, to_250k_step_mv=1026.6, to_1m_settle_us=0.0017237, to_1m_step_mv=5.7163
    Not a sign-off. Schematic of bias, cap_bank; runs in build/records/range_change/tt/spec

No row judges these figures.

## ss_hot

Command: `signoff sim records/range_change.toml range_change --corner ss_hot --out build/records/range_change/ss_hot` (exit 0)

    range_change ss_hot: bottom1_v=1.2392, bottom2_v=1.2408, to_250k_settle_us=23.071, to_250k_step_mv=1037.9, to_1m_settle_us=0.00093261, to_1m_step_mv=5.8937
    Not a sign-off. Schematic of bias, cap_bank; runs in build/records/range_change/ss_hot/spec

No row judges these figures.
