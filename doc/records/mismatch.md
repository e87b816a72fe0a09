# Mismatch record

Written by `make mismatch` from the tables that signoff sim leaves; do not edit.

## thd_1m thd_250k at tt

Command: `signoff sim records/mismatch.toml thd_1m thd_250k --corner tt --samples 20 -j 3 --out build/records/mismatch/thd_1m_thd_250k_tt`

    thd_1m tt mismatch: thd_db=-65.234..-52.911(sigma 3.19), hd2_db=-70.663..-53.082(sigma 4.07), hd3_db=-77.912..-58.204(sigma 5.19)
    thd_250k tt mismatch: thd_db=-70.467..-53.385(sigma 4.06), hd2_db=-71.816..-53.398(sigma 4.41), hd3_db=-85.767..-62.013(sigma 6.05)
    Not a sign-off. Schematic of bias, gm_cell, cap_bank; runs in build/records/mismatch/thd_1m_thd_250k_tt/spec

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| THD at 100 mV peak differential, fc/5, 1 MHz range | at most -38 | -65.617 | dBc | tt | -65.617 | -65.617 | met on the schematic |
| THD at 100 mV peak differential, fc/5, 250 kHz range | at most -38 | -75.54 | dBc | tt | -75.54 | -75.54 | met on the schematic |
| THD at 100 mV peak differential, fc/5, 1 MHz range (stretch) | at most -45 | -65.617 | dBc | tt | -65.617 | -65.617 | met on the schematic (stretch) |
| THD at 100 mV peak differential, fc/5, 250 kHz range (stretch) | at most -45 | -75.54 | dBc | tt | -75.54 | -75.54 | met on the schematic (stretch) |
| THD under mismatch, 100 mV peak, fc/5, 1 MHz range | at most -38 | -52.911 | dBc | tt sample 13 | -65.234 | -52.911 | met on the schematic (stretch) |
| HD2 under mismatch, 100 mV peak, fc/5, 1 MHz range | at most -38 | -53.082 | dBc | tt sample 13 | -70.663 | -53.082 | met on the schematic (stretch) |
| THD under mismatch, 100 mV peak, fc/5, 250 kHz range | at most -38 | -53.385 | dBc | tt sample 13 | -70.467 | -53.385 | met on the schematic (stretch) |
| HD2 under mismatch, 100 mV peak, fc/5, 250 kHz range | at most -38 | -53.398 | dBc | tt sample 13 | -71.816 | -53.398 | met on the schematic (stretch) |

## thd_1m thd_250k at ss_hot

Command: `signoff sim records/mismatch.toml thd_1m thd_250k --corner ss_hot --samples 20 -j 3 --out build/records/mismatch/thd_1m_thd_250k_ss_hot`

    thd_1m ss_hot mismatch: thd_db=-61.339..-53.731(sigma 2.05), hd2_db=-68.889..-54.023(sigma 3.68), hd3_db=-65.603..-58.484(sigma 1.75)
    thd_250k ss_hot mismatch: thd_db=-61.869..-54.175(sigma 1.84), hd2_db=-70.171..-54.52(sigma 3.65), hd3_db=-65.346..-59.686(sigma 1.47)
    Not a sign-off. Schematic of bias, gm_cell, cap_bank; runs in build/records/mismatch/thd_1m_thd_250k_ss_hot/spec

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| THD at 100 mV peak differential, fc/5, 1 MHz range | at most -38 | -62.002 | dBc | ss_hot | -62.002 | -62.002 | met on the schematic |
| THD at 100 mV peak differential, fc/5, 250 kHz range | at most -38 | -61.84 | dBc | ss_hot | -61.84 | -61.84 | met on the schematic |
| THD at 100 mV peak differential, fc/5, 1 MHz range (stretch) | at most -45 | -62.002 | dBc | ss_hot | -62.002 | -62.002 | met on the schematic (stretch) |
| THD at 100 mV peak differential, fc/5, 250 kHz range (stretch) | at most -45 | -61.84 | dBc | ss_hot | -61.84 | -61.84 | met on the schematic (stretch) |
| THD under mismatch, 100 mV peak, fc/5, 1 MHz range | at most -38 | -53.731 | dBc | ss_hot sample 13 | -61.339 | -53.731 | met on the schematic (stretch) |
| HD2 under mismatch, 100 mV peak, fc/5, 1 MHz range | at most -38 | -54.023 | dBc | ss_hot sample 13 | -68.889 | -54.023 | met on the schematic (stretch) |
| THD under mismatch, 100 mV peak, fc/5, 250 kHz range | at most -38 | -54.175 | dBc | ss_hot sample 13 | -61.869 | -54.175 | met on the schematic (stretch) |
| HD2 under mismatch, 100 mV peak, fc/5, 250 kHz range | at most -38 | -54.52 | dBc | ss_hot sample 13 | -70.171 | -54.52 | met on the schematic (stretch) |

## offset at tt,ss_cold,ss_hot,ff_cold,ff_hot

Command: `signoff sim records/mismatch.toml offset --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 20 -j 3 --out build/records/mismatch/offset_tt_ss_cold_ss_hot_ff_cold_ff_hot`

    offset tt mismatch: offset_mv=-11.431..11.466(sigma 6.29), common_mv=-26.821..34.577(sigma 17.2)
    offset ss_cold mismatch: offset_mv=-11.467..11.789(sigma 6.39), common_mv=-34.53..32.484(sigma 18.4)
    offset ss_hot mismatch: offset_mv=-11.677..12.056(sigma 6.56), common_mv=-35.377..30.487(sigma 18.2)
    offset ff_cold mismatch: offset_mv=-11.25..11.006(sigma 6.08), common_mv=-19.39..37.181(sigma 16.2)
    offset ff_hot mismatch: offset_mv=-11.447..11.279(sigma 6.24), common_mv=-19.686..36.812(sigma 16.1)
    Not a sign-off. Schematic of bias, gm_cell, cap_bank; runs in build/records/mismatch/offset_tt_ss_cold_ss_hot_ff_cold_ff_hot/spec

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| differential output offset under mismatch, quiet input, 1 MHz range | at least -10, at most 10 | 12.056 | mV | ss_hot sample 1 | -11.677 | 12.056 | missed on the schematic (stretch) |
