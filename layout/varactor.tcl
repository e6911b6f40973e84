# lo4band varactor pair layout

source [file join [file dirname [info script]] draw.tcl]

set sizes_file build/lo4band/sizes.tcl
if {[info exists env(VARACTOR_SIZES)]} {set sizes_file $env(VARACTOR_SIZES)}
set out_dir build/lo4band/layout
if {[info exists env(VARACTOR_OUT)]} {set out_dir $env(VARACTOR_OUT)}

# Read the sizes
set counts {varactor_units varactor_vm varactor_cap_units gate_resistor_units}
set lengths {varactor_w varactor_l varactor_cap_w varactor_cap_l gate_resistor_w gate_resistor_l}
dict for {key value} [draw::read_sizes varactor.tcl $sizes_file [concat $counts $lengths]] {
    set $key $value
}

# Check the sizes
foreach key $counts {
    if {![string is integer -strict [set $key]] || [set $key] < 1} {
        puts stderr "varactor.tcl: $key must be a whole number of at least 1, not '[set $key]'"
        exit 1
    }
}
foreach key $lengths {
    if {![string is double -strict [set $key]] || !([set $key] > 0 && [set $key] < Inf)} {
        puts stderr "varactor.tcl: $key must be a finite length in um above 0, not '[set $key]'"
        exit 1
    }
}

# Magic reports a res_xhigh_po body 0.16 um longer than drawn, so each unit
# is drawn 0.16 um short, and its body must still be the least 0.35 um of
# poly.1a.
if {$gate_resistor_l < 0.51} {
    puts stderr "varactor.tcl: gate_resistor_l must be at least 0.51 um, not '$gate_resistor_l'"
    exit 1
}

drc off
units internal
snap internal
load lo4band_varactor -force
select top cell
erase *

# Floorplan
#
# The outp side is drawn left of the axis and the outn side is the same code
# mirrored about it. Rails run along the bottom, the coupling MIMs along the
# top, and the varactor array sits between them inside a p-tap ring. The gate
# resistor chain stands at the outer edge, beside the first gate spine.
set resistor_x 1.0
set resistor_y 4.0
set resistor_pitch [expr {$gate_resistor_w + 0.65}]
set resistor_right [expr {$resistor_x + ($gate_resistor_units - 1) * $resistor_pitch + $gate_resistor_w}]
set array_x [expr {max(6.0, $resistor_right + 1.9)}]
set array_y 6.0
set columns [expr {min(5, $varactor_units)}]
set per_column [expr {($varactor_units + $columns - 1) / $columns}]
set row_pitch [expr {$varactor_w + 2.2}]
set row_length [expr {$varactor_vm * ($varactor_l + 0.67) + 0.58}]
set column_pitch [expr {$row_length + 5.0}]
set array_top [expr {$array_y + ($per_column - 1) * $row_pitch + $varactor_w + 0.8}]
set mim_length [expr {$varactor_cap_units * $varactor_cap_w + ($varactor_cap_units - 1) * 1.0}]
set array_width [expr {$columns * $column_pitch}]
set side_width [expr {max($array_x + $array_width, $array_x + $mim_length + 0.3)}]
set axis [expr {$side_width + 3.0}]
set mim_y [expr {$array_top + 3.3}]
set ring_width 0.6

# Gate resistor chain
#
# Draws count res_xhigh_po units of w by l, standing side by side from x y at
# pitch apart, and joins neighbours on li into one serpentine: the top heads
# after an even unit, the bottom heads after an odd one. Unit 0 starts the
# chain at its bottom head. Returns a dict of the met1 pads of the chain's
# two free heads, start and end, and which end of its unit the end pad is.
proc gate_resistor_chain {x y w l count pitch} {
    set head 2.16
    set body [expr {$l - 0.16}]
    set units {}
    for {set unit 0} {$unit < $count} {incr unit} {
        lappend units [draw::xres [expr {$x + $unit * $pitch}] $y $w $body]
    }

    # join the neighbours
    for {set unit 0} {$unit < $count - 1} {incr unit} {
        set hy [expr {$unit % 2 ? $y : $y + $head + $body}]
        set jx1 [expr {$x + $unit * $pitch}]
        set jx2 [expr {$x + ($unit + 1) * $pitch + $w}]
        draw::rect locali $jx1 [expr {$hy + 0.83}] $jx2 [expr {$hy + $head - 0.83}]
    }

    set end [expr {$count % 2 ? "top" : "bottom"}]
    set end_pad [lindex $units end [expr {$count % 2}]]
    return [dict create start [lindex $units 0 0] end $end_pad end_side $end]
}

# Draw one side
#
# Returns the boxes that the shared rails and the ports need.
proc draw_side {} {
    global varactor_units varactor_vm varactor_w varactor_l varactor_cap_units
    global varactor_cap_w varactor_cap_l gate_resistor_units gate_resistor_w gate_resistor_l
    global columns array_x array_y mim_y ring_width resistor_x resistor_y resistor_pitch

    # varactor array
    set array [draw::varactor_array $array_x $array_y $varactor_w $varactor_l \
        $varactor_vm $varactor_units $columns]
    lassign [dict get $array well] wx1 wy1 wx2 wy2

    # Extend the gate spines up to the MIM plate and the well spines down to the vtune rail
    foreach spine [dict get $array gate_spines] {
        lassign $spine sx1 sy1 sx2 sy2
        draw::rect metal3 $sx1 $sy2 $sx2 [expr {$mim_y - 0.1}]
    }
    foreach spine [dict get $array well_spines] {
        lassign $spine sx1 sy1 sx2 sy2
        draw::rect metal3 $sx1 2.0 $sx2 $sy1
    }

    # p-tap ring
    set ring [draw::ring psd psc [expr {$wx1 - 0.6}] [expr {$wy1 - 0.6}] [expr {$wx2 + 0.6}] [expr {$wy2 + 0.6}] $ring_width]

    # coupling MIMs, bottom plate on the gate node
    set group [draw::mim_group $array_x $mim_y $varactor_cap_w $varactor_cap_l $varactor_cap_units]

    # gate resistor chain
    set chain [gate_resistor_chain $resistor_x $resistor_y $gate_resistor_w $gate_resistor_l \
        $gate_resistor_units $resistor_pitch]

    # Drop the chain's start to the met2 vbias rail
    lassign [dict get $chain start] px1 py1 px2 py2
    set cx [expr {($px1 + $px2) / 2.0}]
    draw::via1 [expr {$cx - 0.16}] [expr {$py1 + 0.03}] [expr {$cx + 0.16}] [expr {$py1 + 0.45}]
    draw::rect metal2 [expr {$cx - 0.2}] 0.0 [expr {$cx + 0.2}] [expr {$py1 + 0.48}]

    # Take the chain's end up to met3 and across to the first gate spine
    lassign [dict get $chain end] px1 py1 px2 py2
    set cx [expr {($px1 + $px2) / 2.0}]
    set run_y [expr {[dict get $chain end_side] eq "top" ? $py1 + 0.5 : $py2}]
    draw::via1 [expr {$cx - 0.16}] [expr {$run_y - 0.45}] [expr {$cx + 0.16}] [expr {$run_y - 0.03}]
    draw::via2 [expr {$cx - 0.16}] [expr {$run_y - 0.43}] [expr {$cx + 0.16}] [expr {$run_y - 0.05}]
    set gate_x1 [lindex [dict get $array gate_spines] 0 0]
    draw::rect metal3 [expr {$cx - 0.25}] [expr {$run_y - 0.5}] [expr {$gate_x1 + 1.0}] $run_y

    # Reach the run from the spine or its plate when a long chain ends above the plate
    set plate_top [lindex [dict get $group plate] 3]
    if {$run_y > $plate_top} {
        draw::rect metal3 $gate_x1 [expr {$plate_top - 1.0}] [expr {$gate_x1 + 1.0}] $run_y
    }

    return [dict create ring $ring strap [dict get $group strap]]
}

set side_p [draw_side]
set draw::flip $axis
set side_n [draw_side]
set draw::flip ""

# Shared rails
#
# vbias runs on met2 along the bottom under both resistor chains, vtune on
# met3 above it under every well spine.
set right [expr {2 * $axis}]
draw::rect metal2 [expr {$resistor_x - 0.3}] 0.0 [expr {$right - $resistor_x + 0.3}] 1.0
draw::rect metal3 $array_x 2.0 [expr {$right - $array_x}] 3.0

# Join the two rings on met1
lassign [dict get $side_p ring] rx1 ry1 rx2 ry2
draw::rect metal1 [expr {$rx2 - 0.3}] $ry1 [expr {2 * $axis - $rx2 + 0.3}] [expr {$ry1 + $ring_width}]

# Ports
lassign [dict get $side_p strap] sx1 sy1 sx2 sy2
draw::pin outp metal4 [expr {$sx1 + 1.0}] [expr {$sy1 + 1.0}] [expr {$sx1 + 1.4}] [expr {$sy1 + 1.4}] 1
draw::pin outn metal4 [expr {2 * $axis - $sx1 - 1.4}] [expr {$sy1 + 1.0}] [expr {2 * $axis - $sx1 - 1.0}] [expr {$sy1 + 1.4}] 2
draw::pin vtune metal3 [expr {$axis - 0.2}] 2.3 [expr {$axis + 0.2}] 2.7 3
draw::pin vbias metal2 [expr {$axis - 0.2}] 0.3 [expr {$axis + 0.2}] 0.7 4
draw::pin vss metal1 [expr {$axis - 0.2}] [expr {$ry1 + 0.1}] [expr {$axis + 0.2}] [expr {$ry1 + 0.5}] 5

# Write the views and report DRC
draw::finish varactor.tcl lo4band_varactor $out_dir
