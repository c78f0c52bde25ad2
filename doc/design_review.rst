EURAMP design review
====================

1. Scope
--------

The plan of the macro (EURAMP architecture) was reviewed before design work against the EURAMP
specification and its locked limits. A second review of the plan added two cases, and a review
of the first whole circuit added six more. This document keeps the project's own table of every
finding, with the run that covers it and the result of that run.

The results in sections 2 and 3 are those of the first-cut schematics, with the estimated wire
loads and junction areas of the cells, from ``signoff run signoff/euramp.toml`` inside
``make test`` on 2026-12-22 at the corners tt, ss_cold, ss_hot and ff_hot. The results in
section 4 come from the present circuit, whose DDA is simulated as its extracted layout
(capacitance only) with the other blocks as schematics: ``signoff run signoff/euramp.toml``
inside ``.ci/run`` on a clean clone on 2026-12-23 (commit ed7ed49), and the records of
``make mismatch`` and ``make crossings`` of the same day. In those runs the calibration bench
still simulated the schematic DDA (finding 20). The results in section 5 and the updated cells of
findings 6, 7, 14 and 15 come from the complete macro of this release, whose calibration bench
simulates the extracted DDA too: ``signoff run signoff/euramp.toml`` inside ``.ci/run`` on a
clean clone on 2026-12-23, and the records of ``make mismatch``, ``make crossings``, ``make
drift`` and ``make ramp`` made on the same sources (doc/runs/). Sections 6 and 7 hold the cases of
the review of the first release and of the second-release plan, with the results of the second
signal path. Its noise meets the stretch row (3.69 uVrms at ff_hot, four corners), which the
earlier sections still record as missed.

2. Findings of the first review
-------------------------------

The table below gives each finding with its failing case, its severity, the fix and the run that
covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 25 34

   * - #
     - Failing case
     - Severity
     - Fix
     - Run and result
   * - 1
     - A divider node as VCM takes R1's signal current (0.32 uA peak at the top code and
       10 mVrms) and swings 0.58 V, which cuts off the tails. THD, gain and main fail.
     - high
     - Follower biased from VBP with 50 pF on its output. Every return goes to VCM, and gain,
       noise and distortion are taken at OUT against VCM.
     - thd and top print VCM's peak swing: 0.11 to 0.17 mV at 1 kHz (thd) and 0.41 to 0.55 mV
       with the two tones (top). stability prints vcm_pm_deg at every code, 66.5 deg or more,
       and an output impedance of 696 to 1417 Ohm up to 4 kHz. The first, one-stage follower
       reached 45 to 53 kOhm and was replaced by a two-stage one.
   * - 2
     - Finite loop gain at the corner taken as a pole at GBW/10. With GBW = 100 f_k the corner
       falls 7.8 to 10.3 % below 1/(2 pi R2 C1) even with a perfect trim.
     - high
     - GBW near 300 f_k, and the computed loop-gain term folded into tau_rep's target.
     - ac prints each code's corner with the ideal trim, -1.71 to +0.47 % of target over the
       four corners. calibration ends within -2.35 to -0.50 % (row corner) and within -2.41 to
       +3.28 % in eight mismatch samples at tt (row corner_mismatch).
   * - 3
     - Off trim weights parked on VCM hang up to 80 pF on OUT and cost phase margin.
     - high
     - Off weights shorted to OUT. The replica switches its weights at the VSS plate and lets
       off weights float.
     - stability at trim codes 00000 and 11111, every code and corner: 60.4 deg or more, the
       least at ss_cold with 11111 (row phase_margin).
   * - 4
     - An undegenerated nfet mirror needs about 3000 um2 a device for its 1/f noise, which puts
       its pole below GBW.
     - high
     - Degenerated mirror (R_s = 78 kOhm, about 0.25 V at the top code) with 80 um2 devices.
     - noise at ss_hot: 4.28 uVrms at code 0 and 4.31 uVrms at the top code. The worst code
       at ss_hot is code 1 with 4.76 uVrms. stability at ss_hot: 70.4 deg or more.
   * - 5
     - The RC spread (0.71 to 1.38) was not reached by the corners, and the trim saturated at
       the top of it.
     - medium
     - Corners ss_cold and ff_hot at the two ends, and a trim array that covers both with codes
       to spare.
     - calibration prints the final code: 30 at ss_cold and 3 at ff_hot, clear of 00000 and
       11111. The first array saturated at ss_cold and was widened.
   * - 6
     - A successive-approximation search truncates, so the quantisation error is 0 to +1 LSB.
     - medium
     - Half an LSB folded into tau_rep's target, so the result rounds.
     - sar bench: 1110 searches around a behavioural replica and comparator, targets from 2.95
       LSB below the trim range to 2.95 LSB above it in 0.1 LSB steps, comparator offsets of 0
       and +/-6.6 mV. Every search ends at the rounded code (row logic_bench, 0 failures).
   * - 7
     - The trim holds after calibration while res_high_po and the loop-gain term drift with
       temperature, 8.4 % from -20 C to 85 C.
     - medium
     - The datasheet states the drift and recalibration by a reset pulse. The plan's C1 that
       keeps its code until a new search ends is not built: a reset pulse returns TRIM to 10000
       until the new search ends (section 8).
     - make drift (doc/runs/drift.txt): trimmed at -20 C and measured at 85 C, and the reverse,
       at tt and both process ends. The corner moves by 5.1 to 5.9 points over 105 K, less than
       the 8.4 % estimated, and the worst error is -6.13 % (ss, trimmed cold, 4 kHz code). A
       new search at the measuring temperature gives -1.02 to 1.81 %. The datasheet states the
       drift and recalibration by reset. On the second signal path (commit 283c168) the corner
       moves by 5.32 to 5.92 points, the worst error is -6.24 % and a new search gives -1.41 to
       1.49 %, so the datasheet's recalibration window is 80 K.
   * - 8
     - Tail headroom at ss_cold with VCM at VDD/3 was 0.11 to 0.14 V.
     - low
     - VCM at VDD/4 and each pair's n-well tied to its source.
     - ac prints the tails' V_SD: 0.110 V at ss_cold, 0.335 V at tt, 0.295 V at ss_hot and
       0.584 V at ff_hot.
   * - 9
     - Doubling the tails for the stretch row under a gm2 of ten times gm1 needs 46.7 uA.
     - low
     - Stage 2 sized from its pole with the real OUT capacitance.
     - idd at tt: 32.1 uA at the top code (row idd_top). The stretch row is not met (4.76
       uVrms at ss_hot) and the tails have not been doubled.
   * - 10
     - A 1 kHz tone at the top code sits 0.26 dB below the passband.
     - low
     - The whole-circuit bench uses a 200 Hz tone.
     - top at every corner: 19.94 to 19.96 dB at 200 Hz (rows main_tt and main).

3. Cases of the second review
-----------------------------

Both cases held for the plan and are kept in the table below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 25 34

   * - #
     - Failing case
     - Severity
     - Fix
     - Run and result
   * - 11
     - No row tested the path from the search to C1. TRIM wired to c1trim in reverse bit order
       would pass every row, because the calibration bench forces its own trim code for the .ac
       and the top bench measured only a 200 Hz tone.
     - high
     - The top bench also applies a 4 kHz tone, 10 mVrms, with the logic driving C1. The
       project row corner_path holds its level against the 200 Hz tone between -3.27 and
       -2.76 dB, the level of a one-pole corner within 6 % of 4 kHz. A planted fault reverses
       the bit order and must be caught by that row.
     - top at every corner: -3.14 to -3.08 dB (row corner_path). The planted fault
       trim_bit_order is caught by that row.
   * - 12
     - R_s in the mirror is fixed, so at low codes the degeneration falls from about 7 to 1.8
       and the mirror's 1/f noise could break 6 uVrms between 100 and 500 Hz.
     - medium
     - None in the circuit. The degeneration does fade, but the mirror's devices are
       nfet_01v8_lvt of 80 um2, whose 1/f noise at the low codes stays inside the limit. The
       noise bench integrates every code, the lowest included.
     - noise at every code and corner: 4.76 uVrms or less. At ss_hot the lowest codes give
       4.28 (code 0) and 4.76 uVrms (code 1), against 4.31 uVrms at the top code.

4. Cases of the review of the first circuit
-------------------------------------------

The first whole circuit was read as netlists and bench records, re-run on a clean clone, and its
ac, stability, thd and calibration benches were run once at the three corner crossings. The table
below gives each case with its failing case, its severity, the fix and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 25 34

   * - #
     - Failing case
     - Severity
     - Fix
     - Run and result
   * - 13
     - Gain under mismatch. 30 samples at tt gave a standard deviation of 0.14 dB, so mean minus
       3 sigma at the worst code was 19.46 dB, outside 19.5 dB. In weak inversion each pair's gm
       follows its own tail, so the tails' current ratio sets the gain.
     - high
     - Each tail is 16 of the idac's w=4 l=2 units in series pairs: the current of 4 units with
       four times their area, drawn in common centroid. One w=8 l=4 device per unit would carry
       27 % less, because the threshold moves with l. A run that enlarged only the tails cut the
       spread to 0.08 dB, which shows the cause.
     - make mismatch, 30 samples: lowest gain over the codes 19.93 dB mean, 0.090 dB sigma, mean
       minus 3 sigma 19.66 dB; highest 19.96 dB, mean plus 3 sigma 20.22 dB. Project rows
       gain_low_3sigma and gain_high_3sigma on the 8 CI samples: 19.65 to 20.16 dB.
   * - 14
     - Calibration under mismatch. 30 samples at tt ended at codes 12 to 15 with a corner error of
       mean -1.54 % and sigma 1.65 %, so mean minus 3 sigma was -6.5 %. The StrongARM's own
       offset bench then measured a sigma of 9.7 mV, mostly from its minimum-length latch nfets.
     - high
     - A weak tail (w=0.5 l=2) lets the 16 um2 input pair build gain before the latch, whose
       devices are now longer. The replica's VC port presents the same 8 MIM units as VTH, so the
       kickback is common-mode. The offset bench is a project row (comparator_offset, 3 sigma
       within 6.6 mV).
     - make mismatch: offset 0.23 mV mean, 1.31 mV sigma, -3.70 to 4.17 mV at 3 sigma. Every
       sample trims to code 13, corner error within -0.20 to 1.16 % at 3 sigma at the three
       codes, extracted DDA (on the schematic DDA -0.10 to 1.26 %). Rows corner_3sigma_250hz,
       _1000hz and _4000hz on the 8 CI samples: -0.15 to 1.13 %.
   * - 15
     - The search's result was not centred: -2.35, -2.33, -1.61 and -1.06 % at tt, ss_cold,
       ss_hot and ff_hot.
     - medium
     - Threshold divider at 121/181 (the bottom string ends in six units in parallel), which
       puts the rounding point 0.02 LSB from centre on average over the corners.
     - calibration at the four corners, extracted DDA: codes 13, 29, 5 and 3, with corner
       errors from -1.55 % (ss_hot) to 0.93 % (tt) (row corner). On the schematic DDA the same
       codes gave -1.42 to 1.01 %.
   * - 16
     - Tails' V_SD 0.110 V at ss_cold against 0.27 V in the headroom budget. Supply rejection at
       the top code fell to 31.7 dB at ss_cold. Low-threshold pairs gave the tails 0.60 V but
       left the pairs with 0.05 V at ff_hot.
     - medium
     - Pairs of w=100 l=4 (twice the W/L of w=50 l=8) lower V_GS in weak inversion and stay
       regular-threshold. The ac bench prints the tails', pairs' and stage-2 load's V_SD and the
       supply rejection at 217 Hz and 1 kHz at the lowest and top codes.
     - ac at the four corners: tails 0.178 V or more (ss_cold), pairs 0.428 V or more (ss_hot),
       load 1.22 V or more. Supply rejection at the top code 57.9 to 68.0 dB at 217 Hz (65.5 dB
       at ss_cold), at the lowest code 51.2 to 51.5 dB. make crossings: tails 0.178 V or more.
   * - 17
     - Systematic output offset of -29.5 mV at the top code at tt, an input offset near 3 mV that
       grows with the bias.
     - low
     - The pairs' change to l=4 cut it to -8.95 mV at tt. The part that remains follows the
       mirror's I x R_s, which no fixed stage-2 size cancels at every code. Stage 2's width moved
       it by about 1 mV and stays at w=60.
     - ac prints it at every code and corner: -16.4 mV (ff_hot, top code) to -0.2 mV. No row
       judges it, and the README states it.
   * - 18
     - The VCM follower's output impedance up to 4 kHz at the top code reached 4.7 kOhm at ff,
       85 C, 1.62 V, against 3 kOhm. Its pair ran in triode against a regular-threshold mirror.
     - medium
     - The follower's mirror and output nfet are low-threshold. The project row vcm_zout holds
       3 kOhm at the four corners.
     - stability: 683 to 1268 Ohm at the four corners (row vcm_zout), 1321 Ohm at the worst
       crossing (make crossings).
   * - 19
     - Phase margin was 59.97 deg at its worst crossing and 60.4 deg at ss_cold before layout,
       and must hold 55 deg on the extracted core.
     - medium
     - None needed beyond the changes above. The extracted DDA carries its own wiring (2.1 pF in
       all, signoff's dda.wiring_fF) in every row.
     - stability on the extracted DDA: 66.6 deg or more at the four corners (row phase_margin),
       66.8 deg or more at the crossings.

5. Cases of the review of the complete macro
--------------------------------------------

The model, the logic's benches and its flow were added, and the benches were read again against
the netlists that signoff hands them. The table below gives each case with its failing case, its
severity, the fix and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 25 34

   * - #
     - Failing case
     - Severity
     - Fix
     - Run and result
   * - 20
     - The calibration bench named only the replica in ``cell``. signoff hands a command bench
       the netlist of its listed cells alone, so every other leaf, the DDA among them, came
       from the schematics in cells/. The corner, corner_mismatch, corner_3sigma and cal_time
       rows were not on the extracted DDA, although the records said so.
     - medium
     - The bench lists every leaf, so its netlist holds the extracted DDA and only the levels
       above come from cells/ (doc/notes, drift-extracted-dda).
     - calibration at the four corners: -1.55 to 0.93 % (row corner), codes unchanged.
   * - 21
     - With RST_N low from time zero and CLK held low, the logic's flops never saw a falling
       edge in Icarus, because d_cosim sets its inputs before any process runs. Every output
       stayed unknown, TRIM read 00000 in the whole circuit and the amplifier ran at the wrong
       corner with no clock.
     - high
     - The reset reaches the flops through an always_comb assignment, which runs once at time zero,
       so the flops clear on the level as they do in silicon. Synthesis keeps a wire.
     - sar reset test: 825 unknown output samples before the change, none after (row
       logic_reset). noclock at every corner: TRIM 10000 and CAL_DONE low (rows noclock_trim and
       noclock_done).
   * - 22
     - The model scales the DDA's noise with the bias by one power law through one unit and 16
       units. Exploratory runs of the DDA alone at 2, 4, 8 and 12 units (ff_hot, doc/notes,
       model-bias-scaling) gave a 1/f density with its minimum near 12 units, which the law
       overstates by 22 % at 8 units.
     - low
     - None. The model's error stays within the row's 10 % at every code and corner.
     - model at the four corners: -1.81 to 5.20 %, the largest at the middle codes at ff_hot
       (row model_noise).
   * - 23
     - The comparison is ratiometric only while VDD holds still. A search that runs while the
       supply still settles can end away from the right code.
     - medium
     - The datasheet tells the integrator to release RST_N only once VDD has settled.
     - make ramp (doc/runs/ramp.txt, calibration chain as schematics): VDD 10 % low at release
       and rising linearly to CAL_DONE, or 5 % low and settling with 0.2 ms, at tt, ss_cold and
       ff_hot. No code changed, but the linear ramp moved the result by -0.14 to -0.44 LSB and
       left ss_cold's last decision on a tie.

6. Cases of the review of the first release
-------------------------------------------

The first release was read as a chip team reads a macro before tape-out, and run where no row
looks: input levels at ss_hot, single code steps at ff_hot, the drawn core's rings and fingers.
The second signal path answers these cases. Its figures come from ``signoff run
signoff/euramp.toml`` on commit fa369c9 (8 cores, the DDA as its extracted layout with capacitance
only, every other block as its schematic with wire loads), from ``signoff run signoff/dda.toml``
on the drawn core of commit bf8cf25, and from the records in doc/runs. The table below gives each
case with its failing case, its severity, the fix and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 25 34

   * - #
     - Failing case
     - Severity
     - Fix
     - Run and result
   * - 24
     - OUT's DC against VCM ran from -0.2 mV at the lowest code to -16.4 mV at the top code
       (ff_hot), and 30 mismatch samples gave a standard deviation of 15.4 mV at the lowest code,
       because I x R_s grew with the bias while R_s was fixed.
     - medium
     - R_s leaves the core and becomes two rdac arrays switched with the code, so I x R_s is
       0.21 V at every code. Tails of six single units in parallel (a stack ran 19 % high at the
       lowest code), stage 2's nfet narrowed to w=5 so its V_GS meets the mirror's diode node,
       and a fixed leg and a series part beside each array to follow stage 2's curve
       (doc/notes, dda-offset-with-code).
     - ac: -3.61 to 4.31 mV over every code and corner (row offset, -5 to 5 mV). 8 samples at tt:
       -28.7 to 26.5 mV at 3 sigma of the largest offset over the codes (row offset_3sigma, -30
       to 30 mV). step: 1.02 to 1.42 mV from the lowest to the highest code (row code_span, 2 mV
       or less).
   * - 25
     - A one-step code change (k 0 to 1, ff_hot) put 18.8 mV on OUT and settled in 0.87 ms, and
       a step between the top and lowest code 159 to 208 mV.
     - high
     - The offset no longer follows the code (case 24), and VBP is slewed by 2 MOhm into 25 pF.
       Scratch runs found two mechanisms: stage 2's load current stepping ahead of the first
       stage, and R_s switching in nanoseconds while the mirror's current follows VBP
       (doc/notes, code-step-click).
     - step at the four corners: 1.6 to 17.1 mV (row code_step, 1 mV or less, missed). Three
       attempts are recorded, and the row stands in signoff/pending with its best figure. The
       largest excursions are at the 0 to 1 step and back. settle_down 3.0 to 5.9 ms and
       settle_up 0.22 to 0.43 ms (printed).
   * - 26
     - THD at ss_hot and the top code was -41.5 dBc at 30 mVrms, because OUT's DC sat at VDD/4
       and its negative peak reached VSS, while the datasheet gave OUT as VCM +/- 0.5 V.
     - high
     - VCM raised to 7/15 of VDD with low-threshold input pairs (route chosen in section 7), so
       OUT's DC sits at the centre of its swing window. R-DAC and trim switches at VCM are
       low-threshold nfets.
     - range: 50 mVrms at ss_hot to 65 mVrms at ff_hot at -40 dBc or better (row input_range,
       40 mVrms or more), dynamic range 82.7 to 85.9 dB (row dynamic_range, 80 dB or more). OUT
       spans 0.078 to 1.439 V at ss_hot at that level. ac: supply rejection at 217 Hz 43.0 to
       45.1 dB at the lowest code and 53.0 to 66.8 dB at the top code.
   * - 27
     - The VCM follower was biased at 2 x I_b, so at the lowest code its output stage had
       0.2 uA and its output impedance below 4 kHz peaked at 180 kOhm (ff, 85 C, 1.62 V).
     - high
     - Class-AB output with a fixed quiescent current from IREF (0.67 to 0.82 uA, the whole
       follower 1.1 to 1.2 uA at every code), two Miller capacitors, rated load 10 pF and 1 uA
       either way on VCM in the benches (doc/notes, vcm-class-ab-follower).
     - vcm_drive at every code and corner, both load directions, the tone's current added:
       213 to 1763 Ohm (row vcm_zout_all, 3 kOhm or less). stability: follower margin 63.3 deg
       or more. idd: lowest code 10.8 to 13.7 % of the top code (row idd_low, 20 % or less).
   * - 28
     - The DDA's substrate and well rings were local interconnect only, tied at one to four
       contacts (the outer p-tap ring 648 um around had one), and VDD and VSS arrived on single
       0.3 um metal2 tracks.
     - high
     - Every ring strapped in metal1 over its length and tied on every side, a VSS p-tap ring
       around the pair wells, VDD on a 3 um metal4 rail and VSS on wide straps
       (doc/notes, dda-layout-redraw).
     - make layout-record (doc/runs/dda_layout.txt): every ring of 18 has a metal1 contact at
       most 0.5 um from the next, 38 to 1800 contacts a ring. signoff/dda.toml: zero DRC errors
       in the kit's KLayout deck and in Magic's full rules, LVS match, 24,229 um2.
   * - 29
     - The pair fingers were common-centroid by halves but clustered within each row, so only a
       linear gradient cancelled, the metal3 jumpers crossed only VCM's fingers, and the mirror
       was not in common centroid.
     - medium
     - Fingers interdigitated (ABBA) in every row with dummies at the ends, jumpers over both
       sides of each pair alike, mirror and tails in common centroid.
     - make layout-record: wiring imbalance 0.30 % (INP/INN), 0.20 % (FB/VCM), 5.92 % (x/y, x
       carries the mirror's gates) and 8.37 % (s1/s2, s1 spans two wells). make mismatch
       (doc/runs/mismatch.txt) on the extracted core.

7. Cases of the review of the second-release plan
-------------------------------------------------

The plan of the second release (EURAMP architecture, section 10) was reviewed before design work.
Three of its cases bear on the signal path and are kept in the table below. The other two, the
power-on reset and a search under power-down, belong to the modes that are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 25 34

   * - #
     - Failing case
     - Severity
     - Fix
     - Run and result
   * - 30
     - An input range of 50 mVrms cannot be met at 1.62 V: OUT between 0.1 V and VDD - 0.2 V
       allows 46.7 mVrms centred, and a class-AB stage 2 with its DC at VDD/4 under 29 mVrms.
     - high
     - Limit of 40 mVrms with 80 dB of dynamic range, OUT's DC at the centre of the measured
       window, class AB dropped as a route, low-threshold switches at VCM.
     - range: 50 to 65 mVrms, 82.7 to 85.9 dB. The measured window at -40 dBc is wider than the
       plan took: OUT reaches 0.078 V and VDD - 0.18 V at ss_hot.
   * - 31
     - A class-A VCM output biased at a fixed 0.5 uA cannot deliver the rated 1 uA plus R1's
       1.6 uA peak, and reaches 19 kOhm at best.
     - high
     - Class-AB output with a fixed quiescent current.
     - vcm_drive: 1763 Ohm or less at every code and corner with the load in each direction and
       the tone's current (row vcm_zout_all).
   * - 32
     - Scaling R_s alone gives every code the top code's -16.4 mV, and 33.8 mV at 3 sigma.
     - medium
     - Systematic offset cancelled in the sizing, with I x R_s at 0.21 V rather than the plan's
       0.25 V, which centres the spread between res low (0.20 V at ss_cold) and res high
       (0.31 V at ff_hot).
     - ac: -3.61 to 4.31 mV (row offset). The spread between corners, about 8 mV, follows the
       resistor corner as the plan expected.

Route for the input range
~~~~~~~~~~~~~~~~~~~~~~~~~

Of the two routes of EURAMP architecture, section 10.3, the low-threshold pairs with VCM raised
were chosen. VCM sits at 7/15 of VDD (0.756 V at 1.62 V), the centre of the swing window that the
first circuit showed. Route R3 would have carried VCM's divider noise into OUT against VCM once
(about 1.2 uVrms at the top code by the plan's calculation, against 3.69 uVrms measured in all)
and a supply ripple into the input at 1/40, with some 128 more resistor units, and it was not
simulated. The chosen route was run at the four corners in the signoff run of commit fa369c9:

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure (bench)
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - Input range at -40 dBc, top code (range)
     - 60 mVrms
     - 55 mVrms
     - 50 mVrms
     - 65 mVrms
   * - Dynamic range (range)
     - 85.4 dB
     - 85.9 dB
     - 82.7 dB
     - 84.9 dB
   * - OUT at that level, lowest and highest (range)
     - 0.038, 1.660 V
     - 0.029, 1.510 V
     - 0.078, 1.439 V
     - 0.050, 1.809 V
   * - Supply rejection at 217 Hz and 1 kHz, top code (ac)
     - 59.0, 53.6 dB
     - 53.0, 50.7 dB
     - 62.3, 54.3 dB
     - 66.8, 54.2 dB
   * - Supply rejection at 217 Hz and 1 kHz, lowest code (ac)
     - 44.2, 39.9 dB
     - 45.1, 41.0 dB
     - 43.0, 38.6 dB
     - 43.0, 38.6 dB
   * - Tails' and pairs' V_SD, top code (ac)
     - 0.474, 0.584 V
     - 0.208, 0.634 V
     - 0.403, 0.459 V
     - 0.756, 0.475 V

The low-threshold pairs keep 0.46 V or more of V_SD at 85 C, where the first try with VCM at VDD/4
had left them 0.05 V, and the tails keep 0.21 V at -20 C against the 0.14 V aimed for.

8. Open points
--------------

The logic returns TRIM to 10000 while a reset pulse is asserted and until the new search ends,
so C1 does not keep its code through a recalibration (finding 7). Holding it needs the power-on
reset and the recalibration input of EURAMP architecture, section 10.7, and this point is in the
pending list. The row code_step is missed (17.1 mV at ff_hot against 1 mV) after three recorded
attempts and stands in the pending list with its best figure.
