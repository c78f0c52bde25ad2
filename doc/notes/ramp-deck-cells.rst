Ramp benches refused their cell list
====================================

The settled and ramped trim searches are plain decks (``cal_chain.sp``
and ``ramp_search.sp``) run as signoff deck benches. They were first
given the ``cell`` key of the drift bench, which lists every leaf so
that a command bench's netlist holds the extracted DDA. signoff stopped
before any simulation with "the deck of bench ramped does not
instantiate codebuf, idac, dda, rdac, c1trim and 2 more"
(``signoff sim runs/ramp.toml ramped --corner tt_linear``). On a deck
bench the key names cells that the deck itself instantiates, and both
decks instantiate calib alone.

A deck bench already takes every leaf that it reaches from signoff,
extracted where a layout is given, so the key is not needed for the
sign-off netlist. The calibration chain reaches the replica, the
StrongARM and the kit buffer, none of them drawn, and holds no DDA. The
benches in ``runs/ramp.toml`` now carry no ``cell`` key, and the record
names the simulated cells from the runs' ``netlists`` folders (schematic
replica, strongarm and sky130_fd_sc_hd__buf_2) and the level above them
(calib from ``cells/``).
