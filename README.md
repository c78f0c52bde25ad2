# EURAMP

EURAMP is a bandwidth-adaptive microphone preamplifier hard macro on SKY130 (sky130A, 1.8 V
devices). A two-stage differential difference amplifier (DDA) runs in a non-inverting gain of 10.
A 15-bit thermometer code B[14:0] selects one of 16 bandwidths from 250 Hz to 4 kHz and moves R1,
R2 and the amplifier bias together, so the integrated input noise stays at 6 uVrms or less while
the supply current falls with the bandwidth. At reset release a 5-bit successive-approximation
search trims C1 against a replica RC, so the -3 dB corner lands within 6 % of its target.

In this release VCM sits at 7/15 of VDD, so OUT's DC is at the centre of its swing, and the
low-threshold input pairs take 50 mVrms or more at -40 dBc. The mirror's degeneration is switched
with the code, so the output offset no longer follows it, and the VCM follower is class AB with a
fixed quiescent current. The DDA core is drawn (layout/dda.tcl) and every transistor row
simulates its extraction, capacitance only. The other blocks are transistor schematics with
estimated wire loads, and the trim logic is SystemVerilog with its own Icarus benches and a
routed OpenROAD flow. A Verilog-A model (model/euramp.va) covers the amplifier at any code and,
with the parameters that the model bench fits at each corner (datasheet, section 7), meets the
transistors' noise within 10 %. Its built-in parameter values are not fitted to any corner. The
datasheet is doc/datasheet.rst.

## 1. Block diagram

The signal path, the bias and the calibration chain are wired as shown below. Setting k is the
number of ones in B, and its target corner is 250 Hz x (k + 1).

```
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
```

Each block is one subcircuit under `cells/`, and the logic is `rtl/trim_sar.sv`. The table below
lists them.

| Block | File | Contents |
|---|---|---|
| dda | cells/dda.spice, layout/dda.tcl | Two low-threshold pfet pairs (w=50 l=8, four a side) with separate tails of six idac units each, nfet mirror whose sources (SX, SY) leave the core for their degeneration, nfet stage 2, Miller Cc with nulling resistor. Drawn with pairs, tails and mirror in common centroid, every ring strapped in metal1 |
| rdac | cells/rdac.spice | 16 res_high_po legs, 15 switched by low-threshold nfets (with a small pfet) at the B end. It serves R1, R2 and the mirror's R_s |
| c1trim | cells/c1trim.spice | 216 fixed MIM unit cells and weights of 9 to 144 cells, off weights shorted to OUT, low-threshold switches to FB |
| idac | cells/idac.spice | IREF diode and 16 unit mirror legs into the bias diode, then 2 MOhm into 25 pF to VBP |
| codebuf | cells/codebuf.spice | 15 inverter pairs giving b and bb |
| vcm | cells/vcm.spice, cells/vcmbuf.spice | Divider to 7/15 of VDD, follower with a class-AB output and a fixed quiescent current from IREF, 50 pF |
| replica | cells/replica.spice | One R2 leg charging C1's array at 1/9 scale, VC port matched to VTH's decoupling, threshold divider at 121/181 of VDD |
| strongarm | cells/strongarm.spice | Clocked comparator with a weak tail, a 16 um2 input pair and an SR latch |
| trim_sar | rtl/trim_sar.sv | 5-bit search, 10 clock cycles a bit, TRIM loaded when the search ends |
| preamp, calib, euramp | cells/preamp.spice, cells/calib.spice, cells/euramp.spice | Levels above the leaves, with the logic in d_cosim through kit buffers |

## 2. Results

Every figure in the table below comes from `signoff run signoff/euramp.toml` on commit fa369c9,
which holds the circuits and benches of this release (work tree, 8 cores, 17 min 47 s). The DDA
is its extracted layout (capacitance only) and every other block is its schematic with estimated
wire loads and junction areas (signoff's status words "on the schematic" cover such a mixed
netlist). Each row gives the worst value over the four corners (tt, ss_cold, ss_hot, ff_hot), or
over eight mismatch samples at tt, and where it was found. Every row is met but code_step, which
stands in `signoff/pending` after three recorded attempts.

| Row | Limit | Worst | Where | Bench |
|---|---|---|---|---|
| noise | 6 uVrms or less | 3.69 uVrms | ff_hot | noise |
| noise_stretch (stretch) | 4 uVrms or less | 3.69 uVrms, met | ff_hot | noise |
| thd | -50 dBc or less | -80.4 dBc | ss_cold | thd |
| thd_mismatch | -50 dBc or less | -72.1 dBc | tt, sample 1 | thd |
| gain | 19.5 to 20.5 dB | 19.92 dB | ss_cold | ac |
| gain_mismatch | 19.5 to 20.5 dB | 19.84 dB | tt, sample 7 | ac |
| gain_low_3sigma, gain_high_3sigma (project rows) | 19.5 to 20.5 dB | 19.70 to 20.21 dB | tt, 8 samples | ac |
| phase_margin | 55 deg or more | 62.6 deg | ss_cold | stability |
| vcm_phase_margin | 55 deg or more | 63.3 deg | ss_cold | stability |
| vcm_zout (project row) | 3000 Ohm or less | 1755 Ohm | ss_hot | stability |
| vcm_zout_all (project row) | 3000 Ohm or less | 1763 Ohm | ss_hot | vcm_drive |
| idd_top | 40 uA or less | 29.4 uA | tt | idd |
| idd_low | 20 % or less | 13.7 % | ff_hot | idd |
| corner | -6 to 6 % | -1.71 % | ss_hot | calibration |
| corner_mismatch | -6 to 6 % | 0.56 % | tt, sample 6 | calibration |
| corner_3sigma_250hz, _1000hz, _4000hz (project rows) | -6 to 6 % | -0.25 to 0.62 % | tt, 8 samples | calibration |
| corner_untrimmed (printed) | none | -31.8 to 30.5 % | ff_hot, ss_cold | calibration |
| cal_time | 1.5 ms or less | 0.535 ms | every corner | calibration |
| comparator_offset (project row) | -6.6 to 6.6 mV | -3.52 to 4.14 mV | tt, 8 samples | strongarm |
| main_tt | 19.5 to 20.5 dB | 19.96 dB | tt | top |
| main | 19.5 to 20.5 dB | 19.95 dB | ss_cold | top |
| corner_path (project row) | -3.27 to -2.76 dB | -3.11 dB | ss_hot | top |
| noclock_trim, noclock_done (project rows) | 10000 and low | 10000 and low | every corner | noclock |
| model_noise | -10 to 10 % | 2.51 % | ff_hot | model |
| logic_bench | 0 | 0 failures | one run, RTL | sar |
| logic_reset | 0 | 0 unknown outputs | one run, RTL | sar |
| flow_violations | 0 | 0 | routed trim_sar | flow |
| flow_setup | 0 ns or more | 9.981 ns | fast Liberty | flow |
| flow_hold | 0 ns or more | 0.113 ns | fast Liberty | flow |
| offset (project row) | -5 to 5 mV | 4.31 mV | ss_cold | ac |
| offset_3sigma (project row) | -30 to 30 mV | -28.7 to 26.5 mV | tt, 8 samples | ac |
| code_span (project row) | 2 mV or less | 1.42 mV | ff_hot | step |
| code_step (project row) | 1 mV or less | 17.1 mV, missed | ff_hot | step |
| input_range (project row) | 40 mVrms or more | 50 mVrms | ss_hot | range |
| dynamic_range (project row) | 80 dB or more | 82.7 dB | ss_hot | range |
| nef_top, nef_low (printed) | none | 10.0 to 10.8 and 8.5 to 9.5 | four corners | noise |
| settle_down, settle_up (printed) | none | 5.91 ms and 0.43 ms | ff_hot | settle |

A project row with a statistic holds mean plus and minus three standard deviations of the eight
samples, and the table gives that span. The model row compares the Verilog-A model, with its
parameters from block runs at the same corner, against the transistors' integrated noise at
every code. The datasheet gives minimum, typical and maximum of every row over the corners, the
30-sample mismatch spread of `make mismatch`, and the figures that no row limits.

The drawn core has a configuration of its own, `signoff/dda.toml` (kind analog, corners tt,
ss_cold and ff_hot). `signoff run signoff/dda.toml` on the drawn core of commit bf8cf25 ended
SIGNOFF PASS: zero DRC errors in the kit's KLayout deck and in Magic's full rules, an LVS match, an
area of 24,229 um2 (392 x 62 um, above the 0.022 mm2 of EURAMP architecture, section 10.8), and an
input-referred noise density of the DDA alone at 1 kHz with the top code's bias of 39.08 to 50.80
nV/rtHz (ff_hot) against 65 nV/rtHz, the amplifier's share of the noise budget. Neither deck
checks antenna or density rules on this core (`signoff help drawn` lists antennas as not
checked). Every ring is strapped in metal1 with a contact at most 0.5 um from the next
(doc/runs/dda_layout.txt, `make layout-record`). The picture below is generated by `make
layout-picture`.

![DDA core layout](doc/figures/dda_layout.png)

`.ci/run` runs `make test`: the project's tests, then `signoff run` on both configurations.
signoff/dda.toml ends SIGNOFF PASS. signoff/euramp.toml ends SIGNOFF OPEN, because code_step stands
in signoff/pending, and `make test` passes on that verdict.

Four targets outside CI judge mismatch, the corner crossings, the trim's drift and a search on a
moving supply, and write generated records in doc/runs/. Their figures are in the datasheet.

- `make mismatch` (doc/runs/mismatch.txt, commit b98ffa7, extracted DDA) runs 30 fixed-seed
  samples at tt of every bench with a row. The mismatch rows hold at mean plus and minus 3 sigma:
  gain 19.68 to 20.19 dB, noise 3.26 uVrms or less, phase margin 62.4 deg or more, corner error
  -0.28 to 0.75 %, StrongARM offset -3.70 to 4.17 mV, whole-circuit gain 19.76 to 20.18 dB, model
  against transistors -4.24 to 5.36 %, input range 57.1 mVrms or more, VCM output impedance 1462
  Ohm or less, and the largest offset over the codes -23.3 to 22.5 mV (row offset_3sigma, 30 mV).
  Two rows judged on nominal circuits are exceeded in the samples, and the record marks them:
  each code's offset spreads to -19.8 and 19.8 mV against the offset row's 5 mV (the mismatch row
  is offset_3sigma), and code_span reaches 8.2 mV in its worst sample against 2 mV, because each
  code adds R_s legs with their own mismatch. code_step is missed there as at every corner. THD
  spreads far from normally, and its worst sample is -69.8 dBc.
- `make crossings` (doc/runs/crossings.txt, commit a8f7c2a with the README and design review
  edits of b98ffa7 uncommitted, extracted DDA) runs the block benches, the DDA alone and the ac,
  stability, thd, calibration, strongarm, step, range and vcm_drive benches at ff, 85 C, 1.62 V,
  res and cap high; at ff, -20 C, 1.62 V, res and cap low; and at ss, -20 C, 1.62 V, res and cap
  high. Every row held at all three but code_step (14.1 to 18.6 mV): phase margin 62.8 deg or
  more, VCM output impedance 1794 Ohm or less, offset -3.77 to 3.48 mV, code_span 1.77 mV or less,
  input range 50 mVrms or more, corner error -1.45 to 1.32 %.
- `make drift` (doc/runs/drift.txt, commit 283c168, extracted DDA) trims at -20 C and measures
  the corners at 85 C, and the reverse, at tt and at both process ends. The corner moves by 5.32
  to 5.92 points over the 105 K, and the worst error is -6.24 % (ss, 1.62 V, trimmed at -20 C,
  4 kHz code, measured at 85 C). A new search at the measuring temperature gives -1.41 to 1.49 %,
  so a part should be recalibrated after 80 K.
- `make ramp` runs the search with VDD still rising through it (doc/runs/ramp.txt, commit
  f283225). It simulates the calibration chain alone (replica, comparator, logic), which this
  release does not change.

Five faults are planted, each as a patch on a copy of the project. The four of
signoff/euramp.toml were caught in the run of commit fa369c9, and the layout fault by
`signoff run signoff/dda.toml` on commit bf8cf25. The table below lists them.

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

The macro's ports are listed below. The signal levels are those of the range bench at ss_hot,
the narrowest corner, in the run of section 2.

| Port | Direction | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V | Analog and logic supply |
| INP, INN | input | VCM +/- 70 mV peak (50 mVrms at -40 dBc) | Microphone through 2.2 kOhm into INP, return to VCM at INN |
| OUT | output | 0.08 V to VDD - 0.18 V at -40 dBc | Amplified signal against VCM, 5 pF load |
| VCM | output | 7/15 of VDD, 10 pF and up to 1 uA either way | Buffered reference, the return of the microphone and of the next stage |
| IREF | input | 100 nA into the pin | Bias reference |
| B0 to B14 | input | CMOS | Bandwidth code, setting = popcount(B) |
| CLK | input | 100 kHz CMOS | Calibration clock |
| RST_N | input | CMOS | Active-low reset, calibration starts at its release |
| CAL_DONE | output | CMOS | High once the trim is loaded |
| TRIM0 to TRIM4 | output | CMOS | C1 trim code |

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

- code_step is missed: OUT's largest excursion after a one-step code change is 17.1 mV at ff_hot
  against 1 mV, largest at the 0 to 1 step and back (step bench, extracted DDA). R_s switches in
  nanoseconds while the mirror's current follows the slewed VBP. Three attempts are recorded in
  doc/notes (code-step-click) and the design review.
- A reset pulse returns TRIM to 10000 until the new search ends. Holding C1's code through a
  recalibration needs the power-on reset and the recalibration input of EURAMP architecture,
  section 10.7, which are not built yet.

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
