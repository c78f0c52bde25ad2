#!/usr/bin/env tclsh
#======================================================================
# dda_layout_record.tcl    wiring balance and ring contacts of the DDA
#======================================================================
# Usage: tclsh scripts/dda_layout_record.tcl --target TEXT ?--root DIR?
#            NETLIST LOG
# NETLIST is the extraction that signoff extract writes, LOG the Magic
# log of the drawing script, which holds a line a strapped ring.

package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] statistics.tcl]

namespace eval dda_layout_record {
    variable nets  {INP INN FB VCM x y s1 s2}
    variable pairs {{INP INN} {FB VCM} {x y} {s1 s2}}
    variable generator scripts/dda_layout_record.tcl
}

#======================================================================
# Wiring capacitance
#======================================================================

# SPICE number with an optional scale suffix, in farads
proc dda_layout_record::farads {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?f?$} \
            $text -> mantissa suffix]} {
        error "dda_layout_record: '$text' is not a capacitance"
    }
    set value [expr {double($mantissa)}]
    if {$suffix ne ""} {
        set value [expr {$value * [dict get $scales [string tolower $suffix]]}]
    }
    return $value
}

# Total capacitance in fF from each net to every other net, over the
# capacitors of the netlist. A capacitor from a net to itself is left out.
proc dda_layout_record::wiring {text} {
    set totals [dict create]
    set count 0
    foreach line [split $text "\n"] {
        set line [string trim $line]
        if {![regexp -nocase {^c} $line]} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] < 4} {
            error "dda_layout_record: capacitor line '$line' has no value"
        }
        lassign $fields name first second value
        set femtofarads [expr {[farads $value] * 1e15}]
        if {$femtofarads < 0} {
            error "dda_layout_record: capacitor $name is negative"
        }
        incr count
        if {$first eq $second} {
            continue
        }
        foreach net [list $first $second] {
            if {![dict exists $totals $net]} {
                dict set totals $net 0.0
            }
            dict set totals $net [expr {[dict get $totals $net] + $femtofarads}]
        }
    }
    if {$count == 0} {
        error "dda_layout_record: the netlist holds no capacitor"
    }
    return $totals
}

# Difference of two capacitances (first minus second) in fF and in % of
# their mean
proc dda_layout_record::imbalance {first second} {
    set mean [expr {($first + $second) / 2.0}]
    if {$mean <= 0} {
        error "dda_layout_record: no capacitance to compare"
    }
    set difference [expr {$first - $second}]
    return [list $difference [expr {100.0 * $difference / $mean}]]
}

#======================================================================
# Ring contacts
#======================================================================

# Longest stretch of a closed ring without a contact, from the contacts'
# places along it. The stretch across the start of the ring counts too.
proc dda_layout_record::longest_gap {perimeter places} {
    if {[llength $places] == 0} {
        error "dda_layout_record: a ring without contacts"
    }
    set sorted [lsort -real $places]
    set longest [expr {$perimeter - [lindex $sorted end] + [lindex $sorted 0]}]
    set previous [lindex $sorted 0]
    foreach place [lrange $sorted 1 end] {
        set longest [expr {max($longest, $place - $previous)}]
        set previous $place
    }
    return $longest
}

# Rings of the drawing log, each a list of name, net, perimeter, contact
# count and longest stretch without a contact
proc dda_layout_record::rings {text} {
    set found {}
    set names {}
    foreach line [split $text "\n"] {
        if {![regexp {^ring\s} $line]} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        lassign $fields word name net perimeter
        set places [lrange $fields 4 end]
        if {[llength $fields] < 5} {
            error "dda_layout_record: ring line '$line' is cut short"
        }
        statistics::require_numbers "ring $name" [list $perimeter {*}$places]
        if {$perimeter <= 0} {
            error "dda_layout_record: ring $name has a perimeter of $perimeter"
        }
        foreach place $places {
            if {$place < 0 || $place >= $perimeter} {
                error "dda_layout_record: ring $name has a contact at $place, off its $perimeter um"
            }
        }
        if {$name in $names} {
            error "dda_layout_record: ring $name is listed twice"
        }
        lappend names $name
        lappend found [list $name $net $perimeter [llength $places] \
            [longest_gap $perimeter $places]]
    }
    if {[llength $found] == 0} {
        error "dda_layout_record: the log lists no ring"
    }
    return $found
}

#======================================================================
# Record
#======================================================================

proc dda_layout_record::record {root target netlist log} {
    variable nets
    variable pairs
    variable generator
    set totals [wiring [statistics::read_text $netlist netlist]]
    set found  [rings [statistics::read_text $log "drawing log"]]
    foreach net $nets {
        if {![dict exists $totals $net]} {
            error "dda_layout_record: the netlist has no capacitance on $net"
        }
    }

    set lines [list "dda_layout.txt    generated by `$target` at commit [statistics::commit $root], do not edit" ""]
    lappend lines "Target     $target"
    lappend lines "Generator  $generator"
    lappend lines "Netlist    $netlist"
    lappend lines "Log        $log"
    lappend lines ""

    lappend lines "Wiring capacitance of each net to every other net"
    lappend lines ""
    lappend lines [format "%-6s %10s" Net C_fF]
    foreach net $nets {
        lappend lines [format "%-6s %10.2f" $net [dict get $totals $net]]
    }
    lappend lines ""

    lappend lines "Imbalance of each pair of nets, first minus second, in % of their mean"
    lappend lines ""
    lappend lines [format "%-8s %10s %10s %12s %8s" Pair First_fF Second_fF Difference_fF Percent]
    foreach pair $pairs {
        lassign $pair first second
        set a [dict get $totals $first]
        set b [dict get $totals $second]
        lassign [imbalance $a $b] difference percent
        lappend lines [format "%-8s %10.2f %10.2f %12.2f %8.2f" \
            $first/$second $a $b $difference $percent]
    }
    lappend lines ""

    lappend lines "Metal1 contacts of each ring and its longest stretch without one"
    lappend lines ""
    lappend lines [format "%-20s %-4s %12s %9s %11s" Ring Net Perimeter_um Contacts Longest_um]
    foreach ring $found {
        lassign $ring name net perimeter count longest
        lappend lines [format "%-20s %-4s %12.2f %9d %11.3f" $name $net $perimeter $count $longest]
    }
    return [join $lines "\n"]
}

#======================================================================
# Command line
#======================================================================

proc dda_layout_record::main {arguments} {
    set usage "usage: dda_layout_record.tcl --target TEXT ?--root DIR? NETLIST LOG"
    lassign [statistics::parse_options $arguments \
        [dict create --target "" --root [pwd]] $usage] options files
    if {[dict get $options --target] eq "" || [llength $files] != 2} {
        error $usage
    }
    puts [record [dict get $options --root] [dict get $options --target] {*}$files]
}

if {[info exists ::argv0]
        && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {dda_layout_record::main $::argv} result]} {
        puts stderr $result
        exit 2
    }
}
