#!/usr/bin/env tclsh
#======================================================================
# vcm_drive.tcl    VCM output impedance from the drive testbench
#======================================================================
# Usage: tclsh benches/vcm_drive.tcl ?FOLDER?

source [file join [file dirname [info script]] .. scripts measure.tcl]

namespace eval vcm_drive {}

# Highest |Z| up to f_k = 250 Hz x (code + 1) over the given load points.
# Each sweep must reach f_k. The limit takes 0.1 % above f_k, so rounding
# in ngspice's sweep does not drop its last point.
proc vcm_drive::highest {folder code points} {
    set f_top [expr {250.0 * ($code + 1)}]
    set peaks {}
    foreach point $points {
        set path [file join $folder zout_${code}_$point]
        set table [measure::read_wrdata $path]
        set frequencies [measure::scale $table]
        if {[lindex $frequencies end] < 0.999 * $f_top} {
            error "vcm_drive: $path ends at [lindex $frequencies end] Hz, below $f_top Hz"
        }
        lappend peaks [measure::peak_below $frequencies \
            [measure::vector $table v(vcm)] [expr {1.001 * $f_top}]]
    }
    return [measure::worst max $peaks]
}

# VCM's swing over R1's current, both at 1 kHz over the two recorded
# periods.
proc vcm_drive::tone_impedance {path} {
    set table [measure::read_wrdata $path]
    set times [measure::scale $table]
    set swing [measure::tone_amplitude $times [measure::vector $table vcm_ac] \
        1000.0 1e-3 3e-3]
    set current [measure::tone_amplitude $times [measure::vector $table r1_current] \
        1000.0 1e-3 3e-3]
    if {$current < 1e-9} {
        error "vcm_drive: no signal current in R1 in $path"
    }
    return [expr {$swing / $current}]
}

proc vcm_drive::main {folder} {
    for {set code 0} {$code < 16} {incr code} {
        foreach direction {source sink} {
            set impedance [highest $folder $code \
                [list zero ${direction}_crest ${direction}_trough]]
            puts "code $code, $direction"
            measure::print zout_ohm $impedance
        }
    }
    foreach direction {source sink} {
        set impedance [tone_impedance [file join $folder tone_$direction]]
        puts "code 15, tone, $direction"
        measure::print zout_ohm $impedance
    }
}

if {[info script] eq $::argv0} {
    vcm_drive::main [measure::run_folder vcm_drive.tcl [lindex $argv 0]]
}
