Benches out of memory
=====================

The first whole run of ``make mismatch`` (30 samples at tt, eight at a
time, 2026-12-23) lost three samples of the ac bench to the kernel's
out-of-memory killer. One ngspice run of benches/closed_loop.sp held
3.5 GB, and benches/stability.sp 2.8 GB, because ngspice keeps every
plot of a run, and these decks make about ten analyses of every node
for each of the 16 codes.

Both decks now drop their plots with ``destroy all`` at the end of each
code, once its records are written. The loop state lives in the const
plot, which ``destroy all`` keeps. The runs then peak at 570 MB (ac)
and 372 MB (stability) and print the same figures. A save list was
tried in the ac deck first, but it left ``.noise`` with no data to
run on.
