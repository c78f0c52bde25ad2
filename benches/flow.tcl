#!/usr/bin/env tclsh
#======================================================================
# flow.tcl    trim_sar through the stock flow, slack and violations
#======================================================================
# Usage: tclsh benches/flow.tcl, as a signoff command bench.
#
# The procedures below are also sourced by tests/flow.test, so the run
# itself starts only when this file is the script that tclsh was given.

namespace eval flow {
    variable root    [file dirname [file dirname [file normalize [info script]]]]
    variable corners {slow fast}
    variable sides   {max min}
}

proc flow::read_text {path} {
    if {![file isfile $path]} {
        error "flow.tcl: $path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc flow::is_count {text} {
    return [regexp {^[0-9]+$} $text]
}

proc flow::is_finite {text} {
    return [expr {[regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
        && abs($text) < 1e30}]
}

#======================================================================
# Report of flow/report.tcl
#======================================================================

# Figures of one report: a dict of violations, setup and hold, where
# setup and hold map each corner to its worst slack over the path
# groups. Every line must be one that report.tcl writes.
proc flow::figures {path} {
    variable corners
    variable sides

    set name [file tail $path]
    set lines [split [string trimright [read_text $path] "\n"] "\n"]
    set values {}
    set slacks {}
    set warnings {}
    set section ""
    set ended 0
    set number 0

    foreach line $lines {
        incr number
        set where "$name, line $number"
        if {$ended} {
            error "flow.tcl: $where follows the end line"
        }

        # section headings
        if {[regexp {^slack (max|min) (slow|fast)$} $line -> side corner]} {
            if {[dict exists $slacks $side,$corner]} {
                error "flow.tcl: $where repeats the $side slack of $corner"
            }
            dict set slacks $side,$corner {}
            set section table
            set expect header
            continue
        }
        if {$line eq "constraints"} {
            set section constraints
            continue
        }
        if {$line eq "end"} {
            if {$section ne "constraints"} {
                error "flow.tcl: $where ends the report before its constraint check"
            }
            set ended 1
            continue
        }

        # constraint check, which is empty when every path is constrained
        if {$section eq "constraints"} {
            if {[string trim $line] ne ""} {
                lappend warnings [string trim $line]
            }
            continue
        }

        # header values
        if {$section eq ""} {
            if {![regexp {^(time_unit_s|routing_drc|antenna_nets)\s+(\S+)$} $line -> key value]} {
                error "flow.tcl: $where is not understood: '$line'"
            }
            if {[dict exists $values $key]} {
                error "flow.tcl: $where repeats $key"
            }
            dict set values $key $value
            continue
        }

        # slack table of one side and corner
        switch -- $expect {
            header {
                if {![regexp {^Group\s+Slack$} $line]} {
                    error "flow.tcl: $where should head a slack table: '$line'"
                }
                set expect rule
            }
            rule {
                if {![regexp {^-+$} $line]} {
                    error "flow.tcl: $where should rule a slack table: '$line'"
                }
                set expect row
            }
            row {
                if {$line eq ""} {
                    set expect done
                } elseif {[regexp {^(\S.*?)\s+(\S+)$} $line -> group slack]
                        && [is_finite $slack]} {
                    dict lappend slacks $side,$corner $slack
                } else {
                    error "flow.tcl: $where is no path group and finite slack: '$line'"
                }
            }
            done {
                if {$line ne ""} {
                    error "flow.tcl: $where follows a finished slack table: '$line'"
                }
            }
        }
    }

    if {!$ended} {
        error "flow.tcl: $name has no end line, so it is incomplete"
    }
    if {[llength $warnings] > 0} {
        error "flow.tcl: $name shows incomplete constraints: [join $warnings {; }]"
    }

    # header checks
    foreach key {time_unit_s routing_drc antenna_nets} {
        if {![dict exists $values $key]} {
            error "flow.tcl: $name has no $key"
        }
    }
    set unit [dict get $values time_unit_s]
    if {![is_finite $unit] || abs($unit / 1e-9 - 1.0) > 1e-6} {
        error "flow.tcl: $name is timed in units of $unit s, not in ns"
    }
    foreach key {routing_drc antenna_nets} {
        if {![is_count [dict get $values $key]]} {
            error "flow.tcl: $name gives $key as '[dict get $values $key]'"
        }
    }

    # worst slack of each side and corner
    set result [dict create violations \
        [expr {[dict get $values routing_drc] + [dict get $values antenna_nets]}]]
    foreach side $sides figure {setup hold} {
        foreach corner $corners {
            if {![dict exists $slacks $side,$corner]} {
                error "flow.tcl: $name has no $side slack at $corner"
            }
            set found [dict get $slacks $side,$corner]
            if {[llength $found] == 0} {
                error "flow.tcl: $name has an empty $side slack table at $corner"
            }
            dict set result $figure $corner [tcl::mathfunc::min {*}$found]
        }
    }
    return $result
}

#======================================================================
# Variables of the flow
#======================================================================

# Values of the flow's variables, from the lines 'NAME: VALUE' that its
# print-NAME targets write.
proc flow::variables {text names} {
    set found {}
    foreach line [split [string trim $text] "\n"] {
        if {![regexp {^([A-Z_]+):(.*)$} $line -> name value]} {
            error "flow.tcl: the flow printed a line that is no variable: '$line'"
        }
        dict set found $name [string trim $value]
    }
    foreach name $names {
        if {![dict exists $found $name] || [dict get $found $name] eq ""} {
            error "flow.tcl: the flow gives no value of $name"
        }
    }
    return $found
}

#======================================================================
# Run
#======================================================================

proc flow::run {} {
    variable root
    variable corners

    foreach name {SIGNOFF_DIR FLOW_HOME PDK_ROOT} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "flow.tcl: $name is not set"
        }
    }
    foreach tool {make yosys openroad klayout} {
        if {[auto_execok $tool] eq ""} {
            error "flow.tcl: $tool is not on PATH"
        }
    }
    set folder [file normalize $::env(SIGNOFF_DIR)]
    set work [file join $folder orfs]
    set config [file join $root flow config.mk]

    # A make above signoff passes its job server down, which the flow
    # must not share.
    foreach name {MAKEFLAGS MFLAGS MAKELEVEL} {
        unset -nocomplain ::env($name)
    }

    # Results of an earlier run would be taken as up to date.
    file delete -force $work
    file mkdir $work
    set make [list make -C $::env(FLOW_HOME) DESIGN_CONFIG=$config \
        WORK_HOME=$work NUM_CORES=2]

    set log [file join $folder flow.log]
    if {[catch {exec {*}$make >& $log}]} {
        error "flow.tcl: the flow failed, see $log"
    }

    set names {RESULTS_DIR SLOW_LIB_FILES FAST_LIB_FILES TRIM_SAR_SDC}
    if {[catch {exec {*}$make -s {*}[lmap name $names {string cat print- $name}] 2>@1} text]} {
        error "flow.tcl: the flow's variables could not be read: $text"
    }
    foreach {name value} [variables $text $names] {
        set ::env($name) $value
    }

    set report [file join $folder flow.rpt]
    set ::env(FLOW_REPORT) $report
    file delete $report
    set log [file join $folder report.log]
    if {[catch {exec openroad -no_init -no_splash -threads 2 -exit \
            [file join $root flow report.tcl] >& $log}]} {
        error "flow.tcl: the report of the routed design failed, see $log"
    }

    set result [figures $report]
    puts "violations = [dict get $result violations]"
    foreach figure {setup hold} {
        foreach corner $corners {
            puts [format "%s_slack_ns = %.4f" $figure [dict get $result $figure $corner]]
        }
    }
}

if {[info exists ::argv0]
        && [file normalize $::argv0] eq [file normalize [info script]]} {
    flow::run
}
