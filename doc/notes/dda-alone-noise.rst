DDA input noise above its budget share
======================================

The DDA-alone bench (pair 2 in unity feedback, the top code's bias)
measures 66.6 nV/rtHz at 1 kHz at ff_hot and 66.9 nV/rtHz at ss_hot,
against 65 nV/rtHz, the amplifier's share of the noise budget in the
EURAMP architecture, section 6.4. tt gives 60.6 nV/rtHz and ss_cold
54.8 nV/rtHz. The extracted layout and the schematic agree within
0.02 nV/rtHz (``signoff run signoff/dda.toml`` for tt, ss_cold and
ff_hot, and ``signoff sim`` on the alone bench at ss_hot, 2026-12-23).

A breakdown of the input noise from 100 Hz to 4 kHz at ff_hot
(4.11 uVrms, schematic, the noise sources' own totals from ngspice's
noise summary) puts the pairs' thermal noise at 2.57 uVrms and the
mirror with R_s at 1.77 uVrms, both within their budget lines. The
pairs' 1/f noise comes to 2.63 uVrms against 2.0 uVrms. The pairs are
now l = 4 (800 um2 a side) for the tails' headroom at -20 C, while the
budget's line assumed about 3000 um2 a device.

The pairs are now four devices of w = 100, l = 4 a side (1600 um2),
drawn as eight fingers of w = 50, which halves the pairs' 1/f power and
lowers their V_GS as well. The row input_noise then gives 47.96 to
57.68 nV/rtHz, the highest at ff_hot (``signoff run signoff/dda.toml``,
extracted layout, 2026-12-23), and the whole configuration passes.
