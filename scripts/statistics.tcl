#!/usr/bin/env tclsh
#======================================================================
# statistics.tcl    mismatch statistics and corner records of runs
#======================================================================
# Usage: tclsh scripts/statistics.tcl mismatch|crossings --config FILE
#            --target TEXT ?--corner NAME? RUN...
# Each RUN is the --out folder of one signoff sim, with RUN.log beside it.

package require Tcl 8.6

namespace eval statistics {
    variable number_pattern {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$}
}

#======================================================================
# Arithmetic
#======================================================================

proc statistics::require_numbers {label values} {
    variable number_pattern
    if {[llength $values] == 0} {
        error "statistics: $label is an empty list"
    }
    foreach value $values {
        if {![regexp $number_pattern $value]
                || abs(double($value)) > 1.7976931348623157e308} {
            error "statistics: $label holds '$value', not a finite number"
        }
    }
}

proc statistics::mean {values} {
    require_numbers mean $values
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    return [expr {$sum / [llength $values]}]
}

# Sample standard deviation, with n - 1 in the denominator.
proc statistics::sigma {values} {
    require_numbers sigma $values
    set count [llength $values]
    if {$count < 2} {
        error "statistics: sigma needs two samples or more, got $count"
    }
    set average [mean $values]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $average) ** 2}]
    }
    return [expr {sqrt($sum / ($count - 1))}]
}

# Index of the worst value. With limits it is the value of least margin
# to them (negative outside), and without it the one farthest from the
# mean. The first of equal values wins.
proc statistics::worst {values low high} {
    require_numbers worst $values
    foreach {label limit} [list low $low high $high] {
        if {$limit ne ""} {
            require_numbers "$label limit" [list $limit]
        }
    }
    set average [mean $values]
    set best_index -1
    set best_score 0.0
    set index 0
    foreach value $values {
        if {$low eq "" && $high eq ""} {
            set score [expr {-abs($value - $average)}]
        } else {
            set score Inf
            if {$low ne ""} {
                set score [expr {min($score, $value - $low)}]
            }
            if {$high ne ""} {
                set score [expr {min($score, $high - $value)}]
            }
        }
        if {$best_index < 0 || $score < $best_score} {
            set best_index $index
            set best_score $score
        }
        incr index
    }
    return $best_index
}

# Whether mean - 3 sigma and mean + 3 sigma lie within the limits.
proc statistics::spread_status {lower upper low high} {
    if {$low eq "" && $high eq ""} {
        return "-"
    }
    if {($low ne "" && $lower < $low) || ($high ne "" && $upper > $high)} {
        return outside
    }
    return inside
}

#======================================================================
# Configuration
#======================================================================

# Text of a file that must exist, with carriage returns dropped. What
# names the file in the error (configuration, log, table).
proc statistics::read_text {path what} {
    if {![file isfile $path]} {
        error "statistics: no such $what: $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return [string map {"\r" ""} $text]
}

# Reads the TOML subset of the signoff configurations: comments, table
# and array-of-table headers, and key = value with strings, numbers,
# booleans and one-line arrays or inline tables (kept as text). Returns
# a dict of top-level keys, each array of tables as a list of dicts.
proc statistics::read_toml {path} {
    set text [read_text $path configuration]

    set result [dict create]
    set section ""
    set current [dict create]
    set line_number 0
    foreach line [split $text "\n"] {
        incr line_number
        set line [string trim [strip_comment $line]]
        if {$line eq ""} {
            continue
        }
        if {[regexp {^\[\[\s*([\w.-]+)\s*\]\]$} $line -> name]} {
            set result [close_section $result $section $current]
            set section [list array $name]
            set current [dict create]
            continue
        }
        if {[regexp {^\[\s*([\w.-]+)\s*\]$} $line -> name]} {
            set result [close_section $result $section $current]
            set section [list table $name]
            set current [dict create]
            continue
        }
        if {![regexp {^([A-Za-z0-9_-]+)\s*=\s*(.+)$} $line -> key value]} {
            error "statistics: $path line $line_number: cannot read '$line'"
        }
        set value [toml_value $path $line_number [string trim $value]]
        if {$section eq ""} {
            dict set result $key $value
        } else {
            dict set current $key $value
        }
    }
    return [close_section $result $section $current]
}

proc statistics::close_section {result section current} {
    lassign $section kind name
    if {$kind eq "array"} {
        dict lappend result $name $current
    } elseif {$kind eq "table"} {
        dict set result $name $current
    }
    return $result
}

# A '#' outside a string starts a comment.
proc statistics::strip_comment {line} {
    set quote ""
    set index 0
    foreach character [split $line ""] {
        if {$quote ne ""} {
            if {$character eq $quote} {
                set quote ""
            }
        } elseif {$character in {\" '}} {
            set quote $character
        } elseif {$character eq "#"} {
            return [string range $line 0 [expr {$index - 1}]]
        }
        incr index
    }
    return $line
}

proc statistics::toml_value {path line_number text} {
    variable number_pattern
    if {[regexp {^"([^"\\]*)"$} $text -> string] || [regexp {^'([^']*)'$} $text -> string]} {
        return $string
    }
    if {$text in {true false}} {
        return [expr {$text eq "true"}]
    }
    if {[regexp $number_pattern $text]} {
        return $text
    }
    if {[regexp {^\[.*\]$} $text] || [regexp {^\{.*\}$} $text]} {
        return $text
    }
    error "statistics: $path line $line_number: cannot read the value '$text'"
}

# The strings of a one-line TOML array, or the one string given.
proc statistics::string_list {value} {
    if {![regexp {^\[(.*)\]$} $value -> inner]} {
        return [list $value]
    }
    set strings {}
    foreach {whole string} [regexp -all -inline {"([^"]*)"} $inner] {
        lappend strings $string
    }
    return $strings
}

# Rows and benches of a configuration and of every file that it
# includes, with include paths taken from the project's root.
proc statistics::read_config {root path {seen {}}} {
    set full [file join $root $path]
    if {$full in $seen} {
        error "statistics: $path includes itself"
    }
    lappend seen $full
    set toml [read_toml $full]
    set rows {}
    set benches {}
    if {[dict exists $toml include]} {
        foreach included [string_list [dict get $toml include]] {
            lassign [read_config $root $included $seen] more_rows more_benches
            lappend rows {*}$more_rows
            lappend benches {*}$more_benches
        }
    }
    if {[dict exists $toml spec]} {
        foreach row [dict get $toml spec] {
            foreach key {name figure} {
                if {![dict exists $row $key]} {
                    error "statistics: $path has a spec row without $key"
                }
            }
            lappend rows $row
        }
    }
    if {[dict exists $toml bench]} {
        foreach bench [dict get $toml bench] {
            if {![dict exists $bench name]} {
                error "statistics: $path has a bench without a name"
            }
            lappend benches $bench
        }
    }
    return [list $rows $benches]
}

# Limits that judge a figure, as {names low high}. Rows with samples are
# taken if there are any, else the binding rows. Where several rows
# judge it, the tightest bound of each side is kept.
proc statistics::limits_for {rows figure} {
    set binding {}
    set sampled {}
    foreach row $rows {
        if {![string equal -nocase [dict get $row figure] $figure]} {
            continue
        }
        if {[dict exists $row stretch] && [dict get $row stretch]} {
            continue
        }
        lappend binding $row
        if {[dict exists $row samples]} {
            lappend sampled $row
        }
    }
    if {[llength $sampled] > 0} {
        set binding $sampled
    }
    set names {}
    set low ""
    set high ""
    foreach row $binding {
        lappend names [dict get $row name]
        if {[dict exists $row min]} {
            set value [dict get $row min]
            if {$low eq "" || $value > $low} {
                set low $value
            }
        }
        if {[dict exists $row max]} {
            set value [dict get $row max]
            if {$high eq "" || $value < $high} {
                set high $value
            }
        }
    }
    return [list $names $low $high]
}

#======================================================================
# Run folders
#======================================================================

# Lines 'name = value' of a log, read as signoff reads them: a leading
# plot name (const. or ac1.) is dropped, names are taken in lower case,
# and a name printed again adds a value. A value that is not a number
# is kept as printed, so that the figure fails where it is used.
proc statistics::read_figures {path} {
    variable number_pattern
    set text [read_text $path log]

    set figures [dict create]
    foreach line [split $text "\n"] {
        if {![regexp {^\s*(?:(?:const|[a-z]+\d+)\.)?([A-Za-z_]\w*)\s*=\s*(\S*)(.*)$} \
                $line -> name value rest]} {
            continue
        }
        if {[string trim $rest] eq "bytes."} {
            continue
        }
        regsub {,-?0\.0*e\+00$} $value {} value
        dict lappend figures [string tolower $name] $value
    }
    return $figures
}

# Figures of one run of a bench: command.log for a command, else
# run.log with post.log over it, as a name in both is post's.
proc statistics::run_figures {folder bench} {
    if {[dict exists $bench command]} {
        return [read_figures [file join $folder command.log]]
    }
    set figures [read_figures [file join $folder run.log]]
    if {[dict exists $bench post]} {
        set figures [dict merge $figures [read_figures [file join $folder post.log]]]
    }
    return $figures
}

# Sample folders of a bench at a corner, as {number folder} in order.
proc statistics::sample_folders {run bench corner} {
    set found {}
    foreach folder [glob -nocomplain -type d \
            -directory [file join $run spec $bench] ${corner}_sample_*] {
        if {![regexp {_sample_(\d+)$} $folder -> number]} {
            error "statistics: cannot read the sample number of $folder"
        }
        lappend found [list [scan $number %d] $folder]
    }
    return [lsort -integer -index 0 $found]
}

# Rows of spec/values.csv as {row where value unit netlist}.
proc statistics::read_values {run} {
    variable number_pattern
    set path [file join $run spec values.csv]
    set lines [split [string trimright [read_text $path table] "\n"] "\n"]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "statistics: $path does not start with the header row,where,value,unit,netlist"
    }
    set rows {}
    set line_number 1
    foreach line [lrange $lines 1 end] {
        incr line_number
        if {[catch {csv_fields $line} fields] || [llength $fields] != 5
                || ![regexp $number_pattern [lindex $fields 2]]} {
            error "statistics: $path line $line_number: cannot read '$line'"
        }
        lappend rows $fields
    }
    return $rows
}

# Fields of one CSV line. A quoted field may hold commas, and "" stands
# for a quote inside it.
proc statistics::csv_fields {line} {
    set fields {}
    set field ""
    set quoted 0
    set length [string length $line]
    for {set index 0} {$index < $length} {incr index} {
        set character [string index $line $index]
        if {$quoted} {
            if {$character ne "\""} {
                append field $character
            } elseif {[string index $line $index+1] eq "\""} {
                append field "\""
                incr index
            } else {
                set quoted 0
            }
        } elseif {$character eq "\""} {
            set quoted 1
        } elseif {$character eq ","} {
            lappend fields $field
            set field ""
        } else {
            append field $character
        }
    }
    if {$quoted} {
        error "statistics: unclosed quote in '$line'"
    }
    lappend fields $field
    return $fields
}

# Netlist kinds named in values.csv, in order of first use.
proc statistics::netlist_kinds {values} {
    set kinds {}
    foreach row $values {
        set kind [lindex $row 4]
        if {$kind ni $kinds} {
            lappend kinds $kind
        }
    }
    return $kinds
}

# Command, signoff's own output and exit status from RUN.log, which the
# make target writes as '$ COMMAND', the output and 'exit status N'.
proc statistics::read_run_log {run} {
    set path $run.log
    set lines [split [string trimright [read_text $path log] "\n"] "\n"]
    if {![regexp {^\$ (.+)$} [lindex $lines 0] -> command]} {
        error "statistics: $path does not start with '$ COMMAND'"
    }
    if {![regexp {^exit status (\d+)$} [lindex $lines end] -> status]} {
        error "statistics: $path does not end with 'exit status N', so the run did not finish"
    }
    return [list $command [lrange $lines 1 end-1] $status]
}

#======================================================================
# Mismatch statistics
#======================================================================

# Statistics of every printed value of every figure of one bench over its
# samples, each as {figure index count mean sigma worst_value worst_sample
# lower upper rows low high spread}, where lower and upper are mean -/+ 3
# sigma. Failures are appended to the variable named by failures_name.
proc statistics::bench_statistics {run bench corner rows failures_name} {
    upvar 1 $failures_name failures
    set name [dict get $bench name]
    set samples [sample_folders $run $name $corner]
    if {[llength $samples] < 2} {
        lappend failures "$name: [llength $samples] samples at $corner, statistics need two or more"
        return {}
    }

    # figures of each sample
    set numbers {}
    set tables {}
    foreach sample $samples {
        lassign $sample number folder
        if {[catch {run_figures $folder $bench} figures]} {
            lappend failures "$name sample $number: $figures"
            return {}
        }
        lappend numbers $number
        lappend tables $figures
    }
    set names {}
    foreach figures $tables {
        foreach figure [dict keys $figures] {
            if {$figure ni $names} {
                lappend names $figure
            }
        }
    }
    if {[llength $names] == 0} {
        lappend failures "$name: the samples printed no figure"
        return {}
    }

    set lines {}
    foreach figure $names {
        # every sample must print the figure as often as the first
        set count ""
        set broken 0
        foreach number $numbers figures $tables {
            if {![dict exists $figures $figure]} {
                lappend failures "$name.$figure: sample $number did not print it"
                set broken 1
                break
            }
            set printed [llength [dict get $figures $figure]]
            if {$count eq ""} {
                set count $printed
            } elseif {$printed != $count} {
                lappend failures "$name.$figure: sample $number printed it $printed times,\
                    sample [lindex $numbers 0] $count times"
                set broken 1
                break
            }
        }
        if {$broken} {
            continue
        }
        lassign [limits_for $rows $name.$figure] row_names low high
        for {set index 0} {$index < $count} {incr index} {
            set values {}
            foreach figures $tables {
                lappend values [lindex [dict get $figures $figure] $index]
            }
            if {[catch {
                set average [mean $values]
                set deviation [sigma $values]
                set worst_index [worst $values $low $high]
            } message]} {
                lappend failures "$name.$figure value $index: [string map {"statistics: " ""} $message]"
                continue
            }
            set lower [expr {$average - 3.0 * $deviation}]
            set upper [expr {$average + 3.0 * $deviation}]
            lappend lines [list $figure $index [llength $values] $average $deviation \
                [lindex $values $worst_index] [lindex $numbers $worst_index] \
                $lower $upper [join $row_names ,] $low $high \
                [spread_status $lower $upper $low $high]]
        }
    }

    # Every sample of a row on this bench must be in values.csv. A row with
    # a statistic other than worst gives one value for all its samples.
    if {![catch {read_values $run} values]} {
        foreach row $rows {
            if {![dict exists $row samples]
                    || ![string match -nocase $name.* [dict get $row figure]]
                    || ([dict exists $row statistic] && [dict get $row statistic] ne "worst")} {
                continue
            }
            set row_name [dict get $row name]
            foreach number $numbers {
                set found 0
                foreach entry $values {
                    if {[lindex $entry 0] eq $row_name && [lindex $entry 1] eq "$corner sample $number"} {
                        set found 1
                        break
                    }
                }
                if {!$found} {
                    lappend failures "$row_name: no value from $corner sample $number in values.csv"
                }
            }
        }
    }
    return $lines
}

proc statistics::format_number {value} {
    if {$value eq ""} {
        return "-"
    }
    return [format %.5g $value]
}

proc statistics::format_limits {low high} {
    if {$low eq "" && $high eq ""} {
        return "-"
    }
    return "[expr {$low eq "" ? "" : [format_number $low]}]..[expr {$high eq "" ? "" : [format_number $high]}]"
}

# Lines of a table with its columns padded to their widest cell.
proc statistics::table {header rows} {
    set widths {}
    foreach cell $header {
        lappend widths [string length $cell]
    }
    foreach row $rows {
        set index 0
        foreach cell $row {
            lset widths $index [expr {max([lindex $widths $index], [string length $cell])}]
            incr index
        }
    }
    set lines {}
    foreach row [list $header {*}$rows] {
        set cells {}
        foreach cell $row width $widths {
            lappend cells [format %-*s $width $cell]
        }
        lappend lines [string trimright [join $cells "  "]]
    }
    return $lines
}

#======================================================================
# Records
#======================================================================

proc statistics::commit {root} {
    if {[catch {exec git -C $root rev-parse --short HEAD 2>@1} hash]} {
        return "unknown (git failed)"
    }
    if {[catch {exec git -C $root status --porcelain --untracked-files=no -- . :!doc/runs 2>@1} changes]} {
        return "$hash (work tree state unknown)"
    }
    if {[string trim $changes] ne ""} {
        return "$hash with uncommitted changes"
    }
    return $hash
}

proc statistics::header {name target commands statuses kinds root} {
    set lines [list "$name    generated by `$target`, do not edit" ""]
    lappend lines "Target   $target"
    foreach command $commands status $statuses {
        lappend lines "Command  $command (exit status $status)"
    }
    lappend lines "Date     [clock format [clock seconds] -format %Y-%m-%d]"
    lappend lines "Commit   [commit $root]"
    lappend lines "Netlist  $kinds"
    return $lines
}

# Which cells a run simulated extracted and which as schematics, from
# the netlists that signoff leaves in RUN/netlists: CELL.schematic.spice
# for a schematic, CELL.spice opening with Magic's extraction line for a
# layout. The kit's own cells (folder kit) are not counted. Returns ""
# where no run has that folder.
proc statistics::netlist_files {runs} {
    set extracted {}
    set schematic {}
    set seen 0
    foreach run $runs {
        set folder [file join $run netlists]
        if {![file isdirectory $folder]} {
            continue
        }
        set seen 1
        foreach path [lsort [glob -nocomplain -type f -directory $folder *.spice]] {
            set name [file tail $path]
            if {[regexp {^(.+)\.schematic\.spice$} $name -> cell]} {
                set list schematic
            } elseif {[regexp {^(.+)\.spice$} $name -> cell]
                    && [regexp -nocase {^\*[^\n]*extracted} [read_text $path netlist]]} {
                set list extracted
            } else {
                error "statistics: can't tell whether $path is a schematic or an extraction"
            }
            if {$cell ni [set $list]} {
                lappend $list $cell
            }
        }
    }
    if {!$seen} {
        return ""
    }
    set parts {}
    if {[llength $extracted] > 0} {
        lappend parts "extracted layout (capacitance only): [join $extracted ", "]"
    }
    if {[llength $schematic] > 0} {
        lappend parts "schematic: [join $schematic ", "]"
    }
    return "[join $parts "; "] (the runs' netlists)"
}

# Netlist kinds from the runs' netlists, else from values.csv, or where
# no row gave a value, the netlists that signoff's closing line names.
proc statistics::netlist_text {kinds outputs {runs {}}} {
    set text [netlist_files $runs]
    if {$text ne ""} {
        return $text
    }
    if {[llength $kinds] > 0} {
        return "[join $kinds ", "] (values.csv)"
    }
    set named {}
    foreach output $outputs {
        foreach line $output {
            if {[regexp {^Not a sign-off\. (.+); runs in } $line -> text] && $text ni $named} {
                lappend named $text
            }
        }
    }
    if {[llength $named] == 0} {
        return "unknown, neither values.csv nor signoff's output names it"
    }
    return "[join $named "; "] (signoff output, no row judged these benches)"
}

proc statistics::failure_lines {failures} {
    set lines [list "" "Failures" ""]
    if {[llength $failures] == 0} {
        lappend lines "None."
    }
    foreach failure $failures {
        lappend lines "FAILED  $failure"
    }
    return $lines
}

# Record of a mismatch run: signoff's own output, then the statistics of
# every figure over the samples at the corner.
proc statistics::mismatch_record {root config target corner run} {
    set failures {}
    lassign [read_config $root $config] rows benches
    if {[catch {read_run_log $run} log]} {
        lappend failures $log
        set log [list "" {} ""]
    }
    lassign $log command output status
    if {$status ne "" && $status != 0} {
        lappend failures "signoff sim exited with status $status"
    }
    set kinds {}
    if {[catch {read_values $run} values]} {
        lappend failures $values
    } else {
        set kinds [netlist_kinds $values]
    }

    set table_rows {}
    set ran 0
    foreach bench $benches {
        set name [dict get $bench name]
        if {![file isdirectory [file join $run spec $name]]} {
            continue
        }
        incr ran
        foreach line [bench_statistics $run $bench $corner $rows failures] {
            lassign $line figure index count average deviation worst_value worst_sample \
                lower upper row_names low high spread
            if {$spread eq "outside"} {
                lappend failures "$name.$figure value $index: mean +/- 3 sigma\
                    ([format_number $lower] to [format_number $upper]) outside\
                    [format_limits $low $high] of $row_names"
            }
            lappend table_rows [list $name.$figure $index $count \
                [format_number $average] [format_number $deviation] \
                [format_number $worst_value] $worst_sample \
                [format_number $lower] [format_number $upper] \
                [expr {$row_names eq "" ? "-" : $row_names}] [format_limits $low $high] $spread]
        }
    }
    if {$ran == 0} {
        lappend failures "no bench of $config has a folder under $run/spec"
    }

    set lines [header mismatch.txt $target [list $command] [list $status] \
        [netlist_text $kinds [list $output] [list $run]] $root]
    lappend lines "" "1. Signoff output" ""
    lappend lines {*}$output
    lappend lines "" "2. Statistics over the samples at $corner" ""
    lappend lines "Index counts the values of a figure in the order printed, which is the code\
        for a bench that loops over the codes. Worst is the sample of least margin to the\
        row's limits, or the one farthest from the mean where no row judges the figure."
    lappend lines ""
    lappend lines {*}[table {Figure Index N Mean Sigma Worst Sample Mean-3s Mean+3s Row Limits 3s} \
        $table_rows]
    lappend lines {*}[failure_lines $failures]
    return [list [join $lines "\n"] $failures]
}

# Record of corner runs: signoff's output of each, then every figure of
# every bench at each corner.
proc statistics::crossings_record {root config target runs} {
    set failures {}
    lassign [read_config $root $config] rows benches
    set commands {}
    set statuses {}
    set outputs {}
    set kinds {}
    set corners {}
    set cells [dict create]
    foreach run $runs {
        if {[catch {read_run_log $run} log]} {
            lappend failures $log
            set log [list "" {} ""]
        }
        lassign $log command output status
        lappend commands $command
        lappend statuses $status
        lappend outputs $output
        if {$status ne "" && $status != 0} {
            lappend failures "[file tail $run]: signoff sim exited with status $status"
        }
        if {[catch {read_values $run} values]} {
            lappend failures $values
        } else {
            foreach kind [netlist_kinds $values] {
                if {$kind ni $kinds} {
                    lappend kinds $kind
                }
            }
        }

        # every corner folder of every bench in this run
        set found 0
        foreach bench $benches {
            set name [dict get $bench name]
            foreach folder [lsort [glob -nocomplain -type d -directory [file join $run spec $name] *]] {
                set corner [file tail $folder]
                if {[string match *_sample_* $corner]} {
                    continue
                }
                set found 1
                if {$corner ni $corners} {
                    lappend corners $corner
                }
                if {[catch {run_figures $folder $bench} figures]} {
                    lappend failures "$name at $corner: $figures"
                    dict set cells $name "" $corner failed
                    continue
                }
                dict for {figure values} $figures {
                    if {[catch {require_numbers "$name.$figure at $corner" $values} message]} {
                        lappend failures [string map {"statistics: " ""} $message]
                        dict set cells $name $figure $corner failed
                        continue
                    }
                    if {[llength $values] == 1} {
                        set text [format_number [lindex $values 0]]
                    } else {
                        set sorted [lsort -real $values]
                        set text "[llength $values]: [format_number [lindex $sorted 0]]..[format_number [lindex $sorted end]]"
                    }
                    dict set cells $name $figure $corner $text
                }
            }
        }
        if {!$found} {
            lappend failures "[file tail $run]: no bench folder under $run/spec"
        }
    }

    set table_rows {}
    dict for {name figures} $cells {
        dict for {figure by_corner} $figures {
            set row [list [expr {$figure eq "" ? $name : "$name.$figure"}]]
            foreach corner $corners {
                lappend row [expr {[dict exists $by_corner $corner] ? [dict get $by_corner $corner] : "-"}]
            }
            lappend table_rows $row
        }
    }

    set lines [header crossings.txt $target $commands $statuses \
        [netlist_text $kinds $outputs $runs] $root]
    set section 0
    foreach run $runs output $outputs {
        lappend lines "" "[incr section]. Signoff output, [file tail $run]" ""
        lappend lines {*}$output
    }
    lappend lines "" "[incr section]. Figures at each corner" ""
    lappend lines "A figure printed once gives its value, and one printed more often (once a code)\
        gives its count, least and greatest value."
    lappend lines ""
    lappend lines {*}[table [list Figure {*}$corners] $table_rows]
    lappend lines {*}[failure_lines $failures]
    return [list [join $lines "\n"] $failures]
}

#======================================================================
# Command line
#======================================================================

# Options with a value each, given their defaults, and the words left
# over, as {options words}. An unknown option or one without its value
# fails with the usage.
proc statistics::parse_options {arguments defaults usage} {
    set options $defaults
    set words {}
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments word]
        if {[dict exists $options $word]} {
            if {[llength $arguments] == 0} {
                error $usage
            }
            set arguments [lassign $arguments value]
            dict set options $word $value
        } elseif {[string match -* $word]} {
            error $usage
        } else {
            lappend words $word
        }
    }
    return [list $options $words]
}

proc statistics::main {arguments} {
    set usage "usage: statistics.tcl mismatch|crossings --config FILE --target TEXT ?--corner NAME? ?--root DIR? RUN..."
    set mode [lindex $arguments 0]
    if {$mode ni {mismatch crossings}} {
        error $usage
    }
    lassign [parse_options [lrange $arguments 1 end] \
        [dict create --config "" --target "" --corner tt --root [pwd]] $usage] options runs
    if {[dict get $options --config] eq "" || [dict get $options --target] eq ""
            || [llength $runs] == 0 || ($mode eq "mismatch" && [llength $runs] != 1)} {
        error $usage
    }

    set root [dict get $options --root]
    set config [dict get $options --config]
    set target [dict get $options --target]
    if {$mode eq "mismatch"} {
        lassign [mismatch_record $root $config $target [dict get $options --corner] \
            [lindex $runs 0]] text failures
    } else {
        lassign [crossings_record $root $config $target $runs] text failures
    }
    puts $text
    return [llength $failures]
}

package provide statistics 1.0

if {[info exists ::argv0]
        && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {statistics::main $::argv} result]} {
        puts stderr $result
        exit 2
    }
    exit [expr {$result > 0}]
}
