#!/usr/bin/env tclsh
#======================================================================
# sar.tcl    trim search testbenches in Icarus, failures and unknowns
#======================================================================
# Usage: tclsh benches/sar.tcl, as a signoff command bench. Without
# SIGNOFF_DIR it works in build/sar. IVERILOG and VVP may name other
# commands for the two tools.

namespace eval sar {
    variable benches [file dirname [file normalize [info script]]]
    variable root    [file dirname $benches]
}

#======================================================================
# Counts
#======================================================================

# The one count of NAME that SOURCE printed
proc sar::count {text name source} {
    set values {}
    foreach {line value} [regexp -all -inline -line "^$name = (.*)\$" $text] {
        lappend values [string trim $value]
    }
    if {[llength $values] != 1} {
        error "sar.tcl: $source printed [llength $values] lines of $name, not one"
    }
    set value [lindex $values 0]
    if {![regexp {^[0-9]+$} $value]} {
        error "sar.tcl: $source printed $name as '$value', not a count"
    }
    return [scan $value %d]
}

# Figures of the bench from the outputs of the two testbenches. A
# testbench that ran nothing counts as a failed run, not as a pass.
proc sar::figures {search reset} {
    if {[count $search searches search_tb] == 0} {
        error "sar.tcl: search_tb ran no search"
    }
    if {[count $reset samples reset_tb] == 0} {
        error "sar.tcl: reset_tb took no sample"
    }
    set failures [expr {[count $search failures search_tb] + [count $reset failures reset_tb]}]
    return [list failures $failures reset_unknowns [count $reset reset_unknowns reset_tb]]
}

#======================================================================
# Simulation
#======================================================================

# Tool output without its count lines, which only sar::figures may print
proc sar::report {output} {
    foreach line [split $output "\n"] {
        if {$line ne "" && ![regexp {^\S+ = } $line]} {
            puts $line
        }
    }
}

proc sar::tool {name} {
    if {[info exists ::env($name)]} {
        return $::env($name)
    }
    return [string tolower $name]
}

# Compiles testbench TOP with the logic, runs it and returns its output
proc sar::simulate {folder top} {
    variable benches
    variable root

    set sources {}
    foreach file [list sar_values.sv replica_model.sv $top.sv] {
        lappend sources [file join $benches sar $file]
    }
    lappend sources [file join $root rtl trim_sar.sv]
    set image [file join $folder $top.vvp]
    file delete $image

    set status [catch {
        exec {*}[tool IVERILOG] -g2012 -Wall -s $top -o $image {*}$sources 2>@1
    } output]
    regsub {\nchild process exited abnormally$} $output {} output
    report $output
    if {$status} {
        error "sar.tcl: iverilog failed on $top"
    }

    set status [catch {exec {*}[tool VVP] -n $image 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    set channel [open [file join $folder $top.log] w]
    puts $channel $output
    close $channel
    if {$status} {
        report $output
        error "sar.tcl: vvp failed on $top, see [file join $folder $top.log]"
    }
    return $output
}

#======================================================================
# Bench
#======================================================================

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[info exists env(SIGNOFF_DIR)]} {
        set folder [file normalize $env(SIGNOFF_DIR)]
    } else {
        set folder [file join $sar::root build sar]
    }
    file mkdir $folder

    set search [sar::simulate $folder search_tb]
    set reset  [sar::simulate $folder reset_tb]

    # reports of the testbenches, without their counts
    foreach line [split $search\n$reset "\n"] {
        if {[regexp {^(FAIL|UNKNOWN|search_tb:|reset_tb:) } $line]} {
            puts $line
        }
    }
    foreach {name value} [sar::figures $search $reset] {
        puts "$name = $value"
    }
}
