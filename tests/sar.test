#======================================================================
# sar.test    counts of the trim logic bench and failed runs
#======================================================================

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases sar]
set script [file join $root benches sar.tcl]
source $script

#======================================================================
# Helpers
#======================================================================

proc case {name} {
    set channel [open [file join $::cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

proc figures_of {search reset} {
    return [sar::figures [case $search] [case $reset]]
}

# Error message of a failed call, or the call's result when it passed
proc failure_of {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "passed: $message"
}

# The fake tool for one of the two commands
proc fake {status {search -} {reset -}} {
    set files {}
    foreach file [list $search $reset] {
        lappend files [expr {$file eq "-" ? "-" : [file join $::cases $file]}]
    }
    return [list [info nameofexecutable] [file join $::cases fake_tool.tcl] $status {*}$files]
}

# Runs the bench script with fake tools, returns its exit status and the
# lines that it printed as figures
proc run_bench {iverilog vvp} {
    set folder [makeDirectory sar_run]
    set saved [array get ::env]
    set ::env(SIGNOFF_DIR) $folder
    set ::env(IVERILOG) $iverilog
    set ::env(VVP) $vvp
    set status [catch {exec [info nameofexecutable] $::script 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    foreach name {SIGNOFF_DIR IVERILOG VVP} {
        unset -nocomplain ::env($name)
    }
    array set ::env $saved
    removeDirectory sar_run
    set figures {}
    foreach line [split $output "\n"] {
        if {[regexp {^\S+ = \S+$} $line]} {
            lappend figures $line
        }
    }
    return [list $status $figures $output]
}

#======================================================================
# Known counts
#======================================================================

test figures-pass {two passing testbenches give zero counts} -body {
    figures_of search_pass.txt reset_pass.txt
} -result {failures 0 reset_unknowns 0}

test figures-search-fails {failures of the search alone} -body {
    figures_of search_fail.txt reset_pass.txt
} -result {failures 3 reset_unknowns 0}

test figures-reset-fails {failures and unknowns of the reset test alone} -body {
    figures_of search_pass.txt reset_fail.txt
} -result {failures 2 reset_unknowns 825}

test figures-sum {failures of both testbenches add up} -body {
    figures_of search_fail.txt reset_fail.txt
} -result {failures 5 reset_unknowns 825}

test figures-swapped {outputs handed over in the wrong order fail} -body {
    failure_of {figures_of reset_fail.txt search_fail.txt}
} -result {sar.tcl: search_tb printed 0 lines of searches, not one}

#======================================================================
# Missing and garbled counts
#======================================================================

test garbled-truncated {a search that stopped before its count fails} -body {
    failure_of {figures_of search_truncated.txt reset_pass.txt}
} -result {sar.tcl: search_tb printed 0 lines of failures, not one}

test garbled-twice {a count printed twice fails} -body {
    failure_of {figures_of search_twice.txt reset_pass.txt}
} -result {sar.tcl: search_tb printed 2 lines of failures, not one}

test garbled-text {a count that is a word fails} -body {
    failure_of {figures_of search_text.txt reset_pass.txt}
} -result {sar.tcl: search_tb printed failures as 'many', not a count}

test garbled-negative {a negative count fails} -body {
    failure_of {figures_of search_negative.txt reset_pass.txt}
} -result {sar.tcl: search_tb printed failures as '-3', not a count}

test garbled-fraction {a fractional count fails} -body {
    failure_of {figures_of search_fraction.txt reset_pass.txt}
} -result {sar.tcl: search_tb printed failures as '2.5', not a count}

test garbled-idle-search {a search testbench that ran no search fails} -body {
    failure_of {figures_of search_idle.txt reset_pass.txt}
} -result {sar.tcl: search_tb ran no search}

test garbled-no-unknowns {a reset test without its unknown count fails} -body {
    failure_of {figures_of search_pass.txt reset_no_unknowns.txt}
} -result {sar.tcl: reset_tb printed 0 lines of reset_unknowns, not one}

test garbled-idle-reset {a reset test that took no sample fails} -body {
    failure_of {figures_of search_pass.txt reset_idle.txt}
} -result {sar.tcl: reset_tb took no sample}

test garbled-empty {an empty output fails} -body {
    failure_of {figures_of search_pass.txt empty.txt}
} -result {sar.tcl: reset_tb printed 0 lines of samples, not one}

#======================================================================
# Bench script
#======================================================================

test script-pass {the script prints both figures of passing runs} -body {
    lrange [run_bench [fake 0] [fake 0 search_pass.txt reset_pass.txt]] 0 1
} -result {0 {{failures = 0} {reset_unknowns = 0}}}

test script-counts {the script prints the summed counts and still exits 0} -body {
    lrange [run_bench [fake 0] [fake 0 search_fail.txt reset_fail.txt]] 0 1
} -result {0 {{failures = 5} {reset_unknowns = 825}}}

test script-compile {a testbench that does not compile fails the run} -body {
    set run [run_bench [fake 1] [fake 0 search_pass.txt reset_pass.txt]]
    list [lindex $run 0] [lindex $run 1] [string match *iverilog\ failed\ on\ search_tb* [lindex $run 2]]
} -result {1 {} 1}

test script-vvp-status {a simulator that exits non-zero fails the run} -body {
    set run [run_bench [fake 0] [fake 1 search_pass.txt reset_pass.txt]]
    list [lindex $run 0] [lindex $run 1] [string match *vvp\ failed\ on\ search_tb* [lindex $run 2]]
} -result {1 {} 1}

test script-garbled {a garbled count fails the run} -body {
    lrange [run_bench [fake 0] [fake 0 search_text.txt reset_pass.txt]] 0 1
} -result {1 {}}

test script-silent {a reset test that prints nothing fails the run} -body {
    lrange [run_bench [fake 0] [fake 0 search_pass.txt -]] 0 1
} -result {1 {}}

cleanupTests
