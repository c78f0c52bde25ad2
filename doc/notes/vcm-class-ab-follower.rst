VCM follower with a class-AB output
===================================

The VCM reference now sits at 7/15 of VDD, from 8 unit resistors to VDD
and 7 to VSS, and its follower has a class-AB output whose quiescent
current does not follow the code. The first follower took its output
current from VBP (2 x I_b), so at the lowest code the output stage had
0.2 uA and its output impedance peaked at 180 kOhm below 4 kHz (EURAMP
architecture, section 10.4). The next stage is rated at up to 10 pF and
up to 1 uA either way, and R1 adds 1.43 uA peak at the top code with
45 mVrms in. A class-A stage would need its bias above the largest of
these currents at every code. A class-AB stage delivers them from its
gate drive and keeps only its quiescent current at rest.

Circuit
-------

A low-threshold nfet pair with a 200 nA tail drives the gate of the
output pfet (gp) through a 1:2 pfet mirror. The mirror's spare 100 nA
flows through a floating nfet and pfet pair into the gate of the output
nfet (gn) and on to one IREF unit. Two stacks at 50 nA repeat one output
gate and one floating gate each, and the translinear loops they close
set the quiescent current. When one output device takes the load, the
other keeps about half of its quiescent current. Every current comes
from the IREF diode, so the follower no longer uses VBP, which stays on
the port list of vcm and vcmcore.

The output devices carry 0.67 to 0.82 uA at rest over the corners. The
output impedance in the band rises with frequency as f/(f_c x g_m) and
the output pole g_m/C_L sets f_c, so the impedance at 4 kHz falls as
the square of the output transconductance. At 0.7 uA it stays below
2 kOhm at every corner into 60 pF (50 pF of MIM and the 10 pF load).

Each output gate has its own Miller capacitor with a series resistor
(2.9 pF with 0.7 MOhm on gp, 2.4 pF with 0.5 MOhm on gn). The gain from
gp to gn is the ratio of the floating pair's currents, and it grows to
several times when the nfet sinks (see the note on the sinking margin).
The n stack's source has a cascode that holds its drain at the level of
the p stack's diode. Without it the quiescent current at ff, 85 C rose
from 0.85 uA at 1.62 V to 0.98 uA at 1.98 V, and with it from 0.75 to
0.82 uA (``signoff sim runs/crossings.toml vcm_check --corner ff_hot``
and ``--corner ff_hot_low_vdd``, schematic, 2026-12-23).

Results
-------

The table below lists the follower's worst figures at the four sign-off
corners and the crossing at ff, 85 C and 1.62 V. All runs are
``signoff sim ... --schematic --samples 0`` of 2026-12-23 on the
preamp with the rated 10 pF on VCM. The DDA in these runs had its 16
pair devices as pfet_01v8_lvt, as the DDA for the new VCM level will
have. The phase margin and vcm_zout come from the stability bench with
no DC load, vcm_zout_all from the vcm_drive bench, and the quiescent
current from the vcm_check bench.

===============  ==========  ==========  ============  ==========
Corner           Margin      vcm_zout    vcm_zout_all  Quiescent
===============  ==========  ==========  ============  ==========
tt               70.7 deg    1240 Ohm    1245 Ohm      0.74 uA
ss_cold          63.7 deg    1008 Ohm    1011 Ohm      0.67 uA
ss_hot           71.8 deg    1825 Ohm    1833 Ohm      0.71 uA
ff_hot           77.0 deg    1687 Ohm    1693 Ohm      0.82 uA
ff_hot_low_vdd   74.6 deg    1901 Ohm    1908 Ohm      0.75 uA
===============  ==========  ==========  ============  ==========

At ff_hot_low_vdd the stability bench's post script stopped at code 13,
because the follower's loop gain there starts at -172 deg. With VCM
driven by a source, the rest of the preamp loads it with about -1.1 uS
at the top code, since OUT moves 1.6 times as far as VCM in that DDA. The loop
gain measured at the probe includes that negative load, while the
follower's closed-loop output conductance of about 1 mS swamps it. The
margin in the table covers codes 0 to 12, and vcm_zout at the top code
was read from the bench's record with ``measure::peak_below``. The
negative load was found by ngspice on the bench's run deck with the
follower's output opened and VCM driven by a source.

The vcm_check bench adds loads of 2.43 uA either way (1 uA and R1's
peak). Its lowest margin over those loads is 65.0 deg (ss_cold, no
load), and its least drain-source voltages are 0.33 V on the tail,
0.59 V on the pair (both ss_cold), 0.23 V on the mirror
(ff_hot_low_vdd) and 0.20 V on the bias sources (ss_cold).

Supply current
--------------

The idd bench gave 29.42 uA at the top code and 11.05 % at the lowest
code at tt, and 30.78 uA and 13.39 % at ff_hot (``signoff sim
signoff/euramp.toml idd --corner tt`` and ``--corner ff_hot``,
schematic, same DDA). The first follower gave 32.09 uA and 7.33 % at
tt and 33.42 uA and 9.41 % at ff_hot, with the DDA's regular-threshold
pairs. The follower with its divider draws 1.20 to 1.37 uA at every
code (vcm_check), of which the follower takes 1.14 uA at tt and
1.22 uA at ff_hot. Without the follower the rest of the macro draws
2.90 uA at the lowest code and 29.56 uA at the top code at ff_hot
(9.8 %). A share of 12 % would leave the follower 0.74 uA, less than
its output stage alone carries at rest there (0.82 uA), so the aim of
12 % is met at tt and missed at ff_hot.
