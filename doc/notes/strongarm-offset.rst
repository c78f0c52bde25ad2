StrongARM offset of the first comparator
========================================

The first StrongARM had a 2 um2 input pair (w = 2, l = 1), a strong
tail (w = 2, l = 0.15) and latch devices of w = 1, l = 0.15. Its own
offset bench, 30 mismatch samples at tt, gave a mean of -5.37 mV and a
standard deviation of 9.74 mV, so mean - 3 sigma was -34.6 mV and
mean + 3 sigma +23.8 mV, against the 6.6 mV (1 % of corner error) of
EURAMP architecture, section 6.3 (``signoff sim signoff/euramp.toml
strongarm --corner tt --samples 30``, schematic, 2026-12-23). At the
comparison 18 mV is one LSB, which explains the first circuit's spread
of trim codes under mismatch.

A 10 mV source in series with one gate at a time, on the same bench
without mismatch, showed how much of each device's threshold reaches
the input. The table below lists the shares.

==============================  ===========================
Device                          Share at the input
==============================  ===========================
Input pair                      1.00
Latch nfets, l = 0.15           0.30
Latch pfets, l = 0.15           0.02
dp, dn reset pfets              0.06
Output inverters, tail          below 0.02
==============================  ===========================

The kit's nfet at w = 1, l = 0.15 has a threshold sigma near 20 mV, so
the latch nfets alone put 8.7 mV at the input, ahead of the pair's
4.0 mV. The fast tail discharged dp and dn before the pair had built up
gain, and the latch decided on its own mismatch.

The tail is now weak (w = 0.5, l = 2), so the pair integrates for longer
before the latch regenerates, and the latch nfets' share fell to 0.10
and the pfets' to below 0.01. The pair is 16 um2 (w = 16, l = 1, wide
for a low overdrive), the latch nfets are w = 2, l = 2 and the latch
pfets w = 1, l = 1. A decision near the trip point takes up to 18 ns
at ss_cold, far inside the 10 us before cmp is read. With
the replica's VC port of the kickback note, 30 samples gave a mean of
+0.23 mV and a standard deviation of 1.31 mV, so mean - 3 sigma is
-3.70 mV and mean + 3 sigma +4.17 mV (same command, schematic,
2026-12-23). Without mismatch the offset is -0.15 mV at tt and -0.29
to -0.20 mV at the other three corners.
