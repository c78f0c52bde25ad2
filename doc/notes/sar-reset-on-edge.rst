Reset on a clock edge in the search testbench
=============================================

The first search testbench asserted RST_N for each new search on the
falling edge where the last check of the previous search ran. The
monitor that starts watching TRIM after CAL_DONE runs on the same edge.
When it ran first, it armed itself after the testbench had disarmed it,
so the return of TRIM to 10000 under reset was counted as a change after
CAL_DONE, and the next search as CAL_DONE falling without a reset. Every
reset is now asserted 1 us after a falling edge, clear of both edges.
