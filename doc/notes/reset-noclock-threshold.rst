Reset release threshold in the noclock bench
============================================

The first noclock bench measured the release of RST_N with ``when
v(rst_n)={0.5*vdd}``. In the control section the braces hold a vector
expression, not a parameter, and vdd named the vector of the ramping
supply node, which starts at 0 V. The measure found a crossing at
0.17 ps instead of the release at 120 us, so the run stopped on its own
range check. The threshold is now half the supply's last value, kept in
a vector and handed to the measure as ``$&settled``.
