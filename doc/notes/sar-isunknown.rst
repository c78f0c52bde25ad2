$isunknown of a concatenation in Icarus
=======================================

The first search testbench counted an unknown output on every cycle of
a search whose outputs were all 0 or 1. In Icarus 13, ``$isunknown`` of
a concatenation is true in an ``if`` or an assignment even when no bit
is X or Z, while the same call on one vector is correct. The testbenches
and the replica model now test a concatenation by its reduction XOR
(``^value === 1'bx``), which is unknown whenever a bit is X or Z.
