# DECOR xschem cells

namespace eval ::decor::xschem {
    variable version 3.4.7
    variable file_version 1.2

    # Sizes that every cell reads, as key and rule
    # count takes a whole number of at least 1, count_or_zero of at least 0, um a
    # positive length in um and model the ladder's path.
    variable keys {
        core_nmos_fingers count  core_nmos_finger_w um  core_nmos_l um
        core_pmos_fingers count  core_pmos_finger_w um  core_pmos_l um
        core_tail_fingers count  core_ref_fingers count
        core_tail_step1 count_or_zero  core_tail_step2 count_or_zero  core_tail_step3 count_or_zero
        core_mirror_finger_w um  core_mirror_l um
        spiral_model model  spiral_marker_w um  spiral_marker_l um
        varactor_cap_units count  varactor_cap_w um  varactor_cap_l um
        varactor_units count  varactor_vm count  varactor_w um  varactor_l um
        gate_resistor_units count  gate_resistor_w um  gate_resistor_l um
        bias_resistor_w um  bias_resistor_l um
        bank1_mim_units count  bank1_mim_w um  bank1_mim_l um
        bank1_switch_fingers count  bank1_switch_finger_w um  bank1_switch_l um
        bank2_mim_units count  bank2_mim_w um  bank2_mim_l um
        bank2_switch_fingers count  bank2_switch_finger_w um  bank2_switch_l um
        bank3_mim_units count  bank3_mim_w um  bank3_mim_l um
        bank3_switch_fingers count  bank3_switch_finger_w um  bank3_switch_l um
        logic_nmos_w um  logic_pmos_w um  line_nmos_w um  line_pmos_w um
        driver_nmos_w um  driver_pmos_w um  logic_l um
        divider_top_units count  divider_bottom_units count
        divider_resistor_w um  divider_resistor_l um
        decap_units count  decap_w um  decap_l um
    }

    # Tail instances of the core
    # The models reject one pfet_01v8 of more than about 1000 um, so the tail is four devices,
    # and a tail step wider than that is split the same way.
    variable tail_devices 4
    variable device_width_most 1000.0

    # Fingers of a tail step come in eights, half of them on each side of the reference in each mirror row
    variable step_grain 8

    variable ladder_file lo4band_spiral_ladder.spice

    # Ports of the cells in netlist order, as name, xschem pin type and side
    variable ports {
        lo4band_core {
            vdd iopin top vss iopin bottom ibias ipin left outp opin right outn opin right
            t1 ipin left t2 ipin left t3 ipin left
        }
        lo4band_spiral {p iopin top n iopin bottom}
        lo4band_varactor {outp iopin right outn iopin right vtune ipin left vbias ipin left vss iopin bottom}
        lo4band_bank {
            outp iopin right outn iopin right vbias ipin left
            b0 ipin left b1 ipin left vdd iopin top vss iopin bottom
            t1 opin right t2 opin right t3 opin right
        }
        lo4band {
            vdd iopin top vss iopin bottom ibias ipin left vtune ipin left
            b0 ipin left b1 ipin left outp opin right outn opin right
        }
    }

    # Pins of the kit symbols at rotation 0, as name, x and y
    variable kit_pins {
        sky130_fd_pr/nfet_01v8.sym {D {20 -30} G {-20 0} S {20 30} B {20 0}}
        sky130_fd_pr/nfet_01v8_lvt.sym {D {20 -30} G {-20 0} S {20 30} B {20 0}}
        sky130_fd_pr/pfet_01v8.sym {S {20 -30} G {-20 0} D {20 30} B {20 0}}
        sky130_fd_pr/pfet_01v8_lvt.sym {S {20 -30} G {-20 0} D {20 30} B {20 0}}
        sky130_fd_pr/cap_mim_m3_1.sym {c0 {0 -30} c1 {0 30}}
        sky130_fd_pr/cap_var_lvt.sym {c0 {0 -30} c1 {0 30} b {-40 20}}
        lo4band_cap_var.sym {c0 {0 -30} c1 {0 30} b {-40 20}}
        sky130_fd_pr/res_xhigh_po.sym {P {0 -30} M {0 30} B {-20 0}}
        sky130_fd_pr/res_generic_m5.sym {P {0 -30} M {0 30}}
    }

    # Drawing pitches
    variable column_pitch 320
    variable row_pitch 140
    variable stub 20
    variable long_stub 120

    # Sheet being drawn
    variable lines {}
    variable label_count 0
    variable pin_count 0
}

# Format a size for an attribute
proc ::decor::xschem::number {value} {
    return [format %.6g $value]
}

# Read and check the sizes
#
# Returns a dict of the checked values. Fails on the first missing or
# malformed key, before anything is written.
proc ::decor::xschem::read_sizes {sizes} {
    variable keys
    variable tail_devices
    variable device_width_most
    variable step_grain
    if {[catch {dict size $sizes}]} {
        ::decor::fail "xschem: the sizes are not a dict of key and value"
    }
    set checked [dict create]
    foreach {key rule} $keys {
        dict set checked $key [check_size $sizes $key $rule]
    }
    set tail [dict get $checked core_tail_fingers]
    if {$tail % $tail_devices} {
        ::decor::fail "xschem: size core_tail_fingers is $tail, not a multiple of $tail_devices (the tail is $tail_devices equal devices)"
    }
    foreach k {1 2 3} {
        set step [dict get $checked core_tail_step$k]
        if {$step % $step_grain} {
            ::decor::fail "xschem: size core_tail_step$k is $step, not 0 or a multiple of $step_grain (half of each step's units sit on each side of the reference)"
        }
        set devices [step_devices $step [dict get $checked core_mirror_finger_w]]
        if {$step > 0 && $step * [dict get $checked core_mirror_finger_w] / $devices > $device_width_most} {
            ::decor::fail "xschem: size core_tail_step$k is $step, which passes [format %g $device_width_most] um in each of $tail_devices devices"
        }
    }
    return $checked
}

# Number of instances of one tail step
#
# A step stays one device until it would pass the models' width, and is then
# split into as many devices as the tail.
proc ::decor::xschem::step_devices {fingers finger_w} {
    variable tail_devices
    variable device_width_most
    if {$fingers * $finger_w > $device_width_most} {
        return $tail_devices
    }
    return 1
}

# Check one size
proc ::decor::xschem::check_size {sizes key rule} {
    variable ladder_file
    if {![dict exists $sizes $key]} {
        ::decor::fail "xschem: the sizes have no $key"
    }
    set value [string trim [dict get $sizes $key]]
    switch -- $rule {
        count - count_or_zero {
            set least [expr {$rule eq "count" ? 1 : 0}]
            if {![regexp {^[0-9]+$} $value] || [scan $value %d] < $least} {
                ::decor::fail "xschem: size $key is '$value', not a whole number of at least $least"
            }
            return [scan $value %d]
        }
        um {
            if {![regexp {^\+?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]
                || [catch {expr {double($value)}} length] || $length <= 0 || $length == Inf} {
                ::decor::fail "xschem: size $key is '$value', not a positive length in um"
            }
            return $value
        }
        model {
            if {$value eq "" || [regexp {[\s\{\}\[\]\"\\$;]} $value] || [file tail $value] ne $ladder_file} {
                ::decor::fail "xschem: size $key is '$value', not a path to $ladder_file without spaces or Tcl characters"
            }
            return $value
        }
    }
}

# Start a sheet
proc ::decor::xschem::begin {title note} {
    variable lines
    variable label_count
    variable pin_count
    set lines [list [header] "G {}" "K {}" "V {}" "S {}" "E {}"]
    set label_count 0
    set pin_count 0
    text -400 -380 $title 0.6
    text -400 -330 $note 0.3
}

# Return the drawn sheet as text
proc ::decor::xschem::finish {} {
    variable lines
    return [join $lines \n]\n
}

# First line of every file
proc ::decor::xschem::header {} {
    variable version
    variable file_version
    return "v {xschem version=$version file_version=$file_version * Written by DECOR (::decor::xschem::write_cells) from the sizes. Write it again instead of editing it.\n}"
}

# Escape a value for an xschem record
proc ::decor::xschem::escape {value} {
    return [string map {\\ \\\\ \{ \\\{ \} \\\}} $value]
}

# Place a note
proc ::decor::xschem::text {x y string size} {
    variable lines
    lappend lines "T {[escape $string]} $x $y 0 0 $size $size {}"
}

# Draw a wire with its net name
proc ::decor::xschem::wire {x1 y1 x2 y2 net} {
    variable lines
    lappend lines "N $x1 $y1 $x2 $y2 {lab=$net}"
}

# Place a net label at the end of a stub
#
# side is where the stub leaves the pin. Text runs away from the pin on the
# left and right, and to the right of the stub at the top and bottom.
proc ::decor::xschem::label {x y net side} {
    variable lines
    variable label_count
    incr label_count
    set flip [expr {$side eq "left" ? 0 : 1}]
    lappend lines "C {lab_pin.sym} $x $y 0 $flip {name=l$label_count sig_type=std_logic lab=$net}"
}

# Draw a stub and a label on one pin
proc ::decor::xschem::connect {x y side net length} {
    switch -- $side {
        left { set end [list [expr {$x - $length}] $y] }
        right { set end [list [expr {$x + $length}] $y] }
        top { set end [list $x [expr {$y - $length}]] }
        bottom { set end [list $x [expr {$y + $length}]] }
    }
    lassign $end x2 y2
    wire $x $y $x2 $y2 $net
    label $x2 $y2 $net $side
}

# Side of a kit pin from its offset
proc ::decor::xschem::side {dx dy} {
    if {$dx < 0} {
        return left
    }
    if {$dy < 0} {
        return top
    }
    if {$dy > 0} {
        return bottom
    }
    return right
}

# Place a kit device and label its pins
#
# nets gives every pin of the symbol its net. A pin on the right runs out past
# the kit symbol's model and size text.
proc ::decor::xschem::device {symbol x y attributes nets} {
    variable lines
    variable kit_pins
    variable stub
    variable long_stub
    set pins [dict get $kit_pins $symbol]
    if {[lsort [dict keys $pins]] ne [lsort [dict keys $nets]]} {
        error "xschem: $symbol takes pins [dict keys $pins], not [dict keys $nets]"
    }
    lappend lines "C {$symbol} $x $y 0 0 {$attributes}"
    dict for {pin offset} $pins {
        lassign $offset dx dy
        set side [side $dx $dy]
        set length [expr {$side eq "right" ? $long_stub : $stub}]
        connect [expr {$x + $dx}] [expr {$y + $dy}] $side [dict get $nets $pin] $length
    }
}

# Attributes of a kit MOSFET, as the kit symbol's template gives them
proc ::decor::xschem::mos_attributes {name model w l fingers} {
    return [join [list \
        name=$name \
        W=[number $w] \
        L=[number $l] \
        nf=$fingers \
        mult=1 \
        {ad="'int((nf+1)/2) * W/nf * 0.29'"} \
        {pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"} \
        {as="'int((nf+2)/2) * W/nf * 0.29'"} \
        {ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"} \
        {nrd="'0.29 / W'" nrs="'0.29 / W'"} \
        {sa=0 sb=0 sd=0} \
        model=$model \
        spiceprefix=X] \n]
}

# Place a kit MOSFET
proc ::decor::xschem::mos {model x y name w l fingers nets} {
    set symbol sky130_fd_pr/$model.sym
    device $symbol $x $y [mos_attributes $name $model $w $l $fingers] $nets
}

# Place a MIM capacitor, c0 on top
proc ::decor::xschem::mim {x y name w l top bottom} {
    device sky130_fd_pr/cap_mim_m3_1.sym $x $y \
        "name=$name model=cap_mim_m3_1 W=[number $w] L=[number $l] MF=1 spiceprefix=X" \
        [list c0 $top c1 $bottom]
}

# Place a varactor, c0 on the gate and c1 on the n-well
#
# VM is the kit model's own count of parallel gate fingers of width W, which
# keeps each finger narrow for its gate resistance without a long netlist.
# The varactor uses DECOR's own symbol, because the kit's symbol writes both
# VM and m in simulation form and so counts the fingers twice.
proc ::decor::xschem::varactor {x y name w l fingers gate well} {
    device lo4band_cap_var.sym $x $y \
        "name=$name model=cap_var_lvt W=[number $w] L=[number $l] VM=$fingers spiceprefix=X" \
        [list c0 $gate c1 $well b vss]
}

# Place a res_xhigh_po with its body on vss
proc ::decor::xschem::resistor {x y name w l top bottom} {
    device sky130_fd_pr/res_xhigh_po.sym $x $y \
        "name=$name W=[number $w] L=[number $l] model=res_xhigh_po spiceprefix=X mult=1" \
        [list P $top M $bottom B vss]
}

# Name a column
proc ::decor::xschem::heading {x y string} {
    text [expr {$x - 60}] [expr {$y - 110}] $string 0.4
}

# Draw the cell's ports at the left edge
proc ::decor::xschem::ports {cell} {
    variable ports
    variable lines
    variable pin_count
    set y -160
    foreach {name kind side} [dict get $ports $cell] {
        incr pin_count
        lappend lines "C {$kind.sym} -400 $y 0 0 {name=p$pin_count lab=$name}"
        incr y 40
    }
}

# Pin positions of a cell's symbol, as name, x, y and side
proc ::decor::xschem::symbol_pins {cell} {
    variable ports
    set left {}
    set right {}
    set result {}
    foreach {name kind side} [dict get $ports $cell] {
        lappend $side $name
    }
    set rows [expr {max([llength $left], [llength $right], 1)}]
    set half [expr {max(20 * ($rows - 1) + 40, 60)}]
    foreach {name kind side} [dict get $ports $cell] {
        switch -- $side {
            left {
                set index [lsearch -exact $left $name]
                lappend result $name -140 [expr {-20 * ([llength $left] - 1) + 40 * $index}] left
            }
            right {
                set index [lsearch -exact $right $name]
                lappend result $name 140 [expr {-20 * ([llength $right] - 1) + 40 * $index}] right
            }
            top {
                lappend result $name 0 [expr {-$half - 20}] top
            }
            bottom {
                lappend result $name 0 [expr {$half + 20}] bottom
            }
        }
    }
    return [list $half $result]
}

# Draw a cell's symbol
#
# body is the symbol's K record. The pins keep the cell's port order, which is
# the order of the .subckt line.
proc ::decor::xschem::symbol_text {cell body caption} {
    variable ports
    lassign [symbol_pins $cell] half pins
    set directions {ipin in opin out iopin inout}
    set records [list [header] "G {}" "K {$body}" "V {}" "S {}" "E {}"]
    lappend records "L 4 -120 -$half 120 -$half {}"
    lappend records "L 4 120 -$half 120 $half {}"
    lappend records "L 4 120 $half -120 $half {}"
    lappend records "L 4 -120 $half -120 -$half {}"
    foreach {name x y side} $pins {
        switch -- $side {
            left { lappend records "L 7 -140 $y -120 $y {}" }
            right { lappend records "L 7 120 $y 140 $y {}" }
            top { lappend records "L 7 0 $y 0 -$half {}" }
            bottom { lappend records "L 7 0 $half 0 $y {}" }
        }
    }
    foreach {name kind side} [dict get $ports $cell] {
        set index [lsearch -exact $pins $name]
        set x [lindex $pins [expr {$index + 1}]]
        set y [lindex $pins [expr {$index + 2}]]
        set box [format "%g %g %g %g" [expr {$x - 2.5}] [expr {$y - 2.5}] [expr {$x + 2.5}] [expr {$y + 2.5}]]
        lappend records "B 5 $box {name=$name dir=[dict get $directions $kind]}"
    }
    foreach {name x y side} $pins {
        switch -- $side {
            left { lappend records "T {$name} -115 [expr {$y - 7}] 0 0 0.2 0.2 {}" }
            right { lappend records "T {$name} 115 [expr {$y - 7}] 0 1 0.2 0.2 {}" }
            top { lappend records "T {$name} 5 [expr {-$half + 3}] 0 0 0.2 0.2 {}" }
            bottom { lappend records "T {$name} 5 [expr {$half - 17}] 0 0 0.2 0.2 {}" }
        }
    }
    lappend records "T {$caption} 0 -30 0 0 0.25 0.25 {hcenter=true}"
    lappend records "T {@symname} 0 -5 0 0 0.25 0.25 {hcenter=true}"
    lappend records "T {@name} 0 15 0 0 0.25 0.25 {hcenter=true}"
    return [join $records \n]\n
}

# Symbol of a cell with a schematic behind it
proc ::decor::xschem::subcircuit_symbol {cell caption} {
    return [symbol_text $cell "type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n" $caption]
}

# Place one of the project's cells under a heading and label its pins
proc ::decor::xschem::cell {cell x y name nets title} {
    variable lines
    variable stub
    lassign [symbol_pins $cell] half pins
    heading $x [expr {$y - $half}] $title
    lappend lines "C {$cell.sym} $x $y 0 0 {name=$name}"
    foreach {pin dx dy side} $pins {
        connect [expr {$x + $dx}] [expr {$y + $dy}] $side [dict get $nets $pin] $stub
    }
}

# Draw lo4band_core
#
# Tail step k adds its fingers to the tail while thermometer line tk is high.
# Its gate line gk is switched, not its drain, because a switch in series
# with the tail would take Vsd that the headroom at ss_cold does not leave.
# A transmission gate joins gk to the mirror's gate line ibias while tk is
# high, and MUSk holds gk at vdd while tk is low. The pass switch has an NMOS
# beside its PMOS, because ibias sits at 0.58 V at ss_cold, where a PMOS with
# its gate at vss and its body on vdd is off and leaves gk far above ibias.
proc ::decor::xschem::core_sheet {sizes} {
    variable column_pitch
    variable row_pitch
    variable tail_devices
    dict with sizes {}
    begin "lo4band core" "Complementary cross-coupled pair on a mirrored PMOS tail. MR and MT1 to MT$tail_devices set the tail current in every band,\nand tail step k (MTSk) adds to it while line tk is high. The PMOS pair's n-well is tied to tail. Written by DECOR from the sizes."
    ports lo4band_core

    # Mirror diode
    set x 0
    heading $x 0 mirror
    mos pfet_01v8 $x 0 MR [expr {$core_ref_fingers * $core_mirror_finger_w}] $core_mirror_l $core_ref_fingers \
        {D ibias G ibias S vdd B vdd}

    # Tail
    incr x $column_pitch
    heading $x 0 tail
    set fingers [expr {$core_tail_fingers / $tail_devices}]
    for {set index 1} {$index <= $tail_devices} {incr index} {
        mos pfet_01v8 $x [expr {($index - 1) * $row_pitch}] MT$index \
            [expr {$fingers * $core_mirror_finger_w}] $core_mirror_l $fingers {D tail G ibias S vdd B vdd}
    }

    # Tail steps with their gate switches
    foreach k {1 2 3} {
        set step [set core_tail_step$k]
        if {$step == 0} {
            continue
        }
        incr x $column_pitch
        heading $x 0 "tail step $k"
        set devices [step_devices $step $core_mirror_finger_w]
        set fingers [expr {$step / $devices}]
        set y 0
        for {set index 1} {$index <= $devices} {incr index} {
            set name [expr {$devices == 1 ? "MTS$k" : "MTS${k}_$index"}]
            mos pfet_01v8 $x $y $name [expr {$fingers * $core_mirror_finger_w}] $core_mirror_l $fingers \
                [list D tail G g$k S vdd B vdd]
            incr y $row_pitch
        }
        mos pfet_01v8 $x $y MPS$k $logic_pmos_w $logic_l 1 [list D g$k G t${k}b S ibias B vdd]
        mos nfet_01v8 $x [expr {$y + $row_pitch}] MNS$k $logic_nmos_w $logic_l 1 [list D g$k G t$k S ibias B vss]
        mos pfet_01v8 $x [expr {$y + 2 * $row_pitch}] MUS$k $logic_pmos_w $logic_l 1 [list D g$k G t$k S vdd B vdd]
    }

    # Line inverters, one for every line so that the ports stay the same
    incr x $column_pitch
    heading $x 0 "line inverters"
    foreach k {1 2 3} {
        set row [expr {($k - 1) * 2 * $row_pitch}]
        mos pfet_01v8 $x $row MIP$k $logic_pmos_w $logic_l 1 [list D t${k}b G t$k S vdd B vdd]
        mos nfet_01v8 $x [expr {$row + $row_pitch}] MIN$k $logic_nmos_w $logic_l 1 [list D t${k}b G t$k S vss B vss]
    }

    # PMOS pair
    incr x $column_pitch
    heading $x 0 "PMOS pair"
    set w [expr {$core_pmos_fingers * $core_pmos_finger_w}]
    mos pfet_01v8_lvt $x 0 MP1 $w $core_pmos_l $core_pmos_fingers {D outp G outn S tail B tail}
    mos pfet_01v8_lvt $x $row_pitch MP2 $w $core_pmos_l $core_pmos_fingers {D outn G outp S tail B tail}

    # NMOS pair
    incr x $column_pitch
    heading $x 0 "NMOS pair"
    set w [expr {$core_nmos_fingers * $core_nmos_finger_w}]
    mos nfet_01v8_lvt $x 0 MN1 $w $core_nmos_l $core_nmos_fingers {D outp G outn S vss B vss}
    mos nfet_01v8_lvt $x $row_pitch MN2 $w $core_nmos_l $core_nmos_fingers {D outn G outp S vss B vss}
    return [finish]
}

# Draw lo4band_varactor
proc ::decor::xschem::varactor_sheet {sizes} {
    variable column_pitch
    variable row_pitch
    dict with sizes {}
    begin "lo4band varactor" "Always-on varactor pair. Each gate is coupled to its tank node through MIM and biased at vbias\nthrough res_xhigh_po, and the n-well sits on vtune, so frequency rises with vtune. Written by DECOR from the sizes."
    ports lo4band_varactor

    set x 0
    foreach {side tank gate} {P outp gp N outn gn} {
        # Coupling capacitors
        heading $x 0 "coupling, $tank"
        for {set index 1} {$index <= $varactor_cap_units} {incr index} {
            mim $x [expr {($index - 1) * $row_pitch}] CG$index$side $varactor_cap_w $varactor_cap_l $tank $gate
        }

        # Varactors
        incr x $column_pitch
        heading $x 0 "varactors, $tank"
        for {set index 1} {$index <= $varactor_units} {incr index} {
            varactor $x [expr {($index - 1) * $row_pitch}] CV$index$side $varactor_w $varactor_l $varactor_vm $gate vtune
        }

        # Gate bias, resistor units in series
        incr x $column_pitch
        heading $x 0 "bias, $tank"
        set upper $gate
        for {set index 1} {$index <= $gate_resistor_units} {incr index} {
            set lower [expr {$index == $gate_resistor_units ? "vbias" : "$gate$index"}]
            resistor $x [expr {($index - 1) * $row_pitch}] RG$index$side $gate_resistor_w $gate_resistor_l $upper $lower
            set upper $lower
        }
        incr x $column_pitch
    }
    return [finish]
}

# Draw lo4band_spiral
#
# The sheet is the spiral's LVS view for its own layout check, the one met5
# marker resistor. The symbol's spice_sym_def stands in for this sheet when a
# cell above netlists the spiral.
proc ::decor::xschem::spiral_sheet {sizes} {
    dict with sizes {}
    begin "lo4band spiral" "LVS view of the met5 spiral: the resistor marker at the trace's midpoint, which Magic\nextracts as one res_generic_m5. Simulations use the ladder model instead. Written by DECOR from the sizes."
    ports lo4band_spiral
    heading 0 0 "marker"
    device sky130_fd_pr/res_generic_m5.sym 0 0 \
        "name=RMARKER W=[number $spiral_marker_w] L=[number $spiral_marker_l] model=res_generic_m5 mult=1" \
        [list P p M n]
    return [finish]
}

# Draw lo4band_bank
#
# Branch tk is switched by thermometer line tk of the decoder: t1 = b0 or b1,
# t2 = b1 and t3 = b0 and b1. Each driver is an inverter on its line whose
# PMOS source is vbias, so the switch nodes sit at vbias while the switch is
# off and at vss while it is on. The driver PMOS has its body on vbias, in a
# well of its own, because with its body on vdd its threshold at ss_cold
# passes the 1.0 V of Vsg that it has. The lines are outputs of the cell as
# well, because the core's tail steps follow them.
proc ::decor::xschem::bank_sheet {sizes} {
    variable column_pitch
    variable row_pitch
    dict with sizes {}
    begin "lo4band bank" "Three thermometer MIM branches. Branch tk is switched by decoder line tk (t1 = b0 or b1, t2 = b1,\nt3 = b0 and b1), and its driver holds both switch nodes at vbias while the switch is off and at vss while it is on.\nThe lines t1 to t3 also leave the cell for the core's tail steps. Written by DECOR from the sizes."
    ports lo4band_bank

    # Decoder
    set x 0
    set y 0
    text -60 [expr {$y - 170}] "decoder" 0.5
    heading $x $y "t1 = b0 or b1"
    mos pfet_01v8 $x $y MNORP1 $logic_pmos_w $logic_l 1 {D nor1 G b0 S vdd B vdd}
    mos pfet_01v8 $x [expr {$y + $row_pitch}] MNORP2 $logic_pmos_w $logic_l 1 {D t1b G b1 S nor1 B vdd}
    mos nfet_01v8 $x [expr {$y + 2 * $row_pitch}] MNORN1 $logic_nmos_w $logic_l 1 {D t1b G b0 S vss B vss}
    mos nfet_01v8 $x [expr {$y + 3 * $row_pitch}] MNORN2 $logic_nmos_w $logic_l 1 {D t1b G b1 S vss B vss}
    incr x $column_pitch
    heading $x $y "t2 = b1"
    mos pfet_01v8 $x $y MBUFP $logic_pmos_w $logic_l 1 {D t2b G b1 S vdd B vdd}
    mos nfet_01v8 $x [expr {$y + $row_pitch}] MBUFN $logic_nmos_w $logic_l 1 {D t2b G b1 S vss B vss}
    incr x $column_pitch
    heading $x $y "t3 = b0 and b1"
    mos pfet_01v8 $x $y MNANDP1 $logic_pmos_w $logic_l 1 {D t3b G b0 S vdd B vdd}
    mos pfet_01v8 $x [expr {$y + $row_pitch}] MNANDP2 $logic_pmos_w $logic_l 1 {D t3b G b1 S vdd B vdd}
    mos nfet_01v8 $x [expr {$y + 2 * $row_pitch}] MNANDN1 $logic_nmos_w $logic_l 1 {D t3b G b0 S nand3 B vss}
    mos nfet_01v8 $x [expr {$y + 3 * $row_pitch}] MNANDN2 $logic_nmos_w $logic_l 1 {D nand3 G b1 S vss B vss}
    incr x $column_pitch
    heading $x $y "line inverters"
    foreach k {1 2 3} {
        set row [expr {$y + ($k - 1) * 2 * $row_pitch}]
        mos pfet_01v8 $x $row MLP$k $line_pmos_w $logic_l 1 [list D t$k G t${k}b S vdd B vdd]
        mos nfet_01v8 $x [expr {$row + $row_pitch}] MLN$k $line_nmos_w $logic_l 1 [list D t$k G t${k}b S vss B vss]
    }
    set y [expr {6 * $row_pitch + 260}]

    # Branches
    foreach k {1 2 3} {
        set x 0
        set units [dict get $sizes bank${k}_mim_units]
        set rows [expr {max($units, 3)}]
        text -60 [expr {$y - 170}] "branch t$k" 0.5
        foreach {side tank} {p outp n outn} {
            set suffix [string toupper $side]
            heading $x $y "MIM, $tank"
            for {set index 1} {$index <= $units} {incr index} {
                mim $x [expr {$y + ($index - 1) * $row_pitch}] CM${k}_$index$suffix \
                    [dict get $sizes bank${k}_mim_w] [dict get $sizes bank${k}_mim_l] $tank a$k$side
            }
            incr x $column_pitch
        }

        # Switch and its node resistors
        heading $x $y "switch"
        set fingers [dict get $sizes bank${k}_switch_fingers]
        mos nfet_01v8 $x $y MS$k [expr {$fingers * [dict get $sizes bank${k}_switch_finger_w]}] \
            [dict get $sizes bank${k}_switch_l] $fingers [list D a${k}p G t$k S a${k}n B vss]
        resistor $x [expr {$y + $row_pitch}] RS${k}P $bias_resistor_w $bias_resistor_l a${k}p nb$k
        resistor $x [expr {$y + 2 * $row_pitch}] RS${k}N $bias_resistor_w $bias_resistor_l a${k}n nb$k
        incr x $column_pitch

        # Switch-node driver
        heading $x $y "driver"
        mos pfet_01v8 $x $y MDP$k $driver_pmos_w $logic_l 1 [list D nb$k G t$k S vbias B vbias]
        mos nfet_01v8 $x [expr {$y + $row_pitch}] MDN$k $driver_nmos_w $logic_l 1 [list D nb$k G t$k S vss B vss]

        incr y [expr {$rows * $row_pitch + 260}]
    }
    return [finish]
}

# Draw lo4band
proc ::decor::xschem::top_sheet {sizes} {
    variable column_pitch
    variable row_pitch
    dict with sizes {}
    begin "lo4band" "Four-band LC VCO: the core, the met5 spiral between outp and outn, the always-on varactor pair,\nthe three thermometer MIM branches with their decoder, and the vbias divider with its decoupling.\nWritten by DECOR from the sizes."
    ports lo4band

    # Core and tank
    set x 0
    set pitch [expr {2 * $column_pitch}]
    cell lo4band_core $x 0 XCORE {vdd vdd vss vss ibias ibias outp outp outn outn t1 t1 t2 t2 t3 t3} core
    incr x $pitch
    cell lo4band_spiral $x 0 XSPIRAL {p outp n outn} spiral
    incr x $pitch
    cell lo4band_varactor $x 0 XVARACTOR {outp outp outn outn vtune vtune vbias vbias vss vss} "varactor pair"
    incr x $pitch
    cell lo4band_bank $x 0 XBANK {outp outp outn outn vbias vbias b0 b0 b1 b1 vdd vdd vss vss t1 t1 t2 t2 t3 t3} "switched bank"

    # Divider, vdd to vbias
    incr x $pitch
    heading $x 0 "divider, vdd to vbias"
    set upper vdd
    for {set index 1} {$index <= $divider_top_units} {incr index} {
        set lower [expr {$index == $divider_top_units ? "vbias" : "div_top$index"}]
        resistor $x [expr {($index - 1) * $row_pitch}] RT$index $divider_resistor_w $divider_resistor_l $upper $lower
        set upper $lower
    }

    # Divider, vbias to vss
    incr x $column_pitch
    heading $x 0 "divider, vbias to vss"
    set upper vbias
    for {set index 1} {$index <= $divider_bottom_units} {incr index} {
        set lower [expr {$index == $divider_bottom_units ? "vss" : "div_bottom$index"}]
        resistor $x [expr {($index - 1) * $row_pitch}] RB$index $divider_resistor_w $divider_resistor_l $upper $lower
        set upper $lower
    }

    # Decoupling of vbias
    incr x $column_pitch
    heading $x 0 "vbias decoupling"
    for {set index 1} {$index <= $decap_units} {incr index} {
        mim $x [expr {($index - 1) * $row_pitch}] CD$index $decap_w $decap_l vbias vss
    }
    return [finish]
}

# Symbol of the spiral with its two views
#
# format calls the ladder that decor spiral writes, and lvs_format calls
# lo4band_spiral. spice_sym_def is evaluated when xschem netlists, so the
# simulation netlist includes the ladder file in place of a .subckt and the
# LVS netlist defines lo4band_spiral as the single met5 marker resistor.
proc ::decor::xschem::spiral_symbol {sizes} {
    dict with sizes {}
    set marker "RMARKER p n sky130_fd_pr__res_generic_m5 W=[number $spiral_marker_w] L=[number $spiral_marker_l] m=1"
    set lvs ".subckt lo4band_spiral p n\n$marker\n.ends"
    set sim ".include $spiral_model"
    set definition "tcleval(\[expr {\$lvs_netlist ? {$lvs} : {$sim}}\])"
    set body [join [list \
        type=subcircuit \
        "format=\"@name @pinlist lo4band_spiral_ladder temp={spiral_temp} freq={spiral_freq}\"" \
        "lvs_format=\"@name @pinlist @symname\"" \
        "spice_sym_def=\"$definition\"" \
        "template=\"name=x1\"" \
    ] \n]
    return [symbol_text lo4band_spiral [escape $body]\n "met5 spiral"]
}

# Symbol of a multi-finger cap_var_lvt
#
# Simulation form passes the finger count to the model as VM alone. LVS form
# gives it as m, which netgen matches against the fingers Magic extracts.
proc ::decor::xschem::varactor_symbol {} {
    variable version
    variable file_version
    set lines [list [header] "G {}"]
    lappend lines "K {type=primitive
format=\"@spiceprefix@name @pinlist sky130_fd_pr__cap_var_lvt W=@W L=@L VM=@VM\"
lvs_format=\"@spiceprefix@name @pinlist sky130_fd_pr__cap_var_lvt W=@W L=@L m=@VM\"
template=\"name=C1 model=cap_var_lvt W=5 L=0.18 VM=1 spiceprefix=X\"
}"
    lappend lines "V {}" "S {}" "E {}"
    lappend lines "L 4 0 -30 0 -5 {}" "L 4 -10 -5 10 -5 {}" "L 4 -10 5 10 5 {}" "L 4 0 5 0 30 {}"
    lappend lines "L 4 -40 20 -10 20 {}" "L 4 -10 20 -10 12 {}"
    lappend lines "B 5 -2.5 -32.5 2.5 -27.5 {name=c0 dir=inout}"
    lappend lines "B 5 -2.5 27.5 2.5 32.5 {name=c1 dir=inout}"
    lappend lines "B 5 -42.5 17.5 -37.5 22.5 {name=b dir=inout}"
    lappend lines "T {@name} 15 -28.75 0 0 0.2 0.2 {}"
    lappend lines "T {cap_var_lvt} 15 -11.25 0 0 0.2 0.2 {}"
    lappend lines "T {@W / @L x @VM} 15 6.25 0 0 0.2 0.2 {layer=13}"
    return [join $lines \n]\n
}

# Symbol of lo4band for testbenches
# type=primitive keeps xschem from looking for a schematic, so a bench
# netlist holds one X line and no .subckt lo4band.
proc ::decor::xschem::dut_symbol {} {
    set body "type=primitive\nformat=\"@name @pinlist lo4band\"\ntemplate=\"name=x1\"\n"
    return [symbol_text lo4band $body "lo4band, black box"]
}

# Write every cell of lo4band into folder
#
# Returns the paths written. Nothing is written when a size is missing or
# malformed.
proc ::decor::xschem::write_cells {sizes folder} {
    set sizes [read_sizes $sizes]
    set files [dict create]

    # Draw every file before writing any
    dict set files lo4band_core.sch [core_sheet $sizes]
    dict set files lo4band_core.sym [subcircuit_symbol lo4band_core "LC VCO core"]
    dict set files lo4band_varactor.sch [varactor_sheet $sizes]
    dict set files lo4band_varactor.sym [subcircuit_symbol lo4band_varactor "varactor pair"]
    dict set files lo4band_bank.sch [bank_sheet $sizes]
    dict set files lo4band_bank.sym [subcircuit_symbol lo4band_bank "switched bank"]
    dict set files lo4band_spiral.sch [spiral_sheet $sizes]
    dict set files lo4band_spiral.sym [spiral_symbol $sizes]
    dict set files lo4band.sch [top_sheet $sizes]
    dict set files lo4band.sym [subcircuit_symbol lo4band "four-band VCO"]
    dict set files lo4band_dut.sym [dut_symbol]
    dict set files lo4band_cap_var.sym [varactor_symbol]

    # Write them
    if {[catch {file mkdir $folder} message]} {
        ::decor::fail "xschem: cannot create $folder: $message"
    }
    set paths {}
    dict for {name text} $files {
        lappend paths [::decor::write_file [file join $folder $name] $text]
    }
    return $paths
}
