Gain spread under mismatch
==========================

A DDA's closed-loop gain is (1 + R2/R1) x gm1/gm2. The first circuit's
30 mismatch samples of the ac bench at tt (schematic) gave a standard
deviation of 0.14 dB and a mean of 19.90 dB at each sample's worst
code, so mean - 3 sigma was 19.46 dB, outside 19.5 dB.

In weak inversion each pair's gm follows its own tail current, so the
two tails' current ratio was taken as the cause, and the first run
changed nothing but the tails' area (units of w = 8, l = 4, four times
the area, 8 um2 to 32 um2 a unit). Its samples gave a standard deviation of
0.073 to 0.084 dB over the codes (``signoff sim signoff/euramp.toml ac
--corner tt --samples 30``, stopped after 21 samples, schematic,
2026-12-23), against the 0.07 dB that a pure tail-ratio spread would
give at four times the area. The tails therefore carry most of the
spread. That variant also ran 27 % low in current (see the note on the
tail units' length).

The tails are now 16 of the idac's w = 4, l = 2 units each, in series
pairs, which keeps the current and the fourfold area. With the pairs
at w = 100, l = 4, 30 samples gave a standard deviation of 0.098 to
0.112 dB over the codes and a mean of 19.95 dB at each sample's worst
code, so mean - 3 sigma is 19.62 dB (same command, all 30 samples,
schematic, 2026-12-23). The results of ``make mismatch`` on the
extracted DDA are in doc/runs/mismatch.txt.
