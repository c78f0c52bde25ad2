SR latch flips in the offset bench
==================================

The first offset bench found each trip point where cmp crossed
mid-rail and required one crossing on each ramp. Five of the first 30
mismatch samples failed that check (``signoff sim signoff/euramp.toml
strongarm --corner tt --samples 30``, schematic, 2026-12-23). In each
failure the SR latch had changed state within 0.2 ns after a
breakpoint of the strobe source, before the kit buffer had moved and
with no drive on the latch, and the decision 1.6 ns later set it back.
The flip comes from ngspice's first step after a breakpoint that
follows a long step. Sample 2 showed none with steps held to 50 ns or
20 ns, at up to twice the run time, and a run at 0.5 us steps showed
more of them.

The bench now samples the records on a 0.1 us grid and reads each
decision 2.5 us after its strobe, when the comparator has overwritten
any such flip, and each input 0.1 us ahead of the strobe. Every
decision must be a clean level and each ramp must hold one flip, or
the run fails. The failing samples then gave offsets, for example
-14.44 mV for sample 2, against -14.43 mV from the first measurement
with 20 ns steps.

The logic samples cmp at a clock edge, so a flip at the clock's own
breakpoint could reach it. Copies of the calibration bench's search
deck with cmp saved show no change of cmp outside the 200 ns after a
strobe at tt and ss_hot (ngspice, schematic, 2026-12-23).
