Repeated values in values.csv
=============================

The mismatch statistics were first planned from ``spec/values.csv``,
which ``signoff sim`` leaves with one line a judged value and the sample
in its ``where`` column. A three-sample run of the ac bench listed 15, 14
and 16 gain values for the three samples instead of 16 each. signoff keeps
one copy of a value that a run prints twice, so a code whose gain equals
another code's to the printed digits drops out, and the lines no longer
follow the codes.

``scripts/statistics.tcl`` therefore reads each sample's figures from its
own logs under ``spec/BENCH/CORNER_sample_N`` (``run.log`` with
``post.log`` over it, or ``command.log`` for a command bench), and takes
from ``values.csv`` only the netlist kind and a check that every sample
of a row gave a value.
