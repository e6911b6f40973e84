# DECOR describing-function tables

namespace eval ::decor::describing {
    variable first_line "# DECOR wrote this file (decor describing-function table); do not edit"

    # Options of each kind
    variable keys {
        varactor {finger_w finger_l coupling gate_extra gate_resistor bias vtunes amplitudes frequencies}
        core {nmos_fingers nmos_finger_w nmos_l pmos_fingers pmos_finger_w pmos_l tail_fingers_list
              ref_fingers mirror_finger_w mirror_l ibias vdd amplitudes frequencies}
    }
    variable lists {vtunes amplitudes frequencies tail_fingers_list}
    variable counts {nmos_fingers pmos_fingers ref_fingers tail_fingers_list}
    variable may_be_zero {gate_extra}
    variable signed {vtunes}

    # Columns of a row
    variable columns {
        varactor {vtune amplitude frequency c g gate_amplitude gate_mean}
        core {tail_fingers amplitude frequency g c idd cm}
    }

    # Figures that must agree between the last two periods
    variable settled {
        varactor {c g gate_amplitude}
        core {g c idd cm}
    }

    variable nmos sky130_fd_pr__nfet_01v8_lvt
    variable pmos sky130_fd_pr__pfet_01v8_lvt
    variable mirror sky130_fd_pr__pfet_01v8
    variable varactor sky130_fd_pr__cap_var_lvt

    # Drive
    # The varactor's tank node rests at 0.9 V. The core's common-mode node
    # holds only 0.5 pF, a stand-in for the tank, so the core sets its own
    # common mode as it does in the oscillator.
    variable drive_level 0.9
    variable common_mode_c 0.5e-12

    # Time grid
    # A 2 ps step gives 204 points a period at 2.45 GHz and moves no figure
    # by more than 0.1 % from a 1 ps step. Every copy is measured over its
    # own last two whole periods, after lead periods of the lowest
    # frequency. The varactor holds its state from the first period, since
    # its gate starts at its charge and its well resistance settles in a few
    # ps. The core's tail and common-mode nodes take about 1 ns, and its
    # mirror line is set by the corrective reruns.
    variable step 2e-12
    variable lead {varactor 1 core 2}

    # Limits
    variable settle_limit 0.005
    variable gate_limit 0.002
    variable mirror_limit 0.005
    variable most_runs 4

    # ngspice output that the device runs never meet but these decks can
    variable extra_errors {
        {(?i)too many args}
    }
}

# Read a list of plain numbers
proc ::decor::describing::numbers {context name value} {
    if {[catch {llength $value} count] || $count == 0} {
        ::decor::fail "describing: $context option $name must be a list of numbers, not '$value'"
    }
    foreach item $value {
        if {![::decor::bench::is_number $item]} {
            ::decor::fail "describing: $context option $name holds '$item', not a number"
        }
    }
    if {[llength [lsort -unique -real $value]] != $count} {
        ::decor::fail "describing: $context option $name gives a value twice ($value)"
    }
    return $value
}

# Check the options of one kind
#
# Every key must be there and no other. Lengths, capacitances, currents and
# voltages must be positive, gate_extra may be zero, finger counts must be
# whole numbers and vtunes may take any value.
proc ::decor::describing::check_options {context kind options} {
    variable keys
    variable lists
    variable counts
    variable may_be_zero
    variable signed
    if {$kind ni [dict keys $keys]} {
        ::decor::fail "describing: $context: no table of kind '$kind' (known: [join [dict keys $keys] {, }])"
    }
    if {[catch {dict size $options}]} {
        ::decor::fail "describing: $context options are not a dict"
    }
    set wanted [dict get $keys $kind]
    foreach key [dict keys $options] {
        if {$key ni $wanted} {
            ::decor::fail "describing: $context has an unknown option '$key' (known: [join $wanted {, }])"
        }
    }
    foreach key $wanted {
        if {![dict exists $options $key]} {
            ::decor::fail "describing: $context option $key is missing"
        }
        set value [dict get $options $key]
        if {$key in $lists} {
            set values [numbers $context $key $value]
        } else {
            if {![::decor::bench::is_number $value]} {
                ::decor::fail "describing: $context option $key is '$value', not a number"
            }
            set values [list $value]
        }
        foreach item $values {
            if {$key in $signed} {
                continue
            }
            if {$key in $counts && ![regexp {^[1-9][0-9]*$} $item]} {
                ::decor::fail "describing: $context option $key holds '$item', not a whole number of fingers"
            }
            if {$item < 0 || ($item == 0 && $key ni $may_be_zero)} {
                ::decor::fail "describing: $context option $key holds $item, which must be positive"
            }
        }
    }
    return $options
}

proc ::decor::describing::check_corner {name process temp} {
    if {![regexp {^[a-z][a-z0-9_]*$} $name]} {
        ::decor::fail "describing: corner name '$name' is not a lower-case word"
    }
    if {$process ni $::decor::devices::processes} {
        ::decor::fail "describing: corner $name has process '$process', not one of [join $::decor::devices::processes {, }]"
    }
    if {![::decor::bench::is_number $temp]} {
        ::decor::fail "describing: corner $name has temperature '$temp', not a number"
    }
}

proc ::decor::describing::number {value} {
    return [format %.6g $value]
}

# Copies
#
# A copy is one drive of one unit. Its dict holds id (the deck's tag), label
# (what a failure names), frequency, amplitude, row (the row's first
# columns), lines (the netlist), ic (node to starting voltage), op (probes
# read at the operating point) and signals, a list of {name vector sign
# parts} where parts names what is measured: m the mean, s and c the sine
# and cosine parts.

# Drive one node from a sine about a level, starting at a zero crossing
proc ::decor::describing::drive_copy {id label amplitude frequency element} {
    variable drive_level
    set lines [list "* copy $id: $label" \
        "vt$id t$id 0 dc $drive_level sin($drive_level [number $amplitude] [number $frequency])"]
    lappend lines {*}[string map [list @ $id] $element]
    return [dict create id $id label $label frequency $frequency amplitude $amplitude \
        lines $lines ic {} op {} signals [list [list current i(vt$id) -1 {s c}]]]
}

# Write one varactor finger with its coupling, gate node and gate bias
#
# The coupling is an ideal linear capacitor of the given value. The kit's
# cap_mim_m3_1 is linear and its loss negligible, and its bottom plate is
# the caller's share of gate_extra, so the deck stays exact and small. The
# gate resistor is ideal too, and its small loss is part of G.
proc ::decor::describing::varactor_lines {id options vtune_node} {
    variable varactor
    dict with options {}
    set lines [list "cc$id t$id g$id [number $coupling]"]
    if {$gate_extra > 0} {
        lappend lines "ce$id g$id 0 [number $gate_extra]"
    }
    lappend lines "rg$id g$id bias [number $gate_resistor]"
    lappend lines "xv$id g$id $vtune_node 0 $varactor W=[number $finger_w] L=[number $finger_l] VM=1"
    return $lines
}

proc ::decor::describing::varactor_copies {options} {
    set copies {}
    set index 0
    foreach vtune [dict get $options vtunes] {
        foreach amplitude [dict get $options amplitudes] {
            foreach frequency [dict get $options frequencies] {
                set id $index
                set label [format "vtune %g V, amplitude %g V, %g GHz" $vtune $amplitude [expr {$frequency / 1e9}]]
                set copy [drive_copy $id $label $amplitude $frequency [varactor_lines @ $options tune[lsearch [dict get $options vtunes] $vtune]]]
                dict set copy row [list $vtune $amplitude $frequency]
                dict lappend copy signals [list gate v(g$id) 1 {m s c}]
                dict set copy ic [dict create g$id [dict get $options bias]]
                lappend copies $copy
                incr index
            }
        }
    }
    return $copies
}

# Write one MOS line of fingers of one width
#
# Each finger is a device of W = finger W with its own junctions, as the
# device tables hold it, and ngspice's m on the X line repeats it. The
# kit's mult parameter is not passed on to its model, so it is not used.
proc ::decor::describing::mos {name drain gate source body device l w fingers} {
    return "[::decor::devices::mos $name $drain $gate $source $body $device $l $w] m=$fingers"
}

# Write one core with its own supply and reference, without its drive
#
# The cross-coupling copies the core schematic: MN1 and MP1 drive outp from
# outn, MN2 and MP2 drive outn from outp. A 0 V source in the reference
# diode's source reads its current.
proc ::decor::describing::core_lines {id options tail_fingers} {
    variable nmos
    variable pmos
    variable mirror
    dict with options {}
    set lines [list "vdd$id vdd$id 0 dc [number $vdd]" "ib$id ref$id 0 dc [number $ibias]" "vr$id vdd$id diode$id dc 0"]
    lappend lines [mos r$id ref$id ref$id diode$id vdd$id $mirror $mirror_l $mirror_finger_w $ref_fingers]
    lappend lines [mos t$id tail$id ref$id vdd$id vdd$id $mirror $mirror_l $mirror_finger_w $tail_fingers]
    lappend lines [mos p1$id outp$id outn$id tail$id tail$id $pmos $pmos_l $pmos_finger_w $pmos_fingers]
    lappend lines [mos p2$id outn$id outp$id tail$id tail$id $pmos $pmos_l $pmos_finger_w $pmos_fingers]
    lappend lines [mos n1$id outp$id outn$id 0 0 $nmos $nmos_l $nmos_finger_w $nmos_fingers]
    lappend lines [mos n2$id outn$id outp$id 0 0 $nmos $nmos_l $nmos_finger_w $nmos_fingers]
    return $lines
}

proc ::decor::describing::core_copies {options} {
    variable common_mode_c
    variable mirror
    set copies {}
    set index 0
    foreach tail [dict get $options tail_fingers_list] {
        foreach amplitude [dict get $options amplitudes] {
            foreach frequency [dict get $options frequencies] {
                set id $index
                set label [format "tail %d fingers, amplitude %g V, %g GHz" $tail $amplitude [expr {$frequency / 1e9}]]
                set a [number $amplitude]
                set f [number $frequency]
                set lines [list "* copy $id: $label" {*}[core_lines $id $options $tail]]
                lappend lines "vp$id outp$id cm$id dc 0 sin(0 $a $f)" "vn$id outn$id cm$id dc 0 sin(0 -$a $f)" \
                    "ccm$id cm$id 0 [number $common_mode_c]"
                lappend copies [dict create id $id label $label frequency $frequency amplitude $amplitude \
                    row [list $tail $amplitude $frequency] lines $lines ic {} \
                    signals [list [list current i(vp$id) -1 {s c}] [list supply i(vdd$id) -1 m] [list cm v(cm$id) 1 m] \
                        [list diode i(vr$id) 1 m] [list line v(ref$id) 1 m] [list tail v(tail$id) 1 m]] \
                    op [list [::decor::devices::probe r$id $mirror gm]]]
                incr index
            }
        }
    }
    return $copies
}

# Time grid
#
# Returns step, start and stop in whole steps. The run stops after lead
# periods and two more of the lowest frequency, and keeps only the last
# two of those with two steps to spare.
proc ::decor::describing::grid {copies lead} {
    variable step
    set longest 0.0
    foreach copy $copies {
        set longest [expr {max($longest, 1.0 / [dict get $copy frequency])}]
    }
    set stop [expr {int(ceil(($lead + 2) * $longest / $step))}]
    set start [expr {$stop - int(ceil(2.0 * $longest / $step)) - 2}]
    if {$start < 0} {
        set start 0
    }
    return [list $step $start $stop]
}

# Weights that integrate a vector over [from, to], in steps from the grid's start
#
# The linearized vector holds one point a step. The trapezoid runs over
# the grid points inside, and the ends between grid points take the
# linear interpolation. Returns an ngspice expression in the index vector
# idx whose dot product with a vector is its integral.
proc ::decor::describing::window_weights {from to step count} {
    set first [expr {int(ceil($from - 1e-6))}]
    set last [expr {int(floor($to + 1e-6))}]
    if {abs($from - round($from)) < 1e-6} {
        set from [expr {double($first)}]
    }
    if {abs($to - round($to)) < 1e-6} {
        set to [expr {double($last)}]
    }
    if {$first < 0 || $last > $count - 1 || $last - $first < 2
        || ($from < $first && $first < 1) || ($to > $last && $last > $count - 2)} {
        error "window_weights: the window $from to $to lies outside the grid of $count points"
    }

    # Weigh the two partial steps
    set weights [dict create $first [expr {-0.5 * $step}] $last [expr {-0.5 * $step}]]
    if {$from < $first} {
        set part [expr {$first - $from}]
        set alpha [expr {1.0 - $part}]
        dict set weights [expr {$first - 1}] [expr {0.5 * $part * $step * (1.0 - $alpha)}]
        dict set weights $first [expr {[dict get $weights $first] + 0.5 * $part * $step * (1.0 + $alpha)}]
    }
    if {$to > $last} {
        set beta [expr {$to - $last}]
        dict set weights $last [expr {[dict get $weights $last] + 0.5 * $beta * $step * (2.0 - $beta)}]
        dict set weights [expr {$last + 1}] [expr {0.5 * $beta * $step * $beta}]
    }
    set terms [list [format "%.12g*(idx ge %d)*(idx le %d)" $step $first $last]]
    dict for {index weight} $weights {
        if {$weight != 0} {
            lappend terms [format "%.12g*(idx eq %d)" $weight $index]
        }
    }
    return [join $terms +]
}

# Write the control block that measures every copy
#
# Prints "GRID first step count" for the linearized plot and, for each copy
# and window (1 the last period, 2 the one before), "DATA id window" and the
# parts of each signal in order: m the mean over the period, s and c twice
# the mean of the signal times sin and cos of the drive's phase. Copies of
# one frequency share their weight vectors, so each part costs one product
# and one mean.
proc ::decor::describing::control_lines {copies grid} {
    lassign $grid step start stop
    set count [expr {$stop - $start + 1}]
    set saves {}
    set weights [list "let idx = vector($count)"]
    set measures {}
    set frequencies [dict create]
    foreach copy $copies {
        set id [dict get $copy id]
        set frequency [dict get $copy frequency]
        set periods [expr {1.0 / $frequency / $step}]

        # Weigh each new frequency's windows
        if {![dict exists $frequencies $frequency]} {
            set tag [dict size $frequencies]
            dict set frequencies $frequency $tag
            set f [format %.12g $frequency]
            foreach window {1 2} {
                set to [expr {$stop - $start - ($window - 1) * $periods}]
                set from [expr {$to - $periods}]
                set mean [format %.12g [expr {$count / ($periods * $step)}]]
                set twice [format %.12g [expr {2.0 * $count / ($periods * $step)}]]
                lappend weights "let w = [window_weights $from $to $step $count]" \
                    "let m${tag}_$window = w*$mean" \
                    "let s${tag}_$window = w*sin(2*pi*$f*time)*$twice" \
                    "let c${tag}_$window = w*cos(2*pi*$f*time)*$twice"
            }
        }
        set tag [dict get $frequencies $frequency]

        set fields(1) {}
        set fields(2) {}
        set field 0
        foreach signal [dict get $copy signals] {
            lassign $signal - vector - parts
            lappend saves $vector
            foreach part $parts {
                foreach window {1 2} {
                    lappend measures "let r${window}_$field = mean($vector*$part${tag}_$window)"
                    lappend fields($window) "\$&r${window}_$field"
                }
                incr field
            }
        }
        foreach window {1 2} {
            lappend measures "echo DATA $id $window [join $fields($window) { }]"
        }
    }
    set measures [concat $weights $measures]

    # Read the operating-point probes first, before save narrows the plots
    set probes {}
    foreach copy $copies {
        if {![dict exists $copy op] || ![llength [dict get $copy op]]} {
            continue
        }
        set id [dict get $copy id]
        set names {}
        set index 0
        foreach expression [dict get $copy op] {
            lappend probes "let o$index = $expression"
            lappend names "\$&o$index"
            incr index
        }
        lappend probes "echo OP $id [join $names { }]"
    }
    if {[llength $probes]} {
        set probes [linsert $probes 0 op]
    }

    # Save in short lines, since ngspice refuses a save line of too many vectors
    set save_lines {}
    for {set first 0} {$first < [llength $saves]} {incr first 50} {
        lappend save_lines "save [join [lrange $saves $first [expr {$first + 49}]] { }]"
    }

    set h [format %.6g $step]
    return [list .control "set num_threads=1" {*}$probes {*}$save_lines \
        "tran $h [format %.9g [expr {$stop * $step}]] [format %.9g [expr {$start * $step}]] $h" \
        linearize "let grid_first = time\[0\]" "let grid_step = time\[1\]-time\[0\]" "let grid_count = length(time)" \
        "echo GRID \$&grid_first \$&grid_step \$&grid_count" {*}$measures .endc]
}

# Write the deck of one corner and kind
proc ::decor::describing::deck_text {corner kind process temp options copies round} {
    variable lead
    set title "* DECOR describing functions, corner $corner, $kind, section $process at $temp C"
    if {$round > 1} {
        append title ", run $round"
    }
    set lines [list $title {*}[::decor::devices::section_lines $process] ".temp $temp" ""]
    return [deck_body $lines $copies [dict get $lead $kind] [${kind}_shared $options]]
}

# Sources that every varactor copy shares
proc ::decor::describing::varactor_shared {options} {
    set lines [list "vbias bias 0 dc [number [dict get $options bias]]"]
    set index 0
    foreach vtune [dict get $options vtunes] {
        lappend lines "vtune$index tune$index 0 dc [number $vtune]"
        incr index
    }
    return $lines
}

proc ::decor::describing::core_shared {options} {
    return {}
}

# Write the copies, their starting voltages and the control block
#
# Without uic ngspice holds each .ic node at its value for the operating
# point and frees it when the run starts, so every other node starts
# consistent with it. Each drive starts at a zero crossing.
proc ::decor::describing::deck_body {lines copies lead shared} {
    lappend lines {*}$shared
    set ics {}
    foreach copy $copies {
        lappend lines {*}[dict get $copy lines]
        dict for {node value} [dict get $copy ic] {
            lappend ics "v($node)=[format %.6f $value]"
        }
    }
    if {[llength $ics]} {
        lappend lines "" "* starting voltages, held for the operating point only"
        foreach ic $ics {
            lappend lines ".ic $ic"
        }
    }
    lappend lines "" {*}[control_lines $copies [grid $copies $lead]] .end
    return "[join $lines \n]\n"
}

# Run copies of any element in one deck and read their parts
#
# The tables run their decks in batches, and this runs one deck alone
# through the same deck, control and log code. Returns the parts that
# read_log returns.
proc ::decor::describing::run_copies {folder name process temp copies lead {shared {}}} {
    if {[auto_execok ngspice] eq ""} {
        ::decor::fail "describing: ngspice is not on PATH, and $name must run"
    }
    set lines [list "* DECOR describing functions, $name, section $process at $temp C" \
        {*}[::decor::devices::section_lines $process] ".temp $temp" ""]
    set run [file join [file normalize $folder] $name]
    ::decor::write_file [file join $run deck.spice] [deck_body $lines $copies $lead $shared]
    ::decor::write_file [file join $run .spiceinit] "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
    set logs [::decor::devices::run_all [list $name $run] describing run]
    return [read_log $name [dict get $logs $name log] $copies [grid $copies $lead]]
}

# Read the measured parts of every copy from a log
#
# Fails on an ngspice error line, a grid that is not the planned one, an
# unparsed DATA line, a value that is not a plain number, a figure printed
# twice and a missing figure. Returns a dict of id to window to the list of
# values.
proc ::decor::describing::read_log {where text copies grid} {
    variable extra_errors
    lassign $grid step start stop
    set lines [split [string map {\r \n} $text] \n]
    foreach line $lines {
        foreach pattern [concat $::decor::devices::error_patterns $extra_errors] {
            if {[regexp $pattern $line]} {
                ::decor::fail "describing: $where: ngspice printed '[string trim $line]'"
            }
        }
    }
    set sizes [dict create]
    set probes [dict create]
    set labels [dict create]
    foreach copy $copies {
        dict set labels [dict get $copy id] [dict get $copy label]
        set size 0
        foreach signal [dict get $copy signals] {
            incr size [llength [lindex $signal 3]]
        }
        dict set sizes [dict get $copy id] $size
        if {[dict exists $copy op] && [llength [dict get $copy op]]} {
            dict set probes [dict get $copy id] [llength [dict get $copy op]]
        }
    }

    set parts [dict create]
    set grid_seen 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq "GRID"} {
            lassign $words - first size count
            if {[llength $words] != 4 || ![::decor::bench::is_number $first] || ![::decor::bench::is_number $size]
                || ![::decor::bench::is_number $count]} {
                ::decor::fail "describing: $where: unparsed line '[string trim $line]'"
            }
            if {abs($first - $start * $step) > 1e-3 * $step || abs($size - $step) > 1e-3 * $step
                || round($count) != $stop - $start + 1} {
                ::decor::fail "describing: $where: the linearized grid starts at $first s with $count points of $size s, not [expr {$stop - $start + 1}] points of $step s from [expr {$start * $step}] s"
            }
            set grid_seen 1
            continue
        }
        if {[lindex $words 0] eq "OP"} {
            set values [lassign $words - id]
            if {![dict exists $probes $id] || [dict exists $parts $id op]} {
                ::decor::fail "describing: $where: unparsed line '[string trim $line]'"
            }
            if {[llength $values] != [dict get $probes $id]} {
                ::decor::fail "describing: $where: copy [dict get $labels $id] holds [llength $values] operating-point values, not [dict get $probes $id]"
            }
            foreach value $values {
                if {![::decor::bench::is_number $value]} {
                    ::decor::fail "describing: $where: copy [dict get $labels $id] holds '$value' at the operating point, not a number"
                }
            }
            dict set parts $id op $values
            continue
        }
        if {[lindex $words 0] ne "DATA"} {
            continue
        }
        set values [lassign $words - id window]
        if {![dict exists $sizes $id] || $window ni {1 2}} {
            ::decor::fail "describing: $where: unparsed line '[string trim $line]'"
        }
        if {[dict exists $parts $id $window]} {
            ::decor::fail "describing: $where: copy [dict get $labels $id], window $window is printed twice"
        }
        if {[llength $values] != [dict get $sizes $id]} {
            ::decor::fail "describing: $where: copy [dict get $labels $id], window $window holds [llength $values] values, not [dict get $sizes $id]"
        }
        foreach value $values {
            if {![::decor::bench::is_number $value]} {
                ::decor::fail "describing: $where: copy [dict get $labels $id], window $window holds '$value', not a number"
            }
        }
        dict set parts $id $window $values
    }
    if {!$grid_seen} {
        ::decor::fail "describing: $where: the ngspice output holds no GRID line"
    }
    foreach copy $copies {
        set id [dict get $copy id]
        foreach window {1 2} {
            if {![dict exists $parts $id $window]} {
                ::decor::fail "describing: $where: copy [dict get $copy label]: its figures are missing from the ngspice output"
            }
        }
        if {[dict exists $probes $id] && ![dict exists $parts $id op]} {
            ::decor::fail "describing: $where: copy [dict get $copy label]: its operating point is missing from the ngspice output"
        }
    }
    return $parts
}

# Signed parts of one named signal in one window, as a dict of m, s and c
proc ::decor::describing::part {parts copy window name} {
    set values [dict get $parts [dict get $copy id] $window]
    set offset 0
    foreach signal [dict get $copy signals] {
        lassign $signal label - sign names
        if {$label eq $name} {
            set result [dict create]
            foreach part $names value [lrange $values $offset [expr {$offset + [llength $names] - 1}]] {
                dict set result $part [expr {$sign * $value}]
            }
            return $result
        }
        incr offset [llength $names]
    }
    error "part: copy [dict get $copy id] has no signal $name"
}

# Admittance from the sine and cosine parts of a current
#
# The drive is amplitude x sin(2 pi f t) and scale the ratio of the
# driving voltage to it (2 for a differential drive). Returns C and G.
proc ::decor::describing::admittance {sine cosine amplitude frequency {scale 1.0}} {
    set volts [expr {$scale * $amplitude}]
    return [list [expr {$cosine / (2.0 * acos(-1.0) * $frequency * $volts)}] [expr {$sine / $volts}]]
}

# Figures of one copy in one window, named as the kind's columns
proc ::decor::describing::figures {kind parts copy window} {
    set amplitude [dict get $copy amplitude]
    set frequency [dict get $copy frequency]
    switch -- $kind {
        varactor {
            set current [part $parts $copy $window current]
            lassign [admittance [dict get $current s] [dict get $current c] $amplitude $frequency] c g
            set gate [part $parts $copy $window gate]
            return [dict create c $c g $g gate_amplitude [expr {hypot([dict get $gate s], [dict get $gate c])}] \
                gate_mean [dict get $gate m]]
        }
        core {
            set current [part $parts $copy $window current]
            lassign [admittance [dict get $current s] [dict get $current c] $amplitude $frequency 2.0] c g
            return [dict create g $g c $c idd [dict get [part $parts $copy $window supply] m] \
                cm [dict get [part $parts $copy $window cm] m]]
        }
        linear {
            set current [part $parts $copy $window current]
            lassign [admittance [dict get $current s] [dict get $current c] $amplitude $frequency] c g
            return [dict create c $c g $g]
        }
    }
    error "figures: no kind $kind"
}

# Check that the last two periods agree
#
# C and G are held to the magnitude of the admittance, since G passes
# through zero where a core's loss meets its gain and a varactor's G is a
# small fraction of its susceptance. Every other figure is held to itself.
# Returns the first copy that fails as a message, or nothing.
proc ::decor::describing::unsettled {kind parts copies} {
    variable settled
    variable settle_limit
    foreach copy $copies {
        set last [figures $kind $parts $copy 1]
        set before [figures $kind $parts $copy 2]
        set omega [expr {2.0 * acos(-1.0) * [dict get $copy frequency]}]
        set magnitude [expr {hypot([dict get $last g], $omega * [dict get $last c])}]
        foreach name [dict get $settled $kind] {
            set a [dict get $last $name]
            set b [dict get $before $name]
            switch -- $name {
                c {
                    set scale [expr {$magnitude / $omega}]
                }
                g {
                    set scale $magnitude
                }
                default {
                    set scale [expr {abs($a)}]
                }
            }
            if {abs($a - $b) > $settle_limit * $scale} {
                return [format "copy %s has not settled: %s reads %.6g in the last period and %.6g in the one before, %.2f %% apart against %.1f %%" \
                    [dict get $copy label] $name $a $b [expr {$scale > 0 ? 100.0 * abs($a - $b) / $scale : 100.0}] [expr {100.0 * $settle_limit}]]
            }
        }
    }
    return ""
}

# Rows of a table from the last period of every copy
proc ::decor::describing::rows {kind parts copies} {
    variable columns
    set rows {}
    foreach copy $copies {
        set figures [figures $kind $parts $copy 1]
        set row [dict get $copy row]
        foreach name [lrange [dict get $columns $kind] 3 end] {
            lappend row [number [dict get $figures $name]]
        }
        lappend rows $row
    }
    return $rows
}

# Result files
#
# A result file holds the rows and the text of the deck that they came
# from. It is read only when that text is the new deck's text, whole.
proc ::decor::describing::result_text {kind corner deck rows} {
    variable first_line
    set text "$first_line\n"
    append text [list kind $kind corner $corner] \n
    append text "rows \{\n"
    foreach row $rows {
        append text "    [list $row]\n"
    }
    append text "\}\n"
    append text [list deck $deck] \n
    return $text
}

# Read a result file written from deck
#
# Returns the rows, or a reason why the file cannot be reused.
proc ::decor::describing::reusable {path kind corner deck copies} {
    variable first_line
    variable columns
    if {![file isfile $path]} {
        return [list no "no result file"]
    }
    if {[catch {::decor::bench::read_text $path} text]} {
        return [list no "cannot read $path"]
    }
    set lines [split $text \n]
    if {[lindex $lines 0] ne $first_line} {
        return [list no "$path does not begin with the line DECOR writes"]
    }
    set body [join [lrange $lines 1 end] \n]
    if {[catch {dict size $body}] || [catch {dict get $body kind} found_kind] || [catch {dict get $body corner} found_corner]
        || [catch {dict get $body rows} rows] || [catch {dict get $body deck} found_deck]} {
        return [list no "$path is garbled"]
    }
    if {$found_deck ne $deck} {
        return [list no "$path was written from another deck"]
    }
    if {$found_kind ne $kind || $found_corner ne $corner} {
        return [list no "$path holds $found_kind at $found_corner"]
    }
    set width [llength [dict get $columns $kind]]
    if {[catch {llength $rows} count] || $count != [llength $copies]} {
        return [list no "$path does not hold one row a copy"]
    }
    foreach row $rows copy $copies {
        if {[catch {llength $row} length] || $length != $width} {
            return [list no "$path holds a row of the wrong length"]
        }
        foreach value $row {
            if {![::decor::bench::is_number $value]} {
                return [list no "$path holds '$value', not a number"]
            }
        }
        foreach value [lrange $row 0 2] planned [dict get $copy row] {
            if {$value != $planned} {
                return [list no "$path holds a row at [lrange $row 0 2], not at $planned"]
            }
        }
    }
    return [list yes [lmap row $rows {lrange $row 0 end}]]
}

# Build tables, at most two ngspice runs at once
#
# jobs is a list of dicts {corner process temp kind options}. Returns a dict
# of CORNER-KIND to the table {rows seconds reused}. Every deck of a round
# runs before any is read. The corrective reruns form the later rounds, and
# each holds only the copies still off their steady state, so every row
# comes from the last run of its copy.
proc ::decor::describing::tables {folder jobs} {
    variable lead
    variable most_runs
    set folder [file normalize $folder]

    # Plan every deck before the first run
    set states [dict create]
    foreach job $jobs {
        foreach key {corner process temp kind options} {
            if {[catch {dict get $job $key} value]} {
                error "tables: a job has no $key"
            }
            set $key $value
        }
        check_corner $corner $process $temp
        set name $corner-$kind
        if {[dict exists $states $name]} {
            ::decor::fail "describing: $name is asked for twice"
        }
        check_options "corner $corner $kind" $kind $options
        set copies [${kind}_copies $options]
        set deck [deck_text $corner $kind $process $temp $options $copies 1]
        dict set states $name [dict create corner $corner process $process temp $temp kind $kind \
            options $options copies $copies pending [lmap copy $copies {dict get $copy id}] parts {} \
            deck $deck place [file join $folder $name] seconds 0.0]
    }

    # Take what a result file already holds
    set results [dict create]
    set queue {}
    dict for {name state} $states {
        set path [file join [dict get $state place] result.tcl]
        lassign [reusable $path [dict get $state kind] [dict get $state corner] [dict get $state deck] \
            [dict get $state copies]] verdict value
        if {$verdict eq "yes"} {
            puts "describing: $name reused from $path"
            flush stdout
            dict set results $name [dict create rows $value seconds 0.0 reused 1]
            continue
        }
        if {[file exists $path]} {
            puts "describing: $name runs again, since $value"
            flush stdout
        }
        file delete -force [dict get $state place]
        lappend queue $name
    }

    # Run the rounds
    if {[llength $queue] && [auto_execok ngspice] eq ""} {
        ::decor::fail "describing: ngspice is not on PATH, and [join $queue {, }] must run"
    }
    set round 1
    while {[llength $queue]} {
        set order {}
        foreach name $queue {
            set state [dict get $states $name]
            set run [dict get $state place]
            set text [dict get $state deck]
            if {$round > 1} {
                set run [file join $run run$round]
                set text [deck_text [dict get $state corner] [dict get $state kind] [dict get $state process] \
                    [dict get $state temp] [dict get $state options] [pending $state] $round]
            }
            ::decor::write_file [file join $run deck.spice] $text
            ::decor::write_file [file join $run .spiceinit] "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
            lappend order $name $run
        }
        set logs [::decor::devices::run_all $order describing run]

        set next {}
        foreach name $queue {
            set state [dict get $states $name]
            set kind [dict get $state kind]
            set where "corner [dict get $state corner] $kind"
            if {$round > 1} {
                append where ", run $round"
            }
            dict set state seconds [expr {[dict get $state seconds] + [dict get $logs $name seconds]}]
            set copies [pending $state]
            set parts [read_log $where [dict get $logs $name log] $copies [grid $copies [dict get $lead $kind]]]
            dict set state parts [dict merge [dict get $state parts] $parts]

            # Correct the slow nodes of the copies still off their steady state
            lassign [correct_$kind $where $copies $parts [dict get $state options]] offs corrected
            set all {}
            foreach copy [dict get $state copies] {
                set id [dict get $copy id]
                if {[dict exists $corrected $id]} {
                    set copy [dict get $corrected $id]
                }
                lappend all $copy
            }
            dict set state copies $all
            dict set state pending [dict keys $offs]
            dict set states $name $state
            if {[dict size $offs]} {
                set first [lindex [dict values $offs] 0]
                if {$round >= $most_runs} {
                    ::decor::fail "describing: $where: $first after $round runs"
                }
                lappend next [list $name [dict size $offs] $first]
                continue
            }

            set copies [dict get $state copies]
            set message [unsettled $kind [dict get $state parts] $copies]
            if {$message ne ""} {
                ::decor::fail "describing: $where: $message"
            }
            set rows [rows $kind [dict get $state parts] $copies]
            ::decor::write_file [file join [dict get $state place] result.tcl] \
                [result_text $kind [dict get $state corner] [dict get $state deck] $rows]
            dict set results $name [dict create rows $rows seconds [format %.1f [dict get $state seconds]] reused 0]
        }
        set queue {}
        foreach item $next {
            lassign $item name count first
            puts "describing: $name: $count copies are off their steady state, so run [expr {$round + 1}] of at most $most_runs starts them anew; the first: $first"
            flush stdout
            lappend queue $name
        }
        incr round
    }
    return $results
}

# Copies of a state that the next run holds
proc ::decor::describing::pending {state} {
    set ids [dict get $state pending]
    set result {}
    foreach copy [dict get $state copies] {
        if {[dict get $copy id] in $ids} {
            lappend result $copy
        }
    }
    return $result
}

# Corrective reruns
#
# Each copy's slow node starts the next run where its measured error says
# it should. The first step divides the error by the expected slope, and
# later steps by the slope that the last two runs measured, kept within
# half and twice the expected one. Each correction returns a dict of the
# copies still off their steady state, id to message, and a dict of id to
# copy for the next run.
proc ::decor::describing::step_node {copy node base error guess} {
    set slope $guess
    if {[dict exists $copy last]} {
        lassign [dict get $copy last] last_base last_error
        if {$base != $last_base} {
            set slope [expr {($error - $last_error) / ($base - $last_base)}]
        }
        set ratio [expr {$slope / $guess}]
        if {!($ratio >= 0.5 && $ratio <= 2.0)} {
            set slope $guess
        }
    }
    dict set copy last [list $base $error]
    dict set copy ic $node [expr {$base - $error / $slope}]
    return $copy
}

# Start each gate at the charge that puts its mean at the bias
#
# The gate sits behind the coupling on a resistor that no run is long
# enough to see, so its mean stays where its starting charge puts it.
proc ::decor::describing::correct_varactor {where copies parts options} {
    variable gate_limit
    set bias [dict get $options bias]
    set offs [dict create]
    set result [dict create]
    foreach copy $copies {
        set id [dict get $copy id]
        set mean [dict get [part $parts $copy 1 gate] m]
        set error [expr {$mean - $bias}]
        if {abs($error) > $gate_limit} {
            dict set offs $id [format "copy %s holds its gate mean at %.4f V, %.1f mV from the bias of %g V" \
                [dict get $copy label] $mean [expr {1000.0 * $error}] $bias]
            set copy [step_node $copy g$id [dict get $copy ic g$id] $error 1.0]
        }
        dict set result $id $copy
    }
    return [list $offs $result]
}

# Start each mirror line where its diode carries ibias on average
#
# The line holds the gates of the whole tail on one diode, a time constant
# of several ns, and the tail's swing moves its steady state by a few mV.
# A run that only waits for it settles far too slowly, and two periods that
# agree within 0.5 % can still sit a few % off. The step takes the diode's
# gm from the first run's operating point.
proc ::decor::describing::correct_core {where copies parts options} {
    variable mirror_limit
    set ibias [dict get $options ibias]
    set offs [dict create]
    set result [dict create]
    foreach copy $copies {
        set id [dict get $copy id]
        if {[dict exists $parts $id op]} {
            dict set copy gm [lindex [dict get $parts $id op] 0]
            dict set copy op {}
        }
        set current [dict get [part $parts $copy 1 diode] m]
        set line [dict get [part $parts $copy 1 line] m]
        set error [expr {$current - $ibias}]
        if {abs($error) > $mirror_limit * $ibias} {
            dict set offs $id [format "copy %s draws %.4g uA through its reference diode on average against %.4g uA, so its mirror line has not settled" \
                [dict get $copy label] [expr {1e6 * $current}] [expr {1e6 * $ibias}]]
            if {![dict exists $copy gm] || !([dict get $copy gm] > 0)} {
                ::decor::fail "describing: $where: copy [dict get $copy label] has no positive gm for its reference diode"
            }
            set copy [step_node $copy ref$id $line $error [expr {-[dict get $copy gm]}]]

            # Start the fast nodes at their means, so that no step of theirs
            # kicks the line through the tail's gate-drain capacitance
            dict set copy ic tail$id [dict get [part $parts $copy 1 tail] m]
            dict set copy ic cm$id [dict get [part $parts $copy 1 cm] m]
        }
        dict set result $id $copy
    }
    return [list $offs $result]
}

# Varactor table of one corner
#
# Returns {rows seconds reused}, rows {vtune amplitude frequency c g
# gate_amplitude gate_mean} of one finger's side, c in F and g in S as seen
# from the tank node, the gate's fundamental amplitude and mean in V.
proc ::decor::describing::varactor_table {folder corner process temp options} {
    set results [tables $folder [list [dict create corner $corner process $process temp $temp kind varactor options $options]]]
    return [dict get $results $corner-varactor]
}

# Core table of one corner
#
# Returns {rows seconds reused}, rows {tail_fingers amplitude frequency g c
# idd cm}, with g and c differential, idd the mean supply current with the
# reference's and cm the mean common mode.
proc ::decor::describing::core_table {folder corner process temp options} {
    set results [tables $folder [list [dict create corner $corner process $process temp $temp kind core options $options]]]
    return [dict get $results $corner-core]
}

# Both tables at every corner
#
# corners is a list of {name process temp} and options a dict of varactor
# and core options. Returns {tables {NAME {varactor TABLE core TABLE} ...}
# seconds TOTAL}, the total being the wall time of the whole build.
proc ::decor::describing::build {folder corners options} {
    set started [clock milliseconds]
    if {[catch {dict size $options}] || ![dict exists $options varactor] || ![dict exists $options core]} {
        ::decor::fail "describing: build options must be a dict of varactor and core options"
    }
    if {[catch {llength $corners} count] || $count == 0} {
        ::decor::fail "describing: build needs a list of corners, each {name process temp}"
    }
    set jobs {}
    foreach corner $corners {
        if {[catch {llength $corner} length] || $length != 3} {
            ::decor::fail "describing: corner '$corner' is not {name process temp}"
        }
        lassign $corner name process temp
        foreach kind {varactor core} {
            lappend jobs [dict create corner $name process $process temp $temp kind $kind options [dict get $options $kind]]
        }
    }
    set results [tables $folder $jobs]
    set tables [dict create]
    foreach corner $corners {
        set name [lindex $corner 0]
        dict set tables $name [dict create varactor [dict get $results $name-varactor] core [dict get $results $name-core]]
    }
    set seconds [format %.1f [expr {([clock milliseconds] - $started) / 1000.0}]]
    puts "describing: [llength $corners] corners built in $seconds s"
    flush stdout
    return [dict create tables $tables seconds $seconds]
}
