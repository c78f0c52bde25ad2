Drift bench found no temperature line
=====================================

The drift bench runs the corner response a second time from a copy of
the corner's header whose ``.temp`` line is set to the corner's
other_temp. Its first run at tt_cold stopped with "the header sets
.temp on 0 lines, not one", although the header holds ``.temp -20``.
The pattern had been written with ``\b`` for a word boundary, which in
a Tcl regular expression is a backspace.

The pattern is now ``^\s*\.temp(\s|$)``. The bench still fails on a
header with no ``.temp`` line or with more than one, because ngspice
takes the last of several and a copy could then keep the wrong one.
Every analysis of each run must also report the temperature asked for,
and a res_high_po probe resistor must move with it (ratio 1.0558 from
-20 C to 85 C at tt_cold, ``signoff sim runs/drift.toml drift
--corner tt_cold``, extracted DDA).
