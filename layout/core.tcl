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
          tail_fingers ref_fingers mirror_finger_w mirror_l tail_step1 tail_step2 tail_step3}
dict for {key value} [draw::read_sizes core.tcl $sizes_file [lmap key $keys {string cat core_ $key}]] {
    set [string range $key 5 end] $value
}
dict for {key value} [draw::read_sizes core.tcl $sizes_file {logic_nmos_w logic_pmos_w logic_l}] {
    set $key $value
}

# Refuse counts and lengths that are not numbers
foreach key {nmos_fingers pmos_fingers tail_fingers ref_fingers tail_step1 tail_step2 tail_step3} {
    if {![string is digit -strict [set $key]]} {
        puts stderr "core.tcl: core_$key must be a whole number, not '[set $key]'"
        exit 1
    }
}
foreach key {nmos_finger_w nmos_l pmos_finger_w pmos_l mirror_finger_w mirror_l logic_nmos_w logic_pmos_w logic_l} {
    if {![string is double -strict [set $key]] || !([set $key] > 0 && [set $key] < Inf)} {
        puts stderr "core.tcl: $key must be a finite length in um above 0, not '[set $key]'"
        exit 1
    }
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
set steps {}
foreach k {1 2 3} {
    if {[set tail_step$k] % 8} {
        puts stderr "core.tcl: tail step $k must be 0 or a multiple of 8 fingers, so that half its units sit on each side of the reference, not [set tail_step$k]"
        exit 1
    }
    if {[set tail_step$k] > 0} {
        lappend steps $k
    }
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
set piece_gap 1.0

# Mirror pieces of one row, from left to right, as gate net and unit count
#
# The centre piece holds the tail that is on in every band, with the
# reference in its middle. Each tail step has a piece on each side of it,
# step 1 nearest the centre, so that every step's centroid is the
# reference's too.
set pieces {}
foreach k [lreverse $steps] {
    lappend pieces [list g$k [expr {[set tail_step$k] / 8}]]
}
lappend pieces [list ibias [expr {($tail_fingers + $ref_fingers) / 4}]]
foreach k $steps {
    lappend pieces [list g$k [expr {[set tail_step$k] / 8}]]
}
set mirror_length [expr {($piece_gap + 0.29) * ([llength $pieces] - 1)}]
foreach piece $pieces {
    set mirror_length [expr {$mirror_length + 2 * [lindex $piece 1] * $mirror_pitch}]
}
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
# Each row holds half of every piece's fingers, each piece a row of its own
# on its own diffusion, so that each gate net has gate bars of its own. The
# source and drain buses then run across the whole row.
set side_units [expr {$tail_fingers / 8}]
set centre_owners [concat [lrepeat $side_units T] [lrepeat [expr {$ref_fingers / 4}] R] [lrepeat $side_units T]]
set half_w [expr {$mirror_finger_w / 2.0}]
set mirror_buses [list [list S 0.5 [expr {$half_w - 0.5}]] [list T [expr {$half_w + 0.5}] [expr {$mirror_finger_w - 0.5}]]]
set mirror_x [expr {$axis - $mirror_length / 2.0}]
set row_a_y [expr {$wy2 + 0.4 + 2.0 + 0.4 + $ring_width + $bar_clearance + $bar_reach}]
set row_b_y [expr {$row_a_y + $mirror_finger_w + 2 * ($bar_reach + $bar_clearance) + $ring_width}]
set rows {}
foreach y [list $row_a_y $row_b_y] {
    set x $mirror_x
    set row_pieces {}
    foreach piece $pieces {
        lassign $piece net units
        if {$net eq "ibias"} {
            set drawn [draw::mos_row gate pfet diff pdiff contact pdc x $x y $y \
                w $mirror_finger_w l $mirror_l units $centre_owners top {T R} bottom {T R} \
                buses $mirror_buses diode R]
        } else {
            set drawn [draw::mos_row gate pfet diff pdiff contact pdc x $x y $y \
                w $mirror_finger_w l $mirror_l units [lrepeat $units T] top {T} bottom {T} \
                buses $mirror_buses]
        }
        lappend row_pieces [dict merge $drawn [dict create net $net]]
        set x [expr {$x + 2 * $units * $mirror_pitch + 0.29 + $piece_gap}]
    }

    # buses across the gaps
    lassign [dict get [lindex $row_pieces 0] diff] x1 - - -
    lassign [dict get [lindex $row_pieces end] diff] - - x2 -
    foreach tag {S T} {
        lassign [dict get [lindex $row_pieces 0] buses $tag] y1 y2
        draw::rect metal2 [expr {$x1 + 0.015}] $y1 [expr {$x2 - 0.015}] $y2
    }
    lappend rows [dict create diff [list $x1 $y [expr {$x2}] [expr {$y + $mirror_finger_w}]] \
        buses [dict get [lindex $row_pieces 0] buses] pieces $row_pieces]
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

# Gate spines over the mirror pieces
#
# Each piece's gate bars in both rows are tied by via1 and via2 to a met3
# spine over the piece, which runs up past the mirror's ring. The bias spine
# stands near the centre piece's right end, and each step's spine over its
# piece where it keeps met3 spacing from the tail and bias spines.
set gate_spine_width 0.8
set centre [lsearch -exact [lmap piece $pieces {lindex $piece 0}] ibias]
lassign [dict get [lindex [dict get [lindex $rows 0] pieces] $centre] diff] - - centre_x2 -
set bias_x2 [expr {$centre_x2 - 2.0}]
set bias_x1 [expr {$bias_x2 - $spine_width}]
set blocked [list [list $tail_x1 $tail_x2] [list $bias_x1 $bias_x2]]
set gate_bottom [expr {[lindex [dict get [lindex [dict get [lindex $rows 0] pieces] 0] bars bottom] 1] - 0.1}]
set gate_top [expr {$vy2 + 1.4}]

# Find room for a spine over a bar
#
# Tries the bar's middle first and then steps outwards, keeping 0.4 um from
# every blocked interval. Stops the script when the bar has no room.
proc spine_place {bar width blocked what} {
    lassign $bar bx1 - bx2 -
    set low [expr {$bx1 + 0.1}]
    set high [expr {$bx2 - 0.1 - $width}]
    set middle [expr {($bx1 + $bx2 - $width) / 2.0}]
    for {set offset 0.0} {$offset <= $high - $low + 0.01} {set offset [expr {$offset + 0.05}]} {
        foreach x1 [list [expr {$middle - $offset}] [expr {$middle + $offset}]] {
            if {$x1 < $low - 1e-6 || $x1 > $high + 1e-6} {
                continue
            }
            set x1 [expr {round($x1 * 200) / 200.0}]
            set clear 1
            foreach interval $blocked {
                lassign $interval ox1 ox2
                if {$x1 < $ox2 + 0.4 && $x1 + $width > $ox1 - 0.4} {
                    set clear 0
                }
            }
            if {$clear} {
                return [list $x1 [expr {$x1 + $width}]]
            }
        }
    }
    puts stderr "core.tcl: no room for the gate spine of $what over its mirror piece"
    exit 1
}

# Tie a spine to every gate bar of one piece in both rows
proc spine_to_bars {index x1 x2} {
    global rows
    foreach row $rows {
        set piece [lindex [dict get $row pieces] $index]
        foreach side {top bottom} {
            lassign [dict get $piece bars $side] - by1 - by2
            draw::via1 [expr {$x1 + 0.1}] [expr {$by1 + 0.1}] [expr {$x2 - 0.1}] [expr {$by2 - 0.1}]
            draw::via2 [expr {$x1 + 0.1}] [expr {$by1 + 0.1}] [expr {$x2 - 0.1}] [expr {$by2 - 0.1}]
        }
    }
}

spine_to_bars $centre $bias_x1 $bias_x2
draw::rect metal3 $bias_x1 $gate_bottom $bias_x2 $gate_top
set gate_spines [list [list ibias $bias_x1 $bias_x2]]
set index 0
foreach piece $pieces {
    set net [lindex $piece 0]
    if {$net ne "ibias"} {
        set bar [dict get [lindex [dict get [lindex $rows 0] pieces] $index] bars top]
        lassign [spine_place $bar $gate_spine_width $blocked "line $net"] x1 x2
        lappend blocked [list $x1 $x2]
        spine_to_bars $index $x1 $x2
        draw::rect metal3 $x1 $gate_bottom $x2 $gate_top
        lappend gate_spines [list $net $x1 $x2]
    }
    incr index
}

# Logic islands
#
# Each line k has an inverter to tkb. A step's gate line gk is joined to
# ibias by a transmission gate (PMOS on tkb, NMOS on tk) while tk is high,
# and pulled to vdd by a PMOS on tk while tk is low. The PMOS of line k are
# one island, tkb vdd gk ibias, and the NMOS two, tkb vss and gk ibias.
set logic_pitch 1.1
set pmos_islands {}
set nmos_islands {}
foreach k {1 2 3} {
    if {$k in $steps} {
        lappend pmos_islands [list [list t${k}b vdd g$k ibias] [list t$k t$k t${k}b] $logic_pmos_w]
        lappend nmos_islands [list [list g$k ibias] [list t$k] $logic_nmos_w]
    } else {
        lappend pmos_islands [list [list t${k}b vdd] [list t$k] $logic_pmos_w]
    }
    lappend nmos_islands [list [list t${k}b vss] [list t$k] $logic_nmos_w]
}

# Width of a region's diffusion
proc logic_span {islands} {
    global logic_pitch
    set span 0.29
    foreach island $islands {
        set span [expr {$span + ([llength [lindex $island 0]] - 1) * $logic_pitch}]
    }
    return [expr {$span + 2 * $logic_pitch * ([llength $islands] - 1)}]
}

# Draw one region of the logic
#
# Draws islands of gates from left to right, each a list of its column
# nets, its gate nets and its width, with their diffusion bottoms at y.
# Columns on the supply run down on met1 into the ring below. The other
# columns and every gate are terminals that drop to the tracks. Returns the
# region's extent and its terminals as {net x y}.
proc draw_logic {gate diff contact x y islands supply} {
    global logic_l logic_pitch ring_gap
    set terminals {}
    set top $y
    set column_x $x
    foreach island $islands {
        lassign $island columns gates w
        set chain [draw::mos_chain gate $gate diff $diff contact $contact x $column_x y $y w $w l $logic_l \
            pitch $logic_pitch columns $columns]
        foreach net $columns xc [dict get $chain column_x] {
            if {$net eq $supply} {
                draw::rect metal1 [expr {$xc - 0.13}] [expr {$y - $ring_gap - 0.3}] [expr {$xc + 0.13}] $y
            } else {
                lappend terminals [list $net $xc [expr {$y + $w / 2.0}]]
            }
        }
        foreach net $gates gx [dict get $chain gate_x] pad [dict get $chain pads] {
            lassign $pad - py1 - py2
            lappend terminals [list $net $gx [expr {($py1 + $py2) / 2.0}]]
            set top [expr {max($top, $py2)}]
        }
        set column_x [expr {[lindex [dict get $chain column_x] end] + 2 * $logic_pitch}]
    }
    set right [expr {$column_x - 2 * $logic_pitch + 0.145}]
    return [dict create box [list [expr {$x - 0.145}] $y $right $top] terminals $terminals]
}

# Tracks between the mirror and the logic, one a net
set track_nets [list ibias {*}[lmap k $steps {string cat g $k}] t1b t2b t3b t1 t2 t3]
set track_pitch 0.9
set track_width 0.5
set track_base [expr {$gate_top + 0.6}]
set index 0
foreach net $track_nets {
    set track_y($net) [expr {$track_base + $track_width / 2.0 + $index * $track_pitch}]
    incr index
}
set tracks_top [expr {$track_base + ($index - 1) * $track_pitch + $track_width}]

# Place the logic regions side by side, centred on the axis
#
# The NMOS region stands on the left, nearest the vss line, and the PMOS
# region in an n-well of its own on vdd.
set well_margin 0.4
set region_gap 2.5
set ring_span [expr {2 * ($ring_gap + $ring_width)}]
set nmos_span [logic_span $nmos_islands]
set pmos_span [logic_span $pmos_islands]
set block_width [expr {$nmos_span + $pmos_span + 2 * $ring_span + $region_gap + $well_margin}]
set block_left [expr {round(($axis - $block_width / 2.0) * 100) / 100.0}]
set logic_y [expr {$tracks_top + 1.0 + $well_margin + $ring_width + $ring_gap}]
set logic_nmos_x [expr {$block_left + $ring_width + $ring_gap + 0.145}]
set logic_pmos_x [expr {$logic_nmos_x + $nmos_span + $ring_span + $region_gap}]

# NMOS region in its p-tap ring
set logic_nmos [draw_logic nfet ndiff ndc $logic_nmos_x $logic_y $nmos_islands vss]
lassign [dict get $logic_nmos box] x1 y1 x2 y2
set logic_nmos_ring [draw::ring psd psc [expr {$x1 - $ring_gap}] [expr {$y1 - $ring_gap}] \
    [expr {$x2 + $ring_gap}] [expr {$y2 + $ring_gap}] $ring_width]

# PMOS region in its n-tap ring and n-well
set logic_pmos [draw_logic pfet pdiff pdc $logic_pmos_x $logic_y $pmos_islands vdd]
lassign [dict get $logic_pmos box] x1 y1 x2 y2
set logic_pmos_ring [draw::ring nsd nsc [expr {$x1 - $ring_gap}] [expr {$y1 - $ring_gap}] \
    [expr {$x2 + $ring_gap}] [expr {$y2 + $ring_gap}] $ring_width]
lassign $logic_pmos_ring lx1 ly1 lx2 ly2
draw::rect nwell [expr {$lx1 - $well_margin}] [expr {$ly1 - $well_margin}] [expr {$lx2 + $well_margin}] [expr {$ly2 + $well_margin}]

# Draw the tracks over the logic's width and the spines' reach
set track_left [lindex $logic_nmos_ring 0]
set track_right $lx2
foreach spine $gate_spines {
    lassign $spine - x1 x2
    set track_left [expr {min($track_left, $x1)}]
    set track_right [expr {max($track_right, $x2)}]
}
foreach net $track_nets {
    draw::rect metal3 $track_left [expr {$track_y($net) - $track_width / 2.0}] \
        $track_right [expr {$track_y($net) + $track_width / 2.0}]
}

# Drop from each terminal to its track on met2
proc drop {net x y} {
    global track_y
    draw::via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    draw::rect metal2 [expr {$x - 0.16}] [expr {$track_y($net) - 0.19}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    draw::via2 [expr {$x - 0.14}] [expr {$track_y($net) - 0.14}] [expr {$x + 0.14}] [expr {$track_y($net) + 0.14}]
}
foreach terminal [concat [dict get $logic_nmos terminals] [dict get $logic_pmos terminals]] {
    drop {*}$terminal
}

# Climb from each gate spine to its track on met4
foreach spine $gate_spines {
    lassign $spine net x1 x2
    set cx [expr {($x1 + $x2) / 2.0}]
    draw::via3 [expr {$cx - 0.2}] [expr {$gate_top - 0.6}] [expr {$cx + 0.2}] [expr {$gate_top - 0.2}]
    draw::rect metal4 [expr {$cx - 0.3}] [expr {$gate_top - 0.7}] [expr {$cx + 0.3}] [expr {$track_y($net) + 0.25}]
    draw::via3 [expr {$cx - 0.16}] [expr {$track_y($net) - 0.16}] [expr {$cx + 0.16}] [expr {$track_y($net) + 0.16}]
}

# Tie the logic PMOS ring to the mirror's ring on met1
set strap_x [expr {$lx1 + 1.0}]
draw::rect metal1 $strap_x [expr {$vy2 - $ring_width}] [expr {$strap_x + 0.4}] [expr {$ly1 + $ring_width}]

# Bring vss from the pair's ring to the logic's NMOS ring on met4
#
# The line runs outside the mirror's n-well, away from the outp spine.
lassign $nmos_ring sx1 sy1 sx2 sy2
lassign $logic_nmos_ring nx1_logic ny1_logic nx2_logic ny2_logic
set vss_x2 [expr {min($vx1, $left_x1, $nx1_logic) - 1.0}]
set vss_x1 [expr {$vss_x2 - 1.0}]
set ground_y [expr {$sy1 + $ring_width / 2.0}]
set logic_ground_y [expr {($ny1_logic + $ny2_logic) / 2.0}]
draw::stack [expr {$sx1 + $ring_width / 2.0}] $ground_y 1 4
draw::stack [expr {$nx1_logic + $ring_width / 2.0}] $logic_ground_y 1 4
draw::rect metal4 $vss_x1 [expr {$ground_y - 0.3}] [expr {$sx1 + $ring_width / 2.0 + 0.3}] [expr {$ground_y + 0.3}]
draw::rect metal4 $vss_x1 [expr {$ground_y - 0.3}] $vss_x2 [expr {$logic_ground_y + 0.3}]
draw::rect metal4 $vss_x1 [expr {$logic_ground_y - 0.3}] [expr {$nx1_logic + $ring_width / 2.0 + 0.3}] [expr {$logic_ground_y + 0.3}]

# Name the inner nets
foreach net [lrange $track_nets 1 end] {
    if {$net ni {t1 t2 t3}} {
        draw::label $net metal3 [expr {$track_right - 0.45}] [expr {$track_y($net) - 0.2}] [expr {$track_right - 0.05}] [expr {$track_y($net) + 0.2}]
    }
}

# Ports
#
# Labels sit on plain metal, clear of vias and contacts, so that Magic
# attaches each to its metal layer.
draw::pin vdd metal1 [expr {$vx1 + 1.0}] [expr {$vy2 - 0.12}] [expr {$vx1 + 1.2}] [expr {$vy2 - 0.02}] 1
draw::pin vss metal1 [expr {$sx1 + 1.0}] [expr {$sy1 + 0.02}] [expr {$sx1 + 1.2}] [expr {$sy1 + 0.12}] 2
draw::pin ibias metal3 [expr {$track_left + 0.05}] [expr {$track_y(ibias) - 0.2}] [expr {$track_left + 0.45}] [expr {$track_y(ibias) + 0.2}] 3
set label_y [expr {([lindex [dict get $nmos bars bottom] 3] + $ny1) / 2.0}]
draw::pin outp metal3 [expr {$left_x1 + 0.9}] [expr {$label_y - 0.1}] [expr {$left_x1 + 1.1}] [expr {$label_y + 0.1}] 4
draw::pin outn metal3 [expr {$right_x1 + 0.9}] [expr {$label_y - 0.1}] [expr {$right_x1 + 1.1}] [expr {$label_y + 0.1}] 5
foreach net {t1 t2 t3} index {6 7 8} {
    draw::pin $net metal3 [expr {$track_left + 0.05}] [expr {$track_y($net) - 0.2}] [expr {$track_left + 0.45}] [expr {$track_y($net) + 0.2}] $index
}

# Write the views and report DRC
draw::finish core.tcl lo4band_core $out_dir
