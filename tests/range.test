#======================================================================
# range.test    input-range testbench levels and post script
#======================================================================

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set deck [file join $root benches range.sp]
set post [file join $root benches range.tcl]

#======================================================================
# Helpers
#======================================================================

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Levels in mVrms and their start times in ms, from the deck's stacked
# sources: each adds its peak amplitude from its delay on.
proc deck_levels {} {
    set levels {}
    set starts {}
    set total 0.0
    foreach {line peak delay} [regexp -all -inline -line \
            {^vsig\d+\s+\S+\s+\S+\s+dc 0.*sin\(0 \{sqrt\(2\)\*(\S+)\}\s+1k\s+(\S+)\)} \
            [read_file $::deck]] {
        set total [expr {$total + 1e3 * $peak}]
        lappend levels [expr {round($total * 10) / 10.0}]
        lappend starts [expr {$delay eq "0" ? 0.0 : [string map {m ""} $delay] + 0.0}]
    }
    return [list $levels $starts]
}

proc post_value {name} {
    if {![regexp -line "^set $name\\s+(.*)$" [read_file $::post] -> value]} {
        error "no $name in the post script"
    }
    return [string trim $value " {}"]
}

# A run folder of the range bench's form, with the input given by levels
# (mVrms, 2 ms each) and OUT ten times the input, clipped at +/-clip
# about 0.45 V. The response is one pole at 4 kHz with a gain of 10, and
# the input noise density is flat at density V/rtHz.
proc write_run {folder levels clip density {skip {}}} {
    set pi [expr {acos(-1.0)}]
    if {"response" ni $skip} {
        set channel [open [file join $folder response] w]
        puts $channel " frequency response response"
        for {set index 0} {$index <= 100} {incr index} {
            set frequency [expr {10.0 * pow(10.0, $index / 20.0)}]
            set ratio [expr {$frequency / 4000.0}]
            set denominator [expr {1.0 + $ratio * $ratio}]
            puts $channel [format " %.10e %.10e %.10e" $frequency \
                [expr {10.0 / $denominator}] [expr {-10.0 * $ratio / $denominator}]]
        }
        close $channel
    }
    if {"noise" ni $skip} {
        set channel [open [file join $folder noise] w]
        puts $channel " frequency inoise_spectrum"
        for {set index 0} {$index <= 60} {incr index} {
            puts $channel [format " %.10e %.10e" [expr {100.0 * pow(10.0, $index / 20.0)}] $density]
        }
        close $channel
    }
    set channel [open [file join $folder tone] w]
    puts $channel " time relative absolute input"
    set sample 0
    foreach level $levels {
        for {set count 0} {$count < 2000} {incr count} {
            set time [expr {1e-6 * $sample}]
            set input [expr {sqrt(2.0) * 1e-3 * $level * sin(2.0 * $pi * 1000.0 * $time)}]
            set relative [expr {max(-$clip, min($clip, 10.0 * $input))}]
            puts $channel [format " %.10e %.10e %.10e %.10e" $time $relative \
                [expr {0.45 + $relative}] $input]
            incr sample
        }
    }
    close $channel
}

proc same_numbers {first second} {
    if {[llength $first] != [llength $second]} {
        return 0
    }
    foreach a $first b $second {
        if {abs($a - $b) > 1e-9} {
            return 0
        }
    }
    return 1
}

proc run_post {folder} {
    set status [catch {exec [info nameofexecutable] $::post $folder 2>@1} output]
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

set levels {20 25 30 35 40 42.5 45 47.5 50 55 60 65 70}

#======================================================================
# Levels
#======================================================================

test levels-shared {the post script reads the levels that the deck applies} -body {
    lassign [deck_levels] deck_levels starts
    set expected_starts {}
    for {set index 0} {$index < [llength $deck_levels]} {incr index} {
        lappend expected_starts [expr {2.0 * $index}]
    }
    list [same_numbers $deck_levels [post_value levels]] [same_numbers $starts $expected_starts] \
        [post_value hold] [post_value limit]
} -result {1 1 2e-3 -40.0}

#======================================================================
# Post script
#======================================================================

# A clip at 0.58 V leaves 40 mVrms (0.566 V peak at OUT) untouched and
# clips 42.5 mVrms (0.601 V peak). The corner lies 3 dB below the gain at
# 400 Hz, where the pole already takes 0.043 dB, so at 4000 x sqrt(1.01 x
# 10^0.3 - 1) = 4030.3 Hz. The noise of 1 uV/rtHz from 100 Hz to there is
# 62.69 uVrms, and the dynamic range 20 log10(40 / 0.06269) = 56.097 dB.
test post-range {the range ends below the first clipped level} -setup {
    set folder [makeDirectory range_run]
    write_run $folder $levels 0.58 1e-6
} -body {
    lassign [run_post $folder] status output
    set thds [figure $output thd_level_dbc]
    list $status [figure $output input_range_mvrms] \
        [expr {abs([figure $output noise_top_uvrms] - 62.69) < 0.05}] \
        [expr {abs([figure $output dynamic_range_db] - 56.097) < 0.01}] \
        [llength $thds] [expr {[tcl::mathfunc::max {*}[lrange $thds 0 4]] < -100.0}] \
        [expr {[lindex $thds 5] > -40.0}]
} -cleanup {
    removeDirectory range_run
} -result {0 40 1 1 13 1 1}

test post-swing {OUT's lowest and highest value at the range's level} -setup {
    set folder [makeDirectory range_run]
    write_run $folder $levels 0.58 1e-6
} -body {
    lassign [run_post $folder] status output
    set peak [expr {10.0 * sqrt(2.0) * 40e-3}]
    list $status [expr {abs([figure $output out_min_v] - (0.45 - $peak)) < 1e-4}] \
        [expr {abs([figure $output out_max_v] - (0.45 + $peak)) < 1e-4}]
} -cleanup {
    removeDirectory range_run
} -result {0 1 1}

test post-lowest-fails {a clip below the lowest level leaves no figure} -setup {
    set folder [makeDirectory range_run]
    write_run $folder $levels 0.2 1e-6
} -body {
    lassign [run_post $folder] status output
    list $status [string match {*range lies below the sweep*} $output]
} -cleanup {
    removeDirectory range_run
} -result {1 1}

test post-wrong-levels {an input off the schedule fails} -setup {
    set folder [makeDirectory range_run]
    write_run $folder [lreplace $levels 3 3 37] 0.58 1e-6
} -body {
    lassign [run_post $folder] status output
    list $status [string match {*reads 37.000 mVrms from 0.007 s, where 35 mVrms was expected*} $output]
} -cleanup {
    removeDirectory range_run
} -result {1 1}

test post-short-record {a record that ends early fails} -setup {
    set folder [makeDirectory range_run]
    write_run $folder [lrange $levels 0 11] 0.58 1e-6
} -body {
    lindex [run_post $folder] 0
} -cleanup {
    removeDirectory range_run
} -result 1

test post-missing-noise {a folder without the noise record fails} -setup {
    set folder [makeDirectory range_run]
    write_run $folder $levels 0.58 1e-6 noise
} -body {
    lassign [run_post $folder] status output
    list $status [string match {*measure: no such file:*noise*} $output]
} -cleanup {
    removeDirectory range_run
} -result {1 1}

test post-garbled-noise {a garbled noise record fails} -setup {
    set folder [makeDirectory range_run]
    write_run $folder $levels 0.58 1e-6 noise
    set channel [open [file join $folder noise] w]
    puts $channel " frequency inoise_spectrum\n 1.0e+02 1.0e-06\n 1.1e+02 nan"
    close $channel
} -body {
    lassign [run_post $folder] status output
    list $status [string match {*NaN in inoise_spectrum*} $output]
} -cleanup {
    removeDirectory range_run
} -result {1 1}

cleanupTests
