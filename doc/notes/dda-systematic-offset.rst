Systematic output offset
========================

The first circuit's OUT sat 29.5 mV below VCM at the top code and
0.8 mV below at the lowest code at tt, an input offset near 3 mV that
grows with the bias. The ac bench now prints OUT against VCM at every
code (out_offset_mv).

With the pairs at l = 4 the offset at the top code fell to -8.7 mV at
tt and -16.4 mV at ff_hot, and it stays between -16.4 and -0.2 mV over
codes and corners (``signoff sim`` on the noise bench at the four
corners, extracted DDA, 2026-12-23). Stage 2's width moves it little:
w = 40 and w = 90 in place of w = 60 gave +0.3 to -8.0 mV and -3.5 to
-9.3 mV at tt (``signoff sim`` on the ac bench, schematic). The part
that grows with the code follows the mirror's I x R_s, which rises
linearly with the bias while stage 2's V_GS rises only with its
logarithm, so no fixed stage-2 size cancels it at every code. Stage 2
keeps w = 60, where the phase margin was set. A degeneration resistor
under stage 2 that tracked R_s would cancel it, but cut stage 2's gm by
about 8 and with it the output pole.
