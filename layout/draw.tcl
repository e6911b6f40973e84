# Drawing procedures for the lo4band layouts
#
# Coordinates are in microns on the 5 nm grid. Each procedure paints Magic
# types of the sky130A technology into the edit cell.

namespace eval draw {
    # Mirror axes in x and in y, or empty for none
    variable flip ""
    variable flip_y ""
}

# Paint one rectangle
#
# With draw::flip set to an x coordinate, the rectangle is mirrored about
# that vertical axis, and with draw::flip_y set to a y coordinate about that
# horizontal axis, so that one side of a differential cell can be drawn twice
# by the same code.
proc draw::rect {type x1 y1 x2 y2} {
    variable flip
    variable flip_y
    if {$flip ne ""} {
        set x1 [expr {2 * $flip - $x1}]
        set x2 [expr {2 * $flip - $x2}]
    }
    if {$flip_y ne ""} {
        set y1 [expr {2 * $flip_y - $y1}]
        set y2 [expr {2 * $flip_y - $y2}]
    }
    if {$x2 < $x1} {lassign [list $x1 $x2] x2 x1}
    if {$y2 < $y1} {lassign [list $y1 $y2] y2 y1}
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $type
}

# Label a port on metal
#
# Magic's port command fails without a message when it is called from inside
# a namespace, so both commands run at global level.
proc draw::pin {name layer x1 y1 x2 y2 index} {
    variable flip
    variable flip_y
    if {$flip ne ""} {
        lassign [list [expr {2 * $flip - $x2}] [expr {2 * $flip - $x1}]] x1 x2
    }
    if {$flip_y ne ""} {
        lassign [list [expr {2 * $flip_y - $y2}] [expr {2 * $flip_y - $y1}]] y1 y2
    }
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    uplevel #0 [list label $name c $layer]
    uplevel #0 [list port make $index]
}

# Via stacks between two metals
#
# The via tiles of the sky130A technology carry their own border, so a tile
# is the cut plus its enclosure. Metals on both sides are painted a little
# wider than the tile.
proc draw::via1 {x1 y1 x2 y2} {
    rect metal1 [expr {$x1 - 0.03}] [expr {$y1 - 0.03}] [expr {$x2 + 0.03}] [expr {$y2 + 0.03}]
    rect metal2 [expr {$x1 - 0.03}] [expr {$y1 - 0.03}] [expr {$x2 + 0.03}] [expr {$y2 + 0.03}]
    rect via1 $x1 $y1 $x2 $y2
}

proc draw::via2 {x1 y1 x2 y2} {
    rect metal2 [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
    rect metal3 [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
    rect via2 $x1 $y1 $x2 $y2
}

# Closed tap ring
#
# Draws a tap ring of the given width around the inner box, with a contact,
# local interconnect and met1 loop along its middle, so the ring is tied on
# met1 all the way round. Extra strips across the ring are drawn by
# tap_strip. Returns the outer box.
proc draw::ring {tap contact x1 y1 x2 y2 width} {
    set ox1 [expr {$x1 - $width}]
    set oy1 [expr {$y1 - $width}]
    set ox2 [expr {$x2 + $width}]
    set oy2 [expr {$y2 + $width}]

    # tap sides
    rect $tap $ox1 $oy1 $ox2 $y1
    rect $tap $ox1 $y2 $ox2 $oy2
    rect $tap $ox1 $oy1 $x1 $oy2
    rect $tap $x2 $oy1 $ox2 $oy2

    # contact, li and met1 loops along the middle
    set half [expr {$width / 2.0}]
    set cx1 [expr {$ox1 + $half}]
    set cy1 [expr {$oy1 + $half}]
    set cx2 [expr {$ox2 - $half}]
    set cy2 [expr {$oy2 - $half}]
    foreach {ax1 ay1 ax2 ay2} [list $cx1 $cy1 $cx2 $cy1  $cx1 $cy2 $cx2 $cy2  $cx1 $cy1 $cx1 $cy2  $cx2 $cy1 $cx2 $cy2] {
        rect $contact [expr {$ax1 - 0.085}] [expr {$ay1 - 0.085}] [expr {$ax2 + 0.085}] [expr {$ay2 + 0.085}]
        rect locali [expr {$ax1 - 0.165}] [expr {$ay1 - 0.165}] [expr {$ax2 + 0.165}] [expr {$ay2 + 0.165}]
        rect mcon [expr {$ax1 - 0.085}] [expr {$ay1 - 0.085}] [expr {$ax2 + 0.085}] [expr {$ay2 + 0.085}]
    }
    rect metal1 $ox1 $oy1 $ox2 $y1
    rect metal1 $ox1 $y2 $ox2 $oy2
    rect metal1 $ox1 $oy1 $x1 $oy2
    rect metal1 $x2 $oy1 $ox2 $oy2
    return [list $ox1 $oy1 $ox2 $oy2]
}

# Horizontal tap strip joining two sides of a ring
proc draw::tap_strip {tap contact x1 x2 y1 y2} {
    set cy [expr {($y1 + $y2) / 2.0}]
    rect $tap $x1 $y1 $x2 $y2
    rect $contact [expr {$x1 + 0.2}] [expr {$cy - 0.085}] [expr {$x2 - 0.2}] [expr {$cy + 0.085}]
    rect locali [expr {$x1 + 0.12}] [expr {$cy - 0.165}] [expr {$x2 - 0.12}] [expr {$cy + 0.165}]
    rect mcon [expr {$x1 + 0.2}] [expr {$cy - 0.085}] [expr {$x2 - 0.2}] [expr {$cy + 0.085}]
    rect metal1 $x1 $y1 $x2 $y2
}

# Row of MOS fingers
#
# A row is a line of units, each two gates around a shared drain column, with
# source columns between units. The options are
#   gate diff contact   Magic types of the gate, diffusion and diffusion contact
#   x y w l             lower-left corner of the first source column, finger width and length
#   units               one owner tag per unit
#   top bottom          owner tags whose gates are contacted above or below the row
#   buses               list of {tag y1 y2}: a met2 bus over the row, tied by via1 to
#                       every column whose tag matches (S for the sources)
#   diode               owner tags whose drain strap is joined to the top gate bar
# Returns a dict of the row's extent and its gate bars.
proc draw::mos_row {args} {
    array set o {top {} bottom {} buses {} diode {}}
    array set o $args
    set l $o(l)
    set w $o(w)
    set pitch [expr {$l + 0.29}]
    set units [llength $o(units)]
    set columns [expr {2 * $units + 1}]
    set y0 $o(y)
    set y1 [expr {$o(y) + $w}]
    set xc0 $o(x)
    set xcn [expr {$xc0 + ($columns - 1) * $pitch}]

    # Space poly contacts further from p diffusion, whose implant reaches out
    set offset [expr {$o(diff) eq "pdiff" ? 0.235 : 0.19}]
    set reach_poly [expr {$offset + 0.22}]
    set reach [expr {$offset + 0.47}]

    # diffusion and gates
    rect $o(diff) [expr {$xc0 - 0.145}] $y0 [expr {$xcn + 0.145}] $y1
    for {set unit 0} {$unit < $units} {incr unit} {
        set owner [lindex $o(units) $unit]
        set drain [expr {$xc0 + (2 * $unit + 1) * $pitch}]
        set left [expr {$drain - 0.145 - $l}]
        set right [expr {$drain + 0.145 + $l}]
        foreach gx [list $left [expr {$drain + 0.145}]] {
            rect $o(gate) $gx $y0 [expr {$gx + $l}] $y1
            rect poly $gx $y1 [expr {$gx + $l}] [expr {$y1 + 0.13}]
            rect poly $gx [expr {$y0 - 0.13}] [expr {$gx + $l}] $y0
        }

        # gate contacts above and below
        if {$owner in $o(top)} {
            rect poly $left [expr {$y1 + 0.075}] $right [expr {$y1 + $reach_poly}]
            rect poly $left $y1 [expr {$left + $l}] [expr {$y1 + 0.075}]
            rect poly [expr {$right - $l}] $y1 $right [expr {$y1 + 0.075}]
            rect polycont [expr {$drain - 0.085}] [expr {$y1 + $offset}] [expr {$drain + 0.085}] [expr {$y1 + $offset + 0.17}]
        }
        if {$owner in $o(bottom)} {
            rect poly $left [expr {$y0 - $reach_poly}] $right [expr {$y0 - 0.075}]
            rect poly $left [expr {$y0 - 0.075}] [expr {$left + $l}] $y0
            rect poly [expr {$right - $l}] [expr {$y0 - 0.075}] $right $y0
            rect polycont [expr {$drain - 0.085}] [expr {$y0 - $offset - 0.17}] [expr {$drain + 0.085}] [expr {$y0 - $offset}]
        }
    }

    # gate bars of li and met1
    set bars [dict create]
    set bar_x1 [expr {$xc0 - 0.13}]
    set bar_x2 [expr {$xcn + 0.13}]
    if {[llength $o(top)]} {
        rect locali [expr {$xc0 - 0.085}] [expr {$y1 + $offset}] [expr {$xcn + 0.085}] [expr {$y1 + $offset + 0.17}]
        rect mcon [expr {$xc0 + $pitch - 0.085}] [expr {$y1 + $offset}] [expr {$xcn - $pitch + 0.085}] [expr {$y1 + $offset + 0.17}]
        set bar [list $bar_x1 [expr {$y1 + $offset - 0.03}] $bar_x2 [expr {$y1 + $reach}]]
        rect metal1 {*}$bar
        dict set bars top $bar
    }
    if {[llength $o(bottom)]} {
        rect locali [expr {$xc0 - 0.085}] [expr {$y0 - $offset - 0.17}] [expr {$xcn + 0.085}] [expr {$y0 - $offset}]
        rect mcon [expr {$xc0 + $pitch - 0.085}] [expr {$y0 - $offset - 0.17}] [expr {$xcn - $pitch + 0.085}] [expr {$y0 - $offset}]
        set bar [list $bar_x1 [expr {$y0 - $reach}] $bar_x2 [expr {$y0 - $offset + 0.03}]]
        rect metal1 {*}$bar
        dict set bars bottom $bar
    }

    # source and drain columns
    for {set column 0} {$column < $columns} {incr column} {
        set xc [expr {$xc0 + $column * $pitch}]
        set tag [expr {$column % 2 ? [lindex $o(units) [expr {($column - 1) / 2}]] : "S"}]
        rect $o(contact) [expr {$xc - 0.085}] [expr {$y0 + 0.06}] [expr {$xc + 0.085}] [expr {$y1 - 0.06}]
        rect locali [expr {$xc - 0.085}] [expr {$y0 - 0.02}] [expr {$xc + 0.085}] [expr {$y1 + 0.02}]
        rect mcon [expr {$xc - 0.085}] [expr {$y0 + 0.06}] [expr {$xc + 0.085}] [expr {$y1 - 0.06}]
        set strap_top [expr {($column % 2 && $tag in $o(diode)) ? $y1 + $reach : $y1}]
        rect metal1 [expr {$xc - 0.13}] $y0 [expr {$xc + 0.13}] $strap_top
        foreach bus $o(buses) {
            lassign $bus bus_tag bus_y1 bus_y2
            if {$bus_tag eq $tag} {
                rect via1 [expr {$xc - 0.13}] [expr {$y0 + $bus_y1 + 0.05}] [expr {$xc + 0.13}] [expr {$y0 + $bus_y2 - 0.05}]
            }
        }
    }

    # met2 buses across the row
    set bus_boxes [dict create]
    foreach bus $o(buses) {
        lassign $bus bus_tag bus_y1 bus_y2
        rect metal2 [expr {$xc0 - 0.13}] [expr {$y0 + $bus_y1}] [expr {$xcn + 0.13}] [expr {$y0 + $bus_y2}]
        dict set bus_boxes $bus_tag [list [expr {$y0 + $bus_y1}] [expr {$y0 + $bus_y2}]]
    }

    return [dict create diff [list [expr {$xc0 - 0.145}] $y0 [expr {$xcn + 0.145}] $y1] \
        bars $bars buses $bus_boxes pitch $pitch]
}

# Common-centroid owner list
#
# Returns units owners A and B in the order A B B A repeated, which puts both
# centroids at the middle of the row.
proc draw::abba {units a b} {
    set owners {}
    for {set unit 0} {$unit < $units} {incr unit} {
        lappend owners [expr {($unit % 4) in {0 3} ? $a : $b}]
    }
    return $owners
}

# Via stacks on the upper metals
proc draw::via3 {x1 y1 x2 y2} {
    rect metal3 [expr {$x1 - 0.06}] [expr {$y1 - 0.06}] [expr {$x2 + 0.06}] [expr {$y2 + 0.06}]
    rect metal4 [expr {$x1 - 0.06}] [expr {$y1 - 0.06}] [expr {$x2 + 0.06}] [expr {$y2 + 0.06}]
    rect via3 $x1 $y1 $x2 $y2
}

proc draw::via4 {x1 y1 x2 y2} {
    rect metal4 [expr {$x1 - 0.12}] [expr {$y1 - 0.12}] [expr {$x2 + 0.12}] [expr {$y2 + 0.12}]
    rect metal5 [expr {$x1 - 0.12}] [expr {$y1 - 0.12}] [expr {$x2 + 0.12}] [expr {$y2 + 0.12}]
    rect via4 $x1 $y1 $x2 $y2
}

# MIM capacitor unit
#
# Paints the cap_mim_m3_1 top plate of w by l with its lower-left corner at
# x y, the contact array inside it and met4 over it. The met3 bottom plate is
# the caller's, so that units in a row can share one plate. Returns the met4
# box of the top plate.
proc draw::mim {x y w l} {
    set x2 [expr {$x + $w}]
    set y2 [expr {$y + $l}]
    rect mimcap $x $y $x2 $y2
    rect mimcc [expr {$x + 0.4}] [expr {$y + 0.4}] [expr {$x2 - 0.4}] [expr {$y2 - 0.4}]
    rect metal4 [expr {$x + 0.3}] [expr {$y + 0.3}] [expr {$x2 - 0.3}] [expr {$y2 - 0.3}]
    return [list [expr {$x + 0.3}] [expr {$y + 0.3}] [expr {$x2 - 0.3}] [expr {$y2 - 0.3}]]
}

# Varactor row
#
# Draws fingers gates of cap_var_lvt, each w wide (across the n-tap stripe)
# and l long, with n-tap contact columns between and outside them. The gates
# are tied by poly bars above and below the stripe, each with a met1 bar. The
# contact columns carry met1 up to a met2 bus across the row's middle. The
# n-well is the caller's. Returns a dict of the stripe, the two met1 gate bars
# and the met2 bus.
proc draw::varactor_row {x y w l fingers} {
    set pitch [expr {$l + 0.17 + 2 * 0.25}]
    set y1 [expr {$y + $w}]
    set columns [expr {$fingers + 1}]
    set xc0 [expr {$x + 0.085}]
    set xcn [expr {$xc0 + $fingers * $pitch}]

    # stripe and gates
    rect nsd [expr {$xc0 - 0.205}] $y [expr {$xcn + 0.205}] $y1
    for {set finger 0} {$finger < $fingers} {incr finger} {
        set gx [expr {$xc0 + 0.085 + 0.25 + $finger * $pitch}]
        rect poly $gx [expr {$y - 0.3}] [expr {$gx + $l}] [expr {$y1 + 0.3}]
    }

    # poly bars with contacts
    set bars [dict create]
    foreach {side by1 by2} [list bottom [expr {$y - 0.8}] [expr {$y - 0.3}] top [expr {$y1 + 0.3}] [expr {$y1 + 0.8}]] {
        set gx1 [expr {$xc0 + 0.085 + 0.25}]
        set gx2 [expr {$gx1 + ($fingers - 1) * $pitch + $l}]
        rect poly [expr {$gx1 - 0.1}] $by1 [expr {$gx2 + 0.1}] $by2
        set cy [expr {($by1 + $by2) / 2.0}]
        for {set finger 0} {$finger < $fingers} {incr finger} {
            set cx [expr {$gx1 + $finger * $pitch + $l / 2.0}]
            rect polycont [expr {$cx - 0.085}] [expr {$cy - 0.085}] [expr {$cx + 0.085}] [expr {$cy + 0.085}]
        }
        rect locali [expr {$gx1 + $l / 2.0 - 0.165}] [expr {$cy - 0.085}] [expr {$gx2 - $l / 2.0 + 0.165}] [expr {$cy + 0.085}]
        rect mcon [expr {$gx1 + $l / 2.0 - 0.085}] [expr {$cy - 0.085}] [expr {$gx2 - $l / 2.0 + 0.085}] [expr {$cy + 0.085}]
        set bar [list [expr {$gx1 + $l / 2.0 - 0.145}] [expr {$cy - 0.145}] [expr {$gx2 - $l / 2.0 + 0.145}] [expr {$cy + 0.145}]]
        rect metal1 {*}$bar
        dict set bars $side $bar
    }

    # contact columns and well bus
    set ym [expr {($y + $y1) / 2.0}]
    set bus [list [expr {$xc0 - 0.13}] [expr {$ym - 0.7}] [expr {$xcn + 0.13}] [expr {$ym + 0.7}]]
    for {set column 0} {$column < $columns} {incr column} {
        set xc [expr {$xc0 + $column * $pitch}]
        rect nsc [expr {$xc - 0.085}] [expr {$y + 0.12}] [expr {$xc + 0.085}] [expr {$y1 - 0.12}]
        rect locali [expr {$xc - 0.085}] [expr {$y + 0.04}] [expr {$xc + 0.085}] [expr {$y1 - 0.04}]
        rect mcon [expr {$xc - 0.085}] [expr {$y + 0.12}] [expr {$xc + 0.085}] [expr {$y1 - 0.12}]
        rect metal1 [expr {$xc - 0.13}] [expr {$y + 0.06}] [expr {$xc + 0.13}] [expr {$y1 - 0.06}]
        rect via1 [expr {$xc - 0.13}] [expr {$ym - 0.6}] [expr {$xc + 0.13}] [expr {$ym + 0.6}]
    }
    rect metal2 {*}$bus
    return [dict create diff [list [expr {$xc0 - 0.205}] $y [expr {$xcn + 0.205}] $y1] bars $bars bus $bus pitch $pitch]
}

# High-value poly resistor
#
# Draws a res_xhigh_po body w wide and l long between two contact heads,
# running upwards from x y. Each head ends in a met1 pad. Returns the lower
# and upper met1 pads.
proc draw::xres {x y w l} {
    set head 2.16
    set yb [expr {$y + $head}]
    set yt [expr {$yb + $l}]
    rect xpc $x $y [expr {$x + $w}] $yb
    rect xpres $x $yb [expr {$x + $w}] $yt
    rect xpc $x $yt [expr {$x + $w}] [expr {$yt + $head}]
    set pads {}
    foreach {hy1 hy2} [list $y $yb $yt [expr {$yt + $head}]] {
        rect locali $x $hy1 [expr {$x + $w}] $hy2
        set cx [expr {$x + $w / 2.0}]
        rect mcon [expr {$cx - 0.085}] [expr {$hy1 + 0.3}] [expr {$cx + 0.085}] [expr {$hy2 - 0.3}]
        set pad [list [expr {$cx - 0.145}] [expr {$hy1 + 0.24}] [expr {$cx + 0.145}] [expr {$hy2 - 0.24}]]
        rect metal1 {*}$pad
        lappend pads $pad
    }
    return $pads
}

# Varactor array
#
# Draws units varactor rows of fingers gates each, in columns side by side,
# filling each column from the bottom. Each column has a gate spine on its
# left, tied to both gate bars of every row, and a well spine on its right,
# tied to every row's well bus, both on met3 or both on met2 as spine says.
# One n-well covers the array. Returns a dict of the n-well box and the
# lists of gate and well spine boxes. The spines span the array's height and
# the caller extends them.
proc draw::varactor_array {x y w l fingers units columns {spine metal3}} {
    set per_column [expr {($units + $columns - 1) / $columns}]
    set pitch [expr {$l + 0.17 + 2 * 0.25}]
    set row_length [expr {$fingers * $pitch + 0.58}]
    set row_pitch [expr {$w + 2.2}]
    set column_pitch [expr {$row_length + 5.0}]
    set top [expr {$y + ($per_column - 1) * $row_pitch + $w + 0.8}]
    set gate_spines {}
    set well_spines {}
    set placed 0
    for {set column 0} {$column < $columns && $placed < $units} {incr column} {
        set gate_x1 [expr {$x + $column * $column_pitch}]
        set row_x [expr {$gate_x1 + 2.12}]
        set well_x1 [expr {$row_x + $row_length + 0.8}]
        set gate_spine [list $gate_x1 [expr {$y - 0.8}] [expr {$gate_x1 + 1.0}] $top]
        set well_spine [list $well_x1 [expr {$y - 0.8}] [expr {$well_x1 + 1.0}] $top]
        rect $spine {*}$gate_spine
        rect $spine {*}$well_spine
        lappend gate_spines $gate_spine
        lappend well_spines $well_spine

        # rows of this column
        for {set index 0} {$index < $per_column && $placed < $units} {incr index} {
            set row_y [expr {$y + $index * $row_pitch}]
            set row [varactor_row $row_x $row_y $w $l $fingers]
            incr placed

            # tie the gate bars to the gate spine
            foreach side {top bottom} {
                lassign [dict get $row bars $side] bx1 by1 bx2 by2
                set cy [expr {($by1 + $by2) / 2.0}]
                via1 [expr {$bx1 + 0.03}] [expr {$cy - 0.13}] [expr {$bx1 + 0.33}] [expr {$cy + 0.13}]
                rect metal2 [expr {$gate_x1 + 0.2}] [expr {$cy - 0.16}] [expr {$bx1 + 0.36}] [expr {$cy + 0.16}]
                if {$spine eq "metal3"} {
                    via2 [expr {$gate_x1 + 0.3}] [expr {$cy - 0.14}] [expr {$gate_x1 + 0.7}] [expr {$cy + 0.14}]
                }
            }

            # tie the well bus to the well spine
            lassign [dict get $row bus] - wy1 wx2 wy2
            set cy [expr {($wy1 + $wy2) / 2.0}]
            rect metal2 $wx2 [expr {$cy - 0.5}] [expr {$well_x1 + 0.8}] [expr {$cy + 0.5}]
            if {$spine eq "metal3"} {
                via2 [expr {$well_x1 + 0.3}] [expr {$cy - 0.3}] [expr {$well_x1 + 0.7}] [expr {$cy + 0.3}]
            }
        }
    }

    # n-well over the rows
    set last [lindex $well_spines end]
    set well [list [expr {$x + 2.12 - 0.12 - 0.6}] [expr {$y - 1.3}] [expr {[lindex $last 0] - 0.8 + 0.12 + 0.6}] [expr {$top + 0.5}]]
    rect nwell {*}$well
    return [dict create well $well gate_spines $gate_spines well_spines $well_spines]
}

# MIM units on one bottom plate
#
# Draws count units of w by l in a row from x y on a shared met3 plate, with
# their met4 top plates joined. Returns a dict of the met3 plate, the met4
# top strap and the capm boxes.
proc draw::mim_group {x y w l count} {
    set space 1.0
    set enclosure 0.3
    set length [expr {$count * $w + ($count - 1) * $space}]
    set plate [list [expr {$x - $enclosure}] [expr {$y - $enclosure}] [expr {$x + $length + $enclosure}] [expr {$y + $l + $enclosure}]]
    rect metal3 {*}$plate
    set units {}
    for {set unit 0} {$unit < $count} {incr unit} {
        set ux [expr {$x + $unit * ($w + $space)}]
        draw::mim $ux $y $w $l
        lappend units [list $ux $y [expr {$ux + $w}] [expr {$y + $l}]]
    }
    set strap [list [expr {$x + 0.3}] [expr {$y + 0.3}] [expr {$x + $length - 0.3}] [expr {$y + $l - 0.3}]]
    rect metal4 {*}$strap
    return [dict create plate $plate strap $strap units $units]
}

# Dummy MIM unit
#
# Draws a unit of w by l at x y on a met3 island of its own, ties its top
# plate to the island with a via3 array on a tab beside it, and ties the
# island to the substrate under the tab. side is left or right, the side of
# the tab. Returns the island box, tab included.
proc draw::mim_dummy {x y w l side} {
    set enclosure 0.3
    set tab 2.0
    set x2 [expr {$x + $w}]
    set y2 [expr {$y + $l}]
    draw::mim $x $y $w $l
    if {$side eq "left"} {
        set island [list [expr {$x - $enclosure - $tab}] [expr {$y - $enclosure}] [expr {$x2 + $enclosure}] [expr {$y2 + $enclosure}]]
        set tx1 [expr {$x - $enclosure - $tab + 0.3}]
        rect metal4 $tx1 [expr {$y + 0.3}] [expr {$x + 0.3}] [expr {$y2 - 0.3}]
    } else {
        set island [list [expr {$x - $enclosure}] [expr {$y - $enclosure}] [expr {$x2 + $enclosure + $tab}] [expr {$y2 + $enclosure}]]
        set tx1 [expr {$x2 + 0.8}]
        rect metal4 [expr {$x2 - 0.3}] [expr {$y + 0.3}] [expr {$x2 + $enclosure + $tab - 0.3}] [expr {$y2 - 0.3}]
    }
    rect metal3 {*}$island
    via3 $tx1 [expr {$y + 0.5}] [expr {$tx1 + 1.0}] [expr {$y2 - 0.5}]
    substrate_tie $tx1 [expr {$y + 0.5}]
    return $island
}

# Substrate tie
#
# Paints a 1 um p-tap square at x y with a contact stack up to met3, so that
# a dummy plate sits at the substrate's potential. A plate tied to nothing
# else leaves a node that only capacitors reach, and ngspice's operating
# point then fails on a singular matrix.
proc draw::substrate_tie {x y} {
    set x2 [expr {$x + 1.0}]
    set y2 [expr {$y + 1.0}]
    set cx [expr {$x + 0.5}]
    set cy [expr {$y + 0.5}]
    rect psd $x $y $x2 $y2
    rect psc [expr {$cx - 0.085}] [expr {$cy - 0.085}] [expr {$cx + 0.085}] [expr {$cy + 0.085}]
    rect locali [expr {$x + 0.2}] [expr {$y + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
    rect mcon [expr {$cx - 0.085}] [expr {$cy - 0.085}] [expr {$cx + 0.085}] [expr {$cy + 0.085}]
    via1 [expr {$cx - 0.15}] [expr {$cy - 0.15}] [expr {$cx + 0.15}] [expr {$cy + 0.15}]
    via2 [expr {$cx - 0.16}] [expr {$cy - 0.16}] [expr {$cx + 0.16}] [expr {$cy + 0.16}]
}

# Read sizes
#
# Evaluates the sizes file in a safe interpreter and returns a dict of the
# keys asked for. Stops the script with one line naming the file or the
# first missing key.
proc draw::read_sizes {script path keys} {
    set reader [interp create -safe]
    if {[catch {
        set handle [open $path]
        $reader eval [read $handle]
        close $handle
    } message]} {
        puts stderr "$script: cannot read sizes from $path: $message"
        exit 1
    }
    set sizes [dict create]
    foreach key $keys {
        if {![$reader eval [list info exists $key]]} {
            puts stderr "$script: $path has no $key"
            exit 1
        }
        dict set sizes $key [$reader eval [list set $key]]
    }
    interp delete $reader
    return $sizes
}

# Write the views and report DRC
#
# Writes the GDS before saving, because saving under a path renames the
# cell. Magic's commands run at global level, as the drawing's do. Each
# error line names the rule and its first two places, and every place when
# LAYOUT_DRC_ALL is set.
proc draw::finish {script cell out_dir} {
    file mkdir $out_dir
    uplevel #0 [list gds write $out_dir/$cell.gds]
    uplevel #0 [list save $out_dir/$cell.mag]
    puts "$script: wrote $out_dir/$cell.gds"

    # run Magic's full rules
    uplevel #0 {
        select top cell
        drc style drc(full)
        drc on
        drc check
        drc catchup
    }
    set errors [uplevel #0 {drc list count total}]
    puts "$script: Magic DRC errors $errors"
    if {$errors > 0} {
        foreach {why boxes} [uplevel #0 {drc listall why}] {
            puts "$script: DRC [llength $boxes] x $why at [lrange $boxes 0 1]"
            if {[info exists ::env(LAYOUT_DRC_ALL)]} {
                foreach place $boxes {puts "  $place"}
            }
        }
    }
    uplevel #0 {quit -noprompt}
}

# Label an internal node on metal
#
# Like pin, but the label makes no port. Mirrored by draw::flip and
# draw::flip_y as rect is.
proc draw::label {name layer x1 y1 x2 y2} {
    variable flip
    variable flip_y
    if {$flip ne ""} {
        lassign [list [expr {2 * $flip - $x2}] [expr {2 * $flip - $x1}]] x1 x2
    }
    if {$flip_y ne ""} {
        lassign [list [expr {2 * $flip_y - $y2}] [expr {2 * $flip_y - $y1}]] y1 y2
    }
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    uplevel #0 [list label $name c $layer]
}

# Via stack centred on a point
#
# Stacks via1 to via3 from metal bottom up to metal top (1 to 4) at x y,
# with pads of each metal between them large enough for its minimum area.
proc draw::stack {x y bottom top} {
    set pads {2 0.2 3 0.3}
    for {set level $bottom} {$level < $top} {incr level} {
        switch $level {
            1 {via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]}
            2 {via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]}
            3 {via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]}
        }
    }
    foreach {level half} $pads {
        if {$level > $bottom && $level < $top} {
            rect metal$level [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
        }
    }
}

# Chain of single MOS gates
#
# Draws one diffusion with a gate between each pair of neighbouring
# columns, so that devices in series or sharing a terminal sit on one
# island. The options are
#   gate diff contact   Magic types of the gate, diffusion and diffusion contact
#   x y w l pitch       centre of the first column, bottom of the diffusion, gate width
#                       and length, and the distance between columns
#   columns             one net tag per column
#   open                tags of columns left without a contact, nodes inside a series stack
# Every gate is contacted above the diffusion. Returns a dict with the
# diffusion box, the x of each column and gate, the met1 strap of each
# contacted column and the met1 pad of each gate.
proc draw::mos_chain {args} {
    array set o {open {} pitch 1.1}
    array set o $args
    set l $o(l)
    set y0 $o(y)
    set y1 [expr {$o(y) + $o(w)}]
    set count [llength $o(columns)]
    set xn [expr {$o(x) + ($count - 1) * $o(pitch)}]
    set offset [expr {$o(diff) eq "pdiff" ? 0.235 : 0.19}]

    # diffusion
    set diff [list [expr {$o(x) - 0.145}] $y0 [expr {$xn + 0.145}] $y1]
    rect $o(diff) {*}$diff

    # columns
    set column_x {}
    set straps {}
    for {set index 0} {$index < $count} {incr index} {
        set xc [expr {$o(x) + $index * $o(pitch)}]
        lappend column_x $xc
        if {[lindex $o(columns) $index] in $o(open)} {
            lappend straps {}
            continue
        }
        rect $o(contact) [expr {$xc - 0.085}] [expr {$y0 + 0.06}] [expr {$xc + 0.085}] [expr {$y1 - 0.06}]
        rect locali [expr {$xc - 0.085}] [expr {$y0 - 0.02}] [expr {$xc + 0.085}] [expr {$y1 + 0.02}]
        rect mcon [expr {$xc - 0.085}] [expr {$y0 + 0.06}] [expr {$xc + 0.085}] [expr {$y1 - 0.06}]
        set strap [list [expr {$xc - 0.13}] $y0 [expr {$xc + 0.13}] $y1]
        rect metal1 {*}$strap
        lappend straps $strap
    }

    # gates with their contacts above
    set gate_x {}
    set pads {}
    set cy1 [expr {$y1 + $offset}]
    set cy2 [expr {$cy1 + 0.17}]
    for {set index 0} {$index < $count - 1} {incr index} {
        set gx [expr {$o(x) + ($index + 0.5) * $o(pitch)}]
        lappend gate_x $gx
        set half [expr {$l / 2.0}]
        rect $o(gate) [expr {$gx - $half}] $y0 [expr {$gx + $half}] $y1
        rect poly [expr {$gx - $half}] [expr {$y0 - 0.13}] [expr {$gx + $half}] $y0
        rect poly [expr {$gx - $half}] $y1 [expr {$gx + $half}] [expr {$y1 + 0.075}]
        rect poly [expr {$gx - max($half, 0.135)}] [expr {$y1 + 0.075}] [expr {$gx + max($half, 0.135)}] [expr {$cy2 + 0.08}]
        rect polycont [expr {$gx - 0.085}] $cy1 [expr {$gx + 0.085}] $cy2
        rect locali [expr {$gx - 0.085}] [expr {$cy1 - 0.1}] [expr {$gx + 0.085}] [expr {$cy2 + 0.1}]
        rect mcon [expr {$gx - 0.085}] $cy1 [expr {$gx + 0.085}] $cy2
        set pad [list [expr {$gx - 0.145}] [expr {$cy1 - 0.1}] [expr {$gx + 0.145}] [expr {$cy2 + 0.1}]]
        rect metal1 {*}$pad
        lappend pads $pad
    }
    return [dict create diff $diff column_x $column_x gate_x $gate_x straps $straps pads $pads]
}

# Switch row with split straps
#
# Draws fingers gates of w by l in one row from the first source column at
# x y, the gates of each drain tied by poly above the row and all of them
# by li and met1 gate bars there. Every column carries its contacts and li
# over the whole finger. The drain columns carry met1 from cut above the
# diffusion's bottom to its top and the source columns from its bottom to
# cut below its top, so that a drain strap and its neighbouring source
# strap run side by side on met1 over w - 2 cut only. The met1 straps are
# 0.23 um wide, the least that holds the mcon column, and the drain straps
# widen to 0.26 um over their top pad um, where the caller puts its via1.
# Returns a dict of the diffusion, the met1 gate bar and the pitch.
proc draw::switch_row {args} {
    array set o $args
    set l $o(l)
    set w $o(w)
    set cut $o(cut)
    set pitch [expr {$l + 0.29}]
    set y0 $o(y)
    set y1 [expr {$o(y) + $w}]
    set xc0 $o(x)
    set xcn [expr {$xc0 + $o(fingers) * $pitch}]
    set offset [expr {$o(diff) eq "pdiff" ? 0.235 : 0.19}]
    set reach_poly [expr {$offset + 0.22}]
    set reach [expr {$offset + 0.47}]

    # diffusion and gates
    rect $o(diff) [expr {$xc0 - 0.145}] $y0 [expr {$xcn + 0.145}] $y1
    for {set pair 0} {$pair < $o(fingers) / 2} {incr pair} {
        set drain [expr {$xc0 + (2 * $pair + 1) * $pitch}]
        set left [expr {$drain - 0.145 - $l}]
        set right [expr {$drain + 0.145 + $l}]
        foreach gx [list $left [expr {$drain + 0.145}]] {
            rect $o(gate) $gx $y0 [expr {$gx + $l}] $y1
            rect poly $gx $y1 [expr {$gx + $l}] [expr {$y1 + 0.13}]
            rect poly $gx [expr {$y0 - 0.13}] [expr {$gx + $l}] $y0
        }

        # poly contact over the drain
        rect poly $left [expr {$y1 + 0.075}] $right [expr {$y1 + $reach_poly}]
        rect poly $left $y1 [expr {$left + $l}] [expr {$y1 + 0.075}]
        rect poly [expr {$right - $l}] $y1 $right [expr {$y1 + 0.075}]
        rect polycont [expr {$drain - 0.085}] [expr {$y1 + $offset}] [expr {$drain + 0.085}] [expr {$y1 + $offset + 0.17}]
    }

    # gate bars of li and met1
    rect locali [expr {$xc0 - 0.085}] [expr {$y1 + $offset}] [expr {$xcn + 0.085}] [expr {$y1 + $offset + 0.17}]
    rect mcon [expr {$xc0 + $pitch - 0.085}] [expr {$y1 + $offset}] [expr {$xcn - $pitch + 0.085}] [expr {$y1 + $offset + 0.17}]
    set bar [list [expr {$xc0 - 0.13}] [expr {$y1 + $offset - 0.03}] [expr {$xcn + 0.13}] [expr {$y1 + $reach}]]
    rect metal1 {*}$bar

    # source and drain columns
    for {set column 0} {$column <= $o(fingers)} {incr column} {
        set xc [expr {$xc0 + $column * $pitch}]
        rect $o(contact) [expr {$xc - 0.085}] [expr {$y0 + 0.06}] [expr {$xc + 0.085}] [expr {$y1 - 0.06}]
        rect locali [expr {$xc - 0.085}] [expr {$y0 - 0.02}] [expr {$xc + 0.085}] [expr {$y1 + 0.02}]
        if {$column % 2} {
            set strap [list [expr {$y0 + $cut}] $y1]
            rect metal1 [expr {$xc - 0.13}] [expr {$y1 - $o(pad)}] [expr {$xc + 0.13}] $y1
        } else {
            set strap [list $y0 [expr {$y1 - $cut}]]
        }
        lassign $strap sy1 sy2
        rect mcon [expr {$xc - 0.085}] [expr {$sy1 + 0.06}] [expr {$xc + 0.085}] [expr {$sy2 - 0.06}]
        rect metal1 [expr {$xc - 0.115}] $sy1 [expr {$xc + 0.115}] $sy2
    }

    return [dict create diff [list [expr {$xc0 - 0.145}] $y0 [expr {$xcn + 0.145}] $y1] bar $bar pitch $pitch]
}
