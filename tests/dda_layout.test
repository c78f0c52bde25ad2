#======================================================================
# dda_layout.test    tests of the DDA layout record
#======================================================================

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases dda_layout]
set generator [file join $root scripts dda_layout_record.tcl]
source $generator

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

proc case {name} {
    return [file join $::cases $name]
}

proc record {netlist log} {
    return [dda_layout_record::record $::root "make layout-record" [case $netlist] [case $log]]
}

proc line_with {text pattern} {
    foreach line [split $text "\n"] {
        if {[string match $pattern $line]} {
            return [regsub -all {\s+} [string trim $line] " "]
        }
    }
    return {}
}

#======================================================================
# Wiring capacitance
#======================================================================

test farads-suffix {scale suffixes and exponents read alike} -match near -body {
    list [dda_layout_record::farads 2f] [dda_layout_record::farads 2e-15] \
        [dda_layout_record::farads 1.5p] [dda_layout_record::farads 3MEG]
} -result {2e-15 1e-21 2e-15 1e-21 1.5e-12 1e-18 3e6 1e-3}

test farads-garbled {a value that is no number fails} -body {
    dda_layout_record::farads one
} -returnCodes error -match glob -result {*'one' is not a capacitance}

test wiring-known {totals in fF, a net's capacitor to itself left out} -match near -body {
    set totals [dda_layout_record::wiring [statistics::read_text [case good.spice] netlist]]
    lmap net {INP INN FB VCM x y s1 s2 VSS} {dict get $totals $net}
} -result {4 1e-9 3 1e-9 6 1e-9 3 1e-9 5.25 1e-9 5.25 1e-9 10 1e-9 12 1e-9 20 1e-9}

test imbalance-first-larger {first minus second, in % of the mean} -match near -body {
    dda_layout_record::imbalance 4.0 3.0
} -result {1 1e-9 28.5714 1e-3}

test imbalance-second-larger {the sign follows the order} -match near -body {
    dda_layout_record::imbalance 3.0 4.0
} -result {-1 1e-9 -28.5714 1e-3}

test imbalance-empty {two zero capacitances cannot be compared} -body {
    dda_layout_record::imbalance 0 0
} -returnCodes error -match glob -result {*no capacitance to compare}

test wiring-garbled-value {a capacitor value that is no number fails} -body {
    dda_layout_record::wiring [statistics::read_text [case garbled_value.spice] netlist]
} -returnCodes error -match glob -result {*'one' is not a capacitance}

test wiring-garbled-short {a capacitor line without a value fails} -body {
    dda_layout_record::wiring [statistics::read_text [case garbled_short.spice] netlist]
} -returnCodes error -match glob -result {*has no value}

test wiring-no-capacitor {a netlist without capacitors fails} -body {
    dda_layout_record::wiring [statistics::read_text [case no_capacitor.spice] netlist]
} -returnCodes error -match glob -result {*holds no capacitor}

#======================================================================
# Ring contacts
#======================================================================

test gap-middle {the longest stretch between two contacts, any order} -body {
    list [dda_layout_record::longest_gap 10 {1 2 5 9}] [dda_layout_record::longest_gap 10 {9 5 2 1}]
} -result {4 4}

test gap-wrap {the stretch across the ring's start counts} -body {
    list [dda_layout_record::longest_gap 10 {2 3 4 6}] [dda_layout_record::longest_gap 10 {6 4 3 2}]
} -result {6 6}

test gap-none {a ring without contacts fails} -body {
    dda_layout_record::longest_gap 10 {}
} -returnCodes error -match glob -result {*without contacts}

test rings-known {count and longest stretch of every ring} -body {
    dda_layout_record::rings [statistics::read_text [case good.log] log]
} -result {{square VSS 4.000 4 1.0} {uneven s1 10.000 4 4.0} {reversed s2 10.000 4 6.0}}

foreach {name file message} {
    rings-none      no_ring.log     {*lists no ring}
    rings-garbled   garbled_ring.log {*'two', not a finite number}
    rings-off       off_ring.log    {*contact at 4.500, off its 4.000 um}
    rings-empty     empty_ring.log  {*is cut short}
    rings-twice     twice.log       {*ring square is listed twice}
} {
    test $name "a bad ring log fails ($file)" -body {
        dda_layout_record::rings [statistics::read_text [case $file] log]
    } -returnCodes error -match glob -result $message
}

#======================================================================
# Record
#======================================================================

test record-header {first line names the target and the commit} -body {
    set first [lindex [split [record good.spice good.log] "\n"] 0]
    regexp {^dda_layout.txt +generated by `make layout-record` at commit \S+.*, do not edit$} $first
} -result 1

test record-pairs {each pair's line in the record} -body {
    set text [record good.spice good.log]
    list [line_with $text "INP/INN *"] [line_with $text "FB/VCM *"] \
        [line_with $text "x/y *"] [line_with $text "s1/s2 *"]
} -result {{INP/INN 4.00 3.00 1.00 28.57} {FB/VCM 6.00 3.00 3.00 66.67} {x/y 5.25 5.25 0.00 0.00} {s1/s2 10.00 12.00 -2.00 -18.18}}

test record-rings {each ring's line in the record} -body {
    line_with [record good.spice good.log] "reversed *"
} -result {reversed s2 10.00 4 6.000}

test record-missing-net {a net without capacitance fails} -body {
    record missing_net.spice good.log
} -returnCodes error -match glob -result {*no capacitance on s2}

test record-missing-netlist {a missing netlist fails} -body {
    record absent.spice good.log
} -returnCodes error -match glob -result {*no such netlist*}

test record-missing-log {a missing log fails} -body {
    record good.spice absent.log
} -returnCodes error -match glob -result {*no such drawing log*}

test command-fails {the command exits non-zero on a bad input} -body {
    set status [catch {exec [info nameofexecutable] $generator --target "make layout-record" \
        [case good.spice] [case absent.log] 2>@1} output]
    list $status [string match "*no such drawing log*" $output]
} -result {1 1}

test command-usage {the command needs its two files} -body {
    catch {exec [info nameofexecutable] $generator --target "make layout-record" \
        [case good.spice] 2>@1} output
    string match "usage:*" $output
} -result 1

cleanupTests
