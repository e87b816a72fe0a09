# Design notes

Failures met while designing, with their cause and the fix. Figures are from
the schematic unless a note says otherwise.

## Squaring pairs with the input pair's width gave 6.7 % Gm error

The first transconductor gave its squaring pairs the input pair's W/L
(1.9/7), as the square-law analysis asks. The gm bench at tt read 6.7 % on the
differential Gm and 10 % on each output, with Gm falling towards +-150 mV.

The cause is that BSIM4's effective K is not a property of W/L alone. The
input pair carries I0/2 a device at a source near 0.42 V, while the squaring
devices carry about 2*I0 at a source near 0.25 V, so their slope factor and
inversion level differ and their effective K is lower for the same W/L.

We widened the tail squaring pair to 2.5 um and the correction pair to
2.3 um, with their followers scaled to keep K/4 and K/2. A sweep of both
widths over the five corners put the error at or under 2.1 % differential and
3.4 % on each output.

## Level shifters rang with 0.5 pF of compensation

Tian's probe at the shunt gate of a tail-pair shifter read 56 degrees at
-150 mV, tt. The loop has its dominant pole on the follower's drain and a
second one from the level-shift follower driving the 10 um shunt gate. We
raised the drain capacitor to 1 pF, which gives 72 to 79 degrees at tt and
ff, 70 C with the crossover at 2.3 to 4.5 MHz.

## The IB diode ran at 0.37 V of Vdsat

With 1/4 um units the IB diode and the shifter current sources had 0.37 V of
Vdsat and only 0.2 V to spare at tt. The units are now 4/4 um.

## Common mode settled 7.6 mV below VCM

The startup bench showed both nodes settling 7.6 mV below VCM at tt, against
a 10 mV window. The DDA carries the difference between the pair's drain
current (half the tail, 1.25 uA) and what the beta mirror and the CMFB
source give at balance (0.63 and 0.58 uA), and its sense pairs had only
W/L = 0.5. Widening them to 4/2 um put them in weak inversion and brought the
error to 3.8 mV.

## A plain flipped voltage follower ran out of Vds

In a flipped voltage follower the follower's drain sits at the shunt
device's Vgs. With the shunt gate driven straight from that drain, the sat
bench read -1 mV at tt, -30 mV at ss, 0 C and -178 mV at ff, 70 C, the worst
device being the correction-pair follower at +-150 mV. Its source rides up
with the input while the drain stays near one Vgs. An nfet_01v8_lvt follower
at I0/4 between the drain and the shunt gate lifts the drain by one Vgs, and
the least margin over the five corners became 78.5 mV (ss, 0 C).

## Q read 0.77 on the 1 MHz range

The ac bench now fits its differential response to a second-order low-pass
from a decade below the cutoff to twice above it, with a delay term that takes
up the phase of poles and zeros far above the band. On the first-landing
netlists it read Q = 0.771 on the 1 MHz range and 0.709 on the 250 kHz range
at tt (schematic).

The cause was node 1 capacitance beyond the plan's budget. Adding 100 fF a
side in a copy of the ac deck showed about 1.73 pF a side at node 1 against
the 1.25 pF planned, and 2.67 pF at node 2 against 2.5 pF. The transistors
and estimates at node 1 came to about 1.0 pF a side where the budget held
0.6 pF. On the 250 kHz range the banks
dominate both nodes, so Q stayed near 0.71 there. The fix is the re-centring
below.

## The node 1 CMFB loop lost margin as C1 fell

With the banks first re-centred for Q, the cmfb bench read 50.5 degrees on
the node 1 loop, 1 MHz range, at ff, 0 C (schematic), with the crossover at
4.4 MHz. The three joined cells drive a node 1 capacitance that is now 0.3 pF
smaller, so the crossover rose into the poles at the CMO net and at the DDA
tail nodes. Adding 100 fF at CMO1 cost 4.7 degrees, and 50 fF at each tail
node 4.4 degrees.

We narrowed the sense pairs from 4/2 um to 0.5/6 um. At W/L = 1/12 they run
in strong inversion and their gm falls to about half, so the node 1 crossover
at ff, 0 C came down to 2.3 MHz. The smaller gates also take about 44 fF a
side off node 1 and 15 fF off node 2, which the fixed MIM took back. Over
the five corners the cmfb bench now reads 69.2 degrees at worst, on the same
loop at ff, 0 C, and at least 87.9 degrees on the other three loops.

## Narrow sense pairs doubled the common-mode error

The lower loop transconductance more than doubled the common-mode error of
the operating point. With the 0.5/6 um sense pairs on the old tails, the
operating point of the cmfb deck put both nodes 10.1 mV below VCM at tt and
15.7 mV below at ss, 70 C, outside the start-up row's 10 mV. The error is
systematic. The input pair's drain current less the beta mirror's share is a
few per cent more than the I0/4 that the output sources give at balance, and
the DDA must unbalance to make up the difference. Widening the DDA tails XMTA
and XMTB from 1 um to 1.04 um gives the output sources that current. The
operating point of the cmfb deck then puts both nodes between 4.5 mV below VCM (ss, 70 C) and 3.0 mV above
(ss, 0 C), and 0.5 mV below at tt.

| Device (cmfb) | Before | After |
|---|---|---|
| XMA1, XMA2, XMB1, XMB2 | w=4 l=2 | w=0.5 l=6 |
| XMTA, XMTB | w=1 l=4 | w=1.04 l=4 |

## Q centring

The banks keep five switched units a side, each under the 30 um side of
sky130_fd_pr__cap_mim_m3_1, and the bottom-plate estimate of cap_bank follows
the unit size.

| Bank | Before | After |
|---|---|---|
| node 1 fixed, a side | 17.88 um, 0.65 pF | 14.28 um, 0.42 pF |
| node 1 switched unit | 19.22 um, 0.75 pF | 20.39 um, 0.84 pF |
| node 2 fixed, a side | 6.92 um, 0.10 pF | 6.51 um, 89 fF |
| node 2 switched unit | 27.24 um, 1.50 pF | 28.02 um, 1.59 pF |

The design target is Q = 0.69 to 0.73 on both ranges at tt, with each cutoff
within 3 % of nominal. The figures below are from the ac bench on the
schematic, before on the first-landing netlists and after on the present
ones, with Q from the fit.

| Corner | Netlists | fc_1m_khz | q_1m | fc_250k_khz | q_250k |
|---|---|---|---|---|---|
| tt | before | 985.3 | 0.771 | 260.1 | 0.709 |
| tt | after | 1001.0 | 0.707 | 250.0 | 0.707 |
| ss_cold | before | 980.9 | 0.772 | 238.7 | 0.698 |
| ss_cold | after | 997.4 | 0.705 | 228.8 | 0.695 |
| ss_hot | before | 855.4 | 0.758 | 207.0 | 0.687 |
| ss_hot | after | 867.5 | 0.693 | 198.5 | 0.684 |
| ff_cold | before | 1084.2 | 0.759 | 311.8 | 0.710 |
| ff_cold | after | 1098.3 | 0.700 | 300.1 | 0.708 |
| ff_hot | before | 946.7 | 0.756 | 271.6 | 0.708 |
| ff_hot | after | 957.7 | 0.697 | 261.3 | 0.706 |

The extracted gm_cell will add capacitance at both nodes, so the fixed MIM
will be trimmed once it exists. Capacitors added a side in a copy of the ac
deck at tt (schematic) moved the fit as below, per 10 fF a side.

| Added at | Range | f0 | Q | fc (-3 dB) |
|---|---|---|---|---|
| node 1 | 1 MHz | -0.35 % | +0.0025 (+0.36 %) | 0.00 % |
| node 1 | 250 kHz | -0.09 % | +0.0006 | 0.00 % |
| node 2 | 1 MHz | -0.20 % | -0.0012 (-0.17 %) | -0.38 % |
| node 2 | 250 kHz | -0.05 % | -0.0003 | -0.10 % |

Node 1's extra capacitance shows as Q, and is taken back one for one from
node 1's fixed MIM. Node 2 holds only 89 fF of fixed MIM, so more than that
at node 2 from the layout must come out of the switched units or of Gm.

## Supply ripple moved the gain at 1.62 V

The sideband bench puts 10 mV of 100 kHz ripple on VDD under a 100 mV peak
differential tone at 200 kHz on the 1 MHz range and reads the sidebands at
100 and 300 kHz from a coherent record. On the netlists of the Q centring
above it read as below (schematic, `signoff sim
signoff/sassafras_biquad.toml sideband --corner C`, with `--at vdd=1.62`
for the second row).

| Corner | Before | Attempt 1 | Attempt 3 (present) |
|---|---|---|---|
| tt, 1.8 V | -72.7 dBc | -76.0 dBc | -76.2 dBc |
| tt, 1.62 V | -57.9 dBc | | -69.2 dBc |
| ss, 0 C | -59.2 dBc | -68.7 dBc | |
| ss, 70 C | -55.9 dBc | -67.4 dBc | -68.0 dBc |

The small-signal PSRR rows cannot see this, because a symmetric cell gives
no differential response to the supply. What moves is Gm itself. At 1.62 V
the PMOS current sources were left only 150 to 170 mV above their Vdsat at
ss, 70 C (sat bench listing, no input): the beta mirror's outputs XMB12 and
XMB13, the common-mode sources XMC1 and XMC2, and the shifters' sources XMB.
So close to the knee their output conductance is several times its value in
deep saturation, and the ripple modulates the shifters' current (and so the
shifted sources of the squaring pairs) and the correction current. With the
present sizes, putting the shifters' XMB alone back to 4/4 um took ss, 70 C
from -68.0 to -60.0 dBc, so the shifters' sources carry most of it.

We made the PMOS sources wider for less Vdsat. Three attempts were run.

1. IB diodes and shifter sources at 12/6 um, and the beta mirror, the
   common-mode sources and the CMFB loads at 8/2 um. The sidebands met
   -66 dBc at every corner, but the common mode of both nodes moved with the
   supply and settled 10.9 mV above VCM at ff, 0 C and 12.5 mV at ff, 70 C,
   outside the start-up row's 10 mV. At l = 2 um the output sources change
   their current with Vsd, and Vsd is VDD less VCM, which runs from 0.37 to
   0.73 V over the corners.
2. The beta mirror, the common-mode sources and the CMFB loads at 16/4 um,
   with the DDA tails trimmed to 1.03 um. The common mode stayed within
   -0.2 and +6.0 mV, but the cmfb bench read 52.0 degrees at ff, 70 C,
   because four times the gate area at CMO pulled its pole into the node 1
   loop.
3. The beta mirror alone at 16/4 um, with the common-mode sources and the
   CMFB loads back at 8/2 um. The common mode settles between 4.8 mV below
   VCM (ss, 70 C) and 6.6 mV above (ff, 0 C), the least cmfb_pm is 77.8
   degrees (ff, 70 C), and a full `signoff run` on the schematic meets every
   row but model_fc.

The sidebands at 1.62 V are still 7 dB above the 1.8 V figure. The row
holds with 2.0 dB to spare at ss, 70 C.

| Device | Before | Now |
|---|---|---|
| XMBD, XMBD2, XMBN (ota) | 4/4 | 12/6 |
| XMB (each shifter) | 4/4 | 12/6 |
| XMB1 to XMB8, XMB12, XMB13 (ota) | 2/4 | 16/4 |
| XMC1, XMC2 (ota) | 2/4 | 8/2 |
| XMLS, XMLO (cmfb) | 2/4 | 8/2 |
| XMTA, XMTB (cmfb) | 1.04/4 | 1.03/4 |

The ac bench at tt now reads 989.0 kHz with Q = 0.704 on the 1 MHz range and
247.5 kHz with Q = 0.700 on the 250 kHz range (schematic). The shorter
output sources lowered the output resistance and with it Q.

## Supply rejection under mismatch at ss, 70 C

The psrr_mismatch row read 46.7 dB at ss, 70 C in its worst sample against
about 66 dB at tt. To find the pair that sets it we widened one device of
each matched pair by 1 % in a copy of the cells and ran the psrr bench at
ss, 70 C (schematic, one run a pair). The plain PSRR figure of each run then
shows that pair's share.

| Pair widened by 1 % | Before | Now |
|---|---|---|
| M1, M2 (input pair) | 63.7 dB | 77.5 dB |
| XMB12, XMB13 (beta outputs) | 71.3 dB | 83.9 dB |
| XMC1, XMC2 (common-mode sources) | 71.7 dB | 85.3 dB |
| tail shifters (wf) | 104.3 dB | 108.1 dB |
| M7, M9 (tail squaring pair) | 107.9 dB | 114.2 dB |
| csp, csn shifters (wf) | 110.2 dB | 113.9 dB |
| M3, M4 (correction pair) | 114.1 dB | 117.1 dB |
| CMFB sense pairs and tails | over 146 dB | over 148 dB |

The input pair dominates, then the two PMOS source pairs. The ripple reaches
the outputs as a common-mode current through the PMOS sources, and the
mismatch of the pair (and of the sources themselves) turns part of it into a
differential signal. It is the same mechanism as the sidebands, since the
sources near the knee pass far more of the ripple. With the wider sources of
attempt 3 above, each pair gained 12 to 14 dB, and the psrr_mismatch row
reads 58.9 dB in its worst sample at ss, 70 C over 200 samples (full
`signoff run` on the schematic), so the stretch row's 50 dB holds at every
corner.

On the extracted core before the mirror-symmetric redraw, the 20 samples of
`signoff run` read 51.4 dB at worst (ss_hot), and 200 samples at ss_hot read
49.6 dB in one sample on the 1 MHz range. With the redrawn core, the trim at
code 16 and the plate ties, the 20 samples of `signoff run` (commit ea6303c)
read 53.7 dB at worst (ss_cold), and the PSRR-under-mismatch record (`make
psrr-samples`) reads 52.5 dB in its least sample of 200 at ss_cold and
62.7 dB at tt, so every sample meets both the specification's 40 dB and the
50 dB stretch row. ss_hot was not run with 200 samples this time; its 20
samples read 54.2 dB at worst.

## Offset and common mode under mismatch

The mismatch record (`make mismatch`, 20 fixed-seed samples, extracted
gm_cell, trim code 16) puts the differential output offset within 11.4 mV
at tt (sigma 7.3 mV) and 12.0 mV at ss, 70 C, so the record's own 10 mV bar
is missed by a few samples at every corner. The common mode of the outputs
moves further, between 45.9 mV below VCM and 48.6 mV above at tt (sigma
23 mV). The
specification has no row on either. The CMFB sense pairs run at W/L = 1/12
for the node 1 loop's margin, so their transconductance is low, and any
mismatch between the output sources and the input pair's drain current
shows as a common-mode error of that current over the loop's
transconductance. A stage that follows must accept about 70 mV of common
mode about VCM (3 sigma).

## The drawn pairs lost 8 % of Gm in their narrow units

The first extraction of gm_cell read 3.72 % Gm error at ff, 0 C against
2.34 % on the schematic, and Gm(0) of 11.08 uS at tt against 12.02 uS. The gm
bench is a DC sweep, so capacitance could not explain it. The layout draws
each device of the input pair and of both squaring pairs as two units for the
common-centroid quads (0.95, 1.25 and 1.15 um), and BSIM4 gives these narrow
units about 15 % less K than one device of twice the width. A schematic with
the same units read exactly the extracted figures (3.72 % and 11.08 uS), so
the schematic now carries the units as drawn.

Gm had to come back without upsetting the balance of the squaring pairs,
which the Gm error is very sensitive to. Wider units at the same ratios
(1.1, 1.45 and 1.335 um) gave 5.7 % at ff, 0 C, and a sweep of the two
squaring widths around them found nothing under 4.99 %. Shorter units
(l = 6 um) gave 4.8 % at best. Raising I0 from 2.3 to 2.73 uA (six units of
the reference diode's eleven in the bias turnaround, in place of five) gives
Gm(0) of 12.06 uS at tt and a Gm error of 3.05 % at worst (ss, 70 C) on the
schematic. Power rises from 240 to 272 uW at tt (full `signoff run` on the
extracted core).

The narrow units also change the correction current, so the DDA tails went
from 1.03 to 0.97 um to put the common mode back on VCM. The start-up bench
on the schematic then settles both nodes between 0.2 mV below and 3.6 mV
above VCM over the five corners.

## Centring on the extracted core

With gm_cell extracted in all four positions, the ac bench at tt read the
figures below. The extracted wiring added about 230 fF a side at node 1,
where three cells drive and two listen, and raised Q. Node 1's fixed MIM
gave that back, and node 2's fixed MIM went down to the least the kit draws
(2 um by 2 um, 9 fF), which raises the cutoff by about 3 %. Figures are from
`signoff sim signoff/sassafras_biquad.toml ac --corner tt` on the extracted
core.

| Fixed MIM, node 1 / node 2 | fc_1m_khz | q_1m | fc_250k_khz | q_250k |
|---|---|---|---|---|
| 14.28 um / 6.51 um, I0 = 2.3 uA | 865.8 | 0.763 | 225.5 | 0.715 |
| 14.28 um / 6.51 um, I0 = 2.73 uA | 945.7 | 0.765 | 246.3 | 0.715 |
| 8.25 um / 2 um | 979.2 | 0.713 | 248.3 | 0.701 |
| 7.6 um / 2 um (present) | 979.3 | 0.708 | 248.3 | 0.700 |

The cutoff of the 1 MHz range now sits 2.1 % low at tt, and node 2 has no
fixed capacitance left to trim. A later change that adds capacitance at
node 2 must be paid for in Gm.

## Supply sidebands on the extracted core

On the extracted core the sideband row is missed at the slow corners. A full
`signoff run signoff/sassafras_biquad.toml` read -63.9 dBc at ss, 70 C and
-65.0 dBc at ss, 0 C, against -75.4 dBc at tt and -78.5 dBc or better at ff.
The same netlists with gm_cell as schematic read -67.2 dBc at ss, 70 C, so
the extraction costs about 3 dB.

To find what carries the ripple we fed groups of devices from a second,
ripple-free 1.62 V node in a copy of the schematic and ran the sideband bench
at ss, 70 C (a diagnosis only, never part of the design). A mirror's diode
and outputs must move together, or the mirror itself makes the ripple. These
runs used the netlists just before the fixed MIM was trimmed.

| Devices on the quiet supply | Sidebands |
|---|---|
| none | -66.7 dBc |
| common-mode sources XMC1, XMC2 with the CMFB loads XMLS, XMLO | -70.5 dBc |
| beta mirror, all ten devices | -70.1 dBc |
| alpha mirror | -67.8 dBc |
| IB diodes with the shifters' sources | -67.7 dBc |
| bias block | -67.3 dBc |

The largest shares come in through the output current sources, the
common-mode sources with their CMFB loads and the beta mirror. Their Vsd is
VDD less VCM, only 0.37 V at 1.62 V, so the ripple moves them along the bend
of their output curve. It is not the common-mode ripple itself that moves
Gm: the gm bench moves Gm(0) by only 0.04 % when the input and output common
mode move by 20 mV together. The likely path is the output conductance of
these sources, which changes with their Vsd near the knee and so modulates
the damping and gain of both integrators. We have not shown that path
directly.

More attempts were run on the schematic at ss, 70 C, beside the three
above, each a copy of the present cells with one change.

| Attempt | Sidebands | Least cmfb_pm |
|---|---|---|
| present design | -67.2 dBc | 69.5 deg |
| 4: beta mirror at 24/6 um | -68.2 dBc | 69.9 deg |
| 5: XMC1, XMC2, XMLS, XMLO at 12/3 um | -67.4 dBc | 53.2 deg |
| 6: attempts 4 and 5 together | -68.5 dBc | 53.7 deg |
| 7: XMC1, XMC2, XMLS, XMLO at 16/2 um | -67.8 dBc | 62.0 deg |
| 8: beta mirror at 32/4 um | -67.7 dBc | 70.5 deg |
| 9: attempts 7 and 8 together | -68.3 dBc | 63.1 deg |
| 10: alpha mirror at 12/6 um | -67.2 dBc | |
| 11: IB diodes and shifter sources at 20/10 um | -67.5 dBc | |
| 12: bias turnaround and legs at 2/16 um | -67.2 dBc | |
| 13: attempts 10, 11 and 12 together | -67.5 dBc | |

The gm bench gives the supply sensitivity of one cell with its outputs held
at VCM: Gm(0) moves by 8.2 % per volt at ss, 70 C on the schematic and
9.4 % per volt on the extraction (1.60 against 1.64 V). Attempts 10 and 11
together bring that down to 6.4 % per volt, yet the filter's sidebands
hardly move, so the path through Gm itself is not the main one.

None of them buys the 2.1 dB that the extracted core misses by while the CMFB
keeps its margin, so the row stays open in signoff/pending with -63.9 dBc.
A fix probably needs more Vsd for the output sources, which means a lower
output common mode than the 1.25 V VCM, or sources whose output conductance
does not follow the supply.

Attempt 14 was the mirror-symmetric redraw of gm_cell with its power-down
header (the note on the symmetric drawing below). It reads -63.9 dBc at
ss_hot and -65.1 dBc at ss_cold on the extracted core, so the drawing was
not the cause either. What is left is headroom. The output sources keep only
VDD - VCM = 0.37 V at 1.62 V, and no lower VCM closes the NMOS stack at ss,
0 C, where the squaring sources already sit near 0.15 V at VCM = 1.25 V
(design review, the headroom case at ss, 0 C, 1.62 V). The row is kept as
out of reach with these fourteen records and stays printed as unmet.

## Checks that the drawn core upset

Three checks failed on the first full run with gm_cell extracted, none of
them in the circuit.

- The saturation row read -40.6 mV at ff, 70 C. Its worst device was a PMOS
  dummy, which the extraction gives 2e-16 V across its channel and 4e-26 A
  rather than exactly zero, so meas.sat no longer took it for a tied device.
  It now sets aside anything under 1 nV and 1 fA, with a test for both sides
  of that line, and the row reads 75 mV at worst.
- The alpha fault was not caught in the filter's configuration, because that
  configuration had no build line and simulated the layout built before the
  patch. Both configurations now rebuild the layout in the patched copy.
- Running `make mismatch` and `make crossings` at once broke two corners of
  the crossing record, since each rebuilt build/layout under the other's
  runs. The layout is now a file target that is rebuilt only when its script
  changes, and the records were run again one after the other.

## The cell's flicker noise does not fall as 1/f

The first model bench fitted the differential output current noise of one
gm_cell as white + K/f. At tt the fit missed the .noise density by 0.25 rms
in log, and the bench stopped. The density falls by a factor of 6.9 a decade
between 10 Hz and 100 Hz, so its slope is f^-0.84 and not f^-1. The model now
carries the exponent as a parameter (`noise_exponent`), fitted with the two
densities in log. It comes out at 0.842 at every corner, and the fit then
misses by less than 0.05 rms in log.

## The cell's input capacitance came out negative

The first characterisation read the input current through the ammeter in the
positive input with the sign of the output ammeters, whose current flows out
of the cell. The input capacitance then read -494 fF, and the model's
parameter bounds stopped ngspice (`cin is out of bounds`), which the bench
reported as a failed run. The input ammeter carries current into the cell, so
its admittance is taken without the sign change. The cell's input then reads
494 fF a side at tt, which is most of the device capacitance at node 1.

## The model's THD read 9 dB high at 100 mV

The first model bench fitted Gm*(v - a3*v^3 - a5*v^5) to the cell's DC sweep
over +-400 mV by plain least squares on the current. The cell's current/v
stays within 0.1 % of Gm up to 150 mV and then rises steeply (1.6 % at
300 mV, 4.0 % at 400 mV), so the fit was set by the ends of the sweep: a3 = -0.128 and a5 = -0.92 at tt, where a fit over
+-300 mV gives a3 = -0.002 and a5 = -1.99. A tone through the cell's own DC
curve gives -84.8 dBc at 100 mV peak, while that polynomial gave -69.2 dBc.
The fit now weights the misfit by 1/|v|, which makes it follow current/v,
the large-signal transconductance that sets a tone's distortion. At tt it
gives a3 = -0.065 and a5 = -1.27 and misses current/v by 0.07 % of Gm rms.

The THD-against-amplitude record at tt then reads, at 100, 200 and 300 mV,
-76.2, -60.1 and -49.0 dBc on the model against -79.3, -60.8 and -47.7 dBc
on the 250 kHz range with the extracted core, within 3 dB. On the 1 MHz range
the extracted core reads -67.2, -53.3 and -43.5 dBc, 5.5 to 9 dB above the
model. The model's transconductors are memoryless, so it gives the same THD
on both ranges, and the node voltages at fc/5 are the same on both ranges.
The difference between the transistor ranges therefore comes from terms that
depend on frequency. On the 1 MHz range the cells' own device capacitance is
most of node 1 and a fifth of node 2 (cutoff-spread record), while on the
250 kHz range the linear MIM banks are three quarters of each node. We keep
the model as the plan writes it, and the record prints the difference at
every transistor point.

## The long-spectrum noise floor read low

The first long-spectrum record gave the noise density as the median power of
the bins in band. The power of one bin of Gaussian noise is exponentially
distributed, so the median is ln 2 of the mean and the density read 1.6 dB
low (165 nV/rtHz against about 205 nV/rtHz from the model's .noise). The
record now takes the mean over the bins from 10 kHz to the cutoff, leaving
out the tones and their products.

## Two-tone spectra leaked into the neighbouring bins

The first two-tone record on the 1 MHz range showed the bins on either side
of each tone 60 dB under it, where a coherent record should hold nothing but
noise. The tone frequencies were written into the deck with six significant
digits, so 205468.75 Hz became 205469 Hz and the tones were no longer whole
cycles of the record. The deck now carries twelve digits, and the test of
the deck checks the exact frequencies.

The time step had the same fault: 19.53125 ns went into the tran line as
19.5312 ns, so the linearized record held 257.0007 cycles of the tone on the
1 MHz range. It went unseen until the record was made to check its length
and cycle count with the measurements' own coherence test, which then
stopped the run. With twelve digits there too, the 1 MHz records read an
SNDR of 49.5 dB (was 49.0 dB) and an IM3 of -68.7 dBc (was -67.2 dBc). The
250 kHz step, 78.125 ns, was exact before and its figures did not move.

## Power-down

PD high switches the filter off. Gate pulls alone would leave paths open,
because the inputs stay live at VCM and keep the squaring pairs, the
followers and the correction pair conducting. So every current path has a
series switch, and the pulls only give the gates that would float a defined
level. Figures in this section are from the schematic, with the commands
given below each table.

| Path | Cut by | Off state |
|---|---|---|
| every PMOS of a gm_cell (mirrors, output sources, shifter sources, CMFB loads, and the drains of the level-shift followers XML) | header of 16 pfet_01v8_hvt units, w = 4, l = 0.15, gate on PD, from VDD to the cell's own supply `vddsw` | `vddsw` falls to where the header's leakage leaves it |
| IREF pin to the reference diode | XMRS, pfet_01v8_lvt w = 8, l = 0.75, gate on PD | the bench sink pulls the pin to VSS and draws nothing from VDD |
| reference diode and turnaround | pull of the diode's gate `IREF` to VDD | off |
| bias legs | pull of `turn` to VSS | off |
| IB diode, beta mirror, common-mode sources of each cell | pulls of IB, `cord` and CMI to VDD | off, also towards the held outputs |
| shunt devices of the four level shifters | pull of each shunt gate to VSS | off |
| outputs of each cell (the integrator nodes) | pfet_01v8_hvt hold switch from VCM to OUTP and to OUTN, gate on PDB | held at VCM |

The n-well of each gm_cell stays on VDD while the PMOS sources move to
`vddsw`. With the well on `vddsw`, the drains of the output sources (held at
1.25 V) would forward-bias into the dead well and feed the cell from VCM.
For the same reason the gates of the beta mirror and the common-mode sources
go to VDD and not just off. With `vddsw` near 0 V and an output held at VCM, a
PMOS whose gate followed its diode down would conduct backwards from the
output into `vddsw`.

The followers' drains (`drv`) are not pulled. Each follower still has its
gate on a live input, so it ties `drv` to the shifted source. A pull of `drv`
to VSS would open VDD, the `cord` pull, the correction pair, the follower
and that pull, all on.

Each hold switch holds its node only against leakage, so it is the least
device (about 1 fF at the node). An NMOS could not pass 1.25 V at ss, 0 C.
hvt also gives every switch of the cell that the saturation check must
leave out one model name, since the extracted netlist renames its devices.

The switches add no current when PD is low. The header drops about 3 mV at
ss, 1.62 V. Power at tt reads 271.7 uW against 271.8 uW before, and the
sidebands at ss, 70 C read -67.0 dBc against -67.2 dBc before (schematic,
`signoff sim signoff/sassafras_biquad.toml ac power sideband cmfb startup
gm sat --corner tt,ss_hot,ss_cold --schematic`, on this branch before and
after the switches).

| Corner | pd_current | VCM pin | wake-up, 1 MHz | wake-up, 250 kHz |
|---|---|---|---|---|
| tt | 1.66 nA | -0.03 nA | 2.41 us | 4.63 us |
| ss_cold | 0.48 nA | -0.03 nA | 2.51 us | 5.13 us |
| ss_hot | 2.44 nA | -0.04 nA | 2.71 us | 5.43 us |
| ff_cold | 3.35 nA | -0.02 nA | 2.09 us | 3.88 us |
| ff_hot | 121.2 nA | -0.05 nA | 2.16 us | 4.13 us |

`signoff sim signoff/sassafras_biquad.toml wakeup powerdown --corner
tt,ss_cold,ss_hot,ff_cold,ff_hot --schematic -j 2` (a negative VCM current
flows into the VCM source). At ff, 70 C the off current is mostly the
leakage of the static inverters in ctrl (PD and T4 are high, so two PMOS of
w = 1, l = 0.15 are off across the whole supply, 32 nA each), then the
reversed beta-mirror diodes of each cell (10 nA a cell, since `cord` sits at
VDD and `vddsw` near 0 V), then the reference switch (about 12 nA).

The wake-up bench starts from the operating point with PD high, which is
the state a long power-down leaves. Before the edge the held nodes sit
within 3 uV of VCM and move by less than 6 uV, so that state holds. The
output common mode overshoots by about 40 mV just after the edge and is
back within 10 mV in 2 to 3 us.

## The reference switch had no gate drive at ss, 0 C

The first reference switch was an lvt PMOS, w = 4, l = 0.5, with its body on
VDD. At ss, 0 C the reference diode drops 0.85 V, so the switch's source sits
at 0.77 V with its body 0.85 V above it. The body effect raised its
threshold to near its gate drive, and it dropped 0.65 V at 5 uA, leaving the
bench sink in triode. The switch's n-well now sits on its own source (the
diode side), and the drop came down to 72 mV. That device leaked 53 nA at
ff, 70 C across the full supply when off. A longer one (w = 8, l = 0.75)
drops 61 mV and leaks 11 nA, and a stack of two dropped 0.37 V at ss, 0 C.
These figures come from operating points of the switch alone, on an
11-unit reference diode and the bench sink. In the filter the chosen switch
drops 52 mV at ss, 0 C (operating point of the sat deck, schematic).

## The saturation row counted the switches

On this branch before any change the sat bench read -732 mV at tt. Its
worst devices were the inverters of ctrl, which sit in triode with no
current. The power-down switches would fail the same way (the header with
3 mV across it, the open hold switches with almost nothing across them).
The sat bench now sets aside ctrl, the reference switch and every
pfet_01v8_hvt device by name, beside the bank switches. The open pulls keep
their full Vds and stay judged. The row reads 74.7 mV at worst (ss_hot) on
the schematic with the switches in.

## The drawn core was not mirror-symmetric

The first drawing of gm_cell placed its devices and metal3 columns one after
another across the cell, so the two nets of a pair had different neighbours
(OUTN ran beside the beta diode gate `cord` and OUTP did not, INN beside IB
and INP beside `vbn`). With no mismatch the plain psrr row read 63.9 to
66.9 dB on the extraction, against about 180 dB on the schematic.

The layout script now describes only the left half of each row. The right
half is that half mirrored about the cell's axis, with every device and net
of a pair swapped for its partner (XM1 for XM2, INP for INN, tsp_XMS for
tsn_XMS, and so on), and every metal3 column is mirrored the same way. A net
that is not part of a pair gets a column on each side. The tracks of a pair
take the same index in the band, and the script prints whether every track
has its mirror image. The quads of the input pair, both squaring pairs and
the beta outputs sit across the axis, so each net of those pairs reaches both
sides of the cell.

Two nets that cross the axis cannot be exact mirror images, because the
crossing of a net and the crossing of its partner overlap. Within a row,
each net of a pair is kept on one side of the axis. The pairs that the quads
spread over both sides (INP/INN, OUTP/OUTN, tsp/tsn, csp/csn) have columns on
both sides, close to the axis, and each pair crosses once, on two
neighbouring tracks about 2 um long in an n row. The power-down switches are
drawn in the same mirrored rows.

The PMOS sources now land on a metal1 strip for `vddsw` in each p row, while
the n-well taps of that row keep their first metal only where the VDD
columns land at the cell's edges.

Three drawings were run, each checked with `signoff run signoff/gm_cell.toml
--only drc,lvs,pex` and then `signoff sim signoff/sassafras_biquad.toml psrr
--corner tt,ss_hot --samples 0` (extracted gm_cell in all four positions).

| Drawing | psrr at tt | psrr at ss_hot | What limited it |
|---|---|---|---|
| before the redraw | 65.4 dB | 63.9 dB | no mirror symmetry |
| 1: mirrored halves, one column a pair net | 68.8 dB | 67.7 dB | pairs crossing over whole rows |
| 2: pair nets on one side a row, one short crossing each | 101.2 dB | 98.6 dB | CMI, CMO and VCM run to columns at the cell's edges |
| 3: DDA, common-mode sources and pulls beside the axis (present) | 108.6 dB | 106.5 dB | |

In drawing 1 the crossing pairs ran on neighbouring tracks across whole
rows, so each had different neighbours over tens of um. The extraction gave
OUTP 17.7 fF to `cord` against 12.6 fF for OUTN, and INP 5.5 fF to `sqd`
against 2.8 fF for INN. In drawing 3 the DDA devices XMA1, XMA2, XMB1C and
XMB2C, the common-mode sources and the CMFB loads sit next to the axis,
which also brings the wiring capacitance of CMI from 63 fF to 33 fF and of
CMO from 53 fF to 37 fF.

The plain psrr row on the extraction, before the redraw (on this branch as
it was, `signoff sim signoff/sassafras_biquad.toml psrr --corner
tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2`) and after (the same with
`--samples 0`), both ranges:

| Corner | Before | After |
|---|---|---|
| tt | 65.4 to 66.0 dB | 108.6 dB |
| ss_cold | 65.2 to 65.7 dB | 107.4 to 107.8 dB |
| ss_hot | 63.9 to 64.7 dB | 106.5 to 106.6 dB |
| ff_cold | 66.5 to 66.9 dB | 109.7 dB |
| ff_hot | 65.3 to 65.8 dB | 108.5 dB |

Under mismatch at tt, `signoff sim signoff/sassafras_biquad.toml psrr
--corner tt --samples 20` reads 62.3 dB in its worst sample before and
65.6 dB after (both ranges, extracted), so at tt mismatch alone now sets the
PSRR.

The cell measures 81.84 um by 81.46 um, and signoff reports
gm_cell.area_um2 = 6761 against 5184 before. Most of the growth is the
power-down row and the extra columns of the mirrored drawing.

### Switch gates of minimum length

The header and hold switches (l = 0.15 um) and the pulls (l = 0.5 um) leave
no room for a metal1 gate drop between their drain and source drops (at
l = 0.5 um the gap would be 0.135 um against the 0.14 um rule). Their gates
are joined on metal1 along the top of their row instead and drop once,
through a channel left between the units (`^PD`, `^PDB` in the row list).
The three PMOS pulls are drawn as two units of w = 0.5, one on each side, so
the schematic carries them at w = 1.

### The extracted filter after the redraw

Every figure below is from the filter with the extracted gm_cell in all four
positions, bias, ctrl and cap_bank as schematics. Before is this branch as
it was (`signoff sim signoff/sassafras_biquad.toml gm sat cmfb ac thd_1m
thd_250k noise startup function power sideband --corner
tt,ss_cold,ss_hot,ff_cold,ff_hot -j 1`), after is the present design
(`signoff sim signoff/sassafras_biquad.toml psrr gm sat cmfb ac thd_1m
thd_250k noise startup function power sideband powerdown wakeup --corner
tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 -j 2`). Worst corner in
brackets.

| Figure | Before | After |
|---|---|---|
| fc_1m_khz | 850.4 to 1091.1 | 853.1 to 1095.3 |
| q_1m at tt | 0.708 | 0.696 |
| fc_250k_khz | 197.1 to 303.4 | 197.3 to 303.8 |
| thd_1m | -63.2 dBc (ff_cold) | -63.2 dBc (ff_cold) |
| thd_250k | -65.1 dBc (ss_hot) | -65.1 dBc (ss_hot) |
| gm_error_pct | 3.05 % (ss_hot) | 3.01 % (ss_hot) |
| onoise_uvrms | 246.2 (ss_hot) | 245.9 (ss_hot) |
| cmfb pm_deg | 72.8 (ff_hot) | 68.6 (ff_hot) |
| power_uw at tt | 271.9 | 271.8 |
| saturation margin_mv | see below | 74.8 (ss_hot) |
| startup settle_us | 22.9 (ss_hot) | 24.1 (ss_hot) |
| function gain_db | -0.23 (ss_hot) | -0.23 (ss_hot) |
| sideband_dbc | -63.9 (ss_hot), -65.0 (ss_cold) | -63.9 (ss_hot), -65.1 (ss_cold) |
| powerdown idd_na | | 1.0 to 139.2 (ff_hot) |
| wakeup wake_us | | 5.7 (ss_hot, 250 kHz range) |

Before, the saturation row read -732 mV at tt because it counted the
inverters of ctrl (see the note on the saturation row above). The node 1
CMFB loop lost 4.2 degrees at ff, 70 C to the wiring of CMI and CMO, which
three cells share on node 1. Node 1 lost wiring capacitance in the redraw
(each output now about 46 fF, where OUTP read 51 fF and OUTN 60 fF), so Q of
the 1 MHz range fell from 0.708 to 0.696 at tt. Node 1's fixed MIM in
biquad_core can take it back at about 10 fF a side for every 0.0025 of Q.

The supply sidebands did not move with the redraw and still miss the
project's -66 dBc at the slow corners (-63.9 dBc at ss_hot, -65.1 dBc at
ss_cold). Their cause is the headroom of the PMOS output sources at 1.62 V
(supply sidebands on the extracted core, above), which the symmetric drawing
does not change. The header's 3 mV costs about 0.2 dB there on the
schematic.

## Cutoff trim

Pins T4 (MSB) to T0 set a static trim code for the selected range, and code
16 (T4 high) is the untrimmed design. Each range is trimmed by what sets its
cutoff. The 250 kHz range is three quarters MIM, so bank units move it. The
1 MHz range is device capacitance and the 2 pF load, so the trim there moves
I0 through a current DAC on the bias turnaround. A higher code gives a
higher cutoff on both ranges. The pins drive switch networks directly,
through the inverted copies that ctrl makes.

### Bank units (250 kHz range)

Each bank has 31 trim units a side on five bottom plates (trimp0 to trimp4,
trimn0 to trimn4), with 2^k units on bit k. A unit is connected when RANGE
is high and its bit is low, so the connected capacitance falls as the code
rises. Every unit has its own RANGE switch at the plate and a code switch to
VSS, both nfet_01v8 at W/L = 0.5/0.5. The five range plates of each side
lost the 15 units that code 16 connects, so the node capacitance at code 16
is what it was. Each bit's units share one bottom plate, which takes one
plate tie.

| Bank | Trim unit | MIM a unit at tt | Share of the 250 kHz node | Range plates, 5 a side |
|---|---|---|---|---|
| node 1 (xbank1) | 5.64 um square | 67 fF | 1.2 % | 17.78 um square (was 20.39) |
| node 2 (xbank2) | 7.77 um square | 125 fF | 1.2 % | 24.45 um square (was 28.02) |

The units keep the same share of both nodes, so Q stays put across the
codes (0.700 to 0.701 at tt). On the 1 MHz range every trim plate floats
behind its open RANGE switch whatever the code, so the banks add the same
small load at every code. Node 1's fixed MIM went from 7.6 um to 8.8 um to
bring Q of the 1 MHz range back to 0.707 at tt.

### Current DAC (1 MHz range)

trim_dac takes one unit of the reference diode (0.45 uA) into a 12-unit
nfet_01v8 diode, so each DAC unit (w = 1, l = 8, the turnaround diode's
unit) carries about 38 nA, 1/76 of I0 at code 16. Five fixed units and the
switched units of the bits with T<k> low draw their current out of the
turnaround diode, which now has 8 PMOS units where it had 6. At code 16 the
DAC draws 20 units, 20/12 of a reference unit, so

    I0(code) = I0(16) * (1 + (code - 16)/76)

A bit is switched at the gates of its units (to dacn or to VSS), so an off
unit keeps its drain on the turnaround and no current is thrown away. On
the 250 kHz range the switch network holds the bits at code 16 (bits 3 to 0
on, bit 4 off) whatever the pins say. PD high opens a PMOS header above the
reference unit and pulls dacn to VSS, so the DAC draws nothing.

| Figure at tt | Code 0 | Code 16 | Code 31 | Source |
|---|---|---|---|---|
| I0 of one cell | 2.33 uA | 2.93 uA | 3.49 uA | gm_ends bench at codes 0 and 31, an operating point of its deck at code 16 |
| I0 against code 16 | 0.795 | 1 | 1.193 | |

### Step and span

From `make trim-sweep` (doc/records/trim_sweep.md), every code of both
ranges at each corner's own conditions, extracted gm_cell in all four
positions, the other blocks as schematics:

| Range | Span at tt (code 0 to 31) | Largest step, five corners | Least step, five corners |
|---|---|---|---|
| 1 MHz | 879.9 to 1070.9 kHz | 0.84 % | 0.44 % |
| 250 kHz | 214.8 to 303.8 kHz | 1.93 % | 0.66 % |

The cutoff rises with every code at every corner. At 27 C and 1.8 V the slow
process with high capacitors needs code 26 on both ranges, and the fast
process with low capacitors needs codes 12 and 1, so both ranges keep at
least one step to spare at each end (the 250 kHz range exactly one at the
fast end).

### Code 16

From `signoff sim signoff/sassafras_biquad.toml ac power --corner tt` on the
extracted core, code 16 reads as below against the figures before the trim.

| Figure at tt | Before | Code 16 |
|---|---|---|
| fc_1m_khz, q_1m | 979.3 kHz, 0.708 | 985.2 kHz, 0.707 |
| fc_250k_khz, q_250k | 248.3 kHz, 0.700 | 253.6 kHz, 0.701 |
| power_uw | 272 | 290 |

### The trim search

The trim bench (`python3 -m meas.trim --mode held`, a command bench) finds
the code of each range by binary search on the ac deck at 27 C and 1.8 V for
each corner's process and capacitor corner. It keeps one ngspice session for the
search, feeds it one step at a time through a pipe and moves the range and
code pins with alter, so the kit loads once and a step takes under a second.
The MSB-first search keeps the largest code that reads at or below the
nominal cutoff and then takes the nearer of that code and the next. A
second session at the corner's own temperature and supply holds those codes
and measures the cutoff. A search that ends on code 0 or 31, whose codes do
not bracket the nominal cutoff, or whose cutoff falls with the code counts
in search_misses, which the row trim_search holds at 0.

The trim_coded bench (`--mode coded`) runs the same search and then, at the
corner's own temperature and supply and at the codes found, the saturation
margin of the 1 MHz range (0 and +-150 mV DC, as the sat bench), the power
of the 1 MHz range (as the power bench) and THD at 100 mV peak and fc/5 (as
the THD benches). Its transients take about four times as long as the
search, so they sit on a bench of their own, and the planted trim fault,
which the search alone catches, reruns only the trim bench.

From the trim and trim_coded benches of `signoff run
signoff/sassafras_biquad.toml` (a clean clone of commit ea6303c), extracted
core:

| Corner | Code, 1 MHz / 250 kHz | Trimmed error, 1 MHz / 250 kHz | Held error, 1 MHz / 250 kHz | Least Vds - Vdsat | THD, 1 MHz / 250 kHz |
|---|---|---|---|---|---|
| tt | 18 / 15 | -0.24 / -0.21 % | -0.24 / -0.21 % | 91.2 mV | -65.5 / -79.5 dBc |
| ss_cold | 26 / 26 | +0.15 / +0.57 % | +2.53 / +2.96 % | 69.9 mV | -67.3 / -74.5 dBc |
| ss_hot | 26 / 26 | +0.15 / +0.57 % | -9.72 / -9.14 % | 34.8 mV | -73.6 / -67.0 dBc |
| ff_cold | 12 / 1 | -0.08 / -0.25 % | +6.67 / +6.84 % | 105.4 mV | -61.1 / -67.7 dBc |
| ff_hot | 12 / 1 | -0.08 / -0.25 % | -5.97 / -5.96 % | 98.6 mV | -70.9 / -68.5 dBc |

The held code drifts by -9.7 % at ss_hot and +6.8 % at ff_cold, close to the
-9.4 % and +7.1 % that the cutoff-spread record predicts. At tt the trim
bench takes about 72 s on one core and the trim_coded bench about 5 min.

### End codes

The gm_ends bench biases one gm_cell from the bias block at codes 0 and 31
and sweeps it as the gm bench does. The sat_top bench is the sat bench at
code 31. Both run the extracted gm_cell at five corners. `make trim-ends`
writes each bench that the code moves at codes 0 and 31 into
build/records/trim_ends (doc/trim_ends.py) and runs them with the gm_ends
and sat_top benches at five corners, with the extracted gm_cell in all four
positions. The commands are in the record. The worst figure of each bench
(doc/records/trim_ends.md):

| Figure | Code | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| cutoff, 1 MHz range (kHz) | 0 | 879.9 | 866.2 | 771.1 | 974.4 | 863.6 |
| cutoff, 1 MHz range (kHz) | 31 | 1071 | 1052 | 924.1 | 1195 | 1045 |
| Q, 1 MHz range | 0 | 0.7047 | 0.7066 | 0.7011 | 0.7009 | 0.6969 |
| Q, 1 MHz range | 31 | 0.7078 | 0.706 | 0.6998 | 0.7049 | 0.7011 |
| cutoff, 250 kHz range (kHz) | 0 | 214.8 | 191.2 | 168.8 | 265.3 | 233.6 |
| cutoff, 250 kHz range (kHz) | 31 | 303.8 | 275.6 | 243 | 367.5 | 322.8 |
| Q, 250 kHz range | 0 | 0.7005 | 0.6944 | 0.6908 | 0.701 | 0.7002 |
| Q, 250 kHz range | 31 | 0.7011 | 0.696 | 0.6914 | 0.7011 | 0.6985 |
| THD, 1 MHz range (dBc) | 0 | -62.47 | -59.8 | -67.4 | -58.47 | -69.57 |
| THD, 1 MHz range (dBc) | 31 | -66.06 | -68.54 | -73.92 | -63.22 | -69.65 |
| THD, 250 kHz range (dBc) | 0 | -79.06 | -74.7 | -65.48 | -67.06 | -68.97 |
| THD, 250 kHz range (dBc) | 31 | -76.15 | -72.67 | -67.65 | -70.57 | -69.43 |
| least CMFB phase margin, both ranges (deg) | 0 | 73.86 | 77.06 | 76.75 | 71.75 | 71.25 |
| least CMFB phase margin, both ranges (deg) | 31 | 74.68 | 78.17 | 78.2 | 72.24 | 71.89 |
| least Vds - Vdsat, 1 MHz range (mV) | 0 | 107 | 116.1 | 109.8 | 105.5 | 98.6 |
| least Vds - Vdsat, 1 MHz range (mV) | 31 | 59.18 | 60.23 | 21.46 | 89.77 | 55.5 |
| output noise, 1 MHz range (uVrms) | 0 | 223.8 | 213.2 | 241.5 | 210.6 | 239.1 |
| output noise, 1 MHz range (uVrms) | 31 | 229.7 | 218.9 | 247.6 | 215.5 | 245 |
| power, 1 MHz range (uW) | 0 | 234.6 | 202.5 | 206.7 | 265.1 | 268.3 |
| power, 1 MHz range (uW) | 31 | 342 | 292.8 | 299.6 | 386.7 | 390.9 |
| largest Gm error, bias block's I0 (%) | 0 | 1.459 | 2.45 | 3.272 | 3.76 | 3.127 |
| largest Gm error, bias block's I0 (%) | 31 | 0.7588 | 2.472 | 2.642 | 1.581 | 1.526 |

At the end codes the Gm error reads 3.76 % at worst (code 0, ff_cold), the
saturation margin 21.5 mV (code 31, ss_hot), and the 250 kHz range at code 0
and ss_hot 168.8 kHz, inside the untrimmed row's 162.5 kHz. Power at the end
codes is given for completeness, since the power row holds code 16 and the
row trim_power the code of a typical part.

### Planted fault

tests/faults/trim_msb_half.patch leaves bit 4 of the bank trim with 8 units
a side in place of 16. Codes 0 to 15 then lose 8 units of the 250 kHz
range capacitance, and a fast part can no longer reach 250 kHz. In the
faults of `signoff run signoff/sassafras_biquad.toml` (the clean clone of
commit ea6303c), which rerun only the trim bench, the search ended on code
0 at 268.1 kHz at ff_cold and ff_hot, a trimmed error of +7.25 %, so
trim_fc failed there. The search also counted a miss at tt, where codes 15
and 16 no longer bracket 250 kHz, and the 1 MHz range, which the bank bit
does not move, stayed within 0.25 %.

## The trim fault reran every transient of the trim

The first trim bench ran the search and then, at the codes found, the
saturation, THD and power figures, about 5 min a corner at tt. The planted
trim fault reruns the bench of its row, so it cost the whole bench at every
corner, and the faults, which run side by side, waited on it. The search
and the held code now form the trim bench (`--mode held`, about 72 s at tt),
and the figures at the codes run on the trim_coded bench (`--mode coded`),
which repeats the search first. The fault, judged by trim_fc, reruns only
the trim bench, and the faults of the whole run took 320 s.

## Bank switches of one size put a 2.1 % step at code 16

The first banks gave every bit one pair of switches (W/L = 4/0.5), whatever
its weight. On the 250 kHz range the step from code 15 to 16 read 2.13 % at
tt against 1.17 % for the next step (ac at codes 0, 8, 15, 16, 17, 24 and 31
in one deck). An open bit keeps the channel capacitance of its closed RANGE
switch and the junction of its code switch, about 12 fF whatever its weight,
so the four low bits leave more behind than bit 4 alone. Each unit now has
its own pair of small switches, so what an open bit leaves behind scales with
its weight, and the step at code 16 reads 1.32 %.

## The trim plates took 2.4 % off the 1 MHz cutoff

With the trim units in place, the 1 MHz range at code 16 read 954.4 kHz
against 979.3 kHz at tt, and it reads 956.0 kHz in the present design.
Setting the 20 new bottom-plate estimates of the present design to zero
gives 980.7 kHz, so the fringe of the small plates (about 1.6 fF a unit on
node 1, 2.4 fF on node 2) is the cause. The first DAC had steps of 1/90 of
I0 and reached 1.164 times I0 at code 31, which gave 982 kHz at code 31 for
the slow process with high capacitors at 27 C, short of 1 MHz. The DAC then
stepped by 1/66 of I0 (seven fixed units and two extra turnaround units), so
the slow corner reached 1 MHz at code 30 (see the note on the Gm error at
code 0 for its present steps). The extra plates also raised Q of
the 1 MHz range to 0.711, and node 1's fixed MIM went from 7.6 to 6.7 um,
which brings it back to 0.705 at tt. The top of the span costs saturation margin: 29 mV is left
at code 31 and ss_hot, against 74 mV at code 16.

## The saturation row read the ctrl inverters

With ctrl in the filter, the sat bench judged the inverters' on devices,
which sit in triode by design, and read -732 mV at tt. The bench now sets
aside devices under xctrl, and those named XSW (the trim DAC's switches).

## Power at the typical part's trimmed code

The power row holds the untrimmed code. A typical part trims the 1 MHz range
above it, and the trim_coded bench runs the power bench's transient at the
code that the search picks, which the project row trim_power holds to the
specification's 300 uW at tt. The first trim read 301.3 uW there at code 23.
With every trim bit on one shared bottom plate it read 298.9 uW at code 22,
and with the DAC re-centred for the Gm error at code 0 (below) it read
300.4 uW at code 19. With the bank's least step at 1.2 % of the node (below)
it reads 296.9 uW at code 18 (`signoff sim signoff/sassafras_biquad.toml
trim --corner tt` before the bench was split, and the trim_coded bench of
`signoff run signoff/sassafras_biquad.toml` on commit ea6303c, extracted
core).

The power that reaches 1 MHz at tt follows the node capacitance, since Gm
must follow C and I0 goes as Gm squared. Before the modes the untrimmed
filter read 979 kHz at 272 uW. The trim plates, the plate ties, the hold
switches and the switch junctions added capacitance at both nodes, and the
DAC reference and the plate bias add about 2.5 uA of their own.

## Switched plates on the 1 MHz range

With RANGE low each switched bottom plate used to connect only to the drain
of its off switch. The operating point left it near 1.24 V, which is why a
change to the 250 kHz range stepped both nodes down by 1.04 V. On silicon the
switch's off current pulls it towards 0 V, and then the coupled signal takes
the drain below VSS on every negative swing, so the junction and the channel
conduct.

Each plate now has a tie (cells/plate_tie.spice, one nfet_01v8 of 0.42/8 um
between the plate and a shared LEVEL line) and one plate bias cell
(cells/plate_bias.spice) serves all of them. The tie's gate sits on BIAS, one
Vgs of an lvt replica above LEVEL. With the plate above LEVEL the tie is
saturated and sinks at most a fraction of a nanoampere, and with the plate
below LEVEL it sources a current that grows exponentially. The plate's lowest
point therefore stays close to LEVEL whatever the swing, and a tone lifts the
plate's mean rather than its floor. LEVEL itself is the difference between
the Vgs of a narrow nfet_01v8 sink and that of the lvt replica, both on BIAS,
so the two temperature drifts largely cancel. Any further switched plate (the
trim units, for example) takes one more plate_tie on the same two lines.

| Figure (extracted gm_cell, other blocks schematic) | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| LEVEL (mV) | 348 | 301 | 335 | 371 | 407 |
| Plate bias supply, PD low (uA) | 0.73 | 0.41 | 0.40 | 1.21 | 1.15 |
| Plate bias supply, PD high (pA) | 1.8 | 1.6 | 1.7 | 2.0 | 2.0 |
| Least plate voltage, first 25 us from 0 V (mV) | -130 | -152 | -141 | -104 | -102 |
| Last time a plate is below 0 V (us) | 11.4 | 24.2 | 24.2 | 5.0 | 4.3 |
| Least plate voltage, 60 to 80 us (mV) | 135 | 68 | 73 | 194 | 207 |

The plate bench no longer prints the plate bias's supply, since it read two
devices by name and the extraction renumbers them. The bench of
signoff/plate_bias.toml gives it for the drawn block: 0.42 to 1.27 uA
running and 20 to 59 nA under PD.

These come from `signoff sim signoff/sassafras_biquad.toml plate --corner
tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2`. The plate bench starts the four plates
at 0 V and runs 400 mV peak differential at 200 kHz (the output's full swing)
and at 1 MHz (node 1's full swing, since node 1 peaks at the cutoff), and the
table gives the lower of the two runs. From 0 V the switches still conduct on
the negative swings for up to 24 us, until the ties have lifted the plates,
and from then on they stay reverse-biased. The row plate_reverse holds the
late figure at 50 mV or more.

The cost elsewhere, against the same benches without the ties:

| Figure | Without ties | With ties |
|---|---|---|
| q_1m, five corners | 0.7008 to 0.7075 | 0.7006 to 0.7073 |
| fc_1m, five corners (kHz) | 850.4 to 1091.1 | 849.8 to 1089.5 |
| noise, five corners (uVrms) | 215.0 to 246.2 | 214.8 to 246.0 |
| power at tt (uW) | 272 | 273.2 |
| thd_1m, five corners (dBc) | -63.2 to -67.2 | -63.5 to -68.1 |

(`signoff sim signoff/sassafras_biquad.toml ac noise power thd_1m --corner
tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2` on both trees.) The tie's conductance
at LEVEL is its saturation current over kT/q, under 20 nS, against the
0.5 uS that the three cells' output conductance puts on node 1, so neither Q
nor the noise moves. The ac and noise benches now find the plates at LEVEL
rather than at 1.24 V, which shifts the switch's junction capacitance, and
that accounts for the small changes.

The range change now reads, from `signoff sim signoff/sassafras_biquad.toml
range_change --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2`:

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| to 250 kHz from the running level, settling (us) | 10.5 | 11.1 | 12.8 | 8.7 | 10.0 |
| to 250 kHz, step (mV) | 300 | 262 | 290 | 316 | 345 |
| to 1 MHz from plates at 0 V, settling (us) | 16.4 | 12.3 | 15.0 | 14.9 | 17.7 |
| to 1 MHz, step (mV) | 26 | 15 | 16 | 36 | 38 |

The change back to 1 MHz now takes longer than before (it read 0.002 us),
because the ties draw the charge for the plates through the nodes. The common
mode stays within 40 mV of its final value while they do.

Under PD the plate bias's full-current source is off, and its keeper (see
the note on wake-up below) holds LEVEL about 0.1 V above its running value
with a few tens of nA, so every plate stays at or above its level through a
power-down of any length while the power-down hold keeps their nodes at VCM.
Only a change back to the 1 MHz range starts the plates at 0 V, which is the
start of the plate bench. The plate-bias figures of the table above were
taken before the keeper was added.

After power-up the plates ride up with their nodes to about 1.24 V, and the
ties pull them down at their saturation current only, which takes tens of
milliseconds. A range change in that time still steps the nodes by about
1 V, as before the ties. `make range-change` records that case at every
corner beside the rows, and it settles in 16.2 to 23.1 us (ss_hot).

The planted fault tests/faults/plate_tie_swapped.patch wires the positive
plate tie of each bank with LEVEL and BIAS swapped. With it the plate bench
reads -162 to -169 mV at tt and -154 to -173 mV at ss_hot 60 to 80 us after
the start, and plate_reverse is missed (`signoff sim
signoff/sassafras_biquad.toml plate --corner tt,ss_hot -j 2` in a patched
copy).

### What did not work

- The first tie was 0.42/20 um under a regular-Vt replica and carried about
  2 nA at the level. The thd_1m bench moved by 4.7 dB at tt (-67.2 to
  -71.9 dBc), since the tie's exponential current on each negative swing adds
  a third harmonic of the same order as the core's. The current must stay
  near 0.2 nA for the change to fall under 1 dB, which an lvt replica gives
  with four wide units.
- Lengthening the tie to lower its current (two and four units of 0.42/15 um
  in series) made thd_1m move more, not less (-69.4 and -71.6 dBc against
  -67.2 dBc), with a fifth harmonic that grew with the number of units. The
  tie's gate capacitance to BIAS is nonlinear and sits on the plate, so the
  tie is now short (0.42/8 um, 28 fF of gate).
- A plain lvt diode for LEVEL gave 0.32 to 0.43 V, highest at ss_cold,
  where the change back to 1 MHz then took 22.0 us because there was more
  charge to restore. The sink on BIAS puts the highest level at ff_hot, where
  the recovery is quickest.
- The same sink at 0.42/1 um gave a level of only 0.21 to 0.28 V. From 0 V the
  plates then conducted for up to 44 us, and 60 to 80 us after the start the
  least plate voltage was 20 mV at ss_cold, since the tie's pull-up falls
  with the level. At 0.42/4 um the level is 0.30 to 0.41 V.

## The model's THD on the 1 MHz range

The THD-against-amplitude record read the model 5.5 to 9 dB better than the
transistors on the 1 MHz range at 100, 200 and 300 mV, and within 3 dB on the
250 kHz range. Three changes to the model closed it, each run with `signoff
sim records/model.toml thd_amplitude --corner tt` (model characterised on the
extracted gm_cell, transistor points on the extracted gm_cell with the other
blocks as schematics, plate ties in place).

| Model | 1 MHz, model minus extracted (dB) | 250 kHz, model minus extracted (dB) |
|---|---|---|
| Linear cin and cout, fifth-order transfer (the record before the ties) | -9.0, -6.8, -5.5 | +3.0, +0.6, -1.4 |
| Input capacitance against the input voltage | -5.8, -4.1, -3.4 | +3.7, +1.1, -1.1 |
| Transcapacitance against the input voltage as well | +1.0, +1.2, +0.8 | +5.0, +1.9, -0.5 |
| Seventh-order transfer as well | +0.1, +0.8, +1.2 | -0.5, +0.6, +0.2 |

The cell bench now runs an AC analysis at 17 DC input offsets across
+-400 mV. At each it reads the differential input capacitance at 1 MHz and
the imaginary part of the forward transadmittance at 200 kHz, and an even
quartic C(v) = C(0)*(1 + b2*v^2 + b4*v^4) is fitted to each. The input
capacitance falls from 494 fF at 0 V to 446 fF at +-400 mV at tt. On its own
it closed only 3 dB, since node 1 swings only about 0.28 of the input at
fc/5, and the output node carries only one cell input beside 2 pF of load.

The larger term is the cell's transcapacitance. Its output current lags the
input by -25 fF worth of charge at 0 V, -123 fF at +-200 mV and -675 fF at
+-400 mV, so the output carries a charge that is nonlinear in the input and a
third harmonic that grows with frequency. A tone on the cell fixture alone
(run by hand) gives a third harmonic of -84.7 dBc at 5 kHz and -65.4 dBc at
200 kHz for 100 mV, nearly in quadrature with the tone. The quartic fit
misses that curve by 2.7 % rms, which is why the fit takes a looser
tolerance for it than for the input capacitance. The model adds only the
rise of the charge with the input. Its value at 0 V is a small-signal delay
that moves the model's cutoff 1.5 % up at tt when it is included, while the
cutoff agreement was set without it.

With the transcapacitance in, the 250 kHz range read 5 dB pessimistic at
100 mV. The fifth-order transfer, fitted to current/v over +-400 mV, puts the
static third harmonic at 100 mV at -73.9 dBc, while a tone through the
cell's own DC curve gives -84.9 dBc. A seventh-order term lets the fit stay
flat to 150 mV and still bend at the ends, and gives -103.9, -60.0 and
-45.9 dBc at 100, 200 and 300 mV against -84.9, -60.3 and -46.0 dBc from the
curve. At 100 mV the static term then lies well under the transcapacitance's,
so the miss there no longer shows. The model's cutoff stays within 0.74 % of
the transistors at every corner (`signoff sim signoff/sassafras_biquad.toml
model --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2`).

On the final netlists (the mirror-symmetric gm_cell with its header, the
trim at code 16 and the plate keeper) the same record reads -4.2, +2.6 and
+3.2 dB on the 1 MHz range and +0.8, +1.2 and +0.3 dB on the 250 kHz range
(`make thd-amplitude`, doc/records/thd_amplitude.md). The model bench first
still biased the cell at the 2.73 uA of the design before the trim, while
code 16 now gives 2.93 uA, and read up to 4.4 dB off on the 1 MHz range. With
the bench at 2.93 uA the 250 kHz range is back within 1.3 dB, but the 1 MHz
range stays outside 3 dB at 100 and 300 mV. The model's third harmonic at
100 mV on that range comes from the transcapacitance term alone, which the
quartic fit carries only to about 3 %. After these three attempts and the
rerun the 1 MHz long spectra are withdrawn from the datasheet, and only the
250 kHz range's are given there. The record keeps both.

## Wake-up refilled the plates through the integrator nodes

With the plate ties, power-down and the trim together in one netlist, the
wakeup bench read 37.3 us at tt on the 1 MHz range against the row's 25 us.
Under PD the plate bias was cut, so the operating point with PD high (the
state that a long power-down leaves) put every switched plate at 0 V. After
PD fell the ties pulled the plates back to about 0.35 V over tens of
microseconds. The output common mode rose by 40 mV, and while a plate sat
below LEVEL its tie conducted and loaded the node through the plate's MIM,
which held the in-band gain 0.3 dB low for as long.

A first fix kept a trickle of about 35 nA through the same plate bias under
PD. LEVEL then fell to 0.24 V, since the level is the difference of two
gate voltages that move apart with the current, and the plates still rose by
0.1 V after wake-up. The gain settled in 14.9 us at tt but took 24.8 us at
ff_hot.

The plate bias now has a keeper, a copy of its supply and its sink at a
twentieth of the current (twenty long units in series each), which stays on
under PD while a switch opens the full-current sink. The keeper runs the
sink at the same current density, and the replica at a twentieth of its
density, so LEVEL sits about 0.1 V above its running value under PD (456 mV
against 348 mV at tt, plate bench). Every plate is then above LEVEL at
wake-up, where a tie only sinks its fraction of a nA, so the plates neither
load the nodes nor disturb the common mode. The wakeup bench reads 5.3 us at
worst (ss_hot) and the keeper adds about 35 nA at tt to the off current
(`signoff sim signoff/sassafras_biquad.toml wakeup powerdown plate --corner
tt,ss_cold,ss_hot,ff_cold,ff_hot`, extracted core). The sat bench sets the
two series stacks and the switch aside, because their lower units sit in
triode by design.

## Gm error at code 0 missed 5 % at ff, 0 C

The first full run with the cells merged read trim_gm_error at 5.02 % at
ff_cold, on the bias block's I0 at code 0 (2.12 uA). The trim DAC spanned
-24 % to +22 % of I0 about code 16, although the fast process trimmed to
code 16 itself and the slow one to code 29.

The DAC now steps by a twelfth of a reference unit (a 12-unit divider diode,
about 38 nA) and has five fixed units in place of seven, so code 16 sits at
6.33 reference units of current, 5.6 % higher than before, and code 0 at
5.0. Code 0 gives 2.36 uA at ff_cold and the worst Gm error of the end
codes is now 3.76 % (ff_cold), against a 5 % limit. Code 31 gives 3.55 uA at
ff_cold and the saturation margin at code 31 reads 21.5 mV at ss_hot, down
from 29 mV (`signoff sim signoff/sassafras_biquad.toml gm_ends sat_top
--corner tt,ss_cold,ss_hot,ff_cold,ff_hot`). Power at code 16 went from
276 to 290 uW at tt, and the untrimmed 1 MHz range now reads 984 kHz at tt
against 960 kHz before.

## The inverters of ctrl leaked 64 nA at ff, 70 C

With PD and T4 high, the off current at ff_hot read 139 nA, of which about
64 nA was the seven inverters of ctrl, drawn at the kit's least length. The
inverters now have l = 1 um and an hvt PMOS, since the pins are static and
the inverters drive only gates.

## Trim plates on one bottom plate a bit, and the code step

The first trim schematic estimated every trim unit's bottom plate on its
own, 31 small plates a side whose fringe took 2.4 % off the 1 MHz cutoff.
The bank is now written by cells/cap_bank.py, and its estimates assume the
layout that the drawn banks must have: the units of each trim bit, and the
five range units of each side, share one metal3 bottom plate under their
capm tops, in an array with the kit's capm spacing. The estimate is then
that plate's area and outer edge. On the 1 MHz range at tt the cutoff rose
from 956.0 to 959.6 kHz at code 16, and every switched plate, the trim
plates too, now has its tie.

The shared plates and the ties made the code steps of the 250 kHz range
uneven. An open bit leaves on the node its plate's parasitic and its tie in
series with its MIM, and neither now grows with the bit's weight, so the low
bits move the node by less than their share. The step from code 15 to 16
read 2.15 % at ff_hot against the 2 % that the trim allows (`signoff sim
records/trim.toml trim_sweep --corner ff_hot`). A plate of its own for every
trim unit read 2.08 %, and a tie for every unit made it even but cost 5 % of
the 1 MHz cutoff, since each long tie loads its plate with about 9 fF. The
bank's least step is now 1.2 % of the node (5.64 um units on node 1, 7.77 um
on node 2) with the shared plates and one tie a bit, and the largest step
reads 1.93 % (ff_hot, `make trim-sweep`).

## Floorplan of the macro

The macro is one column of blocks on the differential axis. Every block is
mirror-symmetric about that axis (or, for the bias blocks, carries no signal
pair), so node 1 and node 2 see the same wiring on both sides. A pair of
gm_cells side by side would break that, since no two of the four cells are
each other's mirror image. Sizes before drawing, from the unit counts:

| Block | Content | Estimate |
|---|---|---|
| ctrl, plate_bias | 14 inverter devices; 21 long PMOS and 25 NMOS units | 96 x 16 um |
| bias | 58 NMOS units w=1 l=8, 20 PMOS units w=1 l=4, 30 switches | 96 x 32 um |
| gm_cell x 4 | drawn, 81.84 x 81.46 um each | 82 x 326 um |
| cap_bank1 | 10 units of 17.78 um, 62 of 5.64 um, 2 of 8.8 um: 5,300 um^2 of plates | 96 x 78 um |
| cap_bank2 | 10 units of 24.45 um, 62 of 7.77 um, 2 of 2 um: 9,730 um^2 of plates | 96 x 130 um |

From the top edge down, the column holds ctrl and plate_bias, the bias, gm1,
gm4, gm3, gm2, cap_bank1 and cap_bank2. The four cells that share node 1 are
neighbours and cap_bank1 sits right below the last of them, so node 1 stays
on metal4 over the cells. Node 2 runs from gm2 and gm3 across cap_bank1 on
metal5 to cap_bank2, and leaves at the bottom edge as OUTP and OUTN. The bank
controls come down a channel at the column's side. With about 2 um between
blocks and supply straps of 4 um a side, the box is about 110 x 600 um, or
0.066 mm^2, inside the 0.08 mm^2 budget. MIM plates sit over no gm_cell,
whose metal3 columns fill the cell.

### As drawn

The drawn macro is 106.8 x 726.3 um, or 0.0776 mm^2, from
layout/biquad_core.tcl. The banks came out larger than the sketch: 78.0 x
131.4 um and 99.86 x 165.5 um, since the wiring gaps, the band of tracks
and ties under each array and the dummy ring take about 30 % beyond the
plates. The widest bank sets the macro's width, so its controls cannot pass
it in one channel. They come down four a side on metal3, and the node 2
bank is flipped, so its control ports face the node 1 bank's across the gap
between them. ctrl sits flipped at the foot of the channel under the bias,
where every control and bias net has one metal4 level. The top's wires put
63 fF on each side of node 1 and 67 fF on each side of node 2 (the top-wire
record, `make top-wires`, from the extractions of the whole macro and of its
leaves), against the 15 fF estimates. The estimates of cells/wires.spice now carry these values.

## Drawing the leaves

### Bias: via1 at a narrow drop

The first drawing failed Magic's via.5a rule
at 952 places: a drain or source drop of 0.23 um, the width of the
generator's contact strip, leaves the 0.26 um via1 without the 0.03 um of
metal1 beyond it in either direction. Each via1 now sits on a metal1 pad
of 0.26 by 0.32 um.

### Bias: the reference switch stood above the top row

Its 8 um finger in the
top PMOS row, lifted a well space clear of the row below, added 7 um to
the height of the whole cell. It now stands at the end of the switch row,
where its own n-well reaches up beside the PMOS rows, and the lowest PMOS
tap strip reaches the right VDD column on metal2 across it. The cell went
from 60.9 to 54.0 um high.

### Bias: the sat benches judged the extracted switches

The benches set the
reference switch and the DAC switches aside by name (.xbias.xmrs. and
.xsw), and the extraction renumbers them, so the sat bench at tt read
-774 mV on an off DAC switch. meas.sat now also takes SCOPE:MODEL:W:L,
which sets aside the devices under SCOPE of that model and size. It needs
w and l in the listings (show m : vds vdsat vgs id w l). With them, the
extracted filter at tt sets aside the same 426 devices as the schematic
and reads the same 107.03 and 96.30 mV.

### Banks: floating plates load the 1 MHz range

With RANGE low every switched plate floats, so whatever loads it, and
whatever loads the top plates, adds to the integrating node. The first
drawing read 466.6 fF (cap_bank1) and 410.7 fF (cap_bank2) a side in the
model bench at tt, against 252.5 and 138.8 fF on the schematic with its
estimates, and took the 1 MHz cutoff at tt from 985 to 898 kHz. The largest
shares in the extraction are the plates' own metal3 to substrate, the
top-plate buses and joiners over open substrate, the coupling of the two
joiners, and the metal2 lanes that run 0.1 um beside plates of the other side
in the 1.7 um gaps. The cell widths are at their limits, so the lanes cannot
move further from the plates.

### Banks: joiners 0.4 um apart

The TOPP and TOPN joiners ran side by side on metal3, 0.4 um apart, across
the whole cell. That put 11.4 fF between the top plates of cap_bank1 and
11.6 fF in cap_bank2, which counts twice in differential mode. The joiners
now sit 2.4 um apart, which leaves 7.8 and 6.8 fF and makes each bank 2 um
taller.

### Banks: top strip's metal3 raised along the whole width

The ring's metal3 was raised 0.6 um above the top strip along the whole width
for the strip's ties, and faced the lower joiner at 0.7 um. It is now raised
only in pads at the ties.

### Banks: narrower top-plate buses

Buses 0.3 um wide instead of 0.5 um failed LVS in both banks. The via3 box at
each joiner shrinks with the bus, and at 0.22 um the kit's via3 generator drew
no contact, so the gap buses lost their joiners. The buses stay 0.5 um wide.

### ctrl: bare via1 squares failed both decks

Vias painted as bare 0.26 um via1 squares left metal1 and metal2 with too
little overlap on two adjacent sides (via.5a and m2.5, 168 Magic and 14
KLayout errors). The script now draws each via1 with sky130::via1_draw, which
widens metal1 east and west and metal2 north and south.

### ctrl: the n-tap strip reached the n-well edge

In Magic, nsd is the tap diffusion itself, not an implant, so growing the
strip's nsd to the cell edge left it inside the 0.18 um that the n-well must
overlap a tap (diff/tap.10). The strips now start 0.32 um in from each side,
so their nsd keeps 0.2 um to the edge of the well.

### plate_bias: replica units 0.2 um apart

The four replica units are turned a quarter turn so that they fit the
height of a row. At 0.2 um apart the poly of one unit's gate pad came within
0.21 um of the next unit's gate end (poly.2). They now sit 0.25 um apart.

### plate_bias: tap strips 0.3 um above the gate pads

With the keeper rows 1.51 um apart, each n-well tap strip sat 0.3 um above
the gate pads of the row below, which is enough for metal1 but not for the
gate contacts' poly licon to the tap diffusion (licon.14) or for local
interconnect (li.3), about 5,000 errors along every row. The rows are now
1.62 um apart.

### plate_bias: replicas over the n row's gate pads

The replica units first sat 0.06 um above the n row's poly, and the gate
contacts of the sink units came within 0.19 um of the replicas' diffusion
(licon.14). The replicas moved up by 0.05 um. That lifted the BIAS line on
metal2 along their tops, so the PD via stack above XMS now sits 0.36 um
above its pad, clear of that line below and of the next tap strip above.

### plate_bias: device probes and skips by name

The plate bench summed the currents of XMS and XMK1 by name, and the
saturation benches set XMK, XMLK and XMLS aside by name. The extraction
numbers its devices (X0, X1, ...), so with plate_bias extracted the plate
bench stopped on "no such device or model name
m.xdut.xcore.xplate.xms..." and the saturation margin read -717 mV at tt,
on XMK1.
The plate bench now prints the level only, and the block's own supply
current comes from the bench of signoff/plate_bias.toml. The saturation
benches need a skip by model and size.

### gm_cell: PDB could not be reached from above

PDB reached gm_cell only as a short metal2 track between the OUTP and OUTN
columns at the axis, 0.44 um apart, with no room for a metal3 pad, so the
top had no way onto it. The port columns beside the axis moved 0.4 um
outwards and PDB got a pad on the axis, lengthened to metal3's least area.
The Gm error stayed at 2.82 % (signoff/gm_cell.toml).

### Top: stacked vias and thin metal4 at the stubs

The first stubs failed Magic's and KLayout's via rules at 48 places: a
metal4 segment as narrow as its via3 gave no overlap beyond the via
(met4.3), and in the channel a via2 and a via3 stacked on one ctrl pad left
the via2 without its metal3 enclosure (via2.5). The segments are now 0.4 um
wide, and each ctrl pad carries its via2 0.45 um below the via3.

### Top: a cell left from an earlier run

Run by hand, the script loaded the biquad_core.mag of an earlier run and
painted over it, and a via3 left from an older drawing shorted T1B and the
plate level to VSS (LVS). The script now deletes the cell before it loads it.

### Top: the LEF reached past the macro

The metal5 of the side pins and the outputs ran 0.8 um past the edge, so
the LEF's origin sat at -0.8 um and its size was 108.4 um. They now end at
the edge.

### Top: the bias-leg fault failed to build

The bias-leg patch widens one unit of the bias, and its build (make layout)
also rebuilt the top, whose outline check refused the wider bias, so the
fault was no catch. The faults of the leaves now build the leaves alone
(make leaves).

## The drawn macro lowered the 1 MHz cutoff

With every leaf extracted, the filter moved as below at the worst corner
(tt in brackets). "Before" is the run of commit ea6303c, with only gm_cell
extracted and the other blocks as schematics with estimated wires; "after"
is run M (`bash .ci/run` in a clean clone of commit 68f7617), with every
leaf extracted and the top's wires at their extracted values.

| Figure | Before | After |
|---|---|---|
| Cutoff, 1 MHz range | 856.6 to 1095.7 kHz (985.2) | 769.7 to 986.4 kHz (886.2) |
| Cutoff, 250 kHz range | 200.7 to 310.5 kHz (253.6) | 196.4 to 302.8 kHz (247.7) |
| Q at tt, 1 MHz / 250 kHz range | 0.707 / 0.701 | 0.707 / 0.700 |
| CMFB phase margin | 71.6 deg | 73.6 deg |
| THD at fc/5, 1 MHz / 250 kHz range | -61.7 / -66.0 dBc | -61.8 / -65.9 dBc |
| Plain PSRR at 100 kHz | 106.6 dB | 75.6 dB |
| PSRR under mismatch, 20 samples | 53.7 dB | 55.1 dB |
| Supply sideband, ss_hot / ss_cold | -64.8 / -66.2 dBc | -63.9 / -65.2 dBc |

The 1 MHz range lost 10 % of its cutoff. On that range every switched plate
of the banks floats, so whatever loads the plates adds to the node through
the MIM: the plates' own metal3 to substrate, the metal2 control lanes in the
gaps beside them, the facing plates of the other side (which count twice in
differential mode), and the top-plate buses over open substrate. The model
bench read 466.6 and 410.7 fF a side for the two banks with RANGE low, against
252.5 and 138.8 fF from the schematic's estimates. A second pass at the banks
(joiners 2.4 um apart, the top strip raised only at its ties) took them to
459.8 and 401.6 fF. The top's wires add 63 and 67 fF a side against the
15 fF estimates. With the fixed MIM of node 1 set for Q (below), C1 and C2
each rose by about 12 % (model bench at tt: the cells' 492 fF inputs and
79 fF outputs, the banks and the wires), and the cutoff fell by about 10 %.

The fixed MIM of node 1 trims Q, not the cutoff: from 8.8 to 6.3 um a side
it took Q at tt from 0.723 to 0.707 and left the -3 dB point at 886 kHz
(ac bench at tt). The 1 MHz trim adds 8.7 % at code 31, so the typical part
ends at 963.5 kHz and the slow part at 923.5 kHz. The power of the cells goes
nearly as I0, and 1 MHz at tt would need about 27 % more I0 than code 16, so
no code within 300 uW reaches it. The four trim rows of that range stay open
(signoff/pending). What would mend them is less node capacitance, not more
current: switches at the top plates, so that the open units leave the node
with their plates, or banks wide enough to keep the control lanes out of the
plate gaps, and a smaller input capacitance of gm_cell, whose 492 fF a side
is the largest share of node 1.

The plain PSRR fell with the banks, not with the bias blocks: the psrr bench
at ff_hot read 75.6 dB with every leaf extracted, 108.3 dB with the banks on
their schematics and every other leaf extracted, and 75.6 dB with the bias,
ctrl and plate_bias on their schematics (`signoff sim` of the psrr bench on
copies of the filter's configuration without those layout keys). The
control lanes at VDD (the trim code's inverted bits are high at code 16)
and the plate level run beside plates of both sides, and do not couple to
them equally. It stays 35 dB above the specification's 40 dB with RANGE on
a quiet source, and mismatch still sets what a part will show.

### Saturation row: switches set aside by size

The saturation benches set the switches aside by name, and the extraction
renumbers every device, so with the bias extracted the sat bench read -774
mV on an off DAC switch, and with plate_bias extracted -717 mV on a keeper
unit. meas.sat now also takes SCOPE:MODEL:W:L, and the benches list w and l.
In the bias the switches have sizes of their own. In plate_bias the supply
device XMS has the size of the keeper's PMOS units (pfet_01v8, 0.42 by
15 um) and the level sink XML that of its NMOS units (nfet_01v8, 0.42 by
4 um), so the saturation rows set those two aside with the keeper. Neither
is a switch. With the keeper set aside by name on the extraction, they read
257 and 107 mV of margin at tt (sat bench at tt).
