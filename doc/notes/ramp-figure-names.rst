Ramp supply figures printed twice
=================================

The first ramped deck measured the supply at reset release and at
CAL_DONE into vectors named ``release_supply_v`` and ``done_supply_v``
and echoed the same names as figures. ngspice prints every ``meas``
result as ``name = value`` too, so each figure was printed twice. At the
linear corners the two lines read 1.620000e+00 and 1.62 and signoff
showed one value, while at the settling corners it showed a range
(``release_supply_v=1.71..1.71`` at tt_settle, ``signoff sim
runs/ramp.toml ramped --corner tt_settle``, schematic). A record that
counts each figure would then have failed at some corners only.

The measures now go to ``supply_release`` and ``supply_done``, and the
figures are printed once by ``echo``. The record checks that every
figure of a run is printed exactly as often as expected.
