# Cutoff against trim code

Written by `make trim-sweep` (doc/trim_plot.py) from the run below; do not edit.

Command: `signoff sim records/trim.toml trim_sweep --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 3 --out build/records/trim_sweep`

Every code of both ranges is simulated at each corner's own process, capacitor corner, temperature and supply, with the extracted gm_cell in all four positions and bias, trim_dac, cap_bank and ctrl as schematic. The cutoff is the -3 dB point of the ac bench's response. A step is the change from one code to the next, as a percent of the lower code's cutoff.

![cutoff against trim code](../trim_fc_code.png)

| Corner | Range | Code 0 | Code 16 | Code 31 | Largest step | Least step |
|---|---|---|---|---|---|---|
| tt | 1 MHz range | 879.9 kHz | 985.2 kHz | 1070.9 kHz | 0.79 % | 0.50 % |
| tt | 250 kHz range | 214.8 kHz | 253.6 kHz | 303.8 kHz | 1.66 % | 0.80 % |
| ss_cold | 1 MHz range | 866.2 kHz | 968.9 kHz | 1051.9 kHz | 0.82 % | 0.47 % |
| ss_cold | 250 kHz range | 191.2 kHz | 227.3 kHz | 275.6 kHz | 1.57 % | 0.88 % |
| ss_hot | 1 MHz range | 771.1 kHz | 856.5 kHz | 924.1 kHz | 0.75 % | 0.44 % |
| ss_hot | 250 kHz range | 168.8 kHz | 200.7 kHz | 243.0 kHz | 1.60 % | 0.88 % |
| ff_cold | 1 MHz range | 974.4 kHz | 1095.7 kHz | 1194.6 kHz | 0.84 % | 0.54 % |
| ff_cold | 250 kHz range | 265.3 kHz | 310.5 kHz | 367.5 kHz | 1.75 % | 0.69 % |
| ff_hot | 1 MHz range | 863.6 kHz | 963.9 kHz | 1044.9 kHz | 0.82 % | 0.50 % |
| ff_hot | 250 kHz range | 233.6 kHz | 273.3 kHz | 322.8 kHz | 1.93 % | 0.66 % |

The cutoff rises with every code at every corner on both ranges.
