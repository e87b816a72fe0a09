# sassafras-biquad

sassafras-biquad is a fully differential second-order gm-C low-pass filter for
SKY130 at 1.8 V. It is the anti-alias stage ahead of the ADC of a wearable
bioimpedance chip, with a Butterworth response and a cutoff of 1 MHz or
250 kHz chosen by the static RANGE pin. The chip's DSP and radio share its
supply, so the design spends its effort on linearity and supply rejection.

## The macro

The filter is drawn whole as one macro, biquad_core, 106.8 um wide and
726.3 um tall (0.0776 mm^2 against a budget of 0.08 mm^2).
layout/biquad_core.tcl places the drawn leaves in one column on the
differential axis and wires them by hand, mirror-symmetric about that axis,
and writes the macro's LEF from the drawn layout. From the top edge down the
column holds plate_bias, the bias with its trim DAC, a channel with ctrl, the
four gm_cells, the node 1 bank and the node 2 bank.

![biquad_core layout](doc/biquad_core_layout.png)

The picture is drawn from the built GDS by layout/plot.py (`make plot`),
with metal4, metal5 and the MIM plates shown. Every block below is judged
on its own extraction by its own configuration, and the macro on the
extraction of the whole, all in one run, run M (`bash .ci/run` in a clean clone of commit 68f7617).

| Block | Size | Area | Row on the block alone | Limit | Result | Verdict |
|---|---|---|---|---|---|---|
| gm_cell | 81.84 x 81.46 um | 6761 um^2 | Gm error over +-150 mV | at most 5 % | 2.82 % (ss_hot) | SIGNOFF PASS |
| cap_bank1 | 78.0 x 131.4 um | 10249 um^2 | P/N imbalance of the bank, both RANGE states | at most 1 % | 0.43 % (ff_cold) | SIGNOFF PASS |
| cap_bank2 | 99.86 x 165.5 um | 16525 um^2 | P/N imbalance of the bank, both RANGE states | at most 1 % | 0.34 % (ff_cold) | SIGNOFF PASS |
| bias | 92.78 x 54.01 um | 5016 um^2 | each IB leg at code 16 against 2.93 uA | within 3 % | -2.01 % (ss_cold) | SIGNOFF PASS |
| ctrl | 16.2 x 3.07 um | 50 um^2 | static current from VDD, inputs at either rail | at most 1 nA | 0.029 nA (ff_hot) | SIGNOFF PASS |
| plate_bias | 95.83 x 9.05 um | 867 um^2 | plate level, running and under PD | 280 to 600 mV | 301 to 563 mV | SIGNOFF PASS |
| biquad_core | 106.8 x 726.3 um | 77567 um^2 | cutoff, 1 MHz range, code 16 | 650 to 1350 kHz | 767.5 to 983.4 kHz (883.6 at tt) | SIGNOFF PASS |
| | | | cutoff, 250 kHz range, code 16 | 162.5 to 337.5 kHz | 196.4 to 302.8 kHz (247.7 at tt) | |

Each configuration checks Magic's full DRC and the kit's KLayout deck, LVS,
the extraction and its area, and biquad_core also its LEF; the gm_cell and
biquad_core configurations also catch their planted layout faults. The
macro's rows come from the extraction of the whole macro, with the top's
own wires. The top's wires put 63 fF on each side of node 1 and 67 fF on
each side of node 2 (the top-wire record, `make top-wires`), which the filter's configuration
carries as estimates in cells/wires.spice.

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
and 70 C; ff at 1.98 V, 0 C and 70 C), from run M, whose filter
configuration took 18 min on 8 cores. Every row ran with each drawn leaf
simulated from its extraction: the gm_cell in all four transconductor
positions, both banks, the bias, ctrl and plate_bias. The top's wires are
the estimates of cells/wires.spice, set from the drawn top's extraction.
signoff's tables call these rows "met on the schematic", because the wires
cell has no layout of its own, and the shifter bench runs on its schematic.
Every row runs with PD low and, unless it says otherwise, at trim code 16.
The model row compares the Verilog-A biquad, characterised at each corner on
the extracted gm_cell and banks, with the filter on transistors.

| Row | Limit | Result | Where |
|---|---|---|---|
| Cutoff, 1 MHz range, untrimmed | 650 to 1350 kHz | 769.7 to 986.4 kHz (886.2 kHz at tt) | ss_hot, ff_cold |
| Cutoff, 250 kHz range, untrimmed | 162.5 to 337.5 kHz | 196.4 to 302.8 kHz (247.7 kHz at tt) | ss_hot, ff_cold |
| THD, 100 mV peak, fc/5, 1 MHz range | at most -38 dBc (stretch -45) | -61.8 dBc | ff_cold |
| THD, 100 mV peak, fc/5, 250 kHz range | at most -38 dBc (stretch -45) | -65.9 dBc | ss_hot |
| Gm error over +-150 mV, each output and the difference | at most 5 % | 2.82 % | ss_hot |
| Differential PSRR at 100 kHz, RANGE on a quiet source | at least 40 dB | 75.6 dB | ff_hot |
| Differential PSRR at 100 kHz, 20 mismatch samples a corner | at least 40 dB (stretch 50) | 55.1 dB | ss_hot |
| Output noise, 10 Hz to 2 MHz, 1 MHz range | at most 400 uVrms | 235.4 uVrms | ss_hot |
| CMFB phase margin, node 1 and node 2, both ranges | at least 55 deg | 73.6 deg | ff_hot |
| Power, tt, 1.8 V, 1 MHz range | at most 300 uW | 290.0 uW | tt |
| In-band gain at fc/5 after power-up | -1 to +1 dB | -0.24 dB | ss_hot |
| Least Vds - Vdsat at 0 and +-150 mV DC | at least 0 mV | 62.4 mV | ss_hot |
| Settling after a 10 us VDD ramp | at most 50 us | 23.3 us | ss_hot |
| Model cutoff against the transistors, both ranges | at most 3 % | 1.22 % | ss_cold |

The project's own rows, from the same run:

| Row | Limit | Result | Where |
|---|---|---|---|
| Level-shift loop phase margin (shifter schematic) | at least 55 deg | 71.2 deg | ff_hot |
| Supply sidebands, 10 mV of 100 kHz ripple at 1.62 V | at most -66 dBc | -63.9 dBc, missed | ss_hot |
| Supply current with PD high, from a transient | at most 1 uA | 136 nA (37 nA at tt) | ff_hot |
| Wake-up after PD falls, 1 MHz / 250 kHz range | at most 25 us | 5.4 us (250 kHz range) | ss_hot |
| Trimmed cutoff at 27 C and 1.8 V, both ranges | within 3 % (stretch 1.5 %) | -7.65 %, missed | ss process, 1 MHz range |
| Cutoff with that code held at the corner | within 12 % | -16.9 %, missed | ss_hot |
| Least Vds - Vdsat at the trimmed code | at least 0 mV | 21.5 mV | ss_hot |
| THD at the trimmed codes, 100 mV peak, fc/5 | at most -38 dBc | -63.5 dBc | ff_cold |
| Searches ending on an end code or not bracketing | 0 | 1, missed (the 1 MHz range ends on code 31) | tt, ss_cold, ss_hot |
| Power at the typical part's trimmed code (31), tt | at most 300 uW | 342.0 uW, missed | tt |
| Gm error on the bias block's I0 at codes 0 and 31 | at most 5 % | 3.76 % | ff_cold, code 0 |
| Least Vds - Vdsat at code 31 | at least 0 mV | 21.5 mV | ss_hot |
| Switched plates, least voltage 60 to 80 us after 0 V | at least 50 mV | 83.9 mV | ss_cold |
| RANGE rise, common mode back within 10 mV | at most 25 us | 12.0 us | ss_hot |
| RANGE fall from plates at 0 V, common mode back within 10 mV | at most 25 us | 18.9 us | ss_hot |

With PD high the filter draws 21 to 136 nA from VDD (ss_cold to ff_hot),
with the inputs at VCM through 1 kohm and the bench's IREF sink on. After a
long power-down, the in-band gain is within 0.1 dB and the common mode within
10 mV of VCM 1.6 to 2.7 us after PD falls on the 1 MHz range and 3.4 to 5.4
us on the 250 kHz range.

### Trim

The trim search runs at 27 C and 1.8 V for each corner's process and
capacitor corner, then holds the code at the corner's own temperature and
supply (run M):

| Corner | Code, 1 MHz / 250 kHz | Trimmed cutoff, 1 MHz / 250 kHz | Held code, 1 MHz / 250 kHz |
|---|---|---|---|
| tt | 31 / 17 | 963.5 kHz (-3.65 %) / 249.7 kHz (-0.10 %) | -3.65 / -0.10 % |
| ss_cold | 31 / 28 | 923.5 kHz (-7.65 %) / 250.9 kHz (+0.36 %) | -5.48 / +2.73 % |
| ss_hot | 31 / 28 | 923.5 kHz (-7.65 %) / 250.9 kHz (+0.36 %) | -16.93 / -9.34 % |
| ff_cold | 30 / 4 | 998.6 kHz (-0.14 %) / 251.3 kHz (+0.52 %) | +6.99 / +7.64 % |
| ff_hot | 30 / 4 | 998.6 kHz (-0.14 %) / 251.3 kHz (+0.52 %) | -6.39 / -5.24 % |

ss_cold and ss_hot share their process and capacitor corner, so their search
at 27 C and 1.8 V finds the same code; ff_cold and ff_hot likewise. The
250 kHz range trims to within 0.52 % at every corner. The 1 MHz range does
not: the drawn banks and the top's wires took its cutoff at code 16 and tt
from 985 to 886 kHz, and code 31 adds only 8.7 % (963.5 kHz at tt). The
typical part then needs code 31, which draws 342 uW. The four trim rows that
this breaks (trimmed cutoff, held code, search and trimmed power) are open
in signoff/pending, and doc/design_notes.md gives the cause and what would
mend it. The trim-sweep record (`make trim-sweep`, every code at each
corner's own conditions) gives the range and the step: at tt the 1 MHz range
spans 791.7 to 963.5 kHz from code 0 to 31 and the 250 kHz range 211.6 to
293.9 kHz, and over the five corners a step moves the cutoff by 0.47 to
0.82 % on the 1 MHz range and 0.54 to 1.86 % on the 250 kHz range.

### The drawn leaves

Each drawn leaf is a short Magic Tcl script in layout/ that places the kit's
device generators. gm_cell draws each row as one half and that half's mirror
image, with every net of a differential pair in its partner's place. The
banks interleave their P and N units common-centroid, with narrow capm
strips round the array as dummies; the bias interdigitates its mirror and
DAC units with dummies at the ends of each row. The pictures are generated
from the built GDS by layout/plot.py (`make plot`).

![gm_cell layout](doc/gm_cell_layout.png)

The sideband row is the project's own and is missed at ss_hot (-63.9 dBc)
and, since the banks were drawn, at ss_cold (-65.2 dBc). doc/design_notes.md gives the cause and the
fourteen attempts, each kept as a record under doc/records/sideband/, and
signoff/pending keeps the row open. The plain PSRR fell from 106.6 to
75.6 dB at worst when the banks were drawn, since VDD reaches the floating
plates unequally through the control lanes beside them; it stays 35 dB
above the specification's 40 dB with RANGE on a quiet source.
doc/datasheet.md gives every figure with its source and run, the layout and
pin placement, the trim, the power-down, the cutoff-spread budget, the
model's parameters at each corner and the plots. The records under
doc/records/ hold the mismatch runs (THD with HD2, offset), the crossing
corners, the PSRR over 200 mismatch samples,
the range changes, the cutoff spread, every trim code at five corners, every
figure that the code moves at codes 0 and 31, THD against amplitude and the
long spectra on the model, and the bias-leg fault at every corner, each with
the command that made it. The PSRR over 200 samples, the range changes, the
trim sweep and the plots are from the drawn leaves; the others were run
before the banks, the bias and the top were drawn, on the extracted gm_cell
with the other blocks as schematics, and each says so.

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
| Layout | every leaf drawn by its Magic Tcl script from the kit's device generators (gm_cell, cap_bank1 and cap_bank2, bias with its trim DAC, ctrl, plate_bias), and the macro biquad_core drawn from them by layout/biquad_core.tcl with its LEF |
| DRC, LVS, extraction | every leaf and the whole macro clean and matched, capacitance extracted; the macro's LEF checked |
| Extracted simulation | every locked row at five corners on the extracted leaves, all met; the project rows met but the supply sidebands at ss_cold and ss_hot and the four rows of the 1 MHz trim |
| Verilog-A model | model/biquad.va, characterised at every corner on the extracted gm_cell and banks; model_fc met; its THD on the 1 MHz range is 2.6 to 4.2 dB from the extracted core (THD-against-amplitude record at tt, before the banks were drawn), so the datasheet gives no long spectra of that range |
| Datasheet | doc/datasheet.md, with the plots and records under doc/ |

signoff/pending lists every row and part that is not met or not built, with
the reason. doc/design_review.rst keeps the findings of the design review
and doc/design_notes.md the failures met while designing.

## Use

```
make               # the layout and the model, then every bench once at the typical corner and the table of rows
make layout        # every drawn leaf and the macro into build/layout (.mag, .gds, and the macro's .lef)
make leaves        # the drawn leaves alone
make model         # model/biquad.va into build/model/biquad.osdi with OpenVAF
make test          # pytest, the layout and the model, signoff run on every configuration in signoff/, then the open items
make mismatch      # the mismatch record under doc/records/ (outside CI)
make crossings     # the crossing-corner record under doc/records/ (outside CI)
make range-change  # the RANGE-change recovery record (outside CI)
make psrr-samples  # PSRR over 200 mismatch samples at tt and the worst corner (outside CI)
make plot          # doc/gm_cell_layout.png and doc/biquad_core_layout.png from the built GDS
make thd-amplitude # THD against amplitude on the model, transistor points beside it (outside CI)
make spectra       # 2^16-point spectra on the model, one tone and two tones (outside CI)
make bias-leg      # the bias-leg fault at every corner, in a copy (outside CI)
make plots         # datasheet plots under doc/ with their captions in doc/plots.md (outside CI)
make cutoff-spread # the cutoff-spread budget under doc/records/ (outside CI)
make top-wires     # the drawn top's wire capacitance on each integrating node (outside CI)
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

`bash .ci/run` took 18 min 32 s on 8 cores in a clean clone of commit
68f7617 (run M), with an empty HOME. Nearly all of it is the filter's
sign-off: its spec rows took 666 s, the slowest of them the transients at
five corners, and its five planted faults 294 s, run side by side, each on
the one bench of its row. pytest took 18 s, and the configurations of the
drawn leaves and the macro took 3 to 30 s each. The records outside CI
(`make mismatch`, `make psrr-samples` and the rest above) took from 1 to 17
minutes each with JOBS=7.

## Layout of the repository

| Folder | Holds |
|---|---|
| cells/ | one SPICE subcircuit a block: shifter, ota, cmfb, gm_cell, bias, trim_dac, cap_bank1 and cap_bank2 (written by cap_bank.py), plate_tie, plate_bias, ctrl, wires (the top's wire estimates) and wires_drawn, biquad_core, biquad |
| layout/ | one Magic Tcl script a drawn cell (gm_cell, cap_bank1 and cap_bank2 with their shared cap_bank.tcl, bias, ctrl, plate_bias, and the macro biquad_core), and the script that draws their pictures |
| benches/ | ngspice decks, one a figure |
| model/ | the Verilog-A biquad, its characterising bench and the records that run on it |
| meas/ | Python measurements that the benches call (raw reader, THD, Gm error, cutoff, PSRR, Tian's loop gain, settling, range-change recovery, saturation, plate level, wake-up, sidebands), the trim search, and the PSRR yield table of the records |
| signoff/ | the configurations (the filter, kind models; each drawn leaf and the macro, kind analog), the leaves' shared corners, the locked limits and the pending list |
| records/ | configurations of the records outside CI |
| tests/ | pytest; cases/ for inputs the project writes, faults/ for planted faults |
| doc/ | datasheet, design review table, design notes, plots and their scripts, and the records |
