#======================================================================
# dda.tcl    DDA core drawn from the kit's device generators
#======================================================================

source [file join [file dirname [file normalize [info script]]] draw.tcl]

#----------------------------------------------------------------------
# sizes, as in cells/dda.spice
#----------------------------------------------------------------------
set pair_model     pfet_01v8_lvt
set pair_w         25
set pair_l         8
set pair_fingers   8
set tail_model     pfet_01v8
set tail_w         8
set tail_l         4
set tail_units     6
set tail_stack     1
set mirror_model   nfet_01v8_lvt
set mirror_w       40
set mirror_l       4
set out_model      nfet_01v8
set out_w          5
set out_l          1
set out_fingers    1
set load_model     pfet_01v8
set load_w         8
set load_l         4
set load_units     21
set cc_w           50
set cc_l           50
set rz_l           30

# Gate, drain and source of every finger. A tail is tail_units units
# (T), or with tail_stack 2 as many upper units (U) in series with lower
# ones (W). The dummies (P1, P2, TD, TE, ND) have all three on one net, so
# LVS drops them.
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
    T1  {VBP  s1   VDD}
    T2  {VBP  s2   VDD}
    TD  {VDD  VDD  VDD}
    TE  {s2   s2   s2}
    L   {VBP  OUT  VDD}
    MX  {x    x    SX}
    MY  {x    y    SY}
    ND  {VSS  VSS  VSS}
    N6  {y    OUT  VSS}
}

if {$pair_fingers % 4 != 0} {
    error "pair_fingers = $pair_fingers: the common-centroid rows need a multiple of 4"
}
if {$tail_units % (2 * $tail_stack) != 0} {
    error "tail_units = $tail_units: the common-centroid tail row needs a multiple of [expr {2 * $tail_stack}]"
}
if {$pair_fingers % 8 != 0} {
    error "pair_fingers = $pair_fingers: the interdigitated rows need a multiple of 8"
}
if {$out_w % $out_fingers != 0} {
    error "out_w = $out_w does not split into $out_fingers fingers"
}
if {$mirror_w % 2 != 0} {
    error "mirror_w = $mirror_w does not split into two halves"
}
if {$tail_stack ni {1 2}} {
    error "tail_stack = $tail_stack: a tail unit is one device or two in series"
}
if {$pair_w < 15} {
    error "pair_w = $pair_w: the pair rows need 7.5 um of height for their tracks"
}

#----------------------------------------------------------------------
# rows of fingers
#----------------------------------------------------------------------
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

# A tie leaves the ring's metal1 sideways by 0.6 um (side -1 or 1) and
# lands on the track of the ring's net.
proc ring_tie {net x y side} {
    set xt [expr {$x + $side * 0.6}]
    rect m1 $x [expr {$y - 0.115}] $xt [expr {$y + 0.115}]
    drop $net $y $xt
}

# metal2 hop from the end of a stripe to the ring side beyond it
proc hop {x y_stripe y_ring} {
    via1 $x $y_stripe
    via1 $x $y_ring
    rect m2 [expr {$x - 0.15}] $y_stripe [expr {$x + 0.15}] $y_ring
}

# Row of fingers with shared stripes in a guard ring on ring_net, which
# is strapped in metal1 and tied to the ring net's track on the sides
# listed in ties. Stripes reach the tracks given in heights (net to y),
# and on the ring sides listed in hops (1 top, -1 bottom) the ring net's
# stripes hop onto the ring. A gate leaves its finger from the pad
# nearer its track, in metal1 over its own channel to a track inside the
# ring, or in metal2 across the ring to one outside. A stripe whose net
# has no track here is left to join_rows. Returns each stripe's x and
# net, and keeps the ring's centre lines in ring(cell).
proc fet_row {cell model w l labels x y ring_net heights {ties {-1 1}} {hops {}}} {
    global role ring
    set nf [llength $labels]
    set ring($cell) [generate dda $cell $model [dict create w $w l $l nf $nf] $x $y]
    lassign $ring($cell) ring_x1 ring_y1 ring_x2 ring_y2
    set pitch [expr {$l + 0.29}]
    set pad   [expr {$w / 2.0 + ([string match p* $model] ? 0.32 : 0.275)}]

    set stripes {}
    set j 0
    foreach net [stripe_nets $labels] {
        set xj [expr {$x + ($j - $nf / 2.0) * $pitch}]
        lappend stripes $xj $net
        if {[dict exists $heights $net]} {
            set ys [dict get $heights $net]
            if {abs($ys - $y) > $w / 2.0 - 0.3} {
                error "$cell: track $net at $ys misses the stripes"
            }
            drop $net $ys $xj
        }
        if {$net eq $ring_net} {
            foreach side $hops {
                hop $xj [expr {$y + $side * ($w / 2.0 - 0.3)}] \
                    [expr {$side > 0 ? $ring_y2 : $ring_y1}]
            }
        }
        incr j
    }

    set k 0
    foreach label $labels {
        set gate [lindex $role($label) 0]
        set yg [dict get $heights $gate]
        set xg [expr {$x + ($k - ($nf - 1) / 2.0) * $pitch}]
        set yp [expr {$yg > $y ? $y + $pad : $y - $pad}]
        if {$yg > $ring_y1 && $yg < $ring_y2} {
            rect m1 [expr {$xg - 0.15}] $yp [expr {$xg + 0.15}] $yg
            drop $gate $yg $xg
        } else {
            via1 $xg $yp
            rect m2 [expr {$xg - 0.15}] $yp [expr {$xg + 0.15}] $yg
            touch $gate $yg $xg
        }
        incr k
    }

    foreach side $ties {
        ring_tie $ring_net [expr {$side < 0 ? $ring_x1 : $ring_x2}] \
            [dict get $heights $ring_net] $side
    }
    strap_ring $cell $ring_net {*}$ring($cell)
    return $stripes
}

# Joins the stripes of two rows drawn one above the other, in metal2
# across the ring side that they share, and ties the ring net's stripes
# to that side. y_top is the bottom end of the upper row's stripes,
# y_bottom the top end of the lower row's.
proc join_rows {stripes ring_net y_top y_bottom y_ring} {
    foreach {x net} $stripes {
        via1 $x [expr {$y_top + 0.3}]
        via1 $x [expr {$y_bottom - 0.3}]
        rect m2 [expr {$x - 0.15}] [expr {$y_top + 0.3}] \
                [expr {$x + 0.15}] [expr {$y_bottom - 0.3}]
        if {$net eq $ring_net} {
            via1 $x $y_ring
        }
    }
}

# Strips of high-resistance poly turned to run along x. ends lists the
# left and right net of each strip, top strip first. VSS ends join the
# ring in local interconnect, and the others get a via onto a track at
# the strip's own height. The ring is tied at the height vss_y.
proc res_row {cell l ends x y vss_y} {
    global ring
    set nx [llength $ends]
    set ring($cell) [generate dda $cell res_high_po_0p35 [dict create l $l nx $nx] $x $y 90]
    lassign $ring($cell) ring_x1 ring_y1 ring_x2 ring_y2
    set i 0
    foreach pair $ends {
        set ys [expr {$y - ($i - ($nx - 1) / 2.0) * 0.83}]
        foreach net $pair side {-1 1} {
            if {$net eq "VSS"} {
                rect li [expr {$x + $side * ($l / 2.0 + 2.0)}] [expr {$ys - 0.175}] \
                        [expr {$x + $side * ($ring_x2 - $x + 0.085)}] [expr {$ys + 0.175}]
            } else {
                drop $net $ys [expr {$x + $side * ($l / 2.0 + 1.0)}]
            }
        }
        incr i
    }
    ring_tie VSS $ring_x1 $vss_y -1
    ring_tie VSS $ring_x2 $vss_y 1
    strap_ring $cell VSS {*}$ring($cell)
}

# ring centre line from a row's centre, as the generators draw it
proc half_width {nf l} {
    return [expr {(($nf - 1) * ($l + 0.29) + $l + 0.58) / 2.0 + 0.425}]
}

# Metal1 bars between two horizontal ring sides, at most pitch apart.
# The end bars keep clear of the corner contacts' metal1.
proc bars {x1 x2 y1 y2 {pitch 6.0}} {
    foreach x [spread [expr {$x1 + 0.6}] [expr {$x2 - 0.6}] $pitch] {
        rect m1 [expr {$x - 0.25}] $y1 [expr {$x + 0.25}] $y2
    }
}

load dda

#----------------------------------------------------------------------
# input pairs
#----------------------------------------------------------------------
# Pair 1 sits in two n-wells tied to s1 at the ends of the block and
# pair 2 in one n-well tied to s2 between them, so every side's centroid
# is the block's centre. Within every row each pair is interdigitated by
# drain-sharing finger pairs, ABBA in the outer wells and ABBA BAAB in
# the inner one, and each well has a dummy finger at both ends. A device
# is drawn as two halves, one above the other with the well tap between
# them, because no p-diffusion may lie 15 um or more from an n-tap (LU.3).
set pair_y  0.0
set half_w  [expr {$pair_w / 2.0}]
set row_dy  [expr {$half_w / 2.0 + 0.83}]
set upper_y [expr {$pair_y + $row_dy}]
set lower_y [expr {$pair_y - $row_dy}]

# Gate tracks lie near the gate pads and stripe tracks inside them,
# counted in um from the stripes' ends. The lower row swaps each pair's
# gate tracks and the drain tracks, so that both nets of a pair have the
# same neighbours over the two rows.
set row_h [expr {$half_w / 2.0}]
foreach {net depth} {INN 1.0 INP 1.8 FB 2.6 VCM 3.4 s1 4.4 s2 5.2 x 6.0 y 6.8} {
    dict set upper $net [expr {$upper_y + $row_h - $depth}]
}
foreach {net depth} {INP 1.0 INN 1.8 VCM 2.6 FB 3.4 s1 4.4 s2 5.2 y 6.0 x 6.8} {
    dict set lower $net [expr {$lower_y - $row_h + $depth}]
}

set units [expr {$pair_fingers / 4}]
set outer_left  P1
set outer_right P1
for {set i 0} {$i < $units / 2} {incr i} {
    lappend outer_left  A A B B B B A A
    lappend outer_right B B A A A A B B
}
lappend outer_left  P1
lappend outer_right P1
set inner P2
for {set i 0} {$i < $units / 2} {incr i} {
    lappend inner C C D D D D C C D D C C C C D D
}
lappend inner P2
set outer_x [half_width [llength $outer_left] $pair_l]
set inner_x [half_width [llength $inner] $pair_l]

# The gaps between the wells carry the metal3 jumpers, so that no jumper
# crosses a finger. n-wells on different nets stay 1.27 um apart.
set gap    2.6
set offset [expr {$inner_x + $gap + $outer_x}]
set well_edge [expr {$inner_x + $gap / 2.0}]
foreach {name labels x ring_net} [list \
        inner $inner       0        s2 \
        left  $outer_left  -$offset s1 \
        right $outer_right $offset  s1] {
    set stripes [fet_row pair_${name}_upper $pair_model $half_w $pair_l $labels \
        $x $upper_y $ring_net $upper {-1 1} {1}]
    fet_row pair_${name}_lower $pair_model $half_w $pair_l $labels \
        $x $lower_y $ring_net $lower {-1 1} {-1}
    join_rows $stripes $ring_net [expr {$upper_y - $half_w / 2.0}] \
        [expr {$lower_y + $half_w / 2.0}] $pair_y
}

# Gate tracks above and below, joined beyond the left end. Both tracks
# of a pair run on to the same ring side, so that they are equally long.
set pair_edge [expr {$offset + $outer_x}]
foreach heights [list $upper $lower] {
    foreach {net x} [list INP $pair_edge INN $pair_edge FB $inner_x VCM $inner_x] {
        touch $net [dict get $heights $net] $x
    }
}
set k 0
foreach net {INN INP FB VCM} {
    set xj [expr {-$pair_edge - 1.0 - $k}]
    jumper $net $xj [dict get $upper $net] [dict get $lower $net]
    pin $net [dict get $upper $net] $xj
    incr k
}

# VSS p-tap ring around the pair wells, strapped in metal1 and covered
# by a metal2 ring with a via row on every side
set pring_x1 [expr {-$pair_edge - 5.5}]
set pring_x2 [expr {$pair_edge + 1.5}]
set pring_y1 [expr {$lower_y - $row_dy - 1.5}]
set pring_y2 [expr {$upper_y + $row_dy + 1.5}]
tap_ring $pring_x1 $pring_y1 $pring_x2 $pring_y2
strap_ring pair_ptap VSS $pring_x1 $pring_y1 $pring_x2 $pring_y2 0.8
metal2_ring $pring_x1 $pring_y1 $pring_x2 $pring_y2 0.4 0.7 {0.2}

#----------------------------------------------------------------------
# mirror, stage 2 and compensation
#----------------------------------------------------------------------
# The mirror is split into halves in common centroid (MX MY MY MX), each
# in a cell of its own with the rings shared and a dummy at both ends.
# The tracks of this row keep the 0.83 um pitch of Rz's strips, so that
# Rz ends on them. OUT runs low enough to cross the loads' drains too.
set mirror_half [expr {$mirror_w / 2}]
set m6_w [expr {$out_w / $out_fingers}]
set low_y [expr {$pring_y1 - 1.5 - max($mirror_half, $m6_w) / 2.0 - 0.785}]
set bottom [dict create \
    x    [expr {$low_y + 4.0}] \
    SX   [expr {$low_y + 3.0}] \
    y    [expr {$low_y + 2.075}] \
    VSS  [expr {$low_y + 1.245}] \
    SY   [expr {$low_y + 0.415}] \
    OUT  [expr {$low_y - 2.15}]]

set cell_x [half_width 1 $mirror_l]
set x [expr {-5 * $cell_x}]
foreach label {ND MX MY MY MX ND} name {dummy_left mx_left my_left my_right mx_right dummy_right} \
        ties {-1 {} {} {} {} 1} {
    fet_row mirror_$name $mirror_model $mirror_half $mirror_l $label $x $low_y VSS $bottom $ties
    set mirror_x($name) $x
    set x [expr {$x + 2 * $cell_x}]
}
set mirror_edge [expr {$x - $cell_x}]
pin SX [dict get $bottom SX] $mirror_x(mx_left)
pin SY [dict get $bottom SY] $mirror_x(my_left)

set m6_half [half_width $out_fingers $out_l]
set m6_x [expr {$mirror_edge + 2.0 + $m6_half}]
fet_row stage2 $out_model $m6_w $out_l [lrepeat $out_fingers N6] $m6_x $low_y VSS $bottom

#----------------------------------------------------------------------
# tails and stage-2 loads
#----------------------------------------------------------------------
# Both tails share one common-centroid row with a dummy at each end, in
# an n-well on VDD, and the loads sit in a second n-well. Single units
# repeat B A A B, each group symmetric on its own, so any even count a
# tail keeps the common centroid. The s2 units at the row ends leave s2
# stripes there, so the end dummies are tied to s2, which also adds to
# s2 some of the wiring that s1's second well gives s1. Stacked units go
# in groups of four fingers (U W W U), two units of each level around
# their own s stripe, and the groups of the two tails alternate in pairs.
#
# Both rows share the mirror's row below the pairs, the tails left of the
# mirror under the s1 gap and the loads right of stage 2, so the block
# has no row above the pairs. They hang from the row's top, below the
# mirror's tracks, so that only OUT and VBP cross them.
set tail_ring [expr {max($tail_w, $load_w) / 2.0 + 0.83}]
set row_y [expr {$low_y - 5.8}]
set tail_tracks [dict create \
    s1   [expr {$row_y + 2.49}] \
    s2   [expr {$row_y + 1.66}] \
    m1   [expr {$row_y + 0.83}] \
    m2   $row_y \
    VDD  [expr {$row_y - 0.83}] \
    VBP  [expr {$row_y - $tail_ring - 1.5}]]
set load_tracks [dict create \
    OUT  [dict get $bottom OUT] \
    VDD  $row_y \
    VBP  [dict get $tail_tracks VBP]]

if {$tail_stack == 2} {
    set tails TD
    for {set i 0} {$i < $tail_units / 4} {incr i} {
        lappend tails U1 W1 W1 U1 U2 W2 W2 U2 U2 W2 W2 U2 U1 W1 W1 U1
    }
    lappend tails TD
} else {
    set tails TE
    for {set i 0} {$i < $tail_units / 2} {incr i} {
        lappend tails T2 T1 T1 T2
    }
    lappend tails TE
}
set tail_x [half_width [llength $tails] $tail_l]
set tails_x [expr {-$well_edge}]
if {$tails_x + $tail_x + 2.0 > $mirror_x(dummy_left) - $cell_x} {
    error "tail row reaches the mirror"
}
set load_x [half_width $load_units $load_l]
set loads_x [expr {$m6_x + $m6_half + 2.0 + $load_x}]
set supply_stripes {}
foreach {x net} [fet_row tails $tail_model $tail_w $tail_l $tails $tails_x $row_y VDD $tail_tracks] {
    if {$net eq "VDD"} {
        lappend supply_stripes $x tails [dict get $tail_tracks VDD]
    }
}
foreach {x net} [fet_row loads $load_model $load_w $load_l [lrepeat $load_units L] \
        $loads_x $row_y VDD $load_tracks] {
    if {$net eq "VDD"} {
        lappend supply_stripes $x loads [dict get $load_tracks VDD]
    }
}
pin VBP [dict get $tail_tracks VBP] [expr {$tails_x - $tail_x}]

# Every VDD stripe gets a metal3 strap over its ring, with vias onto both
# ring sides and the VDD track, and a via onto the 3 um metal4 VDD rail
# that runs along the lower half of both rows.
set rail_y2 [expr {$row_y - 1.2}]
set rail_y1 [expr {$rail_y2 - 3.0}]
foreach {x row y_vdd} $supply_stripes {
    lassign $ring($row) x1 y1 x2 y2
    foreach y [list $y1 $y2] {
        via1 $x $y
        via2 $x $y
    }
    via2 $x $y_vdd
    via3 $x [expr {($rail_y1 + $rail_y2) / 2.0}]
    rect m3 [expr {$x - 0.25}] $y1 [expr {$x + 0.25}] $y2
}

# s1 and s2 leave the tail row just beyond its ends, rise in metal4 to
# just below the pair ring and reach the gaps between the wells, where
# metal3 takes them up to the lower row's tracks. Each gap also carries
# a drain jumper down to the mirror, so the two stand 1.1 um apart.
set turn_y [expr {$pring_y1 - 0.7}]
foreach {net side} {s1 -1 s2 1} {
    set x_track [expr {$tails_x + $side * ($tail_x + 1.0)}]
    set x_gap   [expr {$side * ($well_edge + 0.55)}]
    set y_track [dict get $tail_tracks $net]
    touch $net $y_track $x_track
    via2 $x_track $y_track
    via3 $x_track $y_track
    rect m4 [expr {$x_track - 0.25}] $y_track [expr {$x_track + 0.25}] [expr {$turn_y + 0.25}]
    rect m4 $x_track [expr {$turn_y - 0.25}] $x_gap [expr {$turn_y + 0.25}]
    via3 $x_gap $turn_y
    rect m3 [expr {$x_gap - 0.25}] $turn_y [expr {$x_gap + 0.25}] [dict get $lower $net]
    touch $net [dict get $lower $net] $x_gap
    via2 $x_gap [dict get $lower $net]
}

# Cc beside the pairs, level with the pair ring's top, top plate on zc in
# metal4, bottom plate on OUT in metal3. Rz sits left of the plate on the
# y track, with dummy strips on either side, and the zc column drops from
# its end and turns into the plate near its bottom edge. The plate
# reaches past the y track, so the column's via stack stands beside it,
# 1.2 um from the bottom plate (capm.2b) and 1.34 um from the MIM
# (capm.11).
set plate_half [expr {$cc_w / 2.0 + 0.93}]
set cc_x [expr {$pair_edge + 4.0 + $plate_half}]
set cc_y [expr {$pring_y2 + 0.4 - $plate_half}]
set zc_x [expr {$cc_x - $plate_half - 1.6}]
set rz_y [dict get $bottom y]
set rz_x [expr {$zc_x - 1.5 - $rz_l / 2.0 - 2.645}]
res_row rz $rz_l {{VSS VSS} {y zc} {VSS VSS}} $rz_x $rz_y [dict get $bottom VSS]
touch zc $rz_y $zc_x
via2 $zc_x $rz_y
via3 $zc_x $rz_y
generate dda cc cap_mim_m3_1 [dict create w $cc_w l $cc_l] $cc_x $cc_y
set zc_top [expr {$cc_y - $cc_l / 2.0 + 1.0}]
rect m4 [expr {$zc_x - 0.25}] [expr {$rz_y - 0.25}] [expr {$zc_x + 0.25}] $zc_top
rect m4 [expr {min($zc_x, $cc_x) - 0.25}] [expr {$zc_top - 0.5}] [expr {max($zc_x, $cc_x) + 0.25}] $zc_top

# drains down to the mirror through the gaps between the wells
jumper x [expr {-$well_edge + 0.55}] [dict get $lower x] [dict get $bottom x]
jumper y [expr {$well_edge - 0.55}] [dict get $lower y] [dict get $bottom y]

# OUT rises beside Cc from the track of stage 2 and the loads to the
# bottom plate
set plate_edge [expr {$cc_x + $plate_half}]
set out_column [expr {max($plate_edge, $zc_x, $loads_x + $load_x) + 1.5}]
set out_y [dict get $bottom OUT]
touch OUT $out_y $out_column
via2 $out_column $out_y
rect m3 [expr {$out_column - 0.25}] $out_y [expr {$out_column + 0.25}] [expr {$cc_y + 0.25}]
rect m3 [expr {$plate_edge - 0.5}] [expr {$cc_y - 0.25}] $out_column [expr {$cc_y + 0.25}]
pin OUT $out_y $out_column

# The lower rings' top sides join the pair ring's bottom side in metal1.
set low_rings [list \
    [lindex $ring(mirror_dummy_left) 0] [lindex $ring(mirror_dummy_right) 2] \
        [lindex $ring(mirror_dummy_left) 1] [lindex $ring(mirror_dummy_left) 3] \
    [lindex $ring(stage2) 0] [lindex $ring(stage2) 2] \
        [lindex $ring(stage2) 1] [lindex $ring(stage2) 3] \
    [lindex $ring(rz) 0] [lindex $ring(rz) 2] [lindex $ring(rz) 1] [lindex $ring(rz) 3]]
foreach {x1 x2 y1 y2} $low_rings {
    bars $x1 $x2 $y2 $pring_y1
}

#----------------------------------------------------------------------
# substrate ring and rails
#----------------------------------------------------------------------
# The outer p-tap ring carries a metal1 strap, a 2 um metal2 band with a
# via row on every side, and on its bottom side the 3 um metal3 VSS
# rail. The pair ring's top and bottom bands run out to it on both sides.
draw_tracks
select top cell
units microns
lassign [box values] x1 y1 x2 y2
set ring_x1 [expr {$x1 - 1.5}]
set ring_y1 [expr {$y1 - 1.5}]
set ring_x2 [expr {$x2 + 1.5}]
set ring_y2 [expr {$y2 + 1.5}]
tap_ring $ring_x1 $ring_y1 $ring_x2 $ring_y2
strap_ring outer_ptap VSS $ring_x1 $ring_y1 $ring_x2 $ring_y2 1.0
metal2_ring $ring_x1 $ring_y1 $ring_x2 $ring_y2 1.0 0.8 {0.3 -0.3}
rect m3 [expr {$ring_x1 - 1.0}] [expr {$ring_y1 - 1.5}] [expr {$ring_x2 + 1.0}] [expr {$ring_y1 + 1.5}]
via2_row [expr {$ring_x1 - 0.5}] [expr {$ring_y1 - 0.5}] [expr {$ring_x2 + 0.5}] [expr {$ring_y1 - 0.5}]
via2_row [expr {$ring_x1 - 0.5}] [expr {$ring_y1 + 0.5}] [expr {$ring_x2 + 0.5}] [expr {$ring_y1 + 0.5}]
rect m4 [expr {$ring_x1 - 1.0}] $rail_y1 [expr {[lindex $ring(loads) 2] + 1.0}] $rail_y2

foreach y [list $pring_y1 $pring_y2] {
    rect m2 $ring_x1 [expr {$y - 0.4}] $pring_x1 [expr {$y + 0.4}]
    rect m2 $pring_x2 [expr {$y - 0.4}] $ring_x2 [expr {$y + 0.4}]
}

# the lower rings' bottom sides join the outer ring in metal1
foreach {x1 x2 y1 y2} $low_rings {
    bars $x1 $x2 $ring_y1 $y1
}

pin VDD [expr {($rail_y1 + $rail_y2) / 2.0}] [expr {$ring_x1 - 0.5}] metal4
pin VSS $ring_y1 [expr {$ring_x1 - 0.5}] metal3

draw_pins
save dda
gds write dda
quit -noprompt
