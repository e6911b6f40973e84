# lo4band bank layout
#
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/bank.tcl
# It reads the sizes in $BANK_SIZES (default build/lo4band/sizes.tcl) and
# writes lo4band_bank.gds and .mag into $BANK_OUT (default build/lo4band/layout).

source [file join [file dirname [info script]] draw.tcl]

set sizes_file build/lo4band/sizes.tcl
if {[info exists env(BANK_SIZES)]} {set sizes_file $env(BANK_SIZES)}
set out_dir build/lo4band/layout
if {[info exists env(BANK_OUT)]} {set out_dir $env(BANK_OUT)}

# Read the sizes
set keys {bias_resistor_w bias_resistor_l driver_nmos_w driver_pmos_w driver_l}
foreach branch {0 1} {
    foreach key {mim_units mim_w mim_l gate_cap_units gate_cap_w gate_cap_l well_cap_units
                 well_cap_w well_cap_l var_units var_vm var_w var_l switch_fingers
                 switch_finger_w switch_l} {
        lappend keys bank${branch}_$key
    }
}
dict for {key value} [draw::read_sizes bank.tcl $sizes_file $keys] {
    set $key $value
}

# Check the counts
foreach branch {0 1} {
    foreach key {mim_units gate_cap_units well_cap_units var_units var_vm} {
        set value [set bank${branch}_$key]
        if {![string is integer -strict $value] || $value < 1} {
            puts stderr "bank.tcl: bank${branch}_$key must be a whole number of at least 1, not '$value'"
            exit 1
        }
    }
    set fingers [set bank${branch}_switch_fingers]
    if {![string is integer -strict $fingers] || $fingers < 2 || $fingers % 2} {
        puts stderr "bank.tcl: bank${branch}_switch_fingers must be an even number of at least 2, not '$fingers'"
        exit 1
    }
}

drc off
units internal
snap internal
load lo4band_bank -force
select top cell
erase *

set ring_width 0.6
set dummy_tab 2.0
set plate_gap 1.2
set rows_x 7.0

# Floorplan
#
# Each branch has its outp and outn halves mirrored about the branch's own
# horizontal axis, with the well-coupling rows next to the axis and the
# gate-coupling rows outside them. Branch 1 sits above branch 0 with its
# halves swapped, so that the two outp halves face each other. The varactor
# array of each half lies under its gate-coupling row. The switch, its
# resistors and the driver stand right of the rows on the branch's axis.
# vbias and vtune come in on met2 trunks along the left edge, and vbias
# reaches each driver on a met4 line along the branch's axis.

# Draw one half of one branch
#
# Draws upwards from the branch axis at y0, or downwards when draw::flip_y
# holds y0, and returns the boxes that the axis column and the ports need,
# in the upward frame.
proc draw_half {branch y0} {
    global ring_width dummy_tab plate_gap rows_x bias_resistor_w bias_resistor_l
    foreach key {mim_units mim_w mim_l gate_cap_units gate_cap_w gate_cap_l well_cap_units
                 well_cap_w well_cap_l var_units var_vm var_w var_l} {
        set $key [set ::bank${branch}_$key]
    }

    # rows and rails
    set rail_y1 [expr {$y0 + 0.5}]
    set rail_y2 [expr {$rail_y1 + 1.0}]
    set well_y [expr {$rail_y2 + 2.0}]
    set well_top [expr {$well_y + $well_cap_l}]
    set gate_y [expr {$well_top + 5.0}]
    set gate_top [expr {$gate_y + $gate_cap_l}]

    # well-coupling row with the direct MIM on the same plate
    set well_dummy_x [expr {$rows_x + $dummy_tab + 0.3}]
    draw::mim_dummy $well_dummy_x $well_y $well_cap_w $well_cap_l left
    set well_x [expr {$well_dummy_x + $well_cap_w + 0.3 + $plate_gap + 0.3}]
    set well_group [draw::mim_group $well_x $well_y $well_cap_w $well_cap_l $well_cap_units]
    lassign [dict get $well_group plate] apx1 apy1 apx2 apy2
    set mim_x [expr {$apx2 - 0.3 + 1.0}]
    set mim_group [draw::mim_group $mim_x $well_y $mim_w $mim_l $mim_units]
    lassign [dict get $mim_group plate] - - mpx2 -
    set plate_right [expr {$mpx2 + 1.8}]
    draw::rect metal3 $apx1 $apy1 $plate_right $apy2
    draw::mim_dummy [expr {$plate_right + $plate_gap + 0.3}] $well_y $well_cap_w $well_cap_l right
    set well_right [expr {$plate_right + $plate_gap + 0.6 + $well_cap_w + $dummy_tab}]

    # gate-coupling row
    set gate_dummy_x [expr {$rows_x + $dummy_tab + 0.3}]
    draw::mim_dummy $gate_dummy_x $gate_y $gate_cap_w $gate_cap_l left
    set gate_x [expr {$gate_dummy_x + $gate_cap_w + 0.3 + $plate_gap + 0.3}]
    set gate_group [draw::mim_group $gate_x $gate_y $gate_cap_w $gate_cap_l $gate_cap_units]
    lassign [dict get $gate_group plate] gpx1 gpy1 gpx2 gpy2
    draw::mim_dummy [expr {$gpx2 + $plate_gap + 0.3}] $gate_y $gate_cap_w $gate_cap_l right
    set gate_right [expr {$gpx2 + $plate_gap + 0.6 + $gate_cap_w + $dummy_tab}]

    # varactor array under the gate-coupling row
    #
    # Its spines are met2, so that they pass under the MIM plates. Vias to
    # met3 stay clear of every MIM unit.
    set row_pitch [expr {$var_w + 2.2}]
    set per_column [expr {int(floor(($gate_cap_l - 1.0 - $var_w) / $row_pitch)) + 1}]
    set columns [expr {($var_units + $per_column - 1) / $per_column}]
    set array_x [expr {$rows_x + 2.0}]
    set array [draw::varactor_array $array_x [expr {$gate_y + 0.5}] $var_w $var_l $var_vm $var_units $columns metal2]
    lassign [dict get $array well] wx1 wy1 wx2 wy2
    set ring [draw::ring psd psc [expr {$wx1 - 0.6}] [expr {$wy1 - 0.6}] [expr {$wx2 + 0.6}] [expr {$wy2 + 0.6}] $ring_width]

    # gate skirt under the row, and the gate spines down to it
    #
    # The skirt keeps 1.5 um from the dummies' units and 2 um from the
    # well-coupling units, past the 1.34 um that capm.11 asks of foreign met3.
    set skirt_y1 [expr {$gate_y - 3.0}]
    set skirt_y2 [expr {$gate_y - 1.5}]
    draw::rect metal3 [expr {$array_x - 0.2}] $skirt_y1 $gpx2 $skirt_y2
    draw::rect metal3 $gpx1 $skirt_y1 $gpx2 $gpy1
    foreach spine [dict get $array gate_spines] {
        lassign $spine sx1 sy1 sx2 sy2
        draw::rect metal2 $sx1 [expr {$skirt_y1 + 0.1}] $sx2 $sy1
        draw::via2 [expr {$sx1 + 0.2}] [expr {$skirt_y1 + 0.2}] [expr {$sx2 - 0.2}] [expr {$skirt_y2 - 0.2}]
    }

    # well spines down under the well-coupling row to the well rail
    foreach spine [dict get $array well_spines] {
        lassign $spine sx1 sy1 sx2 sy2
        draw::rect metal2 $sx1 $rail_y1 $sx2 $sy1
        draw::via2 [expr {$sx1 + 0.2}] [expr {$rail_y1 + 0.15}] [expr {$sx2 - 0.2}] [expr {$rail_y2 - 0.15}]
        draw::via3 [expr {$sx1 + 0.2}] [expr {$rail_y1 + 0.15}] [expr {$sx2 - 0.2}] [expr {$rail_y2 - 0.15}]
    }

    # well rail, tied up to the well-coupling tops
    lassign [dict get $well_group strap] tx1 ty1 tx2 ty2
    draw::rect metal4 4.8 $rail_y1 [expr {$tx1 + 4.0}] $rail_y2
    draw::rect metal4 [expr {$tx1 + 1.0}] $rail_y1 [expr {$tx1 + 4.0}] [expr {$ty1 + 1.0}]

    # direct MIM top up to the gate-coupling tops
    #
    # A via4 over a MIM contact would cut it, so both via4 arrays sit on met4
    # tabs that reach past the top plates.
    lassign [dict get $mim_group strap] mx1 my1 mx2 my2
    set via_x [expr {($mx1 + $mx2) / 2.0}]
    set mim_top [expr {$well_y + $mim_l}]
    draw::rect metal4 [expr {$via_x - 1.0}] $my1 [expr {$via_x + 1.0}] [expr {$mim_top + 2.5}]
    draw::via4 [expr {$via_x - 0.6}] [expr {$mim_top + 1.0}] [expr {$via_x + 0.6}] [expr {$mim_top + 2.2}]
    lassign [dict get $gate_group strap] sx1 sy1 sx2 sy2
    draw::rect metal4 [expr {$sx2 - 2.0}] $sy1 $sx2 [expr {$gate_top + 2.5}]
    draw::via4 [expr {$sx2 - 1.6}] [expr {$gate_top + 1.0}] [expr {$sx2 - 0.4}] [expr {$gate_top + 2.2}]
    draw::rect metal5 [expr {$via_x - 1.0}] [expr {$mim_top + 0.8}] [expr {$via_x + 1.0}] [expr {$gate_top + 2.4}]
    draw::rect metal5 [expr {$sx2 - 2.0}] [expr {$gate_top + 0.8}] [expr {$via_x + 1.0}] [expr {$gate_top + 2.4}]

    # switch node run under the right dummy
    set node_y [expr {$well_y + $well_cap_l / 2.0}]
    draw::via2 [expr {$mpx2 + 0.2}] [expr {$node_y - 0.7}] [expr {$plate_right - 0.4}] [expr {$node_y + 0.7}]
    draw::rect metal2 [expr {$mpx2 + 0.15}] [expr {$node_y - 0.5}] $well_right [expr {$node_y + 0.5}]

    # well resistor: bottom down to the well rail, top to the vtune trunk
    set length [expr {$bias_resistor_l - 0.16}]
    set well_pads [draw::xres 5.0 [expr {$rail_y2 + 0.5}] $bias_resistor_w $length]
    lassign [lindex $well_pads 0] px1 py1 px2 py2
    set cx [expr {($px1 + $px2) / 2.0}]
    draw::via1 [expr {$cx - 0.16}] [expr {$py1 + 0.03}] [expr {$cx + 0.16}] [expr {$py1 + 0.45}]
    draw::via2 [expr {$cx - 0.16}] [expr {$py1 + 0.05}] [expr {$cx + 0.16}] [expr {$py1 + 0.43}]
    draw::via3 [expr {$cx - 0.16}] [expr {$py1 + 0.07}] [expr {$cx + 0.16}] [expr {$py1 + 0.41}]
    draw::rect metal3 [expr {$cx - 0.35}] [expr {$py1 - 0.05}] [expr {$cx + 0.35}] [expr {$py1 + 0.55}]
    draw::rect metal4 [expr {$cx - 0.3}] $rail_y1 [expr {$cx + 0.3}] [expr {$py1 + 0.5}]
    lassign [lindex $well_pads 1] px1 py1 px2 py2
    draw::rect metal1 1.5 [expr {$py2 - 0.5}] $px2 $py2
    draw::via1 1.6 [expr {$py2 - 0.47}] 2.0 [expr {$py2 - 0.03}]

    # gate resistor: top to the first gate spine, bottom to the vbias trunk
    set gate_pads [draw::xres 3.5 [expr {$gate_y - 14.0}] $bias_resistor_w $length]
    lassign [lindex $gate_pads 1] px1 py1 px2 py2
    set cx [expr {($px1 + $px2) / 2.0}]
    draw::via1 [expr {$cx - 0.16}] [expr {$py2 - 0.45}] [expr {$cx + 0.16}] [expr {$py2 - 0.03}]
    draw::rect metal2 [expr {$cx - 0.2}] [expr {$py2 - 0.48}] [expr {$array_x + 0.5}] $py2
    lassign [lindex $gate_pads 0] px1 py1 px2 py2
    draw::rect metal1 0.1 $py1 $px2 [expr {$py1 + 0.5}]
    draw::via1 0.2 [expr {$py1 + 0.03}] 0.6 [expr {$py1 + 0.47}]

    return [dict create node_y $node_y right [expr {max($gate_right, $well_right)}] \
        gate_strap [dict get $gate_group strap] top [expr {$gate_top + 2.5}] \
        out_run [list [expr {$sx2 - 2.0}] [expr {$gate_top + 0.8}] [expr {$via_x + 1.0}] [expr {$gate_top + 2.4}]] \
        out_column [list [expr {$via_x - 1.0}] [expr {$mim_top + 0.8}] [expr {$via_x + 1.0}] [expr {$gate_top + 2.4}]]]
}

# Mirror a box about a horizontal axis
proc mirror_box {box axis} {
    lassign $box x1 y1 x2 y2
    return [list $x1 [expr {2 * $axis - $y2}] $x2 [expr {2 * $axis - $y1}]]
}

# Draw the axis column of one branch
#
# Draws the switch between the two switch-node runs, the resistors that hold
# the switch nodes, and the driver inverter, all right of the rows. The upper
# half's node goes to the switch's source bus and the lower half's to its
# drain bus. Returns the boxes that the trunks and ports need.
proc draw_axis {branch axis node_up node_down half_right column_x} {
    global ring_width bias_resistor_w bias_resistor_l driver_nmos_w driver_pmos_w driver_l
    set fingers [set ::bank${branch}_switch_fingers]
    set finger_w [set ::bank${branch}_switch_finger_w]
    set switch_l [set ::bank${branch}_switch_l]

    # switch row
    set length [expr {$fingers * ($switch_l + 0.29)}]
    set row_x [expr {$column_x + 5.0}]
    set row_y [expr {$axis - $finger_w / 2.0}]
    set buses [list [list D 0.3 [expr {$finger_w / 2.0 - 0.8}]] [list S [expr {$finger_w / 2.0 + 0.8}] [expr {$finger_w - 0.3}]]]
    set switch [draw::mos_row gate nfet diff ndiff contact ndc x $row_x y $row_y w $finger_w l $switch_l \
        units [lrepeat [expr {$fingers / 2}] D] top D bottom D buses $buses]
    lassign [dict get $switch diff] sx1 sy1 sx2 sy2

    # driver nfet beside the switch, in the same p-tap ring
    set driver_y [expr {$axis + 1.0}]
    set nfet_x [expr {$sx2 + 3.5}]
    set nfet [draw::mos_row gate nfet diff ndiff contact ndc x $nfet_x y $driver_y \
        w [expr {$driver_nmos_w / 2.0}] l $driver_l units N top N buses {{S 0.07 0.43}}]
    lassign [dict get $nfet diff] nx1 ny1 nx2 ny2
    set ring [draw::ring psd psc [expr {$sx1 - 1.0}] [expr {$sy1 - 1.31}] [expr {$nx2 + 1.0}] [expr {$sy2 + 1.31}] $ring_width]
    lassign $ring rx1 ry1 rx2 ry2

    # driver pfet in its n-tap ring and n-well
    set pfet_x [expr {$rx2 + 2.5}]
    set pfet [draw::mos_row gate pfet diff pdiff contact pdc x $pfet_x y $driver_y \
        w [expr {$driver_pmos_w / 2.0}] l $driver_l units P top P buses {{S 0.2 0.8}}]
    lassign [dict get $pfet diff] px1 py1 px2 py2
    set pring [draw::ring nsd nsc [expr {$px1 - 1.0}] [expr {$py1 - 1.5}] [expr {$px2 + 1.0}] [expr {$py2 + 1.31}] $ring_width]
    lassign $pring wx1 wy1 wx2 wy2
    draw::rect nwell [expr {$wx1 - 0.4}] [expr {$wy1 - 0.4}] [expr {$wx2 + 0.4}] [expr {$wy2 + 0.4}]

    # switch nodes into the source and drain buses
    lassign [dict get $switch buses D] dy1 dy2
    lassign [dict get $switch buses S] qy1 qy2
    set jog_up [expr {$column_x + 1.0}]
    set jog_down [expr {$column_x + 2.6}]
    draw::rect metal2 $half_right [expr {$node_up - 0.5}] [expr {$jog_up + 0.6}] [expr {$node_up + 0.5}]
    draw::rect metal2 $jog_up $qy1 [expr {$jog_up + 0.6}] [expr {$node_up + 0.5}]
    draw::rect metal2 $jog_up $qy1 [expr {$sx1 + 0.2}] $qy2
    draw::rect metal2 $half_right [expr {$node_down - 0.5}] [expr {$jog_down + 0.6}] [expr {$node_down + 0.5}]
    draw::rect metal2 $jog_down [expr {$node_down - 0.5}] [expr {$jog_down + 0.6}] $dy2
    draw::rect metal2 $jog_down $dy1 [expr {$sx1 + 0.2}] $dy2

    # gate tie on met2 past the buses' right end
    set top_bar [dict get $switch bars top]
    set bottom_bar [dict get $switch bars bottom]
    set tie_x [expr {[lindex $top_bar 2] + 0.7}]
    foreach bar [list $top_bar $bottom_bar] {
        lassign $bar bx1 by1 bx2 by2
        draw::rect metal1 $bx2 $by1 [expr {$tie_x + 0.45}] $by2
        draw::via1 $tie_x [expr {$by1 + 0.05}] [expr {$tie_x + 0.4}] [expr {$by2 - 0.05}]
    }
    set b_y [expr {$ry2 + 1.0}]
    draw::rect metal2 $tie_x [lindex $bottom_bar 1] [expr {$tie_x + 0.4}] [expr {$b_y + 0.5}]
    draw::via2 $tie_x [expr {$b_y + 0.05}] [expr {$tie_x + 0.4}] [expr {$b_y + 0.45}]

    # driver gates on a met3 run above the rings
    set b_right $tie_x
    foreach row [list $nfet $pfet] {
        lassign [dict get $row bars top] bx1 by1 bx2 by2
        draw::via1 [expr {$bx1 + 0.05}] [expr {$by1 + 0.05}] [expr {$bx1 + 0.45}] [expr {$by2 - 0.05}]
        draw::via2 [expr {$bx1 + 0.05}] [expr {$by1 + 0.05}] [expr {$bx1 + 0.45}] [expr {$by2 - 0.05}]
        draw::rect metal3 $bx1 $by1 [expr {$bx1 + 0.5}] [expr {$b_y + 0.5}]
        set b_right [expr {max($b_right, $bx1 + 0.5)}]
    }
    set gate_run [list $tie_x $b_y $b_right [expr {$b_y + 0.5}]]
    draw::rect metal3 {*}$gate_run

    # driver output line between the switch and the nfet
    set nb_x [expr {$sx2 + 2.0}]
    set drain_y [expr {$driver_y - 0.9}]
    foreach row [list $nfet $pfet] {
        lassign [dict get $row diff] x1 y1 x2 y2
        set drain [expr {($x1 + $x2) / 2.0}]
        draw::rect metal1 [expr {$drain - 0.13}] [expr {$drain_y - 0.03}] [expr {$drain + 0.13}] $y1
        draw::via1 [expr {$drain - 0.13}] $drain_y [expr {$drain + 0.13}] [expr {$drain_y + 0.3}]
        draw::rect metal2 $nb_x [expr {$drain_y - 0.03}] [expr {$drain + 0.16}] [expr {$drain_y + 0.33}]
    }

    # nfet sources to the ring
    lassign [dict get $nfet buses S] by1 by2
    draw::rect metal2 [expr {$nx1 - 0.2}] $by1 [expr {$rx2 - 0.05}] $by2
    draw::via1 [expr {$rx2 - 0.5}] [expr {$by1 + 0.05}] [expr {$rx2 - 0.1}] [expr {$by2 - 0.05}]

    # resistors from each switch node to the driver output
    set length [expr {$bias_resistor_l - 0.16}]
    set head_length [expr {$length + 2 * 2.16}]
    set up_pads [draw::xres [expr {$jog_up + 0.125}] [expr {$node_up + 1.0}] $bias_resistor_w $length]
    set down_pads [draw::xres [expr {$jog_down + 0.125}] [expr {$node_down - 1.0 - $head_length}] $bias_resistor_w $length]
    lassign [lindex $up_pads 0] px1 py1 px2 py2
    set cx [expr {($px1 + $px2) / 2.0}]
    draw::via1 [expr {$cx - 0.16}] [expr {$py1 + 0.03}] [expr {$cx + 0.16}] [expr {$py1 + 0.45}]
    draw::rect metal2 [expr {$cx - 0.3}] $node_up [expr {$cx + 0.3}] [expr {$py1 + 0.48}]
    lassign [lindex $down_pads 1] px1 py1 px2 py2
    set cx [expr {($px1 + $px2) / 2.0}]
    draw::via1 [expr {$cx - 0.16}] [expr {$py2 - 0.45}] [expr {$cx + 0.16}] [expr {$py2 - 0.03}]
    draw::rect metal2 [expr {$cx - 0.3}] [expr {$py2 - 0.48}] [expr {$cx + 0.3}] $node_down
    set far_up [lindex $up_pads 1]
    set far_down [lindex $down_pads 0]
    set nb_top [expr {[lindex $far_up 3] - 0.03}]
    set nb_bottom [expr {[lindex $far_down 1] + 0.03}]
    foreach pad [list $far_up $far_down] y [list [expr {$nb_top - 0.42}] $nb_bottom] {
        lassign $pad px1 - px2 -
        set cx [expr {($px1 + $px2) / 2.0}]
        draw::via1 [expr {$cx - 0.16}] $y [expr {$cx + 0.16}] [expr {$y + 0.42}]
        draw::rect metal2 [expr {$cx - 0.2}] [expr {$y - 0.03}] [expr {$nb_x + 0.4}] [expr {$y + 0.45}]
    }
    draw::rect metal2 $nb_x [expr {$nb_bottom - 0.03}] [expr {$nb_x + 0.4}] [expr {$nb_top + 0.03}]

    return [dict create ring $ring pring $pring gate_run $gate_run \
        pfet_bus [list [lindex [dict get $pfet diff] 0] [lindex [dict get $pfet buses S] 0] [lindex [dict get $pfet diff] 2] [lindex [dict get $pfet buses S] 1]] \
        right [expr {$wx2 + 0.4}]]
}

# Half heights
proc half_height {branch} {
    return [expr {0.5 + 1.0 + 2.0 + [set ::bank${branch}_well_cap_l] + 5.0 + [set ::bank${branch}_gate_cap_l] + 2.5}]
}

# Draw both branches
#
# Branch 0's upper half is the outp side and its lower half the outn side;
# branch 1 is the other way round.
set axis0 [expr {[half_height 0] + 1.0}]
set axis1 [expr {$axis0 + [half_height 0] + 4.0 + [half_height 1]}]
set top [expr {$axis1 + [half_height 1] + 1.0}]
set halves [dict create]
foreach branch {0 1} axis [list $axis0 $axis1] {
    dict set halves $branch up [draw_half $branch $axis]
    set draw::flip_y $axis
    set down [draw_half $branch $axis]
    set draw::flip_y ""
    dict set halves $branch down $down
}
set rows_right 0.0
foreach branch {0 1} {
    foreach half {up down} {
        set rows_right [expr {max($rows_right, [dict get $halves $branch $half right])}]
    }
}

# Joins of the outputs on met5
#
# outp joins branch 0's upper half to branch 1's lower half across the gap
# between the branches. outn joins branch 0's lower half at the bottom to
# branch 1's upper half at the top on a trunk right of the rows.
set out_trunk_x [expr {$rows_right + 1.0}]
lassign [dict get $halves 0 up out_column] cx1 - cx2 -
lassign [dict get $halves 0 up out_run] - ry1 - -
lassign [mirror_box [dict get $halves 1 down out_run] $axis1] rx1 - rx2 ry2
draw::rect metal5 [expr {min($rx1, $cx1)}] [lindex [mirror_box [dict get $halves 1 down out_run] $axis1] 1] [expr {max($rx2, $cx2)}] $ry2
draw::rect metal5 $cx1 $ry1 $cx2 $ry2
foreach {branch half axis} [list 0 down $axis0 1 up $axis1] {
    set run [dict get $halves $branch $half out_run]
    if {$half eq "down"} {set run [mirror_box $run $axis]}
    lassign $run rx1 ry1 rx2 ry2
    draw::rect metal5 $rx1 $ry1 [expr {$out_trunk_x + 2.0}] $ry2
}
set bottom_run [mirror_box [dict get $halves 0 down out_run] $axis0]
set top_run [dict get $halves 1 up out_run]
draw::rect metal5 $out_trunk_x [lindex $bottom_run 1] [expr {$out_trunk_x + 2.0}] [lindex $top_run 3]

# Axis columns
set column_x [expr {$out_trunk_x + 4.0}]
set columns {}
foreach branch {0 1} axis [list $axis0 $axis1] {
    set up [dict get $halves $branch up]
    set down [dict get $halves $branch down]
    set node_down [expr {2 * $axis - [dict get $down node_y]}]
    lappend columns [draw_axis $branch $axis [dict get $up node_y] $node_down \
        [expr {min([dict get $up right], [dict get $down right])}] $column_x]
}
set right 0.0
foreach column $columns {
    set right [expr {max($right, [dict get $column right])}]
}

# Left trunks
draw::rect metal2 0.0 0.0 0.8 $top
draw::rect metal2 1.4 0.0 2.2 $top

# vbias lines along each branch's axis on met4, down to each driver's pfet sources
foreach axis [list $axis0 $axis1] column $columns {
    draw::via2 0.1 [expr {$axis - 0.3}] 0.7 [expr {$axis + 0.3}]
    draw::via3 0.1 [expr {$axis - 0.3}] 0.7 [expr {$axis + 0.3}]
    draw::rect metal3 0.0 [expr {$axis - 0.4}] 0.8 [expr {$axis + 0.4}]
    lassign [dict get $column pfet_bus] bx1 by1 bx2 by2
    set drop_x [expr {$bx1 + 0.2}]
    draw::rect metal4 0.0 [expr {$axis - 0.15}] [expr {$drop_x + 0.6}] [expr {$axis + 0.15}]
    draw::via3 $drop_x [expr {$axis - 0.2}] [expr {$drop_x + 0.4}] [expr {$axis + 0.2}]
    draw::rect metal3 [expr {$drop_x - 0.06}] [expr {$axis - 0.26}] [expr {$drop_x + 0.46}] $by2
    draw::via2 $drop_x [expr {$by1 + 0.05}] [expr {$drop_x + 0.4}] [expr {$by2 - 0.05}]
}

# Supply trunks right of the columns, on met3
set vss_x [expr {$right + 1.5}]
set vdd_x [expr {$vss_x + 2.0}]
set right [expr {$vdd_x + 1.5}]
draw::rect metal3 $vss_x 0.0 [expr {$vss_x + 1.0}] $top
draw::rect metal3 $vdd_x 0.0 [expr {$vdd_x + 1.0}] $top
foreach column $columns {
    foreach {name trunk} [list ring $vss_x pring $vdd_x] {
        lassign [dict get $column $name] rx1 ry1 rx2 ry2
        draw::rect metal1 $rx1 $ry1 [expr {$trunk + 1.0}] [expr {$ry1 + $ring_width}]
        draw::via1 [expr {$trunk + 0.1}] [expr {$ry1 + 0.1}] [expr {$trunk + 0.9}] [expr {$ry1 + $ring_width - 0.1}]
        draw::via2 [expr {$trunk + 0.1}] [expr {$ry1 + 0.1}] [expr {$trunk + 0.9}] [expr {$ry1 + $ring_width - 0.1}]
    }
}

# Ports
set strap [dict get $halves 0 up gate_strap]
draw::pin outp metal4 [expr {[lindex $strap 0] + 1.0}] [expr {[lindex $strap 1] + 1.0}] [expr {[lindex $strap 0] + 1.4}] [expr {[lindex $strap 1] + 1.4}] 1
set draw::flip_y $axis0
draw::pin outn metal4 [expr {[lindex $strap 0] + 1.0}] [expr {[lindex $strap 1] + 1.0}] [expr {[lindex $strap 0] + 1.4}] [expr {[lindex $strap 1] + 1.4}] 2
set draw::flip_y ""
draw::pin vtune metal2 1.5 0.1 2.1 0.7 3
draw::pin vbias metal2 0.1 0.1 0.7 0.7 4
foreach name {b0 b1} column $columns index {5 6} {
    lassign [dict get $column gate_run] gx1 gy1 gx2 gy2
    draw::pin $name metal3 [expr {$gx2 - 0.45}] [expr {$gy1 + 0.05}] [expr {$gx2 - 0.05}] [expr {$gy2 - 0.05}] $index
}
draw::pin vdd metal3 [expr {$vdd_x + 0.3}] [expr {$top - 0.7}] [expr {$vdd_x + 0.7}] [expr {$top - 0.3}] 7
draw::pin vss metal3 [expr {$vss_x + 0.3}] [expr {$top - 0.7}] [expr {$vss_x + 0.7}] [expr {$top - 0.3}] 8

# Write the views and report DRC
draw::finish bank.tcl lo4band_bank $out_dir
