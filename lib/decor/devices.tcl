# DECOR device characterisation

namespace eval ::decor::devices {
    variable first_line "# DECOR wrote this file (decor size vco device characterisation); do not edit"
    variable library libs.tech/ngspice/sky130.lib.spice
    variable processes {tt ss ff}
    variable coldest -55.0
    variable hottest 175.0
    variable most_at_once 2

    # Runs of their own beside the corners, so no corner may take these names
    variable capacitance_runs {cap_high cap_low}

    # Small-signal frequencies
    # ngspice's ac lin with two points gives only the first, so the deck runs
    # three points and drops the middle one.
    variable frequencies {1.6e9 2.5e9}

    # Pair devices, one finger each
    variable nmos {device sky130_fd_pr__nfet_01v8_lvt l 0.15 w 5 sweep {0.40 1.00 0.02}}
    variable pmos {device sky130_fd_pr__pfet_01v8_lvt l 0.35 w 5 sweep {0.30 1.10 0.02}}
    variable supply 1.8
    variable probes {id gm gds cgg cgs cgd cdd cdb vth vdsat cgso cgdo capbd}

    # Tail device, one finger at each length
    variable tail {device sky130_fd_pr__pfet_01v8 w 20 lengths {0.5 1.0} sweep {0.60 1.40 0.02}
        vsd {0.10 0.15 0.20 0.25 0.30 0.40 0.50 0.60 0.70 0.80 1.00 1.20}}

    # Varactor grid, gate-to-well voltage swept about a fixed well
    variable varactor {device sky130_fd_pr__cap_var_lvt lengths {0.18 0.5} widths {5 20}
        sweep {-1.60 1.60 0.05} well 0.7 well_vgw 0.0}

    # MIM squares, side in um
    variable mim {device sky130_fd_pr__cap_mim_m3_1 sides {10 20}}

    # Band switch
    variable switch {device sky130_fd_pr__nfet_01v8 l 0.15 w 5 on_gate 1.8 off_node 1.0}

    # Bias resistor, lengths in um, with a small step across it
    variable resistor {device sky130_fd_pr__res_xhigh_po w 0.35 lengths {10 50} node 1.0 step 0.01}

    variable corner_keys {process temp nmos pmos tail varactor mim switch resistor}
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}

    # ngspice output that means the run is not to be trusted
    variable error_patterns {
        {(?i)\merror\M}
        {(?i)\maborted\M}
        {(?i)no such (vector|variable|device)}
        {(?i)not available}
        {(?i)singular matrix}
        {(?i)timestep too small}
        {(?i)gmin stepping failed}
        {(?i)source stepping failed}
        {(?i)no simulations run}
        {(?i)could not find}
        {(?i)unknown (subckt|model|parameter)}
        {(?i)can't evaluate}
    }
}

# List the points of a sweep, rounded to 10 mV
proc ::decor::devices::sweep {start stop step} {
    set count [expr {int(round(($stop - $start) / $step))}]
    set values {}
    for {set index 0} {$index <= $count} {incr index} {
        lappend values [format %.2f [expr {round(($start + $index * $step) * 100.0) / 100.0}]]
    }
    return $values
}

# Find the one ramp that covers every swept device
#
# Returns start, stop and step of the ramp. The sweeps must share a step.
proc ::decor::devices::ramp {} {
    variable nmos
    variable pmos
    variable tail
    set span 0.0
    set steps {}
    foreach spec [list $nmos $pmos $tail] {
        lassign [dict get $spec sweep] start stop step
        set span [expr {max($span, $stop - $start)}]
        lappend steps $step
    }
    if {[llength [lsort -unique -real $steps]] != 1} {
        ::decor::fail "devices: the swept devices do not share a step ($steps)"
    }
    return [list 0 [format %.2f $span] [lindex $steps 0]]
}

# Source and drain areas of one device, as the kit's xschem symbols write them
#
# W is in um, so the areas come out in um2 and the perimeters in um, which
# the kit's models scale.
proc ::decor::devices::junctions {w nf} {
    set drains [expr {($nf + 1) / 2}]
    set sources [expr {($nf + 2) / 2}]
    set finger [expr {double($w) / $nf}]
    return [format "ad=%.6g as=%.6g pd=%.6g ps=%.6g" \
        [expr {$drains * $finger * 0.29}] [expr {$sources * $finger * 0.29}] \
        [expr {2 * $drains * ($finger + 0.29)}] [expr {2 * $sources * ($finger + 0.29)}]]
}

# Write one MOS instance line
proc ::decor::devices::mos {name drain gate source body device l w} {
    return "x$name $drain $gate $source $body $device L=$l W=$w nf=1 [junctions $w 1] nrd=0 nrs=0 sa=0 sb=0 sd=0"
}

proc ::decor::devices::probe {name device parameter} {
    return "@m.x$name.m$device\[$parameter\]"
}

# Read the corners given as name, process and temperature
proc ::decor::devices::read_corners {corners} {
    variable processes
    variable coldest
    variable hottest
    variable capacitance_runs
    variable number
    if {[catch {llength $corners} count] || $count == 0 || $count % 3} {
        ::decor::fail "devices: corners must be triples of name, process and temperature, not '$corners'"
    }
    set result {}
    foreach {name process temp} $corners {
        if {![regexp {^[a-z][a-z0-9_]*$} $name]} {
            ::decor::fail "devices: corner name '$name' is not a lower-case word"
        }
        if {$name in $capacitance_runs} {
            ::decor::fail "devices: corner name '$name' is taken by the MIM capacitance run"
        }
        if {[dict exists $result $name]} {
            ::decor::fail "devices: corner $name is given twice"
        }
        if {$process ni $processes} {
            ::decor::fail "devices: corner $name has process '$process', not one of [join $processes {, }]"
        }
        if {![regexp $number $temp]} {
            ::decor::fail "devices: corner $name has temperature '$temp', not a number"
        }
        if {$temp < $coldest || $temp > $hottest} {
            ::decor::fail [format "devices: corner %s at %g C lies outside %g C to %g C" $name $temp $coldest $hottest]
        }
        dict set result $name [dict create process $process temp $temp]
    }
    return $result
}

# Take one section of the kit's library as include lines
#
# A .lib line naming sky130.lib.spice costs 13 s to 16 s a run on this
# machine, against about 2 s for the includes of one section, so the deck
# writes the section's own lines with absolute paths. For a capacitance
# corner the section's typical r+c files give way to that corner's files.
proc ::decor::devices::section_lines {process {capacitance typical}} {
    variable library
    set path [::decor::kit_file $library]
    set folder [file dirname $path]
    set handle [open $path]
    set text [read $handle]
    close $handle

    set inside 0
    set found 0
    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp -nocase "^\\.lib\\s+$process\$" $line]} {
            set inside 1
            set found 1
            continue
        }
        if {!$inside} {
            continue
        }
        if {[regexp -nocase "^\\.endl(\\s|\$)" $line]} {
            set inside 0
            break
        }
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[regexp -nocase {^\.include\s+"?([^"\s]+)"?$} $line -> relative]} {
            lappend lines [list include $relative]
            continue
        }
        lappend lines [list text $line]
    }
    if {!$found || $inside} {
        ::decor::fail "devices: the kit's library $path has no whole section $process"
    }

    # Swap the passives for a capacitance corner
    set swaps [dict create typical {} \
        cap_high {r+c/res_typical__cap_typical.spice r+c/res_high__cap_high.spice
                  r+c/res_typical__cap_typical__lin.spice r+c/res_high__cap_high__lin.spice} \
        cap_low {r+c/res_typical__cap_typical.spice r+c/res_low__cap_low.spice
                 r+c/res_typical__cap_typical__lin.spice r+c/res_low__cap_low__lin.spice}]
    set swap [dict get $swaps $capacitance]
    set swapped 0
    set result {}
    foreach item $lines {
        lassign $item kind value
        if {$kind eq "text"} {
            lappend result $value
            continue
        }
        if {[dict exists $swap $value]} {
            set value [dict get $swap $value]
            incr swapped
        }
        set file [file join $folder $value]
        if {![file readable $file]} {
            ::decor::fail "devices: cannot read $file, which section $process of the kit's library includes"
        }
        lappend result ".include \"$file\""
    }
    if {$swapped != [dict size $swap]} {
        ::decor::fail "devices: section $process of the kit's library does not include the typical r+c files, so $capacitance cannot be swapped in"
    }
    return $result
}

# Plan the printed figures of a corner deck
#
# Returns a dict of group to {labels size}. The deck prints one line
# "DATA group label value ..." for every label, with size values. A swept
# group prints one line a quantity over the sweep, and a group of separate
# instances prints one line an instance.
proc ::decor::devices::groups {} {
    variable nmos
    variable pmos
    variable probes
    variable tail
    variable varactor
    variable mim
    variable resistor
    set groups [dict create]
    dict set groups nmos [list [linsert $probes 0 vgs] [llength [sweep {*}[dict get $nmos sweep]]]]
    dict set groups pmos [list [linsert $probes 0 vsg] [llength [sweep {*}[dict get $pmos sweep]]]]
    set labels {vsg diode}
    foreach quantity {id vdsat} {
        foreach vsd [dict get $tail vsd] {
            lappend labels $quantity@$vsd
        }
    }
    foreach l [dict get $tail lengths] {
        dict set groups tail_l$l [list $labels [llength [sweep {*}[dict get $tail sweep]]]]
    }
    set points [llength [sweep {*}[dict get $varactor sweep]]]
    foreach l [dict get $varactor lengths] {
        foreach w [dict get $varactor widths] {
            dict set groups varactor_l${l}_w$w [list [indices $points] 4]
            dict set groups well_l${l}_w$w [list 0 2]
        }
    }
    dict set groups mim [list [indices [llength [dict get $mim sides]]] 4]
    dict set groups switch_on [list {ron cdb cdg} 1]
    dict set groups switch_off [list {cds cdg cdb} 1]
    dict set groups switch_across [list {c g} 1]
    dict set groups resistor [list [indices [llength [dict get $resistor lengths]]] 1]
    return $groups
}

# Plan the printed figures of a capacitance-corner deck
proc ::decor::devices::capacitance_groups {} {
    variable mim
    return [dict create mim [list [indices [llength [dict get $mim sides]]] 4]]
}

proc ::decor::devices::indices {count} {
    set result {}
    for {set index 0} {$index < $count} {incr index} {
        lappend result $index
    }
    return $result
}

# Add the control lines that print one figure line
#
# Each expression becomes a vector of its own, so that a failed let leaves
# a gap in the line instead of the value of an earlier line.
proc ::decor::devices::print {control_name group label expressions} {
    upvar 1 $control_name control
    set names {}
    set field 0
    foreach expression $expressions {
        incr field
        set name [string map {. p @ _at_ - m} "${group}_${label}_$field"]
        lappend control "let $name = $expression"
        lappend names "\$&$name"
    }
    lappend control "echo DATA $group $label [join $names { }]"
}

# Write the expressions for C and G of a small-signal current
#
# parts holds pairs of c or g and the frequency's index. A current that
# leaves the measured terminal into its source reads positive.
proc ::decor::devices::admittance {current parts {sign ""}} {
    variable frequencies
    set result {}
    foreach {part which} $parts {
        set frequency [lindex $frequencies $which]
        set index [expr {2 * $which}]
        if {$part eq "c"} {
            lappend result "${sign}imag($current\[$index\])/(2*pi*$frequency)"
        } else {
            lappend result "${sign}real($current\[$index\])"
        }
    }
    return $result
}

# Write the deck of one corner
proc ::decor::devices::deck_text {name process temp} {
    variable nmos
    variable pmos
    variable supply
    variable probes
    variable tail
    variable varactor
    variable mim
    variable switch
    variable resistor

    set netlist [list "* DECOR device characterisation, corner $name, section $process at $temp C"]
    lappend netlist {*}[section_lines $process] ".temp $temp" "" "vdd vdd 0 $supply"
    set sweep_control {}
    set op_control {}
    set ac_control {}

    # Drive every swept device from one ramp
    # The pair diodes and the tail share a single dc sweep, because each
    # point of a sweep solves the varactors too. Each device's bias is its
    # sweep start plus the ramp, and its rows are the ramp's first points.
    # The BSIM4 capacitances saved over a dc sweep equal those of an op.
    set ramp [ramp]
    lappend netlist "" "* ramp for the swept devices" "vx x 0 dc 0"

    # Sweep one diode of each pair device
    foreach {group spec} [list nmos $nmos pmos $pmos] {
        set device [dict get $spec device]
        set start [lindex [dict get $spec sweep] 0]
        set last [expr {[llength [sweep {*}[dict get $spec sweep]]] - 1}]
        set slice "\[0,$last\]"
        lappend netlist "" "* $device diode, L [dict get $spec l] um, one finger of [dict get $spec w] um, body at source"
        if {$group eq "nmos"} {
            set instance n
            lappend netlist "vnstart nstart 0 dc $start" "en gn nstart x 0 1"
            lappend netlist [mos $instance gn gn 0 0 $device [dict get $spec l] [dict get $spec w]]
            print sweep_control $group vgs [list "v(gn)$slice"]
        } else {
            set instance p
            lappend netlist "vpstart vdd pstart dc $start" "ep pstart gp x 0 1"
            lappend netlist [mos $instance gp gp vdd vdd $device [dict get $spec l] [dict get $spec w]]
            print sweep_control $group vsg [list "(v(vdd)-v(gp))$slice"]
        }
        foreach parameter $probes {
            print sweep_control $group $parameter [list "abs([probe $instance $device $parameter])$slice"]
        }
    }

    # Sweep the tail's Vsg over a diode and a device at each Vsd
    set device [dict get $tail device]
    set w [dict get $tail w]
    set start [lindex [dict get $tail sweep] 0]
    set slice "\[0,[expr {[llength [sweep {*}[dict get $tail sweep]]] - 1}]\]"
    lappend netlist "" "* $device tail fingers of $w um, body at vdd"
    lappend netlist "vtstart vdd tstart dc $start" "et tstart tg x 0 1"
    set column 0
    foreach vsd [dict get $tail vsd] {
        lappend netlist "vtd$column vdd td$column dc $vsd"
        incr column
    }
    foreach l [dict get $tail lengths] {
        set group tail_l$l
        set tag [string map {. p} $l]
        print sweep_control $group vsg [list "(v(vdd)-v(tg))$slice"]
        set instance t${tag}d
        lappend netlist [mos $instance tg tg vdd vdd $device $l $w]
        print sweep_control $group diode [list "abs([probe $instance $device id])$slice"]
        set column 0
        foreach vsd [dict get $tail vsd] {
            set instance t${tag}_$column
            lappend netlist [mos $instance td$column tg vdd vdd $device $l $w]
            incr column
        }
        foreach quantity {id vdsat} {
            set column 0
            foreach vsd [dict get $tail vsd] {
                print sweep_control $group $quantity@$vsd [list "abs([probe t${tag}_$column $device $quantity])$slice"]
                incr column
            }
        }
    }

    # Varactors, each at its own bias with its own small-signal source
    # The gate carries the signal and the well's own source reads the
    # current, so the gate's capacitance to the substrate stays out of Y.
    set well [dict get $varactor well]
    set device [dict get $varactor device]
    lappend netlist "" "* $device, gate-to-well admittance with the well at $well V"
    foreach l [dict get $varactor lengths] {
        foreach w [dict get $varactor widths] {
            set tag [string map {. p} "${l}_$w"]
            set index 0
            foreach vgw [sweep {*}[dict get $varactor sweep]] {
                set node v${tag}_$index
                lappend netlist "vg$node g$node 0 dc [format %.4g [expr {$well + $vgw}]] ac 1"
                lappend netlist "vw$node w$node 0 dc $well"
                lappend netlist "x$node g$node w$node 0 $device W=$w L=$l VM=1"
                print ac_control varactor_l${l}_w$w $index [admittance "i(vw$node)" {c 0 g 0 c 1 g 1}]
                incr index
            }

            # Drive the well and read the substrate pin
            set node b$tag
            set gate [expr {$well + [dict get $varactor well_vgw]}]
            lappend netlist "vg$node g$node 0 dc [format %.4g $gate]"
            lappend netlist "vw$node w$node 0 dc $well ac 1"
            lappend netlist "vb$node s$node 0 dc 0"
            lappend netlist "x$node g$node w$node s$node $device W=$w L=$l VM=1"
            print ac_control well_l${l}_w$w 0 [admittance "i(vb$node)" {c 0 c 1}]
        }
    }

    lappend netlist "" {*}[mim_lines ac_control]

    # Band switch, drain driven and every other terminal held
    set device [dict get $switch device]
    set l [dict get $switch l]
    set w [dict get $switch w]
    set on [dict get $switch on_gate]
    set off [dict get $switch off_node]
    lappend netlist "" "* $device switch, one finger of $w um"
    lappend netlist "vsond sond 0 dc 0 ac 1" "vsong song 0 dc $on" "vsons sons 0 dc 0" "vsonb sonb 0 dc 0"
    lappend netlist [mos son sond song sons sonb $device $l $w]
    print op_control switch_on ron [list "1/abs([probe son $device gds])"]
    print ac_control switch_on cdb [admittance "i(vsonb)" {c 0}]
    print ac_control switch_on cdg [admittance "i(vsong)" {c 0}]
    lappend netlist "vsoffd soffd 0 dc $off ac 1" "vsoffg soffg 0 dc 0" "vsoffs soffs 0 dc $off" "vsoffb soffb 0 dc 0"
    lappend netlist [mos soff soffd soffg soffs soffb $device $l $w]
    print ac_control switch_off cds [admittance "i(vsoffs)" {c 0}]
    print ac_control switch_off cdg [admittance "i(vsoffg)" {c 0}]
    print ac_control switch_off cdb [admittance "i(vsoffb)" {c 0}]

    # Drive drain and source in antiphase for what lies across the switch
    lappend netlist "vsxd sxd 0 dc $off ac 0.5" "vsxs sxs 0 dc $off ac 0.5 180" "vsxg sxg 0 dc 0" "vsxb sxb 0 dc 0"
    lappend netlist [mos sx sxd sxg sxs sxb $device $l $w]
    print ac_control switch_across c [admittance "i(vsxd)" {c 0} -]
    print ac_control switch_across g [admittance "i(vsxd)" {g 0} -]

    # Bias resistor at two lengths
    set device [dict get $resistor device]
    set node [dict get $resistor node]
    set step [dict get $resistor step]
    lappend netlist "" "* $device, [dict get $resistor w] um wide, at two lengths"
    set index 0
    foreach length [dict get $resistor lengths] {
        lappend netlist "vra$index ra$index 0 dc [expr {$node + $step}]" "vrb$index rb$index 0 dc $node"
        lappend netlist "xr$index ra$index rb$index 0 $device W=[dict get $resistor w] L=$length"
        print op_control resistor $index [list "(v(ra$index)-v(rb$index))/i(vrb$index)"]
        incr index
    }

    set control [list .control "set num_threads=1" "save [join [saves [concat $sweep_control $op_control $ac_control]] { }]" \
        "dc vx [join $ramp { }]" {*}$sweep_control op {*}$op_control [ac_line] {*}$ac_control .endc .end]
    return "[join [concat $netlist [list ""] $control] \n]\n"
}

proc ::decor::devices::ac_line {} {
    variable frequencies
    return "ac lin 3 [join $frequencies { }]"
}

# List the vectors that the control lines read
#
# Saving only these keeps the plots small, which makes each let faster.
proc ::decor::devices::saves {lines} {
    set vectors {}
    foreach line $lines {
        if {![string match "let *" $line]} {
            continue
        }
        foreach vector [regexp -all -inline {[vi]\([A-Za-z0-9_]+\)|@[A-Za-z0-9_.]+\[[a-z]+\]} $line] {
            if {$vector ni $vectors} {
                lappend vectors $vector
            }
        }
    }
    return $vectors
}

# Write the MIM squares, each with its second plate held by its own source
proc ::decor::devices::mim_lines {control_name} {
    variable mim
    upvar 1 $control_name control
    set device [dict get $mim device]
    set lines [list "* $device squares"]
    set index 0
    foreach side [dict get $mim sides] {
        lappend lines "vmt$index mt$index 0 dc 0 ac 1" "vmb$index mb$index 0 dc 0"
        lappend lines "xm$index mt$index mb$index $device W=$side L=$side MF=1"
        print control mim $index [admittance "i(vmb$index)" {c 0 g 0 c 1 g 1}]
        incr index
    }
    return $lines
}

# Write the deck of one MIM capacitance corner at typical MOS
proc ::decor::devices::capacitance_deck {capacitance} {
    set netlist [list "* DECOR device characterisation, MIM squares at $capacitance, section tt at 27 C"]
    lappend netlist {*}[section_lines tt $capacitance] ".temp 27" ""
    set control {}
    lappend netlist {*}[mim_lines control]
    set control [list .control "set num_threads=1" [ac_line] {*}$control .endc .end]
    return "[join [concat $netlist [list ""] $control] \n]\n"
}

# Read the figures of one run's log
#
# Fails on any ngspice error, on a DATA line that does not parse, on a
# figure that is not a plain number (ngspice prints nan and inf, which Tcl
# would take as doubles) and on a missing figure. Returns a dict of group
# to label to the list of values.
proc ::decor::devices::parse_log {name text groups} {
    variable error_patterns
    variable number

    # Split on carriage returns too, since ngspice ends its progress lines with one
    set lines [split [string map {\r \n} $text] \n]
    foreach line $lines {
        foreach pattern $error_patterns {
            if {[regexp $pattern $line]} {
                ::decor::fail "devices: corner $name: ngspice printed '[string trim $line]'"
            }
        }
    }

    set figures [dict create]
    foreach line $lines {
        if {![regexp {^DATA(\s|$)} $line]} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        lassign $words - group label
        if {[llength $words] < 3 || ![dict exists $groups $group]} {
            ::decor::fail "devices: corner $name: unparsed line '[string trim $line]'"
        }
        lassign [dict get $groups $group] labels size
        if {$label ni $labels} {
            ::decor::fail "devices: corner $name: unparsed line '[string trim $line]' ($group has no figure $label)"
        }
        if {[dict exists $figures $group $label]} {
            ::decor::fail "devices: corner $name: figure $label of $group is printed twice"
        }
        set values [lrange $words 3 end]
        if {[llength $values] != $size} {
            ::decor::fail "devices: corner $name: figure $label of $group holds [llength $values] values, not $size"
        }
        foreach value $values {
            if {![regexp $number $value]} {
                ::decor::fail "devices: corner $name: figure $label of $group is not a number: '$value'"
            }
        }
        dict set figures $group $label $values
    }

    dict for {group spec} $groups {
        foreach label [lindex $spec 0] {
            if {![dict exists $figures $group $label]} {
                ::decor::fail "devices: corner $name: figure $label of $group is missing from the ngspice output"
            }
        }
    }
    return $figures
}

# Check that a printed sweep lies on the planned points
proc ::decor::devices::check_sweep {name group label printed planned} {
    if {[llength $printed] != [llength $planned]} {
        ::decor::fail "devices: corner $name: $label of $group holds [llength $printed] points, not [llength $planned]"
    }
    foreach value $printed point $planned {
        if {abs($value - $point) > 1e-4} {
            ::decor::fail "devices: corner $name: $label of $group reads $value where the sweep puts $point"
        }
    }
}

# Fit C = area x A + perimeter x P through two squares
#
# sides in um and capacitances in F. Returns area in F/m2 and perimeter in F/m.
proc ::decor::devices::fit_squares {sides capacitances} {
    lassign $sides first second
    lassign $capacitances c1 c2
    set a1 [expr {pow($first * 1e-6, 2)}]
    set a2 [expr {pow($second * 1e-6, 2)}]
    set p1 [expr {4.0 * $first * 1e-6}]
    set p2 [expr {4.0 * $second * 1e-6}]
    set determinant [expr {$a1 * $p2 - $a2 * $p1}]
    if {$first == $second || $determinant == 0} {
        ::decor::fail "devices: the MIM fit needs two different squares, not $sides"
    }
    set area [expr {($c1 * $p2 - $c2 * $p1) / $determinant}]
    set perimeter [expr {($a1 * $c2 - $a2 * $c1) / $determinant}]
    return [list [format %.6g $area] [format %.6g $perimeter]]
}

# Take the lowest Q of the squares
proc ::decor::devices::least_q {values} {
    set least {}
    foreach value $values {
        if {$least eq "" || $value < $least} {
            set least $value
        }
    }
    return $least
}

# Quality factor of a capacitive admittance
proc ::decor::devices::quality {name what c g frequency} {
    if {$g <= 0} {
        ::decor::fail "devices: corner $name: $what has a conductance of $g S, so it has no Q"
    }
    return [format %.6g [expr {2.0 * acos(-1.0) * $frequency * $c / $g}]]
}

# Scale to SI with six digits
proc ::decor::devices::si {value scale} {
    return [format %.6g [expr {$value * $scale}]]
}

# Build one corner's entry from its figures and the MIM corners
proc ::decor::devices::assemble {name process temp figures high low} {
    variable nmos
    variable pmos
    variable probes
    variable tail
    variable varactor
    variable mim
    variable switch
    variable resistor
    variable frequencies

    set entry [dict create process $process temp $temp]

    # Pair rows, one a sweep point
    foreach {group spec label} [list nmos $nmos vgs pmos $pmos vsg] {
        set columns [dict get $figures $group]
        set planned [sweep {*}[dict get $spec sweep]]
        check_sweep $name $group $label [dict get $columns $label] $planned
        set rows {}
        set index 0
        foreach point $planned {
            set row [list $point]
            foreach parameter $probes {
                lappend row [lindex [dict get $columns $parameter] $index]
            }
            lappend rows $row
            incr index
        }
        dict set entry $group [dict create device [dict get $spec device] \
            l [si [dict get $spec l] 1e-6] w [si [dict get $spec w] 1e-6] nf 1 \
            keys [linsert $probes 0 $label] rows $rows]
    }

    # Tail rows, one a Vsg
    set vsds [dict get $tail vsd]
    set planned [sweep {*}[dict get $tail sweep]]
    set tail_entry [dict create device [dict get $tail device] w [si [dict get $tail w] 1e-6] nf 1 \
        vsd $vsds keys {vsg diode current vdsat}]
    foreach l [dict get $tail lengths] {
        set columns [dict get $figures tail_l$l]
        check_sweep $name tail_l$l vsg [dict get $columns vsg] $planned
        set rows {}
        set index 0
        foreach point $planned {
            set currents {}
            set saturations {}
            foreach vsd $vsds {
                lappend currents [lindex [dict get $columns id@$vsd] $index]
                lappend saturations [lindex [dict get $columns vdsat@$vsd] $index]
            }
            lappend rows [list $point [lindex [dict get $columns diode] $index] $currents $saturations]
            incr index
        }
        dict set tail_entry l$l [dict create l [si $l 1e-6] rows $rows]
    }
    dict set entry tail $tail_entry

    # Varactor rows, one an instance
    set varactor_entry [dict create device [dict get $varactor device] well [dict get $varactor well] \
        well_vgw [dict get $varactor well_vgw] keys {vgw c1g6 g1g6 c2g5 g2g5}]
    set vgws [sweep {*}[dict get $varactor sweep]]
    foreach l [dict get $varactor lengths] {
        foreach w [dict get $varactor widths] {
            set columns [dict get $figures varactor_l${l}_w$w]
            set rows {}
            set index 0
            foreach vgw $vgws {
                lappend rows [linsert [dict get $columns $index] 0 $vgw]
                incr index
            }
            set cwell [lindex [dict get $figures well_l${l}_w$w 0] 0]
            dict set varactor_entry l$l w$w [dict create l [si $l 1e-6] w [si $w 1e-6] rows $rows cwell $cwell]
        }
    }
    dict set entry varactor $varactor_entry

    # MIM fit at typical, cap high and cap low
    set sides [dict get $mim sides]
    set mim_entry [dict create device [dict get $mim device] sides $sides]
    set capacitances {}
    set qualities {}
    set squares [dict create]
    set index 0
    foreach side $sides {
        lassign [dict get $figures mim $index] c g
        set q [quality $name "the MIM square of $side um" $c $g [lindex $frequencies 0]]
        lappend capacitances $c
        lappend qualities $q
        dict set squares s$side [dict create c1g6 $c g1g6 $g q1g6 $q]
        incr index
    }
    lassign [fit_squares $sides $capacitances] area perimeter
    dict set mim_entry area $area
    dict set mim_entry perimeter $perimeter
    dict set mim_entry q [least_q $qualities]
    foreach {suffix figures_at} [list high $high low $low] {
        set capacitances {}
        set index 0
        foreach side $sides {
            lappend capacitances [lindex [dict get $figures_at mim $index] 0]
            incr index
        }
        lassign [fit_squares $sides $capacitances] area perimeter
        dict set mim_entry area_$suffix $area
        dict set mim_entry perimeter_$suffix $perimeter
    }
    dict set mim_entry squares $squares
    dict set entry mim $mim_entry

    # Switch, on and off
    set on [dict get $figures switch_on]
    set off [dict get $figures switch_off]
    set across [dict get $figures switch_across]
    dict set entry switch [dict create device [dict get $switch device] \
        l [si [dict get $switch l] 1e-6] w [si [dict get $switch w] 1e-6] nf 1 frequency [lindex $frequencies 0] \
        ron [dict get $on ron] on_cdb [dict get $on cdb] on_cdg [dict get $on cdg] \
        off_cds [dict get $off cds] off_cdg [dict get $off cdg] off_cdb [dict get $off cdb] \
        off_c [dict get $across c] off_g [dict get $across g]]

    # Resistor line through two lengths
    set lengths [dict get $resistor lengths]
    set resistances [list [dict get $figures resistor 0] [dict get $figures resistor 1]]
    lassign [fit_resistor $name $lengths $resistances] per_length ends
    dict set entry resistor [dict create device [dict get $resistor device] w [si [dict get $resistor w] 1e-6] \
        lengths [lmap length $lengths {si $length 1e-6}] r $resistances per_length $per_length ends $ends]
    return $entry
}

# Fit R = ends + per_length x L through two lengths in um
#
# Returns the resistance per length in ohm/m and the two ends together in
# ohm. A resistor that does not grow with length fails.
proc ::decor::devices::fit_resistor {name lengths resistances} {
    lassign $lengths short long
    lassign $resistances r_short r_long
    if {$long <= $short} {
        ::decor::fail "devices: the resistor fit needs a longer second length, not $lengths um"
    }
    set per_length [expr {($r_long - $r_short) / (($long - $short) * 1e-6)}]
    if {$per_length <= 0} {
        ::decor::fail "devices: corner $name: the resistor reads $r_short ohm at $short um and $r_long ohm at $long um, so it has no resistance per length"
    }
    set ends [expr {$r_short - $per_length * $short * 1e-6}]
    return [list [format %.6g $per_length] [format %.6g $ends]]
}

# Start one ngspice run in its own folder
proc ::decor::devices::start_run {name folder} {
    variable runs
    set here [pwd]
    cd $folder
    set status [catch {open |[list ngspice -b deck.spice 2>@1] r} channel]
    cd $here
    if {$status} {
        ::decor::fail "devices: corner $name: cannot start ngspice: $channel"
    }
    fconfigure $channel -blocking 0
    dict set runs $name [dict create channel $channel folder $folder log "" started [clock milliseconds]]
    fileevent $channel readable [list ::decor::devices::collect $name]
}

# Gather a run's output and note its end
proc ::decor::devices::collect {name} {
    variable runs
    variable finished
    set channel [dict get $runs $name channel]
    dict set runs $name log "[dict get $runs $name log][read $channel]"
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status 0
    if {[catch {close $channel} message options]} {
        set status [lindex [dict get $options -errorcode] end]
        if {![string is integer -strict $status]} {
            set status "($message)"
        }
    }
    dict set runs $name status $status
    dict set runs $name seconds [expr {([clock milliseconds] - [dict get $runs $name started]) / 1000.0}]
    lappend finished $name
}

# Run the decks, at most two at once
#
# order lists the run names and their folders, each folder holding its
# deck.spice. label starts the progress lines and what names a run in a
# failure, and jobs caps the runs at once below the default of two. Returns
# a dict of name to {log status seconds}. No run starts after one has failed.
proc ::decor::devices::run_all {order {label devices} {what corner} {jobs ""}} {
    variable runs [dict create]
    variable finished {}
    variable most_at_once
    if {$jobs eq "" || $jobs > $most_at_once} {
        set jobs $most_at_once
    }
    set queue $order
    set running 0
    set failed ""
    set results [dict create]
    while {[llength $queue] > 0 || $running > 0} {
        while {$failed eq "" && $running < $jobs && [llength $queue] > 0} {
            set queue [lassign $queue name folder]
            puts "$label: $name started"
            flush stdout
            start_run $name $folder
            incr running
        }
        if {$running == 0} {
            break
        }
        vwait ::decor::devices::finished
        foreach name $finished {
            incr running -1
            set run [dict get $runs $name]
            ::decor::write_file [file join [dict get $run folder] ngspice.log] [dict get $run log]
            if {[dict get $run status] ne "0" && $failed eq ""} {
                set failed "$label: $what $name: ngspice exited with [dict get $run status] (see [file join [dict get $run folder] ngspice.log])"
            }
            puts [format "%s: %s finished in %.1f s" $label $name [dict get $run seconds]]
            flush stdout
            dict set results $name [dict filter $run key log status seconds]
        }
        set finished {}
    }
    if {$failed ne ""} {
        ::decor::fail $failed
    }
    return $results
}

# Check one corner's entry and fail on the first missing or garbled key
proc ::decor::devices::check_entry {where name entry} {
    variable corner_keys
    variable tail
    variable varactor
    set context "$where: corner $name"
    need $context $entry $corner_keys
    foreach group {nmos pmos} {
        set spec [dict get $entry $group]
        need "$context $group" $spec {device l w keys rows}
        rows "$context $group" [dict get $spec rows] [llength [dict get $spec keys]]
    }

    set spec [dict get $entry tail]
    need "$context tail" $spec [concat {device w vsd keys} [lmap l [dict get $tail lengths] {string cat l $l}]]
    set columns [llength [dict get $spec vsd]]
    foreach l [dict get $tail lengths] {
        need "$context tail l$l" [dict get $spec l$l] {l rows}
        set rows [dict get $spec l$l rows]
        if {![llength $rows]} {
            ::decor::fail "devices: $context tail l$l has no rows"
        }
        foreach row $rows {
            if {[llength $row] != 4} {
                ::decor::fail "devices: $context tail l$l has a row of [llength $row] items, not 4"
            }
            numbers "$context tail l$l" [lrange $row 0 1] 2
            numbers "$context tail l$l current" [lindex $row 2] $columns
            numbers "$context tail l$l vdsat" [lindex $row 3] $columns
        }
    }

    set spec [dict get $entry varactor]
    need "$context varactor" $spec [concat {device well keys} [lmap l [dict get $varactor lengths] {string cat l $l}]]
    foreach l [dict get $varactor lengths] {
        need "$context varactor l$l" [dict get $spec l$l] [lmap w [dict get $varactor widths] {string cat w $w}]
        foreach w [dict get $varactor widths] {
            set geometry [dict get $spec l$l w$w]
            need "$context varactor l$l w$w" $geometry {rows cwell}
            rows "$context varactor l$l w$w" [dict get $geometry rows] [llength [dict get $spec keys]]
            numbers "$context varactor l$l w$w cwell" [list [dict get $geometry cwell]] 1
        }
    }

    foreach {group keys} {
        mim {area perimeter q area_high perimeter_high area_low perimeter_low}
        switch {ron on_cdb on_cdg off_cds off_cdg off_cdb off_c off_g}
        resistor {per_length ends}
    } {
        set spec [dict get $entry $group]
        need "$context $group" $spec $keys
        foreach key $keys {
            numbers "$context $group $key" [list [dict get $spec $key]] 1
        }
    }
}

# Fail unless a dict holds every key
proc ::decor::devices::need {context value keys} {
    if {[catch {dict size $value}]} {
        ::decor::fail "devices: $context is not a dict"
    }
    foreach key $keys {
        if {![dict exists $value $key]} {
            ::decor::fail "devices: $context has no key $key"
        }
    }
}

# Fail unless a list holds count plain numbers
proc ::decor::devices::numbers {context values count} {
    variable number
    if {[catch {llength $values} length] || $length != $count} {
        ::decor::fail "devices: $context does not hold $count numbers"
    }
    foreach value $values {
        if {![regexp $number $value]} {
            ::decor::fail "devices: $context holds '$value', not a number"
        }
    }
}

# Fail unless rows is a non-empty list of rows of count numbers
proc ::decor::devices::rows {context rows count} {
    if {[catch {llength $rows} length] || $length == 0} {
        ::decor::fail "devices: $context has no rows"
    }
    foreach row $rows {
        numbers "$context row" $row $count
    }
}

# Write the dict as one set line, a corner a block and a row a line
proc ::decor::devices::file_text {devices} {
    variable first_line
    set text "$first_line\nset devices {\n"
    dict for {name entry} $devices {
        append text "    [list $name] {\n"
        dict for {key value} $entry {
            append text [block $key $value 2]
        }
        append text "    }\n"
    }
    append text "}\n"
    return $text
}

proc ::decor::devices::block {key value depth} {
    set indent [string repeat "    " $depth]
    if {$key eq "rows"} {
        set text "$indent$key {\n"
        foreach row $value {
            append text "$indent    [list $row]\n"
        }
        return "$text$indent}\n"
    }
    if {$key in {nmos pmos tail varactor mim switch resistor squares} || [regexp {^[lws][0-9.]+$} $key]} {
        set text "$indent[list $key] {\n"
        dict for {inner item} $value {
            append text [block $inner $item [expr {$depth + 1}]]
        }
        return "$text$indent}\n"
    }
    return "$indent[list $key] [list $value]\n"
}

# Read a device file in a safe interpreter
#
# names are the corners the caller needs. Without names the file must hold
# at least one corner. Every corner it holds is checked whole.
proc ::decor::devices::load {path {names {}}} {
    variable first_line
    if {![file isfile $path] || ![file readable $path]} {
        ::decor::fail "devices: cannot read the device file $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {[lindex [split $text \n] 0] ne $first_line} {
        ::decor::fail "devices: $path does not begin with the line DECOR writes, so it is not a device file"
    }

    # Refuse anything but one set of a braced value before reading
    # A command limit does not stop an empty loop, so a file that is not a
    # single braced set never reaches the interpreter.
    set body [join [lrange [split $text \n] 1 end] \n]
    if {![info complete $body] || [catch {llength $body} words] || $words != 3
        || [lindex $body 0] ne "set" || [lindex $body 1] ne "devices" || ![regexp {^\s*set\s+devices\s+\{} $body]} {
        ::decor::fail "devices: $path is garbled: it holds more than one braced set of devices"
    }
    set reader [interp create -safe]
    interp limit $reader commands -value 1000
    set status [catch {
        $reader eval $text
        $reader eval {set devices}
    } devices]
    interp delete $reader
    if {$status} {
        ::decor::fail "devices: $path is garbled: [lindex [split $devices \n] 0]"
    }
    if {[catch {dict size $devices} count]} {
        ::decor::fail "devices: $path is garbled: devices is not a dict"
    }
    if {$count == 0} {
        ::decor::fail "devices: $path holds no corner"
    }
    foreach name $names {
        if {![dict exists $devices $name]} {
            ::decor::fail "devices: $path has no corner $name (it holds [join [dict keys $devices] {, }])"
        }
    }
    dict for {name entry} $devices {
        check_entry $path $name $entry
    }
    return $devices
}

# Characterise the devices at every corner
#
# corners is a flat list of name, process and temperature. Writes one deck
# a corner under dir/NAME and the MIM capacitance corners under dir/cap_high
# and dir/cap_low, runs them at most two at once, and writes dir/devices.tcl.
# Returns the dict that the file holds, keyed by corner name.
#
# Every figure is in SI units and belongs to one finger or one instance.
# Each corner holds process and temp, and these groups.
#   nmos, pmos  rows in the order of keys, one a sweep point. Capacitances,
#               vth and vdsat are magnitudes of the BSIM4 probes. The
#               overlaps cgso and cgdo and the drain junction capbd follow
#               the first eleven columns.
#   tail        l0.5 and l1.0, rows of {vsg diode currents vdsats}, where
#               currents and vdsats run over vsd.
#   varactor    l0.18 and l0.5, each with w5 and w20, rows of
#               {vgw c1g6 g1g6 c2g5 g2g5} from Y = I(well) / V(gate), and
#               cwell, the well-to-substrate C at vgw = well_vgw.
#   mim         area (F/m2), perimeter (F/m) and the least q at 1.6 GHz, and
#               area and perimeter at cap high and cap low, from the tt
#               section with those r+c files.
#   switch      ron from gds at Vds = 0, and from .ac at 1.6 GHz with the
#               drain driven and the other terminals held, on_cdb and on_cdg
#               at Vgs 1.8 V, off_cds, off_cdg and off_cdb at Vgs 0 with drain
#               and source at 1.0 V, and off_c and off_g across the switch
#               with drain and source driven in antiphase.
#   resistor    per_length (ohm/m) and ends (ohm, both ends together).
proc ::decor::devices::characterise {dir corners} {
    variable capacitance_runs
    variable most_at_once
    set started [clock milliseconds]
    set corners [read_corners $corners]
    if {[auto_execok ngspice] eq ""} {
        ::decor::fail "devices: ngspice is not on PATH"
    }
    set dir [file normalize $dir]
    set path [file join $dir devices.tcl]
    file delete $path

    # Write every deck before the first run
    set order {}
    set decks [dict create]
    dict for {name corner} $corners {
        dict set decks $name [deck_text $name [dict get $corner process] [dict get $corner temp]]
    }
    foreach capacitance $capacitance_runs {
        dict set decks $capacitance [capacitance_deck $capacitance]
    }
    dict for {name deck} $decks {
        set folder [file join $dir $name]
        file delete [file join $folder ngspice.log]
        ::decor::write_file [file join $folder deck.spice] $deck
        ::decor::write_file [file join $folder .spiceinit] "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
        lappend order $name $folder
    }
    puts "devices: corners [join [dict keys $corners] {, }] and the MIM capacitance corners in $dir, $most_at_once runs at once"
    flush stdout

    set results [run_all $order]

    # Read the logs
    foreach capacitance $capacitance_runs {
        set mim($capacitance) [parse_log $capacitance [dict get $results $capacitance log] [capacitance_groups]]
    }
    set devices [dict create]
    set groups [groups]
    dict for {name corner} $corners {
        set figures [parse_log $name [dict get $results $name log] $groups]
        set entry [assemble $name [dict get $corner process] [dict get $corner temp] $figures $mim(cap_high) $mim(cap_low)]
        check_entry devices $name $entry
        dict set devices $name $entry
    }

    ::decor::write_file $path [file_text $devices]
    set written [load $path [dict keys $corners]]
    if {[file_text $written] ne [file_text $devices]} {
        ::decor::fail "devices: $path does not read back as the dict that was written"
    }
    puts [format "devices: wrote %s after %.1f s" $path [expr {([clock milliseconds] - $started) / 1000.0}]]
    flush stdout
    return $devices
}
