#======================================================================
# trim_sar.sdc    trim search logic constraints
#======================================================================

set period 10000.0

#----------------------------------------------------------------------
# clock
#----------------------------------------------------------------------
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.50 [get_clocks clk]
set_clock_uncertainty -hold  0.10 [get_clocks clk]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

#----------------------------------------------------------------------
# environment
#----------------------------------------------------------------------
# Every port meets one kit buffer (buf_2) of the macro's own, with a
# short wire.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.015 [all_outputs]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late  1.05

#----------------------------------------------------------------------
# comparator result
#----------------------------------------------------------------------
# The comparator is strobed one period before cmp is sampled, and it
# regenerates slowly from a small overdrive, so it is given half the
# period.
set_input_delay -clock clk -max [expr {0.5 * $period}] [get_ports cmp]
set_input_delay -clock clk -min 0.1 [get_ports cmp]

#----------------------------------------------------------------------
# replica and comparator controls
#----------------------------------------------------------------------
# The replica charges over eight periods. Its switches may lag the
# clock edge by 0.1 % of that window (80 ns), and the output delay takes
# the rest of the period.
set replica_controls [get_ports {s[*] chg dis en strobe}]
set_output_delay -clock clk -max [expr {$period - 80.0}] $replica_controls
set_output_delay -clock clk -min 0.0 $replica_controls

#----------------------------------------------------------------------
# trim code and done
#----------------------------------------------------------------------
set result_ports [get_ports {trim[*] done}]
set_output_delay -clock clk -max [expr {0.2 * $period}] $result_ports
set_output_delay -clock clk -min 0.0 $result_ports

#----------------------------------------------------------------------
# asynchronous reset
#----------------------------------------------------------------------
# rst_n is asserted at any time and its release passes the block's own
# two-flop synchroniser, so it has no clocked budget. The input delay
# only anchors the port, the delay to the flops is bounded, and the hold
# and removal checks are false.
set_input_delay -clock clk 0.0 [get_ports rst_n]
set_max_delay 10.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
