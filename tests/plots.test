#======================================================================
# plots.test    datasheet plot generator on made-up records
#======================================================================

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root scripts plots.tcl]

set work [file join $root build tests plots]

#======================================================================
# Made-up records
#======================================================================

proc write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# A one-pole response of gain 10 with its corner at 250 (k + 1) Hz, and a
# flat input noise of 100 + k nV/rtHz, as wrdata writes them.
proc write_records {spec} {
    file delete -force $spec
    for {set code 0} {$code < 16} {incr code} {
        set corner [expr {250.0 * ($code + 1)}]
        set response " frequency response response\n"
        set noise " frequency inoise_spectrum\n"
        foreach frequency {10 100 1000 10000 100000} {
            set x [expr {$frequency / $corner}]
            set denominator [expr {1.0 + $x * $x}]
            append response [format " %.8e %.8e %.8e\n" $frequency \
                [expr {10.0 / $denominator}] [expr {-10.0 * $x / $denominator}]]
            if {$frequency >= 100} {
                append noise [format " %.8e %.8e\n" $frequency [expr {(100.0 + $code) * 1e-9}]]
            }
        }
        write_file [file join $spec ac tt ac_$code] $response
        write_file [file join $spec noise tt noise_$code] $noise
    }
    set index 0
    foreach corner {tt ss_cold ss_hot ff_hot} {
        set log ""
        foreach value {1.5 -0.5 0.25} {
            append log "corner_err_pct = [expr {$value + $index}]\n"
        }
        foreach value {-30 10 20} {
            append log "untrimmed_err_pct = [expr {$value - $index}]\n"
        }
        write_file [file join $spec calibration $corner command.log] $log
        set log "ngspice output\n"
        for {set code 0} {$code < 16} {incr code} {
            append log "supply_ua = [expr {2.0 * ($code + 1) + $index}]\n"
        }
        write_file [file join $spec ac $corner run.log] $log
        incr index
    }
}

write_records [file join $work spec]
set spec [file join $work spec]

#======================================================================
# Readers
#======================================================================

test plots-response {gain in dB at every code} -body {
    set curves [plots::responses $spec tt]
    set first [lindex $curves 0]
    list [llength $curves] [format %.3f [lindex $first 1]] [format %.3f [lindex $first end]]
} -result {16 19.993 -32.041}

test plots-noise {noise density in nV/rtHz at every code} -body {
    set curves [plots::noise_densities $spec tt]
    list [llength $curves] [format %.1f [lindex $curves 0 1]] [format %.1f [lindex $curves 15 1]]
} -result {16 100.0 115.0}

test plots-corner-order {untrimmed first, then trimmed, each in code order} -body {
    plots::corner_errors $spec ss_cold
} -result {{-31.0 9.0 19.0} {2.5 0.5 1.25}}

test plots-supply {supply current at every code} -body {
    set currents [plots::supply_currents $spec ff_hot]
    list [llength $currents] [lindex $currents 0] [lindex $currents end]
} -result {16 5.0 35.0}

test plots-missing-record {a missing record fails} -body {
    plots::responses [file join $work nowhere] tt
} -returnCodes error -match glob -result {plots: no record *ac_0}

test plots-short-log {a log with too few values fails} -body {
    write_file [file join $work short ac tt run.log] "supply_ua = 1\nsupply_ua = 2\n"
    plots::supply_currents [file join $work short] tt
} -returnCodes error -match glob -result {*expected 16 'supply_ua = number' lines, found 2}

test plots-garbled-log {a value that is not a number fails} -body {
    write_file [file join $work garbled calibration tt command.log] \
        "untrimmed_err_pct = 1\nuntrimmed_err_pct = 2\nuntrimmed_err_pct = 3\ncorner_err_pct = 1\ncorner_err_pct = x\ncorner_err_pct = 2\n"
    plots::corner_errors [file join $work garbled] tt
} -returnCodes error -match glob -result {*finite number*}

#======================================================================
# Whole run
#======================================================================

test plots-main {four PNG files, each a PNG} -body {
    set figures [file join $work figures]
    file delete -force $figures
    plots::main $spec $figures [file join $work scratch]
    set result {}
    foreach name {response noise corner_trim supply} {
        set channel [open [file join $figures $name.png] rb]
        set magic [read $channel 4]
        close $channel
        lappend result [expr {$magic eq "\x89PNG"}]
    }
    set result
} -result {1 1 1 1}

test plots-no-folder {a missing run folder fails} -body {
    plots::main [file join $work nowhere] [file join $work figures] [file join $work scratch]
} -returnCodes error -match glob -result {plots: no run folder *}

cleanupTests
