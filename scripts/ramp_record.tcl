#!/usr/bin/env tclsh
#======================================================================
# ramp_record.tcl    trim codes under a settling supply
#======================================================================
# Usage: tclsh scripts/ramp_record.tcl --config FILE --target TEXT
#            ?--root DIR? SETTLED RAMPED
# SETTLED and RAMPED are the --out folders of the signoff sim runs of
# benches settled and ramped, each with its RUN.log beside it.

package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] drift_record.tcl]

namespace eval ramp_record {
    variable generator  scripts/ramp_record.tcl
    variable ramp_keys  {linear_drop settle_drop settle_tau}
    variable decisions  5

    # VDD at reset release may differ from its params by this share of
    # the corner's supply, which covers the printed digits.
    variable supply_tolerance 0.001
}

#======================================================================
# Configuration
#======================================================================

# Keys and numbers of an inline table as kept by statistics::read_toml
proc ramp_record::inline_numbers {text} {
    if {![regexp {^\{(.*)\}$} [string trim $text] -> inner]} {
        error "ramp_record: params '$text' are not an inline table"
    }
    set result [dict create]
    if {[string trim $inner] eq ""} {
        return $result
    }
    foreach item [split $inner ,] {
        if {![regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$} $item -> key value]} {
            error "ramp_record: cannot read '[string trim $item]' in params $text"
        }
        statistics::require_numbers "params $key" [list $value]
        dict set result $key $value
    }
    return $result
}

# Params text of each corner that gives params, by name, from a
# configuration and every file that it includes.
proc ramp_record::corner_params {root path {seen {}}} {
    set full [file join $root $path]
    if {$full in $seen} {
        error "ramp_record: $path includes itself"
    }
    lappend seen $full
    set toml [statistics::read_toml $full]
    set found [dict create]
    if {[dict exists $toml include]} {
        foreach included [statistics::string_list [dict get $toml include]] {
            set found [dict merge $found [corner_params $root $included $seen]]
        }
    }
    if {[dict exists $toml corner]} {
        foreach entry [dict get $toml corner] {
            if {[dict exists $entry name] && [dict exists $entry params]} {
                dict set found [dict get $entry name] [dict get $entry params]
            }
        }
    }
    return $found
}

# Corners as drift_record::corners reads them, each with a key ramp: a
# dict of linear_drop, settle_drop and settle_tau, or empty for a corner
# whose supply is a DC source.
proc ramp_record::corners {root config} {
    variable ramp_keys
    set params [corner_params $root $config]
    set result {}
    foreach corner [drift_record::corners $root $config] {
        set name [dict get $corner name]
        set ramp {}
        if {[dict exists $params $name]} {
            set values [inline_numbers [dict get $params $name]]
            set given {}
            foreach key $ramp_keys {
                if {[dict exists $values $key]} {
                    lappend given $key
                    dict set ramp $key [dict get $values $key]
                }
            }
            if {[llength $given] > 0 && [llength $given] < [llength $ramp_keys]} {
                error "ramp_record: corner $name gives [join $given ", "] but not every one of\
                    [join $ramp_keys ", "]"
            }
            if {[llength $given] > 0} {
                foreach key {linear_drop settle_drop} {
                    if {[dict get $ramp $key] < 0 || [dict get $ramp $key] >= 1} {
                        error "ramp_record: corner $name has $key [dict get $ramp $key],\
                            not a share from 0 to below 1"
                    }
                }
                if {[dict get $ramp settle_tau] <= 0} {
                    error "ramp_record: corner $name has settle_tau [dict get $ramp settle_tau],\
                        not a positive time"
                }
            }
        }
        dict set corner ramp $ramp
        lappend result $corner
    }
    return $result
}

proc ramp_record::flat {ramp} {
    return [expr {[dict get $ramp linear_drop] == 0 && [dict get $ramp settle_drop] == 0}]
}

# Same process, supply, temperature and passives
proc ramp_record::same_conditions {one other} {
    foreach key {process res cap} {
        if {[dict get $one $key] ne [dict get $other $key]} {
            return 0
        }
    }
    return [expr {abs([dict get $one vdd] - [dict get $other vdd]) < 1e-6
        && abs([dict get $one temp] - [dict get $other temp]) < 0.01}]
}

# Names of the corners of the kind given (settled, flat) that share a
# case's conditions
proc ramp_record::partners {corners case kind} {
    set names {}
    foreach corner $corners {
        set ramp [dict get $corner ramp]
        if {$kind eq "settled" && $ramp ne ""} {
            continue
        }
        if {$kind eq "flat" && ($ramp eq "" || ![flat $ramp])} {
            continue
        }
        if {[same_conditions $corner $case]} {
            lappend names [dict get $corner name]
        }
    }
    return $names
}

proc ramp_record::corner_named {corners name} {
    foreach corner $corners {
        if {[dict get $corner name] eq $name} {
            return $corner
        }
    }
    error "ramp_record: no corner $name"
}

proc ramp_record::supply_text {ramp} {
    if {$ramp eq "" || [flat $ramp]} {
        return "held"
    }
    set parts {}
    if {[dict get $ramp linear_drop] > 0} {
        lappend parts "linear, [format %g [expr {100.0 * [dict get $ramp linear_drop]}]] % low"
    }
    if {[dict get $ramp settle_drop] > 0} {
        lappend parts "exponential, [format %g [expr {100.0 * [dict get $ramp settle_drop]}]] %\
            low, tau [format %g [expr {1e6 * [dict get $ramp settle_tau]}]] us"
    }
    return [join $parts " and "]
}

#======================================================================
# Run folders
#======================================================================

# Figures of one run, each printed exactly as often as counts gives.
proc ramp_record::figures {folder counts} {
    return [drift_record::counted_figures ramp_record $folder run.log $counts]
}

# Logical lines of a netlist, continuation lines joined, with comments
# and the control section left out
proc ramp_record::spice_lines {text} {
    set lines {}
    set control 0
    foreach line [split [string map {"\r" ""} $text] "\n"] {
        set trimmed [string trim $line]
        if {[regexp -nocase {^\.control\M} $trimmed]} {
            set control 1
        }
        if {$control} {
            if {[regexp -nocase {^\.endc\M} $trimmed]} {
                set control 0
            }
            continue
        }
        if {$trimmed eq "" || [string index $trimmed 0] eq "*"} {
            continue
        }
        regsub {\s+\$\s.*$} $trimmed "" trimmed
        set trimmed [regsub -all {\s+} $trimmed " "]
        if {[string index $trimmed 0] eq "+" && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string trim [string range $trimmed 1 end]]"
            continue
        }
        lappend lines $trimmed
    }
    return $lines
}

# Subcircuit that an instance line calls: its last word that is not a
# parameter
proc ramp_record::called {line} {
    set name ""
    foreach word [lrange [split $line " "] 1 end] {
        if {[string first = $word] < 0} {
            set name $word
        }
    }
    return [string tolower $name]
}

# Subcircuits that a run deck reaches from its top level, each as the
# file that defines it (run.sp for a level from cells/, cells.spice for
# one that signoff supplied) and its text.
proc ramp_record::hierarchy {folder} {
    set defined [dict create]
    set top {}
    foreach file {run.sp cells.spice} {
        set current ""
        foreach line [spice_lines [statistics::read_text [file join $folder $file] netlist]] {
            if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} {
                set current [string tolower $name]
                if {![dict exists $defined $current]} {
                    dict set defined $current [list $file {}]
                }
            }
            if {$current eq ""} {
                if {[regexp -nocase {^x} $line]} {
                    lappend top [called $line]
                }
                continue
            }
            if {[lindex [dict get $defined $current] 0] eq $file} {
                dict set defined $current [list $file \
                    [concat [lindex [dict get $defined $current] 1] [list $line]]]
            }
            if {[regexp -nocase {^\.ends\M} $line]} {
                set current ""
            }
        }
    }

    set reached [dict create]
    set pending $top
    while {[llength $pending] > 0} {
        set pending [lassign $pending name]
        if {[dict exists $reached $name] || ![dict exists $defined $name]} {
            continue
        }
        lassign [dict get $defined $name] file lines
        dict set reached $name [list $file [join $lines "\n"]]
        foreach line [lrange $lines 1 end] {
            if {[regexp -nocase {^x} $line]} {
                lappend pending [called $line]
            }
        }
    }
    if {[dict size $reached] == 0} {
        error "ramp_record: $folder/run.sp instantiates no subcircuit of its own"
    }
    return [lsort -stride 2 -index 0 $reached]
}

#======================================================================
# Checks and figures
#======================================================================

# VDD at reset release must be that which the corner's params give, and
# VDD at CAL_DONE must lie between it and the corner's supply.
proc ramp_record::check_supply {corner figures} {
    variable supply_tolerance
    set vdd [dict get $corner vdd]
    set ramp [dict get $corner ramp]
    set release [dict get $figures release_supply_v]
    set done [dict get $figures done_supply_v]
    set expected [expr {$vdd * (1.0 - [dict get $ramp linear_drop] - [dict get $ramp settle_drop])}]
    set margin [expr {$supply_tolerance * $vdd}]
    if {abs($release - $expected) > $margin} {
        error "ramp_record: VDD at reset release is $release V, not the\
            [format %.4g $expected] V that the params of [dict get $corner name] give"
    }
    if {$done < $release - $margin || $done > $vdd + $margin} {
        error "ramp_record: VDD at CAL_DONE is $done V, outside $release V to $vdd V"
    }
}

# Step of the LSB decision's margin for one LSB of trial code, from the
# flat search's last two decisions (their trial codes are one LSB apart),
# and the ramped search's shift of that margin in LSB. Empty where the
# two searches part before the LSB, so their LSB trials differ.
proc ramp_record::lsb_shift {flat_code flat_margins code margins} {
    variable decisions
    foreach label {flat_margins margins} {
        statistics::require_numbers $label [set $label]
        if {[llength [set $label]] != $decisions} {
            error "ramp_record: $label holds [llength [set $label]] values, not $decisions"
        }
    }
    if {($flat_code >> 1) != ($code >> 1)} {
        return {}
    }
    set last_trial [expr {($flat_code & ~3) | 2}]
    set lsb_trial [expr {($flat_code & ~1) | 1}]
    set last [lindex $flat_margins end-1]
    set lsb [lindex $flat_margins end]
    set step [expr {double($lsb - $last) / ($last_trial - $lsb_trial)}]
    if {$step <= 0.0} {
        error "ramp_record: the flat margins $last % at trial $last_trial and $lsb % at\
            trial $lsb_trial do not fall as the trial code rises"
    }
    return [list $step [expr {([lindex $margins end] - $lsb) / $step}]]
}

#======================================================================
# Record
#======================================================================

proc ramp_record::percent {value digits} {
    return [format %.${digits}f $value]
}

proc ramp_record::signed {value} {
    if {$value == 0} {
        return 0
    }
    return [format %+d $value]
}

proc ramp_record::short {message} {
    return [string map {"ramp_record: " "" "drift_record: " "" "statistics: " ""} $message]
}

proc ramp_record::record {root config target settled_run ramped_run} {
    variable generator
    variable decisions
    set failures {}

    # configuration
    if {[catch {corners $root $config} corners]} {
        lappend failures [short $corners]
        set corners {}
    }
    set decks [dict create]
    if {[catch {statistics::read_config $root $config} read]} {
        lappend failures [short $read]
    } else {
        foreach bench [lindex $read 1] {
            if {[dict exists $bench deck]} {
                dict set decks [dict get $bench name] [dict get $bench deck]
            }
        }
    }
    foreach bench {settled ramped} {
        if {![dict exists $decks $bench]} {
            lappend failures "$config has no deck bench $bench"
            dict set decks $bench "-"
        }
    }
    set cases {}
    foreach corner $corners {
        set ramp [dict get $corner ramp]
        if {$ramp ne "" && ![flat $ramp]} {
            lappend cases $corner
        }
    }
    if {[llength $corners] > 0 && [llength $cases] == 0} {
        lappend failures "$config has no corner whose supply ramps"
    }

    # run logs
    set commands {}
    set statuses {}
    set outputs {}
    set runs [dict create settled $settled_run ramped $ramped_run]
    dict for {bench run} $runs {
        if {[catch {statistics::read_run_log $run} log]} {
            lappend failures [short $log]
            set log [list "" {} ""]
        }
        lassign $log command output status
        lappend commands $command
        lappend statuses [expr {$status eq "" ? "unknown" : $status}]
        lappend outputs $output
        if {$status ne "" && $status != 0} {
            lappend failures "[file tail $run]: signoff sim exited with status $status"
        }
    }

    # figures and hierarchy of each case, its flat partner and its settled one
    set counts [dict create \
        settled [dict create cal_code 1 time_ms 1] \
        ramped [dict create cal_code 1 time_ms 1 release_supply_v 1 done_supply_v 1 \
            margin_pct $decisions]]
    set supply_rows {}
    set code_rows {}
    set differences {}
    set difference_places {}
    set shifts {}
    set shift_places {}
    set ties {}
    set levels {}
    foreach case $cases {
        set name [dict get $case name]
        set partner [dict create]
        foreach kind {settled flat} {
            set found [partners $corners $case $kind]
            if {[llength $found] != 1} {
                lappend failures "$name: [llength $found] $kind corners share its process,\
                    supply, temperature and passives, not one"
                continue
            }
            dict set partner $kind [lindex $found 0]
        }
        if {[dict size $partner] != 2} {
            continue
        }

        set results [dict create]
        set trees [dict create]
        foreach {role corner bench} [list case $name ramped flat [dict get $partner flat] ramped \
                settled [dict get $partner settled] settled] {
            set folder [file join [dict get $runs $bench] spec $bench $corner]
            if {![file isdirectory $folder]} {
                lappend failures "$name: no run folder $folder"
                continue
            }
            if {[catch {
                dict set results $role [figures $folder [dict get $counts $bench]]
                dict set trees $role [hierarchy $folder]
            } message]} {
                lappend failures "$name: [short $message]"
            }
        }
        if {[dict size $results] != 3 || [dict size $trees] != 3} {
            continue
        }

        # the comparison holds only on one netlist and one deck structure
        set broken 0
        foreach role {case flat} {
            if {[dict get $trees $role] ne [dict get $trees settled]} {
                lappend failures "$name: the $role run simulates other subcircuits than\
                    [dict get $partner settled], or other text in them"
                set broken 1
            }
        }
        dict for {cell entry} [dict get $trees settled] {
            if {[lindex $entry 0] eq "run.sp" && $cell ni $levels} {
                lappend levels $cell
            }
        }
        set settled_code [dict get $results settled cal_code]
        set flat_code [dict get $results flat cal_code]
        set code [dict get $results case cal_code]
        if {$flat_code != $settled_code} {
            lappend failures "$name: the flat search found $flat_code and cal_chain.sp\
                $settled_code at [dict get $partner settled], so the decks do not agree"
            set broken 1
        }
        foreach {role corner} [list case $case flat [corner_named $corners [dict get $partner flat]]] {
            if {[catch {check_supply $corner [dict get $results $role]} message]} {
                lappend failures "$name: [short $message]"
                set broken 1
            }
        }

        set vdd [dict get $case vdd]
        lappend supply_rows [list $name [dict get $case process] "$vdd V" \
            "[dict get $case res], [dict get $case cap]" "[format %g [dict get $case temp]] C" \
            [supply_text [dict get $case ramp]] \
            [percent [expr {100.0 * [dict get $results case release_supply_v] / $vdd}] 1] \
            [percent [expr {100.0 * [dict get $results case done_supply_v] / $vdd}] 1]]

        set flat_margins [dict get $results flat margin_pct]
        set margins [dict get $results case margin_pct]
        if {[catch {lsb_shift $flat_code $flat_margins $code $margins} shift]} {
            lappend failures "$name: [short $shift]"
            set shift {}
            set broken 1
        }
        set difference [expr {$code - $settled_code}]
        set row [list $name $settled_code $flat_code $code [signed $difference] \
            [percent [lindex $flat_margins end] 3] [percent [lindex $margins end] 3]]
        if {$shift eq ""} {
            lappend row - -
        } else {
            lappend row [percent [lindex $shift 0] 3] [format %+.2f [lindex $shift 1]]
        }
        lappend code_rows $row
        if {$broken} {
            continue
        }
        lappend differences $difference
        lappend difference_places [list $name $settled_code $code]
        if {$shift ne ""} {
            lappend shifts [lindex $shift 1]
            lappend shift_places [list $name [lindex $flat_margins end] [lindex $margins end]]
        }
        if {($code & 1) != ([lindex $margins end] > 0)} {
            lappend ties [list $name [expr {$code & 1 ? "kept" : "cleared"}] [lindex $margins end]]
        }
    }

    # header
    set lines [list "ramp.txt    generated by $generator for `$target`, do not edit" ""]
    lappend lines "Target     $target"
    lappend lines "Generator  $generator"
    foreach command $commands status $statuses {
        lappend lines "Command    $command (exit status $status)"
    }
    lappend lines "Config     $config"
    lappend lines "Decks      settled [dict get $decks settled], ramped [dict get $decks ramped]"
    lappend lines "Date       [clock format [clock seconds] -format %Y-%m-%d]"
    lappend lines "Commit     [statistics::commit $root]"
    set netlist [statistics::netlist_text {} $outputs [list $settled_run $ramped_run]]
    lappend lines "Netlist    $netlist"
    if {[llength $levels] > 0} {
        lappend lines "Levels     schematic from cells/: [join $levels ", "]"
    }

    lappend lines "" "1. Supply cases" ""
    lappend lines "The settled search is [dict get $decks settled], fed from a DC source at the\
        corner's supply. Each case runs [dict get $decks ramped] at the same corner on the\
        same netlists, with VDD from a PWL source that still rises through the search, and the\
        kit buffers that drive CLK and RST_N run from that supply. Supply gives the shortfall\
        at reset release (10 us). The linear part falls to zero at 545 us, where a settled\
        search raises CAL_DONE, as a regulator's soft start still under way would. The\
        exponential part decays with the time constant given, as a supply behind an RC\
        filter would. The last two columns give VDD at reset release and at CAL_DONE as\
        simulated, in percent of the corner's supply."
    if {![string match *extracted* $netlist]} {
        lappend lines "" "No block of the calibration chain is drawn, so the runs simulate no\
            extracted layout."
    }
    lappend lines ""
    lappend lines {*}[statistics::table \
        {Case Process VDD "Res, cap" Temp Supply "At release %" "At CAL_DONE %"} $supply_rows]

    lappend lines "" "2. Codes" ""
    lappend lines "Settled is the code that the settled search finds, Flat that which\
        [dict get $decks ramped] finds with VDD held at the same corner (it must be equal),\
        and Ramped that of the case. Difference is Ramped less Settled. The margins are VC\
        less VTH at the LSB decision, in percent of VDD at that moment. Step is the margin's\
        fall for one LSB of trial code, from the flat search's last two decisions, and Shift\
        is the ramped less the flat margin over Step, which is how far the ramp moved the\
        search's result. The code changes once the ramped margin changes sign, within the\
        comparator's own offset."
    lappend lines ""
    lappend lines {*}[statistics::table {Case Settled Flat Ramped "Difference LSB" \
        "Flat margin %" "Ramped margin %" "Step %/LSB" "Shift LSB"} $code_rows]

    lappend lines "" "3. Worst case" ""
    if {[llength $differences] == 0} {
        lappend lines "No case gave figures."
    } else {
        lassign [lindex $difference_places [drift_record::worst $differences]] name settled code
        if {$settled == $code} {
            lappend lines "Every ramped search found the code of the settled search."
        } else {
            lappend lines "The largest code difference is [signed [expr {$code - $settled}]]\
                LSB at $name, where the settled search found $settled and the ramped one $code."
        }
        if {[llength $shifts] > 0} {
            set index [drift_record::worst $shifts]
            lassign [lindex $shift_places $index] name flat ramped
            lappend lines "The largest shift is [format %+.2f [lindex $shifts $index]] LSB at\
                $name, which moved the margin of the LSB decision from [percent $flat 3] % to\
                [percent $ramped 3] % of VDD."
        }
        foreach tie $ties {
            lassign $tie name decision margin
            lappend lines "At $name the comparator $decision the LSB at a margin of\
                [percent $margin 3] %, within its own offset, so that search ended on the\
                boundary between two codes."
        }
    }

    set section 3
    foreach run [list $settled_run $ramped_run] output $outputs {
        lappend lines "" "[incr section]. Signoff output, [file tail $run]" ""
        lappend lines {*}$output
    }
    lappend lines {*}[statistics::failure_lines $failures]
    return [list [join $lines "\n"] $failures]
}

#======================================================================
# Command line
#======================================================================

proc ramp_record::main {arguments} {
    set usage "usage: ramp_record.tcl --config FILE --target TEXT ?--root DIR? SETTLED RAMPED"
    lassign [statistics::parse_options $arguments \
        [dict create --config "" --target "" --root [pwd]] $usage] options runs
    if {[dict get $options --config] eq "" || [dict get $options --target] eq ""
            || [llength $runs] != 2} {
        error $usage
    }
    lassign [record [dict get $options --root] [dict get $options --config] \
        [dict get $options --target] {*}$runs] text failures
    puts $text
    return [llength $failures]
}

if {[info exists ::argv0]
        && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {ramp_record::main $::argv} result]} {
        puts stderr $result
        exit 2
    }
    exit [expr {$result > 0}]
}
