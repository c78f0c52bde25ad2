#======================================================================
# vcm_drive.test    VCM drive testbench records and post script
#======================================================================

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]
set bench [file join $root benches vcm_drive.sp]
set post [file join $root benches vcm_drive.tcl]
source [file join $root scripts measure.tcl]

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

# Impedance records of one code, as the testbench writes them: 10 points a
# decade from f_k/1000 to f_k, Z = R0 (1 + j f/f0) with f0 = f_k/2, so
# |Z(f_k)| = R0 sqrt(5). Each point scales R0. Beyond, where given, the
# record runs on to 2 f_k with values 100 times larger.
proc write_code {folder code scales {beyond 0}} {
    set f_top [expr {250.0 * ($code + 1)}]
    set stop [expr {$beyond ? 31 + 3 : 31}]
    foreach {point scale} $scales {
        set lines [list " frequency v(vcm) v(vcm)"]
        for {set index 0} {$index < $stop} {incr index} {
            set frequency [expr {$f_top * pow(10.0, ($index - 30) / 10.0)}]
            set factor [expr {$index > 30 ? 100.0 * $scale : $scale}]
            set real [expr {400.0 * $factor}]
            set imaginary [expr {400.0 * $factor * $frequency / (0.5 * $f_top)}]
            lappend lines [format " %.10e %.10e %.10e" $frequency $real $imaginary]
        }
        set channel [open [file join $folder zout_${code}_$point] w]
        puts $channel [join $lines "\n"]
        close $channel
    }
}

# Tone record of one direction: 1 to 3 ms in 2 us steps, VCM at 0.84 V with
# the given swing at 1 kHz and a third harmonic, R1's current at 1 kHz.
proc write_tone {folder direction swing current} {
    set pi [expr {acos(-1.0)}]
    set lines [list " time vcm_ac r1_current"]
    for {set index 0} {$index <= 1000} {incr index} {
        set time [expr {1e-3 + 2e-6 * $index}]
        set phase [expr {2.0 * $pi * 1000.0 * $time}]
        lappend lines [format " %.10e %.10e %.10e" $time \
            [expr {0.84 + $swing * sin($phase + 0.3) + 0.2 * $swing * sin(3.0 * $phase)}] \
            [expr {$current * sin($phase)}]]
    }
    set channel [open [file join $folder tone_$direction] w]
    puts $channel [join $lines "\n"]
    close $channel
}

# A full run folder. Even codes take their worst from the source crest
# and the zero point, odd codes from the zero point and the sink trough,
# so the worst is picked from either end of each list.
proc write_run {folder} {
    for {set code 0} {$code < 16} {incr code} {
        if {$code % 2 == 0} {
            set scales {zero 1.0 source_crest 1.5 source_trough 0.8
                sink_crest 0.7 sink_trough 0.9}
        } else {
            set scales {zero 1.0 source_crest 0.5 source_trough 0.8
                sink_crest 0.7 sink_trough 2.0}
        }
        write_code $folder $code $scales [expr {$code == 15}]
    }
    write_tone $folder source 1e-3 1.2e-6
    write_tone $folder sink 0.5e-3 -1.2e-6
}

# Expected printed values: each code's source and sink figure, then the
# two tone figures.
proc expected_run {} {
    set z [expr {400.0 * sqrt(5.0)}]
    set result {}
    for {set code 0} {$code < 16} {incr code} {
        if {$code % 2 == 0} {
            lappend result [expr {1.5 * $z}] 0.5 $z 0.5
        } else {
            lappend result $z 0.5 [expr {2.0 * $z}] 0.5
        }
    }
    lappend result 833.333 0.5 416.667 0.5
    return $result
}

# Runs the post script on FOLDER and returns its status and its zout_ohm
# values, or the line of its error when it fails.
proc run_post {folder} {
    set status [catch {exec [info nameofexecutable] $::post $folder 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    if {$status} {
        set lines [lsearch -all -inline -not -regexp [split $output "\n"] {^(code |zout_ohm =)}]
        return [list $status [lindex $lines 0]]
    }
    return [list $status [measure::printed $output zout_ohm 34]]
}

# The analysis lines (ac and tran) of the testbench.
proc analysis_lines {path} {
    set channel [open $path r]
    set lines {}
    foreach line [split [read $channel] "\n"] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] in {ac tran}} {
            lappend lines $words
        }
    }
    close $channel
    return $lines
}

#======================================================================
# Testbench grid
#======================================================================

test grid-sweep {each sweep ends on f_k, which the post script reads} -body {
    join [lindex [analysis_lines $bench] 0]
} -result {ac dec 10 $&f_start $&f_top}

test grid-f_top {the sweep's top is 250 Hz x (k + 1) and starts three decades below} -body {
    set channel [open $bench r]
    set text [read $channel]
    close $channel
    list [regexp -line {^\s*let const\.f_top = 250\*\(k \+ 1\)\s*$} $text] \
        [regexp -line {^\s*let const\.f_start = f_top/1000\s*$} $text]
} -result {1 1}

test grid-tone {the tone record spans the post script's two periods} -body {
    join [lindex [analysis_lines $bench] 1]
} -result {tran 2u 3m 1m 2u}

#======================================================================
# Post script
#======================================================================

test post-known {every code's highest impedance up to f_k and the tone's} -body {
    set folder [makeDirectory vcm_drive_known]
    write_run $folder
    lassign [run_post $folder] status values
    removeDirectory vcm_drive_known
    list $status {*}$values
} -match near -result [list 0 0 {*}[expected_run]]

test post-missing {a missing record fails} -body {
    set folder [makeDirectory vcm_drive_missing]
    write_run $folder
    file delete [file join $folder zout_7_sink_trough]
    set result [run_post $folder]
    removeDirectory vcm_drive_missing
    set result
} -match glob -result {1 {*no such file*zout_7_sink_trough*}}

test post-garbled {a record with a nan fails} -body {
    set folder [makeDirectory vcm_drive_garbled]
    write_run $folder
    file copy -force [file join $cases garbled_nan.txt] [file join $folder zout_3_zero]
    set result [lindex [run_post $folder] 0]
    removeDirectory vcm_drive_garbled
    set result
} -result 1

test post-short-sweep {a sweep that stops below f_k fails} -body {
    set folder [makeDirectory vcm_drive_short]
    write_run $folder
    set path [file join $folder zout_14_zero]
    set channel [open $path r]
    set lines [lrange [split [string trim [read $channel]] "\n"] 0 end-2]
    close $channel
    set channel [open $path w]
    puts $channel [join $lines "\n"]
    close $channel
    set result [run_post $folder]
    removeDirectory vcm_drive_short
    set result
} -match glob -result {1 {*below 3750.0 Hz*}}

test post-no-current {a tone record with no current in R1 fails} -body {
    set folder [makeDirectory vcm_drive_current]
    write_run $folder
    write_tone $folder sink 0.5e-3 0.0
    set result [run_post $folder]
    removeDirectory vcm_drive_current
    set result
} -match glob -result {1 {*no signal current*tone_sink*}}

cleanupTests
