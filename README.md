# sassafras-biquad

sassafras-biquad is a fully differential second-order gm-C low-pass filter for
SKY130 at 1.8 V. It is the anti-alias stage ahead of the ADC of a wearable
bioimpedance chip, with a Butterworth response and a cutoff of 1 MHz or
250 kHz chosen by the static RANGE pin. The chip's DSP and radio share its
supply, so the design spends its effort on linearity and supply rejection.

Every transconductor is an adaptively biased linear MOS pair after Tongpoon,
"A Novel Design of Adaptively Biased Linear MOS Transconductor" (sections 3.1
and 3.2). The input pair takes its tail from a squaring pair through an
alpha = 1/4 mirror, which cancels the vid^2 term of the tail and gives
Gm = sqrt(2*K*I0) with no supply voltage in it. A second squaring pair feeds a
beta = 1/8 mirror that subtracts the remaining vid^2 term at each output, so
each output is linear on its own. The squaring sources sit on flipped voltage
followers, which absorb the squaring current at low impedance.

## Block diagram

```
           +-------+  n1p/n1n  +-------+  OUTP/OUTN
 INP/INN --|  gm1  |-----+-----|  gm2  |-----+------------ OUTP/OUTN
           +-------+     |     +-------+     |             (2 pF ADC load a side)
                  bank1  |  gm4: node 1 on   | bank2
                         |  itself, crossed  |
                         +-----|  gm3  |-----+   gm3: node 2 back to node 1, crossed
                               +-------+

 IREF -> bias -> IB1..IB4           VCM -> CMFB of every gm_cell
 RANGE -> bank switches             CMFB loops: gm1, gm3, gm4 joined on node 1; gm2 alone on node 2
```

With four equal transconductors, w0 = Gm/sqrt(C1*C2), Q = sqrt(C1/C2) and the
DC gain is 1, so C2 = 2*C1 gives the Butterworth response. The 250 kHz range
adds three times each node's capacitance through the banks.

## Results

Worst case over the five corners of the specification (tt; ss at 1.62 V, 0 C
and 70 C; ff at 1.98 V, 0 C and 70 C), from `signoff run
signoff/sassafras_biquad.toml`. Every row ran with the extracted gm_cell in
all four transconductor positions and with the bias block and the banks as
schematics (the top is never drawn, so its wires stay as 15 fF estimates).
The specification asks for one extracted core beside three schematic ones,
and for the PSRR, noise and CMFB rows on the schematic. Four extracted cores
carry more parasitics than that, so we judge every row on them. signoff's
tables call these rows "met on the schematic", because bias and cap_bank
have no layout. The model row compares the Verilog-A biquad, characterised at
each corner on the extracted gm_cell, with the filter on transistors.

| Row | Specification | Result | Where | Source |
|---|---|---|---|---|
| Cutoff, 1 MHz range | 650 to 1350 kHz | 851 to 1091 kHz (979 kHz at tt) | ss_hot, ff_cold | extracted core |
| Cutoff, 250 kHz range | 162.5 to 337.5 kHz | 197 to 303 kHz (248 kHz at tt) | ss_hot, ff_cold | extracted core |
| THD, 100 mV peak, fc/5, 1 MHz range | at most -38 dBc (stretch -45) | -63.2 dBc | ff_cold | extracted core |
| THD, 100 mV peak, fc/5, 250 kHz range | at most -38 dBc (stretch -45) | -65.1 dBc | ss_hot | extracted core |
| Gm error over +-150 mV, each output and the difference | at most 5 % | 3.05 % | ss_hot | extracted core |
| Differential PSRR at 100 kHz | at least 40 dB (stretch 50) | 63.9 dB | ss_hot | extracted core |
| Differential PSRR at 100 kHz, 20 mismatch samples a corner | at least 40 dB (stretch 50) | 51.4 dB | ss_hot | extracted core |
| Output noise, 10 Hz to 2 MHz, 1 MHz range | at most 400 uVrms | 246 uVrms | ss_hot | extracted core, .noise |
| CMFB phase margin, node 1 and node 2, both ranges | at least 55 deg | 72.8 deg | ff_hot | extracted core |
| Power, tt, 1.8 V, 1 MHz range | at most 300 uW | 272 uW | tt | extracted core |
| In-band gain at fc/5 after power-up | -1 to +1 dB | -0.23 dB | ss_hot | extracted core |
| Least Vds - Vdsat at 0 and +-150 mV DC | at least 0 mV | 75 mV | ss_hot | extracted core |
| Settling after a 10 us VDD ramp | at most 50 us | 22.9 us | ss_hot | extracted core |
| Model cutoff against the transistors, both ranges | at most 3 % | 0.83 % | ff_cold | model and extracted core |
| Level-shift loop phase margin (project row) | at least 55 deg | 71.3 deg | ff_hot | shifter schematic |
| Supply sidebands, 10 mV of 100 kHz ripple at 1.62 V (project row) | at most -66 dBc | -63.9 dBc, missed | ss_hot | extracted core |

At tt on the extracted core the ac bench fits Q = 0.708 on the 1 MHz range
and 0.700 on the 250 kHz range. The drawn core alone, from `signoff run
signoff/gm_cell.toml`, passes Magic's full DRC and the kit's KLayout deck,
matches its schematic in LVS, and reads a Gm error of 3.05 % at worst
(ss_hot) on its extraction. It measures 69.4 um by 73.5 um, and signoff
reports gm_cell.area_um2 = 5184 with the n-well margin.

![gm_cell layout](doc/gm_cell_layout.png)

The picture is generated from the built GDS by layout/plot.py (`make plot`).

The sideband row is the project's own and is missed at the slow corners on
the extracted core. doc/design_notes.md gives the cause and the attempts,
and signoff/pending keeps the row open. doc/datasheet.md gives every figure
with its source and run, the cutoff-spread budget, the model's parameters at
each corner and the plots. The records under doc/records/ hold the mismatch
runs (THD with HD2, offset), the crossing corners, the PSRR over 200
mismatch samples, the recovery after a RANGE change, the cutoff spread, THD
against amplitude and the long spectra on the model, and the bias-leg fault
at every corner, each with the command that made it. Over 200 samples at ss_hot the PSRR reads 49.6 dB at
worst (1 MHz range), so one sample misses the 50 dB stretch while every
sample meets 40 dB. A change from the 1 MHz to the 250 kHz range pulls the
common mode of both integrator nodes down by about 1.04 V, and it is back
within 10 mV after 23.1 us at ss_hot (19.4 us at tt). The change back moves
it by less than 6 mV.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V, shared with the chip's logic |
| INP, INN | input | differential input, common mode at VCM |
| OUTP, OUTN | output | filter output, 2 pF ADC load a side |
| VCM | input | common-mode reference, 1.25 V |
| IREF | input | 5 uA reference, sunk out of the pin |
| RANGE | input | static; high selects 250 kHz, low 1 MHz |
| PD | input | static logic level from the chip's logic on the same VDD; high switches the filter off |
| T4 .. T0 | input | static trim code of the selected range, T4 the MSB; a higher code gives a higher cutoff, and code 16 (T4 high, the rest low) is the untrimmed design |

## Status

| Stage | State |
|---|---|
| Specification | locked limits in signoff/sassafras_biquad.limits.toml and signoff/gm_cell.limits.toml |
| Schematic | transconductor, CMFB, shifters, bias, banks and top |
| Layout of the core | gm_cell drawn by layout/gm_cell.tcl from the kit's device generators |
| DRC, LVS, extraction | gm_cell clean and matched, capacitance extracted |
| Extracted simulation | every locked row at five corners on the extracted gm_cell, all met |
| Verilog-A model | model/biquad.va, characterised at every corner on the extracted gm_cell; model_fc met |
| Datasheet | doc/datasheet.md, with the plots and records under doc/ |

signoff/pending lists every row and part that is not met or not built, with
the reason. doc/design_review.rst keeps the findings of the design review
and doc/design_notes.md the failures met while designing.

## Use

```
make               # the layout and the model, then every bench once at the typical corner and the table of rows
make layout        # gm_cell into build/layout (.mag and .gds)
make model         # model/biquad.va into build/model/biquad.osdi with OpenVAF
make test          # pytest, the layout and the model, signoff run on every configuration in signoff/, then the open items
make mismatch      # the mismatch record under doc/records/ (outside CI)
make crossings     # the crossing-corner record under doc/records/ (outside CI)
make range-change  # the RANGE-change recovery record (outside CI)
make psrr-samples  # PSRR over 200 mismatch samples at tt and the worst corner (outside CI)
make plot          # doc/gm_cell_layout.png from the built GDS
make thd-amplitude # THD against amplitude on the model, transistor points beside it (outside CI)
make spectra       # 2^16-point spectra on the model, one tone and two tones (outside CI)
make bias-leg      # the bias-leg fault at every corner, in a copy (outside CI)
make plots         # datasheet plots under doc/ with their captions in doc/plots.md (outside CI)
make cutoff-spread # the cutoff-spread budget under doc/records/ (outside CI)
```

The project needs ngspice, OpenVAF, Magic, netgen and KLayout, the SKY130 kit under
$PDK_ROOT, Python 3 with numpy, scipy, pytest and matplotlib (requirements.txt), and
`signoff`, the project's sign-off tool. `make test` runs it whole on every
configuration in signoff/, and `bash .ci/run` took 3 min 55 s on 8 cores in a clean clone. The last line of
each run is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means every failure is on the pending list.

## Layout of the repository

| Folder | Holds |
|---|---|
| cells/ | one SPICE subcircuit a block: shifter, ota, cmfb, gm_cell, bias, cap_bank, biquad_core, biquad |
| layout/ | the Magic Tcl script that draws gm_cell, and the script that draws its picture |
| benches/ | ngspice decks, one a figure |
| model/ | the Verilog-A biquad, its characterising bench and the records that run on it |
| meas/ | Python measurements that the benches call (raw reader, THD, Gm error, cutoff, PSRR, Tian's loop gain, settling, range-change recovery, saturation), and the PSRR yield table of the records |
| signoff/ | the configurations (the filter, kind models; the drawn core, kind analog), the locked limits and the pending list |
| records/ | configurations of the records outside CI |
| tests/ | pytest; cases/ for inputs the project writes, faults/ for planted faults |
| doc/ | datasheet, design review table, design notes, plots and their scripts, and the records |
