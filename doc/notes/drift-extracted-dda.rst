Command bench netlist without the DDA
=====================================

A signoff command bench is handed a netlist of the cells in its
``cell`` key alone. The calibration bench names the replica, so its run
folder (``signoff sim signoff/euramp.toml calibration --corner tt``)
holds ``netlists/replica.schematic.spice`` only, and the deck assembly
reads every other leaf from ``cells/``. Its DDA is therefore the
schematic, not the extracted layout that the deck benches simulate.

The drift bench lists every leaf cell in ``cell``. Its netlist then
holds the DDA extracted by Magic (capacitance only) and the other leaves
as schematics, and the deck assembly, which leaves out a cell file
whose subcircuit that netlist already defines, reads only the levels
above (calib, preamp, euramp) from ``cells/``. The record names both
sets from the run's ``netlists`` folder.

Every sign-off figure of the calibration bench up to this change (corner,
corner_mismatch, the corner_3sigma rows and cal_time) therefore came from
the schematic DDA, although the records said every row simulated the
extraction. The calibration bench in the sign-off configuration now
lists every leaf in the same way, so its rows simulate the extracted DDA
too.
