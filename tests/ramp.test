#======================================================================
# ramp.test    tests of the supply ramp record
#======================================================================

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases ramp]
set generator [file join $root scripts ramp_record.tcl]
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

# A copy of both good runs under a scratch folder, with each file of
# edits (path under the copy and new text, or "" to delete it) applied.
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    ramp-test-[pid]]
proc variant {name edits} {
    set copy [file join $::scratch $name]
    file delete -force $copy
    file mkdir $copy
    foreach item {settled settled.log ramped ramped.log} {
        file copy [file join $::cases $item] [file join $copy $item]
    }
    foreach {path text} $edits {
        set full [file join $copy $path]
        if {$text eq ""} {
            file delete -force $full
        } else {
            set channel [open $full w]
            puts -nonewline $channel $text
            close $channel
        }
    }
    return $copy
}

proc read_case {path} {
    set channel [open [file join $::cases $path] r]
    set text [read $channel]
    close $channel
    return $text
}

proc record {copy {config config.toml}} {
    return [ramp_record::record $::cases $config "make ramp" \
        [file join $copy settled] [file join $copy ramped]]
}

proc line_with {text pattern} {
    foreach line [split $text "\n"] {
        if {[string match $pattern $line]} {
            return [regsub -all {\s+} [string trim $line] " "]
        }
    }
    return {}
}

# A ramped run log with its LSB margin and code replaced
proc ramped_log {corner margin code} {
    set text [read_case ramped/spec/ramped/$corner/run.log]
    set lines [split [string trimright $text "\n"] "\n"]
    set last [lsearch -all $lines {margin_pct = *}]
    lset lines [lindex $last end] "margin_pct = $margin"
    lset lines [lsearch $lines {cal_code = *}] "cal_code = $code"
    return "[join $lines "\n"]\n"
}

set tt_flat   {-2.22678 5.79776 1.60295 -0.351231 0.613269}
set tt_linear {-2.48708 5.51152 1.3348 -0.606884 0.359179}
set ff_flat   {-14.0879 -5.89403 -1.07863 1.5694 0.207058}
set ff_linear {-14.2127 -6.06326 -1.27003 1.36927 0.0148601}

#======================================================================
# Configuration
#======================================================================

test ramp-params-known {an inline table of numbers} -body {
    ramp_record::inline_numbers "{linear_drop = 0.1, settle_drop = 0, settle_tau = 2e-4}"
} -result {linear_drop 0.1 settle_drop 0 settle_tau 2e-4}

test ramp-params-garbled {a key without a value fails} -body {
    ramp_record::inline_numbers "{linear_drop = 0.1, settle_drop}"
} -returnCodes error -match glob -result {*cannot read 'settle_drop' in params*}

test ramp-params-not-number {a value that is not a number fails} -body {
    ramp_record::inline_numbers "{linear_drop = ten}"
} -returnCodes error -match glob -result {*'ten', not a finite number}

test ramp-corners-config {corners from the file and its include, with their ramps} -body {
    set result {}
    foreach corner [ramp_record::corners $cases config.toml] {
        lappend result [dict get $corner name] [dict get $corner ramp]
    }
    set result
} -result {tt {} cold {} tt_flat {linear_drop 0 settle_drop 0 settle_tau 2e-4}\
    tt_linear {linear_drop 0.1 settle_drop 0 settle_tau 2e-4}\
    cold_flat {linear_drop 0 settle_drop 0 settle_tau 2e-4}\
    cold_settle {linear_drop 0 settle_drop 0.05 settle_tau 2e-4}}

test ramp-corners-partial {a corner with part of the ramp params fails} -body {
    ramp_record::corners $cases partial.toml
} -returnCodes error -match glob -result {*tt_linear gives linear_drop but not every one of*}

test ramp-corners-garbled {a corner whose params cannot be read fails} -body {
    ramp_record::corners $cases garbled.toml
} -returnCodes error -match glob -result {*cannot read 'settle_drop'*}

test ramp-partners-found {each case finds one settled and one flat corner} -body {
    set corners [ramp_record::corners $cases config.toml]
    set result {}
    foreach name {tt_linear cold_settle} {
        set case [ramp_record::corner_named $corners $name]
        lappend result [ramp_record::partners $corners $case settled] \
            [ramp_record::partners $corners $case flat]
    }
    set result
} -result {tt tt_flat cold cold_flat}

test ramp-supply-text {each kind of supply in words} -body {
    list [ramp_record::supply_text {}] \
        [ramp_record::supply_text {linear_drop 0 settle_drop 0 settle_tau 2e-4}] \
        [ramp_record::supply_text {linear_drop 0.1 settle_drop 0 settle_tau 2e-4}] \
        [ramp_record::supply_text {linear_drop 0 settle_drop 0.05 settle_tau 2e-4}] \
        [ramp_record::supply_text {linear_drop 0.02 settle_drop 0.05 settle_tau 1e-4}]
} -result {held held {linear, 10 % low} {exponential, 5 % low, tau 200 us}\
    {linear, 2 % low and exponential, 5 % low, tau 100 us}}

#======================================================================
# Checks and figures
#======================================================================

test ramp-shift-known {step and shift of the LSB decision, trial 14 above trial 13} -body {
    ramp_record::lsb_shift 13 $tt_flat 13 $tt_linear
} -match near -result {0.9645 1e-6 -0.263442 1e-5}

test ramp-shift-trials-swapped {step and shift where the LSB trial lies above the last} -body {
    ramp_record::lsb_shift 3 $ff_flat 3 $ff_linear
} -match near -result {1.362342 1e-6 -0.141079 1e-5}

test ramp-shift-upward {a margin that rises gives a positive shift} -body {
    ramp_record::lsb_shift 13 $tt_flat 13 [lreplace $tt_linear end end 1.5]
} -match near -result {0.9645 1e-6 0.919369 1e-5}

test ramp-shift-parted {no shift where the searches part above the LSB} -body {
    ramp_record::lsb_shift 13 $tt_flat 15 $tt_linear
} -result {}

test ramp-shift-rising {flat margins that rise with the trial code fail} -body {
    ramp_record::lsb_shift 13 [lreplace $tt_flat end-1 end 0.613269 -0.351231] 13 $tt_linear
} -returnCodes error -match glob -result {*do not fall as the trial code rises}

test ramp-shift-count {four margins fail} -body {
    ramp_record::lsb_shift 13 $tt_flat 13 [lrange $tt_linear 1 end]
} -returnCodes error -match glob -result {*margins holds 4 values, not 5}

test ramp-shift-garbled {a margin that is not a number fails} -body {
    ramp_record::lsb_shift 13 $tt_flat 13 [lreplace $tt_linear end end nan]
} -returnCodes error -match glob -result {*'nan', not a finite number}

test ramp-supply-held {VDD at release from the params and at CAL_DONE within range} -body {
    set corner [dict create name tt_linear vdd 1.8 \
        ramp {linear_drop 0.1 settle_drop 0 settle_tau 2e-4}]
    ramp_record::check_supply $corner {release_supply_v 1.62 done_supply_v 1.8}
} -result {}

test ramp-supply-release {VDD at release that the params do not give fails} -body {
    set corner [dict create name tt_linear vdd 1.8 \
        ramp {linear_drop 0.1 settle_drop 0 settle_tau 2e-4}]
    ramp_record::check_supply $corner {release_supply_v 1.71 done_supply_v 1.8}
} -returnCodes error -match glob -result {*is 1.71 V, not the 1.62 V that the params of tt_linear give}

test ramp-supply-done {VDD at CAL_DONE below that at release fails} -body {
    set corner [dict create name tt_settle vdd 1.8 \
        ramp {linear_drop 0 settle_drop 0.05 settle_tau 2e-4}]
    ramp_record::check_supply $corner {release_supply_v 1.71 done_supply_v 1.65}
} -returnCodes error -match glob -result {*CAL_DONE is 1.65 V, outside 1.71 V to 1.8 V}

test ramp-hierarchy-known {the subcircuits reached from the top level, and where each is defined} -body {
    set result {}
    dict for {name entry} [ramp_record::hierarchy \
            [file join $cases ramped spec ramped tt_linear]] {
        lappend result $name [lindex $entry 0] [llength [split [lindex $entry 1] "\n"]]
    }
    set result
} -result {calib run.sp 3 replica cells.spice 5}

test ramp-hierarchy-missing {a run folder without run.sp fails} -body {
    set copy [variant nodeck [list ramped/spec/ramped/tt_linear/run.sp ""]]
    ramp_record::hierarchy [file join $copy ramped spec ramped tt_linear]
} -returnCodes error -match glob -result {*no such netlist: */run.sp}

#======================================================================
# Records
#======================================================================

test ramp-record-good {known codes, shifts and worst cases, with no failure} -body {
    lassign [record $cases] text failures
    list $failures \
        [line_with $text "tt_linear *linear*"] \
        [line_with $text "cold_settle *exponential*"] \
        [line_with $text "tt_linear *13 *"] \
        [line_with $text "cold_settle *29 *"] \
        [line_with $text "The largest code difference*"] \
        [line_with $text "The largest shift*"] \
        [line_with $text "At * the comparator*"]
} -result [list {} \
    "tt_linear tt 1.8 V typ, typ 27 C linear, 10 % low 90.0 100.0" \
    "cold_settle ss 1.62 V low, low -20 C exponential, 5 % low, tau 200 us 95.0 99.7" \
    "tt_linear 13 13 13 0 0.613 0.359 0.964 -0.26" \
    "cold_settle 29 29 28 -1 0.296 -0.050 0.680 -0.51" \
    "The largest code difference is -1 LSB at cold_settle, where the settled search found 29 and the ramped one 28." \
    "The largest shift is -0.51 LSB at cold_settle, which moved the margin of the LSB decision from 0.296 % to -0.050 % of VDD." \
    {}]

test ramp-record-header {the record names its generator, runs, configuration, decks and netlists} -body {
    lassign [record $cases] text failures
    list [lindex [split $text "\n"] 0] [line_with $text "Generator *"] [line_with $text "Config *"] \
        [line_with $text "Command *settled*"] [line_with $text "Decks *"] \
        [line_with $text "Netlist *"] [line_with $text "Levels *"]
} -result [list "ramp.txt    generated by scripts/ramp_record.tcl for `make ramp`, do not edit" \
    "Generator scripts/ramp_record.tcl" "Config config.toml" \
    "Command signoff sim config.toml settled --corner tt,cold --samples 0 -j 2 --out settled (exit status 0)" \
    "Decks settled benches/cal_chain.sp, ramped benches/ramp_search.sp" \
    "Netlist schematic: replica (the runs' netlists)" \
    "Levels schematic from cells/: calib"]

test ramp-record-worst-first {the worst shift listed first, upward} -body {
    set copy [variant first [list ramped/spec/ramped/tt_linear/run.log \
        [ramped_log tt_linear 1.5 13]]]
    lassign [record $copy] text failures
    list $failures [line_with $text "tt_linear *13 *"] [line_with $text "The largest shift*"]
} -result [list {} "tt_linear 13 13 13 0 0.613 1.500 0.964 +0.92" \
    "The largest shift is +0.92 LSB at tt_linear, which moved the margin of the LSB decision from 0.613 % to 1.500 % of VDD."]

test ramp-record-worst-rising {the worst code difference listed first, upward} -body {
    set copy [variant rising [list ramped/spec/ramped/tt_linear/run.log \
        [ramped_log tt_linear 0.359179 15]]]
    lassign [record $copy] text failures
    list $failures [line_with $text "tt_linear *15 *"] [line_with $text "The largest code difference*"] \
        [line_with $text "The largest shift*"]
} -result [list {} "tt_linear 13 13 15 +2 0.613 0.359 - -" \
    "The largest code difference is +2 LSB at tt_linear, where the settled search found 13 and the ramped one 15." \
    "The largest shift is -0.51 LSB at cold_settle, which moved the margin of the LSB decision from 0.296 % to -0.050 % of VDD."]

test ramp-record-tie {an LSB kept at a negative margin is named} -body {
    set copy [variant tie [list ramped/spec/ramped/cold_settle/run.log \
        [ramped_log cold_settle -0.005 29]]]
    lassign [record $copy] text failures
    list $failures [line_with $text "At * the comparator*"]
} -result [list {} "At cold_settle the comparator kept the LSB at a margin of -0.005 %, within its own offset, so that search ended on the boundary between two codes."]

test ramp-record-flat-differs {a flat search that misses the settled code fails} -body {
    set copy [variant flat [list settled/spec/settled/tt/run.log "time_ms = 0.535\ncal_code = 12\n"]]
    lindex [record $copy] 1
} -result {{tt_linear: the flat search found 13 and cal_chain.sp 12 at tt, so the decks do not agree}}

test ramp-record-netlist-differs {a ramped run on another netlist fails} -body {
    set text [string map {"rbot VTH VSS 20k" "rbot VTH VSS 22k"} \
        [read_case ramped/spec/ramped/cold_settle/cells.spice]]
    set copy [variant netlist [list ramped/spec/ramped/cold_settle/cells.spice $text]]
    lindex [record $copy] 1
} -result {{cold_settle: the case run simulates other subcircuits than cold, or other text in them}}

test ramp-record-supply {a ramped run whose supply missed its params fails} -body {
    set text [string map {"release_supply_v = 1.62" "release_supply_v = 1.8"} \
        [read_case ramped/spec/ramped/tt_linear/run.log]]
    set copy [variant supply [list ramped/spec/ramped/tt_linear/run.log $text]]
    lindex [record $copy] 1
} -result {{tt_linear: VDD at reset release is 1.8 V, not the 1.62 V that the params of tt_linear give}}

test ramp-record-missing-figure {a case that printed no margin fails} -body {
    set text [regsub -all -line {^margin_pct = .*\n} \
        [read_case ramped/spec/ramped/tt_linear/run.log] ""]
    set copy [variant missing [list ramped/spec/ramped/tt_linear/run.log $text]]
    lindex [record $copy] 1
} -match glob -result {{tt_linear: */ramped/spec/ramped/tt_linear printed no margin_pct}}

test ramp-record-count {a margin printed six times fails} -body {
    set text "[read_case ramped/spec/ramped/cold_flat/run.log]margin_pct = 0.5\n"
    set copy [variant count [list ramped/spec/ramped/cold_flat/run.log $text]]
    lindex [record $copy] 1
} -match glob -result {{cold_settle: */cold_flat printed margin_pct 6 times, not 5}}

test ramp-record-garbled {a code that is not a number fails} -body {
    set copy [variant garbled [list settled/spec/settled/cold/run.log "time_ms = 0.535\ncal_code = x1\n"]]
    lindex [record $copy] 1
} -match glob -result {{cold_settle: cal_code in */cold holds 'x1', not a finite number}}

test ramp-record-code {a code outside the trim range fails} -body {
    set copy [variant code [list ramped/spec/ramped/tt_linear/run.log [ramped_log tt_linear 0.359179 32]]]
    lindex [record $copy] 1
} -match glob -result {{tt_linear: * printed cal_code 32, not a code from 0 to 31}}

test ramp-record-no-folder {a case without a run folder fails} -body {
    set copy [variant nofolder [list ramped/spec/ramped/cold_settle ""]]
    lindex [record $copy] 1
} -match glob -result {{cold_settle: no run folder */ramped/spec/ramped/cold_settle}}

test ramp-record-unpaired {a case without settled and flat corners fails} -body {
    lindex [record $cases unpaired.toml] 1
} -result {{unpaired.toml has no deck bench settled} {unpaired.toml has no deck bench ramped}\
    {hot_linear: 0 settled corners share its process, supply, temperature and passives, not one}\
    {hot_linear: 0 flat corners share its process, supply, temperature and passives, not one}}

test ramp-record-unfinished {a log without its exit status fails} -body {
    set text [regsub {exit status 0\n$} [read_case ramped.log] ""]
    set copy [variant unfinished [list ramped.log $text]]
    lindex [record $copy] 1
} -match glob -result {{*ramped.log does not end with 'exit status N', so the run did not finish}}

test ramp-record-failed-run {a run that exited non-zero fails} -body {
    set text [string map {"exit status 0" "exit status 1"} [read_case settled.log]]
    set copy [variant failed [list settled.log $text]]
    lindex [record $copy] 1
} -result {{settled: signoff sim exited with status 1}}

test ramp-cli-good {the generator prints the record and exits 0} -body {
    set status [catch {exec [info nameofexecutable] $generator --root $cases \
        --config config.toml --target "make ramp" [file join $cases settled] \
        [file join $cases ramped] 2>@1} output]
    list $status [string match "ramp.txt    generated by*" $output]
} -result {0 1}

test ramp-cli-failed {the generator exits 1 on a failed case} -body {
    set copy [variant cli [list ramped/spec/ramped/tt_linear ""]]
    set status [catch {exec [info nameofexecutable] $generator --root $cases \
        --config config.toml --target "make ramp" [file join $copy settled] \
        [file join $copy ramped] 2>@1} output]
    list $status [lindex $::errorCode 2] [string match "*FAILED  tt_linear: no run folder*" $output]
} -result {1 1 1}

test ramp-cli-usage {one run folder is a usage error} -body {
    set status [catch {exec [info nameofexecutable] $generator --config config.toml \
        --target "make ramp" [file join $cases settled] 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    list $status [lindex $::errorCode 2] $output
} -result {1 2 {usage: ramp_record.tcl --config FILE --target TEXT ?--root DIR? SETTLED RAMPED}}

file delete -force $scratch
cleanupTests
