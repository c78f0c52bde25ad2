SDC variables in the report session
===================================

``read_sdc`` evaluates the SDC in the global namespace of the OpenROAD
session. The trim code and done ports were first collected in a
variable named ``results``, which replaced the report script's own
folder of the same name. ``read_spef`` was then handed a list of port
handles as its folder and failed.

The SDC's port lists are now named ``replica_controls`` and
``result_ports``, and ``flow/report.tcl`` keeps its own values in
``flow_results`` and ``flow_report``. Any new variable in either file
must take a name that the other does not use.
