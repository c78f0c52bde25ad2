#======================================================================
# measure.tcl    figures from ngspice results
#======================================================================

package require Tcl 8.6

namespace eval measure {
    variable pi [expr {acos(-1.0)}]
    variable number_pattern {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$}
}

#======================================================================
# Reader for wrdata files
#======================================================================

# Reads a file written by wrdata with wr_vecnames set. The first column
# is the scale. A complex vector is two adjacent columns of one name
# (real, imaginary). Without wr_singlescale the scale is repeated ahead of
# every vector, and those copies are dropped. Leading lines starting with
# '#' are comments.
proc measure::read_wrdata {path} {
    variable number_pattern

    if {![file isfile $path]} {
        error "measure: no such file: $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    # header
    set lines [split [string map {"\r" ""} $text] "\n"]
    set line_number 0
    set header {}
    foreach line $lines {
        incr line_number
        set trimmed [string trim $line]
        if {$trimmed eq "" || [string index $trimmed 0] eq "#"} {
            continue
        }
        set header [regexp -all -inline {\S+} $trimmed]
        break
    }
    if {$header eq ""} {
        error "measure: $path is empty"
    }
    if {[regexp $number_pattern [lindex $header 0]]} {
        error "measure: $path has no header line of vector names (set wr_vecnames)"
    }

    # column layout
    set scale [lindex $header 0]
    set column_count [llength $header]
    set names {}
    set layout {}
    set complex [dict create]
    set repeated_scales {}
    set column 1
    while {$column < $column_count} {
        set name [lindex $header $column]
        if {$name eq $scale} {
            lappend repeated_scales $column
            incr column
            continue
        }
        if {[dict exists $complex $name]} {
            error "measure: $path names vector $name twice"
        }
        lappend names $name
        if {[lindex $header $column+1] eq $name} {
            dict set complex $name 1
            lappend layout $name $column 2
            incr column 2
        } else {
            dict set complex $name 0
            lappend layout $name $column 1
            incr column
        }
    }

    # rows
    set columns [lrepeat $column_count {}]
    set row_count 0
    set blank_at 0
    foreach line [lrange $lines $line_number end] {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            if {!$blank_at} {
                set blank_at $line_number
            }
            continue
        }
        if {$blank_at} {
            error "measure: $path line $blank_at: blank line inside the data (more than one block)"
        }
        if {[llength $fields] != $column_count} {
            error "measure: $path line $line_number: [llength $fields] fields, header has $column_count"
        }
        set index 0
        foreach field $fields {
            if {![regexp $number_pattern $field]} {
                set column_name [lindex $header $index]
                if {[regexp -nocase {^[-+]?nan} $field]} {
                    error "measure: $path line $line_number: NaN in $column_name"
                }
                if {[regexp -nocase {^[-+]?inf} $field]} {
                    error "measure: $path line $line_number: infinite value in $column_name"
                }
                error "measure: $path line $line_number: '$field' in $column_name is not a number"
            }
            set value [expr {double($field)}]
            if {abs($value) > 1.7976931348623157e308} {
                error "measure: $path line $line_number: '$field' overflows"
            }
            lset columns $index end+1 $value
            incr index
        }
        incr row_count
    }
    if {$row_count == 0} {
        error "measure: $path has a header but no data"
    }

    # repeated scales must agree with the first
    foreach column $repeated_scales {
        if {[lindex $columns $column] ne [lindex $columns 0]} {
            error "measure: $path column $column: scale $scale differs from the first column"
        }
    }

    # vectors
    set data [dict create $scale [lindex $columns 0]]
    foreach {name column width} $layout {
        if {$width == 1} {
            dict set data $name [lindex $columns $column]
        } else {
            set pairs {}
            foreach real [lindex $columns $column] imaginary [lindex $columns $column+1] {
                lappend pairs [list $real $imaginary]
            }
            dict set data $name $pairs
        }
    }
    dict set complex $scale 0
    return [dict create path $path scale $scale names $names \
        complex $complex data $data rows $row_count]
}

# Looks a vector up by name, exactly first and then ignoring case.
proc measure::resolve_name {table name} {
    set data [dict get $table data]
    if {[dict exists $data $name]} {
        return $name
    }
    foreach candidate [dict keys $data] {
        if {[string equal -nocase $candidate $name]} {
            return $candidate
        }
    }
    error "measure: no vector $name in [dict get $table path]\
        (has [dict keys $data])"
}

proc measure::vector {table name} {
    return [dict get $table data [resolve_name $table $name]]
}

proc measure::scale {table} {
    return [dict get $table data [dict get $table scale]]
}

proc measure::is_complex {table name} {
    return [dict get $table complex [resolve_name $table $name]]
}

#======================================================================
# Number helpers
#======================================================================

proc measure::require_number {label value} {
    if {![string is double -strict $value] || $value != $value
            || abs($value) > 1.7976931348623157e308} {
        error "measure: $label must be a finite number, got '$value'"
    }
    return [expr {double($value)}]
}

# Fails unless the times lie on start + n x step, within 1 % of a step.
proc measure::require_uniform {times start step} {
    set index 0
    foreach time $times {
        if {abs($time - ($start + $index * $step)) > 0.01 * $step} {
            error "measure: record is not uniformly sampled near t = $time (linearize first)"
        }
        incr index
    }
}

# Magnitude of a value that is either real or a {real imaginary} pair.
proc measure::magnitude {value} {
    if {[llength $value] == 2} {
        lassign $value real imaginary
        return [expr {hypot($real, $imaginary)}]
    }
    return [expr {abs($value)}]
}

proc measure::decibel {magnitude} {
    return [expr {20.0 * log10(max($magnitude, 1e-300))}]
}

proc measure::require_frequencies {frequencies values} {
    if {[llength $frequencies] != [llength $values]} {
        error "measure: [llength $frequencies] frequencies but [llength $values] values"
    }
    if {[llength $frequencies] < 2} {
        error "measure: need at least two frequency points"
    }
    set previous 0.0
    foreach frequency $frequencies {
        if {$frequency <= $previous} {
            error "measure: frequencies must be positive and increasing ($frequency after $previous)"
        }
        set previous $frequency
    }
}

# Picks the worst of a list: the smallest with min, the largest with max.
proc measure::worst {direction values} {
    if {$direction ni {min max}} {
        error "measure: worst takes min or max, got '$direction'"
    }
    if {[llength $values] == 0} {
        error "measure: worst of an empty list"
    }
    set result {}
    foreach value $values {
        set value [require_number "a value to compare" $value]
        if {$result eq ""
                || ($direction eq "min" && $value < $result)
                || ($direction eq "max" && $value > $result)} {
            set result $value
        }
    }
    return $result
}

# Largest magnitude of a response at frequencies up to f_max.
proc measure::peak_below {frequencies values f_max} {
    require_frequencies $frequencies $values
    set f_max [require_number "f_max" $f_max]
    if {$f_max < [lindex $frequencies 0]} {
        error "measure: f_max $f_max lies below the data"
    }
    set magnitudes {}
    foreach frequency $frequencies value $values {
        foreach part $value {
            require_number "value" $part
        }
        if {$frequency <= $f_max} {
            lappend magnitudes [magnitude $value]
        }
    }
    return [worst max $magnitudes]
}

# Time and value pairs of the samples with start <= t < stop, or with
# start <= t <= stop where the window includes its end.
proc measure::window {times values start stop {includes_end 0}} {
    set start [require_number "start" $start]
    set stop [require_number "stop" $stop]
    if {[llength $times] != [llength $values]} {
        error "measure: [llength $times] times but [llength $values] values"
    }
    set window {}
    foreach time $times value $values {
        set time [require_number "time" $time]
        set value [require_number "value" $value]
        if {$time >= $start && ($time < $stop || ($includes_end && $time == $stop))} {
            lappend window $time $value
        }
    }
    if {[llength $window] < 4} {
        error "measure: fewer than two samples between $start and $stop s"
    }
    return $window
}

# Largest excursion from the mean over the samples with start <= t < stop.
proc measure::peak_deviation {times values start stop} {
    set window {}
    foreach {time value} [window $times $values $start $stop] {
        lappend window $value
    }
    set mean [expr {[tcl::mathop::+ {*}$window] / [llength $window]}]
    return [worst max [lmap value $window {expr {abs($value - $mean)}}]]
}

# Settling after an event at time start: the time from start until the
# value last lies outside final +/- tolerance, where final is the value
# at stop. Zero if it never leaves the band. Only samples with
# start <= t <= stop count.
proc measure::settling_time {times values start stop tolerance} {
    set tolerance [require_number "tolerance" $tolerance]
    if {$tolerance <= 0} {
        error "measure: tolerance must be positive, got $tolerance"
    }
    set window [window $times $values $start $stop 1]
    if {[lindex $window end-1] < $stop - 1e-9 * abs($stop)} {
        error "measure: the record ends at [lindex $window end-1] s, before $stop s"
    }
    set final [lindex $window end]
    set last_outside {}
    foreach {time value} $window {
        if {abs($value - $final) > $tolerance} {
            set last_outside $time
        }
    }
    if {$last_outside eq ""} {
        return 0.0
    }
    return [expr {$last_outside - $start}]
}

# Largest distance from the value at stop over start <= t <= stop.
proc measure::peak_from_final {times values start stop} {
    set window [window $times $values $start $stop 1]
    set final [lindex $window end]
    set distances {}
    foreach {time value} $window {
        lappend distances [expr {abs($value - $final)}]
    }
    return [worst max $distances]
}

#======================================================================
# Harmonic distortion
#======================================================================

# THD in dBc of harmonics 2..harmonics of f0, from a DFT over the last
# whole periods of a uniformly sampled record.
proc measure::thd {times values f0 {harmonics 9}} {
    variable pi

    set f0 [require_number "f0" $f0]
    if {$f0 <= 0} {
        error "measure: f0 must be positive"
    }
    if {![string is integer -strict $harmonics] || $harmonics < 2} {
        error "measure: the highest harmonic must be an integer of 2 or more"
    }
    set count [llength $times]
    if {$count != [llength $values]} {
        error "measure: $count times but [llength $values] values"
    }
    if {$count < 3} {
        error "measure: record of $count samples is too short"
    }

    # uniform grid
    set start [lindex $times 0]
    set step [expr {([lindex $times end] - $start) / ($count - 1)}]
    if {$step <= 0} {
        error "measure: time does not increase"
    }
    require_uniform $times $start $step

    # Take the most whole periods that span a whole number of samples,
    # because a window off the sample grid leaks the fundamental into the
    # harmonic bins.
    set period_samples [expr {1.0 / ($f0 * $step)}]
    set most_periods [expr {int(floor($count / $period_samples + 1e-9))}]
    if {$most_periods < 1} {
        error "measure: record of [expr {$count * $step}] s is shorter than one period of $f0 Hz"
    }
    set periods 0
    for {set trial $most_periods} {$trial >= 1} {incr trial -1} {
        set exact [expr {$trial * $period_samples}]
        if {abs($exact - round($exact)) < 0.01} {
            set periods $trial
            break
        }
    }
    if {$periods == 0} {
        error "measure: no whole number of periods of $f0 Hz falls on the sample grid (step $step s)"
    }
    set length [expr {int(round($periods * $period_samples))}]
    if {$harmonics * $periods * 2 >= $length} {
        error "measure: harmonic $harmonics of $f0 Hz is above half the sample rate"
    }
    set window [lrange $values end-[expr {$length - 1}] end]

    # DFT at the harmonic bins
    set cosines {}
    set sines {}
    for {set index 0} {$index < $length} {incr index} {
        set angle [expr {2.0 * $pi * $index / $length}]
        lappend cosines [expr {cos($angle)}]
        lappend sines [expr {sin($angle)}]
    }
    set harmonic_power 0.0
    for {set harmonic 1} {$harmonic <= $harmonics} {incr harmonic} {
        set bin [expr {$harmonic * $periods}]
        set real 0.0
        set imaginary 0.0
        set phase 0
        foreach value $window {
            set real [expr {$real + $value * [lindex $cosines $phase]}]
            set imaginary [expr {$imaginary - $value * [lindex $sines $phase]}]
            set phase [expr {($phase + $bin) % $length}]
        }
        set power [expr {$real * $real + $imaginary * $imaginary}]
        if {$harmonic == 1} {
            set fundamental_power $power
        } else {
            set harmonic_power [expr {$harmonic_power + $power}]
        }
    }
    if {$fundamental_power <= 0} {
        error "measure: no fundamental at $f0 Hz"
    }
    return [expr {10.0 * log10(max($harmonic_power, 1e-300) / $fundamental_power)}]
}

#======================================================================
# Tone amplitude
#======================================================================

# Peak amplitude of the tone at frequency in a uniformly sampled record,
# from a DFT over the samples with start <= t < stop. The window must hold
# a whole number of periods, so that other tones with whole periods in it
# (harmonics of 1/(stop - start)) fall into other bins.
proc measure::tone_amplitude {times values frequency start stop} {
    variable pi

    foreach {label value} [list frequency $frequency start $start stop $stop] {
        require_number $label $value
    }
    if {$frequency <= 0 || $stop <= $start} {
        error "measure: tone needs a positive frequency and stop after start"
    }
    if {[llength $times] != [llength $values]} {
        error "measure: [llength $times] times but [llength $values] values"
    }
    set cycles [expr {($stop - $start) * $frequency}]
    if {abs($cycles - round($cycles)) > 1e-3 || round($cycles) < 1} {
        error "measure: the window holds [format %.4g $cycles] periods of $frequency Hz, not a whole number"
    }

    set window_times {}
    set window_values {}
    foreach time $times value $values {
        require_number "time" $time
        require_number "value" $value
        if {$time >= $start - 1e-12 * abs($stop) && $time < $stop - 1e-12 * abs($stop)} {
            lappend window_times $time
            lappend window_values $value
        }
    }
    set count [llength $window_times]
    if {$count < 4 * round($cycles)} {
        error "measure: $count samples in the window are too few for [expr {round($cycles)}] periods"
    }
    if {[lindex $times end] < $stop - ($stop - $start) / $count} {
        error "measure: the record ends at [lindex $times end] s, before the window's end"
    }
    require_uniform $window_times $start [expr {($stop - $start) / $count}]

    set real 0.0
    set imaginary 0.0
    foreach time $window_times value $window_values {
        set angle [expr {2.0 * $pi * $frequency * ($time - $start)}]
        set real [expr {$real + $value * cos($angle)}]
        set imaginary [expr {$imaginary - $value * sin($angle)}]
    }
    return [expr {2.0 * hypot($real, $imaginary) / $count}]
}

#======================================================================
# Integrated noise
#======================================================================

# Integral of a power density over one segment, taking the density as a
# power law of frequency between the points (straight on log-log axes).
proc measure::segment_power {f1 s1 f2 s2} {
    if {$s1 <= 0 || $s2 <= 0} {
        return [expr {0.5 * ($s1 + $s2) * ($f2 - $f1)}]
    }
    set ratio [expr {log($f2 / $f1)}]
    set exponent [expr {log($s2 / $s1) / $ratio + 1.0}]
    if {abs($exponent * $ratio) < 1e-9} {
        return [expr {$s1 * $f1 * $ratio}]
    }
    return [expr {$s1 * $f1 * (exp($exponent * $ratio) - 1.0) / $exponent}]
}

# Power density at f inside the segment f1..f2, interpolated as above.
proc measure::segment_density {f1 s1 f2 s2 frequency} {
    if {$s1 <= 0 || $s2 <= 0} {
        return [expr {$s1 + ($s2 - $s1) * ($frequency - $f1) / ($f2 - $f1)}]
    }
    set exponent [expr {log($s2 / $s1) / log($f2 / $f1)}]
    return [expr {$s1 * pow($frequency / $f1, $exponent)}]
}

# Vrms of a noise density (V/rtHz) integrated from f_lo to f_hi.
proc measure::noise_rms {frequencies densities f_lo f_hi} {
    require_frequencies $frequencies $densities
    set f_lo [require_number "f_lo" $f_lo]
    set f_hi [require_number "f_hi" $f_hi]
    if {$f_hi <= $f_lo} {
        error "measure: f_hi ($f_hi) must be above f_lo ($f_lo)"
    }
    set first [lindex $frequencies 0]
    set last [lindex $frequencies end]
    if {$f_lo < $first || $f_hi > $last} {
        error "measure: band $f_lo..$f_hi Hz is outside the data ($first..$last Hz)"
    }

    set total 0.0
    set count [llength $frequencies]
    for {set index 0} {$index < $count - 1} {incr index} {
        set f1 [lindex $frequencies $index]
        set f2 [lindex $frequencies $index+1]
        if {$f2 <= $f_lo || $f1 >= $f_hi} {
            continue
        }
        set s1 [expr {[lindex $densities $index] ** 2}]
        set s2 [expr {[lindex $densities $index+1] ** 2}]
        set low [expr {max($f1, $f_lo)}]
        set high [expr {min($f2, $f_hi)}]
        set s_low [segment_density $f1 $s1 $f2 $s2 $low]
        set s_high [segment_density $f1 $s1 $f2 $s2 $high]
        set total [expr {$total + [segment_power $low $s_low $high $s_high]}]
    }
    return [expr {sqrt($total)}]
}

#======================================================================
# -3 dB corner
#======================================================================

# Passband gain in dB at f_ref and the first frequency above it where the
# response is 3 dB lower, both interpolated linearly in dB against log f.
# A real response is taken as a linear magnitude.
proc measure::corner {frequencies response f_ref} {
    require_frequencies $frequencies $response
    set f_ref [require_number "f_ref" $f_ref]
    set first [lindex $frequencies 0]
    set last [lindex $frequencies end]
    if {$f_ref < $first || $f_ref >= $last} {
        error "measure: reference $f_ref Hz is outside the data ($first..$last Hz)"
    }

    set gains {}
    foreach value $response {
        lappend gains [decibel [magnitude $value]]
    }

    # passband gain
    set index 0
    while {[lindex $frequencies $index+1] <= $f_ref} {
        incr index
    }
    set f1 [lindex $frequencies $index]
    set f2 [lindex $frequencies $index+1]
    set g1 [lindex $gains $index]
    set g2 [lindex $gains $index+1]
    set fraction [expr {log($f_ref / $f1) / log($f2 / $f1)}]
    set passband [expr {$g1 + $fraction * ($g2 - $g1)}]
    set target [expr {$passband - 3.0}]

    # first fall through the target
    set previous_f $f_ref
    set previous_g $passband
    for {incr index} {$index < [llength $frequencies]} {incr index} {
        set frequency [lindex $frequencies $index]
        set gain [lindex $gains $index]
        if {$gain <= $target} {
            set fraction [expr {($previous_g - $target) / ($previous_g - $gain)}]
            set corner [expr {$previous_f * pow($frequency / $previous_f, $fraction)}]
            return [list $passband $corner]
        }
        set previous_f $frequency
        set previous_g $gain
    }
    error "measure: response never falls 3 dB below [format %.3f $passband] dB above $f_ref Hz"
}

#======================================================================
# Model parameters
#======================================================================

# White density and flicker density at 1 Hz, both in V^2/Hz, of a noise
# spectrum in V/rtHz, fitted as white + flicker/f by least squares on the
# relative error.
proc measure::flicker_fit {frequencies densities} {
    require_frequencies $frequencies $densities
    set a11 0.0
    set a12 0.0
    set a22 0.0
    set b1 0.0
    set b2 0.0
    foreach frequency $frequencies density $densities {
        set density [require_number "a noise density" $density]
        if {$density <= 0} {
            error "measure: noise density must be positive, got $density"
        }
        set power [expr {$density ** 2}]
        set weight [expr {1.0 / $power ** 2}]
        set x [expr {1.0 / $frequency}]
        set a11 [expr {$a11 + $weight}]
        set a12 [expr {$a12 + $weight * $x}]
        set a22 [expr {$a22 + $weight * $x * $x}]
        set b1 [expr {$b1 + $weight * $power}]
        set b2 [expr {$b2 + $weight * $power * $x}]
    }
    set determinant [expr {$a11 * $a22 - $a12 * $a12}]
    if {$determinant <= 1e-12 * $a11 * $a22} {
        error "measure: the spectrum's frequencies are too close to separate white and 1/f noise"
    }
    set white [expr {($b1 * $a22 - $b2 * $a12) / $determinant}]
    set flicker [expr {($a11 * $b2 - $a12 * $b1) / $determinant}]
    if {$white <= 0 || $flicker <= 0} {
        error "measure: the spectrum does not fit white plus 1/f noise\
            (white $white, flicker $flicker)"
    }
    return [list $white $flicker]
}

# Gain-bandwidth product of an open-loop response: the frequency where
# the magnitude first falls through a linear gain level, interpolated
# on log scales, times that level.
proc measure::gain_bandwidth {frequencies response level} {
    require_frequencies $frequencies $response
    set level [require_number "level" $level]
    if {$level <= 1.0} {
        error "measure: gain level must be above 1, got $level"
    }
    set previous_f {}
    foreach frequency $frequencies value $response {
        set gain [magnitude $value]
        if {$gain <= $level} {
            if {$previous_f eq ""} {
                error "measure: the response starts at or below the gain level $level"
            }
            set fraction [expr {log($previous_gain / $level) / log($previous_gain / $gain)}]
            set crossing [expr {$previous_f * pow($frequency / $previous_f, $fraction)}]
            return [expr {$crossing * $level}]
        }
        set previous_f $frequency
        set previous_gain $gain
    }
    error "measure: the response never falls to the gain level $level"
}

#======================================================================
# Loop gain and phase margin
#======================================================================

proc measure::complex_multiply {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc measure::complex_divide {a b} {
    lassign $a ar ai
    lassign $b br bi
    set denominator [expr {$br * $br + $bi * $bi}]
    if {$denominator == 0} {
        error "measure: division by zero in the loop gain"
    }
    return [list [expr {($ar * $br + $ai * $bi) / $denominator}] \
                 [expr {($ai * $br - $ar * $bi) / $denominator}]]
}

proc measure::as_complex {value} {
    if {[llength $value] == 2} {
        return $value
    }
    return [list $value 0.0]
}

# Return ratio from Tian's double injection (Tian et al., IEEE Circuits
# and Devices Magazine, 17(1), 2001). The probe at the break node x is
#     Vprobe x a DC 0 AC {1 | 0}
#     Iprobe 0 x DC 0 AC {0 | 1}
# run once with each source on. v1, i1 are V(x) and I(Vprobe) in the
# voltage run, v2, i2 the same in the current run. With
#     D = 2 (i1 v2 - v1 i2) + v1 + i2,    T = D / (1 - D)
# T is positive at DC for negative feedback, so PM = 180 + phase(T).
proc measure::tian {v1 i1 v2 i2} {
    set count [llength $v1]
    foreach list [list $i1 $v2 $i2] {
        if {[llength $list] != $count} {
            error "measure: the four Tian vectors differ in length"
        }
    }
    set result {}
    foreach a $v1 b $i1 c $v2 d $i2 {
        set a [as_complex $a]
        set b [as_complex $b]
        set c [as_complex $c]
        set d [as_complex $d]
        lassign [complex_multiply $b $c] bc_real bc_imaginary
        lassign [complex_multiply $a $d] ad_real ad_imaginary
        set real [expr {2.0 * ($bc_real - $ad_real) + [lindex $a 0] + [lindex $d 0]}]
        set imaginary [expr {2.0 * ($bc_imaginary - $ad_imaginary) + [lindex $a 1] + [lindex $d 1]}]
        lappend result [complex_divide [list $real $imaginary] \
            [list [expr {1.0 - $real}] [expr {-$imaginary}]]]
    }
    return $result
}

# Phase in degrees, unwrapped from the first point.
proc measure::unwrapped_phase {values} {
    variable pi
    set phases {}
    set previous_raw {}
    foreach value $values {
        lassign [as_complex $value] real imaginary
        set raw [expr {atan2($imaginary, $real) * 180.0 / $pi}]
        if {$previous_raw eq ""} {
            set phase $raw
        } else {
            set step [expr {$raw - $previous_raw}]
            set step [expr {$step - 360.0 * round($step / 360.0)}]
            set phase [expr {$phase + $step}]
        }
        lappend phases $phase
        set previous_raw $raw
    }
    return $phases
}

# Every downward unity crossing of |T| as {frequency margin}, interpolated
# linearly in dB and phase against log f.
proc measure::unity_crossings {frequencies loop_gain} {
    require_frequencies $frequencies $loop_gain
    set phases [unwrapped_phase $loop_gain]

    # A loop gain near the negative real axis at the lowest frequency is
    # positive feedback or a reversed probe, and its margin means nothing.
    set start_phase [lindex $phases 0]
    if {abs($start_phase) > 150.0} {
        error "measure: loop gain has phase [format %.1f $start_phase] deg at\
            [lindex $frequencies 0] Hz (positive feedback or a reversed probe)"
    }

    set crossings {}
    set previous_gain {}
    foreach frequency $frequencies value $loop_gain phase $phases {
        set gain [decibel [magnitude $value]]
        if {$previous_gain ne "" && $previous_gain >= 0.0 && $gain < 0.0} {
            set fraction [expr {$previous_gain / ($previous_gain - $gain)}]
            set crossing [expr {$previous_f * pow($frequency / $previous_f, $fraction)}]
            set crossing_phase [expr {$previous_phase + $fraction * ($phase - $previous_phase)}]
            lappend crossings [list $crossing [expr {180.0 + $crossing_phase}]]
        }
        set previous_f $frequency
        set previous_gain $gain
        set previous_phase $phase
    }
    return $crossings
}

# Smallest phase margin over the downward unity crossings, with its
# frequency, as {margin_deg crossover_hz}.
proc measure::phase_margin {frequencies loop_gain} {
    set crossings [unity_crossings $frequencies $loop_gain]
    if {[llength $crossings] == 0} {
        error "measure: |T| never crosses 1 going down"
    }
    set worst [lindex $crossings 0]
    foreach crossing $crossings {
        if {[lindex $crossing 1] < [lindex $worst 1]} {
            set worst $crossing
        }
    }
    lassign $worst frequency margin
    return [list $margin $frequency]
}

#======================================================================
# Spread, input range and noise efficiency
#======================================================================

# Highest minus lowest of a list.
proc measure::span {values} {
    return [expr {[worst max $values] - [worst min $values]}]
}

# The value farthest from zero, with its sign. The first of equal
# magnitudes wins.
proc measure::extreme {values} {
    if {[llength $values] == 0} {
        error "measure: extreme of an empty list"
    }
    set result {}
    foreach value $values {
        set value [require_number "a value to compare" $value]
        if {$result eq "" || abs($value) > abs($result)} {
            set result $value
        }
    }
    return $result
}

# THD in dBc of each window {start stop} of one record that steps its
# tone level, taken over the last whole periods of the window. Both ends
# are moved back by a millionth of the window, so that a sample time
# read from a file a rounding step off an end still falls on its side.
proc measure::thd_windows {times values f0 windows {harmonics 9}} {
    if {[llength $windows] == 0} {
        error "measure: no windows to take THD from"
    }
    if {[llength $times] != [llength $values]} {
        error "measure: [llength $times] times but [llength $values] values"
    }
    set results {}
    foreach pair $windows {
        if {[llength $pair] != 2} {
            error "measure: a window is {start stop}, got '$pair'"
        }
        lassign $pair start stop
        set start [require_number "start" $start]
        set stop [require_number "stop" $stop]
        if {$stop <= $start} {
            error "measure: window $start..$stop s does not run forward"
        }
        set margin [expr {1e-6 * ($stop - $start)}]
        set window_times {}
        set window_values {}
        foreach time $times value $values {
            set time [require_number "time" $time]
            if {$time >= $start - $margin && $time < $stop - $margin} {
                lappend window_times $time
                lappend window_values [require_number "value" $value]
            }
        }
        if {[llength $window_times] < 3} {
            error "measure: fewer than three samples between $start and $stop s"
        }
        lappend results [thd $window_times $window_values $f0 $harmonics]
    }
    return $results
}

# Largest level whose THD is at the limit or better, with every lower
# level passing as well. Levels must rise. Where every level passes, the
# highest is returned, which understates the range. Where the lowest
# fails, the range lies below the sweep and there is no figure.
proc measure::input_range {levels thds limit} {
    set limit [require_number "THD limit" $limit]
    if {[llength $levels] == 0} {
        error "measure: no levels"
    }
    if {[llength $levels] != [llength $thds]} {
        error "measure: [llength $levels] levels but [llength $thds] THD values"
    }
    set previous {}
    foreach level $levels {
        set level [require_number "a level" $level]
        if {$level <= 0 || ($previous ne "" && $level <= $previous)} {
            error "measure: levels must be positive and rising ($level after $previous)"
        }
        set previous $level
    }
    set range {}
    foreach level $levels distortion $thds {
        if {[require_number "a THD value" $distortion] > $limit} {
            break
        }
        set range $level
    }
    if {$range eq ""} {
        error "measure: the lowest level [lindex $levels 0] already misses            $limit dBc, so the range lies below the sweep"
    }
    return [expr {double($range)}]
}

# Ratio in dB of a largest rms signal to an rms noise.
proc measure::dynamic_range {signal noise} {
    set signal [require_number "signal" $signal]
    set noise [require_number "noise" $noise]
    if {$signal <= 0 || $noise <= 0} {
        error "measure: signal and noise must be positive, got $signal and $noise"
    }
    return [expr {20.0 * log10($signal / $noise)}]
}

# Noise efficiency factor of an amplifier with input noise v_ni (Vrms)
# over bandwidth (Hz), drawing current (A) at temperature (C):
#     NEF = v_ni sqrt(2 I / (pi U_T 4kT BW)),  U_T = kT/q
# (Steyaert and Sansen, IEEE JSSC 22(6), 1987).
proc measure::nef {noise current bandwidth temperature} {
    foreach {label value} [list noise $noise current $current \
            bandwidth $bandwidth temperature $temperature] {
        set $label [require_number $label $value]
    }
    if {$noise <= 0 || $current <= 0 || $bandwidth <= 0} {
        error "measure: noise, current and bandwidth must be positive"
    }
    set kelvin [expr {$temperature + 273.15}]
    if {$kelvin <= 0} {
        error "measure: temperature $temperature C is below absolute zero"
    }
    set boltzmann 1.380649e-23
    set charge 1.602176634e-19
    set thermal_voltage [expr {$boltzmann * $kelvin / $charge}]
    variable pi
    return [expr {$noise * sqrt(2.0 * $current
        / ($pi * $thermal_voltage * 4.0 * $boltzmann * $kelvin * $bandwidth))}]
}

#======================================================================
# Command line
#======================================================================

# Run folder of a bench script: the one given, else signoff's SIGNOFF_DIR.
proc measure::run_folder {script given} {
    if {$given ne ""} {
        return $given
    }
    if {![info exists ::env(SIGNOFF_DIR)]} {
        error "$script: no folder given and SIGNOFF_DIR is not set"
    }
    return $::env(SIGNOFF_DIR)
}

# Every value that a run's output prints as "name = number", in order.
# Anything but exactly count such lines fails, as does a value that is
# not a finite number.
proc measure::printed {output name count} {
    set pattern "^[string map {. \\.} $name]\\s*=\\s*(\\S+)\\s*$"
    set values {}
    foreach {line value} [regexp -all -inline -line $pattern $output] {
        lappend values [require_number $name $value]
    }
    if {[llength $values] != $count} {
        error "measure: expected $count '$name = number' lines, found [llength $values]"
    }
    return $values
}

proc measure::print {name value} {
    puts [format "%s = %.6g" $name $value]
}

proc measure::same_grid {first second} {
    if {[llength $first] != [llength $second]} {
        error "measure: the two runs have different frequency grids"
    }
    foreach a $first b $second {
        if {abs($a - $b) > 1e-6 * abs($a)} {
            error "measure: the two runs have different frequency grids ($a, $b)"
        }
    }
}

# thd FILE VECTOR F0 ?HARMONICS?
proc measure::cli_thd {path name f0 {harmonics 9}} {
    set table [read_wrdata $path]
    print thd_dbc [thd [scale $table] [vector $table $name] $f0 $harmonics]
}

# noise FILE VECTOR F_LO F_HI
proc measure::cli_noise {path name f_lo f_hi} {
    set table [read_wrdata $path]
    print noise_vrms [noise_rms [scale $table] [vector $table $name] $f_lo $f_hi]
}

# corner FILE VECTOR F_REF
proc measure::cli_corner {path name f_ref} {
    set table [read_wrdata $path]
    lassign [corner [scale $table] [vector $table $name] $f_ref] gain frequency
    print gain_db $gain
    print corner_hz $frequency
}

# tian FILE_V FILE_I NODE_VECTOR PROBE_VECTOR
proc measure::cli_tian {voltage_path current_path node probe} {
    set voltage_run [read_wrdata $voltage_path]
    set current_run [read_wrdata $current_path]
    same_grid [scale $voltage_run] [scale $current_run]
    set loop_gain [tian [vector $voltage_run $node] [vector $voltage_run $probe] \
        [vector $current_run $node] [vector $current_run $probe]]
    lassign [phase_margin [scale $voltage_run] $loop_gain] margin frequency
    print pm_deg $margin
    print crossover_hz $frequency
}

# pm FILE VECTOR
proc measure::cli_pm {path name} {
    set table [read_wrdata $path]
    lassign [phase_margin [scale $table] [vector $table $name]] margin frequency
    print pm_deg $margin
    print crossover_hz $frequency
}

# worst min|max VALUE ...
proc measure::cli_worst {direction args} {
    print worst [worst $direction $args]
}

proc measure::main {arguments} {
    set verbs {thd noise corner tian pm worst}
    set verb [lindex $arguments 0]
    if {$verb ni $verbs} {
        error "usage: measure.tcl [join $verbs |] ARGS..."
    }
    set command measure::cli_$verb
    set parameters [info args $command]
    set given [llength [lrange $arguments 1 end]]
    set required 0
    foreach parameter $parameters {
        if {$parameter ne "args" && ![info default $command $parameter unused]} {
            incr required
        }
    }
    if {$given < $required
            || ("args" ni $parameters && $given > [llength $parameters])} {
        set words {}
        foreach parameter $parameters {
            if {$parameter eq "args"} {
                lappend words VALUE...
            } elseif {[info default $command $parameter unused]} {
                lappend words ?[string toupper $parameter]?
            } else {
                lappend words [string toupper $parameter]
            }
        }
        error "usage: measure.tcl $verb [join $words]"
    }
    $command {*}[lrange $arguments 1 end]
}

package provide measure 1.0

if {[info exists ::argv0]
        && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {measure::main $::argv} message]} {
        puts stderr $message
        exit 1
    }
}
