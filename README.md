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
 T4..T0 -> ctrl -> trim_dac (I0, 1 MHz range) and bank trim units (250 kHz range)
 PD -> ctrl -> cell headers, IREF switch, node holds at VCM; plate_bias and plate_tie keep the switched plates
```

With four equal transconductors, w0 = Gm/sqrt(C1*C2), Q = sqrt(C1/C2) and the
DC gain is 1, so C2 = 2*C1 gives the Butterworth response. The 250 kHz range
adds three times each node's capacitance through the banks. A static
five-bit code trims the cutoff of the selected range once for each part, and
PD switches the filter off between measurements.

## Results

Worst case over the five corners of the specification (tt; ss at 1.62 V, 0 C
and 70 C; ff at 1.98 V, 0 C and 70 C), from one run, `signoff run
signoff/sassafras_biquad.toml` in a clean clone of commit ea6303c (18 min 55 s
on 8 cores). Every row ran with the extracted gm_cell in all four
transconductor positions and with the other blocks (bias, trim_dac, cap_bank,
ctrl, plate_tie, plate_bias, shifter) as schematics; the top is never drawn,
so its wires stay as 15 fF estimates. The specification asks for one
extracted core beside three schematic ones, and for the PSRR, noise and CMFB
rows on the schematic. Four extracted cores carry more parasitics than that,
so every row is judged on them. signoff's tables call these rows "met on the
schematic", because the other blocks have no layout. Every row runs with PD
low and, unless it says otherwise, at trim code 16. The model row compares
the Verilog-A biquad, characterised at each corner on the extracted gm_cell,
with the filter on transistors.

| Row | Limit | Result | Where |
|---|---|---|---|
| Cutoff, 1 MHz range, untrimmed | 650 to 1350 kHz | 856.6 to 1095.7 kHz (985.2 kHz at tt) | ss_hot, ff_cold |
| Cutoff, 250 kHz range, untrimmed | 162.5 to 337.5 kHz | 200.7 to 310.5 kHz (253.6 kHz at tt) | ss_hot, ff_cold |
| THD, 100 mV peak, fc/5, 1 MHz range | at most -38 dBc (stretch -45) | -61.7 dBc | ff_cold |
| THD, 100 mV peak, fc/5, 250 kHz range | at most -38 dBc (stretch -45) | -66.0 dBc | ss_hot |
| Gm error over +-150 mV, each output and the difference | at most 5 % | 2.82 % | ss_hot |
| Differential PSRR at 100 kHz | at least 40 dB | 106.6 dB | ss_hot |
| Differential PSRR at 100 kHz, 20 mismatch samples a corner | at least 40 dB (stretch 50) | 53.7 dB | ss_cold |
| Output noise, 10 Hz to 2 MHz, 1 MHz range | at most 400 uVrms | 245.0 uVrms | ss_hot |
| CMFB phase margin, node 1 and node 2, both ranges | at least 55 deg | 71.6 deg | ff_hot |
| Power, tt, 1.8 V, 1 MHz range | at most 300 uW | 290.0 uW | tt |
| In-band gain at fc/5 after power-up | -1 to +1 dB | -0.23 dB | ss_hot |
| Least Vds - Vdsat at 0 and +-150 mV DC | at least 0 mV | 62.4 mV | ss_hot |
| Settling after a 10 us VDD ramp | at most 50 us | 22.9 us | ss_hot |
| Model cutoff against the transistors, both ranges | at most 3 % | 1.25 % | ss_cold |

The project's own rows, from the same run:

| Row | Limit | Result | Where |
|---|---|---|---|
| Level-shift loop phase margin (shifter schematic) | at least 55 deg | 71.2 deg | ff_hot |
| Supply sidebands, 10 mV of 100 kHz ripple at 1.62 V | at most -66 dBc | -64.8 dBc, missed | ss_hot |
| Supply current with PD high, from a transient | at most 1 uA | 136 nA (37 nA at tt) | ff_hot |
| Wake-up after PD falls, 1 MHz / 250 kHz range | at most 25 us | 2.5 / 5.3 us | ss_hot |
| Trimmed cutoff at 27 C and 1.8 V, both ranges | within 3 % (stretch 1.5 %) | +0.57 % | ss process, 250 kHz range |
| Cutoff with that code held at the corner | within 12 % | -9.72 % | ss_hot |
| Least Vds - Vdsat at the trimmed code | at least 0 mV | 34.8 mV | ss_hot |
| THD at the trimmed codes, 100 mV peak, fc/5 | at most -38 dBc | -61.1 dBc | ff_cold |
| Searches ending on an end code or not bracketing | 0 | 0 | every corner |
| Power at the typical part's trimmed code (18), tt | at most 300 uW | 296.9 uW | tt |
| Gm error on the bias block's I0 at codes 0 and 31 | at most 5 % | 3.76 % | ff_cold, code 0 |
| Least Vds - Vdsat at code 31 | at least 0 mV | 21.5 mV | ss_hot |
| Switched plates, least voltage 60 to 80 us after 0 V | at least 50 mV | 84.2 mV | ss_cold |
| RANGE rise, common mode back within 10 mV | at most 25 us | 11.9 us | ss_hot |
| RANGE fall from plates at 0 V, common mode back within 10 mV | at most 25 us | 18.7 us | ss_hot |

With PD high the filter draws 21 to 136 nA from VDD (ss_cold to ff_hot),
with the inputs at VCM through 1 kohm and the bench's IREF sink on. After a
long power-down, the in-band gain is within 0.1 dB and the common mode within
10 mV of VCM 1.4 to 2.5 us after PD falls on the 1 MHz range and 3.3 to 5.3
us on the 250 kHz range.

### Trim

The trim search runs at 27 C and 1.8 V for each corner's process and
capacitor corner, then holds the code at the corner's own temperature and
supply (run as above):

| Corner | Code, 1 MHz / 250 kHz | Trimmed cutoff, 1 MHz / 250 kHz | Held code, 1 MHz / 250 kHz |
|---|---|---|---|
| tt | 18 / 15 | 997.6 kHz (-0.24 %) / 249.5 kHz (-0.21 %) | -0.24 / -0.21 % |
| ss_cold | 26 / 26 | 1001.5 kHz (+0.15 %) / 251.4 kHz (+0.57 %) | +2.53 / +2.96 % |
| ss_hot | 26 / 26 | 1001.5 kHz (+0.15 %) / 251.4 kHz (+0.57 %) | -9.72 / -9.14 % |
| ff_cold | 12 / 1 | 999.2 kHz (-0.08 %) / 249.4 kHz (-0.25 %) | +6.67 / +6.84 % |
| ff_hot | 12 / 1 | 999.2 kHz (-0.08 %) / 249.4 kHz (-0.25 %) | -5.97 / -5.96 % |

ss_cold and ss_hot share their process and capacitor corner, so their search
at 27 C and 1.8 V finds the same code; ff_cold and ff_hot likewise. The
trim-sweep record (`make trim-sweep`, every code at each corner's own
conditions) gives the range and the step: at tt the 1 MHz range spans 879.9
to 1070.9 kHz from code 0 to 31 and the 250 kHz range 214.8 to 303.8 kHz,
and over the five corners a step moves the cutoff by 0.44 to 0.84 % on the
1 MHz range and 0.66 to 1.93 % on the 250 kHz range. The cutoff rises with
every code at every corner.

### The drawn core

From `signoff run signoff/gm_cell.toml` in the same clone, the drawn core
alone passes Magic's full DRC and the kit's KLayout deck, matches its
schematic in LVS, and reads a Gm error of 2.82 % at worst (ss_hot) on its
extraction. It measures 81.84 um by 81.46 um, and signoff reports
gm_cell.area_um2 = 6760.8 with the n-well margin. Each row of it is one
half and that half's mirror image, with every net of a differential pair in
its partner's place, and its power-down header is drawn in the same rows.

![gm_cell layout](doc/gm_cell_layout.png)

The picture is generated from the built GDS by layout/plot.py (`make plot`).

The sideband row is the project's own and is missed at ss_hot on the
extracted core (-64.8 dBc; ss_cold reads -66.2 dBc). doc/design_notes.md
gives the cause and the fourteen attempts, each kept as a record under
doc/records/sideband/, and signoff/pending keeps the row open.
doc/datasheet.md gives every figure with its source and run, the trim, the
power-down, the cutoff-spread budget, the model's parameters at each corner
and the plots. The records under doc/records/ hold the mismatch runs (THD
with HD2, offset), the crossing corners, the PSRR over 200 mismatch samples,
the range changes, the cutoff spread, every trim code at five corners, every
figure that the code moves at codes 0 and 31, THD against amplitude and the
long spectra on the model, and the bias-leg fault at every corner, each with
the command that made it.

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
| Schematic | transconductor, CMFB, shifters, bias with its trim DAC, banks with their trim units, plate ties and plate bias, pin logic (ctrl) and top |
| Layout of the core | gm_cell drawn by layout/gm_cell.tcl from the kit's device generators, mirror-symmetric, with its power-down switches; the banks, the bias and the top are not drawn |
| DRC, LVS, extraction | gm_cell clean and matched, capacitance extracted |
| Extracted simulation | every locked row at five corners on the extracted gm_cell, all met; every project row met but the supply sidebands at ss_hot |
| Verilog-A model | model/biquad.va, characterised at every corner on the extracted gm_cell; model_fc met; its THD on the 1 MHz range is 2.6 to 4.2 dB from the extracted core (THD-against-amplitude record at tt), so the datasheet gives no long spectra of that range |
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
make trim-sweep    # every trim code of both ranges at five corners, doc/trim_fc_code.png (outside CI)
make trim-ends     # every figure that the trim code moves, at codes 0 and 31 and five corners (outside CI)
```

Each record target writes its record under doc/records/ with the command of
every run in it, failed runs included, and exits with status 1 if one of
them failed. The bias-leg record expects its run to fail, since the fault
must be caught.

The project needs ngspice, OpenVAF, Magic, netgen and KLayout, the SKY130 kit under
$PDK_ROOT, Python 3 with numpy, scipy, pytest and matplotlib (requirements.txt), and
`signoff`, the project's sign-off tool. `make test` runs it whole on every
configuration in signoff/. The last line of each run is its verdict, and
only SIGNOFF PASS is signed off. SIGNOFF OPEN means every failure is on the
pending list.

`bash .ci/run` took 20 min 55 s on 8 cores in a clean clone of commit
7df21c3, with an empty HOME. Nearly all of it is the filter's sign-off:
its spec rows took 851 s, the slowest of them the transients at five
corners, and its five planted faults 315 s, run side by side, each on the
one bench of its row. pytest took 24 s and signoff/gm_cell.toml about a
minute. Its table of rows matched that of the results run above figure for
figure. The records outside CI (`make mismatch`, `make psrr-samples` and the
rest above) took from 1 to 17 minutes each with JOBS=7.

## Layout of the repository

| Folder | Holds |
|---|---|
| cells/ | one SPICE subcircuit a block: shifter, ota, cmfb, gm_cell, bias, trim_dac, cap_bank (written by cap_bank.py), plate_tie, plate_bias, ctrl, biquad_core, biquad |
| layout/ | the Magic Tcl script that draws gm_cell, and the script that draws its picture |
| benches/ | ngspice decks, one a figure |
| model/ | the Verilog-A biquad, its characterising bench and the records that run on it |
| meas/ | Python measurements that the benches call (raw reader, THD, Gm error, cutoff, PSRR, Tian's loop gain, settling, range-change recovery, saturation, plate level, wake-up, sidebands), the trim search, and the PSRR yield table of the records |
| signoff/ | the configurations (the filter, kind models; the drawn core, kind analog), the locked limits and the pending list |
| records/ | configurations of the records outside CI |
| tests/ | pytest; cases/ for inputs the project writes, faults/ for planted faults |
| doc/ | datasheet, design review table, design notes, plots and their scripts, and the records |
