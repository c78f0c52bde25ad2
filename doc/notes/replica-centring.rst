Off-centre rounding of the trim search
======================================

The first circuit ended every corner below its target: -2.35, -2.33,
-1.61 and -1.06 % at tt, ss_cold, ss_hot and ff_hot (``signoff run`` in
``make test``, calibration bench, schematic, 2026-12-22). A search that
rounds correctly keeps each corner's error within half an LSB of the
best code, and the LSB is 1.9 % (ss_cold) to 3.6 % (ff_hot).

For each corner two things were measured. The continuous code c* at which
the corner error is zero came from the calibration bench's corners deck
run at the found code and its two neighbours. The continuous code at
which V_C(T) equals VTH came from a replica transient at four codes with
the comparator on its inputs. A correct search puts the second at
c* + 1/2, and the distance s between them, in LSB, measures how far the
search's rounding point is off centre. With the first circuit's
comparator and replica on the present tree, s was +0.38, +0.74, +0.19
and +0.53 LSB at tt, ss_cold, ss_hot and ff_hot, and the search ended at
codes 14, 30, 5 and 3, those of the first circuit. The rounding point
sat 0.46 LSB high on average. The comparator's -1.7 mV offset accounts
for 0.1 LSB of it, and the rest was in tau_rep's target.

The new comparator loads VC with about 40 fF of gate and the VC port
lags by 0.15 us, which together lowered s by about 0.16 LSB, and the
comparator's offset became -0.2 mV. With the divider still at 2/3, s was then +0.12, +0.41,
-0.04 and +0.32 LSB. The bottom string now has six units in parallel
after its 20 in series, so r = 121/181 = 0.6685 and tau_rep's target
falls by 0.5 %. That gives s = -0.07, +0.14, -0.19 and +0.18 LSB, a mean
of +0.02 LSB. The spread of 0.19 LSB either side comes from the
loop-gain term, which differs between corners.

The calibration bench now ends at codes 13, 29, 5 and 3, with the
corner errors at the 250 Hz, 1 kHz and 4 kHz codes listed below
(``signoff sim signoff/euramp.toml calibration --corner CORNER
--samples 0``, schematic, 2026-12-23). Every corner is at its best
code. The search takes 0.535 ms at every corner.

========  ====  =======  =======  =======
Corner    Code  250 Hz   1 kHz    4 kHz
========  ====  =======  =======  =======
tt        13    +1.01 %  +0.51 %  +0.13 %
ss_cold   29    -0.04 %  -0.38 %  -0.59 %
ss_hot    5     -0.27 %  -0.82 %  -1.42 %
ff_hot    3     +0.17 %  -0.38 %  -0.89 %
========  ====  =======  =======  =======

With mismatch, 30 samples at tt all ended at code 13 (``signoff sim
signoff/euramp.toml calibration --corner tt --samples 30``, schematic,
2026-12-23). The table below gives their statistics.

=======  =======  =====  ============  ============
Code     Mean     Sigma  Mean - 3 s    Mean + 3 s
=======  =======  =====  ============  ============
250 Hz   +1.02 %  0.08   +0.79 %       +1.26 %
1 kHz    +0.50 %  0.07   +0.29 %       +0.72 %
4 kHz    +0.12 %  0.08   -0.10 %       +0.35 %
=======  =======  =====  ============  ============
