# Mismatch record

Written by `make mismatch` from the tables that signoff sim leaves; do not edit.

## thd_1m thd_250k at tt

Command: `signoff sim records/mismatch.toml thd_1m thd_250k --corner tt --samples 20 -j 6 --out build/records/mismatch/thd_1m_thd_250k_tt` (exit 0)

    thd_1m tt mismatch: thd_db=-69.119..-51.862(sigma 5.24), hd2_db=-73.667..-51.874(sigma 6.62), hd3_db=-77.683..-59.943(sigma 5.4)
    thd_250k tt mismatch: thd_db=-72.519..-51.903(sigma 6.46), hd2_db=-74.578..-51.933(sigma 7.12), hd3_db=-85.642..-63.535(sigma 5.84)
    Not a sign-off. Schematic of bias, cap_bank; runs in build/records/mismatch/thd_1m_thd_250k_tt/spec

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| THD at 100 mV peak differential, fc/5, 1 MHz range | at most -38 | -67.16 | dBc | tt | -67.16 | -67.16 | met on the schematic |
| THD at 100 mV peak differential, fc/5, 250 kHz range | at most -38 | -79.302 | dBc | tt | -79.302 | -79.302 | met on the schematic |
| THD at 100 mV peak differential, fc/5, 1 MHz range (stretch) | at most -45 | -67.16 | dBc | tt | -67.16 | -67.16 | met on the schematic (stretch) |
| THD at 100 mV peak differential, fc/5, 250 kHz range (stretch) | at most -45 | -79.302 | dBc | tt | -79.302 | -79.302 | met on the schematic (stretch) |
| THD under mismatch, 100 mV peak, fc/5, 1 MHz range | at most -38 | -51.862 | dBc | tt sample 6 | -69.119 | -51.862 | met on the schematic (stretch) |
| HD2 under mismatch, 100 mV peak, fc/5, 1 MHz range | at most -38 | -51.874 | dBc | tt sample 6 | -73.667 | -51.874 | met on the schematic (stretch) |
| THD under mismatch, 100 mV peak, fc/5, 250 kHz range | at most -38 | -51.903 | dBc | tt sample 6 | -72.519 | -51.903 | met on the schematic (stretch) |
| HD2 under mismatch, 100 mV peak, fc/5, 250 kHz range | at most -38 | -51.933 | dBc | tt sample 6 | -74.578 | -51.933 | met on the schematic (stretch) |

## thd_1m thd_250k at ss_hot

Command: `signoff sim records/mismatch.toml thd_1m thd_250k --corner ss_hot --samples 20 -j 6 --out build/records/mismatch/thd_1m_thd_250k_ss_hot` (exit 0)

    thd_1m ss_hot mismatch: thd_db=-67.057..-53.633(sigma 4.09), hd2_db=-73.812..-54.115(sigma 6.53), hd3_db=-69.268..-61.219(sigma 2.04)
    thd_250k ss_hot mismatch: thd_db=-66.546..-54.017(sigma 3.91), hd2_db=-80.485..-54.618(sigma 7.68), hd3_db=-69.592..-62.633(sigma 2.07)
    Not a sign-off. Schematic of bias, cap_bank; runs in build/records/mismatch/thd_1m_thd_250k_ss_hot/spec

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| THD at 100 mV peak differential, fc/5, 1 MHz range | at most -38 | -65.008 | dBc | ss_hot | -65.008 | -65.008 | met on the schematic |
| THD at 100 mV peak differential, fc/5, 250 kHz range | at most -38 | -65.056 | dBc | ss_hot | -65.056 | -65.056 | met on the schematic |
| THD at 100 mV peak differential, fc/5, 1 MHz range (stretch) | at most -45 | -65.008 | dBc | ss_hot | -65.008 | -65.008 | met on the schematic (stretch) |
| THD at 100 mV peak differential, fc/5, 250 kHz range (stretch) | at most -45 | -65.056 | dBc | ss_hot | -65.056 | -65.056 | met on the schematic (stretch) |
| THD under mismatch, 100 mV peak, fc/5, 1 MHz range | at most -38 | -53.633 | dBc | ss_hot sample 8 | -67.057 | -53.633 | met on the schematic (stretch) |
| HD2 under mismatch, 100 mV peak, fc/5, 1 MHz range | at most -38 | -54.115 | dBc | ss_hot sample 8 | -73.812 | -54.115 | met on the schematic (stretch) |
| THD under mismatch, 100 mV peak, fc/5, 250 kHz range | at most -38 | -54.017 | dBc | ss_hot sample 8 | -66.546 | -54.017 | met on the schematic (stretch) |
| HD2 under mismatch, 100 mV peak, fc/5, 250 kHz range | at most -38 | -54.618 | dBc | ss_hot sample 8 | -80.485 | -54.618 | met on the schematic (stretch) |

## offset at tt,ss_cold,ss_hot,ff_cold,ff_hot

Command: `signoff sim records/mismatch.toml offset --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 20 -j 6 --out build/records/mismatch/offset_tt_ss_cold_ss_hot_ff_cold_ff_hot` (exit 0)

    offset tt mismatch: offset_mv=-10.524..11.883(sigma 6.84), common_mv=-37.651..41.405(sigma 22.3)
    offset ss_cold mismatch: offset_mv=-10.823..12.5(sigma 7.09), common_mv=-35.541..45.93(sigma 23.2)
    offset ss_hot mismatch: offset_mv=-11.081..12.61(sigma 7.22), common_mv=-39.711..41.937(sigma 23.1)
    offset ff_cold mismatch: offset_mv=-10.081..11.143(sigma 6.5), common_mv=-35.473..39.944(sigma 21.2)
    offset ff_hot mismatch: offset_mv=-10.302..11.328(sigma 6.63), common_mv=-37.52..38.115(sigma 21.2)
    Not a sign-off. Schematic of bias, cap_bank; runs in build/records/mismatch/offset_tt_ss_cold_ss_hot_ff_cold_ff_hot/spec

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| differential output offset under mismatch, quiet input, 1 MHz range | at least -10, at most 10 | 12.61 | mV | ss_hot sample 2 | -11.081 | 12.61 | missed on the schematic (stretch) |
