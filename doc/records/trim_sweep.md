# Cutoff against trim code

Written by `make trim-sweep` (doc/trim_plot.py) from the run below; do not edit.

Command: `signoff sim records/trim.toml trim_sweep --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2 --out build/records/trim_sweep`

Every code of both ranges is simulated at each corner's own process, capacitor corner, temperature and supply, with the extracted gm_cell in all four positions and bias, trim_dac, cap_bank and ctrl as schematic. The cutoff is the -3 dB point of the ac bench's response. A step is the change from one code to the next, as a percent of the lower code's cutoff.

![cutoff against trim code](../trim_fc_code.png)

| Corner | Range | Code 0 | Code 16 | Code 31 | Largest step | Least step |
|---|---|---|---|---|---|---|
| tt | 1 MHz range | 835.8 kHz | 956.0 kHz | 1051.7 kHz | 0.96 % | 0.56 % |
| tt | 250 kHz range | 203.9 kHz | 246.9 kHz | 307.7 kHz | 1.65 % | 1.10 % |
| ss_cold | 1 MHz range | 820.8 kHz | 937.5 kHz | 1029.3 kHz | 1.00 % | 0.51 % |
| ss_cold | 250 kHz range | 181.4 kHz | 221.3 kHz | 278.8 kHz | 1.74 % | 1.12 % |
| ss_hot | 1 MHz range | 733.3 kHz | 831.3 kHz | 906.5 kHz | 0.91 % | 0.53 % |
| ss_hot | 250 kHz range | 160.5 kHz | 195.7 kHz | 246.5 kHz | 1.71 % | 1.13 % |
| ff_cold | 1 MHz range | 927.1 kHz | 1064.0 kHz | 1174.0 kHz | 1.00 % | 0.59 % |
| ff_cold | 250 kHz range | 251.8 kHz | 302.4 kHz | 372.3 kHz | 1.53 % | 1.02 % |
| ff_hot | 1 MHz range | 826.3 kHz | 940.1 kHz | 1029.8 kHz | 0.95 % | 0.50 % |
| ff_hot | 250 kHz range | 222.0 kHz | 266.5 kHz | 328.2 kHz | 1.56 % | 1.05 % |

The cutoff rises with every code at every corner on both ranges.
