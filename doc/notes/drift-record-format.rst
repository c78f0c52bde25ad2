Drift record dropped trailing zeros
===================================

The first test of ``scripts/drift_record.tcl`` on the fixture run in
``tests/cases/drift`` printed the error after a new search as -0.6 and
0.4 where the other columns printed -0.60 and 0.40. The cell was chosen
with ``expr {$new eq "" ? "-" : [percent $new]}``, and ``expr`` turns
a result that reads as a number back into a number, so the formatted
text was lost.

The cell is now chosen with ``if`` and keeps its two decimals.
