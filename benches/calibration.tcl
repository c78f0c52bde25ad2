#!/usr/bin/env tclsh
#======================================================================
# calibration.tcl    trim search, then corner errors after and before
#======================================================================
# Usage: tclsh benches/calibration.tcl, as a signoff command bench.
#
# The search (cal_chain.sp) and the corners (calibration.sp) are two
# ngspice runs, because the logic runs in d_cosim and Icarus can start
# only once in a process. An .ac after the transient would find the
# logic with no ports.

source [file join [file dirname [info script]] .. scripts measure.tcl]

set benches [file dirname [file normalize [info script]]]
set root [file dirname $benches]
source [file join $root scripts deck.tcl]

cd $folder

#======================================================================
# Trim search
#======================================================================
set output [simulate search cal_chain.sp]
set codes [regexp -all -inline -line {^cal_code = (\d+)\s*$} $output]
if {[llength $codes] != 2} {
    error "calibration.tcl: the search printed no single cal_code"
}
set code [lindex $codes 1]

#======================================================================
# Corners after and before the trim
#======================================================================
simulate corners calibration.sp [list ".param cal_code=$code"]

foreach {record figure} {trimmed corner_err_pct untrimmed untrimmed_err_pct} {
    foreach setting {0 3 15} {
        set target [expr {250.0 * ($setting + 1)}]
        set response [measure::read_wrdata [file join $folder ${record}_$setting]]
        lassign [measure::corner [measure::scale $response] \
            [measure::vector $response response] [expr {$target / 10.0}]] gain corner
        set error [expr {100.0 * ($corner / $target - 1.0)}]
        measure::print ${record}_corner_hz $corner
        measure::print $figure $error

        # one value a sample for the rows that take a statistic
        if {$record eq "trimmed"} {
            measure::print corner_err_[expr {int($target)}]hz_pct $error
        }
    }
}
