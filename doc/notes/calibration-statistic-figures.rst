Statistic rows on a repeated figure
===================================

The first row on the corner error under mismatch took
calibration.corner_err_pct with statistic = "3sigma". signoff measured
nothing for it, because the calibration bench prints that figure once
for each of its three codes and a statistic takes one value a sample
(``signoff sim signoff/euramp.toml calibration --corner tt --samples
30``, schematic, 2026-12-23).

The bench now also prints each code's error under its own name
(corner_err_250hz_pct, corner_err_1000hz_pct and
corner_err_4000hz_pct), and each has its own row. The locked rows still
take corner_err_pct.
