# Mismatch record

Written by `make mismatch` from the tables that signoff sim leaves; do not edit.

## thd_1m thd_250k at tt

Command: `signoff sim records/mismatch.toml thd_1m thd_250k --corner tt --samples 20 -j 3 --out build/records/mismatch/thd_1m_thd_250k_tt` (exit 0)

    thd_1m tt mismatch: thd_db=-63.467..-47.88(sigma 4.06), hd2_db=-66.811..-47.931(sigma 5.21), hd3_db=-68.945..-60.427(sigma 2.31)
    thd_250k tt mismatch: thd_db=-67.169..-47.932(sigma 5.31), hd2_db=-68.023..-47.944(sigma 5.78), hd3_db=-78.375..-64.518(sigma 4.31)
    Not a sign-off. Schematic of ctrl, bias, plate_bias, cap_bank; runs in build/records/mismatch/thd_1m_thd_250k_tt/spec

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| THD at 100 mV peak differential, fc/5, 1 MHz range | at most -38 | -65.38 | dBc | tt | -65.38 | -65.38 | met on the schematic |
| THD at 100 mV peak differential, fc/5, 250 kHz range | at most -38 | -82.505 | dBc | tt | -82.505 | -82.505 | met on the schematic |
| THD at 100 mV peak differential, fc/5, 1 MHz range (stretch) | at most -45 | -65.38 | dBc | tt | -65.38 | -65.38 | met on the schematic (stretch) |
| THD at 100 mV peak differential, fc/5, 250 kHz range (stretch) | at most -45 | -82.505 | dBc | tt | -82.505 | -82.505 | met on the schematic (stretch) |
| THD under mismatch, 100 mV peak, fc/5, 1 MHz range | at most -38 | -47.88 | dBc | tt sample 9 | -63.467 | -47.88 | met on the schematic (stretch) |
| HD2 under mismatch, 100 mV peak, fc/5, 1 MHz range | at most -38 | -47.931 | dBc | tt sample 9 | -66.811 | -47.931 | met on the schematic (stretch) |
| THD under mismatch, 100 mV peak, fc/5, 250 kHz range | at most -38 | -47.932 | dBc | tt sample 9 | -67.169 | -47.932 | met on the schematic (stretch) |
| HD2 under mismatch, 100 mV peak, fc/5, 250 kHz range | at most -38 | -47.944 | dBc | tt sample 9 | -68.023 | -47.944 | met on the schematic (stretch) |
