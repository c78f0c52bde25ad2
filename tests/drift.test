#======================================================================
# drift.test    tests of the drift bench checks and its record
#======================================================================

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases drift]
set generator [file join $root scripts drift_record.tcl]
source [file join $root benches drift.tcl]
source $generator

#======================================================================
# Helpers
#======================================================================

proc near {expected actual} {
    if {[llength $expected] != 2 * [llength $actual]} {
        return 0
    }
    foreach {value tolerance} $expected number $actual {
        if {![string is double -strict $number] || abs($number - $value) > $tolerance} {
            return 0
        }
    }
    return 1
}
customMatch near near

# A copy of the good run under a scratch folder, with each file of edits
# (relative path and new text, or "" to delete it) applied.
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    drift-test-[pid]]
proc variant {name edits} {
    set run [file join $::scratch $name]
    file delete -force $run $run.log
    file mkdir $::scratch
    file copy [file join $::cases good] $run
    file copy [file join $::cases good.log] $run.log
    foreach {path text} $edits {
        set full [file join $::scratch $path]
        if {$text eq ""} {
            file delete -force $full
        } else {
            set channel [open $full w]
            puts -nonewline $channel $text
            close $channel
        }
    }
    return $run
}

proc read_case {path} {
    set channel [open [file join $::cases $path] r]
    set text [read $channel]
    close $channel
    return $text
}

proc record {run {config config.toml}} {
    return [drift_record::record $::cases $config "make drift" $run]
}

proc line_with {text pattern} {
    foreach line [split $text "\n"] {
        if {[string match $pattern $line]} {
            return [regsub -all {\s+} [string trim $line] " "]
        }
    }
    return {}
}

#======================================================================
# Bench checks
#======================================================================

set header ".option seed=1\n.temp -20\n.param vdd=1.8\n"

test header-retimed {the one .temp line takes the other temperature} -body {
    drift::retimed_header $header -20 85
} -result ".option seed=1\n.temp 85\n.param vdd=1.8\n"

test header-two-temps {a second .temp line fails} -body {
    drift::retimed_header "$header.temp 27\n" -20 85
} -returnCodes error -match glob -result {*on 2 lines, not one}

test header-no-temp {a header without .temp fails} -body {
    drift::retimed_header ".option seed=1\n.param vdd=1.8\n" -20 85
} -returnCodes error -match glob -result {*on 0 lines, not one}

test header-other-corner {a header at another temperature than the corner's fails} -body {
    drift::retimed_header $header 27 85
} -returnCodes error -match glob -result {*'.temp -20' is not .temp 27}

test header-garbled {a .temp without a number fails} -body {
    drift::retimed_header ".temp hot\n" 85 -20
} -returnCodes error -match glob -result {*'.temp hot' is not .temp 85}

test temperature-held {every analysis at the temperature asked for} -body {
    drift::require_temperature drift \
        "Doing analysis at TEMP = 85.000000 and TNOM = 27\nDoing analysis at TEMP = 85.000000" 85
} -result {}

test temperature-one-off {one analysis at another temperature fails, in either order} -body {
    set messages {}
    foreach output {
        "Doing analysis at TEMP = 85.0\nDoing analysis at TEMP = -20.0"
        "Doing analysis at TEMP = -20.0\nDoing analysis at TEMP = 85.0"
    } {
        catch {drift::require_temperature drift $output 85} message
        lappend messages $message
    }
    set messages
} -result {{drift.tcl: drift ran at -20.0 C, not 85 C} {drift.tcl: drift ran at -20.0 C, not 85 C}}

test temperature-none {a run that reports no analysis fails} -body {
    drift::require_temperature drift "no simulations run" 85
} -returnCodes error -match glob -result {*reported no analysis temperature}

test probe-warmed {the probe ratio from cold to hot} -body {
    drift::probe_ratio -20 85 697295 736217
} -match near -result {1.055825 1e-5}

test probe-cooled {the probe ratio from hot to cold is the inverse} -body {
    drift::probe_ratio 85 -20 736217 697295
} -match near -result {0.947126 1e-5}

test probe-wrong-way {a probe that falls on warming fails} -body {
    drift::probe_ratio -20 85 736217 697295
} -returnCodes error -match glob -result {*moved by a factor of 0.947*}

test probe-still {a probe that did not move fails} -body {
    drift::probe_ratio -20 85 700000 700000
} -returnCodes error -match glob -result {*moved by a factor of 1.0 *}

test probe-too-little {a probe that moved 0.5 % over 105 K fails} -body {
    drift::probe_ratio -20 85 700000 703500
} -returnCodes error -match glob -result {*moved by a factor of 1.005*}

test probe-garbled {a probe that is not a number fails} -body {
    drift::probe_ratio -20 85 697295 abc
} -returnCodes error -match glob -result {*other_ohm must be a finite number*}

test corner-error-known {errors against 250 Hz x (k + 1), both signs} -body {
    list [drift::corner_error 0 262.5] [drift::corner_error 3 950] [drift::corner_error 15 4000]
} -match near -result {5.0 1e-9 -5.0 1e-9 0.0 1e-9}

test corner-error-garbled {a corner that is not a number fails} -body {
    drift::corner_error 3 nan
} -returnCodes error -match glob -result {*must be a finite number*}

#======================================================================
# Record arithmetic
#======================================================================

test worst-order {the value farthest from zero, in every order} -body {
    list [drift_record::worst {1.0 -3.0 2.0}] [drift_record::worst {-3.0 1.0 2.0}] \
         [drift_record::worst {2.0 1.0 -3.0}] [drift_record::worst {-5.7 5.6}] \
         [drift_record::worst {5.6 -5.7}]
} -result {1 0 2 0 1}

test worst-tie {the first of equal magnitudes wins} -body {
    list [drift_record::worst {3.0 -3.0}] [drift_record::worst {-3.0 3.0}]
} -result {0 0}

test worst-garbled {a non-number fails} -body {
    drift_record::worst {1.0 x}
} -returnCodes error -match glob -result {*'x', not a finite number}

test corners-config {corners from the file and its include, with other_temp} -body {
    set result {}
    foreach corner [drift_record::corners $cases config.toml] {
        lappend result [dict get $corner name] [dict get $corner res] [dict get $corner other_temp]
    }
    set result
} -result {tt typ {} cold low 85 hot low -20}

test partner-found {each case pairs with the other, in either order} -body {
    set corners [drift_record::corners $cases config.toml]
    list [drift_record::partner $corners [lindex $corners 1]] \
         [drift_record::partner $corners [lindex $corners 2]] \
         [drift_record::partner [lreverse $corners] [lindex $corners 1]]
} -result {hot cold hot}

test partner-passives {other passives are no partner} -body {
    set corners [drift_record::corners $cases unpaired.toml]
    drift_record::partner $corners [lindex $corners 1]
} -result {}

test case-figures-known {a case's figures as printed} -body {
    set figures [drift_record::case_figures [file join $cases good spec drift cold]]
    list [dict get $figures cal_code] [dict get $figures other_err_pct] [dict get $figures drift_pct]
} -result {14 {-4.71 -5.18 -5.70} {-5.11 -5.20 -5.51}}

#======================================================================
# Records
#======================================================================

test record-good {known codes, errors and worst cases, with no failure} -body {
    lassign [record [file join $cases good]] text failures
    list $failures \
        [line_with $text "cold *"] \
        [line_with $text "cold *4000 *"] \
        [line_with $text "hot *250 *"] \
        [line_with $text "The largest corner error*"] \
        [line_with $text "The largest drift*"]
} -result [list {} \
    "cold ss 1.62 V low, low -20 C 85 C 14 1.0558 hot 19" \
    "cold 4000 -0.19 -5.70 -5.51 -0.60" \
    "hot 250 0.10 5.30 5.20 0.40" \
    "The largest corner error away from the trim temperature is -5.70 % at cold, 4000 Hz setting, trimmed at -20 C and measured at 85 C." \
    "The largest drift is 6.20 points at hot, 4000 Hz setting, trimmed at 85 C and measured at -20 C."]

test record-header {the record names its generator, run, configuration and netlists} -body {
    lassign [record [file join $cases good]] text failures
    list [lindex [split $text "\n"] 0] [line_with $text "Generator *"] [line_with $text "Config *"] \
        [line_with $text "Command *"] [line_with $text "Netlist *"]
} -result [list "drift.txt    generated by scripts/drift_record.tcl for `make drift`, do not edit" \
    "Generator scripts/drift_record.tcl" "Config config.toml" \
    "Command signoff sim config.toml drift --corner cold,hot --samples 0 -j 2 --out good (exit status 0)" \
    "Netlist extracted layout (capacitance only): dda; schematic: c1trim (the runs' netlists)"]

test record-unpaired {a case without a partner fails} -body {
    lindex [record [file join $cases good] unpaired.toml] 1
} -result {{cold: no corner trims at 85 C with the same process, supply and passives} {hot: no corner trims at -20 C with the same process, supply and passives}}

test record-missing-figure {a case that printed no other_err_pct fails} -body {
    set text [regsub -all -line {^other_err_pct = .*\n} \
        [read_case good/spec/drift/cold/command.log] ""]
    set run [variant missing [list missing/spec/drift/cold/command.log $text]]
    lindex [record $run] 1
} -match glob -result {{cold: */missing/spec/drift/cold printed no other_err_pct}}

test record-count {a figure printed twice per setting fails} -body {
    set text "[read_case good/spec/drift/hot/command.log]trim_err_pct = 0.5\n"
    set run [variant count [list count/spec/drift/hot/command.log $text]]
    lindex [record $run] 1
} -match glob -result {{hot: */count/spec/drift/hot printed trim_err_pct 4 times, not 3}}

test record-garbled {a value that is not a number fails} -body {
    set text [string map {"drift_pct = -5.20" "drift_pct = nan"} \
        [read_case good/spec/drift/cold/command.log]]
    set run [variant garbled [list garbled/spec/drift/cold/command.log $text]]
    lindex [record $run] 1
} -match glob -result {{cold: drift_pct in * holds 'nan', not a finite number}}

test record-code {a code outside the trim range fails} -body {
    set text [string map {"cal_code = 19" "cal_code = 32"} \
        [read_case good/spec/drift/hot/command.log]]
    set run [variant code [list code/spec/drift/hot/command.log $text]]
    lindex [record $run] 1
} -match glob -result {{hot: * printed cal_code 32, not a code from 0 to 31}}

test record-no-folder {a case without a run folder fails} -body {
    set run [variant nofolder [list nofolder/spec/drift/hot ""]]
    lindex [record $run] 1
} -match glob -result {{hot: no run folder */nofolder/spec/drift/hot}}

test record-unfinished {a log without its exit status fails} -body {
    set text [regsub {exit status 0\n$} [read_case good.log] ""]
    set run [variant unfinished [list unfinished.log $text]]
    lindex [record $run] 1
} -match glob -result {{*does not end with 'exit status N', so the run did not finish}}

test record-failed-run {a run that exited non-zero fails} -body {
    set text [string map {"exit status 0" "exit status 1"} [read_case good.log]]
    set run [variant failed [list failed.log $text]]
    lindex [record $run] 1
} -result {{signoff sim exited with status 1}}

test cli-good {the generator prints the record and exits 0} -body {
    set status [catch {exec [info nameofexecutable] $generator --root $cases \
        --config config.toml --target "make drift" [file join $cases good] 2>@1} output]
    list $status [string match "drift.txt    generated by*" $output]
} -result {0 1}

test cli-failed {the generator exits 1 on a failed case} -body {
    set run [variant cli [list cli/spec/drift/hot ""]]
    set status [catch {exec [info nameofexecutable] $generator --root $cases \
        --config config.toml --target "make drift" $run 2>@1} output]
    list $status [lindex $::errorCode 2] [string match "*FAILED  hot: no run folder*" $output]
} -result {1 1 1}

test cli-usage {a missing run folder argument is a usage error} -body {
    set status [catch {exec [info nameofexecutable] $generator --config config.toml \
        --target "make drift" 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    list $status [lindex $::errorCode 2] $output
} -result {1 2 {usage: drift_record.tcl --config FILE --target TEXT ?--root DIR? RUN}}

file delete -force $scratch
cleanupTests
