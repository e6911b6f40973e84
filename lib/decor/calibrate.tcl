# DECOR parasitic calibration

namespace eval ::decor::calibrate {
    variable cells {lo4band_core lo4band_varactor lo4band_bank}

    # Coefficients in the order of the table, each with its unit
    # A unit of F is a capacitance, and a fraction is of the MIM's own
    # capacitance at the kit's typical corner.
    variable coefficients {
        core_wiring            {unit F what "core wiring across the tank, differential"}
        core_node_wiring       {unit F what "core wiring on one tank node, to AC ground in differential drive"}
        core_wiring_finger     {unit {F per finger} what "core wiring across the tank, differential, per pair finger"}
        varactor_gate_wiring   {unit {F per finger} what "varactor gate node's gate bars over the n-well"}
        bottom_fraction        {unit fraction what "coupling MIM's bottom plate with the rest of the gate node's wiring to AC ground"}
        coupling_side_fraction {unit fraction what "capacitance beside each coupling MIM, from its gate node to its tank node"}
        varactor_tank_wiring   {unit F what "varactor cell's wiring on one tank node"}
        switch_across          {unit {F per finger} what "coupling straight across an off switch"}
        switch_gate_line       {unit {F per finger} what "switch node's coupling to its gate line"}
        node_wiring            {unit F what "switch node's wiring to AC ground beside its bottom plate and gate line"}
        bank_tank_wiring       {unit F what "bank's tank bars on one tank node"}
        mim_side_fraction      {unit fraction what "capacitance beside each branch MIM, from its switch node to its tank node"}
    }

    # Refit against the committed table
    # Below the floor a capacitance is held to 5 % of the floor, 2.5 aF. Over
    # the largest divisor in the table, 171 varactor fingers a side, that moves
    # a node by under 0.5 fF, less than 0.05 % of band 4's tank. A figure of a
    # few aF moves by more than 5 % with any small change to the drawing.
    variable tolerance 0.05
    variable floor 0.05e-15

    # Kit files of the MIM's typical capacitance
    variable mim_files {
        area      {libs.tech/ngspice/r+c/res_typical__cap_typical__lin.spice {^\+\s*camimc\s*=\s*([-+0-9.eE]+)}}
        perimeter {libs.tech/ngspice/r+c/res_typical__cap_typical__lin.spice {^\+\s*cpmimc\s*=\s*([-+0-9.eE]+)}}
        bias      {libs.tech/ngspice/sky130_fd_pr__model__r+c.model.spice {^\+\s*m3_dw\s*=\s*([-+0-9.eE]+)u\s*$}}
        tolerance {libs.tech/ngspice/r+c/res_typical__cap_typical.spice {^\+\s*tol_m3\s*=\s*([-+0-9.eE]+)\s*$}}
    }
}

# Run decor calibrate
proc ::decor::calibrate::command {args} {
    variable cells
    if {![llength $args] || [string index [lindex $args 0] 0] eq "-"} {
        ::decor::fail "calibrate: give the folder of extracted netlists first (decor calibrate DIR -out FILE)"
    }
    set arguments [lassign $args folder]
    set options [::decor::options calibrate {out {} sizes {build/lo4band/sizes.tcl} check {{}}} $arguments]
    set out [dict get $options out]
    if {$out eq ""} {
        ::decor::fail "calibrate: -out is empty"
    }
    if {![file isdirectory $folder]} {
        ::decor::fail "calibrate: no folder $folder"
    }

    # Read every input whole before anything is written
    set netlists [dict create]
    foreach cell $cells {
        set path [file join $folder $cell.spice]
        set netlist [read_netlist $path $cell]
        puts [format "calibrate: read %s, %d devices and %d capacitors" $path \
            [llength [dict get $netlist devices]] [llength [dict get $netlist capacitors]]]
        dict set netlists $cell $netlist
    }
    set sizes_path [dict get $options sizes]
    set sizes [read_sizes $sizes_path]
    puts "calibrate: read $sizes_path"
    set mim [kit_mim]
    set committed {}
    if {[dict get $options check] ne ""} {
        set committed [load [dict get $options check]]
    }

    # Fit and write
    set fit [fit $netlists $sizes $mim]
    set line "decor calibrate [join $args { }]"
    ::decor::write_file $out [table_text $fit $netlists $sizes_path $mim $line]
    puts "calibrate: wrote $out"
    foreach {name entry} $fit {
        puts [format "  %-24s %s" $name [show $name [dict get $entry value]]]
    }
    if {[dict get $options check] eq ""} {
        return
    }

    # Compare with the committed table
    set rows [compare $committed [values $fit]]
    set failed {}
    puts "calibrate: refit against [dict get $options check], within [format %g [expr {100 * $::decor::calibrate::tolerance}]] %"
    foreach row $rows {
        lassign $row name verdict text
        puts [format "  %-24s %-4s %s" $name [string toupper $verdict] $text]
        if {$verdict ne "pass"} {
            lappend failed $name
        }
    }
    if {[llength $failed]} {
        ::decor::fail "calibrate: the refit misses [dict get $options check] by more than [format %g [expr {100 * $::decor::calibrate::tolerance}]] % in [join $failed {, }]"
    }
    puts "calibrate: every coefficient agrees with [dict get $options check]"
}

# Fit every coefficient
#
# Returns a dict of name to a dict of value, cell, nets and divisor, in the
# order of the table.
proc ::decor::calibrate::fit {netlists sizes mim} {
    variable coefficients
    set found [fit_core [dict get $netlists lo4band_core]]
    set found [dict merge $found [fit_varactor [dict get $netlists lo4band_varactor] $sizes $mim]]
    set found [dict merge $found [fit_bank [dict get $netlists lo4band_bank] $sizes $mim \
        [dict get $found bottom_fraction value]]]
    set result [dict create]
    foreach name [dict keys $coefficients] {
        set value [dict get $found $name value]
        if {![string is double -strict $value] || $value < 0} {
            ::decor::fail "calibrate: $name comes out at [show $name $value], and no coefficient may be below zero"
        }
        dict set result $name [dict get $found $name]
    }
    return $result
}

# Names and values alone
proc ::decor::calibrate::values {fit} {
    set result [dict create]
    dict for {name entry} $fit {
        dict set result $name [dict get $entry value]
    }
    return $result
}

# Read one extracted netlist
#
# Takes comments, one .subckt of the cell, X device lines, C cards and
# .ends. Anything else, and any value that is not a number, fails.
proc ::decor::calibrate::read_netlist {path cell} {
    if {![file isfile $path] || ![file readable $path]} {
        ::decor::fail "calibrate: no netlist $path (run signoff extract signoff/lo4band.toml $cell)"
    }
    set text [::decor::bench::read_text $path]
    set where "calibrate: $path"

    # Join continuation lines
    set lines {}
    set number 0
    foreach raw [split $text \n] {
        incr number
        set trimmed [string trim $raw]
        if {[string index $trimmed 0] eq "+"} {
            if {![llength $lines]} {
                ::decor::fail "$where line $number continues no line"
            }
            lset lines end 1 "[lindex $lines end 1] [string range $trimmed 1 end]"
            continue
        }
        lappend lines [list $number $trimmed]
    }

    # Sort the lines
    set ports {}
    set devices {}
    set capacitors {}
    set state before
    foreach entry $lines {
        lassign $entry number line
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            if {$state ne "before"} {
                ::decor::fail "$where line $number opens a second .subckt"
            }
            if {[lindex $words 1] ne $cell} {
                ::decor::fail "$where line $number opens .subckt [lindex $words 1], not $cell"
            }
            set ports [lrange $words 2 end]
            set state inside
            continue
        }
        if {$first eq ".ends"} {
            if {$state ne "inside"} {
                ::decor::fail "$where line $number closes no .subckt"
            }
            set state closed
            continue
        }
        if {$first eq ".end" && $state eq "closed"} {
            continue
        }
        if {$state eq "before"} {
            ::decor::fail "$where holds no .subckt $cell before line $number"
        }
        if {$state ne "inside"} {
            ::decor::fail "$where line $number lies outside .subckt $cell: '$line'"
        }
        switch -glob -- $first {
            x* {
                lappend devices [read_device $words "$where line $number"]
            }
            c* {
                lappend capacitors [read_card $words "$where line $number"]
            }
            default {
                ::decor::fail "$where line $number is neither a device nor a capacitor: '$line'"
            }
        }
    }
    if {$state eq "before"} {
        ::decor::fail "$where holds no .subckt $cell"
    }
    if {$state ne "closed"} {
        ::decor::fail "$where ends before .ends, so it is cut short"
    }
    if {![llength $devices]} {
        ::decor::fail "$where holds no device"
    }
    return [dict create path $path cell $cell ports $ports devices $devices capacitors $capacitors \
        bytes [file size $path] lines [llength [split [string trimright $text \n] \n]]]
}

# Read one device line into its nets, model and parameters
proc ::decor::calibrate::read_device {words where} {
    set name [lindex $words 0]
    set split [lsearch -glob $words *=*]
    if {$split < 0} {
        set split [llength $words]
    }
    set nets [lrange $words 1 [expr {$split - 2}]]
    set model [lindex $words [expr {$split - 1}]]
    if {[llength $nets] < 2 || ![regexp {^[A-Za-z]} $model]} {
        ::decor::fail "$where: device $name has no model after its nets"
    }
    set parameters [dict create]
    foreach word [lrange $words $split end] {
        if {![regexp {^([A-Za-z][A-Za-z0-9_]*)=(.*)$} $word -> key value] || ![::decor::bench::is_number $value]} {
            ::decor::fail "$where: device $name has a parameter '$word' that is not name=number"
        }
        dict set parameters [string tolower $key] [expr {double($value)}]
    }
    return [dict create name $name nets $nets model $model parameters $parameters]
}

# Read one C card into its nets and farads
proc ::decor::calibrate::read_card {words where} {
    if {[llength $words] != 4} {
        ::decor::fail "$where: capacitor [lindex $words 0] is not 'name net net value'"
    }
    lassign $words name a b text
    if {![regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)([afpnu]?)$} $text -> mantissa prefix]} {
        ::decor::fail "$where: capacitor $name has value '$text', not a number"
    }
    set value [expr {double($mantissa) * [dict get {"" 1.0 a 1e-18 f 1e-15 p 1e-12 n 1e-9 u 1e-6} $prefix]}]
    if {$value < 0} {
        ::decor::fail "$where: capacitor $name is negative ($text)"
    }
    return [list $a $b $value]
}

# Read the sizes file, set lines only
proc ::decor::calibrate::read_sizes {path} {
    if {![file isfile $path] || ![file readable $path]} {
        ::decor::fail "calibrate: no sizes file $path (run make sizes)"
    }
    set sizes [dict create]
    set number 0
    foreach line [split [::decor::bench::read_text $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^set\s+([A-Za-z_][A-Za-z0-9_]*)\s+(\S+)$} $line -> name value]} {
            ::decor::fail "calibrate: $path line $number is not a 'set name value' line"
        }
        dict set sizes $name $value
    }
    return $sizes
}

# One number of the sizes file
proc ::decor::calibrate::size {sizes name} {
    if {![dict exists $sizes $name]} {
        ::decor::fail "calibrate: the sizes file has no $name"
    }
    set value [dict get $sizes $name]
    if {![::decor::bench::is_number $value] || $value <= 0} {
        ::decor::fail "calibrate: $name in the sizes file is '$value', not a number above 0"
    }
    return [expr {double($value)}]
}

# MIM capacitance per um2 and per um at the kit's typical corner
#
# The kit's cap_mim_m3_1 takes each side plus m3_dw and tol_m3, in metres.
proc ::decor::calibrate::kit_mim {} {
    variable mim_files
    set result [dict create]
    dict for {key rule} $mim_files {
        lassign $rule relative pattern
        dict set result $key [::decor::kit_value $relative $pattern]
        dict set result ${key}_file $relative
    }
    dict set result side_bias [expr {[dict get $result bias] + 1e6 * [dict get $result tolerance]}]
    return $result
}

# Capacitance of one MIM of w by l um
proc ::decor::calibrate::mim_capacitance {mim w l} {
    set wc [expr {$w + [dict get $mim side_bias]}]
    set lc [expr {$l + [dict get $mim side_bias]}]
    return [expr {[dict get $mim area] * $wc * $lc + [dict get $mim perimeter] * 2.0 * ($wc + $lc)}]
}

# Capacitance on each net from the C cards
#
# Returns a dict of net to a dict of other net to the summed capacitance.
proc ::decor::calibrate::cards {netlist} {
    set table [dict create]
    foreach card [dict get $netlist capacitors] {
        lassign $card a b value
        if {$a eq $b} {
            continue
        }
        foreach {from to} [list $a $b $b $a] {
            set sum [expr {[dict exists $table $from $to] ? [dict get $table $from $to] : 0.0}]
            dict set table $from $to [expr {$sum + $value}]
        }
    }
    return $table
}

# Capacitance between two nets
proc ::decor::calibrate::between {table a b} {
    if {[dict exists $table $a $b]} {
        return [dict get $table $a $b]
    }
    return 0.0
}

# Capacitance that one node drives in differential drive
#
# phases gives +1 for outp and the nets that follow it, -1 for outn and its
# nets, and 0 (AC ground) for every net it does not name. A card then counts
# once to AC ground, twice to a net in antiphase and not at all to a net in
# phase. Nets in skip are left out.
proc ::decor::calibrate::node_load {table node phases skip} {
    if {![dict exists $table $node]} {
        return 0.0
    }
    set own [phase $phases $node]
    set sum 0.0
    dict for {other value} [dict get $table $node] {
        if {$other in $skip} {
            continue
        }
        set sum [expr {$sum + $value * (1 - $own * [phase $phases $other])}]
    }
    return $sum
}

proc ::decor::calibrate::phase {phases net} {
    if {[dict exists $phases $net]} {
        return [dict get $phases $net]
    }
    return 0
}

# Sorted nets that a node's cards reach, less those skipped
proc ::decor::calibrate::reached {table node skip} {
    if {![dict exists $table $node]} {
        return {}
    }
    return [lsort [lmap other [dict keys [dict get $table $node]] {
        if {$other in $skip} continue
        set other
    }]]
}

# Device kinds by model
proc ::decor::calibrate::is_mos {device} {
    return [regexp {__[np]fet_} [dict get $device model]]
}

proc ::decor::calibrate::is_mim {device} {
    return [regexp {__cap_mim_m3_} [dict get $device model]]
}

proc ::decor::calibrate::is_varactor {device} {
    return [regexp {__cap_var} [dict get $device model]]
}

# Instances that one device line stands for
proc ::decor::calibrate::count {device} {
    if {[dict exists $device parameters m]} {
        return [expr {int(round([dict get $device parameters m]))}]
    }
    return 1
}

# The tank ports of a cell
proc ::decor::calibrate::tank_ports {netlist} {
    foreach tank {outp outn} {
        if {$tank ni [dict get $netlist ports]} {
            ::decor::fail "calibrate: [dict get $netlist path]: .subckt [dict get $netlist cell] has no port $tank"
        }
    }
}

# MIMs that hang from one tank node
#
# Returns a dict of the far net to the list of {w l} of its MIMs. A MIM with
# both plates on one net, as a dummy has, hangs from no tank node.
proc ::decor::calibrate::hung_from {netlist tank} {
    set result [dict create]
    foreach device [dict get $netlist devices] {
        if {![is_mim $device]} {
            continue
        }
        lassign [dict get $device nets] a b
        if {$a eq $b || $tank ni [list $a $b]} {
            continue
        }
        set far [expr {$a eq $tank ? $b : $a}]
        if {$far in {outp outn}} {
            continue
        }
        foreach key {w l} {
            if {![dict exists $device parameters $key]} {
                ::decor::fail "calibrate: [dict get $netlist path]: MIM [dict get $device name] has no $key="
            }
        }
        for {set k 0} {$k < [count $device]} {incr k} {
            dict lappend result $far [list [dict get $device parameters w] [dict get $device parameters l]]
        }
    }
    return $result
}

# Check that the drawn MIMs are those of the sizes file
# A side within 6 nm is the same, since Magic snaps the drawing to 5 nm.
proc ::decor::calibrate::check_mims {where drawn units w l} {
    if {[llength $drawn] != $units} {
        ::decor::fail "calibrate: $where holds [llength $drawn] MIMs against $units in the sizes file; extract again after make build"
    }
    foreach pair $drawn {
        lassign $pair dw dl
        if {abs($dw - $w) > 0.006 || abs($dl - $l) > 0.006} {
            ::decor::fail "calibrate: $where holds a MIM of $dw um by $dl um against $w um by $l um in the sizes file; extract again after make build"
        }
    }
}

# Core: wiring on outp and outn
#
# The pair fingers are the transistors whose gate sits on outp, as many as
# have theirs on outn.
proc ::decor::calibrate::fit_core {netlist} {
    tank_ports $netlist
    set path [dict get $netlist path]
    set gates [dict create outp 0 outn 0]
    foreach device [dict get $netlist devices] {
        if {[is_mos $device]} {
            set gate [lindex [dict get $device nets] 1]
            if {$gate in {outp outn}} {
                dict incr gates $gate [count $device]
            }
        }
    }
    set fingers [dict get $gates outp]
    if {$fingers == 0 || [dict get $gates outn] == 0} {
        ::decor::fail "calibrate: $path: no transistor has its gate on outp or on outn, so the pair is not found"
    }
    if {$fingers != [dict get $gates outn]} {
        ::decor::fail "calibrate: $path: $fingers pair fingers have their gate on outp against [dict get $gates outn] on outn"
    }

    set table [cards $netlist]
    set phases {outp 1 outn -1}
    set node 0.0
    set reached {}
    foreach tank {outp outn} {
        set node [expr {$node + [node_load $table $tank $phases {}] / 2.0}]
        lappend reached {*}[reached $table $tank {}]
    }
    if {$node <= 0} {
        ::decor::fail "calibrate: $path: no capacitor sits on outp or outn"
    }
    set nets "outp and outn to [join [lsort -unique $reached] {, }]"
    set across [expr {$node / 2.0}]
    return [dict create \
        core_wiring [dict create value $across cell lo4band_core nets $nets \
            divisor "The outp to outn card counts whole and every other card half, as in series with its mirror"] \
        core_node_wiring [dict create value $node cell lo4band_core nets $nets \
            divisor "Divided by 2 tank nodes, with the outp to outn card twice on each"] \
        core_wiring_finger [dict create value [expr {$across / $fingers}] cell lo4band_core nets $nets \
            divisor "Divided by $fingers pair fingers, the transistors with the gate on outp"]]
}

# Varactor cell: gate nodes, coupling MIMs and tank wiring
#
# A gate node is a net that holds both a MIM from a tank node and the gate of
# a varactor, and its varactors' n-well net is vtune.
proc ::decor::calibrate::fit_varactor {netlist sizes mim} {
    tank_ports $netlist
    set path [dict get $netlist path]
    set units [expr {round([size $sizes varactor_cap_units])}]
    set cap_w [size $sizes varactor_cap_w]
    set cap_l [size $sizes varactor_cap_l]
    set fingers_each [expr {round([size $sizes varactor_units] * [size $sizes varactor_vm])}]
    set coupling_each [expr {$units * [mim_capacitance $mim $cap_w $cap_l]}]

    # Find each side's gate nodes
    set fingers [dict create]
    set wells [dict create]
    foreach device [dict get $netlist devices] {
        if {[is_varactor $device]} {
            lassign [dict get $device nets] gate well
            dict incr fingers $gate [count $device]
            dict set wells $well 1
        }
    }
    set gates [dict create]
    set phases {outp 1 outn -1}
    foreach tank {outp outn} {
        set hung [hung_from $netlist $tank]
        set drawn {}
        foreach far [dict keys $hung] {
            if {![dict exists $fingers $far]} {
                ::decor::fail "calibrate: $path: net $far holds a MIM from $tank but no varactor gate"
            }
            dict lappend gates $tank $far
            dict set phases $far [dict get $phases $tank]
            lappend drawn {*}[dict get $hung $far]
        }
        if {![dict exists $gates $tank]} {
            ::decor::fail "calibrate: $path: no net holds both a MIM from $tank and a varactor gate"
        }
        set count 0
        foreach gate [dict get $gates $tank] {
            incr count [dict get $fingers $gate]
        }
        if {$count != $fingers_each} {
            ::decor::fail "calibrate: $path: the gate nodes of $tank hold $count varactor fingers against $fingers_each in the sizes file; extract again after make build"
        }
        check_mims "$path, $tank side" $drawn $units $cap_w $cap_l
    }
    if {[dict size $wells] != 1} {
        ::decor::fail "calibrate: $path: the varactors' n-well sits on [dict size $wells] nets ([join [dict keys $wells] {, }]), not on vtune alone"
    }
    set well [lindex [dict keys $wells] 0]

    # Sum each kind of capacitance over both sides
    set table [cards $netlist]
    set to_well 0.0
    set to_ground 0.0
    set beside 0.0
    set tank_load 0.0
    set ground_nets {}
    set tank_nets {}
    foreach tank {outp outn} {
        foreach gate [dict get $gates $tank] {
            set to_well [expr {$to_well + [between $table $gate $well]}]
            set beside [expr {$beside + [between $table $gate $tank]}]
            set to_ground [expr {$to_ground + [node_load $table $gate $phases [list $well $tank]]}]
            lappend ground_nets {*}[reached $table $gate [list $well $tank]]
        }
        set own [dict get $gates $tank]
        set tank_load [expr {$tank_load + [node_load $table $tank $phases $own] / 2.0}]
        lappend tank_nets {*}[reached $table $tank $own]
    }
    set gate_text [join [concat [dict get $gates outp] [dict get $gates outn]] " and "]
    set coupling [expr {2.0 * $coupling_each}]
    set divisor "Divided by [expr {2 * $units}] coupling MIMs of $cap_w um by $cap_l um from the sizes file, [::decor::units::format $coupling F] at the kit's typical corner"
    return [dict create \
        varactor_gate_wiring [dict create value [expr {$to_well / (2.0 * $fingers_each)}] cell lo4band_varactor \
            nets "$gate_text to $well" divisor "Divided by [expr {2 * $fingers_each}] varactor fingers from the sizes file"] \
        bottom_fraction [dict create value [expr {$to_ground / $coupling}] cell lo4band_varactor \
            nets "$gate_text to [join [lsort -unique $ground_nets] {, }]" divisor $divisor] \
        coupling_side_fraction [dict create value [expr {$beside / $coupling}] cell lo4band_varactor \
            nets "$gate_text to their tank nodes" divisor $divisor] \
        varactor_tank_wiring [dict create value $tank_load cell lo4band_varactor \
            nets "outp and outn to [join [lsort -unique $tank_nets] {, }]" divisor "Divided by 2 tank nodes"]]
}

# Bank: switch nodes, switches and tank bars
#
# A switch node is a net that holds a MIM from a tank node and the drain or
# source of a switch whose other side is a switch node of the other tank
# node. Its branch's gate line is the switch's gate net.
proc ::decor::calibrate::fit_bank {netlist sizes mim bottom_fraction} {
    tank_ports $netlist
    set path [dict get $netlist path]

    # Find the switch nodes and their MIMs
    set side [dict create]
    set mims [dict create]
    set phases {outp 1 outn -1}
    foreach tank {outp outn} {
        dict for {far drawn} [hung_from $netlist $tank] {
            dict set side $far $tank
            dict set mims $far $drawn
            dict set phases $far [dict get $phases $tank]
        }
    }

    # Pair them through their switches
    set branches [dict create]
    foreach device [dict get $netlist devices] {
        if {![is_mos $device]} {
            continue
        }
        lassign [dict get $device nets] drain gate source
        if {![dict exists $side $drain] || ![dict exists $side $source]
            || [dict get $side $drain] eq [dict get $side $source]} {
            continue
        }
        set pair [expr {[dict get $side $drain] eq "outp" ? [list $drain $source] : [list $source $drain]}]
        if {[dict exists $branches $pair gate] && [dict get $branches $pair gate] ne $gate} {
            ::decor::fail "calibrate: $path: the switch between [join $pair { and }] has gates on both [dict get $branches $pair gate] and $gate"
        }
        dict set branches $pair gate $gate
        dict set branches $pair fingers [expr {([dict exists $branches $pair fingers] ? [dict get $branches $pair fingers] : 0) + [count $device]}]
    }
    if {![dict size $branches]} {
        ::decor::fail "calibrate: $path: no net holds both a MIM from a tank node and a switch to the other side"
    }
    set paired [concat {*}[dict keys $branches]]
    foreach node [dict keys $side] {
        if {$node ni $paired} {
            ::decor::fail "calibrate: $path: net $node holds a MIM from [dict get $side $node] but no switch to the other side"
        }
    }

    # Match the branches with the sizes file
    set sized {}
    for {set k 1} {[dict exists $sizes bank${k}_switch_fingers]} {incr k} {
        lappend sized [list [expr {round([size $sizes bank${k}_switch_fingers])}] \
            [expr {round([size $sizes bank${k}_mim_units])}] [size $sizes bank${k}_mim_w] [size $sizes bank${k}_mim_l]]
    }
    if {![llength $sized]} {
        ::decor::fail "calibrate: the sizes file has no bank1_switch_fingers"
    }
    dict for {pair branch} $branches {
        set fingers [dict get $branch fingers]
        set match {}
        foreach entry $sized {
            lassign $entry f units w l
            if {$f == $fingers && ![catch {
                foreach node $pair {
                    check_mims "$path, node $node" [dict get $mims $node] $units $w $l
                }
            }]} {
                set match $entry
                break
            }
        }
        if {$match eq ""} {
            ::decor::fail "calibrate: $path: the branch on [join $pair { and }] ($fingers switch fingers, [llength [dict get $mims [lindex $pair 0]]] MIMs a side) matches no branch of the sizes file; extract again after make build"
        }
        set sized [lreplace $sized [lsearch -exact $sized $match] [lsearch -exact $sized $match]]
        dict set branches $pair sized $match
    }
    if {[llength $sized]} {
        ::decor::fail "calibrate: $path holds [dict size $branches] branches against [expr {[dict size $branches] + [llength $sized]}] in the sizes file; extract again after make build"
    }

    # Sum each kind of capacitance over the branches
    set table [cards $netlist]
    set across 0.0
    set line 0.0
    set beside 0.0
    set wiring 0.0
    set finger_total 0
    set mim_total 0.0
    set node_count 0
    set pairs {}
    set lines {}
    set ground_nets {}
    dict for {pair branch} $branches {
        lassign [dict get $branch sized] fingers units w l
        set gate [dict get $branch gate]
        set mim_c [expr {$units * [mim_capacitance $mim $w $l]}]
        lassign $pair p n
        set across [expr {$across + [between $table $p $n]}]
        incr finger_total $fingers
        lappend pairs "$p to $n"
        lappend lines $gate
        foreach node $pair partner [list $n $p] {
            set tank [dict get $side $node]
            set line [expr {$line + [between $table $node $gate]}]
            set beside [expr {$beside + [between $table $node $tank]}]
            set skip [list $tank $partner $gate]
            set wiring [expr {$wiring + [node_load $table $node $phases $skip] - $bottom_fraction * $mim_c}]
            lappend ground_nets {*}[reached $table $node $skip]
            set mim_total [expr {$mim_total + $mim_c}]
            incr node_count
        }
    }
    set tank_load 0.0
    set tank_nets {}
    foreach tank {outp outn} {
        set own {}
        dict for {node node_tank} $side {
            if {$node_tank eq $tank} {
                lappend own $node
            }
        }
        set tank_load [expr {$tank_load + [node_load $table $tank $phases $own] / 2.0}]
        lappend tank_nets {*}[reached $table $tank $own]
    }
    set nodes [join [lsort [dict keys $side]] ", "]
    return [dict create \
        switch_across [dict create value [expr {$across / $finger_total}] cell lo4band_bank \
            nets [join [lsort $pairs] ", "] divisor "Divided by $finger_total switch fingers from the sizes file"] \
        switch_gate_line [dict create value [expr {$line / (2.0 * $finger_total)}] cell lo4band_bank \
            nets "$nodes to their gate lines [join [lsort $lines] {, }]" \
            divisor "Divided by [expr {2 * $finger_total}] switch fingers, each node counting its own switch's"] \
        node_wiring [dict create value [expr {$wiring / $node_count}] cell lo4band_bank \
            nets "$nodes to [join [lsort -unique $ground_nets] {, }], less bottom_fraction of each node's MIM" \
            divisor "Divided by $node_count switch nodes"] \
        bank_tank_wiring [dict create value $tank_load cell lo4band_bank \
            nets "outp and outn to [join [lsort -unique $tank_nets] {, }]" divisor "Divided by 2 tank nodes"] \
        mim_side_fraction [dict create value [expr {$beside / $mim_total}] cell lo4band_bank \
            nets "$nodes to their tank nodes" \
            divisor "Divided by the branch MIMs from the sizes file, [::decor::units::format $mim_total F] at the kit's typical corner"]]
}

# A value in the unit that reads best
proc ::decor::calibrate::show {name value} {
    variable coefficients
    if {![string is double -strict $value]} {
        return $value
    }
    if {[dict get $coefficients $name unit] eq "fraction"} {
        return [format "%.4g %%" [expr {100.0 * $value}]]
    }
    return [format "%.4g fF" [expr {1e15 * $value}]]
}

# Text of the generated table
proc ::decor::calibrate::table_text {fit netlists sizes_path mim line} {
    variable coefficients
    set text "# DECOR wrote this file ($line); do not edit\n"
    append text "# Parasitic coefficients of the lo4band cells, fitted to Magic's extraction\n"
    append text "# with parasitics \"c\", in SI units. In differential drive a node's card\n"
    append text "# counts once to a net that the tank does not drive, twice to a net in\n"
    append text "# antiphase and not at all to a net in phase.\n"
    append text "#\n# Inputs\n"
    dict for {cell netlist} $netlists {
        append text [format "#   %s, %d bytes, %d lines\n" [dict get $netlist path] [dict get $netlist bytes] [dict get $netlist lines]]
    }
    append text [format "#   %s, %d bytes\n" $sizes_path [file size $sizes_path]]
    append text [format "#   MIM at the kit's typical corner, %g F/um2 and %g F/um with %g um on each side, from PDK_ROOT/sky130A/%s and %s\n" \
        [dict get $mim area] [dict get $mim perimeter] [dict get $mim side_bias] [dict get $mim area_file] [dict get $mim bias_file]]
    dict for {name entry} $fit {
        set what [dict get $coefficients $name what]
        append text "\n# [string toupper [string index $what 0]][string range $what 1 end], [show $name [dict get $entry value]]\n"
        append text "# Unit [dict get $coefficients $name unit], from [dict get $entry cell], [dict get $entry nets].\n"
        append text "# [dict get $entry divisor].\n"
        append text [format "set %s %.5g\n" $name [dict get $entry value]]
    }
    return $text
}

# Read a generated table
#
# Takes comments and `set NAME VALUE` lines, read by parsing alone. Returns a
# dict of every coefficient's name to its value in SI units.
proc ::decor::calibrate::load {path} {
    variable coefficients
    if {![file isfile $path] || ![file readable $path]} {
        ::decor::fail "calibrate: no parasitic table $path (run decor calibrate build/extracted -out $path)"
    }
    set result [dict create]
    set number 0
    foreach line [split [::decor::bench::read_text $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^set\s+(\S+)\s+(\S+)$} $line -> name value]} {
            ::decor::fail "calibrate: $path line $number is not a 'set NAME VALUE' line"
        }
        if {![dict exists $coefficients $name]} {
            ::decor::fail "calibrate: $path line $number sets an unknown coefficient $name"
        }
        if {[dict exists $result $name]} {
            ::decor::fail "calibrate: $path line $number sets $name a second time"
        }
        if {![::decor::bench::is_number $value]} {
            ::decor::fail "calibrate: $path line $number gives $name the value '$value', not a number"
        }
        dict set result $name [expr {double($value)}]
    }
    foreach name [dict keys $coefficients] {
        if {![dict exists $result $name]} {
            ::decor::fail "calibrate: $path has no $name"
        }
    }
    return $result
}

# Compare a refit with the committed table
#
# Returns one row {name verdict text} per coefficient of either, in the
# table's order, with verdict pass or fail. A coefficient missing from either
# side, or unknown, fails. A capacitance whose committed value lies below the
# floor is held to the tolerance times the floor.
proc ::decor::calibrate::compare {committed refit} {
    variable coefficients
    variable tolerance
    variable floor
    set rows {}
    set names [dict keys $coefficients]
    foreach name [concat [dict keys $committed] [dict keys $refit]] {
        if {$name ni $names} {
            lappend names $name
        }
    }
    foreach name $names {
        if {![dict exists $coefficients $name]} {
            lappend rows [list $name fail "is not a coefficient of the table"]
            continue
        }
        set missing {}
        foreach {label values} [list committed $committed refit $refit] {
            if {![dict exists $values $name]} {
                lappend missing $label
            }
        }
        if {[llength $missing]} {
            lappend rows [list $name fail "is missing from the [join $missing { and the }] table"]
            continue
        }
        set old [dict get $committed $name]
        set new [dict get $refit $name]
        set change [expr {$new - $old}]
        if {[dict get $coefficients $name unit] ne "fraction" && abs($old) < $floor} {
            set allowed [expr {$tolerance * $floor}]
            set text [format "%s committed, %s refit, %+.2f aF against %.2f aF below the floor" \
                [show $name $old] [show $name $new] [expr {1e18 * $change}] [expr {1e18 * $allowed}]]
        } else {
            set allowed [expr {$tolerance * abs($old)}]
            set text [format "%s committed, %s refit, %+.2f %%" [show $name $old] [show $name $new] \
                [expr {$old == 0 ? 0.0 : round(1e4 * $change / abs($old)) / 100.0 + 0.0}]]
        }
        lappend rows [list $name [expr {abs($change) > $allowed ? "fail" : "pass"}] $text]
    }
    return $rows
}
