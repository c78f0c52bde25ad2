#======================================================================
# deck.tcl    deck assembly and runs for command benches
#======================================================================
# Sourced by a command bench once it has set root and benches. The run
# folder comes from SIGNOFF_DIR.

set program [file tail $::argv0]
foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![info exists env($name)]} {
        error "$program: $name is not set, run it through signoff"
    }
}
set folder [file normalize $env(SIGNOFF_DIR)]

# Links a file named in sim_args into the run folder under a lower-case
# name, because ngspice lowers the case of that path.
proc linked {path} {
    set link [file join $::folder [string tolower [file tail $path]]]
    file delete $link
    file link -symbolic $link $path
    return ./[file tail $link]
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Lower-case names of the subcircuits that a netlist defines
proc subckt_names {text} {
    set names {}
    foreach {match name} [regexp -all -inline -line -nocase {^\s*\.subckt\s+(\S+)} $text] {
        lappend names [string tolower $name]
    }
    return $names
}
set provided [subckt_names [read_text $env(SIGNOFF_NETLIST)]]

# The kit's buffer, taken from the kit's own netlist into the run folder
proc kit_buffer {} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "$::program: PDK_ROOT is not set"
    }
    set path [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice \
        sky130_fd_sc_hd.spice]
    set cell {}
    set inside 0
    foreach line [split [read_text $path] "\n"] {
        if {[string match ".subckt sky130_fd_sc_hd__buf_2 *" $line]} {
            set inside 1
        }
        if {$inside} {
            lappend cell $line
            if {[string match ".ends*" $line]} {
                break
            }
        }
    }
    if {![string match ".ends*" [lindex $cell end]]} {
        error "$::program: no whole sky130_fd_sc_hd__buf_2 in $path"
    }
    set copy [file join $::folder kit_buffer.spice]
    set channel [open $copy w]
    puts $channel [join $cell "\n"]
    close $channel
    return $copy
}
set buffer [kit_buffer]

# Lines of a deck with its includes read in. Kit models come from the
# header. A cell file whose subcircuit the netlist from signoff already
# holds is left out, so that netlist is the one simulated.
proc deck_lines {path {top 1}} {
    set text [read_text $path]
    if {!$top} {
        foreach cell [subckt_names $text] {
            if {$cell in $::provided} {
                return {}
            }
        }
    }
    set lines [split $text "\n"]
    if {$top} {
        set lines [lrange $lines 1 end]
    }
    set result {}
    foreach line $lines {
        set line [string map [list {$ROOT} $::root] $line]
        if {[regexp -nocase {^\s*\.include\s+["']?([^"'\s]+)} $line -> name]} {
            lappend result {*}[deck_lines [file join [file dirname $path] $name] 0]
            continue
        }
        if {$top && [regexp -nocase {^\s*\.end\s*$} $line]} {
            continue
        }
        if {[regexp {^(.*sim_args\s*=\s*\[\s*")([^"]+)(".*)$} $line -> head path tail]} {
            set line $head[linked $path]$tail
        }
        lappend result $line
    }
    return $result
}

# Runs one deck and returns its output, which also goes to stdout so
# that signoff reads any ngspice error in it. The header defaults to the
# corner's own.
proc simulate {name deck {extra {}} {header ""}} {
    if {$header eq ""} {
        set header $::env(SIGNOFF_HEADER)
    }
    set path [file join $::folder $name.sp]
    set channel [open $path w]
    puts $channel "EURAMP $name at $::env(SIGNOFF_CORNER)"
    puts $channel ".include \"$header\""
    puts $channel ".include \"$::env(SIGNOFF_NETLIST)\""
    puts $channel ".include \"$::buffer\""
    puts $channel [join [deck_lines [file join $::benches $deck]] "\n"]
    foreach line $extra {
        puts $channel $line
    }
    puts $channel ".end"
    close $channel

    set status [catch {
        exec -ignorestderr stdbuf -oL ngspice -b $path 2>@1
    } output options]
    regsub {\nchild process exited abnormally$} $output {} output
    set channel [open [file join $::folder $name.log] w]
    puts $channel $output
    close $channel
    puts $output
    if {$status} {
        error "$::program: ngspice failed on $name.sp\
            ([lindex [dict get $options -errorcode] end])"
    }
    return $output
}

#======================================================================
# Calibration records
#======================================================================

# Trim code of a cal_chain.sp run, which must print exactly one
proc searched_code {output} {
    set codes [regexp -all -inline -line {^cal_code = (\d+)\s*$} $output]
    if {[llength $codes] != 2} {
        error "$::program: the search printed no single cal_code"
    }
    return [lindex $codes 1]
}

# Corner in Hz of setting's record from calibration.sp (trimmed or
# untrimmed), read against its passband at a tenth of the target
proc setting_corner {record setting} {
    set target [expr {250.0 * ($setting + 1)}]
    set response [measure::read_wrdata [file join $::folder ${record}_$setting]]
    lassign [measure::corner [measure::scale $response] \
        [measure::vector $response response] [expr {$target / 10.0}]] gain corner
    return $corner
}
