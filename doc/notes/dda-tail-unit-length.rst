Tail units of another length carry less current
===============================================

To cut the gain spread under mismatch, the tails' units were first
enlarged from w = 4, l = 2 to w = 8, l = 4, the same W/L with four
times the area. The noise bench at ss_hot (``signoff sim`` on the
noise bench, schematic, 2026-12-23) then rose from 4.28 to 4.76 uVrms
over the codes to 4.73 to 5.49 uVrms, and the white floor at code 1
from 188 to 224 nV/rtHz.

The idac's diode is made of w = 4, l = 2 units, and the pfet's
threshold depends on its length. A one-off ngspice deck with the kit's
models at tt, ss and ff found that a w = 8, l = 4 device mirrors
0.56 to 0.60 uA where a w = 4, l = 2 unit mirrors 0.78 uA, so each tail
ran 27 % low and the pairs' gm fell with it.

Each tail is now 16 of the idac's own units, 8 in parallel above
8 in parallel. In the kit's models a series pair with one gate acts as
one device of twice the length, so the tail has the W/L of 4 units and
four times their area, and the same deck gave 0.77 to 0.79 uA a unit
at the three corners.
