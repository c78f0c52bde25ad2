DDA core redrawn with strapped rings and interdigitated pairs
=============================================================

The DDA core was redrawn for the repairs of the EURAMP architecture,
section 10.8, and of the design review's rows 15 and 16, and for the
circuit in which the input pairs are low-threshold pfets and R_s is a
switched array outside the DDA (mirror sources on ports SX and SY). The
sizes are those of the schematic of 2026-12-23: pairs of four w = 50,
l = 8 devices a side, tails of four w = 8, l = 4 units each, a mirror of
w = 40, l = 4, stage 2 of w = 5, l = 1 with 21 load units of w = 8, l = 4.

Every ring now carries a metal1 strap over its whole length with an mcon
at most 0.5 um apart, and is tied to its net on all four sides: the pair
wells through their ring-side tracks, the middle tap and metal2 hops from
the source stripes, the tail and load wells through a metal3 strap on
every VDD stripe, and the lower rings through metal1 bars to the VSS
rings above and below them. A VSS p-tap ring surrounds the pair wells and
carries a metal2 ring with a via row on every side. VDD arrives on a 3 um
metal3 rail, and VSS on the outer ring's 2 um metal2 band and a 3 um
metal3 rail on its bottom side.

Each pair row is interdigitated by drain-sharing finger pairs, ABBA in
the outer wells (mirrored between the two) and ABBA BAAB in the inner
one, with the dummies at the row ends, and both pairs keep their common
centroid at the block's centre. The metal3 jumpers run in the gaps
between the wells, so that none crosses a finger, and the lower row
swaps each pair's gate and drain tracks so that both nets of a pair have
the same neighbours. The mirror is split into halves, MX MY MY MX, with a
dummy at both ends. The tail row stays in common centroid (ABBA by
drain-sharing pairs), which takes a multiple of four units a tail.

The core measures 28,423 um2, and ``signoff run signoff/dda.toml`` found
no DRC error in either deck, an LVS match and the planted well fault
caught (extracted, 2026-12-23). The record of ``make layout-record``
gives the figures below, from the extracted netlist and the drawing log.
The wiring capacitance imbalances were INP/INN 0.20 %, FB/VCM 0.29 %,
x/y 5.41 % (x carries the mirror's gates) and s1/s2 11.05 % (s1 has two
wells). Every ring has its contacts at most 0.5 um apart, from 38 on
stage 2's ring to 1814 on the outer ring.

The input_noise row met 52.5 nV/rtHz at tt and 41.9 at ss_cold but not
ff_hot, where the amplifier leaves its operating point (offset
-412 mV). The schematic does the same (``signoff sim signoff/dda.toml
alone --corner ff_hot --schematic``, 2693 nV/rtHz), so the miss lies in
the sizing of the low-threshold pairs at 85 C, not in the layout.
