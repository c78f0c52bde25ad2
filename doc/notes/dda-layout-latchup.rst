Input pair fingers against the latch-up rule
============================================

The first drawing of the DDA core gave every input-pair device one
finger of w = 50 um, as the schematic has it, in n-wells with a guard
ring around each. Magic's full rules flagged 13 places of LU.3
(p-diffusion 15 um or more from an n-tap). The middle of a 50 um finger
lies 25 um from the ring's top and bottom sides, and the wells are too
wide for the ring's other two sides to reach it (Magic DRC in the
drc(full) style on the GDS from ``make layout``, 2026-12-23).

Each pair device is now drawn as two halves of w = 25 um, one above the
other, and the two rows share the ring side between them, which taps
the well in the middle. The halves' stripes are joined in metal2 across
that tap. LVS merges the halves, so the drawn pairs matched the
schematic's four devices of w = 50 a side, and the extracted netlist
held eight of w = 25. The pairs are now four devices of w = 100 a side,
drawn as eight fingers of w = 50 a side in the same two halves. The same DRC then found no error, and
``signoff run signoff/dda.toml`` passed drc and lvs (2026-12-23).
