# lo4band bank layout

source [file join [file dirname [info script]] draw.tcl]

# Take the sizes file and the output folder
#
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/bank.tcl
# BANK_SIZES names the sizes file (default build/lo4band/sizes.tcl) and
# BANK_OUT the folder for lo4band_bank.gds and .mag (default build/lo4band/layout).
set sizes_file build/lo4band/sizes.tcl
if {[info exists env(BANK_SIZES)]} {set sizes_file $env(BANK_SIZES)}
set out_dir build/lo4band/layout
if {[info exists env(BANK_OUT)]} {set out_dir $env(BANK_OUT)}

# Read the sizes
set branches {1 2 3}
set keys {bias_resistor_w bias_resistor_l logic_nmos_w logic_pmos_w line_nmos_w line_pmos_w
          driver_nmos_w driver_pmos_w logic_l}
foreach k $branches {
    foreach key {mim_units mim_w mim_l switch_fingers switch_finger_w switch_l} {
        lappend keys bank${k}_$key
    }
}
dict for {key value} [draw::read_sizes bank.tcl $sizes_file $keys] {
    set $key $value
}

# Stop with one line
proc refuse {message} {
    puts stderr "bank.tcl: $message"
    exit 1
}

# Check the counts
foreach k $branches {
    set units [set bank${k}_mim_units]
    if {![string is integer -strict $units] || $units < 1} {
        refuse "bank${k}_mim_units must be a whole number of at least 1, not '$units'"
    }
    set fingers [set bank${k}_switch_fingers]
    if {![string is integer -strict $fingers] || $fingers < 2 || $fingers % 2} {
        refuse "bank${k}_switch_fingers must be an even number of at least 2, not '$fingers'"
    }
}

# Check the lengths
foreach key $keys {
    if {[string match *_units $key] || [string match *_fingers $key]} {
        continue
    }
    set value [set $key]
    if {![string is double -strict $value] || !($value > 0 && $value < Inf)} {
        refuse "$key must be a finite length in um above 0, not '$value'"
    }
}

# Refuse sizes that the drawing cannot hold
#
# A dummy's via3 array and substrate tie need 2 um of unit, and a switch
# finger needs 0.42 um, the least width of nfet_01v8 in the kit.
foreach k $branches {
    foreach key {mim_w mim_l} {
        if {[set bank${k}_$key] < 2.0} {
            refuse "bank${k}_$key must be at least 2 um, so that a dummy unit holds its tie, not '[set bank${k}_$key]'"
        }
    }
    if {[set bank${k}_switch_finger_w] < 0.42} {
        refuse "bank${k}_switch_finger_w must be at least 0.42 um, the least width of nfet_01v8, not '[set bank${k}_switch_finger_w]'"
    }
}

drc off
units internal
snap internal
load lo4band_bank -force
select top cell
erase *

# Floorplan
#
# Each branch is one row of MIM units, branch 1 at the bottom and branch 3 at
# the top. The switch stands at the row's axis, the outp units on its left
# and the outn units mirrored on its right, with a dummy unit at each end.
# The switch's drain straps leave it upwards to the akp collector and its
# source straps downwards to the akn collector, so that the two switch nodes
# meet only along the fingers. The two switch-node resistors stand beside
# the switch. outp and outn join their rows on met4 bars over the units and
# leave at the top on met5. The decoder, line inverters and drivers sit
# below branch 1, and their outputs climb the axis on met4 lines to the
# rows.
set ring_width 0.6
set ring_gap 1.0
set collector_height 2.25
set collector_gap 0.35
set unit_space 1.0
set plate_gap 1.2
set plate_tab 2.5
set row_gap 2.5
set tank_bar_max 8.0
set spine_pitch 1.2
set spine_width 0.6
set track_pitch 0.9
set track_width 0.5
set logic_pitch 1.1

# Axis lines, from left to right
set spine_nets {t3 t2 t1 vss nb1 nb2 nb3}
set spine_half [expr {(([llength $spine_nets] - 1) * $spine_pitch + $spine_width) / 2.0}]

# Centre of one axis line
proc spine_x {net} {
    global axis spine_nets spine_pitch
    return [expr {$axis + ([lsearch $spine_nets $net] - ([llength $spine_nets] - 1) / 2.0) * $spine_pitch}]
}

# Round up to the 10 nm grid
proc grid {value} {
    return [expr {ceil($value * 100.0 - 1e-6) / 100.0}]
}

# Switch rings and the channel between the plates
#
# Each ring is at least as wide as the axis lines, so that the gate bar
# reaches its line inside the ring. The resistors and the plates stand at
# the same place in every row.
set ring_half 0.0
foreach k $branches {
    set pitch [expr {[set bank${k}_switch_l] + 0.29}]
    set inner [expr {max([set bank${k}_switch_fingers] * $pitch / 2.0 + 0.145, $spine_half + 0.3) + $ring_gap}]
    set inner_half($k) [grid $inner]
    set ring_half [expr {max($ring_half, $inner_half($k) + $ring_width)}]
}
set resistor_x [grid [expr {$ring_half + 1.0}]]
set channel_half [grid [expr {$resistor_x + $bias_resistor_w + 0.5 + $plate_tab + 0.3}]]

# Draw each resistor body 0.16 um short, because Magic reports L + 0.16
set resistor_length [expr {$bias_resistor_l - 0.16}]

# Half widths of the rows
set half_width 0.0
foreach k $branches {
    set w [set bank${k}_mim_w]
    set n [set bank${k}_mim_units]
    set length($k) [expr {$n * $w + ($n - 1) * $unit_space}]
    set row_half [expr {$channel_half + $length($k) + 0.3 + $plate_gap + 0.3 + $w + 0.3 + 2.0}]
    set half_width [expr {max($half_width, $row_half)}]
}
set axis [grid $half_width]

# Length of each switch strap's end left without met1
#
# Each source strap stops 1 um short of the finger's top and each drain
# strap 1 um above its bottom, so that neighbouring straps share only the
# middle of the finger. On a 24-finger switch of 5 um fingers this takes
# about 4.5 fF off akp to akn for about 0.2 ohm more on-resistance. A short
# finger keeps at least 0.42 um of each strap.
proc strap_cut {finger_w} {
    return [expr {min(1.0, max(0.0, ($finger_w - 0.42) / 2.0))}]
}

# Draw one side of one row
#
# Draws in the frame of the outn side, right of the axis. With draw::flip
# set to the axis the same code draws the outp side. bus is the y extent of
# the switch node's collector that this side's plate takes, and resistor_y
# the foot of the switch-node resistor. Returns the boxes that the tank bar
# and the labels need.
proc draw_side {k node yb bus resistor_y} {
    global axis channel_half plate_tab plate_gap unit_space resistor_x resistor_length \
        bias_resistor_w length
    set w [set ::bank${k}_mim_w]
    set l [set ::bank${k}_mim_l]
    set n [set ::bank${k}_mim_units]
    set fingers [set ::bank${k}_switch_fingers]
    set switch_half [expr {$fingers * ([set ::bank${k}_switch_l] + 0.29) / 2.0}]
    lassign $bus by1 by2
    set yc [expr {$yb + 0.3}]

    # units on the switch-node plate, widened towards the axis
    set x [expr {$axis + $channel_half}]
    set group [draw::mim_group $x $yc $w $l $n]
    lassign [dict get $group plate] px1 py1 px2 py2
    set tab_x [expr {$px1 - $plate_tab}]
    draw::rect metal3 $tab_x $py1 $px1 $py2

    # collector out to the plate
    #
    # Where the collector passes beside the plate's height, the tab grows up
    # or down to it, but only as far from the unit as capm.11 asks of the
    # tab's new edges.
    set reach_x [expr {$px1 - 1.1}]
    draw::rect metal3 $tab_x [expr {min($py1, $by1 - 0.1)}] $reach_x [expr {max($py2, $by2 + 0.1)}]
    draw::via2 [expr {$tab_x + 0.3}] [expr {$by1 + 0.1}] [expr {$reach_x - 0.3}] [expr {$by2 - 0.1}]
    draw::rect metal2 [expr {$axis + $switch_half}] $by1 [expr {$reach_x - 0.25}] $by2
    draw::rect metal3 [expr {$axis + $switch_half}] $by1 $tab_x $by2
    draw::label $node metal3 [expr {$tab_x + 0.3}] [expr {$py2 - 1.0}] [expr {$tab_x + 0.7}] [expr {$py2 - 0.6}]

    # switch-node resistor, its lower head on the collector
    set pads [draw::xres [expr {$axis + $resistor_x}] $resistor_y $bias_resistor_w $resistor_length]
    lassign [lindex $pads 0] rx1 ry1 rx2 ry2
    set cx [expr {($rx1 + $rx2) / 2.0}]
    draw::via1 [expr {$cx - 0.16}] [expr {$ry1 + 0.03}] [expr {$cx + 0.16}] [expr {$ry1 + 0.45}]
    draw::rect metal2 [expr {$cx - 0.2}] [expr {min($ry1, $by1)}] [expr {$cx + 0.2}] [expr {max($ry1 + 0.48, $by1 + 0.4)}]

    # upper head onto the driver line, across to the axis
    lassign [lindex $pads 1] rx1 ry1 rx2 ry2
    draw::via1 [expr {$cx - 0.16}] [expr {$ry2 - 0.45}] [expr {$cx + 0.16}] [expr {$ry2 - 0.03}]
    set cross [list $axis [expr {$ry2 - 0.48}] [expr {$cx + 0.2}] $ry2]
    draw::rect metal2 {*}$cross

    # dummy unit at the row's end
    set dummy_x [expr {$x + $length($k) + 0.3 + $plate_gap + 0.3}]
    draw::mim_dummy $dummy_x $yc $w $l right

    return [dict create strap [dict get $group strap] cross $cross \
        resistor_top [expr {$resistor_y + $resistor_length + 2 * 2.16}]]
}

# Draw one row
#
# Draws the switch on the axis in its p-tap ring and both sides, and ties
# the gate bar, the resistors' far ends and the ring to their axis lines.
# Returns the row's top and the places where the axis lines end.
#
# The switch's drains are a${k}p and its sources a${k}n. Each drain strap
# climbs on met2 over the gate bar to the akp collector above the switch,
# and each source strap runs down on met1 to the akn collector below it, so
# the two nodes run side by side only on li and met1 over the fingers.
proc draw_row {k yb} {
    global axis ring_width inner_half collector_height collector_gap resistor_length
    set fingers [set ::bank${k}_switch_fingers]
    set finger_w [set ::bank${k}_switch_finger_w]
    set switch_l [set ::bank${k}_switch_l]
    set l [set ::bank${k}_mim_l]
    set pitch [expr {$switch_l + 0.29}]
    set x0 [expr {$axis - $fingers * $pitch / 2.0}]
    set xn [expr {$axis + $fingers * $pitch / 2.0}]

    # Give each drain three via1 cuts where the finger is long enough
    set via_pad [expr {min(1.03, $finger_w)}]

    # switch between its two collectors
    set source_bus [list [expr {$yb + $ring_width + 0.3}] [expr {$yb + $ring_width + 0.3 + $collector_height}]]
    set y0 [expr {[lindex $source_bus 1] + $collector_gap}]
    set y1 [expr {$y0 + $finger_w}]
    set switch [draw::switch_row gate nfet diff ndiff contact ndc \
        x $x0 y $y0 w $finger_w l $switch_l fingers $fingers cut [strap_cut $finger_w] pad $via_pad]
    set drain_y1 [expr {[lindex [dict get $switch bar] 3] + $collector_gap}]
    set drain_bus [list $drain_y1 [expr {$drain_y1 + $collector_height}]]
    set ring [draw::ring psd psc [expr {$axis - $inner_half($k)}] [expr {[lindex $source_bus 0] - 0.3}] \
        [expr {$axis + $inner_half($k)}] [expr {[lindex $drain_bus 1] + 0.3}] $ring_width]

    # source straps down to the akn collector
    for {set column 0} {$column <= $fingers} {incr column 2} {
        set xc [expr {$x0 + $column * $pitch}]
        draw::rect metal1 [expr {$xc - 0.115}] [lindex $source_bus 0] [expr {$xc + 0.115}] $y0
    }
    draw::via1 [expr {$x0 - 0.1}] [expr {[lindex $source_bus 0] + 0.03}] [expr {$xn + 0.1}] [expr {[lindex $source_bus 1] - 0.03}]
    draw::via2 [expr {$x0 - 0.08}] [expr {[lindex $source_bus 0] + 0.05}] [expr {$xn + 0.08}] [expr {[lindex $source_bus 1] - 0.05}]

    # drain straps up to the akp collector
    for {set column 1} {$column < $fingers} {incr column 2} {
        set xc [expr {$x0 + $column * $pitch}]
        draw::rect via1 [expr {$xc - 0.13}] [expr {$y1 - $via_pad + 0.06}] [expr {$xc + 0.13}] [expr {$y1 - 0.05}]
        draw::rect metal2 [expr {$xc - 0.13}] [expr {$y1 - $via_pad}] [expr {$xc + 0.13}] $drain_y1
    }
    draw::via2 [expr {$x0 - 0.08}] [expr {[lindex $drain_bus 0] + 0.05}] [expr {$xn - $pitch + 0.08}] [expr {[lindex $drain_bus 1] - 0.05}]

    # Stand the resistors as low as the row allows, with their crossing
    # to the axis above the akp collector
    set resistor_y [expr {max($yb, [lindex $drain_bus 1] + 0.5 + 0.72 - $resistor_length - 2 * 2.16)}]

    # both sides
    set right [draw_side $k a${k}n $yb $source_bus $resistor_y]
    set draw::flip $axis
    draw_side $k a${k}p $yb $drain_bus $resistor_y
    set draw::flip ""

    # gate bar out past the first finger, up to met3 and across to line t$k
    lassign [dict get $switch bar] bx1 by1 bx2 by2
    set gate_y [expr {($by1 + $by2) / 2.0}]
    set stack_x [expr {$x0 - 0.745}]
    draw::rect metal1 [expr {$stack_x - 0.2}] $by1 $bx2 $by2
    draw::stack $stack_x $gate_y 1 3
    set gate_x [spine_x t$k]
    set jog_x1 [expr {min($stack_x - 0.19, $gate_x - 0.22)}]
    set jog_x2 [expr {max($stack_x + 0.19, $gate_x + 0.22, $jog_x1 + 0.7)}]
    draw::rect metal3 $jog_x1 [expr {$gate_y - 0.2}] $jog_x2 [expr {$gate_y + 0.2}]
    draw::via3 [expr {$gate_x - 0.16}] [expr {$gate_y - 0.16}] [expr {$gate_x + 0.16}] [expr {$gate_y + 0.16}]

    # resistor ends to line nb$k
    lassign [dict get $right cross] - cy1 - cy2
    set driver_x [spine_x nb$k]
    set driver_y [expr {($cy1 + $cy2) / 2.0}]
    draw::stack $driver_x $driver_y 2 4

    # ring to the vss line
    set ground_y [expr {[lindex $ring 1] + $ring_width / 2.0}]
    draw::stack $axis $ground_y 1 4

    set top [expr {max($yb + $l + 0.6, [dict get $right resistor_top] + 0.2, [lindex $ring 3])}]
    return [dict create top $top right $right ends [dict create t$k $gate_y nb$k $driver_y vss $ground_y]]
}

# Draw one region of the logic
#
# Draws islands of gates from left to right, each a list of its column
# nets, its gate nets and its width, starting at x with their diffusion
# bottoms at y. Columns on the supply run down on met1 into the ring below;
# the others, and every gate, are terminals that climb to the tracks.
# Returns the region's diffusion extent and its terminals as {net x y}.
proc draw_logic {gate diff contact x y islands supply open} {
    global logic_l logic_pitch ring_gap
    set terminals {}
    set top $y
    set column_x $x
    foreach island $islands {
        lassign $island columns gates w
        set chain [draw::mos_chain gate $gate diff $diff contact $contact x $column_x y $y w $w l $logic_l \
            pitch $logic_pitch columns $columns open $open]
        foreach net $columns xc [dict get $chain column_x] {
            if {$net eq $supply} {
                draw::rect metal1 [expr {$xc - 0.13}] [expr {$y - $ring_gap - 0.3}] [expr {$xc + 0.13}] $y
            } elseif {$net ni $open} {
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

# Width of a region's diffusion
proc logic_span {islands} {
    global logic_pitch
    set span 0.29
    foreach island $islands {
        set span [expr {$span + ([llength [lindex $island 0]] - 1) * $logic_pitch}]
    }
    return [expr {$span + 2 * $logic_pitch * ([llength $islands] - 1)}]
}

# Logic islands
#
# The NMOS region holds the decoder's NAND, NOR and buffer on one island,
# then the line inverters and the drivers. The decoder's PMOS region repeats
# the order up to the line inverters, with the NOR's series pair, the NAND's
# parallel pair and the buffer on one island. The drivers' PMOS stand in a
# region of their own, whose n-well sits on vbias. nand3 and nor1 are the
# nodes inside the series pairs.
set nmos_islands [list \
    [list {t3b nand3 vss t1b vss t2b} {b0 b1 b0 b1 b1} $logic_nmos_w] \
    [list {t1 vss t2} {t1b t2b} $line_nmos_w] \
    [list {vss t3} {t3b} $line_nmos_w] \
    [list {nb1 vss nb2} {t1 t2} $driver_nmos_w] \
    [list {vss nb3} {t3} $driver_nmos_w]]
set pmos_islands [list \
    [list {t1b nor1 vdd t3b vdd t2b} {b1 b0 b0 b1 b1} $logic_pmos_w] \
    [list {t1 vdd t2} {t1b t2b} $line_pmos_w] \
    [list {vdd t3} {t3b} $line_pmos_w]]
set driver_islands [list \
    [list {nb1 vbias nb2} {t1 t2} $driver_pmos_w] \
    [list {vbias nb3} {t3} $driver_pmos_w]]

# Place the regions side by side, centred on the axis
#
# The two n-wells sit on different nets, so nwell.2a asks 1.27 um between
# them.
set well_margin 0.4
set well_space 1.4
set region_gap 2.5
set ring_span [expr {2 * ($ring_gap + $ring_width)}]
set nmos_span [logic_span $nmos_islands]
set pmos_span [logic_span $pmos_islands]
set driver_span [logic_span $driver_islands]
set block_width [expr {$nmos_span + $pmos_span + $driver_span + 3 * $ring_span + $region_gap \
    + 3 * $well_margin + $well_space}]
set block_left [grid [expr {$axis - $block_width / 2.0}]]
set logic_y [expr {$well_margin + $ring_width + $ring_gap + 1.0}]
set nmos_x [expr {$block_left + $ring_width + $ring_gap + 0.145}]
set pmos_x [expr {$nmos_x + $nmos_span + $ring_span + $region_gap}]
set driver_x [expr {$pmos_x + $pmos_span + $ring_span + 2 * $well_margin + $well_space}]

# Draw one PMOS region in its n-tap ring and n-well
proc draw_pmos {x islands supply open} {
    global logic_y ring_gap ring_width well_margin
    set region [draw_logic pfet pdiff pdc $x $logic_y $islands $supply $open]
    lassign [dict get $region box] x1 y1 x2 y2
    set ring [draw::ring nsd nsc [expr {$x1 - $ring_gap}] [expr {$y1 - $ring_gap}] \
        [expr {$x2 + $ring_gap}] [expr {$y2 + $ring_gap}] $ring_width]
    lassign $ring wx1 wy1 wx2 wy2
    set well [list [expr {$wx1 - $well_margin}] [expr {$wy1 - $well_margin}] \
        [expr {$wx2 + $well_margin}] [expr {$wy2 + $well_margin}]]
    draw::rect nwell {*}$well
    return [dict merge $region [dict create ring $ring well $well]]
}

# NMOS region in its p-tap ring
set nmos [draw_logic nfet ndiff ndc $nmos_x $logic_y $nmos_islands vss {nand3}]
lassign [dict get $nmos box] x1 y1 x2 y2
set nmos_ring [draw::ring psd psc [expr {$x1 - $ring_gap}] [expr {$y1 - $ring_gap}] \
    [expr {$x2 + $ring_gap}] [expr {$y2 + $ring_gap}] $ring_width]

# Decoder PMOS on vdd, driver PMOS on vbias
set pmos [draw_pmos $pmos_x $pmos_islands vdd {nor1}]
set drivers [draw_pmos $driver_x $driver_islands vbias {}]
set block_right [lindex [dict get $drivers well] 2]

# Tracks above the regions, one a net
set track_nets {vss vdd vbias b0 b1 t1b t2b t3b t1 t2 t3 nb1 nb2 nb3}
set track_base [expr {max([lindex $nmos_ring 3], [lindex [dict get $pmos well] 3], [lindex [dict get $drivers well] 3]) + 1.0}]
set index 0
foreach net $track_nets {
    set track_y($net) [expr {$track_base + $track_width / 2.0 + $index * $track_pitch}]
    draw::rect metal3 $block_left [expr {$track_y($net) - $track_width / 2.0}] \
        $block_right [expr {$track_y($net) + $track_width / 2.0}]
    incr index
}
set logic_top [expr {$track_base + ($index - 1) * $track_pitch + $track_width}]

# Climb from each terminal to its track on met2
proc climb {net x y} {
    global track_y
    draw::via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    draw::rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$track_y($net) + 0.19}]
    draw::via2 [expr {$x - 0.14}] [expr {$track_y($net) - 0.14}] [expr {$x + 0.14}] [expr {$track_y($net) + 0.14}]
}
foreach terminal [concat [dict get $nmos terminals] [dict get $pmos terminals] [dict get $drivers terminals]] {
    climb {*}$terminal
}

# Tie the rings to vss, vdd and vbias at upper corners
climb vss [expr {[lindex $nmos_ring 0] + $ring_width / 2.0}] [expr {[lindex $nmos_ring 3] - $ring_width / 2.0}]
foreach region [list $pmos $drivers] net {vdd vbias} {
    lassign [dict get $region ring] - - wx2 wy2
    climb $net [expr {$wx2 - $ring_width / 2.0}] [expr {$wy2 - $ring_width / 2.0}]
}

# Draw the rows
set yb [grid [expr {$logic_top + 2.0}]]
foreach k $branches {
    set row($k) [draw_row $k $yb]
    set yb [grid [expr {[dict get $row($k) top] + $row_gap}]]
}

# Axis lines from the tracks up to their rows
#
# vss ends at branch 3's ring, the last of the rows merged here.
set ends [dict create]
foreach k $branches {
    set ends [dict merge $ends [dict get $row($k) ends]]
}
foreach net $spine_nets {
    set x [spine_x $net]
    set y $track_y($net)
    draw::via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    draw::rect metal4 [expr {$x - $spine_width / 2.0}] [expr {$y - 0.22}] \
        [expr {$x + $spine_width / 2.0}] [expr {[dict get $ends $net] + 0.3}]
    if {$net ne "vss"} {
        draw::label $net metal4 [expr {$x - 0.2}] [expr {$logic_top + 0.5}] [expr {$x + 0.2}] [expr {$logic_top + 0.9}]
    }
}

# Tank bars
#
# Each bar runs over the units of its side on met4, from branch 1 to above
# branch 3, where a head beyond the units takes it to met5 through a via4
# array. A via4 over a MIM contact would cut it, so none sits over a unit.
set bar_width $tank_bar_max
foreach k $branches {
    set bar_width [expr {min($bar_width, $length($k) - 0.6)}]
}
set head_width [expr {max($bar_width, 2.4)}]
set strap_bottom [lindex [dict get $row(1) right strap] 1]
set row_top [dict get $row(3) top]
set bar_x1 [expr {$axis + $channel_half + 0.3}]
set cell_top [expr {$row_top + 2.7}]
foreach name {outn outp} index {2 1} mirror [list "" $axis] {
    set draw::flip $mirror
    draw::rect metal4 $bar_x1 $strap_bottom [expr {$bar_x1 + $bar_width}] $cell_top
    set head [list $bar_x1 [expr {$row_top + 0.5}] [expr {$bar_x1 + $head_width}] $cell_top]
    draw::rect metal4 {*}$head
    draw::rect metal5 {*}$head
    draw::via4 [expr {$bar_x1 + 0.3}] [expr {$row_top + 0.9}] [expr {$bar_x1 + $head_width - 0.3}] [expr {$row_top + 2.2}]
    set middle [expr {$bar_x1 + $head_width / 2.0}]
    draw::pin $name metal5 [expr {$middle - 0.5}] [expr {$row_top + 1.1}] [expr {$middle + 0.5}] [expr {$row_top + 2.0}] $index
}
set draw::flip ""

# Ports of the logic on the left ends of their tracks, and the decoder's outputs
foreach net {vbias b0 b1 vdd vss} index {3 4 5 6 7} {
    draw::pin $net metal3 [expr {$block_left + 0.05}] [expr {$track_y($net) - 0.2}] \
        [expr {$block_left + 0.45}] [expr {$track_y($net) + 0.2}] $index
}
foreach net {t1b t2b t3b} {
    draw::label $net metal3 [expr {$block_left + 0.05}] [expr {$track_y($net) - 0.2}] \
        [expr {$block_left + 0.45}] [expr {$track_y($net) + 0.2}]
}

# Take lines t1 to t3 to the cell's right edge for the core's tail steps
#
# Nothing else runs on met3 right of the logic at the tracks' height, since
# the rows start above the tracks.
set cell_right [expr {$axis + $half_width}]
foreach net {t1 t2 t3} index {8 9 10} {
    draw::rect metal3 $block_right [expr {$track_y($net) - $track_width / 2.0}] \
        $cell_right [expr {$track_y($net) + $track_width / 2.0}]
    draw::pin $net metal3 [expr {$cell_right - 0.45}] [expr {$track_y($net) - 0.2}] \
        [expr {$cell_right - 0.05}] [expr {$track_y($net) + 0.2}] $index
}

# Write the views and report DRC
draw::finish bank.tcl lo4band_bank $out_dir
