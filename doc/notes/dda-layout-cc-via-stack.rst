Rz's via stack under the larger Cc
==================================

With Cc at 50 x 50 um the plate reached down past the y track, where the
zc via stack rose from Rz's end under the plate's left edge. Both decks
flagged the stack: KLayout one place of capm.2b_a (1.2 um from the
bottom plate to other metal3) and Magic six places of capm.11 (1.34 um
from the MIM to unrelated metal3), all near (166.95, -25)
(``signoff run signoff/dda.toml -j 2``, extracted, 2026-12-23).

The via stack now stands 1.6 um left of the bottom plate, the plate
moved 1 um further from the pair ring to leave it room, and the zc
column turns into the plate in metal4 near its bottom edge. The next run
found no DRC error in either deck.
