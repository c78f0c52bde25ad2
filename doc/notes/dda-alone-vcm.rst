DDA-alone bench at the wrong common mode
========================================

The DDA-alone bench held VCM at VDD/4 after the pairs became
low-threshold pfets. At 85 C their V_GS is small enough that gates a
quarter of VDD above ground leave the drains above the gates by more
than a threshold, so the pairs sat in triode, the loop lost its gain and
ff_hot printed an output offset of -412 mV and missed input_noise (2693
nV/rtHz on the schematic, ``signoff sim signoff/dda.toml alone --corner
ff_hot --schematic``, 2026-12-23). The bench, not the amplifier, was off
its operating point: the core works with VCM at 7/15 of VDD, as the
preamplifier biases it.

The bench now sets VCM to 7/15 of VDD and loads SX and SY with the top
code's R_s, 47.6 kOhm each (44.6 kOhm of switched legs in parallel with
the fixed leg, and 3.4 kOhm in series), with the final schematic's six
tail units a side. ``signoff run signoff/dda.toml -j 2`` then printed
offsets of +0.045 mV at tt, +0.327 mV at ss_cold and -0.246 mV at ff_hot
and met input_noise at every corner, at most 50.80 nV/rtHz at ff_hot
(extracted, 2026-12-23).
