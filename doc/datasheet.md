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

## Layout

The macro, biquad_core, is 106.8 um wide and 726.3 um tall (0.0776 mm^2),
drawn by layout/biquad_core.tcl from the drawn leaves, with its LEF written
from the drawn layout (build/layout/biquad_core.lef, `make layout`). Run M
checks its DRC, LVS, extraction and LEF (signoff/biquad_core.toml). The
origin is the lower left corner, and x runs along the 106.8 um edge.

| Pin | Edge | Layer | Position (um) |
|---|---|---|---|
| INP | left | metal5 | y 577.0 to 578.6 |
| INN | right | metal5 | y 577.0 to 578.6 |
| VCM | left and right | metal5 | y 580.6 to 582.2 |
| CMO1 | left and right | metal5 | y 584.0 to 585.6 |
| CMI1 | left and right | metal5 | y 604.6 to 606.2 |
| CMO2 | left and right | metal5 | y 332.1 to 333.7 |
| CMI2 | left and right | metal5 | y 352.7 to 354.3 |
| OUTP | bottom | metal5 | x 27.8 to 29.4 |
| OUTN | bottom | metal5 | x 77.4 to 79.0 |
| T0, T1, RANGE, T2, T3, T4 | top | metal4 | x 16.81, 24.01, 26.41, 31.21, 39.21, 46.41 (0.4 um wide) |
| PD, IREF | top | metal4 | x 60.83, 70.41 (0.4 um wide) |
| VSS | top | metal4 | x 0.2 to 1.7 and 105.1 to 106.6 |
| VDD | top | metal4 | x 2.1 to 3.6 and 103.2 to 104.7 |

The macro brings out both CMFB loops (CMO1 and CMI1 for node 1, CMO2 and
CMI2 for node 2), and the chip joins each output to its input, as
cells/biquad.spice does. Pins of one name on both edges are joined inside.
Metal5 carries the pins of the side and bottom edges and must not be routed
over the macro elsewhere; the LEF obstructs every layer but the pins.

| Block | Size (um) | Area (um^2) | Configuration, run M |
|---|---|---|---|
| gm_cell, four instances | 81.84 x 81.46 | 6761 each | signoff/gm_cell.toml, SIGNOFF PASS |
| cap_bank1, node 1 | 78.0 x 131.4 | 10249 | signoff/cap_bank1.toml, SIGNOFF PASS |
| cap_bank2, node 2 | 99.86 x 165.5 | 16525 | signoff/cap_bank2.toml, SIGNOFF PASS |
| bias with its trim DAC | 92.78 x 54.01 | 5016 | signoff/bias.toml, SIGNOFF PASS |
| ctrl | 16.2 x 3.07 | 50 | signoff/ctrl.toml, SIGNOFF PASS |
| plate_bias | 95.83 x 9.05 | 867 | signoff/plate_bias.toml, SIGNOFF PASS |
| biquad_core, the whole macro | 106.8 x 726.3 | 77567 | signoff/biquad_core.toml, SIGNOFF PASS |

The leaves hold 59,750 um^2 of the macro's 77,567 um^2; the rest is the
channel under the bias, the supply straps, the bank controls at the sides
and the gaps between blocks.

![biquad_core layout](biquad_core_layout.png)

The whole macro with metal4, metal5 and the MIM plates shown, from its GDS
(`make plot`).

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
the filter with every drawn leaf simulated from its extraction (capacitance
only): gm_cell in all four positions, both banks, the bias with its trim
DAC, ctrl and plate_bias. The top's wires are the estimates of
cells/wires.spice, set from the extraction of the drawn macro, and the
shifter bench runs on its schematic. signoff's own tables say "met on the
schematic" for these rows, because the wires cell has no layout of its own.
"Macro" means the whole drawn macro extracted at once, top wires included.
Every figure runs with PD low and trim code 16 unless it says otherwise.
Runs T, L and E are records from before the banks, the bias and the top
were drawn, when only gm_cell was extracted and the other blocks
were schematics with estimated wire loads. The runs are:

| Run | Command |
|---|---|
| M | `bash .ci/run` in a clean clone of commit 68f7617: `signoff run` on every configuration in signoff/, the filter's rows at the five corners, each drawn leaf alone and the whole macro |
| T | `make thd-amplitude` (THD-against-amplitude record) |
| P | `make psrr-samples` (200-sample PSRR record) |
| R | `make range-change` (range-change record) |
| L | `make spectra` (long-spectrum record) |
| W | `make trim-sweep` (every trim code at five corners) |
| E | `make trim-ends` (every figure that the code moves, at codes 0 and 31) |

| Parameter | Limit | Typical (tt) | Worst | Where | Source | Run |
|---|---|---|---|---|---|---|
| Cutoff, 1 MHz range, code 16 | 650 to 1350 kHz | 886.2 kHz | 769.7 / 986.4 kHz | ss_hot / ff_cold | extracted | M |
| Cutoff, 1 MHz range, code 16, the whole macro | 650 to 1350 kHz | 883.6 kHz | 767.5 / 983.4 kHz | ss_hot / ff_cold | macro | M |
| Cutoff, 250 kHz range, code 16 | 162.5 to 337.5 kHz | 247.7 kHz | 196.4 / 302.8 kHz | ss_hot / ff_cold | extracted | M |
| Cutoff, 250 kHz range, code 16, the whole macro | 162.5 to 337.5 kHz | 247.7 kHz | 196.4 / 302.8 kHz | ss_hot / ff_cold | macro | M |
| In-band gain at fc/5 after power-up, both ranges | -1 to +1 dB | -0.14 dB | -0.24 dB | ss_hot | extracted | M |
| THD, 100 mV peak differential at fc/5, 1 MHz range | at most -38 dBc (stretch -45) | -66.1 dBc | -61.8 dBc | ff_cold | extracted | M |
| THD, 100 mV peak differential at fc/5, 250 kHz range | at most -38 dBc (stretch -45) | -82.0 dBc | -65.9 dBc | ss_hot | extracted | M |
| Gm error over +-150 mV, each output and the difference | at most 5 % | 0.91 % | 2.82 % | ss_hot | extracted core alone | M |
| Differential PSRR at 100 kHz, both ranges, RANGE held by a quiet source | at least 40 dB | 76.0 dB | 75.6 dB | ff_hot | extracted | M |
| Differential PSRR at 100 kHz under mismatch, 20 samples a corner | at least 40 dB (stretch 50) | 70.3 dB | 55.1 dB | ss_hot | extracted | M |
| Output noise, 10 Hz to 2 MHz, 1 MHz range | at most 400 uVrms | 219 uVrms | 235 uVrms | ss_hot | extracted, .noise | M |
| CMFB phase margin, node 1 and node 2, both ranges | at least 55 deg | 76.0 deg | 73.6 deg | ff_hot | extracted | M |
| Power, 1 MHz range | at most 300 uW at tt | 290.0 uW | | tt | extracted | M |
| Least Vds - Vdsat at 0 and +-150 mV DC | at least 0 mV | 96.3 mV | 62.4 mV | ss_hot | extracted | M |
| Settling after a 10 us VDD ramp | at most 50 us | 18.7 us | 23.3 us | ss_hot | extracted | M |
| Model cutoff against the transistors, both ranges | at most 3 % | 0.79 % | 1.22 % | ss_cold | model and extracted | M |
| Level-shift loop phase margin (project row) | at least 55 deg | 71.3 deg | 71.2 deg | ff_hot | shifter schematic | M |
| Supply sideband, 10 mV of 100 kHz ripple on a 200 kHz tone, 1 MHz range (project row) | at most -66 dBc | -74.1 dBc | -63.9 dBc, missed | ss_hot | extracted | M |
| Supply current with PD high (project row) | at most 1 uA | 37 nA | 136 nA | ff_hot | extracted | M |
| Wake-up after PD falls, 1 MHz / 250 kHz range (project row) | at most 25 us | 1.7 / 4.4 us | 2.7 / 5.4 us | ss_hot | extracted | M |
| Trimmed cutoff at 27 C and 1.8 V, both ranges (project row) | within 3 % (stretch 1.5 %) | -3.65 %, missed | -7.65 %, missed | ss, 1 MHz range | extracted | M |
| Cutoff with the trimmed code held at the corner (project row) | within 12 % | -3.65 % | -16.9 %, missed | ss_hot | extracted | M |
| Power at the typical part's trimmed code, 1 MHz range (project row) | at most 300 uW at tt | 342.0 uW (code 31), missed | | tt | extracted | M |
| Switched plates, least voltage 60 to 80 us after 0 V (project row) | at least 50 mV | 151 mV | 83.9 mV | ss_cold | extracted | M |
| RANGE rise, common mode back within 10 mV (project row) | at most 25 us | 9.5 us | 12.0 us | ss_hot | extracted | M |
| RANGE fall from plates at 0 V, common mode back within 10 mV (project row) | at most 25 us | 17.6 us | 18.9 us | ss_hot | extracted | M |

The supply-sideband row is the project's own and stays open at ss_hot
(design notes, supply sidebands on the extracted core), and since the banks
were drawn ss_cold reads -65.2 dBc too. The trim rows of the 1 MHz range are
open since the macro was drawn (trim below). Every other row is met at
every corner. The rows of the trim's end codes are in the trim section
below.

The plain PSRR row compares OUTP and OUTN with no mismatch. On a symmetric
schematic they answer VDD identically, so that row reads only the
simulator's rounding (the measurement floors it at 180 dB). On the extracted
leaves it reads the asymmetry of the drawing. With only gm_cell drawn it
read 106.6 to 109.9 dB over the corners; the drawn banks bring it to 75.6 to
91.8 dB, the lower figure on the 1 MHz range, since VDD reaches the floating
plates unequally through the control lanes beside them (design notes).
These runs hold RANGE on a quiet source. Driven high from logic on the
filter's own VDD, RANGE carries the ripple to the gates of the bank
switches, and the 250 kHz range then misses this figure by a wide margin,
though it still meets the 40 dB limit. The PSRR that a part will show is
still set by mismatch: the 20 fixed-seed samples a corner give 55.1 dB at
worst (ss_hot), and the 200-sample record is below.

## Supply rejection over 200 samples

The PSRR-under-mismatch record (run P) runs the psrr bench over 200
fixed-seed samples at tt and at ss_hot, the corner whose 20 samples read
least in its own five-corner run (55.1 dB), on the drawn leaves. Every
sample meets the specification's 40 dB and the 50 dB stretch row.

| Corner | Range | Yield at 40 dB | Yield at 50 dB | Least | Mean | Sigma |
|---|---|---|---|---|---|---|
| tt | 1 MHz | 200/200 | 200/200 | 62.8 dB | 72.7 dB | 4.7 dB |
| tt | 250 kHz | 200/200 | 200/200 | 64.6 dB | 76.0 dB | 5.9 dB |
| ss_hot | 1 MHz | 200/200 | 200/200 | 51.5 dB | 64.8 dB | 6.8 dB |
| ss_hot | 250 kHz | 200/200 | 200/200 | 51.5 dB | 64.4 dB | 6.7 dB |

The mean and sigma are taken over the figures in dB. The greatest sample
of each set reads 91 to 100 dB, where the mismatch of the sample cancels
the drawing's own asymmetry.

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
| tt | 37.4 nA | 1.69 us | 4.38 us |
| ss_cold | 21.1 nA | 1.79 us | 4.98 us |
| ss_hot | 22.7 nA | 2.69 us | 5.43 us |
| ff_cold | 61.1 nA | 1.61 us | 3.43 us |
| ff_hot | 136.1 nA | 2.29 us | 4.03 us |

Run M, extracted. The limits are 1 uA and 25 us. Wake-up is the time from PD
falling until the tone sits within 0.1 dB of its final amplitude and both
integrator nodes within 10 mV of VCM in common mode. The plate keeper
draws 20 to 59 nA of it (the plate_bias configuration's own bench, run M); the rest is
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
| tt | 791.7 / 886.2 / 963.5 kHz | 0.49 to 0.80 % | 211.6 / 247.7 / 293.9 kHz | 0.66 to 1.75 % |
| ss_cold | 778.2 / 871.2 / 945.2 kHz | 0.50 to 0.82 % | 188.5 / 222.5 / 267.1 kHz | 0.78 to 1.68 % |
| ss_hot | 693.2 / 769.7 / 830.7 kHz | 0.47 to 0.73 % | 166.5 / 196.4 / 235.6 kHz | 0.71 to 1.76 % |
| ff_cold | 877.9 / 986.4 / 1075.5 kHz | 0.53 to 0.81 % | 260.9 / 302.8 / 354.8 kHz | 0.61 to 1.79 % |
| ff_hot | 777.9 / 868.5 / 940.7 kHz | 0.49 to 0.80 % | 229.8 / 266.4 / 311.8 kHz | 0.54 to 1.86 % |

The cutoff rises with every code at every corner, and no step exceeds 2 %.

![cutoff against trim code](trim_fc_code.png)

Cutoff against code at the five corners, extracted (run W).

A part is trimmed once, at 27 C and 1.8 V, and keeps its code. The trim
bench of run M (extracted) searches the code of each range on each corner's process and
capacitor corner at 27 C and 1.8 V, then holds it at the corner's own
temperature and supply:

| Corner | Code, 1 MHz / 250 kHz | Trimmed cutoff, 1 MHz / 250 kHz | Held code, 1 MHz / 250 kHz |
|---|---|---|---|
| tt | 31 / 17 | 963.5 kHz (-3.65 %) / 249.7 kHz (-0.10 %) | 963.5 kHz (-3.65 %) / 249.7 kHz (-0.10 %) |
| ss_cold | 31 / 28 | 923.5 kHz (-7.65 %) / 250.9 kHz (+0.36 %) | 945.2 kHz (-5.48 %) / 256.8 kHz (+2.73 %) |
| ss_hot | 31 / 28 | 923.5 kHz (-7.65 %) / 250.9 kHz (+0.36 %) | 830.7 kHz (-16.93 %) / 226.6 kHz (-9.34 %) |
| ff_cold | 30 / 4 | 998.6 kHz (-0.14 %) / 251.3 kHz (+0.52 %) | 1069.9 kHz (+6.99 %) / 269.1 kHz (+7.64 %) |
| ff_hot | 30 / 4 | 998.6 kHz (-0.14 %) / 251.3 kHz (+0.52 %) | 936.1 kHz (-6.39 %) / 236.9 kHz (-5.24 %) |

The 250 kHz range keeps a step to spare at each end and trims within
0.52 %. The 1 MHz range does not: the drawn banks and the top's wires took
its cutoff at code 16 and tt from 985.2 to 886.2 kHz, and code 31 adds only
8.7 %, so the typical and slow parts end on code 31 short of 1 MHz. Those
four rows are open in signoff/pending (design notes, the drawn macro lowered
the 1 MHz cutoff). At the codes found, run M reads:

| Figure at the trimmed codes | Limit | Worst | Where |
|---|---|---|---|
| Least Vds - Vdsat at 0 and +-150 mV DC, 1 MHz range | at least 0 mV | 21.5 mV | ss_hot, code 31 |
| THD, 100 mV peak at fc/5, both ranges | at most -38 dBc | -63.5 dBc | ff_cold, 1 MHz range, code 30 |
| Power, 1 MHz range, tt | at most 300 uW | 342.0 uW, missed | tt, code 31 |

and at the end codes, on the bias block's own I0:

| Figure | Limit | Worst | Where | Run |
|---|---|---|---|---|
| Gm error over +-150 mV, codes 0 and 31 | at most 5 % | 3.76 % | ff_cold, code 0 | M |
| Least Vds - Vdsat, 1 MHz range, code 31 | at least 0 mV | 21.5 mV | ss_hot | M |
| THD, 100 mV peak at fc/5, codes 0 and 31 | at most -38 dBc | -58.5 dBc | ff_cold, 1 MHz range, code 0 | E |
| CMFB phase margin, codes 0 and 31 | at least 55 deg | 71.3 deg | ff_hot, code 0 | E |
| Output noise, 1 MHz range, codes 0 and 31 | at most 400 uVrms | 247.6 uVrms | ss_hot, code 31 | E |
| Power, 1 MHz range, code 31 | | 342.0 uW at tt | tt | E |

The power row of the specification holds at code 16 (290.0 uW). The
typical part now trims to code 31, which draws 342 uW at tt.

## Cutoff spread

The cutoff follows w0 = Gm/sqrt(C1*C2). Gm moves with mobility (temperature),
process and supply, and C1 and C2 hold the MIM banks, the cells' own device
capacitance and, at node 2, the 2 pF load. The cutoff-spread record moves one
term at a time from tt at code 16 on the extracted core, before the banks were drawn. On the 1 MHz range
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
| Five corners (the same record) | -13.06 to +11.22 % | -20.86 to +22.43 % |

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

The plate bench of run M (extracted) starts the plates at 0 V, as a change back to
1 MHz leaves them, and runs 400 mV peak differential at 200 kHz (the
output's full swing) and at 1 MHz (node 1's full swing). The lower of the
two tones:

| Corner | LEVEL | Least plate voltage, first 25 us | Last time below 0 V | Least plate voltage, 60 to 80 us | LEVEL with PD high |
|---|---|---|---|---|---|
| tt | 348 mV | -119 mV | 9.1 us | 151 mV | 456 mV |
| ss_cold | 301 mV | -140 mV | 19.1 us | 84 mV | 398 mV |
| ss_hot | 335 mV | -127 mV | 19.2 us | 92 mV | 456 mV |
| ff_cold | 372 mV | -92 mV | 4.0 us | 208 mV | 470 mV |
| ff_hot | 408 mV | -88 mV | 4.1 us | 225 mV | 530 mV |

From 0 V the switches conduct on negative swings for up to 19 us, until the
ties have lifted the plates; from then on they stay reverse-biased by at
least 84 mV (the project row asks 50 mV). Under PD the keeper holds LEVEL
above its running value, so a power-down of any length leaves the plates
where they run.

The range_change bench of run M (extracted) starts on the 1 MHz range from its
operating point, raises RANGE at 5 us, and lowers it at 60 us with the
plates of the 1 MHz range set to 0 V. Each figure is the time until the
common mode of node 1 and of the output stays within 10 mV of its final
value:

| Corner | 1 MHz to 250 kHz: settling | Largest step | 250 kHz to 1 MHz, plates from 0 V: settling | Largest step |
|---|---|---|---|---|
| tt | 9.5 us | 278 mV | 17.6 us | 43 mV |
| ss_cold | 10.5 us | 246 mV | 15.7 us | 41 mV |
| ss_hot | 12.0 us | 273 mV | 18.9 us | 43 mV |
| ff_cold | 8.0 us | 292 mV | 15.0 us | 44 mV |
| ff_hot | 9.2 us | 320 mV | 18.0 us | 46 mV |

Soon after power-up the plates still sit near VCM, since they ride up with
their nodes during the supply ramp and the ties bring them down only at
their leakage. A change to 250 kHz 60 us after power-up then steps both
nodes by 0.93 to 1.01 V and settles in 15.3 to 21.8 us (ss_hot), from the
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
hold the cells' inputs and outputs, the extracted banks (382 and 402 fF a
side on the 1 MHz range at tt, 4.53 and 8.23 pF on the 250 kHz range) and the
top's wire estimates of 63 and 66 fF.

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
| its b2 (1/V^2) | 61.2 | 94.7 | 34.1 | 107.2 | 42.1 |
| its b4 (1/V^4) | 702 | 353 | 933 | 275 | 647 |
| Output capacitance a side (fF) | 79.3 | 81.0 | 81.2 | 77.7 | 77.8 |
| White output noise (1e-24 A^2/Hz) | 1.36 | 1.21 | 1.42 | 1.34 | 1.56 |
| Supply coupling a side (nA/V) | 36.8 | -47.9 | 34.3 | 34.1 | 30.7 |
| Supply coupling between sides, rms (nA/V) | 4.9 | 9.2 | 7.4 | 4.5 | 3.5 |
| Model cutoff error, 1 MHz / 250 kHz range (%) | 0.67 / 0.79 | 0.83 / 1.22 | 0.82 / 1.15 | 0.52 / 0.39 | 0.71 / 0.41 |

All figures in this table come from the model bench in run M, fitted on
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
built layout. The AC response, the noise density and the PSRR under
mismatch are from the drawn leaves; the THD against amplitude and the long
spectra come from the model's records, run before the banks were drawn.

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
n-well margin, run M), from the GDS that layout/gm_cell.tcl builds. Each row
is one half and its mirror image, and run M checks its DRC, LVS and
extraction.
