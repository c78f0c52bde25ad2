# EURAMP

EURAMP is a bandwidth-adaptive microphone preamplifier hard macro on SKY130 (sky130A, 1.8 V
devices). A two-stage differential difference amplifier (DDA) runs in a non-inverting gain of 10.
A 15-bit thermometer code B[14:0] selects one of 16 bandwidths from 250 Hz to 4 kHz and moves R1,
R2 and the amplifier bias together, so the integrated input noise stays at 6 uVrms or less while
the supply current falls with the bandwidth. At reset release a 5-bit successive-approximation
search trims C1 against a replica RC, so the -3 dB corner lands within 6 % of its target.

In this release the DDA core is drawn (layout/dda.tcl) and every transistor row simulates its
extraction, capacitance only. The other blocks are transistor schematics with estimated wire
loads, and the trim logic is SystemVerilog with its own Icarus benches and a routed OpenROAD
flow. A Verilog-A model (model/euramp.va) covers the amplifier at any code and meets the
transistors' noise within 10 %. The datasheet is doc/datasheet.rst.

## 1. Block diagram

The signal path, the bias and the calibration chain are wired as shown below. Setting k is the
number of ones in B, and its target corner is 250 Hz x (k + 1).

```
 IREF -->[ idac ]--VBP--> dda tails, stage 2, VCM follower   (all scale with k + 1)
 B[14:0] -->[ codebuf ]--b, bb--> idac, R1 rdac, R2 rdac

            +------------------- R2 rdac (9 units a leg) ----+
            +------------------- c1trim ---------------------+
 INP ---->[      dda       ]---------------------------------+---> OUT
 INN ---->[ pair 1  pair 2 ]<-- FB ---- R1 rdac (1 unit) --- VCM <--[ vcm: divider + follower ]

 CLK, RST_N -->[ trim_sar ]--s[4:0], chg, dis, en--> replica RC --VC, VTH--> strongarm --cmp--+
                    |    ^-------------------------------------------------------------------+
                    +--> TRIM[4:0] to c1trim, CAL_DONE
```

Each block is one subcircuit under `cells/`, and the logic is `rtl/trim_sar.sv`. The table below
lists them.

| Block | File | Contents |
|---|---|---|
| dda | cells/dda.spice, layout/dda.tcl | Two pfet pairs (w=100 l=4, four a side) with separate tails of 16 idac units each in series pairs, degenerated nfet mirror, nfet stage 2, Miller Cc with nulling resistor. Drawn with both pairs and both tails in common centroid |
| rdac | cells/rdac.spice | 16 res_high_po legs, 15 switched by transmission gates at the VCM end |
| c1trim | cells/c1trim.spice | 216 fixed MIM unit cells and weights of 9 to 144 cells, off weights shorted to OUT |
| idac | cells/idac.spice | IREF diode and 16 unit mirror legs into the VBP diode |
| codebuf | cells/codebuf.spice | 15 inverter pairs giving b and bb |
| vcm | cells/vcm.spice, cells/vcmbuf.spice | Divider to VDD/4, two-stage follower biased from VBP with a low-threshold nfet mirror, 50 pF |
| replica | cells/replica.spice | One R2 leg charging C1's array at 1/9 scale, VC port matched to VTH's decoupling, threshold divider at 121/181 of VDD |
| strongarm | cells/strongarm.spice | Clocked comparator with a weak tail, a 16 um2 input pair and an SR latch |
| trim_sar | rtl/trim_sar.sv | 5-bit search, 10 clock cycles a bit, TRIM loaded when the search ends |
| preamp, calib, euramp | cells/preamp.spice, cells/calib.spice, cells/euramp.spice | Levels above the leaves, with the logic in d_cosim through kit buffers |

## 2. Results

Every figure in the table below comes from `signoff run signoff/euramp.toml` inside `.ci/run` on a
clean clone of this release (2026-12-23). The DDA is its extracted layout (capacitance only) and
every other block is its schematic with estimated wire loads and junction areas (signoff's status
words "on the schematic" cover such a mixed netlist). Each row gives the worst value over the four
corners (tt, ss_cold, ss_hot, ff_hot), or over eight mismatch samples at tt, and where it was
found. The last line of that run is SIGNOFF PASS.

| Row | Limit | Worst | Where | Bench |
|---|---|---|---|---|
| noise | 6 uVrms or less | 4.18 uVrms | ff_hot | noise |
| noise_stretch (stretch) | 4 uVrms or less | 4.18 uVrms, missed | ff_hot | noise |
| thd | -50 dBc or less | -67.4 dBc | ff_hot | thd |
| thd_mismatch | -50 dBc or less | -60.9 dBc | tt, sample 2 | thd |
| gain | 19.5 to 20.5 dB | 19.92 dB | ff_hot | ac |
| gain_mismatch | 19.5 to 20.5 dB | 19.79 dB | tt, sample 8 | ac |
| gain_low_3sigma, gain_high_3sigma (project rows) | 19.5 to 20.5 dB | 19.65 to 20.16 dB | tt, 8 samples | ac |
| phase_margin | 55 deg or more | 66.6 deg | ss_cold | stability |
| vcm_phase_margin | 55 deg or more | 68.3 deg | ss_cold | stability |
| vcm_zout (project row) | 3000 Ohm or less | 1268 Ohm | ss_hot | stability |
| idd_top | 40 uA or less | 32.1 uA | tt | idd |
| idd_low | 20 % or less | 9.4 % | ff_hot | idd |
| corner | -6 to 6 % | -1.55 % | ss_hot | calibration |
| corner_mismatch | -6 to 6 % | 1.00 % | tt, sample 5 | calibration |
| corner_3sigma_250hz, _1000hz, _4000hz (project rows) | -6 to 6 % | -0.15 to 1.13 % | tt, 8 samples | calibration |
| corner_untrimmed (printed) | none | -31.6 to 30.9 % | ff_hot, ss_cold | calibration |
| cal_time | 1.5 ms or less | 0.535 ms | every corner | calibration |
| comparator_offset (project row) | -6.6 to 6.6 mV | -3.52 to 4.14 mV | tt, 8 samples | strongarm |
| main_tt | 19.5 to 20.5 dB | 19.97 dB | tt | top |
| main | 19.5 to 20.5 dB | 19.95 dB | ff_hot | top |
| corner_path (project row) | -3.27 to -2.76 dB | -3.10 dB | ss_hot | top |
| noclock_trim, noclock_done (project rows) | 10000 and low | 10000 and low | every corner | noclock |
| model_noise | -10 to 10 % | 5.20 % | ff_hot | model |
| logic_bench | 0 | 0 failures | one run, RTL | sar |
| logic_reset | 0 | 0 unknown outputs | one run, RTL | sar |
| flow_violations | 0 | 0 | routed trim_sar | flow |
| flow_setup | 0 ns or more | 9.981 ns | fast Liberty | flow |
| flow_hold | 0 ns or more | 0.113 ns | fast Liberty | flow |
| settle_down, settle_up (printed) | none | 1.89 ms and 0.088 ms | ff_hot, ss_hot | settle |

A project row with a statistic holds mean plus and minus three standard deviations of the eight
samples, and the table gives that span. The model row compares the Verilog-A model, with its
parameters from block runs at the same corner, against the transistors' integrated noise at
every code. The datasheet gives minimum, typical and maximum of every row over the corners, the
30-sample mismatch spread of `make mismatch`, and the figures that no row limits.

The drawn core has a configuration of its own, `signoff/dda.toml` (kind analog, corners tt,
ss_cold and ff_hot). The same CI run ended it SIGNOFF PASS: zero DRC errors in the kit's KLayout
deck and in Magic's full rules, an LVS match, an area of 22,323 um2, and an input-referred noise
density of the DDA alone at 1 kHz with the top code's bias of 47.96 to 57.68 nV/rtHz (ff_hot)
against 65 nV/rtHz, the amplifier's share of the noise budget. The picture below is generated by
`make layout-picture`.

![DDA core layout](doc/figures/dda_layout.png)

The whole CI run (`.ci/run` on a clean clone of commit 79def11, 8 cores) took 13 min 6 s, of which
`make test` took 783 s. Its spec/values.csv equals, value for value, that of the sign-off run from
which the datasheet's plots were drawn. `signoff run --release`, run once afterwards on the same
clone, ended SIGNOFF PASS for both configurations (signoff/dda.toml and signoff/euramp.toml).

Four targets outside CI judge mismatch, the corner crossings, the trim's drift and a search on a
moving supply, and write generated records in doc/runs/ (2026-12-23, commit f283225, which holds
the same circuits and benches as this release). Their figures are in the datasheet.

- `make mismatch` runs 30 fixed-seed samples at tt of every bench with a row, extracted DDA.
  Every row holds at mean plus and minus 3 sigma: gain 19.66 to 20.22 dB, noise 4.06 uVrms or
  less, phase margin 66.8 deg or more, corner error -0.20 to 1.16 %, StrongARM offset -3.70 to
  4.17 mV, whole-circuit gain 19.73 to 20.22 dB, model against transistors -4.85 to 5.19 %. THD
  spreads far from normally (mean -73.5 dBc, sigma 7.4 dB), and its worst sample is -60.4 dBc.
- `make crossings` runs the block benches and the ac, stability, thd, calibration and strongarm
  benches at ff, 85 C, 1.62 V, res and cap high; at ff, -20 C, 1.62 V, res and cap low; and at ss,
  -20 C, 1.62 V, res and cap high, extracted DDA. Every row held at all three: phase margin
  66.8 deg or more, VCM output impedance 1321 Ohm or less, tails' V_SD 0.178 V or more, corner
  error -1.09 to 1.60 %, THD -68.6 dBc or less.
- `make drift` trims at -20 C and measures the corners at 85 C, and the reverse, at tt and at
  both process ends, extracted DDA. The corner moves by 5.1 to 5.9 points over the 105 K, and the
  worst error is -6.13 % (ss, 1.62 V, trimmed at -20 C, 4 kHz code, measured at 85 C). A new
  search at the measuring temperature gives -1.02 to 1.81 %.
- `make ramp` runs the search with VDD still rising through it (10 % low at reset release and
  linear to CAL_DONE, or 5 % low and settling with 0.2 ms) at tt, ss_cold and ff_hot, on the
  calibration chain's schematics. No code changed, but the linear ramp moved the result by up to
  -0.44 LSB and left one decision on a tie.

Five faults are planted, each as a patch on a copy of the project, and all five were caught in
the same CI run. The table below lists them.

| Patch | Slip | Check that catches it |
|---|---|---|
| tests/faults/r2_leg_units.patch | R2 legs of 8 unit resistors instead of 9 | gain (ac) |
| tests/faults/trim_bit_order.patch | TRIM[4:0] wired to c1trim in reverse bit order | corner_path (top) |
| tests/faults/idac_leg_bit.patch | The switch of idac leg 15 driven by bt0 instead of bt14 | model_noise (model) |
| tests/faults/sar_cmp_polarity.patch | Comparator polarity read inverted in trim_sar | logic_bench (sar) |
| tests/faults/pair2_well_on_s1.patch | Pair 2's n-well tied to pair 1's source in the layout | lvs (signoff/dda.toml) |

The top bench stops CLK after 80 cycles, once the search has ended, so that its tone window is
free of clock edges and the run stays short. The idd bench keeps the clock running.

## 3. Ports

The macro's ports are listed below.

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| INP, INN | input | Microphone through 2.2 kOhm into INP, return to VCM at INN |
| OUT | output | Amplified signal against VCM, 5 pF load |
| VCM | output | Buffered reference at VDD/4 |
| IREF | input | 100 nA into the pin |
| B0 to B14 | input | Bandwidth code, setting = popcount(B) |
| CLK | input | 100 kHz calibration clock |
| RST_N | input | Active-low reset, calibration starts at its release |
| CAL_DONE | output | High once the trim is loaded |
| TRIM0 to TRIM4 | output | C1 trim code |

## 4. Use

Two commands set up and run everything on a fresh machine of the project's kind. The first builds
the logic, the model and the DDA's layout and runs the whole-circuit bench at tt, from the supply
ramp through calibration to the amplified tones, and prints its figures. The second builds
everything from source, runs the project's own tests and runs `signoff run` on each configuration
in `signoff/`.

```
make sim
make test
```

The project needs these tools on the path: `signoff` (the sign-off command), ngspice 45 with
XSPICE d_cosim, OpenVAF, Icarus Verilog 13, Yosys with `read_slang`, OpenROAD with the
OpenROAD-flow-scripts under `$FLOW_HOME`, Magic, Netgen, KLayout, gnuplot, tclsh 8.6 and make,
with the sky130A kit under `$PDK_ROOT`. The layout picture needs KLayout's Python module
(`$PYTHON_EXE`). `.ci/run` installs the Debian packages that it calls (gnuplot-nox among them)
and runs `make test` with an empty home folder.

`signoff` is the project's sign-off. Its last line is the verdict, and only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed is on the pending list `signoff/pending`,
which `make test` prints.

More targets serve design work outside CI. The table below lists them. Each record is written
to build/ first and replaces the one in doc/runs only when every simulation of its run has ended
and the record is complete, so an interrupted run leaves the committed record alone.

| Target | Does |
|---|---|
| make layout | Draws the DDA core with Magic into build/layout/dda.gds |
| make layout-picture | Renders doc/figures/dda_layout.png from that layout |
| make model | Compiles model/euramp.va with OpenVAF into build/model/euramp.osdi |
| make flow | Runs the flow bench (trim_sar through the stock OpenROAD flow) alone |
| make plots | Draws the datasheet's plots in doc/figures from the records of the last signoff run |
| make mismatch | 30 mismatch samples at tt (SAMPLES and JOBS may be set), record in doc/runs/mismatch.txt |
| make crossings | Shortest benches and the block benches at the three corner crossings, record in doc/runs/crossings.txt |
| make drift | Trim at one temperature end and corners at the other, six corners, record in doc/runs/drift.txt |
| make ramp | The trim search with the supply settled and with it still moving, record in doc/runs/ramp.txt |

## 5. Open items

Every figure that is not met stands in `signoff/pending`, a row each. The list below names them.

- The stretch row noise_stretch is missed (4.18 uVrms at ff_hot against 4 uVrms, extracted DDA).
  It gates nothing.
- A reset pulse returns TRIM to 10000 until the new search ends. Holding C1's code through a
  recalibration needs a power-on reset, which the port list does not have.
- The project rows of the second signal path (EURAMP architecture, sections 10.2, 10.3 and 10.5)
  are not met by this circuit. Their worst figures, extracted DDA, are code_span 14.07 mV (ff_hot,
  step bench), code_step 25.59 mV (ss_hot, step bench), input_range 25 mVrms (ss_hot and ss_cold,
  range bench), dynamic_range 75.8 dB (ss_hot, range bench), offset -16.39 mV (ff_hot, ac bench run
  at tt, ss_hot and ff_hot) and offset_3sigma -43.37 mV (8 samples at tt, ac bench). The step and
  range benches ran at all four corners. Each figure was
  made by `signoff sim signoff/euramp.toml BENCH --corner CORNER --samples 0` (8 samples for
  offset_3sigma). The rows nef_top and nef_low are printed only.

The systematic output offset grows with the bias to -16.4 mV at the top code (ff_hot). It follows
the mirror's I x R_s, which no fixed stage-2 size cancels at every code. The row offset judges it.
The datasheet's last section lists what else the sign-off does not cover.

## 6. Repository

| Folder | Contents |
|---|---|
| cells | One SPICE subcircuit a block |
| layout | Magic Tcl script of the DDA core, its make rules and the picture script |
| rtl | Trim search logic and its make rules |
| model | Verilog-A model of the preamplifier and its make rules |
| flow | Configuration, constraints and scripts of the stock OpenROAD flow for trim_sar |
| benches | ngspice testbenches, the Icarus testbenches of the logic (benches/sar) and the Tcl scripts that run them or read their records |
| scripts | measure.tcl, the project's measurements (THD, tone level, noise integration, -3 dB corner, loop gain and phase margin, noise fit, gain-bandwidth, settling, input range, NEF), deck.tcl, the deck assembly of the command benches, statistics.tcl and the record generators of the runs outside CI, and plots.tcl, the datasheet's plots |
| signoff | Sign-off configurations (euramp, dda), the locked limits' copy and the pending list |
| runs | Configurations and make rules of the runs outside CI |
| tests | Tests of the measurements, their cases and the planted faults |
| doc | Datasheet, design review, notes on design failures, run records and figures |
