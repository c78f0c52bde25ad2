EURAMP bandwidth-adaptive microphone preamplifier
=================================================

1. Description
--------------

EURAMP is a microphone preamplifier hard macro on SKY130 (sky130A, 1.8 V devices). A two-stage
differential difference amplifier (DDA) runs in a non-inverting gain of 10, OUT against VCM. The
15-bit thermometer code B[14:0] selects one of 16 bandwidths, f_k = 250 Hz x (k + 1) for setting
k = popcount(B), and moves R1, R2, the amplifier bias and the degeneration of the DDA's mirror
together. The input-referred noise integrated up to the corner stays at 3.7 uVrms or less at every
setting and corner, while the supply current at tt falls with the bandwidth from 29.4 uA at 4 kHz
to 10.99 % of that (3.2 uA) at 250 Hz.

VCM sits at 7/15 of VDD, so OUT's DC lies at the centre of its swing, and the DDA's input pairs
are low-threshold pfets. At the top code the macro takes 50 mVrms or more at 1 kHz with a THD of
-40 dBc or better, which gives a dynamic range of 82.7 dB or more. The mirror's degeneration
is switched with the code, so OUT's DC offset against VCM stays within -3.6 to 4.3 mV at every
code. The VCM follower has a class-AB output with a fixed quiescent current and is rated for
10 pF and up to 1 uA either way.

At the release of RST_N a 5-bit successive-approximation search trims C1 against a replica RC,
so the -3 dB corner lands within 6 % of f_k over process, supply and temperature. The search takes
53 cycles of the 100 kHz CLK and raises CAL_DONE when TRIM is loaded.

The signal path, the bias and the calibration chain are shown below.

::

    IREF -->[ idac ]--VBP (slewed)--> dda tails and stage 2   (scale with k + 1)
    IREF ------------------------------> VCM follower          (fixed)
    B[14:0] -->[ codebuf ]--b, bb--> idac, R1 rdac, R2 rdac, R_s rdacs

               +------------------- R2 rdac (9 units a leg) ----+
               +------------------- c1trim ---------------------+
    INP ---->[      dda       ]---------------------------------+---> OUT
    INN ---->[ pair 1  pair 2 ]<-- FB ---- R1 rdac (1 unit) --- VCM <--[ vcm: 7/15 VDD + follower ]
             [ mirror SX, SY  ]--> R_s rdacs (1 unit a leg) to VSS

    CLK, RST_N -->[ trim_sar ]--s[4:0], chg, dis, en--> replica RC --VC, VTH--> strongarm --cmp--+
                       |    ^-------------------------------------------------------------------+
                       +--> TRIM[4:0] to c1trim, CAL_DONE

The DDA's tails are six w=8 l=4 units each (3 x I_b), its pairs four pfet_01v8_lvt devices of
w=50 l=8 a side, and its stage 2 a regular-threshold nfet of w=5 l=1 with 21 load units
(16.8 uA at the top code) and a Cc of 5 pF. Each side of the mirror returns to VSS through its own
rdac of one unit a leg (about 0.21 V at 4.8 uA), with a fixed leg of six units across it and
3.4 kOhm in series. VBP reaches the DDA through 2 MOhm into 25 pF, which slews the bias over some
50 us after a code change. The switches of the R-DACs and of C1's trim, which sit at VCM, are
low-threshold nfets.

2. Ports
--------

The macro has one supply and CMOS-level control pins, listed in the table below. The signal
levels are those of the range bench at ss_hot, the narrowest corner.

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
     - VCM +/- 70 mV peak (50 mVrms at -40 dBc)
     - Signal pair. The microphone drives INP through its 2.2 kOhm source and returns to INN at VCM
   * - OUT
     - output
     - 0.08 V to VDD - 0.18 V at -40 dBc
     - Preamplifier output against VCM, 5 pF load
   * - VCM
     - output
     - 7/15 of VDD, 10 pF and up to 1 uA either way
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
   * - Load on VCM
     - 10 pF and up to 1 uA sourced or sunk
     - 10 pF (stability, vcm_drive), 1 uA either way with R1's tone current added (vcm_drive)

The four corners reach both ends of the RC spread (0.71 at ss_cold to 1.38 at ff_hot, EURAMP
architecture, section 6.2).

4. Electrical characteristics
-----------------------------

The table below gives each row of the specification and of the project. Minimum and maximum are
taken over the four corners and, where the row runs at every code, over the 16 codes. The typical
column is tt. The figures come from ``signoff run signoff/euramp.toml`` on commit fa369c9
(8 cores), with the DDA simulated as its extracted layout (Magic, capacitance only) and every
other block as its schematic with estimated wire loads and junction areas. The mismatch columns
come from ``make mismatch`` (doc/runs/mismatch.txt, commit b98ffa7, whose cells and benches are
those of commit fa369c9): 30 samples at tt on the same netlists, with the mean and the span of
mean -/+ 3 sigma at the code where the span comes nearest the row's limit. THD spreads widely
under mismatch (sigma 6.7 dB), and its worst sample gave -69.8 dBc.

The sign-off run ended SIGNOFF FAIL. Its only row outside its limit was code_step, which stands in
the pending list. The pending list of that commit still named five rows that the run met
(code_span, input_range, dynamic_range, offset and offset_3sigma), and signoff reports such an
entry as a failure until it is removed. The list was brought up to date in a later commit, and no
sign-off run on the updated list is recorded here.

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
     - 1.80 uVrms (ss_cold, code 0)
     - 2.06 to 3.21 uVrms
     - 3.69 uVrms (ff_hot, code 15)
     - 3.21 uVrms (code 15)
     - 3.15 to 3.26 uVrms
     - noise
   * - The same, stretch limit (noise_stretch, met)
     - 4 uVrms or less
     - 1.80 uVrms (ss_cold, code 0)
     - 2.06 to 3.21 uVrms
     - 3.69 uVrms (ff_hot, code 15)
     - 3.21 uVrms (code 15)
     - 3.15 to 3.26 uVrms
     - noise
   * - THD, 10 mVrms at 1 kHz, top code (thd)
     - -50 dBc or less
     - -92.4 dBc (ss_hot)
     - -91.4 dBc
     - -80.4 dBc (ss_cold)
     - -81.2 dBc
     - -101.2 to -61.1 dBc
     - thd
   * - Passband gain, every code (gain)
     - 19.5 to 20.5 dB
     - 19.915 dB (ss_cold)
     - 19.930 to 19.932 dB
     - 19.935 dB (ff_hot)
     - 19.93 dB (code 1)
     - 19.65 to 20.20 dB
     - ac
   * - Loop phase margin, every code, trim 00000 and 11111 (phase_margin)
     - 55 deg or more
     - 62.6 deg (ss_cold, code 0, trim 11111)
     - 63.0 to 93.9 deg
     - 95.6 deg (ff_hot)
     - 62.9 deg (code 0, trim 11111)
     - 62.4 to 63.5 deg
     - stability
   * - VCM follower phase margin, every code (vcm_phase_margin)
     - 55 deg or more
     - 63.3 deg (ss_cold)
     - 70.4 to 70.6 deg
     - 76.8 deg (ff_hot)
     - 70.7 deg (code 0)
     - 63.2 to 78.2 deg
     - stability
   * - VCM output impedance to 4 kHz, top code, 10 pF (vcm_zout, project)
     - 3000 Ohm or less
     - 957 Ohm (ss_cold)
     - 1190 Ohm
     - 1755 Ohm (ss_hot)
     - 1178 Ohm
     - 900 to 1456 Ohm
     - stability
   * - VCM output impedance to f_k, every code, rated load each way with R1's tone current
       (vcm_zout_all, project)
     - 3000 Ohm or less
     - 213 Ohm (ss_cold, tone)
     - 227 to 1195 Ohm
     - 1763 Ohm (ss_hot, code 15)
     - 1183 Ohm (code 15)
     - 904 to 1462 Ohm
     - vcm_drive
   * - Supply current, VDD and IREF, top code (idd_top, held at tt)
     - 40 uA or less
     - 28.8 uA (ss_cold)
     - 29.4 uA
     - 30.7 uA (ff_hot)
     - 29.5 uA
     - 28.2 to 30.7 uA
     - idd
   * - Supply current at the lowest code, share of the top code (idd_low)
     - 20 % or less
     - 10.75 % (ss_cold)
     - 10.99 %
     - 13.73 % (ff_hot)
     - 11.09 %
     - 10.35 to 11.82 %
     - idd
   * - Corner error after calibration, 250 Hz, 1 kHz and 4 kHz codes (corner)
     - -6 to 6 %
     - -1.71 % (ss_hot, 4 kHz code)
     - -0.13 to 0.51 %
     - 0.51 % (tt, 250 Hz code)
     - 0.52 % (250 Hz code)
     - 0.29 to 0.75 %
     - calibration
   * - Corner error at the reset code 10000, same codes (corner_untrimmed, printed)
     - none
     - -31.8 % (ff_hot)
     - -7.26 to -6.73 %
     - 30.5 % (ss_cold)
     - -7.26 % (4 kHz code)
     - -7.39 to -7.13 %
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
     - 19.95 dB (ss_cold)
     - 19.96 dB
     - 19.97 dB (ff_hot)
     - 19.97 dB
     - 19.76 to 20.18 dB
     - top
   * - 4 kHz tone against 200 Hz, C1 trimmed by the logic (corner_path, project)
     - -3.27 to -2.76 dB
     - -3.11 dB (ss_hot)
     - -3.04 dB
     - -3.04 dB (tt)
     - -3.040 dB
     - -3.045 to -3.035 dB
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
     - -0.08 % (ff_hot, code 0)
     - -0.07 to 2.04 %
     - 2.51 % (ff_hot, code 3)
     - 1.98 % (code 2)
     - -1.40 to 5.36 %
     - model, Verilog-A model against the extracted DDA
   * - OUT's DC against VCM, every code, microphone at rest (offset, project)
     - -5 to 5 mV
     - -3.61 mV (ff_hot, code 2)
     - -0.40 to 0.62 mV
     - 4.31 mV (ss_cold, code 0)
     - 0.00 mV (code 15)
     - -19.8 to 19.8 mV, outside the row's limit (section 6.7)
     - ac
   * - Largest offset over the codes with mismatch, signed (offset_3sigma, project)
     - -30 to 30 mV at 3 sigma
     - 
     - 
     - 
     - -0.37 mV
     - -23.3 to 22.5 mV
     - ac
   * - OUT's DC, highest minus lowest over the 16 codes, trim 10000 (code_span, project)
     - 2 mV or less
     - 1.02 mV (tt)
     - 1.02 mV
     - 1.42 mV (ff_hot)
     - 3.27 mV
     - up to 8.32 mV, outside the row's limit (section 6.7)
     - step
   * - OUT's largest excursion after a one-step code change at codes 0, 7 and 14 (code_step,
       project, missed)
     - 1 mV or less
     - 1.58 mV (ss_cold, 14 to 15)
     - 2.03 to 15.85 mV
     - 17.13 mV (ff_hot, 1 to 0)
     - 15.7 mV (1 to 0)
     - 13.3 to 18.2 mV
     - step
   * - Largest 1 kHz input with THD of -40 dBc or better, top code (input_range, project)
     - 40 mVrms or more
     - 50 mVrms (ss_hot)
     - 60 mVrms
     - 65 mVrms (ff_hot)
     - 59.8 mVrms
     - 57.1 to 62.6 mVrms
     - range
   * - Input range over the input noise, top code (dynamic_range, project)
     - 80 dB or more
     - 82.7 dB (ss_hot)
     - 85.4 dB
     - 85.9 dB (ss_cold)
     - 85.4 dB
     - 85.0 to 85.8 dB
     - range
   * - Noise efficiency factor at the top code (nef_top, printed)
     - none
     - 10.02 (ss_hot)
     - 10.60
     - 10.85 (ss_cold)
     - 10.60
     - 10.41 to 10.79
     - noise
   * - Noise efficiency factor at the lowest code (nef_low, printed)
     - none
     - 8.47 (ss_hot)
     - 8.93
     - 9.54 (ff_hot)
     - 8.94
     - 8.64 to 9.25
     - noise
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

The idd_top row is judged at tt only, and its minimum and maximum are the idd bench's top-code
figures at the other corners. The mismatch record judges every row with a limit on each sample's
value, so it reports the offset row and code_span outside their limits under mismatch, and
code_step outside at every step. The mismatch of the offset is judged by offset_3sigma, whose
span lies inside its limit, and the spread of code_span under mismatch is not judged by any row
(section 6.7).

The sign-off run judges the mismatch rows on 8 samples at tt, as CI does. The table below gives
their figures.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Row
     - Limit
     - 8 samples at tt
   * - thd_mismatch, worst sample
     - -50 dBc or less
     - -72.1 dBc
   * - gain_mismatch, worst sample
     - 19.5 to 20.5 dB
     - 19.84 dB
   * - gain_low_3sigma, gain_high_3sigma
     - 19.5 to 20.5 dB
     - 19.70 to 20.21 dB
   * - corner_mismatch, worst sample
     - -6 to 6 %
     - 0.56 %
   * - corner_3sigma_250hz, _1000hz, _4000hz
     - -6 to 6 %
     - -0.25 to 0.62 %
   * - comparator_offset
     - -6.6 to 6.6 mV
     - -3.52 to 4.14 mV
   * - offset_3sigma
     - -30 to 30 mV
     - -28.7 to 26.5 mV

The same run prints the figures below, which no row limits.

.. list-table::
   :header-rows: 1
   :widths: 44 28 28

   * - Figure
     - Range over the four corners
     - Bench
   * - Trim code found by the search
     - 13 (tt), 29 (ss_cold), 5 (ss_hot), 3 (ff_hot), and 13 in all 30 mismatch samples
     - calibration, top
   * - Output offset, OUT against VCM, over the 16 codes
     - -0.40 to 0.62 mV (tt), 3.06 to 4.31 mV (ss_cold), -2.16 to -0.91 mV (ss_hot), -3.61 to
       -2.23 mV (ff_hot)
     - ac
   * - Supply rejection at 217 Hz, lowest code and top code
     - 43.0 to 45.1 dB and 53.0 to 66.8 dB
     - ac
   * - Supply rejection at 1 kHz, lowest code and top code
     - 38.6 to 41.0 dB and 50.7 to 54.3 dB
     - ac
   * - Loop crossover, every code
     - 61 kHz (ss_hot) to 1.31 MHz (ss_cold)
     - stability
   * - VCM peak swing with the two tones of the top bench
     - 0.53 to 0.65 mV
     - top
   * - OUT within 1 mV after B steps from the top code to the lowest (settle_down)
     - 3.04 ms (ss_cold) to 5.91 ms (ff_hot), 4.41 ms at tt
     - settle
   * - OUT within 1 mV after B steps from the lowest code to the top (settle_up)
     - 0.22 ms (ss_cold) to 0.43 ms (ff_hot), 0.31 ms at tt
     - settle
   * - Tails' V_SD at the top code
     - 0.208 V (ss_cold) to 0.756 V (ff_hot)
     - ac
   * - Pairs' V_SD at the top code
     - 0.459 V (ss_hot) to 0.634 V (ss_cold)
     - ac
   * - Stage 2 load's V_SD at the top code
     - 0.860 V (ss_cold) to 1.059 V (ff_hot)
     - ac
   * - OUT's lowest and highest level at the input range
     - 0.029 V (ss_cold) to 0.078 V (ss_hot), and VDD - 0.18 V (ss_hot) to VDD - 0.11 V (ss_cold)
     - range

``make crossings`` (doc/runs/crossings.txt) ran the block benches and the ac, stability, thd,
calibration, strongarm, step, range and vcm_drive benches at three corner crossings, with the
same netlists. Its record names commit a8f7c2a with uncommitted changes in the work tree. Every
row held at the three crossings but code_step, as the table below shows.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure (row)
     - ff, 85 C, 1.62 V, res and cap high
     - ff, -20 C, 1.62 V, res and cap low
     - ss, -20 C, 1.62 V, res and cap high
   * - Phase margin, least (phase_margin)
     - 63.3 deg
     - 62.8 deg
     - 66.0 deg
   * - VCM output impedance, highest (vcm_zout, vcm_zout_all)
     - 1787, 1794 Ohm
     - 905, 908 Ohm
     - 1176, 1181 Ohm
   * - Corner error after calibration (corner)
     - -1.45 to -0.64 %
     - 0.23 to 0.67 %
     - 0.84 to 1.32 %
   * - THD at the top code (thd)
     - -90.2 dBc
     - -84.4 dBc
     - -91.4 dBc
   * - Output offset over the codes (offset) and its span (code_span)
     - -3.77 to -2.05 mV, 1.77 mV
     - 2.09 to 3.48 mV, 1.39 mV
     - -2.32 to -1.20 mV, 1.14 mV
   * - Largest excursion after a one-step code change (code_step, missed)
     - 18.6 mV
     - 15.5 mV
     - 14.1 mV
   * - Input range and dynamic range (input_range, dynamic_range)
     - 50 mVrms, 82.6 dB
     - 55 mVrms, 85.7 dB
     - 55 mVrms, 85.8 dB
   * - Tails' and pairs' V_SD at the top code
     - 0.564, 0.313 V
     - 0.369, 0.508 V
     - 0.208, 0.613 V
   * - Supply rejection at 217 Hz, top code and lowest code
     - 47.1, 42.8 dB
     - 55.6, 44.9 dB
     - 53.4, 44.1 dB

The plots below are generated by ``make plots`` (scripts/plots.tcl) from the records of the same
sign-off run: the ac and noise benches at tt, the calibration bench at each corner, and the supply
current that the ac bench prints at each code's operating point (the signal path with IREF, whose
top-code figure at tt, 29.43 uA, is the idd bench's).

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
the search starts two CLK cycles after the first CLK edge that samples it. Each of the five bits,
MSB first, takes 10 cycles: one discharges the replica capacitor with the trial bit set, eight
charge it through one R2 leg (T = 80 us), the StrongARM strobes on the eighth edge, and the bit is
kept or cleared on the next. One more cycle loads TRIM and raises CAL_DONE. The table below gives
the timing.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Step
     - CLK cycles
     - Time at 100 kHz
   * - First CLK edge after the release to the first discharge
     - 2
     - 20 us
   * - One bit (discharge, charge, strobe, decide)
     - 10
     - 100 us
   * - Load TRIM, raise CAL_DONE
     - 1
     - 10 us
   * - First CLK edge after the release to CAL_DONE
     - 53
     - 0.530 ms

The calibration bench takes cal_time (0.535 ms at every corner) from RST_N's crossing of half VDD
after its kit buffer to CAL_DONE's, and it releases RST_N 5 us before a CLK edge, so cal_time
holds those 5 us and about 1 ns of buffer and logic delay on top of the 53 cycles. In use the wait
for the first edge lies between zero and one CLK period.

The comparison is V_c(T) = VDD (1 - exp(-T/tau_rep)) against r x VDD with r = 121/181, so it does
not depend on VDD while VDD holds still. It does depend on T, which is eight CLK periods: the
search sets tau_rep, and the corner, in proportion to the clock period, so a clock 1 % slow puts
the corner 1 % low. This follows from the comparison's equation and is not simulated here.
TRIM keeps the reset code 10000 until the search ends, so C1 never sees trial codes.

6. Application notes
--------------------

6.1 IREF
~~~~~~~~

The signal path's bias currents are multiples of IREF: the idac gives the DDA's tails and stage 2
(k + 1) units through the slewed VBP. The VCM follower takes a fixed bias from IREF, which does not
follow the code. The gain is a ratio of resistors and of the two pairs' transconductances and does
not follow IREF, but the noise, the GBW, the phase margin and the output offset were signed off at
100 nA only. The offset in particular depends on I x R_s in the mirror, which moves with IREF
(section 6.7).

6.2 CLK
~~~~~~~

CLK is needed only from the release of RST_N to CAL_DONE (53 cycles after the first edge, 0.535 ms
in the benches). It may stop once CAL_DONE is high, as the whole-circuit bench does after 80
cycles. Its period sets the charge time of the replica (section 5), so its frequency tolerance
enters the corner error one to one.

6.3 Reset and recalibration
~~~~~~~~~~~~~~~~~~~~~~~~~~~

RST_N acts on its level. With RST_N low, TRIM reads 10000 and CAL_DONE is low, from the first
moment of simulation, also with no clock edge (reset test of the sar bench). A new search starts
at each release. While RST_N is low and until the new search ends, C1 runs at the reset code,
whose corner error reaches -31.8 to 30.5 % over the corners (corner_untrimmed). Holding the old
code through a recalibration needs the power-on reset and the recalibration input of EURAMP
architecture, section 10.7, which are not built yet.

RST_N must be released only once VDD has settled. The comparison is ratiometric only while VDD
holds still, and a search under a rising supply ends low. ``make ramp`` (doc/runs/ramp.txt) ran the
calibration chain alone (replica, comparator and logic, as schematics) on commit f283225. This
release does not change those blocks, so the record stands. The search ran with VDD 10 % low at
reset release and rising linearly to its final value at CAL_DONE, and with VDD 5 % low and
settling with a 0.2 ms time constant, at tt, at ss_cold and at ff_hot. Every search still found
the code of a search on a settled supply, but the linear ramp moved the result by -0.14 to
-0.44 LSB and left the last decision at ss_cold on the boundary between codes 29 and 28. The
settling supply moved it by -0.02 to -0.05 LSB. A steeper or longer ramp, which moves the result
further, was not simulated.

6.4 Trim drift
~~~~~~~~~~~~~~

The corner error of the calibration bench, within 6 % over process, supply and temperature,
holds at the temperature of the calibration. The trim then holds while res_high_po (about
0.05 %/K) and the loop-gain term move with temperature. ``make drift`` (doc/runs/drift.txt, commit
283c168, extracted DDA) trimmed at -20 C and measured at 85 C, and the reverse, at tt, at the slow
end (1.62 V, res and cap low) and at the fast end (1.98 V, res and cap high). The corner moved by
5.32 to 5.92 points over the 105 K, and the worst error was -6.24 % (slow end, trimmed at -20 C,
4 kHz code, measured at 85 C). A new search at the measuring temperature brought every case back
within -1.41 to 1.49 %.

The recalibration window follows from the record. The worst drift is 5.92 points over 105 K, or
0.056 points per kelvin, and the worst error right after a search is 1.49 %, which leaves
6 - 1.49 = 4.51 points, so the window is 4.51 / 0.056 = 80 K. A part that sees more than 80 K
after its calibration should be recalibrated by a reset pulse.

6.5 No clock
~~~~~~~~~~~~

Without CLK the search never starts. TRIM holds 10000 and CAL_DONE stays low (noclock bench, whole
circuit from the supply ramp, every corner), and the amplifier works untrimmed at the corner
errors of corner_untrimmed.

6.6 Code changes
~~~~~~~~~~~~~~~~

B may change at any time after calibration, and TRIM does not depend on the code. The bias
follows a change over some 50 us through VBP's filter, while R_s, R1 and R2 switch at once, so
every code change still puts a click on OUT. The step bench changes the code by one step, up and
back, at codes 0, 7 and 14 under no signal with the trim at 10000, and measures OUT's largest
excursion from its settled value (row code_step, 1 mV or less, missed) and the time until OUT
stays within 0.1 mV. The table below gives both.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Step
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - 0 to 1
     - 11.5 mV, 1.22 ms
     - 10.6 mV, 0.87 ms
     - 12.4 mV, 1.63 ms
     - 12.9 mV, 1.75 ms
   * - 1 to 0
     - 15.8 mV, 1.85 ms
     - 14.6 mV, 1.30 ms
     - 16.6 mV, 2.54 ms
     - 17.1 mV, 2.71 ms
   * - 7 to 8
     - 2.5 mV, 0.31 ms
     - 2.2 mV, 0.22 ms
     - 2.7 mV, 0.40 ms
     - 3.0 mV, 0.43 ms
   * - 8 to 7
     - 2.7 mV, 0.32 ms
     - 2.4 mV, 0.23 ms
     - 2.8 mV, 0.42 ms
     - 3.2 mV, 0.45 ms
   * - 14 to 15
     - 2.0 mV, 0.21 ms
     - 1.6 mV, 0.15 ms
     - 2.2 mV, 0.27 ms
     - 2.7 mV, 0.29 ms
   * - 15 to 14
     - 2.0 mV, 0.21 ms
     - 1.6 mV, 0.15 ms
     - 2.1 mV, 0.27 ms
     - 2.5 mV, 0.29 ms

The click is largest at the lowest codes, where one step doubles or halves the bias. Under
mismatch the 1 to 0 step gives 13.3 to 18.2 mV at 3 sigma (30 samples at tt), and the crossing at
ff, 85 C, 1.62 V gives 18.6 mV. After a step of every bit at once, OUT is within 1 mV of its final
value after 3.0 to 5.9 ms from the top code to the lowest (settle_down) and 0.22 to 0.43 ms back
to the top (settle_up). The settle bench steps all 15 bits through kit buffers with the trim at
10000, and OUT moves by 0.76 to 0.94 V on the step down and by about 23 mV on the step up before
it settles. A system that changes the code while it listens should mute or ignore OUT for 3 ms
after a one-step change and for 6 ms after a large one.

6.7 Supply rejection and output offset
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

OUT against VCM rejects supply ripple by 43.0 dB or more at 217 Hz and 38.6 dB or more at 1 kHz
at the lowest code, and by 53.0 dB or more at 217 Hz and 50.7 dB or more at 1 kHz at the top code,
over the four corners. At the crossing of ff, 85 C and 1.62 V the top code's figure at 217 Hz
falls to 47.1 dB. No row judges the supply rejection.

OUT's DC against VCM lies within -3.61 to 4.31 mV at every code and corner (row offset) and moves
by 1.02 to 1.42 mV over the 16 codes (row code_span). The spread between corners follows the
resistor corner, because IREF is fixed while the res_high_po sheet moves I x R_s (doc/notes,
dda-offset-with-code). Mismatch adds far more than that. The table below gives the 30-sample
spread at tt of each code's offset (doc/runs/mismatch.txt).

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 40

   * - Code
     - Mean
     - Sigma
     - Mean -/+ 3 sigma
   * - 0
     - 0.43 mV
     - 6.05 mV
     - -17.7 to 18.6 mV
   * - 1
     - -0.30 mV
     - 6.16 mV
     - -18.8 to 18.2 mV
   * - 2
     - -0.52 mV
     - 6.05 mV
     - -18.7 to 17.6 mV
   * - 3
     - -0.63 mV
     - 5.98 mV
     - -18.6 to 17.3 mV
   * - 4
     - -0.66 mV
     - 5.98 mV
     - -18.6 to 17.3 mV
   * - 5
     - -0.60 mV
     - 5.95 mV
     - -18.5 to 17.3 mV
   * - 6
     - -0.54 mV
     - 5.95 mV
     - -18.4 to 17.3 mV
   * - 7
     - -0.47 mV
     - 5.98 mV
     - -18.4 to 17.5 mV
   * - 8
     - -0.43 mV
     - 6.02 mV
     - -18.5 to 17.6 mV
   * - 9
     - -0.38 mV
     - 6.08 mV
     - -18.6 to 17.9 mV
   * - 10
     - -0.30 mV
     - 6.23 mV
     - -19.0 to 18.4 mV
   * - 11
     - -0.29 mV
     - 6.27 mV
     - -19.1 to 18.5 mV
   * - 12
     - -0.21 mV
     - 6.33 mV
     - -19.2 to 18.8 mV
   * - 13
     - -0.09 mV
     - 6.44 mV
     - -19.4 to 19.2 mV
   * - 14
     - -0.06 mV
     - 6.53 mV
     - -19.7 to 19.5 mV
   * - 15
     - 0.00 mV
     - 6.60 mV
     - -19.8 to 19.8 mV

The offset row holds -5 to 5 mV without mismatch only. With mismatch each code's span runs well
outside it, and the mismatch record reports it so. The project's limit for the mismatch is
offset_3sigma, -30 to 30 mV at 3 sigma on the offset of the code farthest from VCM, which the 30
samples meet with -23.3 to 22.5 mV (the 8 samples of CI with -28.7 to 26.5 mV). The offset of one
part moves little with the code, but not as little as code_span's 2 mV: over the 30 samples the
span over the codes averages 3.27 mV with a sigma of 1.68 mV, and its largest sample is 8.24 mV.
No row judges code_span under mismatch. A following stage should be AC-coupled or take its
reference from VCM with 30 mV of offset in its budget, the limit of offset_3sigma.

6.8 Load on VCM
~~~~~~~~~~~~~~~

VCM is rated for 10 pF and up to 1 uA drawn or sunk by the next stage, on top of R1's signal
current, which reaches 1.17 to 1.77 uA peak at the top code with 45 mVrms in (vcm_drive, four
corners). The
follower's output stage is class AB with a fixed quiescent current, so it delivers these currents
at every code. The vcm_drive bench loads VCM with 10 pF and 1 uA in each direction, adds R1's tone
current at its crest and trough, and takes the highest output impedance up to each code's f_k:
213 to 1763 Ohm over every code and corner, the highest at the top code at ss_hot (row
vcm_zout_all, 3000 Ohm or less). The follower's phase margin is 63.3 deg or more with 10 pF. In
the block bench of ``make crossings`` VCM stayed within -1.32 to 0.76 mV of 7/15 of VDD with
loads up to 2.43 uA either way (1 uA and R1's peak at tt) at the three crossings. A larger
load, a resistive load or a load above 10 pF was not simulated.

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
code. The table below gives the parameters it found in the sign-off run of section 4.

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
     - 577 kOhm
     - 812 kOhm
     - 868 kOhm
   * - c1_fixed, c1_lsb
     - 63.8, 2.66 pF
     - 55.9, 2.33 pF
     - 72.2, 3.01 pF
     - 72.2, 3.01 pF
   * - GBW at 1 and 16 units
     - 91.3 kHz, 1.14 MHz
     - 107 kHz, 1.43 MHz
     - 75.2 kHz, 0.95 MHz
     - 75.6 kHz, 0.92 MHz
   * - a0 at 1 and 16 units
     - 16,300, 22,900
     - 14,200, 21,100
     - 16,200, 20,500
     - 17,300, 23,900
   * - White noise at 1 and 16 units
     - 122, 39.8 nV/rtHz
     - 108, 34.1 nV/rtHz
     - 142, 45.5 nV/rtHz
     - 142, 46.6 nV/rtHz
   * - 1/f noise at 1 Hz, 1 and 16 units
     - 0.653, 0.642 uV/rtHz
     - 0.682, 0.639 uV/rtHz
     - 0.657, 0.660 uV/rtHz
     - 0.653, 0.648 uV/rtHz

The model's built-in parameter values are not those of any corner, so an instance takes the
values of this table for its corner.

Against the transistors the model's integrated noise lies within -0.08 to 2.51 % at every code
and corner (row model_noise), its corner within -0.29 to -0.05 % and its passband gain within
0.007 dB. The largest errors sit at codes 2 to 4 at every corner, where the model is the noisier
of the two. The planted fault tests/faults/idac_leg_bit.patch, which wires idac leg 15 to bt0 so
the bias runs one unit high at codes 1 to 14, moves the model's error up to 13.4 % (ss_cold,
7 of the 64 values outside the limits) and is caught by model_noise in the faults check of the
same run, which caught all four of its planted faults.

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
are interdigitated by drain-sharing finger pairs (ABBA) in two rows of three wells with dummies at
the row ends, pair 2 in the inner well between the two wells of pair 1, so that every side's
centroid is the block's centre. The tails share one common-centroid row, and the mirror is split
into halves in common centroid with dummies. Every ring is strapped in metal1 over its length and
tied on every side, a VSS p-tap ring surrounds the pair wells, VDD arrives on a 3 um metal4 rail
and VSS on wide straps. The tails, the mirror, stage 2 and its loads and Rz share one row below
the pairs, and Cc stands beside them. The core measures 392.15 x 61.79 um (24,229 um2).

Its configuration signoff/dda.toml ends SIGNOFF PASS (``signoff run signoff/dda.toml -j 2`` on
commit bf8cf25, extracted). The layout scripts and the DDA's schematic are the same at commit
fa369c9, whose sign-off run (section 4) simulates this core's extraction. The rules run on the
core are the kit's KLayout DRC deck and Magic's full DRC rules, both with no error, and LVS with
netgen, which matches and catches the planted fault tests/faults/pair2_well_on_s1.patch. Neither
antenna nor density rules are checked on the core (``signoff help drawn`` lists antennas as not
checked). The configuration's row holds the DDA's own input noise at 1 kHz with the top code's
bias to 65 nV/rtHz or less: 44.36 (tt), 39.08 (ss_cold) and 50.80 nV/rtHz (ff_hot) in the same
run.

The record doc/runs/dda_layout.txt (``make layout-record``) is taken from the extracted netlist
and the drawing log. Each of the 18 rings has a metal1 contact at most 0.5 um from the next, from
38 contacts on stage 2's ring to 1800 on the outer ring. The table below gives the wiring
capacitance imbalance of each matched pair of nets.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Nets
     - Wiring capacitance
     - Imbalance
   * - INP, INN
     - 229.07, 228.39 fF
     - 0.30 %
   * - FB, VCM
     - 215.70, 215.26 fF
     - 0.20 %
   * - x, y (x carries the mirror's gates)
     - 171.57, 161.69 fF
     - 5.92 %
   * - s1, s2 (s1 spans two wells)
     - 874.43, 804.22 fF
     - 8.37 %

.. figure:: figures/dda_layout.png

   The drawn DDA core (make layout-picture).

10. What is not signed off
--------------------------

The items below are not covered by the sign-off of this release.

- The project row code_step is missed: OUT moves by up to 17.1 mV after a one-step code change
  (ff_hot, 1 to 0) against 1 mV, 18.6 mV at the crossing of ff, 85 C and 1.62 V (section 6.6).
  It stands in the pending list.
- The sign-off run of section 4 ended SIGNOFF FAIL, on code_step and on five entries of its
  pending list that the run met. No run on the updated pending list is recorded here.
- A reset pulse returns TRIM to 10000 until the new search ends (section 6.3).
- The power-on reset, the CAL input and the power-down input of EURAMP architecture, sections
  10.1 and 10.7, are not built, and their rows do not exist yet.
- The DDA core measures 24,229 um2 (extracted) against the 0.022 mm2 of EURAMP architecture,
  section 10.8. Its pair block alone is 324 um long.
- Only the DDA is drawn. Every other block is a schematic with estimated wire loads, and the
  extraction is capacitance only. Neither antenna nor density rules are checked on the core.
- The noise of the clocked parts (StrongARM, logic) is not simulated, because ngspice has no
  periodic noise analysis. They are idle outside calibration.
- The mismatch rows in CI take 8 samples at tt. The 30 samples of section 4 come from a run outside
  CI, and no mismatch run was made at the other corners. Under mismatch each code's offset and
  the span over the codes exceed the limits of the rows offset and code_span, which judge the
  corners without mismatch (section 6.7).
- The supply rejection is printed, not judged.
- The crossing record names a commit with uncommitted changes in the work tree (section 4).
- The clock's frequency tolerance and a search on a moving supply (sections 5 and 6.3) are not
  part of any row. The searches on a moving supply ran without mismatch and only on the ramps of
  section 6.3.
- The flow's timing uses the kit's fast Liberty at 1.95 V, below the 1.98 V corner, and one RC
  corner. The flow's own LVS was not run, because it fails as installed.
- The Verilog-A model is compared with the transistors on integrated noise only. Its gain and
  corner agreement are printed.
