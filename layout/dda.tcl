#======================================================================
# dda.tcl    DDA core drawn from the kit's device generators
#======================================================================

#----------------------------------------------------------------------
# sizes, as in cells/dda.spice
#----------------------------------------------------------------------
set pair_model     pfet_01v8
set pair_w         50
set pair_l         4
set pair_fingers   8
set tail_model     pfet_01v8
set tail_w         4
set tail_l         2
set tail_units     8
set mirror_model   nfet_01v8_lvt
set mirror_w       20
set mirror_l       4
set rs_l           78
set out_model      nfet_01v8_lvt
set out_w          60
set out_l          1
set out_fingers    4
set load_model     pfet_01v8
set load_w         4
set load_l         2
set load_units     25
set cc_w           41
set cc_l           41
set rz_l           30

# Gate, drain and source of every finger. A tail is tail_units upper
# units (U) in series with as many lower ones (W). The dummies (P1, P2,
# TD, ND) have all three on one net, so LVS drops them.
array set role {
    A   {INP  y    s1}
    B   {INN  x    s1}
    C   {FB   x    s2}
    D   {VCM  y    s2}
    P1  {s1   s1   s1}
    P2  {s2   s2   s2}
    U1  {VBP  m1   VDD}
    W1  {VBP  s1   m1}
    U2  {VBP  m2   VDD}
    W2  {VBP  s2   m2}
    TD  {VDD  VDD  VDD}
    L   {VBP  OUT  VDD}
    MX  {x    x    dx}
    MY  {x    y    dy}
    ND  {VSS  VSS  VSS}
    N6  {y    OUT  VSS}
}

foreach {name count} [list pair_fingers $pair_fingers tail_units $tail_units] {
    if {$count % 4 != 0} {
        error "$name = $count: the common-centroid rows need a multiple of 4"
    }
}
if {$out_w % $out_fingers != 0} {
    error "out_w = $out_w does not split into $out_fingers fingers"
}

#----------------------------------------------------------------------
# drawing helpers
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

proc mcon {x y} {
    square li   $x $y 0.33
    square m1   $x $y 0.33
    square mcon $x $y 0.17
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

# port label on a track, placed once the tracks are drawn
set pins {}

proc pin {net y x} {
    global pins
    touch $net $y $x
    lappend pins [list $net $x $y]
}

proc draw_pins {} {
    global pins
    foreach item $pins {
        lassign $item net x y
        box [expr {$x - 0.1}]um [expr {$y - 0.1}]um [expr {$x + 0.1}]um [expr {$y + 0.1}]um
        label $net c metal2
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
# One generator device in a cell of its own, its origin placed at (x, y).
# A row of fingers puts its stripes l + 0.29 um apart, its gate pads
# 0.32 um (pfet) or 0.275 um (nfet) beyond the channel, and its ring
# 0.57 um outside the last stripe.
proc generate {cell device params x y {orient 0}} {
    load $cell
    box 0 0 0 0
    sky130::sky130_fd_pr__${device}_draw \
        [dict merge [sky130::sky130_fd_pr__${device}_defaults] $params]
    save $cell
    load dda
    box ${x}um ${y}um ${x}um ${y}um
    getcell $cell $orient child 0 0
}

# nets of the diffusion stripes that a row of fingers shares
proc stripe_nets {labels} {
    global role
    set nets [list [lindex $role([lindex $labels 0]) 2]]
    foreach label $labels {
        lassign $role($label) gate drain source
        set left [lindex $nets end]
        if {$left eq $source} {
            lappend nets $drain
        } elseif {$left eq $drain} {
            lappend nets $source
        } else {
            error "finger $label cannot share a stripe on $left"
        }
    }
    return $nets
}

# A guard ring's side carries contacts along its whole length, so the
# tie leaves the ring in local interconnect and takes its mcon 0.6 um to
# one side (side -1 or 1).
proc ring_tie {net x y side} {
    set xt [expr {$x + $side * 0.6}]
    rect li $x [expr {$y - 0.085}] $xt [expr {$y + 0.085}]
    mcon $xt $y
    drop $net $y $xt
}

# Row of fingers with shared stripes in a guard ring tied to ring_net on
# the sides listed in ties. Stripes and gates reach the tracks given in
# heights (net to y). A gate leaves its finger from the pad nearer its
# track, and a stripe whose net has no track here is left to join_rows.
# Returns the stripes' x.
proc fet_row {cell model w l labels x y ring_net heights {ties {-1 1}}} {
    global role
    set nf [llength $labels]
    generate $cell $model [dict create w $w l $l nf $nf] $x $y
    set pitch  [expr {$l + 0.29}]
    set pad    [expr {$w / 2.0 + ([string match p* $model] ? 0.32 : 0.275)}]
    set ring_x [expr {(($nf - 1) * $pitch + $l + 0.58) / 2.0 + 0.425}]

    set xs {}
    set j 0
    foreach net [stripe_nets $labels] {
        set xj [expr {$x + ($j - $nf / 2.0) * $pitch}]
        lappend xs $xj
        if {[dict exists $heights $net]} {
            set ys [dict get $heights $net]
            if {abs($ys - $y) > $w / 2.0 - 0.3} {
                error "$cell: track $net at $ys misses the stripes"
            }
            drop $net $ys $xj
        }
        incr j
    }

    set k 0
    foreach label $labels {
        set gate [lindex $role($label) 0]
        set yg [dict get $heights $gate]
        set xg [expr {$x + ($k - ($nf - 1) / 2.0) * $pitch}]
        set yp [expr {$yg > $y ? $y + $pad : $y - $pad}]
        rect m1 [expr {$xg - 0.15}] $yp [expr {$xg + 0.15}] $yg
        drop $gate $yg $xg
        incr k
    }

    foreach side $ties {
        ring_tie $ring_net [expr {$x + $side * $ring_x}] [dict get $heights $ring_net] $side
    }
    return $xs
}

# Joins the stripes of two rows drawn one above the other, in metal2
# across the ring side that they share. y_top is the bottom end of the
# upper row's stripes, y_bottom the top end of the lower row's.
proc join_rows {xs y_top y_bottom} {
    foreach x $xs {
        via1 $x [expr {$y_top + 0.3}]
        via1 $x [expr {$y_bottom - 0.3}]
        rect m2 [expr {$x - 0.15}] [expr {$y_top + 0.3}] \
                [expr {$x + 0.15}] [expr {$y_bottom - 0.3}]
    }
}

# Strips of high-resistance poly turned to run along x. ends lists the
# left and right net of each strip, top strip first. VSS ends join the
# ring in local interconnect, and the others get a via onto a track at
# the strip's own height. The ring is tied at the height vss_y.
proc res_row {cell l ends x y vss_y} {
    set nx [llength $ends]
    generate $cell res_high_po_0p35 [dict create l $l nx $nx] $x $y 90
    set ring_x [expr {$l / 2.0 + 2.645}]
    set i 0
    foreach pair $ends {
        set ys [expr {$y - ($i - ($nx - 1) / 2.0) * 0.83}]
        foreach net $pair side {-1 1} {
            if {$net eq "VSS"} {
                rect li [expr {$x + $side * ($l / 2.0 + 2.0)}] [expr {$ys - 0.175}] \
                        [expr {$x + $side * ($ring_x + 0.085)}] [expr {$ys + 0.175}]
            } else {
                drop $net $ys [expr {$x + $side * ($l / 2.0 + 1.0)}]
            }
        }
        incr i
    }
    ring_tie VSS [expr {$x - $ring_x}] $vss_y -1
    ring_tie VSS [expr {$x + $ring_x}] $vss_y 1
    return $ring_x
}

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

# ring centre line from a row's centre, as the generators draw it
proc half_width {nf l} {
    return [expr {(($nf - 1) * ($l + 0.29) + $l + 0.58) / 2.0 + 0.425}]
}

load dda

#----------------------------------------------------------------------
# input pairs
#----------------------------------------------------------------------
# Pair 1 sits in two n-wells tied to s1 at the ends of the row and pair 2
# in one n-well tied to s2 between them, so every side's centroid is the
# row's centre. Each well has a dummy finger at both ends. A device is
# drawn as two halves, one above the other with the well tap between
# them, because no p-diffusion may lie 15 um or more from an n-tap (LU.3).
set pair_y  0.0
set half_w  [expr {$pair_w / 2.0}]
set row_dy  [expr {$half_w / 2.0 + 0.83}]
set upper_y [expr {$pair_y + $row_dy}]
set lower_y [expr {$pair_y - $row_dy}]
set upper [dict create \
    s1   [expr {$upper_y + 6}] \
    s2   [expr {$upper_y + 3}] \
    x    [expr {$upper_y - 3}] \
    INN  [expr {$upper_y + $row_dy + 1.5}] \
    INP  [expr {$upper_y + $row_dy + 2.5}] \
    FB   [expr {$upper_y + $row_dy + 3.5}] \
    VCM  [expr {$upper_y + $row_dy + 4.5}]]
set lower [dict create \
    y    [expr {$lower_y + 3}] \
    s2   [expr {$lower_y - 3}] \
    s1   [expr {$lower_y - 6}] \
    INN  [expr {$lower_y - $row_dy - 1.5}] \
    INP  [expr {$lower_y - $row_dy - 2.5}] \
    FB   [expr {$lower_y - $row_dy - 3.5}] \
    VCM  [expr {$lower_y - $row_dy - 4.5}]]

set half  [expr {$pair_fingers / 2}]
set outer [concat P1 [lrepeat $half A] [lrepeat $half B] P1]
set inner [concat P2 [lrepeat $half C] [lrepeat $pair_fingers D] [lrepeat $half C] P2]
set outer_x [half_width [llength $outer] $pair_l]
set inner_x [half_width [llength $inner] $pair_l]

# n-wells on different nets stay 1.27 um apart
set offset [expr {$inner_x + 2.0 + $outer_x}]
foreach {name labels x ring} [list \
        inner $inner           0         s2 \
        left  $outer           -$offset  s1 \
        right [lreverse $outer] $offset  s1] {
    set xs [fet_row pair_${name}_upper $pair_model $half_w $pair_l $labels $x $upper_y $ring $upper]
    fet_row pair_${name}_lower $pair_model $half_w $pair_l $labels $x $lower_y $ring $lower
    join_rows $xs [expr {$upper_y - $half_w / 2.0}] [expr {$lower_y + $half_w / 2.0}]
}

# gate tracks above and below, joined beyond the left end
set pair_edge [expr {$offset + $outer_x}]
set k 0
foreach net {INN INP FB VCM} {
    set xj [expr {-$pair_edge - 1.0 - $k}]
    jumper $net $xj [dict get $upper $net] [dict get $lower $net]
    pin $net [dict get $upper $net] $xj
    incr k
}

#----------------------------------------------------------------------
# tails and stage-2 loads
#----------------------------------------------------------------------
# Both tails share one common-centroid row with a dummy at each end, in
# an n-well on VDD, and the loads sit in a second n-well beside them.
# A group of four fingers (U W W U) holds two units of each level around
# its own s stripe, and the groups of the two tails alternate in pairs.
set tail_y [expr {$upper_y + $row_dy + 4.5 + 2.0 + $tail_w / 2.0 + 0.83}]
set top [dict create \
    s1   [expr {$tail_y + 1.66}] \
    m1   [expr {$tail_y + 0.83}] \
    OUT  [expr {$tail_y + 0.83}] \
    VDD  $tail_y \
    m2   [expr {$tail_y - 0.83}] \
    s2   [expr {$tail_y - 1.66}] \
    VBP  [expr {$tail_y + $tail_w / 2.0 + 0.83 + 1.5}]]

set tails TD
for {set i 0} {$i < $tail_units / 4} {incr i} {
    lappend tails U1 W1 W1 U1 U2 W2 W2 U2 U2 W2 W2 U2 U1 W1 W1 U1
}
lappend tails TD
set tail_x [half_width [llength $tails] $tail_l]
set load_x [half_width $load_units $load_l]
fet_row tails $tail_model $tail_w $tail_l $tails 0 $tail_y VDD $top
set loads_x [expr {$tail_x + 2.0 + $load_x}]
fet_row loads $load_model $load_w $load_l [lrepeat $load_units L] $loads_x $tail_y VDD $top

jumper s1 -10 [dict get $top s1] [dict get $upper s1]
jumper s2  10 [dict get $top s2] [dict get $upper s2]
pin VBP [dict get $top VBP] [expr {-$tail_x}]
pin VDD $tail_y [expr {-$tail_x}]

#----------------------------------------------------------------------
# mirror, its degeneration, stage 2 and compensation
#----------------------------------------------------------------------
# The tracks of this row keep the 0.83 um pitch of the resistor strips,
# so that R_s and Rz end on them.
set low_y [expr {$lower_y - $row_dy - 4.5 - 2.0 - $mirror_w / 2.0 - 0.785}]
set bottom [dict create \
    x    [expr {$low_y + 6}] \
    y    [expr {$low_y + 2.075}] \
    VSS  [expr {$low_y + 1.245}] \
    dx   [expr {$low_y + 0.415}] \
    dy   [expr {$low_y - 0.415}] \
    OUT  [expr {$low_y - 4}]]

# R_s strips sit on the VSS, dx and dy tracks, next to the mirror
set rs_x [expr {-$pair_edge + $rs_l / 2.0 + 2.645}]
set rs_ring [res_row rs $rs_l {{VSS VSS} {VSS dx} {VSS dy} {VSS VSS}} $rs_x $low_y [dict get $bottom VSS]]

# mirror devices in cells of their own, rings shared, dummies at the ends
set cell_x [half_width 1 $mirror_l]
set x [expr {$rs_x + $rs_ring + 2.0 + $cell_x}]
foreach label {ND MX MY ND} name {dummy_left mx my dummy_right} ties {-1 {} {} 1} {
    fet_row mirror_$name $mirror_model $mirror_w $mirror_l $label $x $low_y VSS $bottom $ties
    set mirror_x($name) $x
    set x [expr {$x + 2 * $cell_x}]
}
set mirror_edge [expr {$x - $cell_x}]

set m6_half [half_width $out_fingers $out_l]
set m6_x [expr {$mirror_edge + 2.0 + $m6_half}]
fet_row stage2 $out_model [expr {$out_w / $out_fingers}] $out_l [lrepeat $out_fingers N6] $m6_x $low_y VSS $bottom

# Rz on the y track, with dummy strips on either side
set rz_y [dict get $bottom y]
set rz_x [expr {$m6_x + $m6_half + 2.0 + $rz_l / 2.0 + 2.645}]
set rz_ring [res_row rz $rz_l {{VSS VSS} {y zc} {VSS VSS}} $rz_x $rz_y [dict get $bottom VSS]]

# drains down to the mirror, beside the gate stubs of its two devices
jumper x [expr {$mirror_x(mx) + 1.0}] [dict get $upper x] [dict get $bottom x]
jumper y [expr {$mirror_x(my) + 1.0}] [dict get $lower y] [dict get $bottom y]

# Cc beside the pairs, top plate on zc in metal4, bottom plate on OUT in
# metal3. The zc column rises from the end of Rz into the top plate, and
# its via stack keeps 1.34 um from the MIM (capm.11).
set zc_x [expr {$rz_x + $rz_ring + 1.5}]
touch zc $rz_y $zc_x
via2 $zc_x $rz_y
via3 $zc_x $rz_y
set plate_half [expr {$cc_w / 2.0 + 0.93}]
set cc_x [expr {max($pair_edge + 3.0 + $plate_half, $zc_x - $cc_w / 2.0 + 1.2)}]
set cc_y $pair_y
generate cc cap_mim_m3_1 [dict create w $cc_w l $cc_l] $cc_x $cc_y
set zc_top [expr {$cc_y - $cc_l / 2.0 + 1.0}]
rect m4 [expr {$zc_x - 0.25}] [expr {$rz_y - 0.25}] [expr {$zc_x + 0.25}] $zc_top
rect m4 [expr {min($zc_x, $cc_x) - 0.25}] [expr {$zc_top - 0.5}] [expr {max($zc_x, $cc_x) + 0.25}] $zc_top

# OUT runs down beside Cc, from the loads to stage 2 and the bottom plate
set plate_edge [expr {$cc_x + $plate_half}]
set out_column [expr {max($plate_edge, $zc_x, $loads_x + $load_x) + 1.5}]
set out_y [dict get $bottom OUT]
jumper OUT $out_column [dict get $top OUT] $out_y
rect m3 [expr {$plate_edge - 0.5}] [expr {$cc_y - 0.25}] $out_column [expr {$cc_y + 0.25}]
pin OUT $out_y $out_column

#----------------------------------------------------------------------
# substrate ring
#----------------------------------------------------------------------
select top cell
units microns
lassign [box values] x1 y1 x2 y2
tap_ring [expr {$x1 - 1.5}] [expr {$y1 - 1.5}] [expr {$x2 + 1.5}] [expr {$y2 + 1.5}]
ring_tie VSS [expr {$x1 - 1.5}] [dict get $bottom VSS] 1
pin VSS [dict get $bottom VSS] [expr {$x1 - 0.9}]

draw_tracks
draw_pins
save dda
gds write dda
quit -noprompt
