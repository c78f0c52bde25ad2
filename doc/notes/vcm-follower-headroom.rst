VCM follower pair in triode at the low supply
=============================================

At ff, 85 C and 1.62 V, a crossing of the corners that CI runs, the
stability bench measured 4.67 kOhm of VCM output impedance up to 4 kHz at
the top code, against the 3 kOhm of EURAMP architecture, section 6.6. The
four sign-off corners gave 687 to 1398 Ohm. The impedance was already
4.1 kOhm at 1 Hz, so the follower had lost loop gain, not bandwidth.

The follower's low-threshold pfet pair has its gates at VCM, which is
0.405 V at 1.62 V, and its common source one fast, hot |V_GS| above that
(0.58 V). Its drains sat on the standard-threshold nfet mirror (0.54 V)
and on the gate of the output nfet (0.50 V), which left the pair 44 and
87 mV across it. The pair ran in triode, the first stage lost its gain,
and VCM also fell 16 mV below the divider. At 1.98 V the same process and
temperature kept 128 mV, because VCM sits 90 mV higher, which is why
ff_hot passed.

The mirror (xna, xnb) and the output nfet (xno) are now
nfet_01v8_lvt of the same sizes. Their lower V_GS takes both drains down
by about 0.11 V, so the pair keeps 0.14 V or more at every sign-off
corner and crossing (vsd_pair of the vcm_check bench). The currents are
unchanged.

The table below compares the two followers on one copy of the tree, from
``signoff sim runs/crossings.toml stability --corner`` (all seven corners)
``--samples 0 -j 2`` on 2026-12-23, schematic. The phase margin is the
follower's lowest over the 16 codes.

================  ===============  ==============  ===============  ==============
Corner            Z_out before     Z_out after     Margin before    Margin after
================  ===============  ==============  ===============  ==============
tt                919 Ohm          884 Ohm         66.7 deg         68.5 deg
ss_cold           687 Ohm          682 Ohm         66.6 deg         68.4 deg
ss_hot            1369 Ohm         1268 Ohm        67.2 deg         69.0 deg
ff_hot            1398 Ohm         1220 Ohm        67.4 deg         68.8 deg
ff_hot_low_vdd    4673 Ohm         1321 Ohm        74.7 deg         69.2 deg
ff_cold           697 Ohm          674 Ohm         67.0 deg         68.5 deg
ss_cold_rc_high   869 Ohm          858 Ohm         67.0 deg         68.7 deg
================  ===============  ==============  ===============  ==============

The idd bench gave 32.08 uA at the top code at tt and 9.41 % at the
lowest code at ff_hot with either follower (``signoff sim`` at tt and
ff_hot, same copy). A row on ``stability.vcm_zout_ohm`` with a maximum of
3000 Ohm catches the case: it missed at ff_hot_low_vdd with the
standard-threshold mirror (4673 Ohm) and met with the new one (1320 Ohm).
