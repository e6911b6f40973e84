# Drawing procedures for tracks and cuts

# Boxes are lists {x1 y1 x2 y2} in microns with x1 < x2 and y1 < y2. The
# procedures below compute boxes, so that a caller can cut them before it
# paints them with draw::boxes.
namespace eval draw {}

# Round a coordinate to the 5 nm grid
proc draw::snap {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

# Box of a straight centre-line piece
#
# A piece is {axis fixed from to}, as ::decor::spiral::trace gives it: axis h
# runs along x at y = fixed, axis v along y at x = fixed. The box is width
# wide and reaches before past from and after past to.
proc draw::piece_box {piece width {before 0.0} {after 0.0}} {
    lassign $piece axis fixed from to
    set half [expr {$width / 2.0}]
    if {$to >= $from} {
        set low [expr {$from - $before}]
        set high [expr {$to + $after}]
    } else {
        set low [expr {$to - $after}]
        set high [expr {$from + $before}]
    }
    if {$axis eq "h"} {
        return [list $low [expr {$fixed - $half}] $high [expr {$fixed + $half}]]
    }
    return [list [expr {$fixed - $half}] $low [expr {$fixed + $half}] $high]
}

# Cut one box out of a list of boxes
#
# Returns what is left of each box as up to four boxes, left and right of
# the cut over the box's full height, then below and above it.
proc draw::cut_out {boxes cut} {
    lassign $cut cx1 cy1 cx2 cy2
    set left {}
    foreach box $boxes {
        lassign $box x1 y1 x2 y2
        if {$cx2 <= $x1 || $cx1 >= $x2 || $cy2 <= $y1 || $cy1 >= $y2} {
            lappend left $box
            continue
        }
        if {$cx1 > $x1} {
            lappend left [list $x1 $y1 $cx1 $y2]
        }
        if {$cx2 < $x2} {
            lappend left [list $cx2 $y1 $x2 $y2]
        }
        set mx1 [expr {max($x1, $cx1)}]
        set mx2 [expr {min($x2, $cx2)}]
        if {$cy1 > $y1} {
            lappend left [list $mx1 $y1 $mx2 $cy1]
        }
        if {$cy2 < $y2} {
            lappend left [list $mx1 $cy2 $mx2 $y2]
        }
    }
    return $left
}

# Shrink a box on every side
#
# Returns an empty list when less than least is left in either direction.
proc draw::shrink_box {box margin {least 0.0}} {
    lassign $box x1 y1 x2 y2
    set x1 [expr {$x1 + $margin}]
    set y1 [expr {$y1 + $margin}]
    set x2 [expr {$x2 - $margin}]
    set y2 [expr {$y2 - $margin}]
    if {$x2 - $x1 < $least - 1e-9 || $y2 - $y1 < $least - 1e-9} {
        return {}
    }
    return [list $x1 $y1 $x2 $y2]
}

# Paint boxes on the 5 nm grid
proc draw::boxes {type boxes} {
    foreach box $boxes {
        rect $type {*}[lmap value $box {snap $value}]
    }
}

# Fill a box with via4 cuts
#
# Paints one via4 tile of 1.18 um, a 0.8 um cut with its border, for each
# cut, at a 1.6 um pitch and centred in the box, and returns the number of
# cuts. Magic would cut a large via4 area by itself, but for some spiral
# sizes it placed the cuts of one area on two grids 0.8 um apart, where they
# touched, and its own DRC did not report it.
proc draw::via4_array {box} {
    set tile 1.18
    set pitch 1.6
    lassign $box x1 y1 x2 y2
    set across [expr {int(floor(($x2 - $x1 - $tile) / $pitch + 1e-9)) + 1}]
    set along [expr {int(floor(($y2 - $y1 - $tile) / $pitch + 1e-9)) + 1}]
    if {$across < 1 || $along < 1} {
        return 0
    }
    set x0 [snap [expr {$x1 + ($x2 - $x1 - ($across - 1) * $pitch - $tile) / 2.0}]]
    set y0 [snap [expr {$y1 + ($y2 - $y1 - ($along - 1) * $pitch - $tile) / 2.0}]]
    for {set i 0} {$i < $across} {incr i} {
        set x [expr {$x0 + $i * $pitch}]
        for {set j 0} {$j < $along} {incr j} {
            set y [expr {$y0 + $j * $pitch}]
            rect via4 $x $y [expr {$x + $tile}] [expr {$y + $tile}]
        }
    }
    return [expr {$across * $along}]
}
