Design review
=============

The plan was reviewed before any design work by reviewers who had only the
specification and the plan. They worked cases by hand from the kit's model
files and simulated nothing. A second round read the plans for the drawn core
and the model together with the landed netlists and benches, and a third
simulated the first landed filter beside its own benches. A fourth read the
drawn core, the model and their records (cases 22 to 25), and a fifth worked
the plan for power-down, the trim and the plate level by hand from the landed
netlists and records (cases 26 to 30).
Every case below held for the plan as it then stood. The last column names
the bench, row or test that now covers it, or the open item that will.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A plain source follower at I0 as the level shift for a squaring
       source: the squaring current degenerates the device, so only a third
       to 0.6 of the vid^2 term reaches the tail (7 to 50 % Gm error).
     - blocks gm_error, THD
     - Each shift is a flipped voltage follower whose shunt device takes the
       squaring current (``shifter``).
     - ``gm_error`` at every corner; the gm bench prints the follower's
       Vgs excursion over the sweep (``tail_shift_excursion_mv``,
       ``corr_shift_excursion_mv``).
   * - 2
     - The tail squaring overdrive written as sqrt(I0/K): Gm = K*V0 then
       gives 8 uS and fc near 0.57 MHz at ss, 70 C.
     - blocks fc rows
     - V0 = sqrt(2*I0/K) for the tail pair (follower at K/4), sqrt(I0/K)
       for the correction pair (follower at K/2).
     - ``fc_1m``, ``fc_250k``; the gm bench prints ``gm0_us``.
   * - 3
     - No VCM closes the headroom stack at ss, 0 C, 1.62 V: at VCM = 1.1 V
       the squaring sources sit near 0.08 V and a pfet_01v8 diode leaves
       the squaring drains near 0.5 V.
     - blocks saturation
     - VCM = 1.25 V, every PMOS diode on pfet_01v8_lvt, a wide
       low-overdrive tail sink.
     - ``saturation`` at every corner, at 0 and +-150 mV DC (sat bench).
   * - 4
     - Three CMFBs on node 1 each see the other two as a fixed load, so no
       loop crosses unity, and a few millivolts of offset between them
       drive the output sources out of range.
     - blocks cmfb_pm
     - gm1, gm3 and gm4 join their CMO nets and their CMI nets, so node 1
       has one loop three cells strong.
     - ``cmfb_pm`` on the node 1 and node 2 loops in both ranges;
       ``psrr_mismatch``.
   * - 5
     - Node parasitics under-budgeted: gm3's input alone puts about 0.28 pF
       on node 2, for Q = 0.67 and fc 9 % low.
     - costs margin
     - 0.4 pF budgeted at node 2 and 0.6 pF at node 1, with 0.1 pF and
       0.65 pF of fixed MIM; the MIM bottom plate is an estimate in the
       bank.
     - ``fc_1m``, ``fc_250k``; ``model_fc``, whose bench measures the
       cells' input and output capacitance and the banks at every corner.
   * - 6
     - The power count left out the IB turnaround and the local bias legs.
     - costs margin
     - Every leg is counted; the shifters use what is left.
     - ``power`` at tt.
   * - 7
     - W/L = 0.2 gives K = 21 uA/V^2, not 27, once BSIM4's bulk charge
       factor is counted.
     - costs margin
     - Sizes from the simulated K; the squaring pairs were then widened to
       match the pair's effective K (see the design notes).
     - The gm bench's ``gm0_us``; the fc rows.
   * - 8
     - The cutoff-spread budget used wrong MIM and mobility figures; on the
       250 kHz range fc spans -24 % to +25 %.
     - costs margin
     - The budget was rebuilt from the kit's figures.
     - ``fc_1m`` and ``fc_250k`` at all five corners (cap high at ss, low
       at ff); the cutoff-spread record (``make cutoff-spread``) gives each
       term on its own against those corners.
   * - 9
     - The schematic is symmetric, so the plain PSRR row reads rounding
       (300 dB) or an exact zero that stops the run.
     - risk
     - The measurement floors the differential response from VDD at 1e-9
       of the ripple (180 dB); only ``psrr_mismatch`` bounds the PSRR.
     - ``tests/test_psrr.py`` (exact zero gives 180 dB); ``psrr_mismatch``.
   * - 10
     - An ideal IREF sink drives the pin to -50 V while VDD ramps.
     - risk to start-up
     - Every bench sinks IREF through an nfet_01v8 mirror output of its own.
     - ``startup``, which prints ``iref_min_v`` over the ramp.
   * - 11
     - No planted circuit fault moves a figure of the model, since the model
       characterises the same faulty cell.
     - blocks the fault requirement
     - A second circuit fault in the bias block, with the model
       characterised on the specified I0 (finding 17 gives its size).
     - The bias-leg ``[[fault]]`` (``spec:model_fc``).
   * - 12
     - A RANGE change is not charge-free: the floating bottom plates pull
       both nodes' common mode down by up to 0.8 V.
     - risk
     - RANGE is static; the datasheet gives the recovery time.
     - The range-change record (``make range-change``) at tt and ss_hot:
       the drop is 1.04 V on the extracted core, more than the 0.8 V of
       the case, and both nodes are back within 10 mV after 23.1 us at
       ss_hot.
   * - 13
     - The shifters' loops had no stability check. A tail shifter's second
       pole (its shunt gate behind the level-shift follower) sits near its
       crossover, and DC, AC and noise rows cannot see ringing there.
     - blocks stability
     - A 1 pF dominant-pole capacitor on each follower drain; the shifter
       bench breaks the loop at the shunt gate.
     - Project row ``shifter_pm`` (at least 55 degrees): Tian's probe in a
       tail-pair and a correction-pair shifter at 0 and +-150 mV, every
       corner.
   * - 14
     - A flipped voltage follower whose drain sits at the shunt device's Vgs
       runs out of Vds at ff, 70 C with the input at 1.325 V: about 0.14 V
       short.
     - blocks saturation
     - A level-shift follower (nfet_01v8_lvt at I0/4) between the follower
       drain and the shunt gate lifts the drain by one Vgs.
     - ``saturation`` at ss_cold and ff_hot with the inputs at 0 and
       +-150 mV DC.
   * - 15
     - Once gm_cell is drawn, every instance is its extraction, so an alpha
       fault patched into the schematic alone either leaves gm_error at its
       clean value or breaks LVS, and a crash is no catch.
     - blocks CI
     - The alpha fault patches cells/ota.spice and layout/gm_cell.tcl
       alike and rebuilds the layout in its copy. Every inner net that a
       bench probes is labelled in the top cell.
     - The alpha ``[[fault]]`` (``spec:gm_error``) in both configurations,
       on the extracted core.
   * - 16
     - The drawn core's own configuration would carry a Gm-error limit that
       nothing outside the project holds.
     - risk to the sign-off
     - A locked gm_cell.limits.toml gives the five corners and the
       Gm-error row.
     - The lock check of signoff/gm_cell.toml.
   * - 17
     - A doubled finger on one IB leg moves fc by about 20 % and the DC gain
       by 1.8 dB, so the cutoff and function rows catch it and it shows
       nothing about the model.
     - blocks the fault requirement
     - One unit of gm2's IB leg drawn at w = 1.25 for 1, which moves fc by
       about 6 %, inside the cutoff rows and outside the model's 3 %. The
       narrow units make the leg 15 % strong rather than 12 %, and fc moves
       by 7 % at tt.
     - The bias-leg ``[[fault]]`` (``spec:model_fc``, 4.9 to 6.2 % at the
       five corners in the bias-leg record) and that record, where
       ``fc_1m``, ``fc_250k`` and ``function`` stay met at every corner
       under the patch.
   * - 18
     - A cubic Gm term fitted over +-150 mV extrapolates past about 250 mV,
       where the correction pair leaves square law, so the model can't carry
       the THD record to large amplitudes.
     - risk to the model records
     - The model takes a3 and a5 from a sweep over +-400 mV and its THD
       record ends inside that range, with transistor points at 100, 200
       and 300 mV beside it.
     - The model bench's fit (``tests/test_model_fit.py``) and the
       THD-against-amplitude record (``make thd-amplitude``), which prints
       the model's difference from the extracted core at each point.
   * - 19
     - The differential supply coupling of a symmetric cell is rounding,
       so a model term fitted to it would sit tens of dB from the
       transistors.
     - risk to the model
     - Each side's coupling comes from the cell bench, the differential
       part from the fixed-seed mismatch samples of the PSRR row.
     - The model bench (parameters ``gdd`` and ``gdd_diff``, the rms over
       the PSRR row's 20 seeds) at every corner.
   * - 20
     - The plan's node capacitances left out the transistors of three joined
       cells at node 1, so the filter on transistors read Q = 0.77 on the
       1 MHz range against the Butterworth 0.707.
     - risk to the response
     - C1 and C2 re-centred on the simulated response, with Q fitted from
       it and not taken from the plan's formula.
     - The ac bench (figures ``q_1m`` and ``q_250k``) and its fit test in
       tests/test_ac.py.
   * - 21
     - At 1.62 V the PMOS sources sat close to their knee, so ripple on VDD
       moved Gm and put sidebands near -56 dBc on an in-band tone. A
       symmetric cell shows nothing of it in the PSRR rows.
     - risk to the application
     - Wider PMOS sources with more Vsd to spare, and the beta mirror at
       l = 4 um so that its ratio does not follow the supply.
     - The sideband bench and the project row ``sideband`` (-66 dBc at most,
       every corner), met on the schematic and still open on the extracted
       core at the slow corners (signoff/pending).
   * - 22
     - The drawn core was not mirror-symmetric: in its metal3 columns OUTN
       ran beside the beta diode gate ``cord`` and OUTP did not, INN beside
       IB and INP beside ``vbn``, and ``gcsp`` and ``gcsn`` sat 16 um apart.
       With no mismatch the plain PSRR row read 63.9 to 66.9 dB on the
       extraction, and the PSRR under mismatch at tt fell from about 66 dB
       to 60.6 dB.
     - risk to the application
     - gm_cell redrawn from one half of each row and its mirror image, every
       pair member with its partner's neighbours and track depth; the
       common-centroid quads cross once each on neighbouring tracks.
     - ``psrr`` on the extraction at every corner (aimed at 80 dB or more)
       and ``psrr_mismatch``; the before and after figures are in the
       design notes.
   * - 23
     - On the 1 MHz range each switched bottom plate connected only to an
       off switch. On silicon its leakage pulls the plate to 0 V, where the
       signal drives the switch's drain below ground on every negative
       swing, and a change to 250 kHz stepped both nodes by 1.04 V.
     - risk to linearity and the range change
     - Every switched plate, the trim units' too, is tied to a plate level
       of about 0.35 V by an nfet that conducts only when the plate falls
       below it (``plate_tie``, ``plate_bias``).
     - The plate bench and the project row ``plate_reverse``; the project
       rows ``range_up`` and ``range_down`` at every corner.
   * - 24
     - The model held a linear node capacitance, yet about 0.49 pF a side
       of node 1 is the cells' gate capacitance, and it read the 1 MHz
       range's THD 5.5 to 9 dB better than the transistors.
     - risk to the model records
     - The model's input capacitance and the cell's transcapacitance follow
       the input voltage, fitted from the cell bench at 17 offsets, with a
       seventh-order transfer.
     - The THD-against-amplitude record (``make thd-amplitude``), which
       prints the model's difference from the extracted core at 100, 200
       and 300 mV on both ranges; ``model_fc``.
   * - 25
     - The Gm-error row ran at a bench current, while the filter's I0
       comes from the bias block and moves with the trim.
     - risk to gm_error
     - The Gm error and the saturation margin are also judged on the bias
       block's own current at the trim's end codes.
     - Project rows ``trim_gm_error`` (codes 0 and 31) and
       ``trim_top_saturation`` (code 31) at every corner.
   * - 26
     - Neither I0 nor the banks alone can trim both ranges: lifting the
       slow corner to 1 MHz needs 1.38 times I0, the 250 kHz range 1.61
       times, more than the saturation margin allows, and node 2 of the
       1 MHz range holds only 9 fF of MIM.
     - blocks the trim
     - A current DAC on the bias turnaround trims the 1 MHz range by I0
       over -20.5 to +19.3 % of its code-16 value, and binary bank units of
       1.2 % of the node trim the 250 kHz range, which keeps I0 at its
       code-16 value.
     - The trim bench (``trim_fc``, ``trim_search``) and the trim_coded
       bench (``trim_saturation``, ``trim_thd``, and ``trim_power`` at tt)
       at every corner, the trim-sweep record of every code's step, and the
       trim fault.
   * - 27
     - A code found at 27 C and 1.8 V cannot follow temperature and supply,
       so a search at each corner's own conditions would claim an accuracy
       that the chip will not see.
     - risk to the trim's claim
     - The search runs at 27 C and 1.8 V for each corner's process and
       capacitor corner, and the code is then held at the corner's own
       temperature and supply.
     - Project row ``trim_held`` (within 12 %) beside ``trim_fc``.
   * - 28
     - Gate pulls alone leave current paths under power-down: pulling the
       IREF diode's gate passes the sink's 5 uA from VDD, and a shifter's
       follower, whose gate stays on the live input, opens about 3 uA.
     - blocks power-down
     - A header in each gm_cell and a series switch between the IREF pin
       and its diode cut the currents; pulls only set the gates that would
       float.
     - Project row ``pd_current`` (from a transient, inputs at VCM, the
       IREF sink on) and the reference-switch fault.
   * - 29
     - Wake-up and the range change depend on the charge left on the
       banks: nodes parked at VSS must slew 1.25 V through the CMFB, and
       plates refilled through the ties after a long power-down disturb the
       common mode for tens of microseconds.
     - risk to wake-up
     - PMOS switches hold every integrator node at VCM under power-down,
       and a keeper at a twentieth of the plate bias's current holds the
       plates just above their level.
     - Project rows ``wakeup`` (both ranges, every corner) and
       ``range_down``, whose change back to 1 MHz starts from plates at
       0 V.
   * - 30
     - 0.06 mm^2 cannot hold the macro: a ring of full dummy units makes the
       node 2 bank 0.023 mm^2 and the node 1 bank 0.012 mm^2 beside
       0.020 mm^2 of gm_cells, before the bias, the switches, the plate bias
       and the supply straps, and MIM cannot sit over gm_cell's metal3.
     - blocks the drawn macro
     - Narrow capm strips as the banks' dummies, a floorplan sketched from
       the unit counts before drawing (design notes, floorplan of the
       macro), one column of blocks on the differential axis, and a budget
       of 0.08 mm^2.
     - The area goal of signoff/biquad_core.toml (at most 80,000 um^2; the
       drawn macro is 77,567 um^2) and each leaf's own area figure.
   * - 31
     - The psrr bench holds RANGE on a DC source; RANGE from logic on VDD
       carries ripple to the bank switches' gates.
     - risk to PSRR
     - The plain PSRR rows name a quiet RANGE.
     - No bench drives RANGE from logic.

What the drawn macro moved
--------------------------

The drawing of the banks, the bias and the top moved the filter as below,
at the worst corner. Before is the run of commit ea6303c (only gm_cell
extracted); after is run M, ``bash .ci/run`` in a clean clone of commit
68f7617 (every leaf extracted, the top's wires at their extracted values).

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - After
   * - Cutoff, 1 MHz range, at tt
     - 985.2 kHz
     - 886.2 kHz
   * - Cutoff, 250 kHz range, at tt
     - 253.6 kHz
     - 247.7 kHz
   * - Q at tt, 1 MHz / 250 kHz range
     - 0.707 / 0.701
     - 0.707 / 0.700
   * - CMFB phase margin
     - 71.6 deg
     - 73.6 deg
   * - THD at fc/5, 1 MHz / 250 kHz range
     - -61.7 / -66.0 dBc
     - -61.8 / -65.9 dBc
   * - Plain PSRR at 100 kHz
     - 106.6 dB
     - 75.6 dB
   * - PSRR under mismatch, 20 samples a corner
     - 53.7 dB
     - 55.1 dB

The fixed MIM of node 1 went from 8.8 to 6.3 um a side to centre Q again.
It cannot move the cutoff, which fell with the floating plates and the
top's wires, and the 1 MHz trim no longer reaches 1 MHz within the power
budget. The trim rows of that range are open in signoff/pending, and the
design notes (the drawn macro lowered the 1 MHz cutoff) give the causes and
what would mend them.
