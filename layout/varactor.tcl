# lo4band varactor layout
#
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/varactor.tcl
# It reads the sizes in $VARACTOR_SIZES (default build/lo4band/sizes.tcl) and
# writes lo4band_varactor.gds and .mag into $VARACTOR_OUT (default
# build/lo4band/layout).

source [file join [file dirname [info script]] draw.tcl]

set sizes_file build/lo4band/sizes.tcl
if {[info exists env(VARACTOR_SIZES)]} {set sizes_file $env(VARACTOR_SIZES)}
set out_dir build/lo4band/layout
if {[info exists env(VARACTOR_OUT)]} {set out_dir $env(VARACTOR_OUT)}

# Read the sizes
set keys {varactor_units varactor_vm varactor_w varactor_l varactor_cap_units
          varactor_cap_w varactor_cap_l bias_resistor_w bias_resistor_l}
dict for {key value} [draw::read_sizes varactor.tcl $sizes_file $keys] {
    set $key $value
}

# Check the sizes
foreach key {varactor_units varactor_vm varactor_cap_units} {
    if {![string is integer -strict [set $key]] || [set $key] < 1} {
        puts stderr "varactor.tcl: $key must be a whole number of at least 1, not '[set $key]'"
        exit 1
    }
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
# top, and the varactor array sits between them inside a p-tap ring.
set columns [expr {min(5, $varactor_units)}]
set per_column [expr {($varactor_units + $columns - 1) / $columns}]
set row_pitch [expr {$varactor_w + 2.2}]
set row_length [expr {$varactor_vm * ($varactor_l + 0.67) + 0.58}]
set column_pitch [expr {$row_length + 5.0}]
set array_x 6.0
set array_y 6.0
set array_top [expr {$array_y + ($per_column - 1) * $row_pitch + $varactor_w + 0.8}]
set mim_length [expr {$varactor_cap_units * $varactor_cap_w + ($varactor_cap_units - 1) * 1.0}]
set array_width [expr {$columns * $column_pitch}]
set side_width [expr {max($array_x + $array_width, $array_x + $mim_length + 0.3)}]
set axis [expr {$side_width + 3.0}]
set mim_y [expr {$array_top + 3.3}]
set ring_width 0.6

# Draw one side
#
# Returns the boxes that the shared rails and the ports need.
proc draw_side {} {
    global varactor_units varactor_vm varactor_w varactor_l varactor_cap_units
    global varactor_cap_w varactor_cap_l bias_resistor_w bias_resistor_l
    global columns array_x array_y array_top mim_y ring_width

    # varactor array
    set array [draw::varactor_array $array_x $array_y $varactor_w $varactor_l \
        $varactor_vm $varactor_units $columns]
    lassign [dict get $array well] wx1 wy1 wx2 wy2

    # extend the gate spines up to the MIM plate and the well spines down to the vtune rail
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

    # bias resistor from the gate node to vbias
    set resistor_x 2.5
    set pads [draw::xres $resistor_x 4.0 $bias_resistor_w [expr {$bias_resistor_l - 0.16}]]
    lassign [lindex $pads 1] px1 py1 px2 py2
    set gate_x1 [lindex [lindex [dict get $array gate_spines] 0] 0]
    set cx [expr {($px1 + $px2) / 2.0}]
    draw::via1 [expr {$cx - 0.16}] [expr {$py2 - 0.45}] [expr {$cx + 0.16}] [expr {$py2 - 0.03}]
    draw::via2 [expr {$cx - 0.16}] [expr {$py2 - 0.43}] [expr {$cx + 0.16}] [expr {$py2 - 0.05}]
    draw::rect metal3 [expr {$cx - 0.25}] [expr {$py2 - 0.5}] [expr {$gate_x1 + 0.5}] $py2
    lassign [lindex $pads 0] px1 py1 px2 py2
    draw::via1 [expr {$cx - 0.16}] [expr {$py1 + 0.03}] [expr {$cx + 0.16}] [expr {$py1 + 0.45}]
    draw::rect metal2 [expr {$cx - 0.2}] 0.0 [expr {$cx + 0.2}] [expr {$py1 + 0.48}]

    return [dict create ring $ring strap [dict get $group strap] resistor_x $resistor_x]
}

set side_p [draw_side]
set draw::flip $axis
set side_n [draw_side]
set draw::flip ""

# Shared rails
#
# vbias runs on met2 along the bottom under both resistors, vtune on met3
# above it under every well spine.
set right [expr {2 * $axis}]
draw::rect metal2 2.0 0.0 [expr {$right - 2.0}] 1.0
draw::rect metal3 [expr {$array_x}] 2.0 [expr {$right - $array_x}] 3.0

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
