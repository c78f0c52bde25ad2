Tail sources shorted to VDD over the loads
==========================================

With the pairs at l = 8 the pair block grew to twice the tail row's
width, and the metal3 jumper that took s2 from the tail row down to the
gap between the wells landed inside the stage-2 load row, over one of its
metal3 VDD straps. LVS found s2 merged with VDD (``signoff run
signoff/dda.toml --only drc,lvs`` on the extracted layout, 2026-12-23).

s1 and s2 now leave the tail row 1 um beyond its ring, drop in metal4 to
0.7 um above the pair ring, and run in metal4 to the gaps, where the
metal3 jumpers start. Nothing else in the core uses metal4 there, so the
loads may stand over a gap at any size. The same run then matched.

The tails now sit in the row below the pairs, and the same metal4 route
runs 0.7 um below the pair ring to the lower row's tracks, beside the
drain jumpers in the gaps (``signoff run signoff/dda.toml -j 2``, LVS
match, extracted, 2026-12-23).
