# sassafras-biquad datasheet

sassafras-biquad is a fully differential second-order gm-C low-pass filter
for SKY130 at 1.8 V, built as the anti-alias stage ahead of the ADC of a
wearable bioimpedance chip. It has a Butterworth response with a cutoff of
1 MHz or 250 kHz, chosen by the static RANGE pin. Four equal transconductors
(gm_cell) set the response: gm1 drives node 1 from the input, gm2 drives the
output node from node 1, gm3 feeds the output back to node 1 and gm4 damps
node 1. Each gm_cell is an adaptively biased linear MOS pair after Tongpoon,
"A Novel Design of Adaptively Biased Linear MOS Transconductor" (sections
3.1 and 3.2), so its Gm = sqrt(2*K*I0) holds over +-150 mV with no supply
voltage in it, and each carries its own common-mode feedback. MIM banks
switched by RANGE add three times each node's capacitance for the 250 kHz
range. The 2 pF ADC load is most of the output node on the 1 MHz range, so
the cutoff is specified for that load. PD switches the filter off between
measurements, holding its nodes at their running levels, and a five-bit
code trims the cutoff of the selected range once for each part: by bank
units on the 250 kHz range and by the cells' bias current on the 1 MHz
range.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V, shared with the chip's logic |
| VSS | supply | ground |
| INP, INN | input | differential input, common mode at VCM, driven through 1 kohm a side |
| OUTP, OUTN | output | differential output, 2 pF ADC load a side |
| VCM | input | common-mode reference, 1.25 V, through 1 kohm |
| IREF | input | 5 uA reference current, sunk out of the pin by the chip's reference |
| RANGE | input | static: high selects 250 kHz, low 1 MHz |
| PD | input | static logic level from the chip's logic on the same VDD; high switches the filter off |
| T4 .. T0 | input | static trim code of the selected range, T4 the MSB; a higher code gives a higher cutoff, and code 16 (T4 high, the rest low) is the untrimmed design |

## Operating conditions

| Condition | Value |
|---|---|
| Supply | 1.62 to 1.98 V, 1.8 V typical |
| Temperature | 0 to 70 C |
| Source | 1 kohm a side |
| Load | 2 pF a side |
| VCM | 1.25 V |
| IREF | 5 uA |
| RANGE | static while the filter runs (see the range change below) |
| PD, T4 .. T0 | static logic levels, 0 or VDD |
| Trim code | found once at 27 C and 1.8 V and then held (see the trim below) |

The five corners of every figure below are tt (1.8 V, 27 C); ss at 1.62 V
with 0 C (ss_cold) and 70 C (ss_hot), with high resistors and capacitors;
and ff at 1.98 V with 0 C (ff_cold) and 70 C (ff_hot), with low resistors
and capacitors.

## Characteristics

Each figure names its source and the run that made it. "Extracted" means
the filter with all four gm_cells simulated from the extraction of the drawn
core (capacitance only) and the other blocks (bias, trim_dac, cap_bank,
ctrl, plate_tie, plate_bias, shifter) as schematics with estimated wire
loads. signoff's own tables say "met on the schematic" for these rows,
because those blocks have no layout. Every figure runs with PD low and trim
code 16 unless it says otherwise. The runs are:

| Run | Command |
|---|---|
| S | `signoff run signoff/sassafras_biquad.toml` (every row at the five corners), in a clean clone of commit ea6303c |
| G | `signoff run signoff/gm_cell.toml` (the drawn core alone), in the same clone |
| T | `make thd-amplitude` (THD-against-amplitude record) |
| P | `make psrr-samples` (200-sample PSRR record) |
| R | `make range-change` (range-change record) |
| L | `make spectra` (long-spectrum record) |
| W | `make trim-sweep` (every trim code at five corners) |
| E | `make trim-ends` (every figure that the code moves, at codes 0 and 31) |

| Parameter | Limit | Typical (tt) | Worst | Where | Source | Run |
|---|---|---|---|---|---|---|
| Cutoff, 1 MHz range, code 16 | 650 to 1350 kHz | 985.2 kHz | 856.6 / 1095.7 kHz | ss_hot / ff_cold | extracted | S |
| Cutoff, 250 kHz range, code 16 | 162.5 to 337.5 kHz | 253.6 kHz | 200.7 / 310.5 kHz | ss_hot / ff_cold | extracted | S |
| In-band gain at fc/5 after power-up, both ranges | -1 to +1 dB | -0.14 dB | -0.23 dB | ss_hot | extracted | S |
| THD, 100 mV peak differential at fc/5, 1 MHz range | at most -38 dBc (stretch -45) | -65.4 dBc | -61.7 dBc | ff_cold | extracted | S |
| THD, 100 mV peak differential at fc/5, 250 kHz range | at most -38 dBc (stretch -45) | -82.5 dBc | -66.0 dBc | ss_hot | extracted | S |
| Gm error over +-150 mV, each output and the difference | at most 5 % | 0.91 % | 2.82 % | ss_hot | extracted core alone | G, S |
| Differential PSRR at 100 kHz, both ranges | at least 40 dB | 108.6 dB | 106.6 dB | ss_hot | extracted | S |
| Differential PSRR at 100 kHz under mismatch, 20 samples a corner | at least 40 dB (stretch 50) | 65.6 dB | 53.7 dB | ss_cold | extracted | S |
| Output noise, 10 Hz to 2 MHz, 1 MHz range | at most 400 uVrms | 227 uVrms | 245 uVrms | ss_hot | extracted, .noise | S |
| CMFB phase margin, node 1 and node 2, both ranges | at least 55 deg | 74.3 deg | 71.6 deg | ff_hot | extracted | S |
| Power, 1 MHz range | at most 300 uW at tt | 290.0 uW | | tt | extracted | S |
| Least Vds - Vdsat at 0 and +-150 mV DC | at least 0 mV | 96.3 mV | 62.4 mV | ss_hot | extracted | S |
| Settling after a 10 us VDD ramp | at most 50 us | 18.3 us | 22.9 us | ss_hot | extracted | S |
| Model cutoff against the transistors, both ranges | at most 3 % | 0.86 % | 1.25 % | ss_cold | model and extracted | S |
| Level-shift loop phase margin (project row) | at least 55 deg | 71.3 deg | 71.2 deg | ff_hot | shifter schematic | S |
| Supply sideband, 10 mV of 100 kHz ripple on a 200 kHz tone, 1 MHz range (project row) | at most -66 dBc | -74.2 dBc | -64.8 dBc, missed | ss_hot | extracted | S |
| Supply current with PD high (project row) | at most 1 uA | 37 nA | 136 nA | ff_hot | extracted | S |
| Wake-up after PD falls, 1 MHz / 250 kHz range (project row) | at most 25 us | 1.4 / 4.3 us | 2.5 / 5.3 us | ss_hot | extracted | S |
| Trimmed cutoff at 27 C and 1.8 V, both ranges (project row) | within 3 % (stretch 1.5 %) | -0.24 % | +0.57 % | ss, 250 kHz range | extracted | S |
| Cutoff with the trimmed code held at the corner (project row) | within 12 % | -0.24 % | -9.72 % | ss_hot | extracted | S |
| Power at the typical part's trimmed code, 1 MHz range (project row) | at most 300 uW at tt | 296.9 uW (code 18) | | tt | extracted | S |
| Switched plates, least voltage 60 to 80 us after 0 V (project row) | at least 50 mV | 151 mV | 84.2 mV | ss_cold | extracted | S |
| RANGE rise, common mode back within 10 mV (project row) | at most 25 us | 9.7 us | 11.9 us | ss_hot | extracted | S |
| RANGE fall from plates at 0 V, common mode back within 10 mV (project row) | at most 25 us | 17.4 us | 18.7 us | ss_hot | extracted | S |

The supply-sideband row is the project's own and stays open at ss_hot
(design notes, supply sidebands on the extracted core); ss_cold reads
-66.2 dBc. Every other row is met at every corner. The rows of the trim's
end codes are in the trim section below.

The plain PSRR row compares OUTP and OUTN with no mismatch. On a symmetric
schematic they answer VDD identically, so that row reads only the
simulator's rounding (the measurement floors it at 180 dB). On the extracted
core it reads the asymmetry of the drawing, 106.6 to 109.9 dB over the
corners, since each row of gm_cell is drawn as one half and its mirror
image (63.9 to 66.9 dB before that redraw, design notes). The PSRR that a
part will show is therefore set by mismatch: the 20 fixed-seed samples a
corner give 53.7 dB at worst (ss_cold), and the 200-sample record is below.

## Supply rejection over 200 samples

The PSRR-under-mismatch record (run P) runs the psrr bench over 200
fixed-seed samples at tt and at ss_cold, the corner whose 20 samples read
least in its own five-corner run (53.7 dB, as in run S). Every sample meets
the specification's 40 dB and the 50 dB stretch row.

| Corner | Range | Yield at 40 dB | Yield at 50 dB | Least | Mean | Sigma |
|---|---|---|---|---|---|---|
| tt | 1 MHz | 200/200 | 200/200 | 62.7 dB | 75.3 dB | 5.8 dB |
| tt | 250 kHz | 200/200 | 200/200 | 64.0 dB | 75.8 dB | 6.4 dB |
| ss_cold | 1 MHz | 200/200 | 200/200 | 52.5 dB | 64.9 dB | 7.6 dB |
| ss_cold | 250 kHz | 200/200 | 200/200 | 52.6 dB | 65.3 dB | 7.4 dB |

The mean and sigma are taken over the figures in dB. The greatest sample
of each set reads 87 to 101 dB, where the mismatch of the sample nearly
cancels.

## Power-down

PD high stops every current of the filter: a PMOS header in each gm_cell
cuts its supply, a series switch opens the path from the IREF pin to the
reference diode, the trim DAC and the plate bias open their own switches,
and pulls set every gate that would float. The integrator nodes and the
outputs are held at VCM through PMOS hold switches, and a keeper at a
twentieth of the plate bias's current holds the switched plates just above
their running level, so that wake-up recharges nothing through the CMFB
(design notes, power-down and wake-up). The off current is taken from a
transient with INP and INN at VCM through 1 kohm and the bench's IREF sink
on; the wake-up starts from the operating point with PD high, the state
that a long power-down leaves, with a tone at fc/5 on the input.

| Corner | Supply current, PD high | Wake-up, 1 MHz range | Wake-up, 250 kHz range |
|---|---|---|---|
| tt | 37.4 nA | 1.36 us | 4.28 us |
| ss_cold | 21.1 nA | 1.51 us | 4.88 us |
| ss_hot | 22.7 nA | 2.54 us | 5.33 us |
| ff_cold | 61.1 nA | 1.51 us | 3.33 us |
| ff_hot | 136.1 nA | 2.24 us | 3.93 us |

Run S, extracted. The limits are 1 uA and 25 us. Wake-up is the time from PD
falling until the tone sits within 0.1 dB of its final amplitude and both
integrator nodes within 10 mV of VCM in common mode. The plate keeper
draws 20 to 59 nA of it (plate bench of run S, with PD high); the rest is
leakage, largest at ff_hot, where the design notes break it down.

## Trim

Pins T4 (MSB) to T0 set a static code for the selected range; code 16 is
the untrimmed design, and a higher code gives a higher cutoff. On the 250 kHz
range, which is three quarters MIM, each bank switches binary trim units of
1.2 % of its node and I0 stays at its code-16 value. On the 1 MHz range,
which is device capacitance and the 2 pF load, a current DAC on the bias
moves I0 by 1/76 of its code-16 value a code: 2.33, 2.93 and 3.49 uA a cell
at codes 0, 16 and 31 at tt (design notes, cutoff trim).

Every code of both ranges at each corner's own conditions, extracted (run W):

| Corner | 1 MHz range, code 0 / 16 / 31 | Step | 250 kHz range, code 0 / 16 / 31 | Step |
|---|---|---|---|---|
| tt | 879.9 / 985.2 / 1070.9 kHz | 0.50 to 0.79 % | 214.8 / 253.6 / 303.8 kHz | 0.80 to 1.66 % |
| ss_cold | 866.2 / 968.9 / 1051.9 kHz | 0.47 to 0.82 % | 191.2 / 227.3 / 275.6 kHz | 0.88 to 1.57 % |
| ss_hot | 771.1 / 856.5 / 924.1 kHz | 0.44 to 0.75 % | 168.8 / 200.7 / 243.0 kHz | 0.88 to 1.60 % |
| ff_cold | 974.4 / 1095.7 / 1194.6 kHz | 0.54 to 0.84 % | 265.3 / 310.5 / 367.5 kHz | 0.69 to 1.75 % |
| ff_hot | 863.6 / 963.9 / 1044.9 kHz | 0.50 to 0.82 % | 233.6 / 273.3 / 322.8 kHz | 0.66 to 1.93 % |

The cutoff rises with every code at every corner, and no step exceeds 2 %.

![cutoff against trim code](trim_fc_code.png)

Cutoff against code at the five corners, extracted (run W).

A part is trimmed once, at 27 C and 1.8 V, and keeps its code. The trim
bench of run S (extracted) searches the code of each range on each corner's process and
capacitor corner at 27 C and 1.8 V, then holds it at the corner's own
temperature and supply:

| Corner | Code, 1 MHz / 250 kHz | Trimmed cutoff, 1 MHz / 250 kHz | Held code, 1 MHz / 250 kHz |
|---|---|---|---|
| tt | 18 / 15 | 997.6 kHz (-0.24 %) / 249.5 kHz (-0.21 %) | 997.6 kHz (-0.24 %) / 249.5 kHz (-0.21 %) |
| ss_cold | 26 / 26 | 1001.5 kHz (+0.15 %) / 251.4 kHz (+0.57 %) | 1025.3 kHz (+2.53 %) / 257.4 kHz (+2.96 %) |
| ss_hot | 26 / 26 | 1001.5 kHz (+0.15 %) / 251.4 kHz (+0.57 %) | 902.8 kHz (-9.72 %) / 227.1 kHz (-9.14 %) |
| ff_cold | 12 / 1 | 999.2 kHz (-0.08 %) / 249.4 kHz (-0.25 %) | 1066.7 kHz (+6.67 %) / 267.1 kHz (+6.84 %) |
| ff_hot | 12 / 1 | 999.2 kHz (-0.08 %) / 249.4 kHz (-0.25 %) | 940.3 kHz (-5.97 %) / 235.1 kHz (-5.96 %) |

The slow and fast parts need codes 26 and 12 / 1, so the range keeps at
least one step to spare at each end of both ranges. The held code follows
temperature and supply by -9.7 to +6.8 %, against the untrimmed part's
-20.9 to +22.4 % on the 250 kHz range. At the codes found, run S reads:

| Figure at the trimmed codes | Limit | Worst | Where |
|---|---|---|---|
| Least Vds - Vdsat at 0 and +-150 mV DC, 1 MHz range | at least 0 mV | 34.8 mV | ss_hot, code 26 |
| THD, 100 mV peak at fc/5, both ranges | at most -38 dBc | -61.1 dBc | ff_cold, 1 MHz range, code 12 |
| Power, 1 MHz range, tt | at most 300 uW | 296.9 uW | tt, code 18 |

and at the end codes, on the bias block's own I0:

| Figure | Limit | Worst | Where | Run |
|---|---|---|---|---|
| Gm error over +-150 mV, codes 0 and 31 | at most 5 % | 3.76 % | ff_cold, code 0 | S |
| Least Vds - Vdsat, 1 MHz range, code 31 | at least 0 mV | 21.5 mV | ss_hot | S |
| THD, 100 mV peak at fc/5, codes 0 and 31 | at most -38 dBc | -58.5 dBc | ff_cold, 1 MHz range, code 0 | E |
| CMFB phase margin, codes 0 and 31 | at least 55 deg | 71.3 deg | ff_hot, code 0 | E |
| Output noise, 1 MHz range, codes 0 and 31 | at most 400 uVrms | 247.6 uVrms | ss_hot, code 31 | E |
| Power, 1 MHz range, code 31 | | 342.0 uW at tt | tt | E |

The power row of the specification holds at code 16 (290.0 uW) and at the
typical part's code (296.9 uW). A part that trims to code 31 at tt would
draw 342 uW, and no tt part needs a code above 18.

## Cutoff spread

The cutoff follows w0 = Gm/sqrt(C1*C2). Gm moves with mobility (temperature),
process and supply, and C1 and C2 hold the MIM banks, the cells' own device
capacitance and, at node 2, the 2 pF load. The cutoff-spread record moves one
term at a time from tt at code 16 on the extracted core. On the 1 MHz range
the MIM is 10.6 % of node 1 and 0.3 % of node 2, so the kit's MIM tolerance
moves that range by less than 0.1 %. On the 250 kHz range the MIM is three
quarters of both nodes and moves the cutoff by about +-9 %.

| Term, alone from tt | 1 MHz range | 250 kHz range |
|---|---|---|
| MIM density 1.778 / 2.231 fF/um^2 | +0.04 / -0.04 % | +9.12 / -8.00 % |
| Every plate 0.15 um shorter a side | +0.05 % | +1.37 % |
| 0 C / 70 C | +5.43 / -7.05 % | +5.44 / -7.12 % |
| Process ss / ff | -3.94 / +3.95 % | -3.97 / +3.99 % |
| Supply 1.62 / 1.98 V | -2.38 / +1.40 % | -2.63 / +1.53 % |
| Five corners (run S) | -13.06 to +11.22 % | -20.86 to +22.43 % |

The terms combine as factors. Multiplying a corner's own terms lands within
0.44 points of its simulated cutoff, and the widest spread, -20.86 to
+22.43 % on the 250 kHz range, stays inside the specification's +-35 %
untrimmed. The 0.15 um shrink is in no corner; on top of ff_cold it would
put the 250 kHz range at 314.7 kHz. The record (`make cutoff-spread`) gives
the runs and the arithmetic. The trim takes out the process and capacitor
terms, and leaves those of temperature and supply.

## Switched plates and the range change

RANGE is static in use. On the 1 MHz range the switched bottom plates of the
banks and of the trim units are off the node behind open switches. Each is
tied to a plate level LEVEL by a long nfet that conducts only when the plate
falls below it, so the plate's lowest point stays near LEVEL and the
switches' junctions and channel stay reverse-biased over the swing. The
tie's conductance at LEVEL is under 20 nS, against the 0.5 uS of the cells'
output conductance on node 1, so it moves neither Q nor the noise (design
notes, switched plates on the 1 MHz range).

The plate bench of run S (extracted) starts the plates at 0 V, as a change back to
1 MHz leaves them, and runs 400 mV peak differential at 200 kHz (the
output's full swing) and at 1 MHz (node 1's full swing). The lower of the
two tones:

| Corner | LEVEL | Least plate voltage, first 25 us | Last time below 0 V | Least plate voltage, 60 to 80 us | LEVEL with PD high |
|---|---|---|---|---|---|
| tt | 348 mV | -117 mV | 9.0 us | 151 mV | 456 mV |
| ss_cold | 301 mV | -141 mV | 19.1 us | 84 mV | 398 mV |
| ss_hot | 335 mV | -130 mV | 19.2 us | 92 mV | 456 mV |
| ff_cold | 372 mV | -90 mV | 4.0 us | 209 mV | 470 mV |
| ff_hot | 408 mV | -88 mV | 4.1 us | 225 mV | 530 mV |

From 0 V the switches conduct on negative swings for up to 19 us, until the
ties have lifted the plates; from then on they stay reverse-biased by at
least 84 mV (the project row asks 50 mV). Under PD the keeper holds LEVEL
above its running value, so a power-down of any length leaves the plates
where they run.

The range_change bench of run S (extracted) starts on the 1 MHz range from its
operating point, raises RANGE at 5 us, and lowers it at 60 us with the
plates of the 1 MHz range set to 0 V. Each figure is the time until the
common mode of node 1 and of the output stays within 10 mV of its final
value:

| Corner | 1 MHz to 250 kHz: settling | Largest step | 250 kHz to 1 MHz, plates from 0 V: settling | Largest step |
|---|---|---|---|---|
| tt | 9.7 us | 285 mV | 17.4 us | 33 mV |
| ss_cold | 10.4 us | 250 mV | 15.4 us | 20 mV |
| ss_hot | 11.9 us | 277 mV | 18.7 us | 22 mV |
| ff_cold | 8.1 us | 300 mV | 14.8 us | 45 mV |
| ff_hot | 9.2 us | 327 mV | 17.8 us | 48 mV |

Soon after power-up the plates still sit near VCM, since they ride up with
their nodes during the supply ramp and the ties bring them down only at
their leakage. A change to 250 kHz 60 us after power-up then steps both
nodes by 0.94 to 1.02 V and settles in 15.3 to 22.1 us (ss_hot), from the
range-change record (run R, extracted). A system that changes range should hold off
conversions for 25 us after either RANGE edge.

## Behavioural model

model/biquad.va is a Verilog-A model of the running filter at trim code 16,
with the ports of the transistor netlist but for PD and T4 to T0, which it
does not have, compiled by OpenVAF (`make model`). It writes the two node equations, C1*dv1/dt = Gm1*vin - Gm3*v2 -
Gm4*v1 and C2*dv2/dt = Gm2*v1, with each transconductor as
Gm*(v - a3*v^3 - a5*v^5 - a7*v^7), its output conductance, white and 1/f^n
output noise and a supply coupling for each side and between the sides. Each
cell's input capacitance follows its input as cin*(1 + b2*v^2 + b4*v^4), and
its output carries the rise of its transcapacitance with the input in the
same form. RANGE enters as a smooth step of V(RANGE), because OpenVAF has no
events. The model bench characterises gm_cell (its extraction) biased with
the code-16 I0 of 2.93 uA through an nfet mirror, and the banks, at the
corner that is run, then runs the model and the transistor filter through
the ac bench. The side-to-side supply coupling is the rms over the PSRR
row's 20 fixed seeds, since the symmetric cell has none of its own. The
1 kohm sources and the 2 pF load belong to the bench, outside the model as
they are outside the transistor netlist, and the model's node capacitances
hold the cells' inputs and outputs, the banks and the 15 fF wire estimates
of the top.

| Parameter (one gm_cell) | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Gm (uS) | 12.48 | 12.45 | 11.02 | 13.81 | 12.15 |
| a3 (1/V^2) | 0.032 | -0.013 | 0.277 | -0.166 | 0.230 |
| a5 (1/V^4) | -2.45 | -2.77 | -1.89 | -2.97 | -2.11 |
| a7 (1/V^6) | 5.90 | 12.27 | 5.00 | 9.70 | 3.06 |
| Output conductance (nS) | 181 | 236 | 227 | 182 | 160 |
| Input capacitance a side at 0 V (fF) | 492 | 495 | 489 | 494 | 488 |
| its b2 (1/V^2) | -0.352 | -0.342 | -0.266 | -0.437 | -0.312 |
| its b4 (1/V^4) | -1.62 | -1.96 | -1.52 | -1.65 | -1.25 |
| Transcapacitance at 0 V (fF) | -25.3 | -24.4 | -25.1 | -24.4 | -25.0 |
| its b2 (1/V^2) | 61.7 | 95.4 | 34.4 | 108.0 | 42.5 |
| its b4 (1/V^4) | 705 | 354 | 937 | 276 | 650 |
| Output capacitance a side (fF) | 83.4 | 85.1 | 85.3 | 81.8 | 81.8 |
| White output noise (1e-24 A^2/Hz) | 1.36 | 1.21 | 1.42 | 1.34 | 1.56 |
| Supply coupling a side (nA/V) | 36.8 | -47.9 | 34.3 | 34.1 | 30.7 |
| Supply coupling between sides, rms (nA/V) | 4.9 | 9.2 | 7.4 | 4.5 | 3.5 |
| Model cutoff error, 1 MHz / 250 kHz range (%) | 0.86 / 0.78 | 0.95 / 1.25 | 0.97 / 1.12 | 0.70 / 0.45 | 0.97 / 0.48 |

All figures in this table come from the model bench in run S, fitted on
the extracted gm_cell; the last row compares the model with the extracted
filter. The model
takes the transcapacitance's rise with the input but leaves out its value at
0 V, a small-signal delay that the cutoff comparison was set without.

The THD-against-amplitude record (run T) sets the model beside the extracted
core at tt, at fc/5:

| Amplitude (peak differential) | 1 MHz: model - extracted | 250 kHz: model - extracted |
|---|---|---|
| 100 mV | -4.2 dB | +0.8 dB |
| 200 mV | +2.6 dB | +1.2 dB |
| 300 mV | +3.2 dB | +0.3 dB |

On the 250 kHz range the model is within 3 dB of the transistors. On the
1 MHz range it is not, after three recorded changes to the model (design
notes, the model's THD on the 1 MHz range): its third harmonic at 100 mV
there comes from the transcapacitance term alone, which the fit carries only
to about 3 %. So this datasheet gives the long spectra of the 250 kHz range
only. The long-spectrum record (run L) gives 2^16-point spectra of one tone
and two tones on the model, with the noise as a seeded source sized from the
model's own .noise. At 100 mV peak and tt on the 250 kHz range, the SNDR of
one tone is 54.0 dB with THD -76.9 dBc, the output noise density is 222 to
226 nV/rtHz in band, and the IM3 of two tones is -74.0 dBc, noise in their
bins included. The record also keeps the 1 MHz range's spectra, which carry
the model's THD error above.

## Plots

Each plot is drawn by doc/plots.py (`make plots`, captions in the plots
page) or by layout/plot.py (`make plot`) from simulation results or the
built layout.

![AC response at the five corners](ac_response.png)

AC response of both ranges at the five corners at code 16, extracted
(`signoff sim signoff/sassafras_biquad.toml ac --corner
tt,ss_cold,ss_hot,ff_cold,ff_hot`).

![THD against amplitude](thd_amplitude.png)

THD at fc/5 against amplitude: the model as lines, the extracted core as
points, at tt (run T).

![Output noise density](noise_density.png)

Differential output noise density of the 1 MHz range at tt, extracted, from
.noise with the 1 kohm sources (`signoff sim records/plots.toml
noise_spectrum --corner tt`).

![PSRR under mismatch](psrr_mismatch.png)

PSRR from VDD against frequency for 20 fixed-seed mismatch samples at tt,
extracted (`signoff sim records/plots.toml psrr_sweep --corner tt --samples
20`).

![Long output spectra](spectra.png)

Long spectra on the model at tt, 250 kHz range only (see the behavioural
model above), noise added as a seeded source sized from the model's .noise
(run L).

![gm_cell layout](gm_cell_layout.png)

The drawn core, 81.84 um by 81.46 um (gm_cell.area_um2 = 6760.8 with the
n-well margin, run G), from the GDS that layout/gm_cell.tcl builds. Each row
is one half and its mirror image, and run G checks its DRC, LVS and
extraction.
