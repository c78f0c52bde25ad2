#======================================================================
# statistics.test    tests of the mismatch and corner records
#======================================================================

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases statistics]
set library [file join $root scripts statistics.tcl]
source $library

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

proc bench {name} {
    lassign [statistics::read_config $::cases config.toml] rows benches
    foreach bench $benches {
        if {[dict get $bench name] eq $name} {
            return $bench
        }
    }
    error "no bench $name"
}

proc rows {config} {
    return [lindex [statistics::read_config $::cases $config] 0]
}

# Statistics lines of bench amp in a case run, and its failures.
proc amp_statistics {run {config config.toml}} {
    set failures {}
    set lines [statistics::bench_statistics [case $run] [bench amp] tt [rows $config] failures]
    return [list $lines $failures]
}

proc line_of {lines figure index} {
    foreach line $lines {
        if {[lindex $line 0] eq $figure && [lindex $line 1] == $index} {
            return $line
        }
    }
    return {}
}

proc run_cli {args} {
    set status [catch {exec [info nameofexecutable] $::library {*}$args 2>@1} output]
    if {$status} {
        set status [lindex $::errorCode 2]
    }
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $status $output]
}

#======================================================================
# Arithmetic
#======================================================================

test mean-known {the mean of 1 to 5 is 3} -body {
    statistics::mean {1 2 3 4 5}
} -match near -result {3.0 1e-12}

test sigma-known {the sample sigma of 1 to 5 is sqrt(2.5), not sqrt(2)} -body {
    statistics::sigma {1 2 3 4 5}
} -match near -result [list [expr {sqrt(2.5)}] 1e-12]

test sigma-offset {an offset leaves sigma alone} -body {
    statistics::sigma {1001 1002 1003 1004 1005}
} -match near -result [list [expr {sqrt(2.5)}] 1e-9]

test sigma-one-sample {one sample gives no sigma} -body {
    statistics::sigma {4.0}
} -returnCodes error -match glob -result {*two samples or more*}

test mean-garbled {a non-number fails} -body {
    statistics::mean {1.0 abc 3.0}
} -returnCodes error -match glob -result {*'abc', not a finite number}

test mean-nan {a nan fails} -body {
    statistics::mean {1.0 nan}
} -returnCodes error -match glob -result {*'nan', not a finite number}

test mean-empty {an empty list fails} -body {
    statistics::mean {}
} -returnCodes error -match glob -result {*empty list}

test worst-min-order {the smaller value against a min, in either order} -body {
    list [statistics::worst {1.0 2.0} 0 ""] [statistics::worst {2.0 1.0} 0 ""]
} -result {0 1}

test worst-max-order {the larger value against a max, in either order} -body {
    list [statistics::worst {1.0 2.0} "" 5] [statistics::worst {2.0 1.0} "" 5]
} -result {1 0}

test worst-two-sided {the value nearer either limit, in either order} -body {
    list [statistics::worst {19.6 20.0 20.45} 19.5 20.5] \
         [statistics::worst {20.45 20.0 19.6} 19.5 20.5]
} -result {2 0}

test worst-outside {a value beyond a limit beats one just inside} -body {
    list [statistics::worst {19.51 19.4} 19.5 20.5] [statistics::worst {19.4 19.51} 19.5 20.5]
} -result {1 0}

test worst-no-limits {without limits, the value farthest from the mean} -body {
    list [statistics::worst {1 2 3 10} "" ""] [statistics::worst {10 3 2 1} "" ""] \
         [statistics::worst {-8 1 2 3} "" ""]
} -result {3 0 0}

test worst-garbled {a non-number fails} -body {
    statistics::worst {1.0 x} 0 ""
} -returnCodes error -match glob -result {*'x', not a finite number}

test spread-status {inside, outside on either side, and no limits} -body {
    list [statistics::spread_status 19.6 20.4 19.5 20.5] \
         [statistics::spread_status 19.4 20.4 19.5 20.5] \
         [statistics::spread_status 19.6 20.6 19.5 20.5] \
         [statistics::spread_status 19.6 20.6 "" 21] \
         [statistics::spread_status 19.6 20.6 "" ""]
} -result {inside outside outside inside -}

#======================================================================
# Readers
#======================================================================

test figures-read {names in lower case, plot names dropped, every value kept} -body {
    set figures [statistics::read_figures [case figures.log]]
    list [dict get $figures gain_db] [dict get $figures offset_mv] \
         [dict get $figures corner] [dict get $figures phase] [dict exists $figures total]
} -result {{19.5 2.05e+01} -0.25 {1.0e+03 failed} 4.5e+01 0}

test figures-missing {a missing log fails} -body {
    statistics::read_figures [case no_such.log]
} -returnCodes error -match glob -result {*no such log*}

test run-figures-post {post's figure replaces the deck's of the same name} -body {
    set figures [statistics::run_figures [case good/spec/amp/tt_sample_2] [bench amp]]
    list [dict get $figures level] [dict get $figures gain_db] [dict keys $figures]
} -result {0.52 {2 10} {level gain_db offset_mv}}

test run-figures-command {a command bench reads command.log} -body {
    dict get [statistics::run_figures [case good/spec/cal/tt_sample_1] [bench cal]] error_pct
} -result {-1.5}

test run-figures-no-post {a bench with a post needs post.log} -body {
    statistics::run_figures [case nolog/spec/amp/tt_sample_2] [bench amp]
} -returnCodes error -match glob -result {*no such log*post.log}

test config-rows {rows and benches of a configuration and its include} -body {
    lassign [statistics::read_config $cases config.toml] rows benches
    set names {}
    foreach row $rows {
        lappend names [dict get $row name]
    }
    set bench_names {}
    foreach bench $benches {
        lappend bench_names [dict get $bench name]
    }
    list $names $bench_names [dict get [lindex $rows 2] about]
} -result {{amp_gain amp_gain_typical amp_gain_stretch cal_error} {amp cal} {a stretch row, # not a comment}}

test config-garbled {a value that is not TOML fails} -body {
    statistics::read_config $cases garbled.toml
} -returnCodes error -match glob -result {*line 5: cannot read the value 'amp.gain_db'}

test config-missing-include {a missing include fails} -body {
    statistics::read_config $cases missing_include.toml
} -returnCodes error -match glob -result {*no such configuration*no_such_file.toml}

test limits-sampled {rows with samples win, and stretch rows are left out} -body {
    statistics::limits_for [rows config.toml] amp.gain_db
} -result {amp_gain -5 20}

test limits-tightest {several rows give the tightest bound on each side} -body {
    set rows [list {name a figure x.y min 1 max 9} {name b figure x.y min 2 max 10} \
        {name c figure x.z min 5}]
    statistics::limits_for $rows x.y
} -result {{a b} 2 9}

test limits-none {a figure that no row judges has no limits} -body {
    statistics::limits_for [rows config.toml] amp.level
} -result {{} {} {}}

test values-quoted {a quoted where with a comma is one field} -body {
    lindex [statistics::read_values [case good]] end
} -result {cal_error {tt, 3sigma of 5 samples} -3.87 % schematic}

test values-garbled {a value that is not a number fails} -body {
    statistics::read_values [case badcsv]
} -returnCodes error -match glob -result {*line 2: cannot read*}

test values-missing {a run without values.csv fails} -body {
    statistics::read_values [case no_such_run]
} -returnCodes error -match glob -result {*no such table*}

test run-log-unfinished {a log without its exit status fails} -body {
    statistics::read_run_log [case unfinished]
} -returnCodes error -match glob -result {*did not finish}

#======================================================================
# Statistics of a bench
#======================================================================

test bench-known {gain_db of code 0 over samples 1 to 5} -body {
    lassign [amp_statistics good] lines failures
    lassign [line_of $lines gain_db 0] figure index count mean sigma worst sample lower upper
    list $count $mean $sigma $worst $sample $lower $upper [llength $failures]
} -match near -result [list 5 0 3.0 1e-12 [expr {sqrt(2.5)}] 1e-12 1 0 1 0 \
    [expr {3 - 3 * sqrt(2.5)}] 1e-9 [expr {3 + 3 * sqrt(2.5)}] 1e-9 0 0]

test bench-second-code {code 1 is taken apart from code 0} -body {
    lassign [amp_statistics good] lines
    lassign [line_of $lines gain_db 1] figure index count mean sigma worst sample
    list $mean $sigma $worst $sample
} -match near -result [list 11.2 1e-9 [expr {sqrt(7.2)}] 1e-9 16 0 5 0]

test bench-rows {the row and its limits, inside at both codes} -body {
    lassign [amp_statistics good] lines
    list [lrange [line_of $lines gain_db 0] 9 end] [lrange [line_of $lines gain_db 1] 9 end]
} -result {{amp_gain -5 20 inside} {amp_gain -5 20 inside}}

test bench-tight {code 0 spreads below the tight row's min} -body {
    lassign [amp_statistics good tight.toml] lines failures
    list [lindex [line_of $lines gain_db 0] end] [lindex [line_of $lines gain_db 1] end] $failures
} -result {outside inside {}}

test bench-no-row {a figure that no row judges, worst farthest from the mean} -body {
    lassign [amp_statistics good] lines
    lassign [line_of $lines level 0] figure index count mean sigma worst sample
    list $worst $sample [lrange [line_of $lines level 0] 9 end]
} -result {0.56 5 {{} {} {} -}}

test bench-text {a value that is not a number fails its figure} -body {
    lassign [amp_statistics text] lines failures
    list [llength [line_of $lines gain_db 0]] [llength [line_of $lines gain_db 1]] $failures
} -match glob -result {0 13 {{amp.gain_db value 0: *'abc', not a finite number}}}

test bench-count {a sample with another count of codes fails} -body {
    lassign [amp_statistics count] lines failures
    list [llength [line_of $lines gain_db 0]] $failures
} -match glob -result {0 {{amp.gain_db: sample 2 printed it 3 times, sample 1 2 times}}}

test bench-no-log {a sample without its post log fails} -body {
    lassign [amp_statistics nolog] lines failures
    list $lines $failures
} -match glob -result {{} {{amp sample 2: *no such log*post.log}}}

test bench-unlisted {a sample that values.csv lacks fails} -body {
    lassign [amp_statistics unlisted] lines failures
    set failures
} -result {{amp_gain: no value from tt sample 2 in values.csv}}

test bench-single {one sample gives no statistics} -body {
    lassign [amp_statistics single] lines failures
    list $lines $failures
} -result {{} {{amp: 1 samples at tt, statistics need two or more}}}

test bench-statistic-row {a 3sigma row needs no value a sample in values.csv} -body {
    set failures {}
    set lines [statistics::bench_statistics [case good] [bench cal] tt [rows config.toml] failures]
    list {*}[lrange [line_of $lines error_pct 0] 2 3] [llength $failures]
} -match near -result [list 5 0 -0.5 1e-12 0 0]

#======================================================================
# Records and command line
#======================================================================

test record-mismatch {header, signoff output, table and no failure} -body {
    lassign [statistics::mismatch_record $cases config.toml "make mismatch" tt [case good]] text failures
    list [lindex [split $text "\n"] 0] [regexp -line {^Netlist  schematic \(values.csv\)$} $text] \
         [regexp -line {^Command  signoff sim config.toml amp cal .* \(exit status 0\)$} $text] \
         [regexp -line {^row amp_gain, met} $text] \
         [regexp -line {^amp\.gain_db +1 +5 +11\.2 +2\.6833 +16 +5 } $text] \
         [regexp -line {^None\.$} $text] $failures
} -result {{mismatch.txt    generated by `make mismatch`, do not edit} 1 1 1 1 1 {}}

test record-mismatch-outside {a spread outside a row is a failure} -body {
    lassign [statistics::mismatch_record $cases tight.toml "make mismatch" tt [case good]] text failures
    list [regexp -line {^FAILED  amp\.gain_db value 0: mean \+/- 3 sigma} $text] [llength $failures]
} -result {1 1}

test record-mismatch-status {a non-zero exit status of signoff is a failure} -body {
    lassign [statistics::mismatch_record $cases config.toml "make mismatch" tt [case failed]] text failures
    set failures
} -result {{signoff sim exited with status 1}}

test record-crossings {every figure at each corner} -body {
    lassign [statistics::crossings_record $cases config.toml "make crossings" \
        [list [case hot] [case cold]]] text failures
    list [regexp -line {^Figure +hot +cold$} $text] \
         [regexp -line {^amp\.gain_db +3: 19\.9\.\.20\.1 +3: 19\.6\.\.19\.8$} $text] \
         [regexp -line {^cal\.error_pct +2\.5 +-1\.25$} $text] \
         [regexp -line {^1\. Signoff output, hot$} $text] \
         [regexp -line {^row amp_gain_typical, met .* at cold;} $text] $failures
} -result {1 1 1 1 1 {}}

test record-crossings-broken {a garbled figure and a failed run are failures} -body {
    lassign [statistics::crossings_record $cases config.toml "make crossings" \
        [list [case hot] [case broken]]] text failures
    list [regexp -line {^amp\.gain_db +3: 19\.9\.\.20\.1 +failed$} $text] $failures
} -match glob -result {1 {{broken: signoff sim exited with status 1} {*gain_db at broken holds 'nan'*}}}

test record-crossings-netlist {without row values the netlist is signoff's closing line} -body {
    lassign [statistics::crossings_record $cases config.toml "make crossings" \
        [list [case blocks]]] text failures
    list [regexp -line {^Netlist  Schematic of replica \(signoff output, no row judged these benches\)$} $text] \
         $failures
} -result {1 {}}

test record-crossings-no-netlist {a run with neither values nor closing line says so} -body {
    lassign [statistics::crossings_record $cases config.toml "make crossings" \
        [list [case broken]]] text failures
    regexp -line {^Netlist  unknown, } $text
} -result 1

test netlist-files {extracted and schematic cells from the run's netlists} -body {
    statistics::netlist_files [list [case netlists]]
} -result {extracted layout (capacitance only): dda; schematic: amp, idac (the runs' netlists)}

test netlist-files-none {a run with no netlists folder leaves the other sources} -body {
    statistics::netlist_files [list [case good]]
} -result {}

test netlist-files-garbled {a netlist of no known kind fails} -body {
    statistics::netlist_files [list [case netlists_garbled]]
} -returnCodes error -match glob -result {*can't tell whether*dda.spice*}

test cli-mismatch {a clean run exits 0 and prints the record} -body {
    lassign [run_cli mismatch --config config.toml --target "make mismatch" --root $cases [case good]] status output
    list $status [string match "mismatch.txt    generated by `make mismatch`*" $output]
} -result {0 1}

test cli-mismatch-failure {a record with a failure exits 1} -body {
    lindex [run_cli mismatch --config tight.toml --target "make mismatch" --root $cases [case good]] 0
} -result 1

test cli-unfinished {an unfinished run exits 1} -body {
    lassign [run_cli mismatch --config config.toml --target "make mismatch" --root $cases \
        [case unfinished]] status output
    list $status [regexp -line {^FAILED  .*did not finish$} $output]
} -result {1 1}

test cli-missing-run {a run folder that does not exist exits 1} -body {
    lindex [run_cli mismatch --config config.toml --target "make mismatch" --root $cases \
        [case no_such_run]] 0
} -result 1

test cli-garbled-config {a garbled configuration exits 2} -body {
    lindex [run_cli mismatch --config garbled.toml --target "make mismatch" --root $cases \
        [case good]] 0
} -result 2

test cli-usage {an unknown mode exits 2 with the usage} -body {
    run_cli median --config config.toml --target x [case good]
} -match glob -result {2 {usage: statistics.tcl *}}

test cli-source-quiet {sourcing defines the procs and runs nothing} -body {
    set script "source [list $library]\nputs \[llength \[info procs ::statistics::*\]\]"
    set output [exec [info nameofexecutable] << $script]
    expr {$output > 10}
} -result 1

cleanupTests
