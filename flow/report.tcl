#======================================================================
# report.tcl    slack, DRC and antennas of routed trim_sar
#======================================================================

foreach name {RESULTS_DIR SLOW_LIB_FILES FAST_LIB_FILES TRIM_SAR_SDC FLOW_REPORT} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "report.tcl: $name is not set"
    }
}
set flow_results $::env(RESULTS_DIR)
set flow_report $::env(FLOW_REPORT)

#----------------------------------------------------------------------
# routed design
#----------------------------------------------------------------------
define_corners slow fast
foreach corner {slow fast} {
    foreach path $::env([string toupper $corner]_LIB_FILES) {
        read_liberty -corner $corner $path
    }
}
read_db [file join $flow_results 6_final.odb]

set ::clock_tree_built 1
read_sdc $::env(TRIM_SAR_SDC)

# The kit's extraction rules hold one RC corner, so both corners take
# the same parasitics.
read_spef [file join $flow_results 6_final.spef]

#----------------------------------------------------------------------
# routing and antennas
#----------------------------------------------------------------------
# The detailed router keeps its last violations as markers in the
# database, where a design that was never routed has none.
set category [[ord::get_db_block] findMarkerCategory DRC]
if {$category eq "NULL"} {
    error "report.tcl: 6_final.odb holds no result of the detailed router"
}
set routing_drc [$category getMarkerCount]
set antenna_nets [check_antennas]

set channel [open $flow_report w]
puts $channel "time_unit_s  [sta::unit_scale time]"
puts $channel "routing_drc  $routing_drc"
puts $channel "antenna_nets $antenna_nets"
close $channel

#----------------------------------------------------------------------
# slack by path group
#----------------------------------------------------------------------
proc heading {text} {
    set channel [open $::flow_report a]
    puts $channel $text
    close $channel
}

foreach corner {slow fast} {
    foreach side {max min} {
        heading "slack $side $corner"
        report_checks -path_delay $side -scenes $corner -format slack_only -digits 3 >> $flow_report
    }
}

#----------------------------------------------------------------------
# constraint check
#----------------------------------------------------------------------
heading constraints
check_setup -verbose >> $flow_report
heading end
