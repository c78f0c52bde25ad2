Tail headroom at -20 C
======================

The first circuit left the tails 0.110 V of V_SD at ss_cold, against
the 0.27 V of the headroom budget and an aim of 4 U_T plus 50 mV
(about 0.14 V at -20 C). The pairs' V_GS at -20 C was larger than the
budget took.

Low-threshold pairs were tried first (``signoff sim`` on the ac bench,
schematic, 2026-12-23). They gave the tails 0.60 V at ss_cold, but at
ff_hot the pairs kept only 0.05 V of V_SD against the degenerated
mirror, the output offset reached -330 mV at the top code and the gain
24.9 dB. They stay regular-threshold.

The pairs are now w = 100, l = 4 (four devices a side), twice the W/L
of w = 50, l = 8, which lowers V_GS in weak inversion. At the top
code, where V_GS is largest, the ac bench prints 0.178 V across the
tails at ss_cold and 0.43 V across the pairs at ss_hot, their least
(``signoff sim`` on the noise bench at the four corners, extracted
DDA, 2026-12-23). The crossings are in doc/runs/crossings.txt.
