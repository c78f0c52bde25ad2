Tie cell padding in the flow
============================

The kit's DRC deck flags npc.2 where conb_1 stands beside some cells,
so every legalisation of trim_sar keeps one site clear on each side of
it. The first setting passed the Liberty cells from ``get_lib_cells`` to
``set_placement_padding -masters``, and detailed placement stopped with
DPL-0039, because the option takes master names from the LEF.

``flow/padding.tcl`` now names ``sky130_fd_sc_hd__conb_1``. A padding is
not stored in the database, so the script runs before detailed
placement, clock tree synthesis and global routing (PRE_DETAIL_PLACE_TCL,
PRE_CTS_TCL and PRE_GLOBAL_ROUTE_TCL) and again in ``flow/post_cts.tcl``.
A padding on the master outlasts the global one that each step sets. In
the routed design, before the fillers are placed, both tie cells have at
least one free site on either side.
