VCM follower margin while sinking
=================================

The class-AB follower was first compensated by one Miller capacitor on
the gate of its output pfet (gp), which the input stage drives. The
floating pair passes gp's swing on to the output nfet's gate (gn) with
a gain equal to the ratio of its two currents, and that ratio grows
when the nfet sinks and the floating nfet's current falls. The loop's
transconductance then rose several times while gn's node, fed through
the floating nfet at a fraction of its 50 nA, slowed down. With the series resistor of
the final circuit on gp and no capacitor on gn, the vcm_check bench
gave a margin of 62.1 deg with no load but 7.6 deg with 1 uA sunk and
-19.6 deg with 2.43 uA sunk, so the loop oscillated (``signoff sim
runs/crossings.toml vcm_check --corner ss_hot --schematic``,
2026-12-23). A tone's trough at the rated load sinks that much.

gn now has its own Miller capacitor to VCM (2.4 pF behind 0.5 MOhm).
When its gain from gp grows, that capacitor closes a local loop around
the output nfet, so the nfet's share of the loop gain is bounded by the
floating pfet's transconductance over the capacitor and no longer by the
current ratio. The same bench now gives 72.9 to 94.4 deg over loads
from 2.43 uA sunk to 2.43 uA drawn at ss_hot, and 65.0 deg or more at
the four sign-off corners and the three crossings. The capacitor raised
the highest output impedance up to 4 kHz with no load from 1143 to
1752 Ohm at ss_hot.
