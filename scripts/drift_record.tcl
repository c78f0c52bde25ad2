#!/usr/bin/env tclsh
#======================================================================
# drift_record.tcl    trim drift record of a drift run
#======================================================================
# Usage: tclsh scripts/drift_record.tcl --config FILE --target TEXT RUN
# RUN is the --out folder of one signoff sim of bench drift, with
# RUN.log beside it.

package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] statistics.tcl]

namespace eval drift_record {
    variable settings {0 3 15}
    variable generator scripts/drift_record.tcl
}

#======================================================================
# Configuration
#======================================================================

# Corners of a configuration and of every file that it includes, each a
# dict of name, process, vdd, temp, res, cap and other_temp ("" for a
# corner without it).
proc drift_record::corners {root path {seen {}}} {
    set full [file join $root $path]
    if {$full in $seen} {
        error "drift_record: $path includes itself"
    }
    lappend seen $full
    set toml [statistics::read_toml $full]
    set found {}
    if {[dict exists $toml include]} {
        foreach included [statistics::string_list [dict get $toml include]] {
            lappend found {*}[corners $root $included $seen]
        }
    }
    if {![dict exists $toml corner]} {
        return $found
    }
    foreach entry [dict get $toml corner] {
        foreach key {name process vdd temp} {
            if {![dict exists $entry $key]} {
                error "drift_record: $path has a corner without $key"
            }
        }
        set corner [dict create other_temp "" res typ cap typ]
        foreach key {name process vdd temp res cap} {
            if {[dict exists $entry $key]} {
                dict set corner $key [dict get $entry $key]
            }
        }
        statistics::require_numbers "[dict get $corner name] vdd and temp" \
            [list [dict get $corner vdd] [dict get $corner temp]]
        if {[dict exists $entry params]} {
            set params [dict get $entry params]
            if {[regexp {\mother_temp\s*=\s*([^,\s\}]+)} $params -> value]} {
                statistics::require_numbers "[dict get $corner name] other_temp" [list $value]
                dict set corner other_temp $value
            }
        }
        lappend found $corner
    }
    return $found
}

# The corner that trims at this corner's other_temp with the same
# process, supply and passives, and measures at this one's temperature.
proc drift_record::partner {corners corner} {
    foreach other $corners {
        if {[dict get $other other_temp] eq ""} {
            continue
        }
        set same 1
        foreach key {process res cap} {
            if {[dict get $other $key] ne [dict get $corner $key]} {
                set same 0
            }
        }
        if {$same && abs([dict get $other vdd] - [dict get $corner vdd]) < 1e-6
                && abs([dict get $other temp] - [dict get $corner other_temp]) < 0.01
                && abs([dict get $other other_temp] - [dict get $corner temp]) < 0.01} {
            return [dict get $other name]
        }
    }
    return ""
}

#======================================================================
# Figures
#======================================================================

# Figures of one corner's run, checked for count and number: code,
# probe_ratio, and a list a setting of trim_err, other_err and drift.
proc drift_record::case_figures {folder} {
    variable settings
    set counts [dict create cal_code 1 probe_ratio 1 trim_err_pct [llength $settings] \
        other_err_pct [llength $settings] drift_pct [llength $settings]]
    return [counted_figures drift_record $folder command.log $counts]
}

# Figures of one run from its log, each printed exactly as often as counts
# gives, with cal_code a trim code
proc drift_record::counted_figures {program folder log counts} {
    set printed [statistics::read_figures [file join $folder $log]]
    set result [dict create]
    dict for {name count} $counts {
        if {![dict exists $printed $name]} {
            error "$program: $folder printed no $name"
        }
        set values [dict get $printed $name]
        if {[llength $values] != $count} {
            error "$program: $folder printed $name [llength $values] times, not $count"
        }
        statistics::require_numbers "$name in $folder" $values
        dict set result $name $values
    }
    set code [dict get $result cal_code]
    if {![string is integer -strict $code] || $code < 0 || $code > 31} {
        error "$program: $folder printed cal_code $code, not a code from 0 to 31"
    }
    return $result
}

# Index of the value farthest from zero. The first of equal ones wins.
proc drift_record::worst {values} {
    statistics::require_numbers worst $values
    set best -1
    set index 0
    foreach value $values {
        if {$best < 0 || abs($value) > abs([lindex $values $best])} {
            set best $index
        }
        incr index
    }
    return $best
}

#======================================================================
# Record
#======================================================================

proc drift_record::percent {value} {
    return [format %.2f $value]
}

proc drift_record::temperature {value} {
    return "[format %g $value] C"
}

# Subcircuits that the run's decks define themselves (the levels above
# the leaf cells, read from cells/) and those taken from the kit.
proc drift_record::deck_cells {run} {
    set levels {}
    set kit {}
    set folder [file join $run spec drift]
    foreach {list pattern} {levels */*.sp kit */kit_buffer.spice} {
        foreach path [lsort [glob -nocomplain -directory $folder $pattern]] {
            set text [statistics::read_text $path deck]
            foreach {match name} [regexp -all -inline -line -nocase {^\s*\.subckt\s+(\S+)} $text] {
                if {$name ni [set $list]} {
                    lappend $list $name
                }
            }
        }
    }
    return [list $levels $kit]
}

proc drift_record::record {root config target run} {
    variable settings
    variable generator
    set failures {}

    set corners [corners $root $config]
    set cases {}
    foreach corner $corners {
        if {[dict get $corner other_temp] ne ""} {
            lappend cases $corner
        }
    }
    if {[llength $cases] == 0} {
        lappend failures "$config has no corner with other_temp"
    }

    if {[catch {statistics::read_run_log $run} log]} {
        lappend failures $log
        set log [list "" {} ""]
    }
    lassign $log command output status
    if {$status ne "" && $status != 0} {
        lappend failures "signoff sim exited with status $status"
    }

    # figures of every case
    set figures [dict create]
    foreach corner $cases {
        set name [dict get $corner name]
        set folder [file join $run spec drift $name]
        if {![file isdirectory $folder]} {
            lappend failures "$name: no run folder $folder"
            continue
        }
        if {[catch {case_figures $folder} result]} {
            lappend failures "$name: [string map {"drift_record: " "" "statistics: " ""} $result]"
            continue
        }
        dict set figures $name $result
    }

    # cases and settings, each case beside its partner's new search
    set case_rows {}
    set setting_rows {}
    set worst_values {}
    set worst_places {}
    foreach corner $cases {
        set name [dict get $corner name]
        if {![dict exists $figures $name]} {
            continue
        }
        set own [dict get $figures $name]
        set partner [partner $corners $corner]
        set new_code -
        set new_errors {}
        if {$partner eq ""} {
            lappend failures "$name: no corner trims at\
                [temperature [dict get $corner other_temp]] with the same process, supply and passives"
        } elseif {[dict exists $figures $partner]} {
            set new_code [dict get $figures $partner cal_code]
            set new_errors [dict get $figures $partner trim_err_pct]
        }
        lappend case_rows [list $name [dict get $corner process] "[dict get $corner vdd] V" \
            "[dict get $corner res], [dict get $corner cap]" \
            [temperature [dict get $corner temp]] [temperature [dict get $corner other_temp]] \
            [dict get $own cal_code] [format %.4f [dict get $own probe_ratio]] \
            [expr {$partner eq "" ? "-" : $partner}] $new_code]
        foreach setting $settings \
                trim [dict get $own trim_err_pct] \
                other [dict get $own other_err_pct] \
                drift [dict get $own drift_pct] \
                new [expr {$new_errors eq "" ? [lrepeat [llength $settings] ""] : $new_errors}] {
            set hertz [expr {250 * ($setting + 1)}]
            set after -
            if {$new ne ""} {
                set after [percent $new]
            }
            lappend setting_rows [list $name $hertz [percent $trim] [percent $other] \
                [percent $drift] $after]
            lappend worst_values $other
            lappend worst_places [list $name $hertz [dict get $corner temp] \
                [dict get $corner other_temp] $drift]
        }
    }

    set lines [list "drift.txt    generated by $generator for `$target`, do not edit" ""]
    lappend lines "Target     $target"
    lappend lines "Generator  $generator"
    lappend lines "Command    $command (exit status [expr {$status eq "" ? "unknown" : $status}])"
    lappend lines "Config     $config"
    lappend lines "Date       [clock format [clock seconds] -format %Y-%m-%d]"
    lappend lines "Commit     [statistics::commit $root]"
    lappend lines "Netlist    [statistics::netlist_text {} [list $output] [list $run]]"
    lassign [deck_cells $run] levels kit
    if {[llength $levels] > 0} {
        lappend lines "Levels     schematic from cells/: [join $levels ", "]"
    }
    if {[llength $kit] > 0} {
        lappend lines "Kit cells  [join $kit ", "] from the kit's netlist"
    }

    lappend lines "" "1. Cases" ""
    lappend lines "Each case runs the trim search at its own temperature and then measures the\
        corners with the code found at both temperatures. Probe is the ratio of a unit\
        res_high_po resistor at the measuring temperature to that at the trim temperature,\
        which shows that the devices saw both. New code is the code that a search at the\
        measuring temperature finds, from the partner case that trims there."
    lappend lines ""
    lappend lines {*}[statistics::table \
        {Case Process VDD "Res, cap" "Trim at" "Measured at" Code Probe Partner "New code"} \
        $case_rows]

    lappend lines "" "2. Corner error" ""
    lappend lines "Errors are in percent of the target corner 250 Hz x (k + 1) and drift in\
        percentage points. After new search is the error at the measuring temperature\
        once a reset has run the search there."
    lappend lines ""
    lappend lines {*}[statistics::table \
        {Case "Setting Hz" "At trim %" "Measured %" "Drift" "After new search %"} \
        $setting_rows]

    lappend lines "" "3. Worst case" ""
    if {[llength $worst_values] == 0} {
        lappend lines "No case gave figures."
    } else {
        lassign [lindex $worst_places [worst $worst_values]] name hertz trim_at measured_at drift
        lappend lines "The largest corner error away from the trim temperature is\
            [percent [lindex $worst_values [worst $worst_values]]] % at $name, $hertz Hz setting,\
            trimmed at [temperature $trim_at] and measured at [temperature $measured_at]."
        set drifts {}
        foreach place $worst_places {
            lappend drifts [lindex $place 4]
        }
        lassign [lindex $worst_places [worst $drifts]] name hertz trim_at measured_at drift
        lappend lines "The largest drift is [percent $drift] points at $name, $hertz Hz setting,\
            trimmed at [temperature $trim_at] and measured at [temperature $measured_at]."
    }

    lappend lines "" "4. Signoff output" ""
    lappend lines {*}$output
    lappend lines {*}[statistics::failure_lines $failures]
    return [list [join $lines "\n"] $failures]
}

#======================================================================
# Command line
#======================================================================

proc drift_record::main {arguments} {
    set usage "usage: drift_record.tcl --config FILE --target TEXT ?--root DIR? RUN"
    lassign [statistics::parse_options $arguments \
        [dict create --config "" --target "" --root [pwd]] $usage] options runs
    if {[dict get $options --config] eq "" || [dict get $options --target] eq ""
            || [llength $runs] != 1} {
        error $usage
    }
    lassign [record [dict get $options --root] [dict get $options --config] \
        [dict get $options --target] [lindex $runs 0]] text failures
    puts $text
    return [llength $failures]
}

if {[info exists ::argv0]
        && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {drift_record::main $::argv} result]} {
        puts stderr $result
        exit 2
    }
    exit [expr {$result > 0}]
}
