#======================================================================
# strongarm.test    comparator offset bench against known offsets
#======================================================================

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set bench [file join $root benches strongarm.sp]
set work [file join $root build tests strongarm]

#======================================================================
# Helpers
#======================================================================

proc near {expected actual} {
    foreach {value tolerance} $expected {}
    return [expr {[string is double -strict $actual] && abs($actual - $value) <= $tolerance}]
}
customMatch near near

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Copy of the bench with a source of OFFSET volts between the bench's VC
# and the comparator's VC input, and the ramp's span set to SPAN.
proc shifted_deck {name offset {span 50m}} {
    set text [read_text $::bench]
    set count [regsub -line {^xcmp\s+vc\s+} $text "vshift vc_in vc dc $offset\nxcmp  vc_in " text]
    incr count [regsub -line {^\.param span\s*=.*$} $text ".param span    = $span" text]
    incr count [regsub -line {^\.include \.\./cells/} $text ".include $::root/cells/" text]
    if {$count != 3} {
        error "strongarm.test: the bench no longer has the lines that the copy edits"
    }
    write_text [file join $::work $name.sp] $text
    return build/tests/strongarm/$name.sp
}

# A configuration that adds the copies to the sign-off configuration
proc configuration {decks} {
    set lines [list {include = ["signoff/euramp.toml"]}]
    foreach {name deck} $decks {
        lappend lines "" {[[bench]]} "name = \"$name\"" "deck = \"$deck\""
    }
    set path [file join $::work known.toml]
    write_text $path [join $lines "\n"]\n
    return $path
}

# Starts one signoff sim at tt without mismatch and returns its channel
proc start {config name} {
    set out [file join $::work run_$name]
    file delete -force $out
    return [open |[list signoff sim $config $name --corner tt --samples 0 -j 1 \
        --out $out 2>@1] r]
}

# Waits for a run and returns its exit status and its bench log
proc finish {channel name} {
    set output [read $channel]
    set status [catch {close $channel}]
    set log [file join $::work run_$name spec $name tt run.log]
    if {[file exists $log]} {
        append output [read_text $log]
    }
    return [list $status $output]
}

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)\\s*$" $output -> value]} {
        return missing
    }
    return $value
}

file mkdir $work

#======================================================================
# Known offsets
#======================================================================

# The plain copy and one with 5 mV in series run side by side. The
# series source raises the comparator's own input above the bench's VC,
# so the bench must find the offset 5 mV lower. A copy whose ramp spans
# 1 mV cannot reach a 5 mV offset and must fail.
set config [configuration [list \
    known_plain [shifted_deck known_plain 0] \
    known_shift [shifted_deck known_shift 5m] \
    known_short [shifted_deck known_short 5m 1m]]]
set channels {}
foreach name {known_plain known_shift} {
    dict set channels $name [start $config $name]
}
set results {}
foreach name {known_plain known_shift} {
    dict set results $name [finish [dict get $channels $name] $name]
}
lassign [dict get $results known_plain] plain_status plain_output
lassign [dict get $results known_shift] shift_status shift_output

test strongarm-runs {both copies run and print their figures} -body {
    list $plain_status $shift_status \
        [string is double -strict [figure $plain_output offset_mv]] \
        [string is double -strict [figure $shift_output offset_mv]] \
        [string is double -strict [figure $plain_output hysteresis_mv]]
} -result {0 0 1 1 1}

test strongarm-known-offset {5 mV in series with VC comes back as -5 mV} -body {
    expr {[figure $shift_output offset_mv] - [figure $plain_output offset_mv]}
} -match near -result {-5.0 0.3}

test strongarm-known-hysteresis {the series source leaves hysteresis alone} -body {
    expr {[figure $shift_output hysteresis_mv] - [figure $plain_output hysteresis_mv]}
} -match near -result {0.0 0.3}

test strongarm-out-of-range {an offset beyond the ramp fails the run} -body {
    lassign [finish [start $config known_short] known_short] status output
    list $status [regexp {strongarm: the ramp does not reach past the offset} $output] \
        [figure $output offset_mv]
} -result {1 1 missing}

cleanupTests
