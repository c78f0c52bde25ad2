Substrate ring drawn over the n-wells
=====================================

The p-tap ring around the DDA core was first drawn in the top cell with
the kit's sky130::guard_ring procedure. That procedure also paints
substrate over the whole inside of the ring, so in the top cell it lay
over the n-wells of the device cells below. Magic's full rules reported
"Can't overlap those layers" over the tails, the loads and one pair
well, and LU.3 on every tail finger, whose n-tap it no longer saw (Magic
DRC in the drc(full) style on the GDS from ``make layout``,
2026-12-23).

The ring is now drawn by the script's own tap_ring procedure, with the
generators' geometry and no fill. Two smaller hits of the first drawing
were mended alongside. The loads' ring stood 1 um from the tails', which
left their n-wells 0.47 um apart where nwell.2a asks 1.27 um, and the
via stack on zc sat 0.95 um from the MIM where capm.11 asks 1.34 um.
Magic's full rules then found no error, and the kit's KLayout deck
found none in ``signoff run signoff/dda.toml`` (2026-12-23).
