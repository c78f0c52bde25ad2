Comparator kickback on unequal inputs
=====================================

With the 16 um2 input pair of the offset note, the comparator's offset
without mismatch was -4.93 mV at tt and -4.11 to -4.97 mV at the other
corners, and 30 mismatch samples gave a mean of -5.09 mV and a standard
deviation of 1.41 mV, so mean - 3 sigma was -9.3 mV against -6.6 mV
(``signoff sim signoff/euramp.toml strongarm --corner tt --samples
30``, schematic, 2026-12-23).

When the tail turns on, the pair's channels form and draw one charge
from both gates. VTH had 8 MIM unit cells (2.4 pF) and VC the whole of
C_rep (about 12 pF at the first trial code), so VTH fell by 32 mV during
a decision and VC by 6.7 mV, and the comparator saw VC about 5 mV higher
than it was. With the first circuit's 2 um2 pair the same mechanism gave
-1.7 mV.

The replica now presents 8 unit cells on VC as well, behind a 50 kOhm
res_high_po (xriso), and 16 of C_rep's 24 fixed cells sit on the inner
node. For the nanoseconds of a decision both inputs see the same
capacitance, so the kicks are equal and cancel. VC lags the inner node
by about 0.15 us, which moves tau_rep by 0.2 % at every code, and the
centring of the threshold takes it in. The offset without mismatch is
now -0.15 mV at tt and between -0.29 and -0.20 mV at the other corners,
and it did not move between 16 and 47 cells on the inner node (same
bench with the ramp cut to 30 mV either side, ngspice on signoff's run
deck, tt, schematic, 2026-12-23).
