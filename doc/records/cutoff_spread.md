# Cutoff spread

Written by `make cutoff-spread` (doc/cutoff_spread.py) from the runs below; do not edit.

The cutoff follows w0 = Gm/sqrt(C1*C2). Gm moves with mobility, process and supply through the transconductor, and C1 and C2 hold the MIM banks, the devices of the cells and, at node 2, the 2 pF ADC load. We move one term at a time away from tt and set the results against the five corners. Every figure is from the filter with the extracted gm_cell in all four positions and bias and cap_bank as schematic, and every cutoff is the -3 dB point that the ac bench reports.

| Run | Command |
|---|---|
| A | `signoff sim records/cutoff_spread.toml ac --corner tt,ss_cold,ss_hot,ff_cold,ff_hot,x_tt_0c,x_tt_70c,x_ss_27c,x_ff_27c,x_tt_1v62,x_tt_1v98,x_tt_cap_high,x_tt_cap_low -j 3 --out build/records/cutoff_spread/ac` |
| B | `signoff sim records/cutoff_spread.toml ac_mim --corner tt --out build/records/cutoff_spread/mim` |

The kit sizes a MIM plate as density*(w + offset)*(l + offset), with 2.00 fF/um^2 and an offset of 0.15 um at tt. Run B is the ac bench with every plate altered in place after the kit has sized it, because the kit's density and offset carry a random term that a later .param cannot replace. Its shrink takes 0.15 um off each side of every plate, which removes the offset.

## MIM share of the node capacitance

| Range | Node | MIM a side | Node a side | MIM share |
|---|---|---|---|---|
| 1 MHz range | node 1 (C1) | 0.160 pF | 1.52 pF | 10.6 % |
| 1 MHz range | node 2 (C2) | 0.009 pF | 2.67 pF | 0.3 % |
| 250 kHz range | node 1 (C1) | 4.381 pF | 5.72 pF | 76.6 % |
| 250 kHz range | node 2 (C2) | 7.943 pF | 10.61 pF | 74.8 % |

The MIM column is the kit model's plate capacitance at tt, summed by run B (the switched plates count on the 250 kHz range only). The node column is arithmetic on run B: 100 fF added a side to one node lowers the fitted f0 by the factor sqrt(C/(C + 100 fF)), because f0 goes as 1/sqrt(C1*C2). The fitted Q moved as Q = sqrt(C1/C2) predicts to within 0.12 %, so the two capacitances are consistent.

On the 1 MHz range the switched plates float in series with their bottom-plate parasitic, which counts here with the device capacitance. The 2 pF load alone is 75 % of C2 there, so that range's cutoff holds for that load only.

## Terms

At tt the cutoff is 985.2 kHz on the 1 MHz range and 253.6 kHz on the 250 kHz range. Each term below moves one quantity with everything else at tt, and is given as a percent of that tt cutoff.

| Term | Setting | 1 MHz range | 250 kHz range | From |
|---|---|---|---|---|
| MIM density | 1.778 fF/um^2 | +0.04 % | +9.12 % | run B, mim_low_*.raw |
| MIM density | 2.231 fF/um^2 | -0.04 % | -8.00 % | run B, mim_high_*.raw |
| MIM plate shrink | every side 0.15 um shorter | +0.05 % | +1.37 % | run B, mim_shrink_*.raw |
| Kit capacitor corner | low: 1.78 fF/um^2, plate offset 0.055 um | +0.06 % | +9.94 % | run A, x_tt_cap_low |
| Kit capacitor corner | high: 2.23 fF/um^2, plate offset 0.245 um | -0.08 % | -8.78 % | run A, x_tt_cap_high |
| Temperature | 0 C | +5.43 % | +5.44 % | run A, x_tt_0c |
| Temperature | 70 C | -7.05 % | -7.12 % | run A, x_tt_70c |
| Process | ss | -3.94 % | -3.97 % | run A, x_ss_27c |
| Process | ff | +3.95 % | +3.99 % | run A, x_ff_27c |
| Supply | 1.62 V | -2.38 % | -2.63 % | run A, x_tt_1v62 |
| Supply | 1.98 V | +1.40 % | +1.53 % | run A, x_tt_1v98 |

On the 250 kHz range the MIM is nearly the same share of both nodes, so the MIM terms move f0 and leave Q alone. Arithmetic from the shares above gives +9.18 % for the low density, against +9.12 % simulated. On the 1 MHz range the MIM is only the fixed part of node 1, and a larger C1 lowers f0 but raises Q, which keeps the -3 dB point almost still.

## Against the corners

The product column is arithmetic: the ratios of a corner's own terms multiplied together.

| Corner | Its terms | 1 MHz range | product | 250 kHz range | product |
|---|---|---|---|---|---|
| tt | | 985.2 kHz | | 253.6 kHz | |
| ss_cold | ss, 0 C, 1.62 V, cap high | 968.9 kHz (-1.65 %) | -1.21 % | 227.3 kHz (-10.35 %) | -10.07 % |
| ss_hot | ss, 70 C, 1.62 V, cap high | 856.5 kHz (-13.06 %) | -12.91 % | 200.7 kHz (-20.86 %) | -20.79 % |
| ff_cold | ff, 0 C, 1.98 V, cap low | 1095.7 kHz (+11.22 %) | +11.19 % | 310.5 kHz (+22.43 %) | +22.39 % |
| ff_hot | ff, 70 C, 1.98 V, cap low | 963.9 kHz (-2.16 %) | -1.98 % | 273.3 kHz (+7.77 %) | +7.81 % |

The terms combine as factors: the product of a corner's own terms lands within 0.44 points of the simulated corner on both ranges, while their plain sum misses by up to 1.65.

On the 1 MHz range the corners span -13.06 % (ss_hot) to +11.22 % (ff_cold) of tt, that is 856.5 to 1095.7 kHz against the specification's 650 to 1350 kHz.

On the 250 kHz range the corners span -20.86 % (ss_hot) to +22.43 % (ff_cold) of tt, that is 200.7 to 310.5 kHz against the specification's 162.5 to 337.5 kHz.

The hand budget of the design review (finding 8) put the 250 kHz range at -24 % to +25 %, with Gm taken as sqrt(mu) alone (+10 % at 0 C, -12 % at 70 C), process at +-2 % and no supply term. Simulated on that range, temperature gives +5.44 % and -7.12 %, process -3.97 % and +3.99 %, and supply -2.63 % and +1.53 %.

The 0.15 um plate shrink is in no corner. On top of ff_cold it would put the 250 kHz range at 314.7 kHz, still inside the specification's 337.5 kHz.
