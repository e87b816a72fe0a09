# Trim end codes

Written by `make trim-ends` (doc/trim_ends.py) from the runs below; do not edit.

The benches of the filter run with every trim pin low (code 0) and every trim pin high (code 31), PD low, at five corners. All four gm_cells run from the extracted layout, and bias, trim_dac, cap_bank and ctrl as schematics. The Gm error comes from the gm_ends bench, one gm_cell on the bias block's current at each code. A missed row in a section below belongs to the code-16 benches that the configuration includes and does not apply here.

## Benches at codes 0 and 31

Command: `signoff sim build/records/trim_ends/trim_ends.toml ac_code0 ac_code31 thd_1m_code0 thd_1m_code31 thd_250k_code0 thd_250k_code31 cmfb_code0 cmfb_code31 sat_code0 sat_code31 noise_code0 noise_code31 power_code0 power_code31 --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2 --out build/records/trim_ends/run` (exit 0)

    Not a sign-off. Schematic of ctrl, bias, cap_bank; runs in build/records/trim_ends/run/spec

No row judges these figures.

## Gm error and saturation margin on the end-code rows

Command: `signoff sim signoff/sassafras_biquad.toml gm_ends sat_top --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2 --out build/records/trim_ends/gm` (exit 0)

    gm_ends tt: i0_code0_ua=2.1246, i0_code31_ua=3.3964, gm_error_pct=0.33093..1.7218, gm0_us=10.548..13.307
    gm_ends ss_cold: i0_code0_ua=2.0961, i0_code31_ua=3.3269, gm_error_pct=0.18875..3.7029, gm0_us=10.462..13.204
    gm_ends ss_hot: i0_code0_ua=2.1052, i0_code31_ua=3.3477, gm_error_pct=1.2212..3.1785, gm0_us=9.3519..11.663
    gm_ends ff_cold: i0_code0_ua=2.1514, i0_code31_ua=3.4516, gm_error_pct=1.4431..4.9712, gm0_us=11.662..14.799
    gm_ends ff_hot: i0_code0_ua=2.1579, i0_code31_ua=3.462, gm_error_pct=0.78876..3.2149, gm0_us=10.365..12.967
    Not a sign-off. Schematic of ctrl, bias, cap_bank; runs in build/records/trim_ends/gm/spec

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| transconductor (Gm max - Gm min)/Gm(0) over +-150 mV differential, each output and their difference, on the bias block's I0 at trim codes 0 and 31 | at most 5 | 4.9712 | % | ff_cold | 0.18875 | 4.9712 | met on the schematic |
| least Vds - Vdsat at 0 and +-150 mV differential DC on the 1 MHz range at trim code 31, the highest I0 | at least 0 | 29.02 | mV | ss_hot | 29.02 | 175.38 | met on the schematic |

## Figures

The worst of each bench over its ranges and operating points (least for the phase margin and the saturation margin, largest otherwise).

| Figure | Code | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| cutoff, 1 MHz range (kHz) | 0 | 835.8 | 820.2 | 733.3 | 927.1 | 826.3 |
| cutoff, 1 MHz range (kHz) | 31 | 1052 | 1029 | 906.5 | 1174 | 1030 |
| Q, 1 MHz range | 0 | 0.7031 | 0.702 | 0.6974 | 0.7018 | 0.6992 |
| Q, 1 MHz range | 31 | 0.7057 | 0.7014 | 0.6962 | 0.7054 | 0.7032 |
| cutoff, 250 kHz range (kHz) | 0 | 203.9 | 181.4 | 160.5 | 251.8 | 222 |
| cutoff, 250 kHz range (kHz) | 31 | 307.7 | 278.8 | 246.5 | 372.3 | 328.2 |
| Q, 250 kHz range | 0 | 0.6996 | 0.6937 | 0.6904 | 0.7002 | 0.6995 |
| Q, 250 kHz range | 31 | 0.7029 | 0.6964 | 0.6929 | 0.7043 | 0.7033 |
| THD, 1 MHz range (dBc) | 0 | -61.47 | -58.74 | -62.38 | -57.48 | -63.39 |
| THD, 1 MHz range (dBc) | 31 | -70.09 | -71.28 | -68.12 | -66.09 | -71.21 |
| THD, 250 kHz range (dBc) | 0 | -78.28 | -72.69 | -64.84 | -66.1 | -67.74 |
| THD, 250 kHz range (dBc) | 31 | -80.75 | -75.25 | -66.14 | -68.82 | -70.56 |
| least CMFB phase margin, both ranges (deg) | 0 | 76 | 78.96 | 78.42 | 74.16 | 73.31 |
| least CMFB phase margin, both ranges (deg) | 31 | 76.54 | 79.85 | 79.67 | 74.43 | 73.81 |
| least Vds - Vdsat, 1 MHz range (mV) | 0 | 154.9 | 140.6 | 127.1 | 178.2 | 161.5 |
| least Vds - Vdsat, 1 MHz range (mV) | 31 | 65.48 | 67.38 | 29.02 | 95.44 | 62.27 |
| output noise, 1 MHz range (uVrms) | 0 | 222.3 | 211.4 | 239.7 | 209.8 | 238.6 |
| output noise, 1 MHz range (uVrms) | 31 | 229.2 | 217.9 | 246.7 | 215.4 | 245.1 |
| power, 1 MHz range (uW) | 0 | 214.6 | 186 | 189.7 | 241.4 | 244.6 |
| power, 1 MHz range (uW) | 31 | 331.6 | 284.2 | 290.8 | 373.9 | 378.6 |
| largest Gm error, bias block's I0 (%) | 0 | 1.722 | 3.703 | 3.179 | 4.971 | 3.215 |
| largest Gm error, bias block's I0 (%) | 31 | 0.7792 | 2.25 | 2.694 | 1.609 | 1.743 |
