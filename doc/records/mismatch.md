# Mismatch record

Written by `make mismatch` from the tables that signoff sim leaves; do not edit.

## thd_1m thd_250k at tt

Command: `signoff sim records/mismatch.toml thd_1m thd_250k --corner tt --samples 20 -j 7 --out build/records/mismatch/thd_1m_thd_250k_tt` (exit 0)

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

## thd_1m thd_250k at ss_hot

Command: `signoff sim records/mismatch.toml thd_1m thd_250k --corner ss_hot --samples 20 -j 7 --out build/records/mismatch/thd_1m_thd_250k_ss_hot` (exit 0)

    thd_1m ss_hot mismatch: thd_db=-66.223..-49.243(sigma 4.35), hd2_db=-67.804..-49.277(sigma 4.88), hd3_db=-86.561..-63.155(sigma 5.55)
    thd_250k ss_hot mismatch: thd_db=-65.29..-49.391(sigma 4.08), hd2_db=-68.347..-49.526(sigma 5.16), hd3_db=-73.663..-61.361(sigma 2.81)
    Not a sign-off. Schematic of ctrl, bias, plate_bias, cap_bank; runs in build/records/mismatch/thd_1m_thd_250k_ss_hot/spec

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| THD at 100 mV peak differential, fc/5, 1 MHz range | at most -38 | -71.786 | dBc | ss_hot | -71.786 | -71.786 | met on the schematic |
| THD at 100 mV peak differential, fc/5, 250 kHz range | at most -38 | -65.982 | dBc | ss_hot | -65.982 | -65.982 | met on the schematic |
| THD at 100 mV peak differential, fc/5, 1 MHz range (stretch) | at most -45 | -71.786 | dBc | ss_hot | -71.786 | -71.786 | met on the schematic (stretch) |
| THD at 100 mV peak differential, fc/5, 250 kHz range (stretch) | at most -45 | -65.982 | dBc | ss_hot | -65.982 | -65.982 | met on the schematic (stretch) |
| THD under mismatch, 100 mV peak, fc/5, 1 MHz range | at most -38 | -49.243 | dBc | ss_hot sample 9 | -66.223 | -49.243 | met on the schematic (stretch) |
| HD2 under mismatch, 100 mV peak, fc/5, 1 MHz range | at most -38 | -49.277 | dBc | ss_hot sample 9 | -67.804 | -49.277 | met on the schematic (stretch) |
| THD under mismatch, 100 mV peak, fc/5, 250 kHz range | at most -38 | -49.391 | dBc | ss_hot sample 9 | -65.29 | -49.391 | met on the schematic (stretch) |
| HD2 under mismatch, 100 mV peak, fc/5, 250 kHz range | at most -38 | -49.526 | dBc | ss_hot sample 9 | -68.347 | -49.526 | met on the schematic (stretch) |

## offset at tt,ss_cold,ss_hot,ff_cold,ff_hot

Command: `signoff sim records/mismatch.toml offset --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 20 -j 7 --out build/records/mismatch/offset_tt_ss_cold_ss_hot_ff_cold_ff_hot` (exit 0)

    offset tt mismatch: offset_mv=-9.312..11.425(sigma 7.33), common_mv=-45.928..48.643(sigma 23.2)
    offset ss_cold mismatch: offset_mv=-9.6612..11.768(sigma 7.59), common_mv=-44.629..54.79(sigma 24.2)
    offset ss_hot mismatch: offset_mv=-9.971..11.989(sigma 7.76), common_mv=-48.7..50.226(sigma 24.2)
    offset ff_cold mismatch: offset_mv=-8.7347..10.907(sigma 6.96), common_mv=-43.163..45.801(sigma 21.9)
    offset ff_hot mismatch: offset_mv=-9.0346..11.14(sigma 7.13), common_mv=-46.017..43.416(sigma 22.1)
    Not a sign-off. Schematic of ctrl, bias, plate_bias, cap_bank; runs in build/records/mismatch/offset_tt_ss_cold_ss_hot_ff_cold_ff_hot/spec

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| differential output offset under mismatch, quiet input, 1 MHz range | at least -10, at most 10 | 11.989 | mV | ss_hot sample 7 | -9.971 | 11.989 | missed on the schematic (stretch) |
