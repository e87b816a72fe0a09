# Cutoff against trim code

Written by `make trim-sweep` (doc/trim_plot.py) from the run below; do not edit.

Command: `signoff sim records/trim.toml trim_sweep --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 5 --out build/records/trim_sweep`

Every code of both ranges is simulated at each corner's own process, capacitor corner, temperature and supply, with the extracted gm_cell in all four positions and bias, trim_dac, cap_bank and ctrl as schematic. The cutoff is the -3 dB point of the ac bench's response. A step is the change from one code to the next, as a percent of the lower code's cutoff.

![cutoff against trim code](../trim_fc_code.png)

| Corner | Range | Code 0 | Code 16 | Code 31 | Largest step | Least step |
|---|---|---|---|---|---|---|
| tt | 1 MHz range | 879.0 kHz | 984.2 kHz | 1069.8 kHz | 0.79 % | 0.50 % |
| tt | 250 kHz range | 209.5 kHz | 253.7 kHz | 315.0 kHz | 1.87 % | 0.91 % |
| ss_cold | 1 MHz range | 865.2 kHz | 967.9 kHz | 1050.8 kHz | 0.82 % | 0.48 % |
| ss_cold | 250 kHz range | 186.1 kHz | 227.4 kHz | 286.0 kHz | 1.78 % | 1.05 % |
| ss_hot | 1 MHz range | 770.3 kHz | 855.7 kHz | 923.1 kHz | 0.75 % | 0.44 % |
| ss_hot | 250 kHz range | 164.4 kHz | 200.7 kHz | 252.3 kHz | 1.83 % | 1.04 % |
| ff_cold | 1 MHz range | 973.4 kHz | 1094.5 kHz | 1193.3 kHz | 0.83 % | 0.54 % |
| ff_cold | 250 kHz range | 258.7 kHz | 310.6 kHz | 380.6 kHz | 1.95 % | 0.84 % |
| ff_hot | 1 MHz range | 862.6 kHz | 962.9 kHz | 1043.7 kHz | 0.82 % | 0.50 % |
| ff_hot | 250 kHz range | 227.9 kHz | 273.4 kHz | 334.2 kHz | 2.15 % | 0.80 % |

The cutoff rises with every code at every corner on both ranges.
