#!/usr/bin/env tclsh
#======================================================================
# model.tcl    Verilog-A model against the transistors' noise
#======================================================================
# Usage: tclsh benches/model.tcl, as a signoff command bench.

source [file join [file dirname [info script]] .. scripts measure.tcl]

set benches [file dirname [file normalize [info script]]]
set root [file dirname $benches]
source [file join $root scripts deck.tcl]
cd $folder

#======================================================================
# Block runs
#======================================================================
set output [simulate blocks model/blocks.sp]

set r1_low [measure::printed $output r1_low_ohm 1]
set r2_low [measure::printed $output r2_low_ohm 1]
set c1_trim0 [measure::printed $output c1_trim0_f 1]
set c1_trim31 [measure::printed $output c1_trim31_f 1]

set parameters [dict create]
dict set parameters r_u $r1_low
dict set parameters r2_units [expr {$r2_low / $r1_low}]
dict set parameters c1_fixed $c1_trim0
dict set parameters c1_lsb [expr {($c1_trim31 - $c1_trim0) / 31.0}]

# The gain-bandwidth product is read where the open loop falls through
# 30, well above its dominant pole and well below its second pole.
set open_loop [measure::read_wrdata [file join $folder open_loop]]
foreach bias {low top} {
    set table [measure::read_wrdata [file join $folder noise_$bias]]
    lassign [measure::flicker_fit [measure::scale $table] \
        [measure::vector $table inoise_spectrum]] white flicker
    dict set parameters white_$bias $white
    dict set parameters flicker_$bias $flicker

    set response [measure::vector $open_loop gain_$bias]
    dict set parameters gbw_$bias [measure::gain_bandwidth [measure::scale $open_loop] $response 30]
    dict set parameters a0_$bias [measure::magnitude [lindex $response 0]]
}

measure::print r_u_ohm [dict get $parameters r_u]
measure::print r2_units [dict get $parameters r2_units]
measure::print c1_fixed_pf [expr {1e12 * [dict get $parameters c1_fixed]}]
measure::print c1_lsb_pf [expr {1e12 * [dict get $parameters c1_lsb]}]
foreach bias {low top} {
    measure::print white_${bias}_nv [expr {1e9 * sqrt([dict get $parameters white_$bias])}]
    measure::print flicker_${bias}_nv_1hz [expr {1e9 * sqrt([dict get $parameters flicker_$bias])}]
    measure::print gbw_${bias}_hz [dict get $parameters gbw_$bias]
    measure::print a0_${bias} [dict get $parameters a0_$bias]
}

#======================================================================
# Model at every code
#======================================================================
set line ".param"
dict for {name value} $parameters {
    append line " $name=[format %.8g $value]"
}
set output [simulate behaviour model/behaviour.sp [list $line]]
set trims [measure::printed $output model_trim_code 16]

#======================================================================
# Transistors at the model's trim codes
#======================================================================
set line ".param"
for {set code 0} {$code < 16} {incr code} {
    append line " trim_$code=[expr {int([lindex $trims $code])}]"
}
simulate transistors model/transistors.sp [list $line]

#======================================================================
# Agreement
#======================================================================
# Each integrates its own input noise from 100 Hz to its own corner.
for {set code 0} {$code < 16} {incr code} {
    set reference [expr {25.0 * ($code + 1)}]
    foreach {kind prefix} {model model_ transistors {}} {
        set response [measure::read_wrdata [file join $folder ${prefix}ac_$code]]
        lassign [measure::corner [measure::scale $response] \
            [measure::vector $response response] $reference] gain($kind) corner($kind)
        set noise [measure::read_wrdata [file join $folder ${prefix}noise_$code]]
        set rms($kind) [measure::noise_rms [measure::scale $noise] \
            [measure::vector $noise inoise_spectrum] 100.0 $corner($kind)]
    }
    measure::print model_in_uvrms [expr {1e6 * $rms(model)}]
    measure::print transistor_in_uvrms [expr {1e6 * $rms(transistors)}]
    measure::print corner_diff_pct [expr {100.0 * ($corner(model) / $corner(transistors) - 1.0)}]
    measure::print gain_diff_db [expr {$gain(model) - $gain(transistors)}]
    measure::print noise_err_pct [expr {100.0 * ($rms(model) / $rms(transistors) - 1.0)}]
}
