Ring straps at their corners
============================

The first drawing of the metal1 straps over the DDA's guard rings put an
mcon on every ring corner, with the strap 0.115 um wide on each side of
the centre line. Both decks flagged the corner contacts, whose metal1
reached only 0.03 um past them in both directions where m1.5 asks for
0.06 um in one (KLayout 32 and Magic 64 places, ``signoff run
signoff/dda.toml --only drc,lvs``, 2026-12-23). The horizontal strips now
run 0.06 um past the corner contacts and the vertical ones stop flush with
them, because vertical strips that also ran past left 0.03 um notches
beside the corners, which the metal1 bars to the neighbouring rings then
met at 0.135 um (m1.2, 12 places in the same run). The end bars also keep
0.6 um from a corner.

Magic's GDS output then reported "no room for contacts" for VIA1 five
times, where the via rows of two sides of the pair ring and of the outer
ring overlapped at a corner and made a region that no cut fits (feedback
of ``make layout``, 2026-12-23). The rows now end 0.7 and 0.8 um from the
corners, and the log reports no problem.
