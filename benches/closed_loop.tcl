#!/usr/bin/env tclsh
#======================================================================
# closed_loop.tcl    gain, corner and noise figures per code
#======================================================================
# Usage: tclsh benches/closed_loop.tcl ac|noise [FOLDER]
# Reads ac_K and noise_K (K = 0..15) written by closed_loop.sp, and the
# offsets and supply currents that it printed in run.log.

source [file join [file dirname [info script]] .. scripts measure.tcl]

lassign $argv mode folder
set folder [measure::run_folder closed_loop.tcl $folder]
if {$mode ni {ac noise}} {
    error "usage: closed_loop.tcl ac|noise ?FOLDER?"
}

# Offsets and supply currents of every code, as the deck printed them
set channel [open [file join $folder run.log] r]
set output [read $channel]
close $channel
set offsets [measure::printed $output out_offset_mv 16]
set currents [measure::printed $output supply_ua 16]
if {$mode eq "noise"} {
    if {![info exists ::env(SIGNOFF_TEMP)]} {
        error "closed_loop.tcl: SIGNOFF_TEMP is not set, so NEF has no temperature"
    }
    set temperature [measure::require_number SIGNOFF_TEMP $::env(SIGNOFF_TEMP)]
}

set gains {}
for {set code 0} {$code < 16} {incr code} {
    set target [expr {250.0 * ($code + 1)}]

    # corner at the bench's trim
    set response [measure::read_wrdata [file join $folder ac_$code]]
    lassign [measure::corner [measure::scale $response] \
        [measure::vector $response response] [expr {$target / 10.0}]] gain corner

    if {$mode eq "ac"} {
        measure::print gain_db $gain
        lappend gains $gain
        measure::print corner_hz $corner
        measure::print ideal_trim_err_pct [expr {100.0 * ($corner / $target - 1.0)}]
    } else {
        set noise [measure::read_wrdata [file join $folder noise_$code]]
        set rms [measure::noise_rms [measure::scale $noise] \
            [measure::vector $noise inoise_spectrum] 100.0 $corner]
        measure::print in_uvrms [expr {1e6 * $rms}]

        # NEF with the code's own current and corner
        set nef [measure::nef $rms [expr {1e-6 * [lindex $currents $code]}] \
            $corner $temperature]
        if {$code == 0} {
            measure::print nef_low $nef
        } elseif {$code == 15} {
            measure::print nef_top $nef
        }
    }
}

# Lowest and highest gain over the codes, once a run, for the rows that
# judge the spread over mismatch samples.
if {$mode eq "ac"} {
    measure::print gain_min_db [measure::worst min $gains]
    measure::print gain_max_db [measure::worst max $gains]

    # the signed offset of the code farthest from VCM, once a run
    measure::print offset_worst_mv [measure::extreme $offsets]
}
