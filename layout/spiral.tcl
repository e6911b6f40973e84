# lo4band spiral layout

# Load the drawing procedures and DECOR's spiral model
# Run the script from the project root with
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/spiral.tcl
# It reads the sizes in $SPIRAL_SIZES (default build/lo4band/sizes.tcl) and
# writes lo4band_spiral.gds and .mag into $SPIRAL_OUT (default build/lo4band/layout).
set here [file dirname [file normalize [info script]]]
source [file join $here draw.tcl]
source [file join $here draw_spiral.tcl]
foreach file {decor.tcl units.tcl spiral.tcl} {
    source [file join [file dirname $here] lib decor $file]
}

# Take the sizes file and the output folder
set sizes_file build/lo4band/sizes.tcl
if {[info exists env(SPIRAL_SIZES)]} {set sizes_file $env(SPIRAL_SIZES)}
set out_dir build/lo4band/layout
if {[info exists env(SPIRAL_OUT)]} {set out_dir $env(SPIRAL_OUT)}

# Fail with one line
proc stop {message} {
    puts stderr "spiral.tcl: $message"
    exit 1
}

# Read the sizes
set keys {turns outer width space strap marker_w marker_l}
dict for {key value} [draw::read_sizes spiral.tcl $sizes_file [lmap key $keys {string cat spiral_ $key}]] {
    set [string range $key 7 end] $value
}

# Check the marker
# A marker narrower than the track would leave met5 beside it, which shorts p to n.
foreach key {width marker_w marker_l} {
    if {![string is double -strict [set $key]] || [set $key] <= 0} {
        stop "spiral_$key '[set $key]' is not a positive length in um"
    }
}
if {abs($marker_w - $width) > 1e-6} {
    stop "spiral_marker_w $marker_w must equal spiral_width $width, so that the marker cuts the whole track"
}

# Keep every edge on the 5 nm grid
# The track's edges lie half a width from the centre line, so the width
# takes a 10 nm grid.
foreach {key step} {outer 0.005 space 0.005 marker_l 0.005 width 0.01} {
    set value [set $key]
    if {![string is double -strict $value] || abs($value / $step - round($value / $step)) > 1e-6} {
        stop "spiral_$key '$value' is not a multiple of $step um"
    }
}

# Compute the model's figures for the same geometry
# The model checks the turns, widths and spaces against the kit and gives
# the underpass length and the met4 space of the strap cuts.
if {[catch {
    ::decor::spiral::compute -turns $turns -outer ${outer}u -width ${width}u \
        -space ${space}u -strap $strap -sections 0
} model]} {
    stop "the spiral model refuses the sizes: $model"
}
set underpass_length [expr {[dict get $model underpass_length] * 1e6}]
set cut_space [expr {[dict get $model cut_space] * 1e6}]
set trace_length [expr {[dict get $model trace_length] * 1e6}]
set half [expr {$width / 2.0}]

# Keep each via4 array 0.21 um inside its area
# That is more than met5.3's overlap of 0.12 um beyond a tile, and two
# arrays whose areas meet keep via4.2's 0.42 um between their tiles. An area
# narrower than one tile (via4.1 and its border) gets no array.
set via_margin 0.21
set via_least 1.18

# Trace the centre line in um, outer end first
set segments [::decor::spiral::trace $turns $outer $width $space]
set underpass [::decor::spiral::underpass_piece $segments $underpass_length]
set crossed [::decor::spiral::crossings $segments $underpass]
if {[llength $crossed] != $turns} {
    stop "the underpass crosses [llength $crossed] turns, not $turns"
}

# Draw each segment out to the corner squares
# The outer end stays flush with the start of the centre line, where p
# sits, and the inner end reaches half a width on to cover the via landing.
set trace_boxes {}
set index 0
foreach segment $segments {
    lappend trace_boxes [draw::piece_box $segment $width [expr {$index ? $half : 0.0}] $half]
    incr index
}

# Find the electrical midpoint
# The marker's middle lies half the path length from p to n, which runs
# along the trace and then along the underpass.
set middle [expr {($trace_length + $underpass_length) / 2.0}]
set position 0.0
set index 0
foreach segment $segments {
    set length [::decor::spiral::piece_length $segment]
    if {$middle < $position + $length} {
        break
    }
    set position [expr {$position + $length}]
    incr index
}
set marker_segment $index
lassign [lindex $segments $index] marker_axis marker_fixed marker_from marker_to
set sense [expr {$marker_to > $marker_from ? 1.0 : -1.0}]
set marker_centre [expr {$marker_from + $sense * ($middle - $position)}]
set marker_piece [list $marker_axis $marker_fixed \
    [expr {$marker_centre - $sense * $marker_l / 2.0}] [expr {$marker_centre + $sense * $marker_l / 2.0}]]

# Keep the marker and its strap cut on the straight part of its segment
set marker_low [expr {min($marker_from, $marker_to)}]
set marker_high [expr {max($marker_from, $marker_to)}]
set room_low [expr {$marker_low + ($index ? $half : 0.0)}]
set room_high [expr {$marker_high - $half}]
set cut_low [expr {$marker_centre - $marker_l / 2.0 - $cut_space}]
set cut_high [expr {$marker_centre + $marker_l / 2.0 + $cut_space}]
if {$cut_low < $room_low - 1e-6 || $cut_high > $room_high + 1e-6} {
    stop [format "the marker at %.3f um along the trace reaches into a corner of segment %d" $middle $marker_segment]
}

# Keep the marker and its strap cut off the underpass
set underpass_box [draw::piece_box $underpass $width $half $half]
set marker_cut [draw::piece_box [list $marker_axis $marker_fixed $cut_low $cut_high] [expr {$width + $space}]]
lassign $underpass_box x1 y1 x2 y2
lassign $marker_cut mx1 my1 mx2 my2
if {$mx1 < $x2 - 1e-6 && $mx2 > $x1 + 1e-6 && $my1 < $y2 - 1e-6 && $my2 > $y1 + 1e-6} {
    stop [format "the marker at %.3f um along the trace meets an underpass crossing" $middle]
}

# Cut the strap where the underpass passes under and under the marker
# Each cut spans the track and half a space beside it, which stays clear of
# the next turn.
set cuts {}
if {$strap} {
    foreach cut [::decor::spiral::strap_cuts $segments $underpass $crossed $width $cut_space] {
        lassign $cut axis fixed low high
        lappend cuts [draw::piece_box [list $axis $fixed $low $high] [expr {$width + $space}]]
    }
    lappend cuts $marker_cut
}
set strap_boxes {}
if {$strap} {
    set strap_boxes $trace_boxes
    foreach cut $cuts {
        set strap_boxes [draw::cut_out $strap_boxes $cut]
    }
}

# Place the ports
# Each label sits on plain met5, clear of the via4 cuts, so that Magic
# attaches it to met5.
lassign [lindex $segments 0] - first_fixed first_from first_to
set first_sense [expr {$first_to > $first_from ? 1.0 : -1.0}]
set p_label [draw::piece_box [list [lindex $segments 0 0] $first_fixed \
    [expr {$first_from + $first_sense * 0.2}] [expr {$first_from + $first_sense * 0.7}]] 0.5]
set p_clear [draw::piece_box [list [lindex $segments 0 0] $first_fixed $first_from \
    [expr {$first_from + $first_sense * 1.0}]] $width]
lassign $underpass under_axis under_fixed under_from under_to
set under_sense [expr {$under_to > $under_from ? 1.0 : -1.0}]
set pad [draw::piece_box [list $under_axis $under_fixed $under_to $under_to] $width $half $half]
set n_label [draw::piece_box [list $under_axis $under_fixed \
    [expr {$under_to + $under_sense * ($half - 0.7)}] [expr {$under_to + $under_sense * ($half - 0.2)}]] 0.5]
set n_clear [draw::piece_box [list $under_axis $under_fixed \
    [expr {$under_to + $under_sense * ($half - 1.0)}] [expr {$under_to + $under_sense * $half}]] $width]

# Share the trace between the segments without overlap
# Each segment takes the corner square at its end, so that the via arrays
# of two segments never overlap in a corner.
set shares {}
set index 0
foreach segment $segments {
    lappend shares [draw::piece_box $segment $width [expr {$index ? -$half : 0.0}] $half]
    incr index
}

# Lay out the via4 arrays
# The strap's arrays run along the whole strapped track and cover the inner
# landing. Without the strap the inner landing gets an array of its own.
if {$strap} {
    set areas $shares
    foreach cut $cuts {
        set areas [draw::cut_out $areas $cut]
    }
} else {
    set areas [list [draw::piece_box [list $under_axis $under_fixed $under_from $under_from] $width $half $half]]
}
lappend areas $pad
foreach clear [list $p_clear $n_clear] {
    set areas [draw::cut_out $areas $clear]
}
set via_boxes {}
foreach area $areas {
    set box [draw::shrink_box $area $via_margin $via_least]
    if {[llength $box]} {
        lappend via_boxes $box
    }
}

# Open an empty cell
drc off
units internal
snap internal
load lo4band_spiral -force
select top cell
erase *

# Paint the metals, then the via4 arrays, then the marker
# Painting a metal over a via4 tile can replace the tile, so the tiles come
# after the metals.
draw::boxes metal5 $trace_boxes
draw::boxes metal5 [list $pad]
draw::boxes metal4 $strap_boxes
draw::boxes metal4 [list $underpass_box]
set via_cuts 0
foreach box $via_boxes {
    incr via_cuts [draw::via4_array $box]
}
draw::boxes rm5 [list [draw::piece_box $marker_piece $width]]

# Label the ports
draw::pin p metal5 {*}[lmap value $p_label {draw::snap $value}] 1
draw::pin n metal5 {*}[lmap value $n_label {draw::snap $value}] 2

# Report the geometry
puts [format "spiral.tcl: %d turns, %.3f um outer, %.3f um track, %.3f um space, strap %d" $turns $outer $width $space $strap]
puts [format "spiral.tcl: trace %.3f um, underpass %.3f um, %d crossings, %d strap cuts, %d via4 cuts" \
    $trace_length $underpass_length [llength $crossed] [llength $cuts] $via_cuts]
puts [format "spiral.tcl: marker %.3f by %.3f um at %.3f um along the trace, on segment %d" \
    $marker_w $marker_l $middle $marker_segment]

# Write the views and report DRC
draw::finish spiral.tcl lo4band_spiral $out_dir
