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
set code [searched_code [simulate search cal_chain.sp]]

#======================================================================
# Corners after and before the trim
#======================================================================
simulate corners calibration.sp [list ".param cal_code=$code"]

foreach {record figure} {trimmed corner_err_pct untrimmed untrimmed_err_pct} {
    foreach setting {0 3 15} {
        set target [expr {250.0 * ($setting + 1)}]
        set corner [setting_corner $record $setting]
        set error [expr {100.0 * ($corner / $target - 1.0)}]
        measure::print ${record}_corner_hz $corner
        measure::print $figure $error

        # one value a sample for the rows that take a statistic
        if {$record eq "trimmed"} {
            measure::print corner_err_[expr {int($target)}]hz_pct $error
        }
    }
}
