#!/usr/bin/env tclsh
#======================================================================
# drift.tcl    trim at one temperature, corners at the other
#======================================================================
# Usage: tclsh benches/drift.tcl, as a signoff command bench. The corner
# gives the temperature of the corner runs after the trim as its
# parameter other_temp.
#
# The search (cal_chain.sp) runs at the corner's own temperature. The
# corner response at the code found (calibration.sp) runs twice, at the
# corner's own temperature and from a copy of the header whose .temp is
# other_temp. The tests source this file for its procedures alone.

source [file join [file dirname [info script]] .. scripts measure.tcl]

namespace eval drift {}

#======================================================================
# Checks
#======================================================================

# The header with its temperature set to other. It must set the
# temperature on exactly one line, so that the copy holds no second
# .temp that ngspice could take instead.
proc drift::retimed_header {text own other} {
    set lines [split $text "\n"]
    set found [lsearch -all -regexp $lines {^\s*\.temp(\s|$)}]
    if {[llength $found] != 1} {
        error "drift.tcl: the header sets .temp on [llength $found] lines, not one"
    }
    set index [lindex $found 0]
    if {![regexp {^\s*\.temp\s+(\S+)\s*$} [lindex $lines $index] -> temperature]
            || ![string is double -strict $temperature]
            || abs($temperature - $own) > 0.01} {
        error "drift.tcl: the header's line '[lindex $lines $index]' is not .temp $own"
    }
    lset lines $index ".temp $other"
    return [join $lines "\n"]
}

# Every analysis of a run must report the temperature asked for.
proc drift::require_temperature {name output temperature} {
    set reported [regexp -all -inline {Doing analysis at TEMP = (\S+)} $output]
    if {[llength $reported] == 0} {
        error "drift.tcl: $name reported no analysis temperature"
    }
    foreach {match value} $reported {
        if {![string is double -strict $value] || abs($value - $temperature) > 0.01} {
            error "drift.tcl: $name ran at $value C, not $temperature C"
        }
    }
}

# Ratio of the probe resistor at the other temperature to that at the
# corner's own. res_high_po rises by about 0.05 %/K, so a probe that
# moved by less than a fifth of that, or the wrong way, shows that the
# devices never saw the other temperature.
proc drift::probe_ratio {own_temp other_temp own_ohm other_ohm} {
    foreach label {own_temp other_temp own_ohm other_ohm} {
        measure::require_number $label [set $label]
    }
    if {$own_ohm <= 0.0 || $other_ohm <= 0.0} {
        error "drift.tcl: probe resistances $own_ohm and $other_ohm Ohm are not positive"
    }
    set ratio [expr {double($other_ohm) / $own_ohm}]
    set step [expr {double($other_temp) - $own_temp}]
    if {$step * ($ratio - 1.0) <= 0.0 || abs($ratio - 1.0) < 0.0001 * abs($step)} {
        error "drift.tcl: the probe resistor moved by a factor of $ratio from\
            $own_temp C to $other_temp C"
    }
    return $ratio
}

# Corner error in percent of a setting's target, 250 Hz x (k + 1)
proc drift::corner_error {setting corner} {
    set target [expr {250.0 * ($setting + 1)}]
    return [expr {100.0 * ([measure::require_number corner $corner] / $target - 1.0)}]
}

if {[file normalize $::argv0] ne [file normalize [info script]]} {
    return
}

#======================================================================
# Run folder and headers
#======================================================================
set benches [file dirname [file normalize [info script]]]
set root [file dirname $benches]
foreach name {SIGNOFF_TEMP SIGNOFF_OTHER_TEMP} {
    if {![info exists env($name)]} {
        error "drift.tcl: $name is not set, run it through signoff at a corner with other_temp"
    }
}
source [file join $root scripts deck.tcl]

cd $folder

set own_temp [measure::require_number SIGNOFF_TEMP $env(SIGNOFF_TEMP)]
set other_temp [measure::require_number SIGNOFF_OTHER_TEMP $env(SIGNOFF_OTHER_TEMP)]
set other_header [file join $folder header_other.spice]
set channel [open $other_header w]
puts -nonewline $channel \
    [drift::retimed_header [read_text $env(SIGNOFF_HEADER)] $own_temp $other_temp]
close $channel

# One unit resistor under 100 nA, apart from the circuit. calibration.sp
# starts with an op, so its first plot holds the probe's voltage.
set probe {
    "idrift_probe 0 drift_probe 100n"
    "xdrift_probe drift_probe 0 0 sky130_fd_pr__res_high_po w=0.35 l=715"
    ".control"
    "setplot op1"
    "let probe_ohm = v(drift_probe)/100n"
    "echo \"probe_ohm = $&probe_ohm\""
    ".endc"
}

#======================================================================
# Trim search at the corner's temperature
#======================================================================
set output [simulate search cal_chain.sp]
drift::require_temperature search $output $own_temp
set code [searched_code $output]

#======================================================================
# Corners at both temperatures
#======================================================================
# Returns the probe's resistance and each setting's corner. The records
# are renamed after each run, as the next run writes the same names.
proc corners_at {name header temperature} {
    set output [simulate $name calibration.sp \
        [list ".param cal_code=$::code" {*}$::probe] $header]
    drift::require_temperature $name $output $temperature
    set probe_ohm [lindex [measure::printed $output probe_ohm 1] 0]

    set corners {}
    foreach setting {0 3 15} {
        lappend corners [setting_corner trimmed $setting]
        foreach record {trimmed untrimmed} {
            file rename -force [file join $::folder ${record}_$setting] \
                [file join $::folder ${name}_${record}_$setting]
        }
    }
    return [list $probe_ohm $corners]
}

lassign [corners_at corners {} $own_temp] own_probe own_corners
lassign [corners_at drift $other_header $other_temp] other_probe other_corners
measure::print probe_ratio [drift::probe_ratio $own_temp $other_temp $own_probe $other_probe]

#======================================================================
# Figures
#======================================================================
foreach setting {0 3 15} own $own_corners other $other_corners {
    set own_error [drift::corner_error $setting $own]
    set other_error [drift::corner_error $setting $other]
    measure::print trim_corner_hz $own
    measure::print trim_err_pct $own_error
    measure::print other_corner_hz $other
    measure::print other_err_pct $other_error
    measure::print drift_pct [expr {$other_error - $own_error}]
}
