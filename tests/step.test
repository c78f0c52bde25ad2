#======================================================================
# step.test    code-step testbench schedule and post script
#======================================================================

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set deck [file join $root benches step.sp]
set post [file join $root benches step.tcl]

#======================================================================
# Helpers
#======================================================================

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc seconds {text} {
    if {![regexp {^([0-9.]+)(m|u)?$} $text -> number unit]} {
        error "cannot read the time '$text'"
    }
    return [expr {$number * [dict get {"" 1.0 m 1e-3 u 1e-6} $unit]}]
}

# Code changes t1 to t8 of the deck and the end of its transient.
proc deck_changes {} {
    set text [read_file $::deck]
    set changes {}
    for {set index 1} {$index <= 8} {incr index} {
        if {![regexp "\\mt$index=(\\S+)" $text -> value]} {
            error "no t$index in the deck"
        }
        lappend changes [seconds $value]
    }
    if {![regexp -line {^tran\s+\S+\s+(\S+)} $text -> stop]} {
        error "no tran line in the deck"
    }
    lappend changes [seconds $stop]
    return $changes
}

proc post_changes {} {
    if {![regexp {set changes \{([^\}]*)\}} [read_file $::post] -> changes]} {
        error "no change list in the post script"
    }
    return $changes
}

# Writes a run folder: run.log with the given code levels, and a step
# record on 5 us samples in which each change starts an exponential of
# tau = 50 us and its own height on OUT against VCM (relative) and on
# VCM (which absolute adds). Heights are in volts, one pair a change.
# Each exponential starts one sample after its change, as the code
# buffers' delay puts it after the window's start in the testbench.
proc write_run {folder levels heights {garble 0}} {
    set channel [open [file join $folder run.log] w]
    foreach level $levels {
        puts $channel "dc_mv = $level"
    }
    close $channel

    set changes [post_changes]
    set channel [open [file join $folder step] w]
    puts $channel " time relative absolute"
    for {set sample 0} {$sample <= 2800} {incr sample} {
        set time [expr {5e-6 * $sample}]
        set relative -2e-3
        set reference 0.45
        foreach change [lrange $changes 0 end-1] {relative_height vcm_height} $heights {
            set begin [expr {$change + 5e-6}]
            if {$time >= $begin - 1e-9} {
                set decay [expr {exp(-($time - $begin) / 50e-6)}]
                set relative [expr {$relative + $relative_height * $decay}]
                set reference [expr {$reference + $vcm_height * $decay}]
            }
        }
        set line [format " %.10e %.10e %.10e" $time $relative [expr {$relative + $reference}]]
        if {$garble && $sample == 1000} {
            set line [format " %.10e %.10e 0.4x5" $time $relative]
        }
        puts $channel $line
    }
    close $channel
}

proc run_post {folder} {
    set status [catch {exec [info nameofexecutable] $::post $folder 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $status $output]
}

proc figures {output name} {
    set values {}
    foreach {line value} [regexp -all -inline -line "^$name = (\\S+)$" $output] {
        lappend values $value
    }
    return $values
}

# Level of each code, with a span of 7.5 mV between codes 3 and 12.
set levels {-1.5 -2 -2.5 -8 -3 -3.5 -4 -4.5 -5 -5.5 -6 -6.5 -0.5 -7 -7.25 -7.5}

# Heights of the six judged changes and the two jumps between them. The
# larger of each pair is the figure: OUT against VCM in some, OUT
# alone (both added) in others.
set heights {
    16e-3 4e-3
    -12e-3 -8e-3
    50e-3 20e-3
    5e-3 -3e-3
    -3e-3 -1e-3
    40e-3 10e-3
    2e-3 6e-3
    -1e-3 -0.5e-3
}

proc near_list {expected actual tolerance} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach value $expected number $actual {
        if {abs($number - $value) > $tolerance} {
            return 0
        }
    }
    return 1
}

#======================================================================
# Schedule
#======================================================================

test schedule-shared {the post script judges the deck's own code changes} -body {
    near_list [deck_changes] [post_changes] 1e-12
} -result 1

#======================================================================
# Post script
#======================================================================

test post-span {the span is highest minus lowest of the 16 levels} -setup {
    set folder [makeDirectory step_run]
    write_run $folder $levels $heights
} -body {
    lassign [run_post $folder] status output
    list $status [figures $output span_mv]
} -cleanup {
    removeDirectory step_run
} -result {0 7.5}

# Each change's excursion is its own height plus what is left of the
# changes before it, measured from the value at the window's end.
test post-steps {six excursions, the larger of OUT and OUT against VCM} -setup {
    set folder [makeDirectory step_run]
    write_run $folder $levels $heights
} -body {
    lassign [run_post $folder] status output
    list $status [near_list {20.0 20.0 5.0 4.0 8.0 1.5} [figures $output step_mv] 0.05]
} -cleanup {
    removeDirectory step_run
} -result {0 1}

# 5 us + 50 us x ln(height / 0.1 mV) on the signal that settles last
test post-settling {settling to 0.1 mV follows the larger signal} -setup {
    set folder [makeDirectory step_run]
    write_run $folder $levels $heights
} -body {
    lassign [run_post $folder] status output
    set expected {}
    foreach height {20 20 5 4 8 1.5} {
        lappend expected [expr {0.005 + 0.05 * log($height / 0.1)}]
    }
    list $status [near_list $expected [figures $output step_settle_ms] 0.006]
} -cleanup {
    removeDirectory step_run
} -result {0 1}

test post-missing-record {a folder without the record fails} -setup {
    set folder [makeDirectory step_run]
    write_run $folder $levels $heights
    file delete [file join $folder step]
} -body {
    lindex [run_post $folder] 0
} -cleanup {
    removeDirectory step_run
} -result 1

test post-missing-levels {a run.log short of one code fails} -setup {
    set folder [makeDirectory step_run]
    write_run $folder [lrange $levels 0 14] $heights
} -body {
    run_post $folder
} -cleanup {
    removeDirectory step_run
} -match glob -result {1 {*expected 16 'dc_mv = number' lines, found 15*}}

test post-garbled {a garbled record fails} -setup {
    set folder [makeDirectory step_run]
    write_run $folder $levels $heights 1
} -body {
    run_post $folder
} -cleanup {
    removeDirectory step_run
} -match glob -result {1 {*'0.4x5' in absolute is not a number*}}

cleanupTests
