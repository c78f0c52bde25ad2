#======================================================================
# measure.test    tests of the measurement library
#======================================================================

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]
set library [file join $root scripts measure.tcl]
source $library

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

proc log_grid {start stop per_decade} {
    set frequencies {}
    set count [expr {int(round(log10($stop / $start) * $per_decade))}]
    for {set index 0} {$index <= $count} {incr index} {
        lappend frequencies [expr {$start * pow(10.0, double($index) / $per_decade)}]
    }
    return $frequencies
}

# Tone with 1 % second and 0.5 % third harmonic, sampled uniformly.
proc tone {f0 step samples {offset 0.0}} {
    set pi [expr {acos(-1.0)}]
    set times {}
    set values {}
    for {set index 0} {$index < $samples} {incr index} {
        set time [expr {$index * $step}]
        set phase [expr {2.0 * $pi * $f0 * $time}]
        lappend times $time
        lappend values [expr {$offset + 0.8 * sin($phase + 0.2)
            + 0.008 * sin(2.0 * $phase + 1.0) + 0.004 * cos(3.0 * $phase)}]
    }
    return [list $times $values]
}

# Loop gain T0 / prod(1 + jf/p) as {real imaginary} pairs.
proc pole_loop {gain poles frequencies} {
    set result {}
    foreach frequency $frequencies {
        set value [list $gain 0.0]
        foreach pole $poles {
            set value [measure::complex_divide $value [list 1.0 [expr {$frequency / $pole}]]]
        }
        lappend result $value
    }
    return $result
}

proc negate {values} {
    set result {}
    foreach value $values {
        lassign $value real imaginary
        lappend result [list [expr {-$real}] [expr {-$imaginary}]]
    }
    return $result
}

# Loop gain from gain in dB and phase in degrees, each piecewise linear
# in log10 f through the given {x value} breakpoints.
proc shaped_loop {frequencies gain_points phase_points} {
    set result {}
    foreach frequency $frequencies {
        set x [expr {log10($frequency)}]
        set gain [piecewise $gain_points $x]
        set phase [expr {[piecewise $phase_points $x] * acos(-1.0) / 180.0}]
        set magnitude [expr {pow(10.0, $gain / 20.0)}]
        lappend result [list [expr {$magnitude * cos($phase)}] [expr {$magnitude * sin($phase)}]]
    }
    return $result
}

proc piecewise {points x} {
    foreach {x1 y1} [lrange $points 0 1] break
    if {$x <= $x1} {
        return $y1
    }
    foreach {x2 y2} [lrange $points 2 end] {
        if {$x <= $x2} {
            return [expr {$y1 + ($y2 - $y1) * ($x - $x1) / ($x2 - $x1)}]
        }
        set x1 $x2
        set y1 $y2
    }
    return $y1
}

proc run_cli {args} {
    set status [catch {exec [info nameofexecutable] $::library {*}$args 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $status $output]
}

#======================================================================
# Reader
#======================================================================

test reader-singlescale-layout {complex and real vectors from one scale} -body {
    set table [measure::read_wrdata [case rc_corner.txt]]
    list [dict get $table scale] [dict get $table names] [dict get $table rows] \
        [measure::is_complex $table v(out)] [measure::is_complex $table mag(v(gain))]
} -result {frequency {v(out) v(gain) mag(v(gain))} 161 1 0}

test reader-complex-values {a complex vector reads as real, imaginary pairs} -body {
    set table [measure::read_wrdata [case rc_corner.txt]]
    lindex [measure::vector $table v(gain)] 0
} -result {9.9990001 -0.0999899739}

test reader-multiscale {repeated scales give the same vectors} -body {
    set single [measure::read_wrdata [case rc_corner.txt]]
    set multiple [measure::read_wrdata [case rc_corner_multiscale.txt]]
    expr {[dict get $single data] eq [dict get $multiple data]
        && [dict get $single names] eq [dict get $multiple names]}
} -result 1

test reader-transient {a real vector against time} -body {
    set table [measure::read_wrdata [case tone.txt]]
    list [dict get $table scale] [llength [measure::scale $table]] \
        [lindex [measure::vector $table v(tone)] 0]
} -result {time 226 0.707411239}

test reader-name-case {vector names match regardless of case} -body {
    set table [measure::read_wrdata [case tone.txt]]
    llength [measure::vector $table V(TONE)]
} -result 226

test reader-missing-file {a missing file fails} -body {
    measure::read_wrdata [case no_such_file.txt]
} -returnCodes error -match glob -result {measure: no such file:*}

test reader-empty {an empty file fails} -body {
    measure::read_wrdata [case garbled_empty.txt]
} -returnCodes error -match glob -result {*is empty}

test reader-header-only {a header without data fails} -body {
    measure::read_wrdata [case garbled_header_only.txt]
} -returnCodes error -match glob -result {*no data}

test reader-no-header {data without vector names fails} -body {
    measure::read_wrdata [case garbled_no_header.txt]
} -returnCodes error -match glob -result {*no header line*}

test reader-column-count {a short row fails} -body {
    measure::read_wrdata [case garbled_columns.txt]
} -returnCodes error -match glob -result {*line 4: 2 fields, header has 3}

test reader-non-numeric {text in a number fails} -body {
    measure::read_wrdata [case garbled_text.txt]
} -returnCodes error -match glob -result {*line 4: '9.99874l36e-01' in v(out) is not a number}

test reader-nan {NaN fails} -body {
    measure::read_wrdata [case garbled_nan.txt]
} -returnCodes error -match glob -result {*line 4: NaN in v(tone)}

test reader-blocks {a second data block fails} -body {
    measure::read_wrdata [case garbled_blocks.txt]
} -returnCodes error -match glob -result {*blank line inside the data*}

test reader-missing-vector {an absent vector name fails} -body {
    measure::vector [measure::read_wrdata [case tone.txt]] v(out)
} -returnCodes error -match glob -result {measure: no vector v(out) in*}

#======================================================================
# Harmonic distortion
#======================================================================

# 1 % HD2 and 0.5 % HD3 is 10 log10(1.25e-4) = -39.031 dBc.
test thd-synthetic {two harmonics of known size} -body {
    lassign [tone 1000.0 2e-5 175 0.3] times values
    measure::thd $times $values 1000.0
} -match near -result {-39.0309 0.005}

test thd-second-only {harmonic limit of 2 counts HD2 alone} -body {
    lassign [tone 1000.0 2e-5 175] times values
    measure::thd $times $values 1000.0 2
} -match near -result {-40.0 0.005}

test thd-uneven-grid {33.3 samples a period uses three periods} -body {
    lassign [tone 1000.0 3e-5 150] times values
    measure::thd $times $values 1000.0
} -match near -result {-39.0309 0.005}

# The deck adds a 0.5 V step during its first 0.2 ms, which only the
# last two whole periods leave out.
test thd-ngspice-last-periods {ngspice tone with an early step} -body {
    set table [measure::read_wrdata [case tone.txt]]
    measure::thd [measure::scale $table] [measure::vector $table v(tone)] 1000.0
} -match near -result {-39.0309 0.01}

test thd-short-record {less than one period fails} -body {
    lassign [tone 1000.0 2e-5 45] times values
    measure::thd $times $values 1000.0
} -returnCodes error -match glob -result {*shorter than one period*}

test thd-non-uniform {an uneven time step fails} -body {
    lassign [tone 1000.0 2e-5 175] times values
    lset times 60 [expr {[lindex $times 60] + 5e-6}]
    measure::thd $times $values 1000.0
} -returnCodes error -match glob -result {*not uniformly sampled*}

test thd-aliased {harmonics above half the sample rate fail} -body {
    lassign [tone 1000.0 1e-4 40] times values
    measure::thd $times $values 1000.0
} -returnCodes error -match glob -result {*above half the sample rate}

#======================================================================
# Tone amplitude
#======================================================================

# 0.1 V at 200 Hz and 0.03 V at 4 kHz on a 1 us grid, from t = 0.
proc two_tones {samples {offset 0.0}} {
    set pi [expr {acos(-1.0)}]
    set times {}
    set values {}
    for {set index 0} {$index < $samples} {incr index} {
        set time [expr {$index * 1e-6}]
        lappend times $time
        lappend values [expr {$offset + 0.1 * sin(2.0 * $pi * 200.0 * $time + 0.3)
            + 0.03 * cos(2.0 * $pi * 4000.0 * $time)}]
    }
    return [list $times $values]
}

test tone-low {the 200 Hz tone beside a 4 kHz one} -body {
    lassign [two_tones 6001 0.45] times values
    measure::tone_amplitude $times $values 200.0 1e-3 6e-3
} -match near -result {0.1 1e-5}

test tone-high {the 4 kHz tone beside a 200 Hz one} -body {
    lassign [two_tones 6001 0.45] times values
    measure::tone_amplitude $times $values 4000.0 1e-3 6e-3
} -match near -result {0.03 1e-5}

test tone-sign {a negated record gives the same amplitude} -body {
    lassign [two_tones 6001] times values
    measure::tone_amplitude $times [lmap value $values {expr {-$value}}] 4000.0 1e-3 6e-3
} -match near -result {0.03 1e-5}

test tone-part-period {a window of 1.5 periods fails} -body {
    lassign [two_tones 6001] times values
    measure::tone_amplitude $times $values 200.0 1e-3 8.5e-3
} -returnCodes error -match glob -result {*not a whole number*}

test tone-short-record {a record ending inside the window fails} -body {
    lassign [two_tones 4000] times values
    measure::tone_amplitude $times $values 200.0 1e-3 6e-3
} -returnCodes error -match glob -result {*before the window's end*}

test tone-non-uniform {an uneven time step fails} -body {
    lassign [two_tones 6001] times values
    lset times 2000 [expr {[lindex $times 2000] + 3e-7}]
    measure::tone_amplitude $times $values 200.0 1e-3 6e-3
} -returnCodes error -match glob -result {*not uniformly sampled*}

test tone-garbled {a nan in the record fails} -body {
    lassign [two_tones 6001] times values
    lset values 3000 nan
    measure::tone_amplitude $times $values 200.0 1e-3 6e-3
} -returnCodes error -match glob -result {*finite number*}

#======================================================================
# Integrated noise
#======================================================================

# 100 nV/rtHz over 3900 Hz is 6.245 uVrms.
test noise-white {white density between grid points} -body {
    set frequencies [log_grid 10.0 1e5 10]
    set densities [lrepeat [llength $frequencies] 100e-9]
    measure::noise_rms $frequencies $densities 100.0 4000.0
} -match near -result {6.2450e-6 1e-9}

# 1 uV/rtHz at 1 Hz falling as 1/sqrt(f) gives 1e-12 ln(20) V^2.
test noise-flicker {1/f power density on a coarse grid} -body {
    set frequencies [log_grid 10.0 1e5 5]
    set densities {}
    foreach frequency $frequencies {
        lappend densities [expr {1e-6 / sqrt($frequency)}]
    }
    measure::noise_rms $frequencies $densities 150.0 3000.0
} -match near -result {1.730818e-6 1.7e-9}

# 1 mV/rtHz at 1 Hz falling as 1/f gives 1e-6 (1/150 - 1/3000) V^2.
test noise-falling-density {1/f density on a coarse grid} -body {
    set frequencies [log_grid 10.0 1e5 5]
    set densities {}
    foreach frequency $frequencies {
        lappend densities [expr {1e-3 / $frequency}]
    }
    measure::noise_rms $frequencies $densities 150.0 3000.0
} -match near -result {7.95822e-5 8e-8}

# 4kTR fc (atan(4) - atan(0.1)) at 300.15 K is 1.4256e-7 squared.
test noise-ngspice-rc {thermal noise of 1 kOhm behind a 1 kHz RC} -body {
    set table [measure::read_wrdata [case rc_noise.txt]]
    measure::noise_rms [measure::scale $table] [measure::vector $table onoise_spectrum] 100.0 4000.0
} -match near -result {1.4256e-7 7e-10}

test noise-below-data {f_lo below the data fails} -body {
    measure::noise_rms {10.0 100.0 1000.0} {1e-7 1e-7 1e-7} 5.0 500.0
} -returnCodes error -match glob -result {*outside the data*}

test noise-above-data {f_hi above the data fails} -body {
    measure::noise_rms {10.0 100.0 1000.0} {1e-7 1e-7 1e-7} 50.0 2000.0
} -returnCodes error -match glob -result {*outside the data*}

test noise-reversed-band {f_hi at or below f_lo fails} -body {
    list [catch {measure::noise_rms {10.0 100.0 1000.0} {1e-7 1e-7 1e-7} 500.0 50.0}] \
         [catch {measure::noise_rms {10.0 100.0 1000.0} {1e-7 1e-7 1e-7} 500.0 500.0}]
} -result {1 1}

#======================================================================
# -3 dB corner
#======================================================================

# With the passband read at 20 Hz (-0.0017 dB) the response is 3 dB
# lower at 1 kHz * sqrt(10^0.30017 - 1) = 998.03 Hz.
test corner-ngspice-rc {complex response of the 1 kHz RC} -body {
    set table [measure::read_wrdata [case rc_corner.txt]]
    measure::corner [measure::scale $table] [measure::vector $table v(out)] 20.0
} -match near -result {-0.0017 0.001 998.03 0.5}

test corner-ngspice-gain {the same corner behind a gain of 10} -body {
    set table [measure::read_wrdata [case rc_corner.txt]]
    measure::corner [measure::scale $table] [measure::vector $table v(gain)] 20.0
} -match near -result {19.9983 0.001 998.03 0.5}

test corner-magnitude {a real vector is a linear magnitude} -body {
    set table [measure::read_wrdata [case rc_corner_multiscale.txt]]
    measure::corner [measure::scale $table] [measure::vector $table mag(v(gain))] 20.0
} -match near -result {19.9983 0.001 998.03 0.5}

# The response falls 3 dB at 316 Hz, recovers and falls again at 4 kHz.
test corner-first-fall {the first fall above the reference counts} -body {
    set frequencies [log_grid 10.0 1e5 20]
    set response {}
    foreach frequency $frequencies {
        set x [expr {log10($frequency)}]
        lappend response [expr {pow(10.0, [piecewise {2.0 0.0 3.0 -6.0 3.3 0.0 4.0 -7.0} $x] / 20.0)}]
    }
    measure::corner $frequencies $response 50.0
} -match near -result {0.0 1e-9 316.23 0.01}

test corner-no-fall {data that never falls 3 dB fails} -body {
    set table [measure::read_wrdata [case rc_corner.txt]]
    measure::corner [lrange [measure::scale $table] 0 60] \
        [lrange [measure::vector $table v(out)] 0 60] 20.0
} -returnCodes error -match glob -result {*never falls 3 dB*}

test corner-reference-outside {a reference outside the data fails} -body {
    set table [measure::read_wrdata [case rc_corner.txt]]
    measure::corner [measure::scale $table] [measure::vector $table v(out)] 5.0
} -returnCodes error -match glob -result {*outside the data*}

#======================================================================
# Loop gain and phase margin
#======================================================================

# The deck's loop is 909.1 / ((1 + jf/100) (1 + jf/100k)), which crosses
# unity at 73.32 kHz with 53.83 deg of margin.
test tian-ngspice-loop {double injection gives the analytic margin} -body {
    set voltage_run [measure::read_wrdata [case loop_v.txt]]
    set current_run [measure::read_wrdata [case loop_i.txt]]
    set loop_gain [measure::tian \
        [measure::vector $voltage_run v(x)] [measure::vector $voltage_run i(vprobe)] \
        [measure::vector $current_run v(x)] [measure::vector $current_run i(vprobe)]]
    measure::phase_margin [measure::scale $voltage_run] $loop_gain
} -match near -result {53.83 0.1 73316 150}

test tian-ngspice-dc-gain {double injection gives the analytic DC gain} -body {
    set voltage_run [measure::read_wrdata [case loop_v.txt]]
    set current_run [measure::read_wrdata [case loop_i.txt]]
    set loop_gain [measure::tian \
        [measure::vector $voltage_run v(x)] [measure::vector $voltage_run i(vprobe)] \
        [measure::vector $current_run v(x)] [measure::vector $current_run i(vprobe)]]
    lindex $loop_gain 0
} -match near -result {900.1 0.1 -90.1 0.1}

# A current source turned round flips v2 and i2, and must not pass for
# the true margin.
test tian-reversed-injection {a reversed current probe is caught} -body {
    set voltage_run [measure::read_wrdata [case loop_v.txt]]
    set current_run [measure::read_wrdata [case loop_i.txt]]
    set loop_gain [measure::tian \
        [measure::vector $voltage_run v(x)] [measure::vector $voltage_run i(vprobe)] \
        [negate [measure::vector $current_run v(x)]] [negate [measure::vector $current_run i(vprobe)]]]
    if {[catch {measure::phase_margin [measure::scale $voltage_run] $loop_gain} result]} {
        return caught
    }
    expr {abs([lindex $result 0] - 53.83) > 5.0 ? "caught" : "missed"}
} -result caught

test tian-cli {the tian verb prints margin and crossover} -body {
    run_cli tian [case loop_v.txt] [case loop_i.txt] v(x) i(vprobe)
} -match glob -result {0 {pm_deg = 53.83*
crossover_hz = 732*}}

# 1000 / ((1 + jf/1k) (1 + jf/1M)) crosses at 786.2 kHz with 51.90 deg.
test pm-two-pole {analytic two-pole margin} -body {
    set frequencies [log_grid 10.0 1e8 20]
    measure::phase_margin $frequencies [pole_loop 1000.0 {1e3 1e6} $frequencies]
} -match near -result {51.90 0.1 786151 2000}

test pm-two-pole-negated {the same loop with its sign swapped fails} -body {
    set frequencies [log_grid 10.0 1e8 20]
    measure::phase_margin $frequencies [negate [pole_loop 1000.0 {1e3 1e6} $frequencies]]
} -returnCodes error -match glob -result {*positive feedback or a reversed probe*}

# 1000 / ((1 + jf/10) (1 + jf/1k) (1 + jf/2k)) crosses at 2425 Hz with
# its phase past -180 deg, so the margin is -27.84 deg.
test pm-unstable {phase unwrapped past -180 deg} -body {
    set frequencies [log_grid 1.0 1e6 20]
    measure::phase_margin $frequencies [pole_loop 1000.0 {10.0 1e3 2e3} $frequencies]
} -match near -result {-27.84 0.15 2425.2 10}

# Downward crossings at 398 Hz and 31.6 kHz with 60 and 40 deg of margin.
test pm-worst-last {the worse second crossing is returned} -body {
    set frequencies [log_grid 10.0 1e7 17]
    set loop_gain [shaped_loop $frequencies {1 40 3 -10 4 10 5.5 -20 7 -60} {1 -120 3.5 -120 3.6 -140 7 -140}]
    measure::phase_margin $frequencies $loop_gain
} -match near -result {40.0 1e-6 31623 1}

test pm-worst-first {the worse first crossing is returned} -body {
    set frequencies [log_grid 10.0 1e7 17]
    set loop_gain [shaped_loop $frequencies {1 40 3 -10 4 10 5.5 -20 7 -60} {1 -140 3.5 -140 3.6 -120 7 -120}]
    measure::phase_margin $frequencies $loop_gain
} -match near -result {40.0 1e-6 398.1 0.1}

test pm-crossings {every downward crossing is listed} -body {
    set frequencies [log_grid 10.0 1e7 17]
    set loop_gain [shaped_loop $frequencies {1 40 3 -10 4 10 5.5 -20 7 -60} {1 -120 3.5 -120 3.6 -140 7 -140}]
    join [measure::unity_crossings $frequencies $loop_gain]
} -match near -result {398.1 0.1 60.0 1e-6 31623 1 40.0 1e-6}

test pm-below-unity {a loop gain below 1 throughout fails} -body {
    set frequencies [log_grid 10.0 1e6 10]
    measure::phase_margin $frequencies [pole_loop 0.5 {1e3} $frequencies]
} -returnCodes error -match glob -result {*never crosses 1*}

test pm-above-unity {a loop gain above 1 throughout fails} -body {
    set frequencies [log_grid 10.0 1e4 10]
    measure::phase_margin $frequencies [pole_loop 1000.0 {1e3} $frequencies]
} -returnCodes error -match glob -result {*never crosses 1*}

#======================================================================
# Worst of several
#======================================================================

test worst-min {the smallest value in either order} -body {
    list [measure::worst min {53.2 61.0}] [measure::worst min {61.0 53.2}] \
         [measure::worst min {-3 -7 2}]
} -result {53.2 53.2 -7.0}

test worst-max {the largest value in either order} -body {
    list [measure::worst max {-52.1 -49.5}] [measure::worst max {-49.5 -52.1}] \
         [measure::worst max {4 9 1}]
} -result {-49.5 -49.5 9.0}

test worst-empty {an empty list fails} -body {
    measure::worst min {}
} -returnCodes error -match glob -result {*empty list}

test worst-garbled {a non-numeric value fails} -body {
    measure::worst max {1.0 nan 2.0}
} -returnCodes error -match glob -result {*must be a finite number*}

test worst-direction {an unknown direction fails} -body {
    measure::worst lowest {1.0 2.0}
} -returnCodes error -match glob -result {*takes min or max*}

#======================================================================
# Peaks
#======================================================================

test peak-below-order {the largest magnitude up to f_max in either order} -body {
    list [measure::peak_below {100 1000 4000 10000} {{3 4} 2.0 1.0 50.0} 4000] \
         [measure::peak_below {100 1000 4000 10000} {1.0 2.0 {0 -5} 50.0} 4000]
} -result {5.0 5.0}

test peak-below-limit {a point above f_max is left out} -body {
    measure::peak_below {100 4000 4001} {1.0 2.0 9.0} 4000
} -result {2.0}

test peak-below-outside {f_max below the data fails} -body {
    measure::peak_below {100 200} {1.0 2.0} 50
} -returnCodes error -match glob -result {*below the data*}

test peak-below-garbled {a nan fails} -body {
    measure::peak_below {100 200} {1.0 nan} 300
} -returnCodes error -match glob -result {*finite number*}

test peak-deviation-sine {a sine of 31 mV peak about 0.45 V} -body {
    set pi [expr {acos(-1.0)}]
    set times {}
    set values {}
    for {set index 0} {$index < 2000} {incr index} {
        lappend times [expr {$index * 1e-6}]
        lappend values [expr {0.45 + 0.031 * sin(2.0 * $pi * 1000.0 * $index * 1e-6)}]
    }
    measure::peak_deviation $times $values 0.0 2e-3
} -match near -result {0.031 1e-6}

test peak-deviation-order {a spike below or above the mean in either order} -body {
    list [measure::peak_deviation {0 1 2 3} {1.0 1.0 -3.0 1.0} 0 4] \
         [measure::peak_deviation {0 1 2 3} {1.0 5.0 1.0 1.0} 0 4] \
         [measure::peak_deviation {0 1 2 3 4} {0.0 0.0 0.0 9.0 0.0} 0 3]
} -result {3.0 3.0 0.0}

test peak-deviation-empty {a window with no samples fails} -body {
    measure::peak_deviation {0 1 2} {1.0 2.0 3.0} 5 6
} -returnCodes error -match glob -result {*fewer than two samples*}

test peak-deviation-garbled {a nan in the window fails} -body {
    measure::peak_deviation {0 1 2} {1.0 nan 3.0} 0 3
} -returnCodes error -match glob -result {*finite number*}

test run-folder-given {a folder given wins over SIGNOFF_DIR} -body {
    set ::env(SIGNOFF_DIR) /tmp/elsewhere
    measure::run_folder bench.tcl /tmp/given
} -cleanup {
    unset -nocomplain ::env(SIGNOFF_DIR)
} -result {/tmp/given}

test run-folder-missing {no folder and no SIGNOFF_DIR fails} -body {
    unset -nocomplain ::env(SIGNOFF_DIR)
    measure::run_folder bench.tcl {}
} -returnCodes error -result {bench.tcl: no folder given and SIGNOFF_DIR is not set}

#======================================================================
# Model parameters
#======================================================================

# Densities in V/rtHz of white + flicker/f (both V^2/Hz).
proc flicker_spectrum {white flicker frequencies} {
    set densities {}
    foreach frequency $frequencies {
        lappend densities [expr {sqrt($white + $flicker / $frequency)}]
    }
    return $densities
}

# Open loop a0 / (1 + jf/pole) as {real imaginary} pairs.
proc one_pole {a0 pole frequencies} {
    return [pole_loop $a0 [list $pole] $frequencies]
}

test fit-known {white and flicker of a known spectrum} -body {
    set frequencies [log_grid 100 4000 20]
    measure::flicker_fit $frequencies [flicker_spectrum 1.6e-15 1.3e-12 $frequencies]
} -match near -result {1.6e-15 1e-18 1.3e-12 1e-15}

test fit-white-dominant {a small flicker part is kept apart from a large white one} -body {
    set frequencies [log_grid 100 4000 20]
    measure::flicker_fit $frequencies [flicker_spectrum 4e-14 4.8e-13 $frequencies]
} -match near -result {4e-14 4e-17 4.8e-13 5e-16}

test fit-order {the fit does not depend on the order of the two parts' sizes} -body {
    set frequencies [log_grid 100 4000 20]
    set first [measure::flicker_fit $frequencies [flicker_spectrum 1e-15 1e-11 $frequencies]]
    set second [measure::flicker_fit $frequencies [flicker_spectrum 1e-13 1e-13 $frequencies]]
    list {*}$first {*}$second
} -match near -result {1e-15 1e-18 1e-11 1e-14 1e-13 1e-16 1e-13 1e-16}

test fit-rising {a rising spectrum does not fit and fails} -body {
    set frequencies [log_grid 100 4000 20]
    set densities {}
    foreach frequency $frequencies {
        lappend densities [expr {1e-9 * sqrt($frequency)}]
    }
    measure::flicker_fit $frequencies $densities
} -returnCodes error -match glob -result {*does not fit white plus 1/f*}

test fit-negative {a zero or negative density fails} -body {
    measure::flicker_fit {100 1000 4000} {1e-7 0 1e-8}
} -returnCodes error -match glob -result {*must be positive*}

test fit-garbled {a non-numeric density fails} -body {
    measure::flicker_fit {100 1000 4000} {1e-7 nan 1e-8}
} -returnCodes error -match glob -result {*finite number*}

test printed-values {values printed under a name are read in order} -body {
    measure::printed "x = 1\ntrim_code = 13\nmodel_trim_code = 7\ntrim_code = 2.5E+01\n" trim_code 2
} -result {13.0 25.0}

test printed-count {a count that differs from the lines printed fails} -body {
    measure::printed "trim_code = 13\n" trim_code 2
} -returnCodes error -match glob -result {*expected 2 'trim_code = number' lines, found 1}

test printed-missing {a name never printed fails} -body {
    measure::printed "other = 1\n" r1_low_ohm 1
} -returnCodes error -match glob -result {*found 0}

test printed-garbled {a value that is not a number fails} -body {
    measure::printed "r1_low_ohm = nan\n" r1_low_ohm 1
} -returnCodes error -match glob -result {*finite number*}

# Exponential settling from 0.1 towards 0 with tau = 1 ms, sampled every
# 10 us: it enters a 1 mV band at tau x ln(100) = 4.605 ms.
proc decay {amplitude tau step samples {start 0.0}} {
    set times {}
    set values {}
    for {set index 0} {$index < $samples} {incr index} {
        set time [expr {$start + $index * $step}]
        lappend times $time
        lappend values [expr {$amplitude * exp(-($time - $start) / $tau)}]
    }
    return [list $times $values]
}

test settling-known {an exponential enters its band at tau ln(amplitude/band)} -body {
    lassign [decay 0.1 1e-3 1e-5 2001] times values
    measure::settling_time $times $values 0 0.02 1e-3
} -match near -result {4.605e-3 2e-5}

test settling-sign {a negative step settles in the same time} -body {
    lassign [decay -0.1 1e-3 1e-5 2001] times values
    measure::settling_time $times $values 0 0.02 1e-3
} -match near -result {4.605e-3 2e-5}

test settling-start {time counts from the event, not from the record's start} -body {
    lassign [decay 0.1 1e-3 1e-5 2001 5e-3] times values
    measure::settling_time [linsert $times 0 0.0] [linsert $values 0 0.0] 5e-3 0.025 1e-3
} -match near -result {4.605e-3 2e-5}

test settling-factor {a tau twice as long takes twice the time} -body {
    lassign [decay 0.1 2e-3 1e-5 4001] times values
    measure::settling_time $times $values 0 0.04 1e-3
} -match near -result {9.21e-3 2e-5}

test settling-never-leaves {a value inside its band gives zero} -body {
    measure::settling_time {0 1 2 3} {0.5 0.5001 0.4999 0.5} 0 3 1e-3
} -result 0.0

test settling-short-record {a record that ends before stop fails} -body {
    measure::settling_time {0 1 2} {1 0.5 0.2} 0 5 1e-3
} -returnCodes error -match glob -result {*ends at 2*}

test settling-garbled {a value that is not a number fails} -body {
    measure::settling_time {0 1 2 3} {1 nan 0.2 0.1} 0 3 1e-3
} -returnCodes error -match glob -result {*finite number*}

test settling-bad-band {a zero tolerance fails} -body {
    measure::settling_time {0 1 2 3} {1 0.5 0.2 0.1} 0 3 0
} -returnCodes error -match glob -result {*tolerance must be positive*}

test peak-final-known {largest distance from the final value, either sign} -body {
    list [measure::peak_from_final {0 1 2 3 4} {0 -0.3 0.2 0.1 0.1} 0 4] \
        [measure::peak_from_final {0 1 2 3 4} {0 0.3 -0.2 0.1 0.1} 0 4]
} -match near -result {0.4 1e-12 0.3 1e-12}

test peak-final-window {samples outside the window do not count} -body {
    measure::peak_from_final {0 1 2 3 4} {5 0.3 0.2 0.1 0.1} 1 4
} -match near -result {0.2 1e-12}

test peak-final-garbled {a value that is not a number fails} -body {
    measure::peak_from_final {0 1 2} {0 nan 1} 0 2
} -returnCodes error -match glob -result {*finite number*}

test gbw-one-pole {a one-pole open loop gives a0 times its pole} -body {
    set frequencies [log_grid 0.1 1e7 20]
    measure::gain_bandwidth $frequencies [one_pole 2e4 60.0 $frequencies] 30
} -match near -result {1.2e6 2e3}

test gbw-real-magnitudes {a real response reads as magnitudes} -body {
    measure::gain_bandwidth {1e3 1e4 1e5} {1000 100 10} 30
} -match near -result {1e6 1}

test gbw-below-level {a response that starts below the level fails} -body {
    measure::gain_bandwidth {1e3 1e4 1e5} {20 10 1} 30
} -returnCodes error -match glob -result {*starts at or below*}

test gbw-never-falls {a response that never falls to the level fails} -body {
    measure::gain_bandwidth {1e3 1e4 1e5} {1000 900 800} 30
} -returnCodes error -match glob -result {*never falls*}

test gbw-unit-level {a level of 1 or less fails} -body {
    measure::gain_bandwidth {1e3 1e4 1e5} {1000 100 10} 1
} -returnCodes error -match glob -result {*above 1*}

#======================================================================
# Spread, input range and noise efficiency
#======================================================================

test span-known {highest minus lowest} -body {
    measure::span {-1.5 3 2 -0.5}
} -result 4.5

test span-order {the order of the values does not matter} -body {
    list [measure::span {3 -1.5}] [measure::span {-1.5 3}]
} -result {4.5 4.5}

test span-empty {an empty list fails} -body {
    measure::span {}
} -returnCodes error -match glob -result {*empty list}

test span-garbled {a value that is not a number fails} -body {
    measure::span {1 x2 3}
} -returnCodes error -match glob -result {*finite number*}

test extreme-sign {the largest magnitude keeps its sign, in both orders} -body {
    list [measure::extreme {3 -5 4}] [measure::extreme {-5 3 4}] \
        [measure::extreme {-3 5 4}] [measure::extreme {5 -3 4}]
} -result {-5.0 -5.0 5.0 5.0}

test extreme-empty {an empty list fails} -body {
    measure::extreme {}
} -returnCodes error -match glob -result {*empty list}

test extreme-garbled {a value that is not a number fails} -body {
    measure::extreme {1 nan}
} -returnCodes error -match glob -result {*finite number*}

# A sine of amplitude a clipped at +/-c = a sin(phi) has only odd
# harmonics, n = 3, 5, ... of amplitude
#     b_n = 4/pi (a/2 (sin((n-1)phi)/(n-1) - sin((n+1)phi)/(n+1)) + c cos(n phi)/n)
# and a fundamental b_1 = 2a/pi (phi + sin(phi) cos(phi)).
proc clipped_harmonic {amplitude phi n} {
    set pi [expr {acos(-1.0)}]
    set clip [expr {$amplitude * sin($phi)}]
    if {$n == 1} {
        return [expr {2.0 * $amplitude / $pi * ($phi + sin($phi) * cos($phi))}]
    }
    if {$n % 2 == 0} {
        return 0.0
    }
    return [expr {4.0 / $pi * ($amplitude / 2.0 * (sin(($n - 1) * $phi) / ($n - 1)
        - sin(($n + 1) * $phi) / ($n + 1)) + $clip * cos($n * $phi) / $n)}]
}

proc clipped_thd {amplitude phi} {
    set harmonic_power 0.0
    for {set n 2} {$n <= 9} {incr n} {
        set harmonic_power [expr {$harmonic_power + [clipped_harmonic $amplitude $phi $n] ** 2}]
    }
    return [expr {10.0 * log10($harmonic_power / [clipped_harmonic $amplitude $phi 1] ** 2)}]
}

# 1 kHz sine on 1 us steps with an offset, clipped at +/-clip about it,
# its amplitude changed to each of amplitudes every 2 ms.
proc clipped_sweep {amplitudes clip} {
    set pi [expr {acos(-1.0)}]
    set times {}
    set values {}
    set index 0
    foreach amplitude $amplitudes {
        for {set sample 0} {$sample < 2000} {incr sample} {
            set time [expr {1e-6 * $index}]
            set value [expr {$amplitude * sin(2.0 * $pi * 1000.0 * $time)}]
            lappend times $time
            lappend values [expr {0.4 + max(-$clip, min($clip, $value))}]
            incr index
        }
    }
    return [list $times $values]
}

test clipped-reference {with nothing clipped the closed form is the sine itself} -body {
    set phi [expr {acos(-1.0) / 2.0}]
    list [clipped_harmonic 0.7 $phi 1] [clipped_harmonic 0.7 $phi 3] [clipped_harmonic 0.7 $phi 5]
} -match near -result {0.7 1e-12 0.0 1e-12 0.0 1e-12}

test thd-windows-clipped {each window's THD meets the clipped sine's closed form} -body {
    set clip 0.5
    lassign [clipped_sweep {0.4 0.55 0.7} $clip] times values
    set measured [measure::thd_windows $times $values 1000.0 {{1e-3 2e-3} {3e-3 4e-3} {5e-3 6e-3}}]
    set expected {}
    foreach amplitude {0.55 0.7} {
        lappend expected [clipped_thd $amplitude [expr {asin($clip / $amplitude)}]]
    }
    list [expr {[lindex $measured 0] < -100.0}] \
        [expr {abs([lindex $measured 1] - [lindex $expected 0]) < 0.05}] \
        [expr {abs([lindex $measured 2] - [lindex $expected 1]) < 0.05}] \
        [expr {[lindex $measured 2] > [lindex $measured 1] + 6.0}]
} -result {1 1 1 1}

test thd-windows-own-samples {a window sees only its own samples} -body {
    lassign [clipped_sweep {0.7 0.4} 0.5] times values
    set reversed [measure::thd_windows $times $values 1000.0 {{3e-3 4e-3} {1e-3 2e-3}}]
    expr {[lindex $reversed 0] < -100.0 && [lindex $reversed 1] > -30.0}
} -result 1

test thd-windows-none {no windows fails} -body {
    lassign [clipped_sweep {0.4} 0.5] times values
    measure::thd_windows $times $values 1000.0 {}
} -returnCodes error -match glob -result {*no windows*}

test thd-windows-outside {a window past the record fails} -body {
    lassign [clipped_sweep {0.4} 0.5] times values
    measure::thd_windows $times $values 1000.0 {{3e-3 4e-3}}
} -returnCodes error -match glob -result {*fewer than three samples*}

test thd-windows-backwards {a window that ends before it starts fails} -body {
    lassign [clipped_sweep {0.4} 0.5] times values
    measure::thd_windows $times $values 1000.0 {{1e-3 0.5e-3}}
} -returnCodes error -match glob -result {*does not run forward}

test thd-windows-rounded-times {times a rounding step off the window's ends keep every period} -body {
    lassign [clipped_sweep {0.4 0.7} 0.5] times values
    set shifted [lmap time $times {expr {$time * (1.0 + 1e-15)}}]
    set windows {{3e-3 4e-3}}
    expr {abs([lindex [measure::thd_windows $shifted $values 1000.0 $windows] 0]
        - [lindex [measure::thd_windows $times $values 1000.0 $windows] 0]) < 1e-6}
} -result 1

test thd-windows-short {a window shorter than a period fails} -body {
    lassign [clipped_sweep {0.4} 0.5] times values
    measure::thd_windows $times $values 1000.0 {{1e-3 1.5e-3}}
} -returnCodes error -match glob -result {*shorter than one period*}

test thd-windows-garbled {a window that is not a pair fails} -body {
    lassign [clipped_sweep {0.4} 0.5] times values
    measure::thd_windows $times $values 1000.0 {{1e-3}}
} -returnCodes error -match glob -result {*window is {start stop}*}

test range-pass-then-fail {the last level before the first miss} -body {
    measure::input_range {30 35 40 45 50} {-62 -55 -41 -38 -30} -40
} -result 40.0

test range-at-limit {a level exactly at the limit passes} -body {
    measure::input_range {30 35 40} {-50 -40 -39.99} -40
} -result 35.0

test range-non-monotone {a level passing again above a miss does not count} -body {
    list [measure::input_range {30 35 40 45} {-60 -38 -45 -50} -40] \
        [measure::input_range {30 35 40 45} {-60 -45 -50 -38} -40]
} -result {30.0 40.0}

test range-all-pass {every level passing gives the highest} -body {
    measure::input_range {30 40 50} {-70 -60 -50} -40
} -result 50.0

test range-lowest-fails {a sweep that misses at its lowest level fails} -body {
    measure::input_range {30 40 50} {-35 -50 -60} -40
} -returnCodes error -match glob -result {*range lies below the sweep}

test range-not-rising {levels that do not rise fail} -body {
    measure::input_range {30 40 35} {-60 -50 -45} -40
} -returnCodes error -match glob -result {*positive and rising*}

test range-count {unequal lists fail} -body {
    measure::input_range {30 40 50} {-60 -50} -40
} -returnCodes error -match glob -result {*3 levels but 2 THD values}

test range-empty {no levels fail} -body {
    measure::input_range {} {} -40
} -returnCodes error -match glob -result {*no levels}

test range-garbled {a THD that is not a number fails} -body {
    measure::input_range {30 40} {-60 nan} -40
} -returnCodes error -match glob -result {*finite number*}

test dynamic-range-known {50 mVrms over 5 uVrms is 80 dB} -body {
    list [measure::dynamic_range 50e-3 5e-6] [measure::dynamic_range 50e-3 10e-6]
} -match near -result {80.0 1e-9 73.9794 1e-4}

test dynamic-range-zero-noise {zero noise fails} -body {
    measure::dynamic_range 50e-3 0
} -returnCodes error -match glob -result {*must be positive*}

test dynamic-range-garbled {a signal that is not a number fails} -body {
    measure::dynamic_range x 5e-6
} -returnCodes error -match glob -result {*finite number*}

# A differential pair in weak inversion with thermal noise alone has
# NEF = sqrt(2)/kappa, 2.02 at kappa = 0.7 (Wattanapanitch, Fee and
# Sarpeshkar, IEEE Trans. Biomedical Circuits and Systems 1(2), 2007).
# Each device carries I/2 with gm = kappa I / (2 U_T), and the pair's
# input density 8 q U_T^2 / (kappa^2 I) spreads over pi/2 BW.
proc pair_noise {current bandwidth celsius kappa} {
    set thermal_voltage [expr {1.380649e-23 * ($celsius + 273.15) / 1.602176634e-19}]
    set density [expr {8.0 * 1.602176634e-19 * $thermal_voltage ** 2 / ($kappa ** 2 * $current)}]
    return [expr {sqrt($density * acos(-1.0) / 2.0 * $bandwidth)}]
}

test nef-pair-limit {a weak-inversion pair gives sqrt(2)/kappa at 27 C and 85 C} -body {
    list [measure::nef [pair_noise 1e-6 1e4 27 0.7] 1e-6 1e4 27] \
        [measure::nef [pair_noise 32e-6 4000 85 0.5] 32e-6 4000 85]
} -match near -result {2.020305 1e-6 2.828427 1e-6}

test nef-scaling {NEF follows noise and the root of current} -body {
    set base [measure::nef 4e-6 32e-6 4000 27]
    list [expr {[measure::nef 8e-6 32e-6 4000 27] / $base}] \
        [expr {[measure::nef 4e-6 128e-6 4000 27] / $base}] \
        [expr {[measure::nef 4e-6 32e-6 16000 27] / $base}]
} -match near -result {2.0 1e-9 2.0 1e-9 0.5 1e-9}

# 4 uVrms, 32 uA and 4 kHz at 27 C: 4e-6 x sqrt(6.4e-5 / (pi x 0.025865
# x 1.6576e-20 x 4000)) = 13.786.
test nef-known {a top code of the first release's size} -body {
    measure::nef 4e-6 32e-6 4000 27
} -match near -result {13.786 0.002}

test nef-zero-current {zero current fails} -body {
    measure::nef 4e-6 0 4000 27
} -returnCodes error -match glob -result {*must be positive*}

test nef-garbled {a temperature that is not a number fails} -body {
    measure::nef 4e-6 32e-6 4000 {}
} -returnCodes error -match glob -result {*finite number*}

#======================================================================
# Command line
#======================================================================

test cli-thd {the thd verb prints one figure} -body {
    run_cli thd [case tone.txt] v(tone) 1000
} -match glob -result {0 {thd_dbc = -39.03*}}

test cli-noise {the noise verb prints Vrms} -body {
    run_cli noise [case rc_noise.txt] onoise_spectrum 100 4000
} -match glob -result {0 {noise_vrms = 1.42*e-07}}

test cli-corner {the corner verb prints gain and corner} -body {
    run_cli corner [case rc_corner.txt] v(gain) 20
} -match glob -result {0 {gain_db = 19.998*
corner_hz = 99*}}

test cli-worst {the worst verb takes values as arguments} -body {
    run_cli worst min 3.5 1.25 2
} -result {0 {worst = 1.25}}

test cli-missing-file {a missing file exits non-zero} -body {
    lindex [run_cli thd [case no_such_file.txt] v(tone) 1000] 0
} -result 1

test cli-garbled-file {a garbled file exits non-zero} -body {
    lindex [run_cli corner [case garbled_text.txt] v(out) 20] 0
} -result 1

test cli-bad-verb {an unknown verb exits non-zero} -body {
    run_cli median 1 2
} -match glob -result {1 {usage: measure.tcl *}}

test cli-argument-count {a missing argument exits non-zero} -body {
    run_cli thd [case tone.txt] v(tone)
} -match glob -result {1 {usage: measure.tcl thd PATH NAME F0 ?HARMONICS?}}

test cli-bad-number {a non-numeric argument exits non-zero} -body {
    run_cli thd [case tone.txt] v(tone) 1k
} -match glob -result {1 {*f0 must be a finite number*}}

test cli-source-quiet {sourcing defines the procs and runs nothing} -body {
    set script "source [list $library]\nputs \[llength \[info procs ::measure::*\]\]"
    set output [exec [info nameofexecutable] << $script]
    expr {$output > 10}
} -result 1

cleanupTests
