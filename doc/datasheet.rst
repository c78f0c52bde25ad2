EURAMP bandwidth-adaptive microphone preamplifier
=================================================

1. Description
--------------

EURAMP is a microphone preamplifier hard macro on SKY130 (sky130A, 1.8 V devices). A two-stage
differential difference amplifier (DDA) runs in a non-inverting gain of 10, OUT against VCM. The
15-bit thermometer code B[14:0] selects one of 16 bandwidths, f_k = 250 Hz x (k + 1) for setting
k = popcount(B), and moves R1, R2 and the amplifier bias together. The input-referred noise
integrated up to the corner stays at 6 uVrms or less at every setting, while the supply current
falls with the bandwidth from 32 uA at 4 kHz to 2.3 uA at 250 Hz.

At the release of RST_N a 5-bit successive-approximation search trims C1 against a replica RC,
so the -3 dB corner lands within 6 % of f_k over process, supply and temperature. The search takes
53 cycles of the 100 kHz CLK and raises CAL_DONE when TRIM is loaded.

The signal path, the bias and the calibration chain are shown below.

::

    IREF -->[ idac ]--VBP--> dda tails, stage 2, VCM follower   (all scale with k + 1)
    B[14:0] -->[ codebuf ]--b, bb--> idac, R1 rdac, R2 rdac

               +------------------- R2 rdac (9 units a leg) ----+
               +------------------- c1trim ---------------------+
    INP ---->[      dda       ]---------------------------------+---> OUT
    INN ---->[ pair 1  pair 2 ]<-- FB ---- R1 rdac (1 unit) --- VCM <--[ vcm: divider + follower ]

    CLK, RST_N -->[ trim_sar ]--s[4:0], chg, dis, en--> replica RC --VC, VTH--> strongarm --cmp--+
                       |    ^-------------------------------------------------------------------+
                       +--> TRIM[4:0] to c1trim, CAL_DONE

2. Ports
--------

The macro has one supply and CMOS-level control pins, listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 16 12 22 50

   * - Port
     - Direction
     - Level
     - Function
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V
     - Analog and logic supply
   * - INP, INN
     - input
     - VCM +/- 50 mV
     - Signal pair. The microphone drives INP through its 2.2 kOhm source and returns to INN at VCM
   * - OUT
     - output
     - VCM +/- 0.5 V
     - Preamplifier output, 5 pF load
   * - VCM
     - output
     - VDD/4
     - Buffered reference, the return of the microphone and of the next stage
   * - IREF
     - input
     - 100 nA into the pin
     - Bias reference, sunk by a diode-connected nfet
   * - B[14:0]
     - input
     - CMOS
     - Bandwidth code. Any pattern is legal and selects setting popcount(B)
   * - CLK
     - input
     - 100 kHz CMOS
     - Calibration clock
   * - RST_N
     - input
     - CMOS
     - Active-low reset. Calibration starts at its release
   * - CAL_DONE
     - output
     - CMOS
     - High once the trim is loaded
   * - TRIM[4:0]
     - output
     - CMOS
     - Trim code of C1, 10000 under reset

3. Operating conditions
-----------------------

Every figure in section 4 holds under the conditions below.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Condition
     - Range
     - Corners simulated
   * - Supply VDD
     - 1.62 to 1.98 V
     - 1.62 V (ss), 1.8 V (tt), 1.98 V (ff)
   * - Temperature
     - -20 to 85 C
     - -20 C (ss_cold), 27 C (tt), 85 C (ss_hot, ff_hot)
   * - Process and passives
     - kit corners
     - tt; ss with res and cap low (ss_cold) and high (ss_hot); ff with res and cap high (ff_hot)
   * - IREF
     - 100 nA
     - 100 nA
   * - CLK
     - 100 kHz, during calibration
     - 100 kHz through a kit buffer
   * - Source
     - 2.2 kOhm microphone returning to VCM
     - 2.2 kOhm, its noise excluded
   * - Load on OUT
     - 5 pF
     - 5 pF

The four corners reach both ends of the RC spread (0.71 at ss_cold to 1.38 at ff_hot, EURAMP
architecture, section 6.2).

4. Electrical characteristics
-----------------------------

The table below gives each row of the specification and of the project. Minimum and maximum are
taken over the four corners and, where the row runs at every code, over the 16 codes; the typical
column is tt. Unless the last column says otherwise, the figures come from ``signoff run
signoff/euramp.toml`` inside ``.ci/run`` on a clean clone of this release (2026-12-23), with the
DDA simulated as its extracted layout (Magic, capacitance only) and every other block as its
schematic with estimated wire loads and junction areas. The mismatch columns come from ``make
mismatch`` (doc/runs/mismatch.txt): 30 fixed-seed samples at tt on the same netlists, with the
mean and the span of mean -/+ 3 sigma at the code where the span comes nearest the limit. The THD
spread is far from normal (sigma 7.4 dB), and its worst sample gave -60.4 dBc.

.. list-table::
   :header-rows: 1
   :widths: 24 13 11 11 11 10 12 8

   * - Parameter (row)
     - Limit
     - Min (corner)
     - Typ (tt)
     - Max (corner)
     - Mismatch mean
     - Mismatch 3 sigma span
     - Source
   * - Input noise, 100 Hz to f_k, every code (noise)
     - 6 uVrms or less
     - 3.26 uVrms (ss_cold)
     - 3.44 to 3.90 uVrms
     - 4.18 uVrms (ff_hot)
     - 3.89 uVrms (code 2)
     - 3.73 to 4.06 uVrms
     - noise
   * - THD, 10 mVrms at 1 kHz, top code (thd)
     - -50 dBc or less
     - -73.0 dBc (ss_hot)
     - -72.2 dBc
     - -67.4 dBc (ff_hot)
     - -73.5 dBc
     - -95.8 to -51.2 dBc
     - thd
   * - Passband gain, every code (gain)
     - 19.5 to 20.5 dB
     - 19.92 dB (ff_hot)
     - 19.93 to 19.94 dB
     - 19.94 dB (tt)
     - 19.94 dB (code 0)
     - 19.66 to 20.22 dB
     - ac
   * - Loop phase margin, every code, trim 00000 and 11111 (phase_margin)
     - 55 deg or more
     - 66.6 deg (ss_cold)
     - 67.6 to 79.8 deg
     - 83.8 deg (ss_hot)
     - 67.6 deg (code 0, trim 11111)
     - 66.8 to 68.3 deg
     - stability
   * - VCM follower phase margin, every code (vcm_phase_margin)
     - 55 deg or more
     - 68.3 deg (ss_cold)
     - 68.4 to 70.9 deg
     - 71.1 deg (ss_cold)
     - 68.6 deg (code 0)
     - 65.7 to 71.4 deg
     - stability
   * - VCM output impedance to 4 kHz, top code (vcm_zout, project)
     - 3000 Ohm or less
     - 683 Ohm (ss_cold)
     - 885 Ohm
     - 1268 Ohm (ss_hot)
     - 890 Ohm
     - 715 to 1065 Ohm
     - stability
   * - Supply current, VDD and IREF, top code (idd_top, held at tt)
     - 40 uA or less
     - 31.4 uA (ss_cold)
     - 32.1 uA
     - 33.4 uA (ff_hot)
     - 32.0 uA
     - 30.2 to 33.8 uA
     - idd
   * - Supply current at the lowest code, share of the top code (idd_low)
     - 20 % or less
     - 7.24 % (ss_hot)
     - 7.33 %
     - 9.41 % (ff_hot)
     - 7.31 %
     - 7.08 to 7.54 %
     - idd
   * - Corner error after calibration, 250 Hz, 1 kHz and 4 kHz codes (corner)
     - -6 to 6 %
     - -1.55 % (ss_hot)
     - 0.00 to 0.93 %
     - 0.93 % (tt)
     - 0.93 % (250 Hz code)
     - -0.20 to 1.16 %
     - calibration
   * - Corner error at the reset code 10000, same codes (corner_untrimmed, printed)
     - none
     - -31.6 % (ff_hot)
     - -7.2 to -6.4 %
     - 30.9 % (ss_cold)
     - -7.16 % (4 kHz code)
     - -7.32 to -6.15 %
     - calibration
   * - Reset release to CAL_DONE (cal_time)
     - 1.5 ms or less
     - 0.535 ms
     - 0.535 ms
     - 0.535 ms
     - 0.535 ms
     - 0.535 ms
     - calibration
   * - StrongARM input offset (comparator_offset, project)
     - -6.6 to 6.6 mV at 3 sigma
     - 
     - 
     - 
     - 0.23 mV
     - -3.70 to 4.17 mV
     - strongarm
   * - Whole circuit from the supply ramp, 200 Hz tone at the top code (main, main_tt)
     - 19.5 to 20.5 dB
     - 19.95 dB (ff_hot)
     - 19.97 dB
     - 19.97 dB (tt)
     - 19.98 dB
     - 19.73 to 20.22 dB
     - top
   * - 4 kHz tone against 200 Hz, C1 trimmed by the logic (corner_path, project)
     - -3.27 to -2.76 dB
     - -3.10 dB (ss_hot)
     - -3.03 dB
     - -3.03 dB (tt)
     - -3.035 dB
     - -3.042 to -3.027 dB
     - top
   * - TRIM and CAL_DONE with no clock (noclock_trim, noclock_done, project)
     - 10000 and low
     - 10000, low
     - 10000, low
     - 10000, low
     - 10000, low
     - 10000, low in all 30
     - noclock
   * - Model against transistors, integrated noise, every code (model_noise)
     - -10 to 10 %
     - -1.81 % (ss_cold)
     - -1.19 to 0.92 %
     - 5.20 % (ff_hot)
     - -0.90 to 1.00 %
     - -4.85 to 5.19 %
     - model, Verilog-A model against the extracted DDA
   * - Search failures in Icarus (logic_bench)
     - 0
     - 0
     - 0
     - 0
     - 
     - 
     - sar, RTL
   * - Outputs unknown after reset in Icarus (logic_reset)
     - 0
     - 0
     - 0
     - 0
     - 
     - 
     - sar, RTL
   * - Routing DRC and antenna violations (flow_violations)
     - 0
     - 0
     - 0
     - 0
     - 
     - 
     - flow, routed trim_sar
   * - Setup slack, slow and fast Liberty, 5 % derate (flow_setup)
     - 0 ns or more
     - 9.981 ns (fast)
     - 
     - 9.990 ns (slow)
     - 
     - 
     - flow, routed trim_sar
   * - Hold slack, slow and fast Liberty, 5 % derate (flow_hold)
     - 0 ns or more
     - 0.113 ns (fast)
     - 
     - 0.617 ns (slow)
     - 
     - 
     - flow, routed trim_sar

The stretch row noise_stretch (4 uVrms or less) is missed: its worst value is the 4.18 uVrms of
the noise row at ff_hot. The same run prints the figures below, which no row limits.

.. list-table::
   :header-rows: 1
   :widths: 44 28 28

   * - Figure
     - Range over the four corners
     - Bench
   * - Trim code found by the search
     - 13 (tt), 29 (ss_cold), 5 (ss_hot), 3 (ff_hot)
     - calibration, top
   * - Output offset, OUT against VCM, every code
     - -16.4 mV (ff_hot, top code) to -0.2 mV (ss_cold, code 0)
     - ac
   * - Supply rejection at 217 Hz, lowest code and top code
     - 51.2 to 51.5 dB and 57.9 to 68.0 dB
     - ac
   * - Supply rejection at 1 kHz, lowest code and top code
     - 46.5 to 47.1 dB and 55.8 to 60.0 dB
     - ac
   * - Loop crossover, every code
     - 79 kHz (ss_hot) to 1.45 MHz (ss_cold)
     - stability
   * - VCM peak swing with the two tones of the top bench
     - 0.40 to 0.47 mV
     - top
   * - OUT within 1 mV after B steps from the top code to the lowest (settle_down)
     - 0.059 ms (ss_cold) to 1.89 ms (ff_hot)
     - settle
   * - OUT within 1 mV after B steps from the lowest code to the top (settle_up)
     - 0.004 ms (ff_hot) to 0.088 ms (ss_hot)
     - settle
   * - OUT's largest excursion after a code step
     - 28.9 to 42.7 mV down, 159 to 208 mV up
     - settle
   * - Tails' V_SD at the top code
     - 0.178 V (ss_cold) to 0.683 V (ff_hot)
     - ac
   * - Pairs' V_SD at the top code
     - 0.428 V (ss_hot) to 0.692 V (ss_cold)
     - ac

The plots below are generated by ``make plots`` (scripts/plots.tcl) from the records of the same
run: the ac and noise benches at tt, the calibration bench at each corner, and the supply current
that the ac bench prints at each code's operating point (the signal path with IREF, which the idd
bench's top-code figure confirms within 0.1 uA at tt).

.. figure:: figures/response.png

   Closed-loop response at every code, tt, C1 trimmed by an AC search (ac bench).

.. figure:: figures/noise.png

   Input-referred noise density at every code, tt (noise bench).

.. figure:: figures/corner_trim.png

   Corner error at the reset code and after the search, at each corner (calibration bench).

.. figure:: figures/supply.png

   Supply current against the setting at each corner (ac bench).

5. Calibration
--------------

The search runs once after each release of RST_N. The release passes a two-flop synchroniser, so
the search starts two CLK cycles later. Each of the five bits, MSB first, takes 10 cycles: one
discharges the replica capacitor with the trial bit set, eight charge it through one R2 leg
(T = 80 us), the StrongARM strobes on the eighth edge, and the bit is kept or cleared on the next.
One more cycle loads TRIM and raises CAL_DONE. The table below gives the timing.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Step
     - CLK cycles
     - Time at 100 kHz
   * - Reset release to the first discharge
     - 2
     - 20 us
   * - One bit (discharge, charge, strobe, decide)
     - 10
     - 100 us
   * - Load TRIM, raise CAL_DONE
     - 1
     - 10 us
   * - Reset release to CAL_DONE
     - 53
     - 0.535 ms (cal_time, every corner)

The comparison is V_c(T) = VDD (1 - exp(-T/tau_rep)) against r x VDD with r = 121/181, so it does
not depend on VDD while VDD holds still. It does depend on T, which is eight CLK periods: the
search sets tau_rep, and the corner, in proportion to the clock period, so a clock 1 % slow puts
the corner 1 % low. This follows from the comparison's equation and is not simulated here.
TRIM keeps the reset code 10000 until the search ends, so C1 never sees trial codes.

6. Application notes
--------------------

6.1 IREF
~~~~~~~~

Every bias current is a multiple of IREF: the DDA's tails and stage 2 and the VCM follower carry
(k + 1) units. The gain is a ratio of resistors and of the two pairs' transconductances and does
not follow IREF, but the noise, the GBW and the phase margin were signed off at 100 nA only.

6.2 CLK
~~~~~~~

CLK is needed only from the release of RST_N to CAL_DONE (0.535 ms). It may stop once CAL_DONE is
high, as the whole-circuit bench does after 80 cycles. Its period sets the charge time of the
replica (section 5), so its frequency tolerance enters the corner error one to one.

6.3 Reset and recalibration
~~~~~~~~~~~~~~~~~~~~~~~~~~~

RST_N acts on its level. With RST_N low, TRIM reads 10000 and CAL_DONE is low, from the first
moment of simulation, also with no clock edge (reset test of the sar bench). A new search starts
at each release. While RST_N is low and until the new search ends, C1 runs at the reset code,
whose corner error reaches -31.6 to 30.9 % over the corners (corner_untrimmed). Holding the old
code through a recalibration would need a power-on reset, which the port list does not have.

RST_N must be released only once VDD has settled. The comparison is ratiometric only while VDD
holds still, and a search under a rising supply ends low. ``make ramp`` (doc/runs/ramp.txt, the
calibration chain as schematics, since it holds no drawn block) ran the search with VDD 10 % low at
reset release and rising linearly to its final value at CAL_DONE, and with VDD 5 % low and
settling with a 0.2 ms time constant, at tt, at ss_cold and at ff_hot. Every search still found
the code of a search on a settled supply, but the linear ramp moved the result by -0.14 to
-0.44 LSB and left the last decision at ss_cold on the boundary between codes 29 and 28. The
settling supply moved it by -0.02 to -0.05 LSB. A steeper or longer ramp, which moves the result
further, was not simulated.

6.4 Trim drift
~~~~~~~~~~~~~~

The trim holds after calibration while res_high_po (about 0.05 %/K) and the loop-gain term move
with temperature. ``make drift`` (doc/runs/drift.txt, extracted DDA) trimmed at -20 C and measured
at 85 C, and the reverse, at tt, at the slow end (1.62 V, res and cap low) and at the fast end
(1.98 V, res and cap high). The corner moved by 5.1 to 5.9 points over the 105 K, and the worst
error was -6.13 % (slow end, trimmed at -20 C, 4 kHz code, measured at 85 C). A new search at the
measuring temperature brought every case back within -1.02 to 1.81 %. A part that sees more than
about 75 K after its calibration should be recalibrated by a reset pulse.

6.5 No clock
~~~~~~~~~~~~

Without CLK the search never starts. TRIM holds 10000 and CAL_DONE stays low (noclock bench, whole
circuit from the supply ramp, every corner), and the amplifier works untrimmed at the corner
errors of corner_untrimmed.

6.6 Code changes
~~~~~~~~~~~~~~~~

B may change at any time after calibration. TRIM does not depend on the code. After a step of
every bit from the top code to the lowest, OUT is within 1 mV of its final value after 0.095 ms
at tt and 0.059 ms at ss_cold, but after 1.35 ms at ss_hot and 1.89 ms at ff_hot. After the step
back to the top code it takes 0.004 to 0.088 ms. OUT moves by up to 42.7 mV on the step down and
up to 208 mV on the step up before it settles. The settle bench steps all 15 bits at once through
kit buffers with the trim at 10000, so a system that changes the code while it listens should
mute or ignore OUT for 2 ms.

6.7 Supply rejection and output offset
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

OUT against VCM rejects supply ripple by 51.2 dB or more at 217 Hz and 46.5 dB or more at 1 kHz
at the lowest code, and by 57.9 dB or more at 217 Hz at the top code. The DC offset of OUT against
VCM grows with the bias to -16.4 mV at the top code at ff_hot (-9.0 mV at tt). It follows the
mirror's I x R_s, and no row judges it. A following stage should be AC-coupled or take its
reference from VCM with this offset in its budget.

7. Verilog-A model
------------------

model/euramp.va describes the amplifier at any setting k and trim code. R1 = R_u/(k + 1) and
R2 = r2_units R_u/(k + 1) make thermal noise, C1 = c1_fixed + trim c1_lsb lies across R2, and the
DDA is a one-pole gain a0 with its unity at GBW and an input noise of white and 1/f parts. The
DDA's GBW, gain and both noise densities follow a power law in the bias through their values at
one unit of IREF and at 16 units. The Makefile compiles it with OpenVAF into build/, and every
ngspice run of the sign-off loads it.

The model bench takes the parameters from block runs at the corner it runs at (the DDA, biased
by the idac, in unity feedback for noise and in open loop for GBW and gain, R1 and R2 at the
lowest and top codes, C1 at trim codes 00000 and 11111), picks the trim code whose model corner
lies nearest f_k, and runs .noise at that trim on the model and on the transistors at every
code. The table below gives the parameters it found.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Parameter
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - r_u (unit resistor)
     - 713 kOhm
     - 575 kOhm
     - 811 kOhm
     - 868 kOhm
   * - c1_fixed, c1_lsb
     - 63.8, 2.66 pF
     - 55.9, 2.33 pF
     - 72.2, 3.01 pF
     - 72.2, 3.01 pF
   * - GBW at 1 and 16 units
     - 106 kHz, 1.20 MHz
     - 115 kHz, 1.48 MHz
     - 93 kHz, 0.99 MHz
     - 95 kHz, 0.99 MHz
   * - White noise at 1 and 16 units
     - 197, 39.7 nV/rtHz
     - 185, 34.7 nV/rtHz
     - 219, 46.2 nV/rtHz
     - 214, 47.2 nV/rtHz
   * - 1/f noise at 1 Hz, 1 and 16 units
     - 2.16, 1.11 uV/rtHz
     - 2.39, 1.07 uV/rtHz
     - 2.04, 1.13 uV/rtHz
     - 1.99, 1.18 uV/rtHz

Against the transistors the model's integrated noise lies within -1.81 to 5.20 % at every code
and corner (row model_noise), its corner within 0.16 % and its passband gain within 0.014 dB. The
largest errors sit at the middle codes at ff_hot, because the DDA's noise does not follow one
power law between the two bias levels. Exploratory runs of the DDA alone at 2, 4, 8 and 12 units
(ff_hot, doc/notes, model-bias-scaling) gave a 1/f density with its minimum near 12 units, which
the law overstates by 22 % at 8 units. The planted fault tests/faults/idac_leg_bit.patch, which
wires idac leg 15 to bt0 so the bias runs one unit high at codes 1 to 14, moves the model's error
up to 16.9 % (ff_hot, 11 of the 64 values outside the limits) and is caught by model_noise in the
faults check of the same run.

8. Trim logic
-------------

rtl/trim_sar.sv is synthesisable SystemVerilog. Its asynchronous reset passes through an
always_comb assignment, so it clears the flops at the start of simulation as the level does in
silicon, and its release is synchronised. The sar bench runs two Icarus testbenches around a
behavioural replica and comparator (benches/sar/): 1110 searches over targets from 2.95 LSB below
the trim range to 2.95 LSB above it in 0.1 LSB steps, at comparator offsets of 0 and +/-6.6 mV,
each ending at the expected rounded code, with CAL_DONE within 1.5 ms of release and TRIM steady
once CAL_DONE is high; and a reset test that asserts RST_N at time zero with no clock, in mid
search and after CAL_DONE and counts every unknown output. Both counts are zero. The planted fault
tests/faults/sar_cmp_polarity.patch, which reads the comparator inverted, gives 1113 failures in
the faults check of the same run.

The flow bench runs the kit's stock OpenROAD flow (platform sky130hd) on trim_sar at 100 kHz and
times the routed design at the slow (ss, -40 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty
corners with a 5 % derate. The kit has no Liberty view at 1.98 V, and one RC corner serves both.
The routed design has no DRC or antenna violation, its worst setup slack is 9.981 ns (the 10 ns
bound on the reset input) and its worst hold slack 0.113 ns (fast corner).

9. Layout
---------

The DDA core is drawn by layout/dda.tcl with the kit's device generators in Magic. Both pairs
are interdigitated in two rows of three wells with dummies, pair 2 between the two wells of
pair 1, so that every side's centroid is the block's centre. The tails share one common-centroid
row, the mirror is split into halves in common centroid, and every ring is strapped in metal1 and
tied on all sides. The tails, the mirror, stage 2 and its loads and Rz share one row below the
pairs, and Cc stands beside them. The core measures 392.15 x 61.79 um (24,229 um2). Its
configuration signoff/dda.toml ends SIGNOFF PASS (``signoff run signoff/dda.toml -j 2``,
extracted), with no DRC error in the kit's KLayout deck or in Magic's full rules and an LVS match.
Its row holds the DDA's own input noise at 1 kHz with the top code's bias to 65 nV/rtHz or less:
39.08 (ss_cold) to 50.80 nV/rtHz (ff_hot) in the same run.

.. figure:: figures/dda_layout.png

   The drawn DDA core (make layout-picture).

10. What is not signed off
--------------------------

The items below are not covered by the sign-off of this release.

- The stretch row noise_stretch (4 uVrms) is missed by 4.5 % at ff_hot.
- A reset pulse returns TRIM to 10000 until the new search ends (section 6.3).
- The DDA core measures 24,229 um2 (extracted) against the 0.022 mm2 of the EURAMP architecture,
  section 10.8. Its pair block alone is 324 um long.
- Only the DDA is drawn. Every other block is a schematic with estimated wire loads, and the
  extraction is capacitance only.
- The noise of the clocked parts (StrongARM, logic) is not simulated, because ngspice has no
  periodic noise analysis. They are idle outside calibration.
- The mismatch rows in CI take 8 samples at tt. The 30 samples of section 4 come from a run outside
  CI, and no mismatch run was made at the other corners.
- The systematic output offset (section 6.7) and the supply rejection are printed, not judged.
- The clock's frequency tolerance and a search on a moving supply (sections 5 and 6.3) are not
  part of any row. The searches on a moving supply ran without mismatch and only on the ramps of
  section 6.3.
- The flow's timing uses the kit's fast Liberty at 1.95 V, below the 1.98 V corner, and one RC
  corner. The flow's own LVS was not run, because it fails as installed.
- The Verilog-A model is compared with the transistors on integrated noise only. Its gain and
  corner agreement are printed.
