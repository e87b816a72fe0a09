# Cutoff against trim code

Written by `make trim-sweep` (doc/trim_plot.py) from the run below; do not edit.

Command: `signoff sim records/trim.toml trim_sweep --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 7 --out build/records/trim_sweep`

Every code of both ranges is simulated at each corner's own process, capacitor corner, temperature and supply, with every drawn leaf extracted and the top's wires as estimates. The cutoff is the -3 dB point of the ac bench's response. A step is the change from one code to the next, as a percent of the lower code's cutoff.

![cutoff against trim code](../trim_fc_code.png)

| Corner | Range | Code 0 | Code 16 | Code 31 | Largest step | Least step |
|---|---|---|---|---|---|---|
| tt | 1 MHz range | 791.7 kHz | 886.2 kHz | 963.5 kHz | 0.80 % | 0.49 % |
| tt | 250 kHz range | 211.6 kHz | 247.7 kHz | 293.9 kHz | 1.75 % | 0.66 % |
| ss_cold | 1 MHz range | 778.2 kHz | 871.2 kHz | 945.2 kHz | 0.82 % | 0.50 % |
| ss_cold | 250 kHz range | 188.5 kHz | 222.5 kHz | 267.1 kHz | 1.68 % | 0.78 % |
| ss_hot | 1 MHz range | 693.2 kHz | 769.7 kHz | 830.7 kHz | 0.73 % | 0.47 % |
| ss_hot | 250 kHz range | 166.5 kHz | 196.4 kHz | 235.6 kHz | 1.76 % | 0.71 % |
| ff_cold | 1 MHz range | 877.9 kHz | 986.4 kHz | 1075.5 kHz | 0.81 % | 0.53 % |
| ff_cold | 250 kHz range | 260.9 kHz | 302.8 kHz | 354.8 kHz | 1.79 % | 0.61 % |
| ff_hot | 1 MHz range | 777.9 kHz | 868.5 kHz | 940.7 kHz | 0.80 % | 0.49 % |
| ff_hot | 250 kHz range | 229.8 kHz | 266.4 kHz | 311.8 kHz | 1.86 % | 0.54 % |

The cutoff rises with every code at every corner on both ranges.
