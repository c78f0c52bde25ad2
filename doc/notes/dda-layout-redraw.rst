DDA core redrawn with strapped rings and interdigitated pairs
=============================================================

The DDA core was redrawn for the repairs of the EURAMP architecture,
section 10.8, and of the design review's rows 15 and 16, and for the
circuit in which the input pairs are low-threshold pfets and R_s is a
switched array outside the DDA (mirror sources on ports SX and SY). The
sizes are those of the final schematic: pairs of four w = 50, l = 8
devices a side, tails of six w = 8, l = 4 units each, a mirror of
w = 40, l = 4, stage 2 of w = 5, l = 1 with 21 load units of w = 8,
l = 4, Cc of 50 x 50 um and Rz of l = 30.

Every ring carries a metal1 strap over its whole length with an mcon at
most 0.5 um apart, and is tied to its net on all four sides: the pair
wells through their ring-side tracks, the middle tap and metal2 hops from
the source stripes, the tail and load wells through a metal3 strap on
every VDD stripe, and the VSS rings of the lower row through metal1 bars
to the pair ring above and the outer ring below. A VSS p-tap ring
surrounds the pair wells and carries a metal2 ring with a via row on
every side. VDD arrives on a 3 um metal4 rail over the lower half of the
tail and load rows, and VSS on the outer ring's 2 um metal2 band and a
3 um metal3 rail on its bottom side.

Each pair row is interdigitated by drain-sharing finger pairs, ABBA in
the outer wells (mirrored between the two) and ABBA BAAB in the inner
one, with the dummies at the row ends, and both pairs keep their common
centroid at the block's centre. The metal3 jumpers run in the gaps
between the wells, so that none crosses a finger, and the lower row
swaps each pair's gate and drain tracks so that both nets of a pair have
the same neighbours. The mirror is split into halves, MX MY MY MX, with a
dummy at both ends.

The tails share one row of twelve units, B A A B three times, with a
dummy at both ends. Each group of four is symmetric on its own, so the
row stays in common centroid for any even number of units a tail. The
row ends fall on s2 stripes, so both end dummies are tied to s2.

All devices other than the pairs and Cc share one row below the pairs:
the tails under the s1 gap, the mirror at the centre, stage 2 and the
loads to its right, and Rz beside Cc. The tails and the loads hang below
the mirror's tracks, so only OUT and VBP cross them, and the block has no
row above the pairs. Cc stands beside the pair block, level with the
pair ring's top. Each gap between the wells carries a tail source (s1 or
s2) up from the tail row and a drain jumper (x or y) down to the mirror,
1.1 um apart.

The core measures 392.15 x 61.79 um (24,229 um2), against 29,164 um2
for the same devices with the tails and loads in a row above the pairs
(figure dda.area_um2 of ``signoff run signoff/dda.toml`` for each
floorplan, extracted). The
0.022 mm2 of the EURAMP architecture, section 10.8, is not met. The pair
block alone is 324 um long, and a smaller core would need the pairs in
four rows instead of two. ``signoff run signoff/dda.toml -j 2`` found no
DRC error in either deck, an LVS match and the planted well fault caught
(extracted, 2026-12-23). The record of ``make layout-record`` gives the
figures below, from the extracted netlist and the drawing log. The wiring
capacitance imbalances are INP/INN 0.30 %, FB/VCM 0.20 %, x/y 5.92 %
(x carries the mirror's gates) and s1/s2 8.37 % (s1 has two wells).
Every ring has its contacts at most 0.5 um apart, from 38 on stage 2's
ring to 1800 on the outer ring.

The input_noise row met 44.36 nV/rtHz at tt, 39.08 at ss_cold and
50.80 at ff_hot, and the bench printed output offsets of +0.045 mV,
+0.327 mV and -0.246 mV (same run, extracted). Each tail unit carries
0.795 uA at tt, 0.787 at ss_cold and 0.798 at ff_hot, so a tail carries
4.72 to 4.79 uA against 3 x I_b = 4.8 uA (``ngspice`` on the alone
bench with an operating point, extracted netlist and schematic alike).
