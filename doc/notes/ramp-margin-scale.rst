Comparator margin scaled with the supply
========================================

To show how close each decision of a search comes to flipping, the
ramped deck reads VC less VTH 20 ns before each strobe. The first
version printed it in mV. Against the deck with VDD held, the linear
ramp at ff_hot moved the MSB margin by +19.6 mV and the LSB margin by
-3.8 mV (``signoff sim runs/ramp.toml ramped --corner
ff_hot_flat,ff_hot_linear``, schematic). Most of the MSB figure was not
an error of the search. VC and VTH both scale with VDD, which was still
at 92.1 % of its final value at that strobe, so the margin of -279 mV
shrank with it.

The deck now prints each margin in percent of VDD at the moment it is
read, which removes the scale and leaves the error that the ramp adds.
The linear ramp then moves every decision at one corner by nearly the
same amount (-0.25 to -0.29 % of VDD at tt), as a constant slope
should. The record converts the LSB decision's shift into LSB through
the margin step between the flat search's last two trial codes, which
are always one LSB apart.
