VCM offset from the follower's mirror
=====================================

The follower's pfet mirror gives gp twice the current of its diode.
Drawn as one w = 8 device against a w = 4 diode, it left VCM 8.4 mV
above the divider at tt with no load (``signoff sim
runs/crossings.toml vcm_check --corner tt --schematic``, 2026-12-23).
The two widths fall into different bins of the kit's model, so the
ratio was not 2. The difference flows into gp, and the input pair's
transconductance of about 2.5 uS turns it into offset.

The output side is now two devices of the diode's size (xpmb, xpmc),
and the tail is two IREF units in parallel for the same reason. The
same bench gives 0.12 mV at tt and -1.4 to 0.8 mV over loads of
2.43 uA either way at every corner and crossing.
