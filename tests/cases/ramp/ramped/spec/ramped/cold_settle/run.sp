* run at cold_settle
.include cells.spice
.subckt calib CLK RST_N VDD VSS
xrep VC VTH VDD VSS
+ replica
.ends calib
.subckt euramp VDD VSS
xpath VDD VSS preamp
.ends euramp
vdd vdd 0 {vdd}
xcal clk rst_n vdd 0 calib
.control
echo "cal_code = $&code"
.endc
.end
