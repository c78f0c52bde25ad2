#======================================================================
# closed_loop.test    offset and NEF figures of the closed-loop benches
#======================================================================

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set post [file join $root benches closed_loop.tcl]

#======================================================================
# Helpers
#======================================================================

# A run folder of the closed-loop bench's form. Code k has one pole at
# 250 (k + 1) Hz with a gain of 10, a flat input noise density, and the
# offset and supply current given. Lines of run.log named in drop are
# left out.
proc write_run {folder offsets currents densities {drop {}}} {
    for {set code 0} {$code < 16} {incr code} {
        set pole [expr {250.0 * ($code + 1)}]
        set channel [open [file join $folder ac_$code] w]
        puts $channel " frequency response response"
        for {set index 0} {$index <= 100} {incr index} {
            set frequency [expr {10.0 * pow(10.0, $index / 20.0)}]
            set ratio [expr {$frequency / $pole}]
            set denominator [expr {1.0 + $ratio * $ratio}]
            puts $channel [format " %.10e %.10e %.10e" $frequency \
                [expr {10.0 / $denominator}] [expr {-10.0 * $ratio / $denominator}]]
        }
        close $channel

        set channel [open [file join $folder noise_$code] w]
        puts $channel " frequency inoise_spectrum"
        for {set index 0} {$index <= 60} {incr index} {
            puts $channel [format " %.10e %.10e" [expr {100.0 * pow(10.0, $index / 20.0)}] \
                [lindex $densities $code]]
        }
        close $channel
    }

    set channel [open [file join $folder run.log] w]
    foreach offset $offsets current $currents {
        if {"offset" ni $drop} {
            puts $channel "out_offset_mv = $offset"
        }
        if {"current" ni $drop} {
            puts $channel "supply_ua = $current"
        }
    }
    close $channel
}

proc run_post {mode folder {temperature 27}} {
    set saved [array get ::env SIGNOFF_TEMP]
    unset -nocomplain ::env(SIGNOFF_TEMP)
    if {$temperature ne ""} {
        set ::env(SIGNOFF_TEMP) $temperature
    }
    set status [catch {exec [info nameofexecutable] $::post $mode $folder 2>@1} output]
    unset -nocomplain ::env(SIGNOFF_TEMP)
    array set ::env $saved
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $status $output]
}

proc figure {output name} {
    set values {}
    foreach {line value} [regexp -all -inline -line "^$name = (\\S+)$" $output] {
        lappend values $value
    }
    return $values
}

# The corner sits 3 dB below the gain at a tenth of the pole, which the
# pole already lowers by 0.043 dB: at the pole times
# sqrt(1.01 x 10^0.3 - 1).
proc expected_nef {density current code celsius} {
    set corner [expr {250.0 * ($code + 1) * sqrt(1.01 * pow(10.0, 0.3) - 1.0)}]
    set noise [expr {$density * sqrt($corner - 100.0)}]
    set kelvin [expr {$celsius + 273.15}]
    set kt [expr {1.380649e-23 * $kelvin}]
    set thermal_voltage [expr {$kt / 1.602176634e-19}]
    return [expr {$noise * sqrt(2.0 * $current / (acos(-1.0) * $thermal_voltage * 4.0 * $kt * $corner))}]
}

set currents {}
set densities {}
set offsets {}
for {set code 0} {$code < 16} {incr code} {
    lappend currents [expr {2.35 + 1.98 * $code}]
    lappend densities [expr {60e-9 * sqrt(16.0 / ($code + 1))}]
    lappend offsets [expr {-0.5 * $code - 1.0}]
}

#======================================================================
# Offset
#======================================================================

test offset-worst-negative {the offset farthest from VCM, negative} -setup {
    set folder [makeDirectory closed_loop_run]
    write_run $folder [lreplace $offsets 0 0 3.0] $currents $densities
} -body {
    lassign [run_post ac $folder] status output
    list $status [figure $output offset_worst_mv]
} -cleanup {
    removeDirectory closed_loop_run
} -result {0 -8.5}

test offset-worst-positive {the offset farthest from VCM, positive} -setup {
    set folder [makeDirectory closed_loop_run]
    write_run $folder [lreplace $offsets 2 2 9.0] $currents $densities
} -body {
    lassign [run_post ac $folder] status output
    list $status [figure $output offset_worst_mv]
} -cleanup {
    removeDirectory closed_loop_run
} -result {0 9}

test offset-missing {a run.log without the offsets fails} -setup {
    set folder [makeDirectory closed_loop_run]
    write_run $folder $offsets $currents $densities offset
} -body {
    lassign [run_post ac $folder] status output
    list $status [string match {*expected 16 'out_offset_mv = number' lines, found 0*} $output]
} -cleanup {
    removeDirectory closed_loop_run
} -result {1 1}

#======================================================================
# Noise efficiency factor
#======================================================================

test nef-codes {each code's NEF takes its own current, corner and noise} -setup {
    set folder [makeDirectory closed_loop_run]
    write_run $folder $offsets $currents $densities
} -body {
    lassign [run_post noise $folder 85] status output
    set low [expected_nef [lindex $densities 0] [expr {1e-6 * [lindex $currents 0]}] 0 85]
    set top [expected_nef [lindex $densities 15] [expr {1e-6 * [lindex $currents 15]}] 15 85]
    list $status [expr {abs([figure $output nef_low] / $low - 1.0) < 2e-3}] \
        [expr {abs([figure $output nef_top] / $top - 1.0) < 2e-3}] \
        [llength [figure $output in_uvrms]]
} -cleanup {
    removeDirectory closed_loop_run
} -result {0 1 1 16}

test nef-no-temperature {noise mode without SIGNOFF_TEMP fails} -setup {
    set folder [makeDirectory closed_loop_run]
    write_run $folder $offsets $currents $densities
} -body {
    lassign [run_post noise $folder ""] status output
    list $status [string match {*SIGNOFF_TEMP is not set*} $output]
} -cleanup {
    removeDirectory closed_loop_run
} -result {1 1}

test nef-missing-current {a run.log without supply currents fails} -setup {
    set folder [makeDirectory closed_loop_run]
    write_run $folder $offsets $currents $densities current
} -body {
    lassign [run_post noise $folder] status output
    list $status [string match {*expected 16 'supply_ua = number' lines, found 0*} $output]
} -cleanup {
    removeDirectory closed_loop_run
} -result {1 1}

test nef-garbled-temperature {a temperature that is not a number fails} -setup {
    set folder [makeDirectory closed_loop_run]
    write_run $folder $offsets $currents $densities
} -body {
    lassign [run_post noise $folder hot] status output
    list $status [string match {*SIGNOFF_TEMP must be a finite number*} $output]
} -cleanup {
    removeDirectory closed_loop_run
} -result {1 1}

cleanupTests
