#!/usr/bin/env tclsh
#======================================================================
# settle.tcl    OUT's settling after each code step
#======================================================================
# Usage: tclsh benches/settle.tcl [FOLDER]
# Reads settle (OUT against VCM) written by settle.sp.

source [file join [file dirname [info script]] .. scripts measure.tcl]

set folder [measure::run_folder settle.tcl [lindex $argv 0]]
set record [measure::read_wrdata [file join $folder settle]]
set times [measure::scale $record]
set output [measure::vector $record output]

# Each step is judged up to the next one, against a 1 mV band about the
# value it ends at.
foreach {name start stop} {down 1e-3 8e-3 up 8e-3 10e-3} {
    set time [measure::settling_time $times $output $start $stop 1e-3]
    measure::print settle_${name}_ms [expr {1e3 * $time}]
    measure::print peak_${name}_mv [expr {1e3 * [measure::peak_from_final $times $output $start $stop]}]
}
