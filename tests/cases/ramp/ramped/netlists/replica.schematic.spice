* replica
.subckt replica VC VTH VDD VSS
rtop VDD VTH 10k   $ top of the divider
rbot VTH VSS 20k
rcharge VDD VC 100k
.ends replica
