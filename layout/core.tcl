# lo4band core layout
#
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/core.tcl
# It reads the sizes in $CORE_SIZES (default build/lo4band/sizes.tcl) and
# writes lo4band_core.gds and .mag into $CORE_OUT (default build/lo4band/layout).

source [file join [file dirname [info script]] draw.tcl]

set sizes_file build/lo4band/sizes.tcl
if {[info exists env(CORE_SIZES)]} {set sizes_file $env(CORE_SIZES)}
set out_dir build/lo4band/layout
if {[info exists env(CORE_OUT)]} {set out_dir $env(CORE_OUT)}

# Read the sizes
set keys {nmos_fingers nmos_finger_w nmos_l pmos_fingers pmos_finger_w pmos_l
          tail_fingers ref_fingers mirror_finger_w mirror_l}
dict for {key value} [draw::read_sizes core.tcl $sizes_file [lmap key $keys {string cat core_ $key}]] {
    set [string range $key 5 end] $value
}

# Check the finger counts
if {$nmos_fingers % 4 || $pmos_fingers % 4} {
    puts stderr "core.tcl: pair fingers must be a multiple of 4 for the A B B A pattern"
    exit 1
}
if {$tail_fingers % 4 || $ref_fingers % 4} {
    puts stderr "core.tcl: tail and reference fingers must be multiples of 4 over two rows"
    exit 1
}

# Refuse a tail that cannot sit evenly on both sides of the reference
if {$tail_fingers % 8} {
    puts stderr "core.tcl: tail fingers must be a multiple of 8, so that half the tail's units sit on each side of the reference"
    exit 1
}

drc off
units internal
snap internal
load lo4band_core -force
select top cell
erase *

set ring_width 0.6
set ring_gap 1.0
set bar_clearance 0.6
set bar_reach 0.71
set spine_width 2.0

# Pair row
#
# Units A belong to the device whose drain is outp (MN1, MP1), units B to
# the one whose drain is outn. A gates are tied above the row and go to
# outn, B gates below and go to outp.
proc pair_row {gate diff contact x y w l fingers} {
    return [draw::mos_row gate $gate diff $diff contact $contact x $x y $y w $w l $l \
        units [draw::abba $fingers A B] top A bottom B \
        buses [list {A 0.1 1.5} {S 1.8 3.2} {B 3.5 4.9}]]
}

# Row lengths
set nmos_pitch [expr {$nmos_l + 0.29}]
set pmos_pitch [expr {$pmos_l + 0.29}]
set mirror_pitch [expr {$mirror_l + 0.29}]
set nmos_length [expr {2 * $nmos_fingers * $nmos_pitch}]
set pmos_length [expr {2 * $pmos_fingers * $pmos_pitch}]
set mirror_units [expr {($tail_fingers + $ref_fingers) / 4}]
set mirror_length [expr {2 * $mirror_units * $mirror_pitch}]
set axis [expr {max($nmos_length, $pmos_length, $mirror_length) / 2.0}]

# NMOS pair
set nmos [pair_row nfetlvt ndiff ndc [expr {$axis - $nmos_length / 2.0}] 0.0 $nmos_finger_w $nmos_l $nmos_fingers]
lassign [dict get $nmos diff] nx1 ny1 nx2 ny2
set nmos_inner_left [expr {$nx1 - $ring_gap}]
set nmos_inner [list $nmos_inner_left [expr {$ny1 - $bar_reach - $bar_clearance}] \
    [expr {$nx2 + $ring_gap}] [expr {$ny2 + $bar_reach + $bar_clearance}]]
set nmos_ring [draw::ring psd psc {*}$nmos_inner $ring_width]

# PMOS pair in its own n-well, tied to the common source
set pmos_y [expr {[lindex $nmos_ring 3] + 1.5 + 0.4 + $ring_width + $bar_clearance + $bar_reach}]
set pmos [pair_row pfetlvt pdiff pdc [expr {$axis - $pmos_length / 2.0}] $pmos_y $pmos_finger_w $pmos_l $pmos_fingers]
lassign [dict get $pmos diff] px1 py1 px2 py2
set pmos_inner [list [expr {$px1 - $ring_gap}] [expr {$py1 - $bar_reach - $bar_clearance}] \
    [expr {$px2 + $ring_gap}] [expr {$py2 + $bar_reach + $bar_clearance}]]
set pmos_ring [draw::ring nsd nsc {*}$pmos_inner $ring_width]
lassign $pmos_ring wx1 wy1 wx2 wy2
draw::rect nwell [expr {$wx1 - 0.4}] [expr {$wy1 - 0.4}] [expr {$wx2 + 0.4}] [expr {$wy2 + 0.4}]

# Tail mirror rows
#
# Each row holds half the tail fingers with the reference unit of that row
# in its middle, so the reference sits at the array's centroid.
set side_units [expr {($mirror_units - $ref_fingers / 4) / 2}]
set mirror_owners [concat [lrepeat $side_units T] [lrepeat [expr {$ref_fingers / 4}] R] [lrepeat $side_units T]]
set half_w [expr {$mirror_finger_w / 2.0}]
set mirror_buses [list [list S 0.5 [expr {$half_w - 0.5}]] [list T [expr {$half_w + 0.5}] [expr {$mirror_finger_w - 0.5}]]]
set mirror_x [expr {$axis - $mirror_length / 2.0}]
set row_a_y [expr {$wy2 + 0.4 + 2.0 + 0.4 + $ring_width + $bar_clearance + $bar_reach}]
set row_b_y [expr {$row_a_y + $mirror_finger_w + 2 * ($bar_reach + $bar_clearance) + $ring_width}]
set rows {}
foreach y [list $row_a_y $row_b_y] {
    lappend rows [draw::mos_row gate pfet diff pdiff contact pdc x $mirror_x y $y \
        w $mirror_finger_w l $mirror_l units $mirror_owners top {T R} bottom {T R} \
        buses $mirror_buses diode R]
}
lassign [dict get [lindex $rows 0] diff] mx1 my1 mx2 my2
lassign [dict get [lindex $rows 1] diff] - - - my4
set mirror_inner [list [expr {$mx1 - $ring_gap}] [expr {$my1 - $bar_reach - $bar_clearance}] \
    [expr {$mx2 + $ring_gap}] [expr {$my4 + $bar_reach + $bar_clearance}]]
set mirror_ring [draw::ring nsd nsc {*}$mirror_inner $ring_width]
set strap_y1 [expr {$my2 + $bar_reach + $bar_clearance}]
draw::tap_strip nsd nsc [lindex $mirror_inner 0] [lindex $mirror_inner 2] $strap_y1 [expr {$strap_y1 + $ring_width}]
lassign $mirror_ring vx1 vy1 vx2 vy2
draw::rect nwell [expr {$vx1 - 0.4}] [expr {$vy1 - 0.4}] [expr {$vx2 + 0.4}] [expr {$vy2 + 0.4}]

# Ring ties on the source buses
#
# Ties the NMOS sources to the p-tap ring (vss), the PMOS pair's sources to
# its n-tap ring (tail) and the mirror sources to their ring (vdd).
proc tie_bus {row tag ring} {
    lassign [dict get $row diff] x1 - x2 -
    lassign [dict get $row buses $tag] y1 y2
    lassign $ring rx1 - rx2 -
    draw::rect metal2 [expr {$rx1 + 0.05}] $y1 [expr {$rx2 - 0.05}] $y2
    draw::via1 [expr {$rx1 + 0.1}] [expr {$y1 + 0.1}] [expr {$rx1 + 0.5}] [expr {$y2 - 0.1}]
    draw::via1 [expr {$rx2 - 0.5}] [expr {$y1 + 0.1}] [expr {$rx2 - 0.1}] [expr {$y2 - 0.1}]
}
tie_bus $nmos S $nmos_ring
tie_bus $pmos S $pmos_ring
foreach row $rows {tie_bus $row S $mirror_ring}

# Tank spines
set left_x2 [expr {min([lindex $nmos_ring 0], [lindex $pmos_ring 0]) - 1.0}]
set left_x1 [expr {$left_x2 - $spine_width}]
set right_x1 [expr {max([lindex $nmos_ring 2], [lindex $pmos_ring 2]) + 1.0}]
set right_x2 [expr {$right_x1 + $spine_width}]

# Join a met2 run to a spine
proc to_spine {x_from y1 y2 spine_x1 spine_x2} {
    draw::rect metal2 [expr {min($x_from, $spine_x1)}] $y1 [expr {max($x_from, $spine_x2)}] $y2
    draw::via2 [expr {$spine_x1 + 0.3}] [expr {$y1 + 0.04}] [expr {$spine_x2 - 0.3}] [expr {$y2 - 0.04}]
}

# Join a gate bar to a spine
proc bar_to_spine {row side spine_x1 spine_x2} {
    lassign [dict get $row bars $side] bx1 by1 bx2 by2
    set cy1 [expr {$by1 + 0.1}]
    set cy2 [expr {$by2 - 0.1}]
    if {$spine_x2 < $bx1} {
        draw::via1 [expr {$bx1 + 0.03}] $cy1 [expr {$bx1 + 0.6}] $cy2
        to_spine [expr {$bx1 + 0.6}] [expr {$cy1 - 0.03}] [expr {$cy2 + 0.03}] $spine_x1 $spine_x2
    } else {
        draw::via1 [expr {$bx2 - 0.6}] $cy1 [expr {$bx2 - 0.03}] $cy2
        to_spine [expr {$bx2 - 0.6}] [expr {$cy1 - 0.03}] [expr {$cy2 + 0.03}] $spine_x1 $spine_x2
    }
}

set spine_bottom [expr {[lindex [dict get $nmos bars bottom] 1] - 0.2}]
set spine_top [expr {[lindex [dict get $pmos bars top] 3] + 0.2}]
foreach row [list $nmos $pmos] {
    lassign [dict get $row diff] x1 - x2 -
    lassign [dict get $row buses A] y1 y2
    to_spine [expr {$x1 + 0.015}] $y1 $y2 $left_x1 $left_x2
    lassign [dict get $row buses B] y1 y2
    to_spine [expr {$x2 - 0.015}] $y1 $y2 $right_x1 $right_x2
    bar_to_spine $row bottom $left_x1 $left_x2
    bar_to_spine $row top $right_x1 $right_x2
}
draw::rect metal3 $left_x1 $spine_bottom $left_x2 [expr {[lindex [dict get $pmos buses A] 1] + 0.1}]
draw::rect metal3 $right_x1 $spine_bottom $right_x2 $spine_top

# Tail spine from the mirror drains to the PMOS ring
lassign $pmos_ring rx1 ry1 rx2 ry2
set tail_x1 [expr {$rx1 + 0.05}]
set tail_x2 [expr {$tail_x1 + $spine_width}]
draw::via1 [expr {$tail_x1 + 0.1}] [expr {$ry2 - $ring_width + 0.1}] [expr {$tail_x2 - 0.1}] [expr {$ry2 - 0.1}]
draw::via2 [expr {$tail_x1 + 0.1}] [expr {$ry2 - $ring_width + 0.1}] [expr {$tail_x2 - 0.1}] [expr {$ry2 - 0.1}]
foreach row $rows {
    lassign [dict get $row buses T] y1 y2
    draw::via2 [expr {$tail_x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$tail_x2 - 0.1}] [expr {$y2 - 0.1}]
}
lassign [dict get [lindex $rows 1] buses T] - tail_top
draw::rect metal3 $tail_x1 [expr {$ry2 - $ring_width}] $tail_x2 [expr {$tail_top + 0.1}]

# Bias spine over the mirror gate bars
set bias_x2 [expr {$mx2 - 2.0}]
set bias_x1 [expr {$bias_x2 - $spine_width}]
foreach row $rows {
    foreach side {top bottom} {
        lassign [dict get $row bars $side] - by1 - by2
        draw::via1 [expr {$bias_x1 + 0.1}] [expr {$by1 + 0.1}] [expr {$bias_x2 - 0.1}] [expr {$by2 - 0.1}]
        draw::via2 [expr {$bias_x1 + 0.1}] [expr {$by1 + 0.1}] [expr {$bias_x2 - 0.1}] [expr {$by2 - 0.1}]
    }
}
set bias_bottom [expr {[lindex [dict get [lindex $rows 0] bars bottom] 1] - 0.1}]
set bias_top [expr {$vy2 + 1.0}]
draw::rect metal3 $bias_x1 $bias_bottom $bias_x2 $bias_top

# Ports
#
# Labels sit on plain metal, clear of vias and contacts, so that Magic
# attaches each to its metal layer.
lassign $nmos_ring sx1 sy1 sx2 sy2
draw::pin vdd metal1 [expr {$vx1 + 1.0}] [expr {$vy2 - 0.12}] [expr {$vx1 + 1.2}] [expr {$vy2 - 0.02}] 1
draw::pin vss metal1 [expr {$sx1 + 1.0}] [expr {$sy1 + 0.02}] [expr {$sx1 + 1.2}] [expr {$sy1 + 0.12}] 2
draw::pin ibias metal3 [expr {$bias_x1 + 0.9}] [expr {$bias_top - 0.3}] [expr {$bias_x1 + 1.1}] [expr {$bias_top - 0.1}] 3
set label_y [expr {([lindex [dict get $nmos bars bottom] 3] + $ny1) / 2.0}]
draw::pin outp metal3 [expr {$left_x1 + 0.9}] [expr {$label_y - 0.1}] [expr {$left_x1 + 1.1}] [expr {$label_y + 0.1}] 4
draw::pin outn metal3 [expr {$right_x1 + 0.9}] [expr {$label_y - 0.1}] [expr {$right_x1 + 1.1}] [expr {$label_y + 0.1}] 5

# Write the views and report DRC
draw::finish core.tcl lo4band_core $out_dir
