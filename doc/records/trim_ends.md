# Trim end codes

Written by `make trim-ends` (doc/trim_ends.py) from the runs below; do not edit.

The benches of the filter run with every trim pin low (code 0) and every trim pin high (code 31), PD low, at five corners. All four gm_cells run from the extracted layout, and bias, trim_dac, cap_bank and ctrl as schematics. The Gm error comes from the gm_ends bench, one gm_cell on the bias block's current at each code. A missed row in a section below belongs to the code-16 benches that the configuration includes and does not apply here.

## Benches at codes 0 and 31

Command: `signoff sim build/records/trim_ends/trim_ends.toml ac_code0 ac_code31 thd_1m_code0 thd_1m_code31 thd_250k_code0 thd_250k_code31 cmfb_code0 cmfb_code31 sat_code0 sat_code31 noise_code0 noise_code31 power_code0 power_code31 --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 3 --out build/records/trim_ends/run` (exit 0)

    Not a sign-off. Schematic of ctrl, bias, plate_bias, cap_bank; runs in build/records/trim_ends/run/spec

No row judges these figures.

## Gm error and saturation margin on the end-code rows

Command: `signoff sim signoff/sassafras_biquad.toml gm_ends sat_top --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 3 --out build/records/trim_ends/gm` (exit 0)

    gm_ends tt: i0_code0_ua=2.3268, i0_code31_ua=3.4946, gm_error_pct=0.32931..1.459, gm0_us=11.063..13.495
    gm_ends ss_cold: i0_code0_ua=2.2896, i0_code31_ua=3.419, gm_error_pct=0.11502..2.4724, gm0_us=10.973..13.397
    gm_ends ss_hot: i0_code0_ua=2.3023, i0_code31_ua=3.443, gm_error_pct=1.2098..3.2719, gm0_us=9.7882..11.82
    gm_ends ff_cold: i0_code0_ua=2.3582, i0_code31_ua=3.5521, gm_error_pct=1.3907..3.7595, gm0_us=12.25..15.019
    gm_ends ff_hot: i0_code0_ua=2.3655, i0_code31_ua=3.563, gm_error_pct=0.715..3.1269, gm0_us=10.866..13.149
    Not a sign-off. Schematic of ctrl, bias, plate_bias, cap_bank; runs in build/records/trim_ends/gm/spec

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| transconductor (Gm max - Gm min)/Gm(0) over +-150 mV differential, each output and their difference, on the bias block's I0 at trim codes 0 and 31 | at most 5 | 3.7595 | % | ff_cold | 0.11502 | 3.7595 | met on the schematic |
| least Vds - Vdsat at 0 and +-150 mV differential DC on the 1 MHz range at trim code 31, the highest I0 | at least 0 | 21.46 | mV | ss_hot | 21.46 | 107.03 | met on the schematic |

## Figures

The worst of each bench over its ranges and operating points (least for the phase margin and the saturation margin, largest otherwise).

| Figure | Code | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| cutoff, 1 MHz range (kHz) | 0 | 879.9 | 866.2 | 771.1 | 974.4 | 863.6 |
| cutoff, 1 MHz range (kHz) | 31 | 1071 | 1052 | 924.1 | 1195 | 1045 |
| Q, 1 MHz range | 0 | 0.7047 | 0.7066 | 0.7011 | 0.7009 | 0.6969 |
| Q, 1 MHz range | 31 | 0.7078 | 0.706 | 0.6998 | 0.7049 | 0.7011 |
| cutoff, 250 kHz range (kHz) | 0 | 214.8 | 191.2 | 168.8 | 265.3 | 233.6 |
| cutoff, 250 kHz range (kHz) | 31 | 303.8 | 275.6 | 243 | 367.5 | 322.8 |
| Q, 250 kHz range | 0 | 0.7005 | 0.6944 | 0.6908 | 0.701 | 0.7002 |
| Q, 250 kHz range | 31 | 0.7011 | 0.696 | 0.6914 | 0.7011 | 0.6985 |
| THD, 1 MHz range (dBc) | 0 | -62.47 | -59.8 | -67.4 | -58.47 | -69.57 |
| THD, 1 MHz range (dBc) | 31 | -66.06 | -68.54 | -73.92 | -63.22 | -69.65 |
| THD, 250 kHz range (dBc) | 0 | -79.06 | -74.7 | -65.48 | -67.06 | -68.97 |
| THD, 250 kHz range (dBc) | 31 | -76.15 | -72.67 | -67.65 | -70.57 | -69.43 |
| least CMFB phase margin, both ranges (deg) | 0 | 73.86 | 77.06 | 76.75 | 71.75 | 71.25 |
| least CMFB phase margin, both ranges (deg) | 31 | 74.68 | 78.17 | 78.2 | 72.24 | 71.89 |
| least Vds - Vdsat, 1 MHz range (mV) | 0 | 107 | 116.1 | 109.8 | 105.5 | 98.6 |
| least Vds - Vdsat, 1 MHz range (mV) | 31 | 59.18 | 60.23 | 21.46 | 89.77 | 55.5 |
| output noise, 1 MHz range (uVrms) | 0 | 223.8 | 213.2 | 241.5 | 210.6 | 239.1 |
| output noise, 1 MHz range (uVrms) | 31 | 229.7 | 218.9 | 247.6 | 215.5 | 245 |
| power, 1 MHz range (uW) | 0 | 234.6 | 202.5 | 206.7 | 265.1 | 268.3 |
| power, 1 MHz range (uW) | 31 | 342 | 292.8 | 299.6 | 386.7 | 390.9 |
| largest Gm error, bias block's I0 (%) | 0 | 1.459 | 2.45 | 3.272 | 3.76 | 3.127 |
| largest Gm error, bias block's I0 (%) | 31 | 0.7588 | 2.472 | 2.642 | 1.581 | 1.526 |
