Output offset that followed the code
====================================

The first release degenerated the DDA's mirror by a fixed R_s, so
I x R_s grew with the bias and OUT's DC against VCM ran from -0.2 mV at
the lowest code to -16.4 mV at the top code (ff_hot). R_s now sits
outside the core as two rdac arrays switched with the code, and the
offset is set by how far the mirror's diode node (x) sits from stage
2's input (y). Every run below is ``signoff sim`` on the schematic or a
scratch deck of the preamp cell at the four sign-off corners.

1. R_s switched alone, with low-threshold pairs and stage 2 as before
   (xm6 w=60 l=1): -6 to -40 mV, and a spread over the codes of 7 to 25
   mV per corner. The tails' current per unit was 19 % high at the
   lowest code, because each tail was eight units stacked on eight, and
   in weak inversion the stack's upper half, with almost no V_DS, does
   not act as a device of twice the length. I x R_s therefore fell with
   the code.
2. Tails of single units in parallel (six of w=8 l=4 a tail, the diode
   and every VBP unit the same), which made I x R_s flat over the codes
   within 1 %, and xm6 narrowed so that its V_GS meets x: -13.7 to -0.3
   mV, spread 3.5 to 5 mV per corner. Stage 2's V_GS (a regular
   threshold device near moderate inversion) still falls faster with
   the code than the mirror's, about 0.16 V against 0.11 V over the 16
   codes at tt, and the offset moves 0.07 mV for each mV between x and
   y.
3. A fixed leg of six units across each array lowers I x R_s at the
   lowest codes, and 3.4 kOhm in series raises it at the top codes, so x
   follows y's curve. With R_s at one unit a leg (0.21 V at 4.8 uA) and
   xm6 at w=5 l=1 the offset lies within -3.7 to +4.3 mV over the codes
   and the four corners, and the spread over the codes is 1.0 to 1.3 mV
   per corner (1.6 mV at ff, 85 C, 1.62 V).

The spread that remains between corners comes from the resistor corner:
I x R_s is 0.20 V at ss_cold and 0.31 V at ff_hot, since IREF is fixed
while the res_high_po sheet moves, and 0.11 V at x is about 8 mV at OUT.
The plan's 0.25 V was lowered to 0.21 V to centre the offset between
those two ends.
