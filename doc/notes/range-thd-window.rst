THD windows of the stepped tone
===============================

The range bench holds each tone level for 2 ms and takes its THD over
the last millisecond, a thousand samples of the linearized record. The
first post script cut each window with ``measure::window``, which keeps
the samples with start <= t < stop. From the second level on, the start
computed as 2 ms x n - 1 ms came out a rounding step above the sample
time read back from the record, so the window lost its first sample and
held 999. ``measure::thd`` then found no whole period in it and the post
script failed (``signoff sim signoff/euramp.toml range --corner tt``,
extracted DDA: "record of 0.000999 s is shorter than one period of
1000.0 Hz").

``measure::thd_windows`` now moves both ends of a window back by a
millionth of its length before it selects the samples, so a time that
sits a rounding step off an end stays on its side. A test shifts every
sample time by one part in 10^15 and checks that the THD is unchanged.
