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
the cutoff is specified for that load.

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

The five corners of every figure below are tt (1.8 V, 27 C); ss at 1.62 V
with 0 C (ss_cold) and 70 C (ss_hot), with high resistors and capacitors;
and ff at 1.98 V with 0 C (ff_cold) and 70 C (ff_hot), with low resistors
and capacitors.

## Characteristics

Each figure names its source and the run that made it. "Extracted" means
the filter with all four gm_cells simulated from the extraction of the drawn
core (capacitance only) and the bias block and banks as schematics with
estimated wire loads. signoff's own tables say "met on the schematic" for
these rows, because bias and cap_bank have no layout. The runs are:

| Run | Command |
|---|---|
| S | `signoff run signoff/sassafras_biquad.toml` (every row at the five corners) |
| G | `signoff run signoff/gm_cell.toml` (the drawn core alone) |
| T | `make thd-amplitude` (THD-against-amplitude record) |
| P | `make psrr-samples` (200-sample PSRR record) |
| R | `make range-change` (range-change record) |
| L | `make spectra` (long-spectrum record) |

| Parameter | Limit | Typical (tt) | Worst | Where | Source | Run |
|---|---|---|---|---|---|---|
| Cutoff, 1 MHz range | 650 to 1350 kHz | 979.3 kHz | 850.7 / 1091.1 kHz | ss_hot / ff_cold | extracted | S |
| Cutoff, 250 kHz range | 162.5 to 337.5 kHz | 248.3 kHz | 197.1 / 303.4 kHz | ss_hot / ff_cold | extracted | S |
| In-band gain at fc/5 after power-up, both ranges | -1 to +1 dB | -0.14 dB | -0.23 dB | ss_hot | extracted | S |
| THD, 100 mV peak differential at fc/5, 1 MHz range | at most -38 dBc (stretch -45) | -67.2 dBc | -63.2 dBc | ff_cold | extracted | S |
| THD, 100 mV peak differential at fc/5, 250 kHz range | at most -38 dBc (stretch -45) | -79.3 dBc | -65.1 dBc | ss_hot | extracted | S |
| Gm error over +-150 mV, each output and the difference | at most 5 % | 1.05 % | 3.05 % | ss_hot | extracted core alone | G, S |
| Differential PSRR at 100 kHz, both ranges | at least 40 dB | 65.4 dB | 63.9 dB | ss_hot | extracted | S |
| Differential PSRR at 100 kHz under mismatch, 20 samples a corner | at least 40 dB (stretch 50) | 60.6 dB | 51.4 dB | ss_hot | extracted | S |
| Output noise, 10 Hz to 2 MHz, 1 MHz range | at most 400 uVrms | 228 uVrms | 246 uVrms | ss_hot | extracted, .noise | S |
| CMFB phase margin, node 1 and node 2, both ranges | at least 55 deg | 75.7 deg | 72.8 deg | ff_hot | extracted | S |
| Power, 1 MHz range | at most 300 uW at tt | 272 uW | | tt | extracted | S |
| Least Vds - Vdsat at 0 and +-150 mV DC | at least 0 mV | 107 mV | 75 mV | ss_hot | extracted | S |
| Settling after a 10 us VDD ramp | at most 50 us | 18.7 us | 22.9 us | ss_hot | extracted | S |
| Model cutoff against the transistors, both ranges | at most 3 % | 0.37 % | 0.83 % | ff_cold | model and extracted | S |
| Level-shift loop phase margin (project row) | at least 55 deg | 71.5 deg | 71.3 deg | ff_hot | shifter schematic | S |
| Supply sideband, 10 mV of 100 kHz ripple on a 200 kHz tone (project row) | at most -66 dBc | -75.4 dBc | -63.9 dBc, missed | ss_hot | extracted | S |

The supply-sideband row is the project's own and stays open at the slow
corners (design notes, supply sidebands on the extracted core). Every other
row is met at every corner.

The plain PSRR row compares OUTP and OUTN. On a symmetric schematic they
answer VDD identically, so that row reads only the simulator's rounding (the
measurement floors it at 180 dB). On the extracted core it reads the small
asymmetry of the drawing (63.9 to 66.9 dB). In either case the PSRR that a
part will show is bounded only by the mismatch row, whose 20 fixed-seed
samples a corner give 51.4 dB at worst (ss_hot), and by the 200-sample
record below.

## Supply rejection over 200 samples

The PSRR-under-mismatch record (run P) runs the psrr bench over 200
fixed-seed samples at tt and at ss_hot, the corner whose 20 samples read
least in run S. Every sample meets the specification's 40 dB. At ss_hot one
sample in 200 reads 49.6 dB on the 1 MHz range and misses the 50 dB stretch
row, which gates nothing.

| Corner | Range | Yield at 40 dB | Yield at 50 dB | Least | Mean | Sigma |
|---|---|---|---|---|---|---|
| tt | 1 MHz | 200/200 | 200/200 | 60.6 dB | 65.4 dB | 1.5 dB |
| tt | 250 kHz | 200/200 | 200/200 | 60.5 dB | 64.8 dB | 1.5 dB |
| ss_hot | 1 MHz | 200/200 | 199/200 | 49.6 dB | 61.1 dB | 3.7 dB |
| ss_hot | 250 kHz | 200/200 | 200/200 | 50.2 dB | 60.7 dB | 4.2 dB |

## Cutoff spread

The cutoff follows w0 = Gm/sqrt(C1*C2). Gm moves with mobility (temperature),
process and supply, and C1 and C2 hold the MIM banks, the cells' own device
capacitance and, at node 2, the 2 pF load. The cutoff-spread record moves one
term at a time from tt on the extracted core. On the 1 MHz range the MIM is
8 % of node 1 and 0.4 % of node 2, so the kit's MIM tolerance moves that
range by less than 0.1 %. On the 250 kHz range the MIM is three quarters of
both nodes and moves the cutoff by about +-9 %.

| Term, alone from tt | 1 MHz range | 250 kHz range |
|---|---|---|
| MIM density 1.778 / 2.231 fF/um^2 | +0.04 / -0.04 % | +9.17 / -8.02 % |
| Every plate 0.15 um shorter a side | +0.05 % | +0.85 % |
| 0 C / 70 C | +5.28 / -6.84 % | +5.39 / -6.99 % |
| Process ss / ff | -3.98 / +3.98 % | -3.94 / +3.95 % |
| Supply 1.62 / 1.98 V | -2.66 / +1.70 % | -2.72 / +1.71 % |
| Five corners (run S) | -13.1 to +11.4 % | -20.6 to +22.2 % |

The terms combine as factors. Multiplying a corner's own terms lands within
0.4 points of its simulated cutoff, and the widest spread, -20.6 to +22.2 %
on the 250 kHz range, stays inside the specification's +-35 %. The 0.15 um
shrink is in no corner; on top of ff_cold it would put the 250 kHz range at
305.9 kHz. The record gives the runs and the arithmetic.

## Range change

RANGE is meant to be static. In the 1 MHz range the switched plates float.
After power-up their bottom plates follow the top plates through the MIM to
about 1.24 V, and only the switches' junction leakage pulls them towards
ground afterwards. When RANGE rises, the switches pull the bottom plates to
ground, and the charge they carry pulls the common mode of both integrator
nodes down by about 1.04 V until each node's CMFB restores it. A bank whose
bottom plates have already leaked to ground gives a smaller step, so the
record below, which starts every node at 0 V and raises RANGE 50 us after
the end of the supply ramp, shows the largest one. The range-change record (run R) switches RANGE
after power-up in each direction on the extracted core and times the common
mode of both nodes back to within 10 mV of its final value.

| Corner | 1 MHz to 250 kHz: settling | Largest drop | 250 kHz to 1 MHz: settling | Largest step |
|---|---|---|---|---|
| tt | 19.4 us | 1027 mV | stays within 10 mV | 5.7 mV |
| ss_hot | 23.1 us | 1038 mV | stays within 10 mV | 5.9 mV |

A system that changes range should hold off conversions for 25 us after
RANGE rises. The change back to 1 MHz leaves the common mode within 6 mV.

## Behavioural model

model/biquad.va is a Verilog-A model of the filter with the ports of the
transistor netlist, compiled by OpenVAF (`make model`). It writes the two
node equations, C1*dv1/dt = Gm1*vin - Gm3*v2 - Gm4*v1 and
C2*dv2/dt = Gm2*v1, with each transconductor as Gm*(v - a3*v^3 - a5*v^5), its
output conductance, white and 1/f^n output noise and a supply coupling for
each side and between the sides. RANGE enters as a smooth step of V(RANGE),
because OpenVAF has no events. The model bench characterises gm_cell (its
extraction) biased with the specified I0 of 2.73 uA through an nfet mirror,
and the banks, at the corner that is run, then runs the model and the
transistor filter through the ac bench. The side-to-side supply coupling is
the rms over the PSRR row's 20 fixed seeds, since the symmetric cell has
none of its own. The 1 kohm sources and the 2 pF load belong to the bench,
outside the model as they are outside the transistor netlist, and the
model's node capacitances hold the cells' inputs and outputs, the banks and
the 15 fF wire estimates of the top.

| Parameter (one gm_cell) | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Gm (uS) | 12.05 | 12.00 | 10.65 | 13.31 | 11.75 |
| a3 (1/V^2) | -0.065 | -0.204 | 0.241 | -0.341 | 0.202 |
| a5 (1/V^4) | -1.27 | -0.32 | -1.22 | -0.80 | -1.66 |
| Output conductance (nS) | 173 | 222 | 212 | 174 | 154 |
| Input capacitance a side (fF) | 494 | 497 | 491 | 496 | 490 |
| Output capacitance a side (fF) | 90 | 91 | 92 | 88 | 88 |
| White output noise (1e-24 A^2/Hz) | 1.30 | 1.15 | 1.36 | 1.28 | 1.50 |
| Supply coupling a side (nA/V) | 35.8 | -42.6 | 30.4 | 34.3 | 31.1 |
| Supply coupling between sides, rms (nA/V) | 8.5 | 13.2 | 11.1 | 8.2 | 7.2 |
| Model cutoff error, 1 MHz / 250 kHz range (%) | 0.37 / 0.04 | 0.07 / 0.59 | 0.04 / 0.66 | 0.83 / 0.54 | 0.70 / 0.43 |

All figures in this table come from the model bench in run S. The
THD-against-amplitude record (run T) sets the model beside the extracted
core at tt. The model is within 3 dB of the transistors on the 250 kHz range at 100,
200 and 300 mV, and 5.5 to 9 dB below them on the 1 MHz range, where the
cells' own device capacitance is most of node 1 (design notes, the model's
THD). The long-spectrum record (run L) gives 2^16-point spectra of one tone
and two tones on the model, with the noise as a seeded source sized from the
model's own .noise. At 100 mV peak and tt, the SNDR of one tone is 49.5 dB on the 1 MHz range
and 54.0 dB on the 250 kHz range, with the output noise density between 195
and 227 nV/rtHz in band, and the IM3 of two tones is -68.7 and -69.9 dBc,
noise in their bins included.

## Plots

Each plot is drawn by doc/plots.py (`make plots`, captions in the plots
page) or by layout/plot.py (`make plot`) from simulation results or the
built layout.

![AC response at the five corners](ac_response.png)

AC response of both ranges at the five corners, extracted (`signoff sim
signoff/sassafras_biquad.toml ac --corner tt,ss_cold,ss_hot,ff_cold,ff_hot`).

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

Long spectra on the model at tt, noise added as a seeded source sized from
the model's .noise (run L).

![gm_cell layout](gm_cell_layout.png)

The drawn core, 69.4 um by 73.5 um, from the GDS that layout/gm_cell.tcl
builds (run G checks it).
