#!/usr/bin/env tclsh
#======================================================================
# step.tcl    code span and code-step excursions at OUT
#======================================================================
# Usage: tclsh benches/step.tcl ?FOLDER?

source [file join [file dirname [info script]] .. scripts measure.tcl]

set folder [measure::run_folder step.tcl [lindex $argv 0]]

# Code changes of step.sp in seconds, with the record's end last. Each
# one-step change is judged up to the next change.
set changes {0.5e-3 5e-3 9.5e-3 10.5e-3 11.5e-3 12.5e-3 13e-3 13.5e-3 14e-3}
set windows {
    0to1   0 1
    1to0   1 2
    7to8   3 4
    8to7   4 5
    14to15 6 7
    15to14 7 8
}

#----------------------------------------------------------------------
# span over the codes
#----------------------------------------------------------------------
set channel [open [file join $folder run.log] r]
set output [read $channel]
close $channel
set levels [measure::printed $output dc_mv 16]
measure::print span_mv [measure::span $levels]

#----------------------------------------------------------------------
# excursions after each one-step change
#----------------------------------------------------------------------
# OUT alone and OUT against VCM are both judged, because VCM moves with
# the code as well, and the larger counts.
set record [measure::read_wrdata [file join $folder step]]
set times [measure::scale $record]
set signals [list [measure::vector $record relative] [measure::vector $record absolute]]

foreach {name first last} $windows {
    set start [lindex $changes $first]
    set stop [lindex $changes $last]
    set peaks {}
    set settling {}
    foreach signal $signals {
        lappend peaks [measure::peak_from_final $times $signal $start $stop]
        lappend settling [measure::settling_time $times $signal $start $stop 1e-4]
    }
    measure::print step_mv [expr {1e3 * [measure::worst max $peaks]}]
    measure::print step_settle_ms [expr {1e3 * [measure::worst max $settling]}]
}
