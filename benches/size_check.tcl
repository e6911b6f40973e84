# lo4band oscillation check

package require Tcl 8.6

namespace eval size_check {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cell lo4band
    variable ladder lo4band_spiral_ladder
    variable iref 100e-6
    variable vdd 1.8
    variable max_jobs 2

    # Corners of the locked limits, as process and temperature
    variable corners {
        tt {tt 27} tt_cold {tt -40} tt_hot {tt 125}
        ss_cold {ss -40} ss_hot {ss 125} ff_cold {ff -40} ff_hot {ff 125}
    }

    # Bands and their codes (b1 b0), lowest band first
    variable codes {1 11 2 10 3 01 4 00}
    variable ends {lo hi}

    # Transient
    # A 5 ps step moves the frequency by about 7 MHz, so the step stays at 2 ps.
    variable step 2e-12

    # Run lengths in periods of the predicted frequency
    # A run that is 10 % slower than predicted still holds the periods that
    # its measurement needs.
    variable probe_lead 1.5
    variable probe_periods 3
    variable lead 8
    variable periods 3

    # Corrective reruns after the measured run
    variable reruns_most 2

    # Step of vtune for the varactors' capacitance at the operating point
    variable vtune_step 0.01

    # Nodes that settle slowly through a device rather than a resistor
    # The tail mirror's gate settles through its diode in about 8 ns after
    # the start steps the tail, and left alone it drifted band 3's frequency
    # at vtune_hi by 0.1 % over a 10 ns run. Its bias is its operating point.
    variable slow_nodes {ibias}

    # Limits
    variable swing_least 0.1
    variable tolerance 0.02
    variable swing_tolerance 0.10
    variable gate_offset_most 0.020
    variable node_offset_most 0.050

    # Settling limits between the measured periods and as many before them
    variable swing_drift_most 0.01
    variable frequency_drift_most 0.001

    # Band of the settled figures, for the settling time
    variable settle_swing 0.01
    variable settle_frequency 0.001

    # Largest predicted capacitance that can be in farads
    variable capacitance_most 100e-12

    # Files of a run
    variable wave_columns {time vdiff idd}
    variable wave_file wave.data
    variable node_file nodes.data
    variable op_file op.raw
    variable stepped_file stepped.raw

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
        {(?i)can't find}
        {(?i)ic on non-existent node}
    }
}

# Take the kit's model section from DECOR
lappend auto_path [file join $size_check::root lib]
package require decor

proc size_check::fail {message} {
    return -code error -errorcode {SIZE_CHECK FAIL} $message
}

proc size_check::usage {} {
    return "usage: tclsh benches/size_check.tcl ?-sizes DIR? ?-out DIR? ?-misses FILE? ?-only POINT\[,POINT\]?"
}

# Names of the eight points at tt, as b1_lo, b1_hi ... b4_hi
proc size_check::run_names {} {
    variable codes
    variable ends
    set names {}
    foreach {band code} $codes {
        foreach end $ends {
            lappend names b${band}_$end
        }
    }
    return $names
}

# Check that a name is a point at tt or at a binding corner
proc size_check::is_point_name {name} {
    variable corners
    if {$name in [run_names]} {
        return 1
    }
    if {[regexp {^([a-z]+_[a-z]+)_(b[1-4]_(lo|hi))$} $name -> corner]} {
        return [dict exists $corners $corner]
    }
    return 0
}

# Read the command line
proc size_check::parse_args {argv} {
    variable root
    set options [dict create \
        sizes [file join $root build lo4band] \
        out [file join $root build size_check] \
        misses "" \
        only {}]
    set rest $argv
    while {[llength $rest] > 0} {
        set rest [lassign $rest key]
        if {[llength $rest] == 0} {
            fail "option $key has no value; [usage]"
        }
        set rest [lassign $rest value]
        switch -- $key {
            -sizes { dict set options sizes $value }
            -out   { dict set options out $value }
            -misses { dict set options misses $value }
            -only {
                set names [split $value ,]
                foreach name $names {
                    if {![is_point_name $name]} {
                        fail "-only: '$name' is not a point (known: [join [run_names] {, }], and CORNER_bN_END at a binding corner)"
                    }
                }
                dict set options only [lsort -unique $names]
            }
            default { fail "unknown option '$key'; [usage]" }
        }
    }
    foreach key {sizes out} {
        if {[dict get $options $key] eq ""} {
            fail "-$key is empty"
        }
        dict set options $key [file normalize [dict get $options $key]]
    }
    return $options
}

# Take the shared bench steps
::decor::bench::import size_check

# Read the predicted frequencies, swings and capacitances
#
# The file holds comments and `set name value` lines only. It is parsed as
# lists and never evaluated. Returns a dict of corner, vtune_lo, vtune_hi,
# load, predicted, swing, capacitance and binding. The per-band tables are
# dicts of band to {code lo hi}: the frequency in Hz, the differential peak
# swing in V and the differential tank capacitance in F, load included at
# vtune_hi. binding is a list of point dicts.
proc size_check::read_predicted {path} {
    variable vdd
    variable corners
    variable capacitance_most
    if {![file isfile $path] || ![file readable $path]} {
        fail "no predicted frequencies $path; run 'decor size vco' first"
    }
    set text [read_text $path]

    # Collect whole commands, with the line each starts on
    set commands {}
    set buffer ""
    set number 0
    set first 0
    foreach line [split $text \n] {
        incr number
        if {$buffer eq ""} {
            set trimmed [string trim $line]
            if {$trimmed eq "" || [string index $trimmed 0] eq "#"} {
                continue
            }
            set first $number
            set buffer $line
        } else {
            append buffer \n $line
        }
        if {[info complete $buffer\n]} {
            lappend commands $first $buffer
            set buffer ""
        }
    }
    if {$buffer ne ""} {
        fail "$path line $first does not end (an open brace or quote)"
    }

    # Check each line and take its value
    # off_bank is the bank_off bench's, so this check reads past it.
    set keys {corner vtune_lo vtune_hi load predicted swing capacitance binding}
    set others {off_bank}
    set known [concat $keys $others]
    set values [dict create]
    foreach {line command} $commands {
        if {[regexp {[\[\$\\;]} $command]} {
            fail "$path line $line holds a substitution or a second command; the file holds set lines only"
        }
        if {[catch {llength $command} words] || $words != 3 || [lindex $command 0] ne "set"} {
            fail "$path line $line is not a 'set name value' line"
        }
        set name [lindex $command 1]
        if {$name ni $known} {
            fail "$path line $line sets an unknown key '$name' (known: [join $known {, }])"
        }
        if {[dict exists $values $name]} {
            fail "$path line $line sets $name a second time"
        }
        dict set values $name [lindex $command 2]
    }
    foreach name $keys {
        if {![dict exists $values $name]} {
            fail "$path has no $name"
        }
    }
    foreach name $others {
        dict unset values $name
    }

    # Check the conditions
    set corner [dict get $values corner]
    if {$corner ne "tt"} {
        fail "$path: the predictions are for corner '$corner', and this check runs tt"
    }
    foreach name {vtune_lo vtune_hi load} {
        set value [dict get $values $name]
        if {![is_number $value] || $value < 0} {
            fail "$path: $name '$value' is not a number of at least 0"
        }
    }
    foreach name {vtune_lo vtune_hi} {
        if {[dict get $values $name] > $vdd} {
            fail "$path: $name [dict get $values $name] V lies above the $vdd V supply"
        }
    }
    if {[dict get $values vtune_hi] <= [dict get $values vtune_lo]} {
        fail "$path: vtune_hi must lie above vtune_lo"
    }
    if {[dict get $values load] > 1e-12} {
        fail "$path: load [dict get $values load] F is more than 1 pF; give it in farads"
    }

    # Check the per-band tables
    set most [expr {2.0 * $vdd}]
    set swing_reason "twice the $vdd V supply; give it in volts"
    set capacitance_reason "[format %g [expr {1e12 * $capacitance_most}]] pF; give it in farads"
    dict set values predicted [band_table $path predicted [dict get $values predicted] \
        {band code f_lo f_hi} frequency Hz]
    dict set values swing [band_table $path swing [dict get $values swing] \
        {band code swing_lo swing_hi} swing V $most $swing_reason]
    dict set values capacitance [band_table $path capacitance [dict get $values capacitance] \
        {band code c_lo c_hi} capacitance F $capacitance_most $capacitance_reason]

    # Check the binding points
    dict set values binding [binding_table $path [dict get $values binding] $corner]
    return $values
}

# Check one entry per band with its own code and two positive numbers
#
# Returns a dict of band to {code lo hi}. A value above most fails with the
# given reason, which names the unit that the file must use.
proc size_check::band_table {path key value form quantity unit {most ""} {reason ""}} {
    variable codes
    if {[catch {llength $value}]} {
        fail "$path: $key is not a list"
    }
    set table [dict create]
    foreach entry $value {
        if {[catch {llength $entry} count] || $count != 4} {
            fail "$path: $key entry '$entry' is not {$form}"
        }
        lassign $entry band code low high
        if {![dict exists $codes $band]} {
            fail "$path: $key entry '$entry' names no band 1 to 4"
        }
        if {$code ne [dict get $codes $band]} {
            fail "$path: $key: band $band has code '$code', not [dict get $codes $band]"
        }
        if {[dict exists $table $band]} {
            fail "$path: $key: band $band is given twice"
        }
        foreach number [list $low $high] {
            check_positive $path "band $band $quantity" $number $unit $most $reason
        }
        dict set table $band [list $code $low $high]
    }
    foreach {band code} $codes {
        if {![dict exists $table $band]} {
            fail "$path: $key: band $band has no entry"
        }
    }
    return $table
}

# Check one positive number, with an optional most
proc size_check::check_positive {path what number unit {most ""} {reason ""}} {
    if {![is_number $number] || $number <= 0} {
        fail "$path: $what '$number' is not a positive number in $unit"
    }
    if {$most ne "" && $number > $most} {
        fail "$path: $what $number $unit lies above $reason"
    }
}

# Check the binding points
#
# Each entry is {corner band code end frequency_Hz swing_V capacitance_F} at
# a corner of the locked limits other than the predictions' own. Returns a
# list of point dicts.
proc size_check::binding_table {path value typical} {
    variable codes
    variable corners
    variable vdd
    variable capacitance_most
    set form {corner band code end frequency swing capacitance}
    if {[catch {llength $value} count]} {
        fail "$path: binding is not a list"
    }
    if {$count == 0} {
        fail "$path: binding holds no point"
    }
    set points {}
    set names {}
    foreach entry $value {
        if {[catch {llength $entry} count] || $count != 7} {
            fail "$path: binding entry '$entry' is not {$form}"
        }
        lassign $entry corner band code end frequency swing capacitance
        if {![dict exists $corners $corner] || $corner eq $typical} {
            set others [lsearch -all -inline -not -exact [dict keys $corners] $typical]
            fail "$path: binding entry '$entry' names corner '$corner', not one of [join $others {, }]"
        }
        if {![dict exists $codes $band]} {
            fail "$path: binding entry '$entry' names no band 1 to 4"
        }
        if {$code ne [dict get $codes $band]} {
            fail "$path: binding: band $band has code '$code', not [dict get $codes $band]"
        }
        if {$end ni {lo hi}} {
            fail "$path: binding entry '$entry' has end '$end', not lo or hi"
        }
        set name ${corner}_b${band}_$end
        if {$name in $names} {
            fail "$path: binding: $corner band $band $end is given twice"
        }
        lappend names $name
        check_positive $path "binding $name frequency" $frequency Hz
        check_positive $path "binding $name swing" $swing V [expr {2.0 * $vdd}] "twice the $vdd V supply; give it in volts"
        check_positive $path "binding $name capacitance" $capacitance F $capacitance_most \
            "[format %g [expr {1e12 * $capacitance_most}]] pF; give it in farads"
        lassign [dict get $corners $corner] process temp
        lappend points [dict create name $name corner $corner process $process temp $temp \
            band $band code $code end $end predicted $frequency swing_predicted $swing capacitance $capacitance]
    }
    return $points
}

# List the points of a check: the eight at tt, then the binding points
proc size_check::points {conditions} {
    variable codes
    variable corners
    set corner [dict get $conditions corner]
    lassign [dict get $corners $corner] process temp
    set points {}
    foreach {band code} $codes {
        lassign [dict get $conditions predicted $band] - f_lo f_hi
        lassign [dict get $conditions swing $band] - swing_lo swing_hi
        lassign [dict get $conditions capacitance $band] - c_lo c_hi
        foreach end {lo hi} frequency [list $f_lo $f_hi] swing [list $swing_lo $swing_hi] capacitance [list $c_lo $c_hi] {
            lappend points [dict create name b${band}_$end corner $corner process $process temp $temp \
                band $band code $code end $end predicted $frequency swing_predicted $swing capacitance $capacitance]
        }
    }
    return [concat $points [dict get $conditions binding]]
}

# Netlist lo4band in simulation form
proc size_check::netlist {schematic out} {
    variable root
    variable cell
    set script [file join $root xschem netlist.sh]
    if {[catch {exec sh $script $schematic $out sim 2>@1} output]} {
        set lines [split [string trim $output] \n]
        fail "netlisting $schematic failed: [lindex $lines end]"
    }
    return [file join $out sim $cell.spice]
}

# Check the netlist and return the ladder's include path
#
# The spiral must take spiral_temp and spiral_freq, or the deck's .param
# lines would set nothing and the ladder would run at its defaults.
proc size_check::check_netlist {text} {
    variable cell
    variable ladder
    if {![regexp -nocase -line "^\\.subckt\\s+$cell\\s+vdd\\s+vss\\s+ibias\\s+vtune\\s+b0\\s+b1\\s+outp\\s+outn\\s*$" $text]} {
        fail "the netlist holds no .subckt $cell vdd vss ibias vtune b0 b1 outp outn"
    }
    if {[regexp -nocase {res_generic_m5} $text]} {
        fail "the netlist holds the spiral's res_generic_m5 marker, so it is in LVS form"
    }
    if {![regexp -line "^\[Xx\]\\S+\\s+\\S+\\s+\\S+\\s+$ladder\\s+temp=\\{spiral_temp\\}\\s+freq=\\{spiral_freq\\}\\s*$" $text]} {
        fail "the netlist holds no call of $ladder with temp={spiral_temp} freq={spiral_freq}"
    }
    set includes [regexp -all -inline -nocase -line {^\.include\s+(\S+)\s*$} $text]
    set paths {}
    foreach {- path} $includes {
        set path [string trim $path {"'}]
        if {[file tail $path] eq "$ladder.spice"} {
            lappend paths $path
        }
    }
    if {[llength $paths] != 1} {
        fail "the netlist must include $ladder.spice once, and it does [llength $paths] times"
    }
    set path [lindex $paths 0]
    if {[file pathtype $path] ne "relative" || ".." in [file split $path]} {
        fail "the netlist includes the ladder as '$path', and the bench needs a path inside the netlist's folder"
    }
    return $path
}

# Read the subcircuits of a netlist
#
# Returns a dict of subcircuit name to {ports devices}, each device a list of
# {name model nodes}. Continuation lines are joined and quoted expressions
# dropped, so a device's nodes and model are the words before its first
# name=value.
proc size_check::subcircuits {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[string index $line 0] eq "+" && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    set result [dict create]
    set name ""
    foreach line $lines {
        regsub -all {'[^']*'} $line {''} line
        regsub -all {\{[^\}]*\}} $line {{}} line
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[llength $words] == 0 || [string index [lindex $words 0] 0] eq "*"} {
            continue
        }
        set plain {}
        foreach word $words {
            if {[string first = $word] >= 0} {
                break
            }
            lappend plain $word
        }
        switch -- [lindex $plain 0] {
            .subckt {
                if {$name ne ""} {
                    fail "the netlist opens .subckt [lindex $plain 1] inside $name"
                }
                set name [lindex $plain 1]
                dict set result $name [dict create ports [lrange $plain 2 end] devices {}]
            }
            .ends {
                if {$name eq ""} {
                    fail "the netlist has an .ends outside any .subckt"
                }
                set name ""
            }
            default {
                if {$name eq "" || [string index [lindex $plain 0] 0] eq "."} {
                    continue
                }
                set device [lindex $plain 0]
                switch -- [string index $device 0] {
                    x { set model [lindex $plain end]; set nodes [lrange $plain 1 end-1] }
                    m { set model [lindex $plain 5]; set nodes [lrange $plain 1 4] }
                    default { set model [string index $device 0]; set nodes [lrange $plain 1 2] }
                }
                dict with result $name {
                    lappend devices [list $device $model $nodes]
                }
            }
        }
    }
    if {$name ne ""} {
        fail "the netlist's .subckt $name has no .ends"
    }
    return $result
}

# Flatten one instance into kit devices with ngspice's node names
proc size_check::flatten {subcircuits cell prefix ports} {
    set definition [dict get $subcircuits $cell]
    if {[llength [dict get $definition ports]] != [llength $ports]} {
        fail "$prefix is an instance of $cell with [llength $ports] nodes, and $cell has [llength [dict get $definition ports]] ports"
    }
    set map [dict create]
    foreach port [dict get $definition ports] node $ports {
        dict set map $port $node
    }
    set leaves {}
    foreach device [dict get $definition devices] {
        lassign $device name model nodes
        set flat {}
        foreach node $nodes {
            if {[dict exists $map $node]} {
                lappend flat [dict get $map $node]
            } elseif {$node eq "0"} {
                lappend flat 0
            } else {
                lappend flat $prefix$node
            }
        }
        if {[dict exists $subcircuits $model]} {
            lappend leaves {*}[flatten $subcircuits $model $prefix$name. $flat]
        } else {
            lappend leaves [list $prefix$name $model $flat]
        }
    }
    return $leaves
}

# Flatten the block as the deck's instance X1
proc size_check::block_leaves {text} {
    variable cell
    set subcircuits [subcircuits $text]
    if {![dict exists $subcircuits $cell]} {
        fail "the netlist holds no .subckt $cell"
    }
    return [flatten $subcircuits $cell x1. {vdd 0 ibias vtune b0 b1 outp outn}]
}

# Find the nodes that sit behind a capacitor on the tank
#
# Each is one end of a MIM whose other end is outp or outn, and it is biased
# through a chain of resistors. Returns a list of dicts of node, bias (the
# node at the chain's far end, where something other than the chain's
# resistors connects) and kind (gate when a varactor's terminal is on the
# node, switch otherwise), in the names of an instance X1 in the deck.
proc size_check::coupled_nodes {text} {
    set tank {outp outn}
    set leaves [block_leaves $text]

    # Count each node's terminals, a resistor's first two only
    set terminals [dict create]
    set resistors [dict create]
    set varactors [dict create]
    set coupled {}
    foreach leaf $leaves {
        lassign $leaf name model nodes
        if {[regexp {res_} $model] || $model eq "r"} {
            set nodes [lrange $nodes 0 1]
            lassign $nodes a b
            dict lappend resistors $a [list $name $b]
            dict lappend resistors $b [list $name $a]
        }
        if {[regexp {cap_var} $model]} {
            foreach node [lrange $nodes 0 1] {
                dict set varactors $node 1
            }
        }
        if {[regexp {cap_mim} $model]} {
            lassign $nodes a b
            if {$a in $tank && $b ni $tank && $b ne "0"} {
                lappend coupled $b
            } elseif {$b in $tank && $a ni $tank && $a ne "0"} {
                lappend coupled $a
            }
        }
        foreach node $nodes {
            dict incr terminals $node
        }
    }
    set coupled [lsort -unique $coupled]
    if {[llength $coupled] == 0} {
        fail "the netlist has no node behind a MIM on outp or outn, so there is no varactor gate to check"
    }

    # Follow each node's resistor chain to its bias
    set result {}
    foreach node $coupled {
        set chain [expr {[dict exists $resistors $node] ? [dict get $resistors $node] : {}}]
        if {[llength $chain] != 1} {
            fail "coupled node $node has [llength $chain] bias resistors, and the check follows exactly one"
        }
        lassign [lindex $chain 0] through bias
        set steps 0
        while {[dict get $terminals $bias] == 2 && [llength [dict get $resistors $bias]] == 2} {
            if {[incr steps] > 100} {
                fail "the bias chain of $node does not end"
            }
            foreach pair [dict get $resistors $bias] {
                lassign $pair resistor other
                if {$resistor ne $through} {
                    break
                }
            }
            set through $resistor
            set bias $other
        }
        set kind [expr {[dict exists $varactors $node] ? "gate" : "switch"}]
        lappend result [dict create node $node bias $bias kind $kind]
    }
    return $result
}


# Read the spiral's ladder
#
# The ladder must be one series path of inductors and resistors from its
# first port to its second, so that every inductor carries the path's
# current. Capacitors and .param lines are read past. Returns a dict of
# ports, inductance (the path's, every coupling included) and signs, a dict
# of inductor to 1 where it points along the path from the first port and
# -1 where it points back.
proc size_check::read_ladder {path name} {
    if {![file isfile $path] || ![file readable $path]} {
        fail "no ladder model $path"
    }
    set lines {}
    set numbers {}
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        if {[string index $line 0] eq "+" && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
            lappend numbers $number
        }
    }

    # Collect the series elements and the couplings
    set name [string tolower $name]
    set inside 0
    set found 0
    set inductors [dict create]
    set elements {}
    set couplings {}
    foreach line $lines number $numbers {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        set first [lindex $words 0]
        if {[llength $words] == 0 || [string index $first 0] eq "*"} {
            continue
        }
        if {$first eq ".subckt"} {
            if {[lindex $words 1] eq $name} {
                set inside 1
                set found 1
                set ports {}
                foreach word [lrange $words 2 end] {
                    if {[string first = $word] >= 0} {
                        break
                    }
                    lappend ports $word
                }
                if {[llength $ports] != 2} {
                    fail "$path line $number: .subckt $name has [llength $ports] ports, not 2"
                }
            }
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside || [string index $first 0] eq "."} {
            continue
        }
        switch -- [string index $first 0] {
            l {
                lassign $words device a b value
                if {![is_number $value] || $value <= 0} {
                    fail "$path line $number: inductor $device has value '$value', not a positive number in H"
                }
                dict set inductors $device $value
                lappend elements [list $device $a $b]
            }
            r {
                lassign $words device a b
                if {$b eq ""} {
                    fail "$path line $number: resistor $device has fewer than two nodes"
                }
                lappend elements [list $device $a $b]
            }
            k {
                lassign $words device one two value
                if {![is_number $value] || abs($value) >= 1.0} {
                    fail "$path line $number: coupling $device has value '$value', not a number between -1 and 1"
                }
                lappend couplings [list $device $one $two $value]
            }
            c {}
            default {
                fail "$path line $number: the ladder holds $first, and the check reads inductors, resistors, capacitors and couplings only"
            }
        }
    }
    if {!$found} {
        fail "$path holds no .subckt $name"
    }
    if {[dict size $inductors] == 0} {
        fail "$path: $name holds no inductor"
    }

    # Walk the series path from the first port to the second
    set touching [dict create]
    foreach element $elements {
        lassign $element device a b
        dict lappend touching $a $element
        dict lappend touching $b $element
    }
    lassign $ports node last
    set used {}
    set visited [list $node]
    set signs [dict create]
    while {$node ne $last} {
        set next {}
        if {[dict exists $touching $node]} {
            foreach element [dict get $touching $node] {
                if {[lindex $element 0] ni $used} {
                    lappend next $element
                }
            }
        }
        if {[llength $next] != 1} {
            fail "$path: the ladder's path has [llength $next] ways on from node $node, and the check sets the current of one series path only"
        }
        lassign [lindex $next 0] device a b
        lappend used $device
        if {[dict exists $inductors $device]} {
            dict set signs $device [expr {$a eq $node ? 1 : -1}]
        }
        set node [expr {$a eq $node ? $b : $a}]
        if {$node in $visited} {
            fail "$path: the ladder's path returns to node $node"
        }
        lappend visited $node
    }
    foreach element $elements {
        if {[lindex $element 0] ni $used} {
            fail "$path: [lindex $element 0] lies off the ladder's series path"
        }
    }

    # Sum the path's inductance
    set inductance 0.0
    dict for {device value} $inductors {
        set inductance [expr {$inductance + $value}]
    }
    foreach coupling $couplings {
        lassign $coupling device one two value
        foreach inductor [list $one $two] {
            if {![dict exists $inductors $inductor]} {
                fail "$path: coupling $device names $inductor, which is no inductor of $name"
            }
        }
        set inductance [expr {$inductance + 2.0 * [dict get $signs $one] * [dict get $signs $two] \
            * $value * sqrt([dict get $inductors $one] * [dict get $inductors $two])}]
    }
    if {$inductance <= 0.0} {
        fail "$path: the ladder's path has an inductance of $inductance H"
    }
    return [dict create ports $ports inductance $inductance signs $signs]
}

# Find the spiral's instance and its ends
#
# Returns a dict of instance and ends, the block's nodes on the ladder's
# first and second ports.
proc size_check::spiral_instance {leaves} {
    variable ladder
    set found {}
    foreach leaf $leaves {
        if {[lindex $leaf 1] eq [string tolower $ladder]} {
            lappend found $leaf
        }
    }
    if {[llength $found] != 1} {
        fail "the block holds [llength $found] instances of $ladder, and the check starts one"
    }
    lassign [lindex $found 0] instance - ends
    if {[lsort $ends] ne {outn outp}} {
        fail "the spiral $instance lies between [join $ends { and }], not outp and outn"
    }
    return [dict create instance $instance ends $ends]
}

# Current of the ladder at a zero crossing
#
# The peak current of an inductance L at a differential peak V and
# frequency f is V / (2 pi f L).
proc size_check::start_current {swing frequency inductance} {
    return [expr {$swing / (2.0 * acos(-1.0) * $frequency * $inductance)}]
}

# Read an operating point that ngspice wrote as an ASCII raw file
#
# Returns a dict of vector name, as v(node) or i(device), to value.
proc size_check::read_raw {path} {
    if {![file isfile $path]} {
        fail "no operating point $path"
    }
    set count ""
    set names {}
    set values {}
    set section header
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        switch -- $section {
            header {
                if {[regexp {^No\. Variables:\s*(\S+)} $line -> count]} {
                    if {![string is integer -strict $count] || $count < 1} {
                        fail "$path line $number: '$count' variables"
                    }
                } elseif {[regexp {^No\. Points:\s*(\S+)} $line -> points] && $points ne "1"} {
                    fail "$path holds $points points, not one operating point"
                } elseif {[string match Variables:* $line]} {
                    set section variables
                }
            }
            variables {
                if {[string match Values:* $line]} {
                    set section values
                    continue
                }
                set fields [regexp -all -inline {\S+} $line]
                if {[llength $fields] != 3 || [lindex $fields 0] != [llength $names]} {
                    fail "$path line $number is not a variable line: '[string trim $line]'"
                }
                lappend names [lindex $fields 1]
            }
            values {
                set fields [regexp -all -inline {\S+} $line]
                set value [lindex $fields end]
                if {[llength $fields] > 2 || ![is_number $value]} {
                    fail "$path line $number: '[string trim $line]' is not a value"
                }
                lappend values $value
            }
        }
    }
    if {$count eq "" || $section ne "values"} {
        fail "$path is not a whole ASCII raw file"
    }
    if {[llength $names] != $count || [llength $values] != $count} {
        fail "$path names [llength $names] variables and holds [llength $values] values, not $count"
    }
    set result [dict create]
    foreach name $names value $values {
        dict set result [string tolower $name] $value
    }
    return $result
}

# Find what moves with each node behind a MIM
#
# The kit's MIM has its capacitor at its first terminal and two small series
# resistors at its second, so where the node is a MIM's second terminal, the
# MIM's inner nodes are on the node's side and must move with it, or the
# capacitor keeps its charge. Returns the coupled list with group (the node
# and those inner nodes) and varactors (the varactor instances whose gate
# terminal is the node). A varactor must have its well on vtune, since the
# varactors' capacitance is taken from a step of vtune.
proc size_check::coupling {leaves coupled op} {
    set result {}
    foreach entry $coupled {
        set node [dict get $entry node]
        set group [list $node]
        set varactors {}
        foreach leaf $leaves {
            lassign $leaf instance model nodes
            if {[regexp {cap_mim} $model] && [lindex $nodes 1] eq $node} {
                foreach name [dict keys $op "v($instance.*)"] {
                    lappend group [string range $name 2 end-1]
                }
            }
            if {[regexp {cap_var} $model] && $node in [lrange $nodes 0 1]} {
                if {[lindex $nodes 0] ne $node || [lindex $nodes 1] ne "vtune"} {
                    fail "varactor $instance has its terminals on [join [lrange $nodes 0 1] { and }], and the check corrects a gate on the first terminal with the well on vtune"
                }
                lappend varactors $instance
            }
        }
        lappend result [dict merge $entry [dict create group $group varactors $varactors]]
    }
    return $result
}

# Set the start of a transient run
#
# Every node starts at its operating point and every inductor at its
# operating-point current, with these exceptions. outp and outn start at
# their mean, a zero crossing of v(outp) - v(outn). The ladder's inductors
# carry the start current from outn to outp, so that the crossing rises.
# Each node in shifts moves by its shift, with its group where it has one,
# and each varactor on a shifted gate gains the charge that its capacitance
# at the operating point gives for the shift. ngspice models the kit
# varactor's charge as the current of an inductor inside it, so that
# inductor carries it. Returns a dict of ic (node to V) and inductors
# (device to A).
proc size_check::start_state {op stepped spiral ladder current coupling shifts} {
    variable vtune_step

    # Take every node and inductor of the operating point
    # BSIM4's body nodes (named with #) cannot be set by .ic, and the device
    # starts them from its terminals.
    set ic [dict create]
    set inductors [dict create]
    dict for {name value} $op {
        if {[regexp {^v\(([^#]+)\)$} $name -> node]} {
            dict set ic $node $value
        } elseif {[regexp {^i\((l\..+)\)$} $name -> device]} {
            dict set inductors $device $value
        }
    }
    foreach node {outp outn} {
        if {![dict exists $ic $node]} {
            fail "the operating point has no v($node)"
        }
    }

    # Put the tank at a rising zero crossing
    set middle [expr {([dict get $ic outp] + [dict get $ic outn]) / 2.0}]
    dict set ic outp $middle
    dict set ic outn $middle
    set direction [expr {[lindex [dict get $spiral ends] 0] eq "outp" ? -1.0 : 1.0}]
    set instance [dict get $spiral instance]
    dict for {inductor sign} [dict get $ladder signs] {
        set device l.$instance.$inductor
        if {![dict exists $inductors $device]} {
            fail "the operating point has no current of the ladder's $inductor ($device)"
        }
        dict set inductors $device [expr {$direction * $sign * $current}]
    }
    foreach device [dict keys $inductors l.$instance.*] {
        set inductor [string range $device [string length l.$instance.] end]
        if {![dict exists [dict get $ladder signs] $inductor]} {
            fail "the operating point has inductor $device, which the ladder does not hold"
        }
    }

    # Move the shifted nodes with their groups
    set groups [dict create]
    foreach entry $coupling {
        dict set groups [dict get $entry node] $entry
    }
    dict for {node shift} $shifts {
        set group [expr {[dict exists $groups $node] ? [dict get $groups $node group] : [list $node]}]
        foreach member $group {
            if {![dict exists $ic $member]} {
                fail "the operating point has no v($member)"
            }
            dict set ic $member [expr {[dict get $ic $member] + $shift}]
        }
        if {![dict exists $groups $node]} {
            continue
        }
        foreach instance [dict get $groups $node varactors] {
            foreach device [dict keys $inductors l.$instance.*] {
                set name i($device)
                if {![dict exists $stepped $name]} {
                    fail "the stepped operating point has no $name"
                }
                set capacitance [expr {([dict get $op $name] - [dict get $stepped $name]) / $vtune_step}]
                dict set inductors $device [expr {[dict get $inductors $device] + $capacitance * $shift}]
            }
        }
    }
    return [dict create ic $ic inductors $inductors]
}

# Take the kit's section for a process as include lines
#
# A .lib line naming sky130.lib.spice costs about 13 s a run, against about
# 2 s for the section's own includes, and gives the same operating point.
proc size_check::model_lines {process} {
    variable models
    if {![info exists models]} {
        set models [dict create]
    }
    if {![dict exists $models $process]} {
        if {[catch {::decor::devices::section_lines $process} lines]} {
            fail [regsub {^decor: } $lines {}]
        }
        dict set models $process $lines
    }
    return [dict get $models $process]
}

# Length of a run in periods of the predicted frequency, whole steps
proc size_check::run_stop {frequency count} {
    variable step
    set steps [expr {int(ceil($count / ($frequency * $step) - 1e-9))}]
    return [format %.6g [expr {$steps * $step}]]
}

# Write one run's deck
#
# stage is op, probe, measure or rerunN. The op run writes the operating
# point and the same again with vtune one step higher. Every other run is a
# transient from start, a dict of ic and inductors.
proc size_check::deck_text {point stage conditions netlist_path {start {}} {nodes {}}} {
    variable vdd
    variable iref
    variable step
    variable probe_lead
    variable probe_periods
    variable lead
    variable periods
    variable vtune_step
    variable op_file
    variable stepped_file
    variable wave_file
    variable node_file
    set band [dict get $point band]
    set end [dict get $point end]
    set code [dict get $point code]
    set temp [dict get $point temp]
    set vtune [dict get $conditions vtune_$end]

    set text "* lo4band oscillation check, [dict get $point name]: band $band (code $code) at vtune_$end, [dict get $point corner], $stage run\n"
    append text "[join [model_lines [dict get $point process]] \n]\n"
    append text ".temp $temp\n"
    append text ".include $netlist_path\n"
    append text ".param spiral_temp=$temp spiral_freq=[dict get $point predicted]\n"
    append text "\n* supply, reference and controls\n"
    append text "Vdd vdd 0 $vdd\n"
    append text "Iref ibias 0 DC $iref\n"
    append text "Vtune vtune 0 $vtune\n"
    append text "Vb1 b1 0 [expr {[string index $code 0] ? $vdd : 0}]\n"
    append text "Vb0 b0 0 [expr {[string index $code 1] ? $vdd : 0}]\n"
    if {$end eq "hi"} {
        append text "\n* output load\n"
        append text "Cloadp outp 0 [dict get $conditions load]\n"
        append text "Cloadn outn 0 [dict get $conditions load]\n"
    }
    append text "\nX1 vdd 0 ibias vtune b0 b1 outp outn lo4band\n"

    # Write the operating point twice
    if {$stage eq "op"} {
        append text "\n.control\n"
        append text "set num_threads=1\n"
        append text "set filetype=ascii\n"
        append text "op\n"
        append text "write $op_file\n"
        append text "alter vtune dc = [format %.6g [expr {$vtune + $vtune_step}]]\n"
        append text "op\n"
        append text "write $stepped_file\n"
        append text ".endc\n.end\n"
        return $text
    }

    # Start the transient from the given state
    if {$stage eq "probe"} {
        set stop [run_stop [dict get $point predicted] [expr {$probe_lead + $probe_periods}]]
    } else {
        set stop [run_stop [dict get $point predicted] [expr {$lead + 2 * $periods}]]
    }
    append text [format "\n* start at a rising zero crossing, %.4g mA in the ladder for %.4g V at %.6g MHz\n" \
        [expr {1e3 * [dict get $point current]}] [dict get $point swing_predicted] [expr {1e-6 * [dict get $point predicted]}]]
    dict for {node value} [dict get $start ic] {
        append text [format ".ic v(%s)=%.9g\n" $node $value]
    }
    append text "\n.control\n"
    append text "set num_threads=1\n"
    dict for {device value} [dict get $start inductors] {
        append text [format "alter @%s\[ic\]=%.9g\n" $device $value]
    }
    append text "save outp outn vdd#branch [join $nodes { }]\n"
    append text "tran $step $stop 0 $step uic\n"
    append text "let vdiff = v(outp)-v(outn)\n"
    append text "let idd = -i(Vdd)\n"
    append text "set wr_singlescale\n"
    append text "set wr_vecnames\n"
    append text "wrdata $wave_file vdiff idd\n"
    if {[llength $nodes] > 0} {
        append text "wrdata $node_file [join $nodes { }]\n"
    }
    append text ".endc\n.end\n"
    return $text
}

# Read one run's log
#
# Fails on any line that means the run is not to be trusted.
proc size_check::parse_log {text} {
    variable error_patterns
    foreach line [split $text \n] {
        foreach pattern $error_patterns {
            if {[regexp $pattern $line]} {
                fail "ngspice: [string trim $line]"
            }
        }
    }
}
# Read a waveform that ngspice's wrdata wrote
#
# The file has a header of the vector names and then one row per time point,
# with wr_singlescale set so that time is written once. Returns a dict of
# column name to list of values. The columns are time, vdiff and idd unless
# given. Lines that begin with * before the header are comments.
proc size_check::read_wave {path {names ""}} {
    variable wave_columns
    if {$names eq ""} {
        set names $wave_columns
    }
    if {![file isfile $path]} {
        fail "no waveform $path"
    }
    set handle [open $path r]
    set header "*"
    set number 0
    while {[string index $header 0] eq "*" && [gets $handle header] >= 0} {
        incr number
        set header [string trim $header]
    }
    if {[regexp -all -inline {\S+} $header] ne $names} {
        close $handle
        fail "$path: header '$header' is not '[join $names { }]'"
    }
    set columns [llength $names]
    set values [lrepeat $columns {}]
    set first $number
    set last -Inf
    while {[gets $handle line] >= 0} {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        if {[llength $fields] != $columns} {
            close $handle
            fail "$path line $number has [llength $fields] fields, not $columns: '[string trim $line]'"
        }
        foreach field $fields {
            if {![is_number $field]} {
                close $handle
                fail "$path line $number: '$field' is not a number"
            }
        }
        set time [lindex $fields 0]
        if {$time <= $last} {
            close $handle
            fail "$path line $number: time $time does not advance"
        }
        set last $time
        for {set index 0} {$index < $columns} {incr index} {
            lset values $index end+1 [expr {double([lindex $fields $index])}]
        }
    }
    close $handle
    if {$number < $first + 2} {
        fail "$path holds no waveform"
    }
    set wave [dict create]
    foreach name $names value $values {
        dict set wave $name $value
    }
    return $wave
}

# Find the rising zero crossings, interpolated
proc size_check::rising_crossings {times values} {
    set crossings {}
    set previous [lindex $values 0]
    set count [llength $values]
    for {set index 1} {$index < $count} {incr index} {
        set value [lindex $values $index]
        if {$previous < 0.0 && $value >= 0.0} {
            set t0 [lindex $times $index-1]
            set t1 [lindex $times $index]
            lappend crossings [expr {$t0 + ($t1 - $t0) * (-$previous) / ($value - $previous)}]
        }
        set previous $value
    }
    return $crossings
}

# Value at time t, interpolated between samples index-1 and index
proc size_check::between {times values index t} {
    set t0 [lindex $times $index-1]
    set t1 [lindex $times $index]
    set v0 [lindex $values $index-1]
    set v1 [lindex $values $index]
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# Measure frequency, swing and mean current over one window
#
# The window runs from start to finish, both zero crossings of a whole number
# of periods. The swing is half the peak-to-peak of the differential voltage
# and the current is its time average.
proc size_check::window_figures {wave start finish count} {
    set times [dict get $wave time]
    set vdiff [dict get $wave vdiff]
    set idd [dict get $wave idd]
    set high -Inf
    set low Inf
    set charge 0.0
    set index [lsearch -sorted -real -bisect $times $start]
    incr index
    set t_prev $start
    set i_prev [between $times $idd $index $start]
    set total [llength $times]
    while {$index < $total && [lindex $times $index] < $finish} {
        set t [lindex $times $index]
        set v [lindex $vdiff $index]
        set i [lindex $idd $index]
        if {$v > $high} { set high $v }
        if {$v < $low} { set low $v }
        set charge [expr {$charge + 0.5 * ($i + $i_prev) * ($t - $t_prev)}]
        set t_prev $t
        set i_prev $i
        incr index
    }
    set i_end [between $times $idd $index $finish]
    set charge [expr {$charge + 0.5 * ($i_end + $i_prev) * ($finish - $t_prev)}]
    return [dict create \
        frequency [expr {$count / ($finish - $start)}] \
        swing [expr {($high - $low) / 2.0}] \
        idd [expr {$charge / ($finish - $start)}]]
}

# Measure a waveform
#
# Takes the last whole periods of v(outp) - v(outn) from its rising zero
# crossings, as many as periods. Fails when the run does not oscillate. Also
# returns the drift from as many periods before, and the time from which
# every period's frequency and swing lie within the settling band of the
# final ones.
proc size_check::measure {wave} {
    variable periods
    variable swing_least
    variable settle_swing
    variable settle_frequency
    foreach name {time vdiff idd} {
        if {![dict exists $wave $name]} {
            fail "the waveform has no $name"
        }
    }
    set times [dict get $wave time]
    set crossings [rising_crossings $times [dict get $wave vdiff]]
    set measured [expr {[llength $crossings] - 1}]
    if {$measured < $periods} {
        fail [format "does not oscillate: %d whole periods in %.1f ns, fewer than %d" \
            [expr {max($measured, 0)}] [expr {1e9 * [lindex $times end]}] $periods]
    }
    set start [lindex $crossings end-$periods]
    set finish [lindex $crossings end]
    set figures [window_figures $wave $start $finish $periods]
    if {[dict get $figures swing] < $swing_least} {
        fail [format "does not oscillate: swing %.4f V over the last %d periods, under %.1f V" \
            [dict get $figures swing] $periods $swing_least]
    }
    dict set figures start $start
    dict set figures finish $finish
    dict set figures periods $measured

    # Compare with as many periods before
    if {$measured >= 2 * $periods} {
        set before [window_figures $wave [lindex $crossings end-[expr {2 * $periods}]] $start $periods]
        dict set figures swing_drift [expr {[dict get $figures swing] / [dict get $before swing] - 1.0}]
        dict set figures frequency_drift [expr {[dict get $figures frequency] / [dict get $before frequency] - 1.0}]
    }

    # Find the settling time, going back from the last period
    set settled $start
    for {set index [expr {[llength $crossings] - 2}]} {$index >= 0} {incr index -1} {
        set one [window_figures $wave [lindex $crossings $index] [lindex $crossings $index+1] 1]
        if {abs([dict get $one swing] / [dict get $figures swing] - 1.0) > $settle_swing
            || abs([dict get $one frequency] / [dict get $figures frequency] - 1.0) > $settle_frequency} {
            break
        }
        set settled [lindex $crossings $index]
    }
    dict set figures settled $settled
    return $figures
}

# Check that the measured window has settled
proc size_check::check_settled {figures} {
    variable periods
    variable swing_drift_most
    variable frequency_drift_most
    if {![dict exists $figures swing_drift]} {
        fail [format "has not settled: %d whole periods, fewer than the %d that the drift check needs" \
            [dict get $figures periods] [expr {2 * $periods}]]
    }
    set swing [dict get $figures swing_drift]
    set frequency [dict get $figures frequency_drift]
    if {abs($swing) >= $swing_drift_most} {
        fail [format "has not settled: the swing moved %+.2f %% from the %d periods before, %.1f %% or more" \
            [expr {100 * $swing}] $periods [expr {100 * $swing_drift_most}]]
    }
    if {abs($frequency) >= $frequency_drift_most} {
        fail [format "has not settled: the frequency moved %+.3f %% from the %d periods before, %.1f %% or more" \
            [expr {100 * $frequency}] $periods [expr {100 * $frequency_drift_most}]]
    }
}

# Mean of each node over one window, trapezoidal
proc size_check::node_means {wave names start finish} {
    set times [dict get $wave time]
    set first [expr {[lsearch -sorted -real -bisect $times $start] + 1}]
    set total [llength $times]
    if {$first < 1 || $first >= $total || $finish <= $start || $finish > [lindex $times end]} {
        fail [format "cannot average the nodes from %.3f ns to %.3f ns" [expr {1e9 * $start}] [expr {1e9 * $finish}]]
    }
    set means [dict create]
    foreach name $names {
        if {![dict exists $wave $name]} {
            fail "the node waveform has no $name"
        }
        set values [dict get $wave $name]
        set index $first
        set t_prev $start
        set v_prev [between $times $values $index $start]
        set area 0.0
        while {$index < $total && [lindex $times $index] < $finish} {
            set t [lindex $times $index]
            set v [lindex $values $index]
            set area [expr {$area + 0.5 * ($v + $v_prev) * ($t - $t_prev)}]
            set t_prev $t
            set v_prev $v
            incr index
        }
        set v_end [between $times $values $index $finish]
        set area [expr {$area + 0.5 * ($v_end + $v_prev) * ($finish - $t_prev)}]
        dict set means $name [expr {$area / ($finish - $start)}]
    }
    return $means
}

# Names of the coupled nodes, their biases and the slow nodes, each once
proc size_check::node_names {coupled {slow {}}} {
    set names {}
    foreach entry $coupled {
        foreach key {node bias} {
            if {[dict get $entry $key] ni $names} {
                lappend names [dict get $entry $key]
            }
        }
    }
    foreach node $slow {
        if {$node ni $names} {
            lappend names $node
        }
    }
    return $names
}

# Measure each coupled node's mean against its bias's over a window
#
# Returns a dict of offsets (node to V), the largest offset of each kind as
# gate_offset and node_offset, each with the node that sets it as
# gate_worst and node_worst, and means (every node's mean).
proc size_check::coupled_offsets {nodes coupled start finish {slow {}}} {
    set means [node_means $nodes [node_names $coupled $slow] $start $finish]
    set result [dict create offsets {} gate_offset 0.0 gate_worst "" node_offset 0.0 node_worst "" means $means]
    foreach entry $coupled {
        set node [dict get $entry node]
        set offset [expr {[dict get $means $node] - [dict get $means [dict get $entry bias]]}]
        dict set result offsets $node $offset
        set kind [expr {[dict get $entry kind] eq "gate" ? "gate" : "node"}]
        if {[dict get $result ${kind}_worst] eq "" || abs($offset) > abs([dict get $result ${kind}_offset])} {
            dict set result ${kind}_offset $offset
            dict set result ${kind}_worst $node
        }
    }
    return $result
}

# Check that each coupled node sits at its bias
#
# A varactor gate may lie less than 20 mV from its bias, and a switch node
# less than 50 mV. Returns the failure line, or nothing when every node
# passes.
proc size_check::coupled_failure {coupled offsets} {
    variable gate_offset_most
    variable node_offset_most
    foreach entry $coupled {
        set node [dict get $entry node]
        if {![dict exists $offsets $node]} {
            fail "coupled node $node has no mean"
        }
        set offset [dict get $offsets $node]
        if {![string is double -strict $offset] || $offset != $offset} {
            fail "coupled node $node has a mean offset of '$offset'"
        }
        if {[dict get $entry kind] eq "gate"} {
            set most $gate_offset_most
            set noun "varactor gate"
        } else {
            set most $node_offset_most
            set noun "switch node"
        }
        if {abs($offset) >= $most} {
            return [format "has not settled: %s %s lies %+.1f mV from its bias %s over the measured periods, %g mV or more" \
                $noun $node [expr {1e3 * $offset}] [dict get $entry bias] [expr {1e3 * $most}]]
        }
    }
    return ""
}

proc size_check::check_coupled {coupled offsets} {
    set failure [coupled_failure $coupled $offsets]
    if {$failure ne ""} {
        fail $failure
    }
}

# Judge one measured run's files
#
# Measures the waveform and takes each coupled node's offset over the
# measured periods. When a node misses its limit and a rerun is left,
# returns a dict of rerun (the offsets) and failure, and otherwise checks
# the nodes and the settling and returns the figures.
proc size_check::judge_files {wave_path node_path coupled names {reruns_left 0}} {
    set measured [measure [read_wave $wave_path]]
    set nodes [read_wave $node_path $names]
    set offsets [coupled_offsets $nodes $coupled [dict get $measured start] [dict get $measured finish]]
    set failure [coupled_failure $coupled [dict get $offsets offsets]]
    if {$failure ne "" && $reruns_left > 0} {
        return [dict create rerun [dict get $offsets offsets] failure $failure]
    }
    if {$failure ne ""} {
        fail $failure
    }
    check_settled $measured
    return [dict merge $measured $offsets]
}

# Compare the simulated frequencies and swings with the predictions
#
# results is a dict of point name to figures, each carrying corner, band,
# end, predicted and swing_predicted. Returns a dict of rows (in the order
# given) and misses, worst first: the points whose frequency lies 2 % or
# more from its prediction or whose swing lies 10 % or more from its own.
proc size_check::compare {results} {
    variable codes
    variable tolerance
    variable swing_tolerance
    set rows {}
    set misses {}
    dict for {name figures} $results {
        foreach key {band end predicted frequency swing_predicted swing idd} {
            if {![dict exists $figures $key] || [dict get $figures $key] eq ""} {
                fail "$name: figure $key is missing"
            }
        }
        foreach key {predicted frequency swing_predicted swing idd} {
            if {![string is double -strict [dict get $figures $key]]
                || [dict get $figures $key] != [dict get $figures $key]
                || abs([dict get $figures $key]) == Inf} {
                fail "$name: figure $key is not a number: '[dict get $figures $key]'"
            }
        }
        set band [dict get $figures band]
        set corner [expr {[dict exists $figures corner] ? [dict get $figures corner] : "tt"}]
        set predicted [dict get $figures predicted]
        if {$predicted <= 0} {
            fail "$name: predicted frequency $predicted is not positive"
        }
        set swing_predicted [dict get $figures swing_predicted]
        if {$swing_predicted <= 0} {
            fail "$name: predicted swing $swing_predicted is not positive"
        }
        set difference [expr {[dict get $figures frequency] / $predicted - 1.0}]
        set swing_difference [expr {[dict get $figures swing] / $swing_predicted - 1.0}]
        set frequency_within [expr {abs($difference) < $tolerance}]
        set swing_within [expr {abs($swing_difference) < $swing_tolerance}]
        set row [dict create name $name corner $corner band $band code [dict get $codes $band] end [dict get $figures end] \
            predicted $predicted frequency [dict get $figures frequency] difference $difference \
            swing_predicted $swing_predicted swing [dict get $figures swing] swing_difference $swing_difference \
            idd [dict get $figures idd] frequency_within $frequency_within swing_within $swing_within \
            within [expr {$frequency_within && $swing_within}]]
        foreach key {gate_offset node_offset} {
            if {[dict exists $figures $key]} {
                dict set row $key [dict get $figures $key]
            }
        }
        lappend rows $row
        if {![dict get $row within]} {
            lappend misses $row
        }
    }
    set misses [lsort -command [list apply {{a b} {
        set da [expr {max(abs([dict get $a difference]) / $::size_check::tolerance,
            abs([dict get $a swing_difference]) / $::size_check::swing_tolerance)}]
        set db [expr {max(abs([dict get $b difference]) / $::size_check::tolerance,
            abs([dict get $b swing_difference]) / $::size_check::swing_tolerance)}]
        expr {$da > $db ? -1 : ($da < $db ? 1 : 0)}
    }}] $misses]
    return [dict create rows $rows misses $misses]
}

# Read the listed misses of this check
#
# A line "size_check:POINT reason" of the known-misses file lists one point.
# A listed point that misses is reported without failing the check.
proc size_check::listed_misses {path} {
    if {$path eq ""} {
        return {}
    }
    if {![file readable $path]} {
        fail "cannot read the known misses $path"
    }
    set listed [dict create]
    foreach line [split [read_text $path] \n] {
        if {[regexp {^size_check:(\S+)\s+(\S.*)$} $line -> name reason]} {
            if {![is_point_name $name]} {
                fail "$path lists size_check:$name, which is not a point (known: [join [run_names] {, }], and CORNER_bN_END at a binding corner)"
            }
            dict set listed $name $reason
        } elseif {[regexp {^size_check:} $line]} {
            fail "$path: '$line' gives no reason"
        }
    }
    return $listed
}

# Describe one point that missed
proc size_check::miss_row {row} {
    set what {}
    if {![dict get $row frequency_within]} {
        lappend what [format "%.1f MHz against %.1f MHz predicted, %+.2f %%" \
            [expr {1e-6 * [dict get $row frequency]}] [expr {1e-6 * [dict get $row predicted]}] \
            [expr {100 * [dict get $row difference]}]]
    }
    if {![dict get $row swing_within]} {
        lappend what [format "swing %.3f V against %.3f V predicted, %+.1f %%" \
            [dict get $row swing] [dict get $row swing_predicted] [expr {100 * [dict get $row swing_difference]}]]
    }
    return [format "%s (%s, band %d %s, code %s) %s" [dict get $row name] [dict get $row corner] \
        [dict get $row band] [dict get $row end] [dict get $row code] [join $what { and }]]
}

# Describe the points that missed, for the failure line
proc size_check::miss_text {misses} {
    variable tolerance
    variable swing_tolerance
    set parts [lmap row $misses {miss_row $row}]
    return [format "%d of the points lie outside %g %% in frequency or %g %% in swing: %s" [llength $misses] \
        [expr {100 * $tolerance}] [expr {100 * $swing_tolerance}] [join $parts {; }]]
}

# Format the progress line of one point
proc size_check::summary_line {name figures} {
    return [format "%s: %.1f MHz against %.1f MHz predicted (%+.2f %%), swing %.3f V against %.3f V (%+.1f %%), Idd %.3f mA, settled by %.1f ns, %d rerun%s, gates %+.1f mV and switch nodes %+.1f mV from their bias at worst" \
        $name [expr {1e-6 * [dict get $figures frequency]}] [expr {1e-6 * [dict get $figures predicted]}] \
        [expr {100 * ([dict get $figures frequency] / [dict get $figures predicted] - 1.0)}] \
        [dict get $figures swing] [dict get $figures swing_predicted] \
        [expr {100 * ([dict get $figures swing] / [dict get $figures swing_predicted] - 1.0)}] \
        [expr {1e3 * [dict get $figures idd]}] [expr {1e9 * [dict get $figures settled]}] \
        [dict get $figures reruns] [expr {[dict get $figures reruns] == 1 ? "" : "s"}] \
        [expr {1e3 * [dict get $figures gate_offset]}] [expr {1e3 * [dict get $figures node_offset]}]]
}

# Write the table of results and settling
proc size_check::table_text {comparison results command sizes conditions skipped seconds} {
    variable root
    variable tolerance
    variable swing_tolerance
    variable step
    variable probe_lead
    variable probe_periods
    variable lead
    variable periods
    variable reruns_most
    variable slow_nodes
    variable swing_drift_most
    variable frequency_drift_most
    variable settle_swing
    variable settle_frequency
    variable gate_offset_most
    variable node_offset_most
    if {[string first $root/ $sizes] == 0} {
        set sizes [string range $sizes [string length $root/] end]
    }
    set percent [format %g [expr {100 * $tolerance}]]
    set swing_percent [format %g [expr {100 * $swing_tolerance}]]
    set text "# lo4band oscillation check\n\n"
    append text "Made by `$command` from the cells, ladder model and predictions in `$sizes`, in [format %.1f $seconds] s.\n"
    append text [format "Each point is the schematic netlist at its corner, 1.8 V, at a %g ps step. An op run writes the operating point, and the same with vtune %g mV higher for the varactors' capacitance. Every transient starts with uic at a rising zero crossing of v(outp) - v(outn): each node at its operating point, outp and outn at their mean, every inductor of the spiral ladder at the predicted swing over 2 pi f L of the ladder, and every node behind a MIM on the tank at its bias. A probe of %g periods gives each such node's mean over its last %d periods, and that of the slow node%s %s. The measured run, %g periods long, starts each such node that much the other way, with the charge that its capacitors hold at the operating point for the shift. A slow node's bias is its operating point. While a varactor gate or a switch node misses its limit, the run is repeated with the last offset taken off, at most %d times.\n" \
        [expr {1e12 * $step}] [format %g [expr {1e3 * $::size_check::vtune_step}]] [expr {$probe_lead + $probe_periods}] $probe_periods \
        [expr {[llength $slow_nodes] == 1 ? "" : "s"}] [join $slow_nodes {, }] [expr {$lead + 2 * $periods}] $reruns_most]
    append text [format "End lo runs at vtune_lo = %g V with no load, and end hi at vtune_hi = %g V with %g fF on each output.\n" \
        [dict get $conditions vtune_lo] [dict get $conditions vtune_hi] [expr {1e15 * [dict get $conditions load]}]]
    append text "Frequency, swing and Idd come from the last $periods whole periods of v(outp) - v(outn). The swing is half the differential peak-to-peak, and Idd is the mean supply current over those periods. The frequency must lie within $percent % of the prediction and the swing within $swing_percent % of its own.\n"
    if {$skipped ne ""} {
        append text "\n$skipped\n"
    }
    append text "\n"
    set header [list point corner band code end "predicted (MHz)" "simulated (MHz)" "difference (%)" "predicted swing (V)" "swing (V)" "swing difference (%)" "Idd (mA)" "gate mean (mV)" "switch-node mean (mV)" "within"]
    append text "| [join $header { | }] |\n"
    append text "|[string repeat {---|} [llength $header]]\n"
    foreach row [dict get $comparison rows] {
        set f [dict get $results [dict get $row name]]
        set cells [list [dict get $row name] [dict get $row corner] [dict get $row band] [dict get $row code] [dict get $row end] \
            [format %.1f [expr {1e-6 * [dict get $row predicted]}]] \
            [format %.1f [expr {1e-6 * [dict get $row frequency]}]] \
            [format %+.2f [expr {100 * [dict get $row difference]}]] \
            [format %.3f [dict get $row swing_predicted]] \
            [format %.3f [dict get $row swing]] \
            [format %+.1f [expr {100 * [dict get $row swing_difference]}]] \
            [format %.3f [expr {1e3 * [dict get $row idd]}]] \
            [format %+.1f [expr {1e3 * [dict get $f gate_offset]}]] \
            [format %+.1f [expr {1e3 * [dict get $f node_offset]}]] \
            [expr {[dict get $row within] ? "yes" : "no"}]]
        append text "| [join $cells { | }] |\n"
    }
    append text "\nEach mean is the largest offset of its kind from the node's bias at that point.\n"

    # Settling
    append text "\n## Settling\n\n"
    append text [format "A run has settled when its swing moved less than %g %% and its frequency less than %g %% between the %d periods before the measured ones and the measured ones, and when over the measured periods every varactor gate's mean lies within %g mV of its bias's and every switch node's within %g mV. The settling time is the start of the first period after which every period's swing lies within %g %% and its frequency within %g %% of the measured figures. The probe's offsets are what the operating point's charge leaves.\n\n" \
        [expr {100 * $swing_drift_most}] [expr {100 * $frequency_drift_most}] $periods \
        [expr {1e3 * $gate_offset_most}] [expr {1e3 * $node_offset_most}] \
        [expr {100 * $settle_swing}] [expr {100 * $settle_frequency}]]
    set header {point "start current (mA)" "settled by (ns)" "swing drift (%)" "frequency drift (%)" "periods" "reruns" "probe gate mean (mV)" "probe switch-node mean (mV)" "Vcm at DC (V)" "Idd at DC (mA)"}
    append text "| [join $header { | }] |\n"
    append text "|[string repeat {---|} [llength $header]]\n"
    foreach row [dict get $comparison rows] {
        set f [dict get $results [dict get $row name]]
        set cells [list [dict get $row name] \
            [format %.2f [expr {1e3 * [dict get $f current]}]] \
            [format %.1f [expr {1e9 * [dict get $f settled]}]] \
            [format %+.3f [expr {100 * [dict get $f swing_drift]}]] \
            [format %+.4f [expr {100 * [dict get $f frequency_drift]}]] \
            [dict get $f periods] [dict get $f reruns] \
            [format %+.1f [expr {1e3 * [dict get $f probe_gate_offset]}]] \
            [format %+.1f [expr {1e3 * [dict get $f probe_node_offset]}]] \
            [format %.3f [dict get $f vcm_dc]] \
            [format %.3f [expr {1e3 * [dict get $f idd_dc]}]]]
        append text "| [join $cells { | }] |\n"
    }
    return $text
}

# Start one ngspice run in its own folder
proc size_check::start_run {name dir} {
    variable runs
    set here [pwd]
    cd $dir
    set code [catch {open |[list ngspice -b deck.spice 2>@1] r} channel]
    cd $here
    if {$code} {
        fail "$name: cannot start ngspice: $channel"
    }
    fconfigure $channel -blocking 0
    dict set runs $name channel $channel
    dict set runs $name log ""
    fileevent $channel readable [list size_check::collect $name]
}

proc size_check::collect {name} {
    variable runs
    variable finished
    set channel [dict get $runs $name channel]
    set chunk [read $channel]
    dict set runs $name log "[dict get $runs $name log]$chunk"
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
    lappend finished $name
}

# Check one finished run's log and exit status
proc size_check::check_run {run} {
    parse_log [dict get $run log]
    if {[dict get $run status] ne "0"} {
        fail "ngspice exited with [dict get $run status]"
    }
}

# Judge the op run
#
# Returns the operating point, the stepped one and the coupled nodes with
# their groups.
proc size_check::judge_op {run leaves coupled} {
    variable op_file
    variable stepped_file
    check_run $run
    set op [read_raw [file join [dict get $run dir] $op_file]]
    set stepped [read_raw [file join [dict get $run dir] $stepped_file]]
    foreach name {v(outp) v(outn) i(vdd)} {
        if {![dict exists $op $name]} {
            fail "the operating point has no $name"
        }
    }
    return [dict create op $op stepped $stepped coupling [coupling $leaves $coupled $op] \
        vcm_dc [expr {([dict get $op v(outp)] + [dict get $op v(outn)]) / 2.0}] \
        idd_dc [expr {-[dict get $op i(vdd)]}]]
}

# Judge the probe
#
# Returns the offsets of the coupled nodes and of the slow nodes from their
# operating points over the probe's last periods.
proc size_check::judge_probe {run coupled slow op} {
    variable wave_file
    variable node_file
    variable probe_periods
    check_run $run
    set wave [read_wave [file join [dict get $run dir] $wave_file]]
    set nodes [read_wave [file join [dict get $run dir] $node_file] [concat time [node_names $coupled $slow]]]
    set times [dict get $wave time]
    set crossings [rising_crossings $times [dict get $wave vdiff]]
    if {[llength $crossings] < $probe_periods + 1} {
        fail [format "the probe does not oscillate: %d whole periods in %.1f ns, fewer than %d" \
            [expr {max([llength $crossings] - 1, 0)}] [expr {1e9 * [lindex $times end]}] $probe_periods]
    }
    set offsets [coupled_offsets $nodes $coupled [lindex $crossings end-$probe_periods] [lindex $crossings end] $slow]
    set slow_offsets [dict create]
    foreach node $slow {
        dict set slow_offsets $node [expr {[dict get $offsets means $node] - [dict get $op v($node)]}]
    }
    return [dict merge $offsets [dict create slow_offsets $slow_offsets]]
}

# Judge one measured run
proc size_check::judge_measure {run coupled reruns_left} {
    variable wave_file
    variable node_file
    variable slow_nodes
    check_run $run
    set dir [dict get $run dir]
    return [judge_files [file join $dir $wave_file] [file join $dir $node_file] $coupled \
        [concat time [node_names $coupled $slow_nodes]] $reruns_left]
}

# Write one run's folder and deck
proc size_check::prepare {point stage conditions netlist_path dir {start {}} {nodes {}}} {
    variable wave_file
    variable node_file
    variable op_file
    variable stepped_file
    file delete -force $dir
    file mkdir $dir
    write_file [file join $dir .spiceinit] "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
    write_file [file join $dir deck.spice] [deck_text $point $stage $conditions $netlist_path $start $nodes]
}

proc size_check::main {argv} {
    variable runs [dict create]
    variable finished {}
    variable max_jobs
    variable ladder
    variable slow_nodes
    variable reruns_most
    variable tolerance
    variable swing_tolerance
    variable wave_file

    set options [parse_args $argv]
    set sizes [dict get $options sizes]
    set out [dict get $options out]

    # Check the tools and the kit
    if {[auto_execok ngspice] eq ""} {
        fail "ngspice is not on PATH"
    }
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        fail "PDK_ROOT is not set"
    }
    set lib [file join $::env(PDK_ROOT) sky130A libs.tech ngspice sky130.lib.spice]
    if {![file readable $lib]} {
        fail "cannot read the kit's library $lib"
    }

    # Read the inputs whole before writing anything
    set schematic [file join $sizes xschem lo4band.sch]
    set model [file join $sizes $ladder.spice]
    foreach path [list $schematic $model] {
        if {![file isfile $path] || ![file readable $path]} {
            fail "no input $path; run 'decor size vco' first"
        }
    }
    if {![regexp -line "^\\.subckt\\s+$ladder\\s+p\\s+n\\M.*\\mtemp=.*\\mfreq=" [read_text $model]]} {
        fail "$model holds no .subckt $ladder p n with temp= and freq="
    }
    set spiral_model [read_ladder $model $ladder]
    set conditions [read_predicted [file join $sizes predicted.tcl]]
    set points [points $conditions]
    set skipped ""
    if {[llength [dict get $conditions binding]] == 0} {
        set skipped "predicted.tcl has no binding key, so no point at a binding corner was run."
        puts "size_check: $skipped"
    }
    if {[llength [dict get $options only]] > 0} {
        set names [lmap point $points {dict get $point name}]
        foreach name [dict get $options only] {
            if {$name ni $names} {
                fail "-only: '$name' is not a point of these predictions (points: [join $names {, }])"
            }
        }
        set points [lmap point $points {
            expr {[dict get $point name] in [dict get $options only] ? $point : [continue]}
        }]
    }
    foreach point $points {
        model_lines [dict get $point process]
    }
    set misses_path [dict get $options misses]
    set listed [listed_misses $misses_path]

    # Netlist and put the ladder where the netlist includes it
    file mkdir $out
    file delete [file join $out table.md]
    puts "size_check: netlisting $schematic"
    flush stdout
    set netlist_path [netlist $schematic $out]
    set netlist_text [read_text $netlist_path]
    set include [check_netlist $netlist_text]
    set target [file join [file dirname $netlist_path] $include]
    file mkdir [file dirname $target]
    file copy -force $model $target
    puts "size_check: netlist $netlist_path, ladder copied to $target"
    puts [format "size_check: the ladder's series path holds %.4g nH" [expr {1e9 * [dict get $spiral_model inductance]}]]

    # Find the spiral and the nodes behind the tank's MIMs
    set leaves [block_leaves $netlist_text]
    set spiral [spiral_instance $leaves]
    set coupled [coupled_nodes $netlist_text]
    set gates [llength [lsearch -all -index 5 $coupled gate]]
    puts "size_check: [llength $coupled] nodes behind a MIM on the tank, $gates of them varactor gates"

    # Write the op decks
    set queue {}
    set plan [dict create]
    set state [dict create]
    foreach point $points {
        set name [dict get $point name]
        dict set point current [start_current [dict get $point swing_predicted] [dict get $point predicted] \
            [dict get $spiral_model inductance]]
        dict set state $name [dict create point $point reruns 0]
        set dir [file join $out $name op]
        file delete -force [file join $out $name]
        prepare $point op $conditions $netlist_path $dir
        dict set plan $name/op [dict create name $name stage op dir $dir]
        lappend queue $name/op
    }
    puts "size_check: [llength $points] points under $out, each an op run, a probe and a measured run, $max_jobs runs at once"

    # Run the decks, at most max_jobs at once
    # A point's next run goes to the front of the queue once its last one passes.
    set results [dict create]
    set failure ""
    set running 0
    set began [clock milliseconds]
    while {[llength $queue] > 0 || $running > 0} {
        while {$failure eq "" && $running < $max_jobs && [llength $queue] > 0} {
            set queue [lassign $queue job]
            puts "size_check: $job started"
            flush stdout
            set runs [dict merge $runs [dict create $job [dict get $plan $job]]]
            start_run $job [dict get $plan $job dir]
            incr running
        }
        if {$running == 0} {
            break
        }
        vwait ::size_check::finished
        foreach job $finished {
            incr running -1
            set run [dict get $runs $job]
            write_file [file join [dict get $run dir] ngspice.log] [dict get $run log]
            if {$failure ne ""} {
                continue
            }
            set name [dict get $run name]
            set here [dict get $state $name]
            set point [dict get $here point]
            set stage [dict get $run stage]
            if {[catch {
                switch -glob -- $stage {
                    op {
                        set judged [judge_op $run $leaves $coupled]
                        set here [dict merge $here $judged]
                        set next probe
                        set shifts [dict create]
                    }
                    probe {
                        set probe [judge_probe $run [dict get $here coupling] $slow_nodes [dict get $here op]]
                        puts [format "size_check: %s: the probe leaves the gates %+.1f mV and the switch nodes %+.1f mV from their bias at worst" \
                            $job [expr {1e3 * [dict get $probe gate_offset]}] [expr {1e3 * [dict get $probe node_offset]}]]
                        dict set here probe_gate_offset [dict get $probe gate_offset]
                        dict set here probe_node_offset [dict get $probe node_offset]
                        set shifts [dict create]
                        dict for {node offset} [dict get $probe offsets] {
                            dict set shifts $node [expr {-$offset}]
                        }
                        dict for {node offset} [dict get $probe slow_offsets] {
                            dict set shifts $node [expr {-$offset}]
                        }
                        set next measure
                    }
                    default {
                        set left [expr {$reruns_most - [dict get $here reruns]}]
                        set judged [judge_measure $run [dict get $here coupling] $left]
                        if {[dict exists $judged rerun]} {
                            puts "size_check: $job [dict get $judged failure]; rerun with that offset taken off"
                            set shifts [dict get $here shifts]
                            dict for {node offset} [dict get $judged rerun] {
                                dict set shifts $node [expr {[dict get $shifts $node] - $offset}]
                            }
                            dict incr here reruns
                            set next rerun[dict get $here reruns]
                        } else {
                            set next ""
                        }
                    }
                }
            } message]} {
                set failure "$job: $message (see [file join [dict get $run dir] ngspice.log])"
                continue
            }
            if {$next eq ""} {
                set figures [dict merge $judged [dict filter $here key reruns probe_gate_offset probe_node_offset vcm_dc idd_dc] \
                    [dict filter $point key corner band end predicted swing_predicted current]]
                dict set results $name $figures
                dict set state $name $here
                puts "size_check: [summary_line $name $figures]"
                flush stdout
                continue
            }

            # Write the next run from the operating point
            dict set here shifts $shifts
            dict set state $name $here
            set start [start_state [dict get $here op] [dict get $here stepped] $spiral $spiral_model \
                [dict get $point current] [dict get $here coupling] $shifts]
            set dir [file join $out $name $next]
            prepare $point $next $conditions $netlist_path $dir $start [node_names [dict get $here coupling] $slow_nodes]
            dict set plan $name/$next [dict create name $name stage $next dir $dir]
            set queue [linsert $queue 0 $name/$next]
        }
        set finished {}
    }
    if {$failure ne ""} {
        fail $failure
    }
    set seconds [expr {([clock milliseconds] - $began) / 1000.0}]
    puts [format "size_check: %d points in %.1f s" [dict size $results] $seconds]

    # Compare in point order and write the table
    set ordered [dict create]
    foreach point $points {
        dict set ordered [dict get $point name] [dict get $results [dict get $point name]]
    }
    set results $ordered
    set comparison [compare $results]
    set command [join [concat tclsh benches/size_check.tcl $argv] " "]
    write_file [file join $out table.md] [table_text $comparison $results $command $sizes $conditions $skipped $seconds]
    puts "size_check: wrote [file join $out table.md]"

    # Judge the misses against the listed ones
    set unlisted {}
    set missed {}
    foreach row [dict get $comparison misses] {
        set name [dict get $row name]
        lappend missed $name
        if {[dict exists $listed $name]} {
            puts "size_check: listed miss [miss_row $row]"
        } else {
            lappend unlisted $row
        }
    }
    dict for {name reason} $listed {
        if {[dict exists $results $name] && $name ni $missed} {
            puts "size_check: $name is listed as a miss in $misses_path and now passes; drop its line"
        }
    }
    if {[llength $unlisted] > 0} {
        fail [miss_text $unlisted]
    }
    if {[llength $missed] == 0} {
        puts [format "size_check: every point lies within %g %% of its predicted frequency and %g %% of its predicted swing" \
            [expr {100 * $tolerance}] [expr {100 * $swing_tolerance}]]
    }
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {size_check::main $argv} message]} {
        puts stderr "size_check: FAIL $message"
        exit 1
    }
    exit 0
}
