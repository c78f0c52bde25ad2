#======================================================================
# draw.tcl    drawing steps shared by the layout scripts
#======================================================================

#----------------------------------------------------------------------
# shapes and vias
#----------------------------------------------------------------------
proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um \
        [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    paint $layer
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc via1 {x y} {
    square m1   $x $y 0.32
    square m2   $x $y 0.32
    square via1 $x $y 0.26
}

proc via2 {x y} {
    square m2   $x $y 0.38
    square m3   $x $y 0.5
    square via2 $x $y 0.28
}

proc via3 {x y} {
    square m3   $x $y 0.5
    square m4   $x $y 0.5
    square via3 $x $y 0.32
}

# nearest point on the 5 nm grid
proc on_grid {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

# positions from a to b at most pitch apart, both ends included
proc spread {a b pitch} {
    set count [expr {max(1, int(ceil(abs($b - $a) / $pitch - 1e-9)))}]
    set points {}
    for {set k 0} {$k <= $count} {incr k} {
        lappend points [on_grid [expr {$a + ($b - $a) * $k / double($count)}]]
    }
    return $points
}

#----------------------------------------------------------------------
# tracks
#----------------------------------------------------------------------
# A track is a horizontal metal2 run on one net at one height. Every via
# dropped on it widens it, and it is painted once all are placed.
array set track {}

proc touch {net y x} {
    global track
    lappend track([format "%s@%.3f" $net $y]) $x
}

proc drop {net y x} {
    touch $net $y $x
    via1 $x $y
}

# port labels, placed once the tracks are drawn
set pins {}

proc pin {net y x {layer metal2}} {
    global pins
    if {$layer eq "metal2"} {
        touch $net $y $x
    }
    lappend pins [list $net $x $y $layer]
}

proc draw_pins {} {
    global pins
    foreach item $pins {
        lassign $item net x y layer
        box [expr {$x - 0.1}]um [expr {$y - 0.1}]um [expr {$x + 0.1}]um [expr {$y + 0.1}]um
        label $net c $layer
        port make
    }
}

proc draw_tracks {} {
    global track
    set spans {}
    foreach key [lsort [array names track]] {
        lassign [split $key @] net y
        set xs [lsort -real $track($key)]
        set x1 [expr {[lindex $xs 0] - 0.16}]
        set x2 [expr {[lindex $xs end] + 0.16}]
        foreach other $spans {
            lassign $other near y_near x1_near x2_near
            if {$near ne $net && abs($y_near - $y) < 0.6
                    && $x1 < $x2_near + 0.3 && $x1_near < $x2 + 0.3} {
                error "tracks $net and $near collide at y = $y"
            }
        }
        lappend spans [list $net $y $x1 $x2]
        rect m2 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    }
}

# metal3 jumper between two tracks of one net
proc jumper {net x y1 y2} {
    touch $net $y1 $x
    touch $net $y2 $x
    via2 $x $y1
    via2 $x $y2
    rect m3 [expr {$x - 0.25}] $y1 [expr {$x + 0.25}] $y2
}

#----------------------------------------------------------------------
# devices
#----------------------------------------------------------------------
# One generator device in a cell of its own, its origin placed at (x, y)
# in the cell top. Returns the centre lines of its guard ring, which the
# generator keeps in the FIXED_BBOX property and centres on the origin
# (a point for a capacitor, which has no ring).
proc generate {top cell device params x y {orient 0}} {
    load $cell
    box 0 0 0 0
    sky130::sky130_fd_pr__${device}_draw \
        [dict merge [sky130::sky130_fd_pr__${device}_defaults] $params]
    save $cell
    set scale [cif scale out]
    if {[string match cap_* $device]} {
        set fixed {0 0 0 0}
    } elseif {[catch {property FIXED_BBOX} fixed] || [llength $fixed] != 4} {
        error "$cell: no guard ring box"
    }
    lassign $fixed a b c d
    if {$a != -$c || $b != -$d} {
        error "$cell: guard ring not centred on the origin"
    }
    set half_x [on_grid [expr {$c * $scale}]]
    set half_y [on_grid [expr {$d * $scale}]]
    if {$orient == 90 || $orient == 270} {
        lassign [list $half_y $half_x] half_x half_y
    }
    load $top
    box ${x}um ${y}um ${x}um ${y}um
    getcell $cell $orient child 0 0
    return [list [expr {$x - $half_x}] [expr {$y - $half_y}] \
                 [expr {$x + $half_x}] [expr {$y + $half_y}]]
}

#----------------------------------------------------------------------
# rings
#----------------------------------------------------------------------
# p-tap ring on the lines x1, y1, x2, y2, drawn as the generators draw
# theirs. sky130::guard_ring itself would fill the whole inside with
# substrate, over the n-wells of the cells below.
proc tap_ring {x1 y1 x2 y2} {
    foreach {a b c d} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2] {
        rect psd [expr {$a - 0.085}] [expr {$b - 0.085}] [expr {$c + 0.085}] [expr {$d + 0.085}]
        rect li  [expr {$a - 0.085}] [expr {$b - 0.085}] [expr {$c + 0.085}] [expr {$d + 0.085}]
        rect psc [expr {$a + 0.395}] [expr {$b - 0.085}] [expr {$c - 0.395}] [expr {$d + 0.085}]
    }
    foreach {a b c d} [list $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
        rect psd [expr {$a - 0.085}] [expr {$b - 0.085}] [expr {$c + 0.085}] [expr {$d + 0.085}]
        rect li  [expr {$a - 0.085}] [expr {$b - 0.085}] [expr {$c + 0.085}] [expr {$d + 0.085}]
        rect psc [expr {$a - 0.085}] [expr {$b + 0.395}] [expr {$c + 0.085}] [expr {$d - 0.395}]
    }
}

# Metal1 strap over a ring's local interconnect, with an mcon at every
# corner and at most pitch apart along each side. The contacts' places
# along the ring, counted anticlockwise from the lower left corner, go to
# the log as one line a ring for the layout record.
proc strap_ring {name net x1 y1 x2 y2 {width 0.23} {pitch 0.5}} {
    # The corner contacts need 0.06 um of metal1 beyond them in x. The
    # sides in y stop flush, so that no notch is left beside a corner.
    set h [expr {$width / 2.0}]
    set e [expr {max($h, 0.145)}]
    rect m1 [expr {$x1 - $e}] [expr {$y1 - $h}] [expr {$x2 + $e}] [expr {$y1 + $h}]
    rect m1 [expr {$x1 - $e}] [expr {$y2 - $h}] [expr {$x2 + $e}] [expr {$y2 + $h}]
    rect m1 [expr {$x1 - $h}] [expr {$y1 - $h}] [expr {$x1 + $h}] [expr {$y2 + $h}]
    rect m1 [expr {$x2 - $h}] [expr {$y1 - $h}] [expr {$x2 + $h}] [expr {$y2 + $h}]

    set width_x [expr {$x2 - $x1}]
    set height_y [expr {$y2 - $y1}]
    set places {}
    foreach x [lrange [spread $x1 $x2 $pitch] 0 end-1] {
        square mcon $x $y1 0.17
        lappend places [expr {$x - $x1}]
    }
    foreach y [lrange [spread $y1 $y2 $pitch] 0 end-1] {
        square mcon $x2 $y 0.17
        lappend places [expr {$width_x + $y - $y1}]
    }
    foreach x [lrange [spread $x2 $x1 $pitch] 0 end-1] {
        square mcon $x $y2 0.17
        lappend places [expr {$width_x + $height_y + $x2 - $x}]
    }
    foreach y [lrange [spread $y2 $y1 $pitch] 0 end-1] {
        square mcon $x1 $y 0.17
        lappend places [expr {2 * $width_x + $height_y + $y2 - $y}]
    }
    set line [format "ring %s %s %.3f" $name $net [expr {2 * ($width_x + $height_y)}]]
    foreach place $places {
        append line [format " %.3f" $place]
    }
    puts $line
}

# via row along a horizontal or vertical line, at most pitch apart
proc via_row {layer size x1 y1 x2 y2 {pitch 0.8}} {
    if {$y1 == $y2} {
        foreach x [spread $x1 $x2 $pitch] {
            square $layer $x $y1 $size
        }
    } else {
        foreach y [spread $y1 $y2 $pitch] {
            square $layer $x1 $y $size
        }
    }
}

proc via1_row {args} {
    via_row via1 0.26 {*}$args
}

proc via2_row {args} {
    via_row via2 0.28 {*}$args
}

# metal2 ring over a strapped ring, tied to it by via1 rows on every side,
# each row offset across its side by one of offsets
proc metal2_ring {x1 y1 x2 y2 margin inset offsets} {
    foreach {a b c d} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2  $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
        rect m2 [expr {$a - $margin}] [expr {$b - $margin}] [expr {$c + $margin}] [expr {$d + $margin}]
        foreach offset $offsets {
            if {$b == $d} {
                via1_row [expr {$a + $inset}] [expr {$b + $offset}] [expr {$c - $inset}] [expr {$d + $offset}]
            } else {
                via1_row [expr {$a + $offset}] [expr {$b + $inset}] [expr {$c + $offset}] [expr {$d - $inset}]
            }
        }
    }
}
