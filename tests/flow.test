#======================================================================
# flow.test    flow bench report and variable parsing
#======================================================================

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases flow]
set bench [file join $root benches flow.tcl]
source $bench

#======================================================================
# Helpers
#======================================================================

# Expected results are flat lists of value and tolerance, one pair for
# each number of the actual result.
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

proc case {name} {
    return [file join $::cases $name]
}

proc read_case {name} {
    set channel [open [case $name] r]
    set text [read $channel]
    close $channel
    return $text
}

# The figures in a fixed order: violations, setup at slow and fast,
# hold at slow and fast.
proc flat {result} {
    return [list [dict get $result violations] \
        [dict get $result setup slow] [dict get $result setup fast] \
        [dict get $result hold slow] [dict get $result hold fast]]
}

# Figures of the known report with each OLD text replaced by NEW.
proc variant {changes} {
    set text [read_case known.rpt]
    foreach {old new} $changes {
        if {[string first $old $text] < 0} {
            error "variant: '$old' is not in known.rpt"
        }
        set text [string map [list $old $new] $text]
    }
    set path [makeFile $text variant.rpt]
    try {
        return [flat [flow::figures $path]]
    } finally {
        removeFile variant.rpt
    }
}

set slow_setup_rows "asynchronous                         9997.193
path delay                              9.990
clk                                    76.755
"

#======================================================================
# Known reports
#======================================================================

# Seven DRC markers and two antenna nets, and negative slack at the fast
# corner on both sides. A dropped term, a doubled value, a swapped sign
# or swapped corners all miss.
test flow-known {known report gives its sum and worst slacks} -body {
    flat [flow::figures [case known.rpt]]
} -match near -result {9 0 9.990 0.0005 -3.250 0.0005 0.617 0.0005 -0.042 0.0005}

test flow-routed {report of a clean routed run} -body {
    flat [flow::figures [case routed.rpt]]
} -match near -result {0 0 9.990 0.0005 9.981 0.0005 0.617 0.0005 0.113 0.0005}

#======================================================================
# Worst slack of unequal groups
#======================================================================

test flow-worst-first {worst group first in the table} -body {
    variant [list $slow_setup_rows "path delay                              9.990
clk                                    76.755
asynchronous                         9997.193
"]
} -match near -result {9 0 9.990 0.0005 -3.250 0.0005 0.617 0.0005 -0.042 0.0005}

test flow-worst-last {worst group last in the table} -body {
    variant [list $slow_setup_rows "asynchronous                         9997.193
clk                                    76.755
path delay                              9.990
"]
} -match near -result {9 0 9.990 0.0005 -3.250 0.0005 0.617 0.0005 -0.042 0.0005}

test flow-worst-negative {a negative slack wins over a larger positive one} -body {
    variant {"clk                                     0.617" "clk                                    -1.500"}
} -match near -result {9 0 9.990 0.0005 -3.250 0.0005 -1.500 0.0005 -0.042 0.0005}

#======================================================================
# Missing and garbled reports
#======================================================================

test flow-missing {a missing report fails} -body {
    flow::figures [case no_such.rpt]
} -returnCodes error -match glob -result {*is missing}

test flow-empty {an empty report fails} -body {
    flow::figures [makeFile {} empty.rpt]
} -cleanup {
    removeFile empty.rpt
} -returnCodes error -match glob -result {*no end line*}

test flow-truncated {a report cut before its end line fails} -body {
    variant [list "constraints\nend\n" ""]
} -returnCodes error -match glob -result {*no end line*}

test flow-nan {a slack that is not a number fails} -body {
    variant {"clk                                    -0.042" "clk                                       nan"}
} -returnCodes error -match glob -result {*finite slack*}

test flow-infinite {an infinite slack fails} -body {
    variant {"path delay                              9.990" "path delay                                INF"}
} -returnCodes error -match glob -result {*finite slack*}

test flow-no-paths {a table row with no slack fails} -body {
    variant {"clk                                     0.617" "No paths found."}
} -returnCodes error -match glob -result {*finite slack*}

test flow-section-missing {a missing corner table fails} -body {
    variant [list "slack min fast
Group                                   Slack
---------------------------------------------
asynchronous                            0.387
clk                                    -0.042
" ""]
} -returnCodes error -match glob -result {*no min slack at fast}

test flow-section-repeated {a repeated corner table fails} -body {
    variant {"slack max fast" "slack max slow"}
} -returnCodes error -match glob -result {*repeats the max slack of slow}

test flow-section-empty {a table with no group fails} -body {
    variant {"asynchronous                            0.387
clk                                    -0.042
" ""}
} -returnCodes error -match glob -result {*empty min slack table at fast}

test flow-header-missing {a table without its heading fails} -body {
    variant {"slack min slow
Group                                   Slack" "slack min slow"}
} -returnCodes error -match glob -result {*should head a slack table*}

test flow-unknown-line {an unknown line fails} -body {
    variant {"antenna_nets 2" "antenna_nets 2\nWarning: no parasitics"}
} -returnCodes error -match glob -result {*not understood*}

test flow-drc-missing {a report without its DRC count fails} -body {
    variant {"routing_drc  7\n" ""}
} -returnCodes error -match glob -result {*no routing_drc}

test flow-antenna-garbled {an antenna count that is no count fails} -body {
    variant {"antenna_nets 2" "antenna_nets -2"}
} -returnCodes error -match glob -result {*antenna_nets as '-2'}

test flow-time-unit {a report timed in ps fails} -body {
    variant {"9.999999717180685e-10" "1e-12"}
} -returnCodes error -match glob -result {*not in ns}

test flow-constraints {a warning of the constraint check fails} -body {
    variant {"constraints\n" "constraints\nWarning: There is 1 input port missing set_input_delay.\n  rst_n\n"}
} -returnCodes error -match glob -result {*incomplete constraints*rst_n}

test flow-after-end {a line after the end line fails} -body {
    variant {"end\n" "end\nslack max slow\n"}
} -returnCodes error -match glob -result {*follows the end line}

#======================================================================
# Flow variables
#======================================================================

test flow-variables {print targets give their values} -body {
    dict get [flow::variables "RESULTS_DIR: /run/results\nTRIM_SAR_SDC: /root/flow/trim_sar.sdc\n" \
        {RESULTS_DIR TRIM_SAR_SDC}] TRIM_SAR_SDC
} -result /root/flow/trim_sar.sdc

test flow-variables-empty {a variable with no value fails} -body {
    flow::variables "RESULTS_DIR: /run/results\nSLOW_LIB_FILES: \n" {RESULTS_DIR SLOW_LIB_FILES}
} -returnCodes error -match glob -result {*no value of SLOW_LIB_FILES}

test flow-variables-garbled {a line that is no variable fails} -body {
    flow::variables "RESULTS_DIR: /run/results\nmake: *** No rule to make target\n" {RESULTS_DIR}
} -returnCodes error -match glob -result {*no variable*}

#======================================================================
# Command line
#======================================================================

test flow-outside-signoff {the bench refuses to run without a run folder} -body {
    set saved [array get ::env]
    unset -nocomplain ::env(SIGNOFF_DIR)
    set status [catch {exec [info nameofexecutable] $bench 2>@1} output]
    array set ::env $saved
    list $status [string match "*SIGNOFF_DIR is not set*" $output]
} -result {1 1}

cleanupTests
