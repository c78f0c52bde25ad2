#======================================================================
# model.test    Verilog-A model against closed-form answers
#======================================================================

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root scripts measure.tcl]

set work [file join $root build tests model]
file mkdir $work
set osdi [file join $work euramp.osdi]
exec openvaf [file join $root model euramp.va] -o $osdi 2>@1

#======================================================================
# Helpers
#======================================================================

# Runs the model at the given parameters and returns its response and
# input noise as tables, or the ngspice output on failure.
proc model_run {name parameters} {
    set deck [file join $::work $name.sp]
    set channel [open $deck w]
    puts $channel "model test $name"
    puts $channel ".model preamp_model euramp $parameters"
    puts $channel "vref vcm 0 0.45"
    puts $channel "vsig src vcm dc 0 ac 1"
    puts $channel "rmic src inp 2.2k noisy=0"
    puts $channel "nmodel inp vcm out vcm preamp_model"
    puts $channel "cload out 0 5p"
    puts $channel ".control"
    puts $channel "pre_osdi $::osdi"
    puts $channel "set wr_vecnames"
    puts $channel "set wr_singlescale"
    puts $channel "ac dec 200 1 1meg"
    puts $channel "let response = v(out)-v(vcm)"
    puts $channel "wrdata $::work/${name}_ac response"
    puts $channel "noise v(out,vcm) vsig dec 20 100 10k"
    puts $channel "setplot previous"
    puts $channel "wrdata $::work/${name}_noise inoise_spectrum"
    puts $channel ".endc"
    puts $channel ".end"
    close $channel
    file delete $::work/${name}_ac $::work/${name}_noise
    exec ngspice -b $deck 2>@1
    return [list [measure::read_wrdata $::work/${name}_ac] \
        [measure::read_wrdata $::work/${name}_noise]]
}

# Input noise density in V/rtHz at one of the run's frequencies
proc density_at {table frequency} {
    foreach f [measure::scale $table] value [measure::vector $table inoise_spectrum] {
        if {abs($f / $frequency - 1.0) < 1e-6} {
            return $value
        }
    }
    error "no noise point at $frequency Hz"
}

# Expected results are flat lists of value and tolerance.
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

proc within {expected actual fraction} {
    expr {abs($actual / $expected - 1.0) <= $fraction}
}

# Point 3 dB below the passband of A Hi / (Hi + A), with Hi = G (1 + jf/fz) / (1 + jf/fp)
# and A = 1 / (1/a0 + jf/gbw), by bisection on a log scale.
proc closed_loop_corner {g fp a0 gbw} {
    set fz [expr {$g * $fp}]
    set gain0 [closed_loop_gain $g $fp $fz $a0 $gbw 1e-3]
    set low [expr {$fp / 10.0}]
    set high [expr {$fp * 10.0}]
    for {set step 0} {$step < 100} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        if {[closed_loop_gain $g $fp $fz $a0 $gbw $middle] > $gain0 * pow(10.0, -3.0 / 20.0)} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {sqrt($low * $high)}]
}

proc closed_loop_gain {g fp fz a0 gbw f} {
    set ideal [measure::complex_divide [list $g [expr {$g * $f / $fz}]] [list 1.0 [expr {$f / $fp}]]]
    set amplifier [measure::complex_divide {1.0 0.0} [list [expr {1.0 / $a0}] [expr {$f / $gbw}]]]
    set sum [list [expr {[lindex $ideal 0] + [lindex $amplifier 0]}] \
        [expr {[lindex $ideal 1] + [lindex $amplifier 1]}]]
    set value [measure::complex_divide [measure::complex_multiply $amplifier $ideal] $sum]
    return [measure::magnitude $value]
}

# Point 3 dB below the passband of G (1 + jf/(G fp)) / (1 + jf/fp)
proc ideal_corner {g fp} {
    set power [expr {pow(10.0, -0.3)}]
    return [expr {$fp * sqrt((1.0 - $power) / ($power - 1.0 / ($g * $g)))}]
}

set ideal_dda "gbw_low=1e12 gbw_top=1e12 a0_low=1e9 a0_top=1e9"
set quiet "white_low=1e-22 white_top=1e-22 flicker_low=1e-22 flicker_top=1e-22"

#======================================================================
# Response
#======================================================================

# R2 = 9 x 1 MOhm / 16 with 100 pF across it puts the pole at 2829.4 Hz.
# R1 // R2 adds a zero at ten times the pole, so the point 3 dB down lies
# 0.77 % above the pole.
test model-gain {passband gain is 1 + R2/R1} -body {
    lassign [model_run gain "k=15 trim=0 r_u=1e6 r2_units=9 c1_fixed=100p c1_lsb=1p $ideal_dda $quiet"] response
    lindex [measure::corner [measure::scale $response] [measure::vector $response response] 2] 0
} -match near -result {20.0 0.005}

test model-corner-ideal {corner of R2 and C1 with the zero of R1 // R2} -body {
    lassign [model_run ideal "k=15 trim=0 r_u=1e6 r2_units=9 c1_fixed=100p c1_lsb=1p $ideal_dda $quiet"] response
    set corner [lindex [measure::corner [measure::scale $response] [measure::vector $response response] 2] 1]
    set pole [expr {1.0 / (2.0 * acos(-1.0) * 562.5e3 * 100e-12)}]
    within [ideal_corner 10.0 $pole] $corner 0.001
} -result 1

test model-corner-trim {each trim step adds one LSB to C1} -body {
    lassign [model_run trim "k=15 trim=20 r_u=1e6 r2_units=9 c1_fixed=60p c1_lsb=2p $ideal_dda $quiet"] response
    set corner [lindex [measure::corner [measure::scale $response] [measure::vector $response response] 2] 1]
    set pole [expr {1.0 / (2.0 * acos(-1.0) * 562.5e3 * 100e-12)}]
    within [ideal_corner 10.0 $pole] $corner 0.001
} -result 1

test model-corner-code {R1 and R2 scale with k + 1} -body {
    lassign [model_run code "k=3 trim=0 r_u=1e6 r2_units=9 c1_fixed=100p c1_lsb=1p $ideal_dda $quiet"] response
    set corner [lindex [measure::corner [measure::scale $response] [measure::vector $response response] 2] 1]
    set pole [expr {1.0 / (2.0 * acos(-1.0) * 2.25e6 * 100e-12)}]
    within [ideal_corner 10.0 $pole] $corner 0.001
} -result 1

# At GBW = 300 x 4 kHz the loop gain pulls the corner down by about 2 %.
test model-corner-loop-gain {finite GBW moves the corner as the closed-loop expression} -body {
    lassign [model_run loop "k=15 trim=0 r_u=1e6 r2_units=9 c1_fixed=100p c1_lsb=1p gbw_low=1.2e6 gbw_top=1.2e6 a0_low=2e4 a0_top=2e4 $quiet"] response
    set corner [lindex [measure::corner [measure::scale $response] [measure::vector $response response] 2] 1]
    set pole [expr {1.0 / (2.0 * acos(-1.0) * 562.5e3 * 100e-12)}]
    set expected [closed_loop_corner 10.0 $pole 2e4 1.2e6]
    list [within $expected $corner 0.002] [expr {$expected < $pole}]
} -result {1 1}

# Bias 2 is a quarter of the way from 1 to 16 on a log scale, so GBW is
# 200 kHz. Swapped levels would give 800 kHz.
test model-gbw-scaling {GBW follows the bias between its two levels} -body {
    lassign [model_run scaling "k=1 trim=0 r_u=1e6 r2_units=9 c1_fixed=25p c1_lsb=1p gbw_low=1e5 gbw_top=1.6e6 a0_low=2e4 a0_top=2e4 $quiet"] response
    set corner [lindex [measure::corner [measure::scale $response] [measure::vector $response response] 2] 1]
    set pole [expr {1.0 / (2.0 * acos(-1.0) * 4.5e6 * 25e-12)}]
    within [closed_loop_corner 10.0 $pole 2e4 2e5] $corner 0.002
} -result 1

#======================================================================
# Noise
#======================================================================

# 100 nV/rtHz white and 1/f with its corner at 100 Hz, and 4kT x 56.25 kOhm
# from R1 // R2 at 27 C.
test model-noise-density {white, flicker and R1 // R2 add in power} -body {
    lassign [model_run noise "k=15 trim=0 r_u=1e6 r2_units=9 c1_fixed=100p c1_lsb=1p $ideal_dda white_low=1e-14 white_top=1e-14 flicker_low=1e-12 flicker_top=1e-12"] response noise
    set resistor [expr {4.0 * 1.380649e-23 * 300.15 * 56.25e3}]
    list [within [expr {sqrt(2e-14 + $resistor)}] [density_at $noise 100] 0.01] \
        [within [expr {sqrt(1.1e-14 + $resistor)}] [density_at $noise 1000] 0.01]
} -result {1 1}

test model-noise-resistors {R1 // R2 alone gives its thermal noise} -body {
    lassign [model_run resistors "k=0 trim=0 r_u=1e6 r2_units=9 c1_fixed=10p c1_lsb=1p $ideal_dda $quiet"] response noise
    within [expr {sqrt(4.0 * 1.380649e-23 * 300.15 * 0.9e6)}] [density_at $noise 100] 0.01
} -result 1

# Bias 2 is a quarter of the way from 1 to 16 on a log scale, so the white
# density is 1e-13 x (1e-2)^0.25. Swapped levels would give a tenth of it.
test model-noise-scaling {white density follows the bias between its two levels} -body {
    lassign [model_run bias "k=1 trim=0 r_u=1e3 r2_units=9 c1_fixed=100p c1_lsb=1p $ideal_dda white_low=1e-13 white_top=1e-15 flicker_low=1e-22 flicker_top=1e-22"] response noise
    within [expr {sqrt(1e-13 * pow(1e-2, 0.25))}] [density_at $noise 1000] 0.01
} -result 1

test model-noise-flicker-scaling {flicker density follows the bias too} -body {
    lassign [model_run flicker "k=15 trim=0 r_u=1e3 r2_units=9 c1_fixed=100p c1_lsb=1p $ideal_dda white_low=1e-22 white_top=1e-22 flicker_low=4e-12 flicker_top=1e-12"] response noise
    within [expr {sqrt(1e-12 / 100.0)}] [density_at $noise 100] 0.01
} -result 1

#======================================================================
# Parameters out of range
#======================================================================

test model-code-range {a code above 15 stops the run} -body {
    model_run range "k=16 trim=0 r_u=1e6"
} -returnCodes error -match glob -result {*Parameter k is out of bounds*}

test model-resistor-range {a negative unit resistor stops the run} -body {
    model_run negative "k=3 trim=0 r_u=-5"
} -returnCodes error -match glob -result {*Parameter r_u is out of bounds*}

cleanupTests
