Model error at the middle codes
===============================

The model scales the DDA's GBW, gain and noise densities with the bias by one power law through
their values at one unit of IREF and at 16 units. The first model bench run (``signoff sim`` of
the model bench at the four corners, extracted DDA) met model_noise everywhere, but its error
rose from -0.1 % at code 0 to 5.2 % at code 7 and fell back to 0 % at code 15 at ff_hot.

To find the cause, the model bench's block deck was run by hand at ff_hot with the idac set to 2,
4, 8 and 12 units. These edited decks are exploratory and not committed. Each spectrum was fitted
as white plus 1/f (measure::flicker_fit), giving the densities below in V^2/Hz.

=====  =========  ===========
Units  White      1/f at 1 Hz
=====  =========  ===========
1      4.59e-14   3.94e-12
2      2.12e-14   2.83e-12
4      9.63e-15   1.98e-12
8      4.38e-15   1.49e-12
12     2.80e-15   1.32e-12
16     2.23e-15   1.40e-12
=====  =========  ===========

The 1/f density has its minimum near 12 units, so the law through 1 and 16 units overstates it by
22 % at 8 units. The white density falls a little faster than the law below 8 units. Both errors
push the model's noise up at the middle codes.

No change was made. The model stays within the row's 10 % at every code and corner, and one
power law keeps it as plain as its equations. A third bias level would halve the error if the
row ever needs it.
