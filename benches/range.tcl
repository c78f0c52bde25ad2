#!/usr/bin/env tclsh
#======================================================================
# range.tcl    input range and dynamic range at the top code
#======================================================================
# Usage: tclsh benches/range.tcl ?FOLDER?

source [file join [file dirname [info script]] .. scripts measure.tcl]

set folder [measure::run_folder range.tcl [lindex $argv 0]]

# Tone levels of range.sp in mVrms, each held for 2 ms from t = 0. THD
# is taken over the last millisecond of each.
set levels {20 25 30 35 40 42.5 45 47.5 50 55 60 65 70}
set hold   2e-3
set limit  -40.0

#----------------------------------------------------------------------
# noise to the measured corner
#----------------------------------------------------------------------
set response [measure::read_wrdata [file join $folder response]]
lassign [measure::corner [measure::scale $response] \
    [measure::vector $response response] 400.0] gain corner
set noise [measure::read_wrdata [file join $folder noise]]
set noise_rms [measure::noise_rms [measure::scale $noise] \
    [measure::vector $noise inoise_spectrum] 100.0 $corner]
measure::print noise_top_uvrms [expr {1e6 * $noise_rms}]

#----------------------------------------------------------------------
# THD of each level
#----------------------------------------------------------------------
set record [measure::read_wrdata [file join $folder tone]]
set times [measure::scale $record]
set input [measure::vector $record input]

# The input is read back, so that a schedule that differs from the
# deck's fails instead of judging the wrong level.
set windows {}
set index 0
foreach level $levels {
    incr index
    set stop [expr {$index * $hold}]
    set start [expr {$stop - 1e-3}]
    set amplitude [measure::tone_amplitude $times $input 1000.0 $start $stop]
    set measured [expr {1e3 * $amplitude / sqrt(2.0)}]
    if {abs($measured / $level - 1.0) > 0.01} {
        error "range.tcl: the input reads [format %.3f $measured] mVrms\
            from [format %g $start] s, where $level mVrms was expected"
    }
    lappend windows [list $start $stop]
}

set thds [measure::thd_windows $times [measure::vector $record relative] 1000.0 $windows]
foreach distortion $thds {
    measure::print thd_level_dbc $distortion
}

#----------------------------------------------------------------------
# range, dynamic range and OUT's swing at the range
#----------------------------------------------------------------------
set range [measure::input_range $levels $thds $limit]
measure::print input_range_mvrms $range
measure::print dynamic_range_db [measure::dynamic_range [expr {1e-3 * $range}] $noise_rms]

lassign [lindex $windows [lsearch -exact -real $levels $range]] start stop
set swing {}
foreach {time value} [measure::window $times [measure::vector $record absolute] $start $stop] {
    lappend swing $value
}
measure::print out_min_v [measure::worst min $swing]
measure::print out_max_v [measure::worst max $swing]
