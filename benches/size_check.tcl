# lo4band oscillation check

package require Tcl 8.6

namespace eval size_check {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cell lo4band
    variable ladder lo4band_spiral_ladder
    variable iref 100e-6
    variable vdd 1.8
    variable temp 27
    variable process tt
    variable max_jobs 2

    # Bands and their codes (b1 b0), lowest band first
    variable codes {1 11 2 10 3 01 4 00}
    variable ends {lo hi}

    # Transient
    # A 5 ps step moves the frequency by about 7 MHz, so the step stays at 2 ps.
    variable step 2e-12
    variable stop 10e-9

    # Differential impulse after the operating point
    # Its charge is the predicted tank capacitance times the predicted swing,
    # so the tank starts near its final amplitude. 20 ps is 3 % to 5 % of a
    # period in the plan's bands.
    variable impulse_delay 10e-12
    variable impulse_edge 2e-12
    variable impulse_width 20e-12

    # Probe of the coupled nodes
    # A short run from the same start gives each coupled node's mean in
    # oscillation. The measured run then starts each node that much the other
    # way, so that its mean lands on its bias.
    variable probe_stop 4e-9
    variable probe_periods 3

    # Nodes that settle slowly through a device rather than a resistor
    # The tail mirror's gate settles through its diode in about 8 ns after
    # the tail's step at the start couples onto it, and left alone it drifted
    # band 3's frequency at vtune_hi by 0.1 % over a 10 ns run. Its own
    # operating point is its bias.
    variable slow_nodes {ibias}

    # Measurement and limits
    variable periods 5
    variable swing_least 0.1
    variable tolerance 0.03

    # Coupled nodes' means against their bias over the measured periods
    variable gate_offset_most 0.020
    variable node_offset_most 0.050

    # Largest predicted capacitance that can be in farads
    variable capacitance_most 100e-12

    # Settling limits between the last five periods and the five before them
    variable swing_drift_most 0.01
    variable frequency_drift_most 0.001

    # Band of the settled figures, for the settling time
    variable settle_swing 0.01
    variable settle_frequency 0.001

    # Figures that every probe run must print, and the columns of a waveform
    variable raw_figures {vcm_dc vdiff_dc idd_dc}
    variable wave_columns {time vdiff idd}
    variable wave_file wave.data
    variable node_file nodes.data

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
    }
}

# Take the kit's model section from DECOR
lappend auto_path [file join $size_check::root lib]
package require decor

proc size_check::fail {message} {
    return -code error -errorcode {SIZE_CHECK FAIL} $message
}

proc size_check::usage {} {
    return "usage: tclsh benches/size_check.tcl ?-sizes DIR? ?-out DIR? ?-misses FILE? ?-only BAND_END\[,BAND_END\]?"
}

# Names of the eight runs, as b1_lo, b1_hi ... b4_hi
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

# Read the command line
proc size_check::parse_args {argv} {
    variable root
    set options [dict create \
        sizes [file join $root build lo4band] \
        out [file join $root build size_check] \
        misses "" \
        only [run_names]]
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
                    if {$name ni [run_names]} {
                        fail "-only: '$name' is not a run (known: [join [run_names] {, }])"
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
# load, predicted, swing and capacitance. The last three are dicts of band to
# {code lo hi}: the frequency in Hz, the differential peak swing in V and the
# differential tank capacitance in F, load included at vtune_hi.
proc size_check::read_predicted {path} {
    variable vdd
    variable process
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
    set keys {corner vtune_lo vtune_hi load predicted swing capacitance}
    set others {off_bank}
    set values [dict create]
    foreach {line command} $commands {
        if {[regexp {[\[\$\\;]} $command]} {
            fail "$path line $line holds a substitution or a second command; the file holds set lines only"
        }
        if {[catch {llength $command} words] || $words != 3 || [lindex $command 0] ne "set"} {
            fail "$path line $line is not a 'set name value' line"
        }
        set name [lindex $command 1]
        if {$name ni $keys && $name ni $others} {
            fail "$path line $line sets an unknown key '$name' (known: [join [concat $keys $others] {, }])"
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
    if {[dict get $values corner] ne $process} {
        fail "$path: the predictions are for corner '[dict get $values corner]', and this check runs $process"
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
    dict set values predicted [band_table $path predicted [dict get $values predicted] \
        {band code f_lo f_hi} frequency Hz]
    set most [expr {2.0 * $vdd}]
    dict set values swing [band_table $path swing [dict get $values swing] \
        {band code swing_lo swing_hi} swing V $most "twice the $vdd V supply; give it in volts"]
    dict set values capacitance [band_table $path capacitance [dict get $values capacitance] \
        {band code c_lo c_hi} capacitance F $capacitance_most "[format %g [expr {1e12 * $capacitance_most}]] pF; give it in farads"]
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
            if {![is_number $number] || $number <= 0} {
                fail "$path: band $band $quantity '$number' is not a positive number in $unit"
            }
            if {$most ne "" && $number > $most} {
                fail "$path: band $band $quantity $number $unit lies above $reason"
            }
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

# Find the nodes that sit behind a capacitor on the tank
#
# Each is one end of a MIM whose other end is outp or outn, and it is biased
# through a chain of resistors. Returns a list of dicts of node, bias (the
# node at the chain's far end, where something other than the chain's
# resistors connects) and kind (gate when a varactor's terminal is on the
# node, node otherwise), in the names of an instance X1 in the deck.
proc size_check::coupled_nodes {text} {
    variable cell
    set subcircuits [subcircuits $text]
    if {![dict exists $subcircuits $cell]} {
        fail "the netlist holds no .subckt $cell"
    }
    set tank {outp outn}
    set leaves [flatten $subcircuits $cell x1. {vdd 0 ibias vtune b0 b1 outp outn}]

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
        set kind [expr {[dict exists $varactors $node] ? "gate" : "node"}]
        lappend result [dict create node $node bias $bias kind $kind]
    }
    return $result
}

# Take the kit's section for this corner as include lines
#
# A .lib line naming sky130.lib.spice costs about 13 s a run, against about
# 2 s for the section's own includes, and gives the same operating point.
proc size_check::model_lines {} {
    variable process
    variable models
    if {![info exists models]} {
        if {[catch {::decor::devices::section_lines $process} lines]} {
            fail [regsub {^decor: } $lines {}]
        }
        set models $lines
    }
    return $models
}

# Charge and current of the start impulse
#
# The charge is the predicted differential capacitance times the predicted
# differential peak swing at the run's point.
proc size_check::impulse {run conditions} {
    variable impulse_width
    set band [dict get $run band]
    set index [expr {[dict get $run end] eq "lo" ? 1 : 2}]
    set swing [lindex [dict get $conditions swing $band] $index]
    set capacitance [lindex [dict get $conditions capacitance $band] $index]
    set charge [expr {$capacitance * $swing}]
    return [dict create swing $swing capacitance $capacitance charge $charge \
        current [expr {$charge / $impulse_width}]]
}

# Write one run's deck
#
# run holds band, end and predicted, and may hold stage (probe or measure,
# measure when absent), nodes (further nodes to write into the node file) and
# initial (a dict of node to the voltage that the operating point holds it
# at, written as .ic).
proc size_check::deck_text {run conditions netlist_path} {
    variable temp
    variable vdd
    variable iref
    variable codes
    variable step
    variable stop
    variable probe_stop
    variable impulse_delay
    variable impulse_edge
    variable impulse_width
    variable wave_file
    variable node_file
    set band [dict get $run band]
    set end [dict get $run end]
    set code [dict get $codes $band]
    set vtune [dict get $conditions vtune_$end]
    set stage [expr {[dict exists $run stage] ? [dict get $run stage] : "measure"}]
    set nodes [expr {[dict exists $run nodes] ? [dict get $run nodes] : {}}]
    set initial [expr {[dict exists $run initial] ? [dict get $run initial] : {}}]
    set impulse [impulse $run $conditions]

    set text "* lo4band oscillation check, band $band (code $code) at vtune_$end, $stage run\n"
    append text "[join [model_lines] \n]\n"
    append text ".temp $temp\n"
    append text ".include $netlist_path\n"
    append text ".param spiral_temp=$temp spiral_freq=[dict get $run predicted]\n"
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
    append text [format "\n* differential impulse into outp, %.4g pC for %g V across %.4g pF\n" \
        [expr {1e12 * [dict get $impulse charge]}] [dict get $impulse swing] [expr {1e12 * [dict get $impulse capacitance]}]]
    append text [format "Iimpulse outn outp DC 0 PULSE(0 %.6g %g %g %g %g 1)\n" \
        [dict get $impulse current] $impulse_delay $impulse_edge $impulse_edge [expr {$impulse_width - $impulse_edge}]]
    if {[dict size $initial] > 0} {
        append text "\n* coupled nodes held at the operating point, then released\n"
        dict for {node value} $initial {
            append text [format ".ic v(%s)=%.6f\n" $node $value]
        }
    }
    append text "\nX1 vdd 0 ibias vtune b0 b1 outp outn lo4band\n"
    append text "\n.control\n"
    append text "set num_threads=1\n"

    # Print the operating point in the probe only
    # With .ic lines in the deck, ngspice's op command stepped a varactor's
    # B-source out of the range of cosh in band 3 at vtune_hi, and printed an
    # error before gmin stepping recovered. The transient's own operating
    # point converged there without one.
    if {$stage eq "probe"} {
        append text "op\n"
        foreach {name expression} {
            vcm_dc {(v(outp)+v(outn))/2}
            vdiff_dc {v(outp)-v(outn)}
            idd_dc {-i(Vdd)}
        } {
            append text "let $name = $expression\n"
            append text "echo \"FIG $name \$&$name\"\n"
        }
    }
    append text "save outp outn vdd#branch [join $nodes { }]\n"
    if {$stage eq "probe"} {
        append text "tran $step $probe_stop 0 $step\n"
    } else {
        append text "tran $step $stop 0 $step\n"
    }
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
# Fails on any line that means the run is not to be trusted, and on a missing
# figure of those required, the operating-point figures unless given.
proc size_check::parse_log {text {required default}} {
    variable raw_figures
    variable error_patterns
    if {$required eq "default"} {
        set required $raw_figures
    }
    foreach line [split $text \n] {
        foreach pattern $error_patterns {
            if {[regexp $pattern $line]} {
                fail "ngspice: [string trim $line]"
            }
        }
    }
    set figures [dict create]
    foreach line [split $text \n] {
        if {![regexp {^FIG\s+(\S+)(?:\s+(.*))?$} $line -> name value]} {
            continue
        }
        set value [string trim $value]
        if {![is_number $value]} {
            fail "figure $name is not a number: '$value'"
        }
        dict set figures $name $value
    }
    foreach name $required {
        if {![dict exists $figures $name]} {
            fail "figure $name is missing from the ngspice output"
        }
    }
    return $figures
}

# Read a waveform that ngspice's wrdata wrote
#
# The file has a header of the vector names and then one row per time point,
# with wr_singlescale set so that time is written once. Returns a dict of
# column name to list of values. The columns are time, vdiff and idd unless
# given.
proc size_check::read_wave {path {names ""}} {
    variable wave_columns
    if {$names eq ""} {
        set names $wave_columns
    }
    if {![file isfile $path]} {
        fail "no waveform $path"
    }
    set handle [open $path r]
    set header [string trim [gets $handle]]
    if {[regexp -all -inline {\S+} $header] ne $names} {
        close $handle
        fail "$path: header '$header' is not '[join $names { }]'"
    }
    set columns [llength $names]
    set values [lrepeat $columns {}]
    set number 1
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
    if {$number < 3} {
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
# Takes the last five whole periods of v(outp) - v(outn) from its rising zero
# crossings. Fails when the run does not oscillate. Also returns the drift
# from the five periods before, and the time from which every period's
# frequency and swing lie within the settling band of the final ones.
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

    # Compare with the five periods before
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

# Measure a probe run and set the coupled nodes' start
#
# Takes each node's and its bias's means over the probe's last whole periods.
# Returns a dict of node to the voltage that the measured run holds it at
# during its operating point: its own operating point moved by its offset
# from its bias, the other way. A slow node is its own bias at its operating
# point. Each bias is held at its operating point.
proc size_check::correction {wave nodes coupled {slow {}}} {
    variable probe_periods
    set times [dict get $wave time]
    set crossings [rising_crossings $times [dict get $wave vdiff]]
    if {[llength $crossings] < $probe_periods + 1} {
        fail [format "the probe does not oscillate: %d whole periods in %.1f ns, fewer than %d" \
            [expr {max([llength $crossings] - 1, 0)}] [expr {1e9 * [lindex $times end]}] $probe_periods]
    }
    set names [node_names $coupled $slow]
    set means [node_means $nodes $names [lindex $crossings end-$probe_periods] [lindex $crossings end]]
    set initial [dict create]
    foreach entry $coupled {
        set node [dict get $entry node]
        set bias [dict get $entry bias]
        set start [lindex [dict get $nodes $node] 0]
        dict set initial $node [expr {$start + [dict get $means $bias] - [dict get $means $node]}]
    }
    foreach node $slow {
        set start [lindex [dict get $nodes $node] 0]
        dict set initial $node [expr {2.0 * $start - [dict get $means $node]}]
    }
    foreach entry $coupled {
        set bias [dict get $entry bias]
        if {![dict exists $initial $bias]} {
            dict set initial $bias [lindex [dict get $nodes $bias] 0]
        }
    }
    return $initial
}

# Measure each coupled node's mean against its bias's over the measured periods
#
# Returns a dict of node to offset in V, and the largest offsets by kind as
# gate_offset and node_offset, each with the node that sets it.
proc size_check::coupled_offsets {nodes coupled start finish} {
    set means [node_means $nodes [node_names $coupled] $start $finish]
    set result [dict create offsets {} gate_offset 0.0 gate_worst "" node_offset 0.0 node_worst ""]
    foreach entry $coupled {
        set node [dict get $entry node]
        set offset [expr {[dict get $means $node] - [dict get $means [dict get $entry bias]]}]
        dict set result offsets $node $offset
        set kind [dict get $entry kind]
        if {[dict get $result ${kind}_worst] eq "" || abs($offset) > abs([dict get $result ${kind}_offset])} {
            dict set result ${kind}_offset $offset
            dict set result ${kind}_worst $node
        }
    }
    return $result
}

# Check that each coupled node sits at its bias
#
# A varactor gate may lie less than 20 mV from its bias, and any other node
# behind a MIM less than 50 mV.
proc size_check::check_coupled {coupled offsets} {
    variable gate_offset_most
    variable node_offset_most
    foreach entry $coupled {
        set node [dict get $entry node]
        if {![dict exists $offsets $node]} {
            fail "coupled node $node has no mean"
        }
        set offset [dict get $offsets $node]
        if {[dict get $entry kind] eq "gate"} {
            set most $gate_offset_most
            set noun "varactor gate"
        } else {
            set most $node_offset_most
            set noun "coupled node"
        }
        if {abs($offset) >= $most} {
            fail [format "has not settled: %s %s lies %+.1f mV from its bias %s over the measured periods, %g mV or more" \
                $noun $node [expr {1e3 * $offset}] [dict get $entry bias] [expr {1e3 * $most}]]
        }
    }
}

# Compare the simulated frequencies and swings with the predictions
#
# results is a dict of run name to figures, each run carrying band, end,
# predicted and swing_predicted. Returns a dict of rows (in the order given)
# and misses, the runs whose frequency lies 3 % or more from the prediction,
# worst first. The swing's difference is reported and judges nothing.
proc size_check::compare {results} {
    variable codes
    variable tolerance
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
        set predicted [dict get $figures predicted]
        if {$predicted <= 0} {
            fail "$name: predicted frequency $predicted is not positive"
        }
        set swing_predicted [dict get $figures swing_predicted]
        if {$swing_predicted <= 0} {
            fail "$name: predicted swing $swing_predicted is not positive"
        }
        set difference [expr {[dict get $figures frequency] / $predicted - 1.0}]
        set within [expr {abs($difference) < $tolerance}]
        set row [dict create name $name band $band code [dict get $codes $band] end [dict get $figures end] \
            predicted $predicted frequency [dict get $figures frequency] difference $difference \
            swing_predicted $swing_predicted swing [dict get $figures swing] \
            swing_difference [expr {[dict get $figures swing] / $swing_predicted - 1.0}] \
            idd [dict get $figures idd] within $within]
        lappend rows $row
        if {!$within} {
            lappend misses $row
        }
    }
    set misses [lsort -command [list apply {{a b} {
        set da [expr {abs([dict get $a difference])}]
        set db [expr {abs([dict get $b difference])}]
        expr {$da > $db ? -1 : ($da < $db ? 1 : 0)}
    }}] $misses]
    return [dict create rows $rows misses $misses]
}

# Read the listed misses of this check
#
# A line "size_check:RUN reason" of the known-misses file lists one run. A
# listed run that misses is reported without failing the check.
proc size_check::listed_misses {path} {
    if {$path eq ""} {
        return {}
    }
    if {![file readable $path]} {
        fail "cannot read the known misses $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set listed [dict create]
    foreach line [split $text \n] {
        if {[regexp {^size_check:(\S+)\s+(\S.*)$} $line -> name reason]} {
            if {$name ni [run_names]} {
                fail "$path lists size_check:$name, which is not a run (known: [join [run_names] {, }])"
            }
            dict set listed $name $reason
        }
    }
    return $listed
}

# Describe the runs that missed, for the failure line
proc size_check::miss_text {misses} {
    variable tolerance
    set parts {}
    foreach row $misses {
        lappend parts [format "band %d %s (code %s) at %.1f MHz against %.1f MHz predicted, %+.2f %%" \
            [dict get $row band] [dict get $row end] [dict get $row code] \
            [expr {1e-6 * [dict get $row frequency]}] [expr {1e-6 * [dict get $row predicted]}] \
            [expr {100 * [dict get $row difference]}]]
    }
    return "[llength $misses] of the simulated frequencies lie [format %g [expr {100 * $tolerance}]] % or more from the prediction: [join $parts {; }]"
}

# Format the progress line of one run
proc size_check::summary_line {name figures} {
    return [format "%s: %.1f MHz against %.1f MHz predicted (%+.2f %%), swing %.3f V against %.3f V (%+.1f %%), Idd %.3f mA, settled by %.1f ns, swing drift %+.2f %%, gates %+.1f mV and other coupled nodes %+.1f mV from their bias at worst" \
        $name [expr {1e-6 * [dict get $figures frequency]}] [expr {1e-6 * [dict get $figures predicted]}] \
        [expr {100 * ([dict get $figures frequency] / [dict get $figures predicted] - 1.0)}] \
        [dict get $figures swing] [dict get $figures swing_predicted] \
        [expr {100 * ([dict get $figures swing] / [dict get $figures swing_predicted] - 1.0)}] \
        [expr {1e3 * [dict get $figures idd]}] \
        [expr {1e9 * [dict get $figures settled]}] [expr {100 * [dict get $figures swing_drift]}] \
        [expr {1e3 * [dict get $figures gate_offset]}] [expr {1e3 * [dict get $figures node_offset]}]]
}

# Write the table of results and settling
proc size_check::table_text {comparison results command sizes conditions} {
    variable root
    variable tolerance
    variable step
    variable stop
    variable probe_stop
    variable probe_periods
    variable slow_nodes
    variable periods
    variable impulse_width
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
    set text "# lo4band oscillation check\n\n"
    append text "Made by `$command` from the cells, ladder model and predictions in `$sizes`.\n"
    append text [format "Each point is the schematic netlist at tt and 27 C, run twice at a %g ps step. Both runs start from the operating point with a %g ps differential current impulse whose charge is the predicted tank capacitance times the predicted swing. A %g ns probe run gives each node behind a MIM on the tank, and the slow node%s %s, its mean over its last %d periods. The measured run, %g ns long, holds each such node during its operating point at its operating-point voltage moved by that mean's offset from its bias, the other way, and holds each bias at its operating point. A slow node is its own bias.\n" \
        [expr {1e12 * $step}] [expr {1e12 * $impulse_width}] [expr {1e9 * $probe_stop}] \
        [expr {[llength $slow_nodes] == 1 ? "" : "s"}] [join $slow_nodes {, }] $probe_periods [expr {1e9 * $stop}]]
    append text [format "End lo runs at vtune_lo = %g V with no load, and end hi at vtune_hi = %g V with %g fF on each output.\n" \
        [dict get $conditions vtune_lo] [dict get $conditions vtune_hi] [expr {1e15 * [dict get $conditions load]}]]
    append text "Frequency, swing and Idd come from the last $periods whole periods of v(outp) - v(outn). The swing is half the differential peak-to-peak, and Idd is the mean supply current over those periods. The frequency must lie within $percent % of the prediction. The swing's difference is reported and judges nothing.\n\n"
    set header [list band code end "predicted (MHz)" "simulated (MHz)" "difference (%)" "predicted swing (V)" "swing (V)" "swing difference (%)" "Idd (mA)" "within $percent %"]
    append text "| [join $header { | }] |\n"
    append text "|[string repeat {---|} [llength $header]]\n"
    foreach row [dict get $comparison rows] {
        set cells [list [dict get $row band] [dict get $row code] [dict get $row end] \
            [format %.1f [expr {1e-6 * [dict get $row predicted]}]] \
            [format %.1f [expr {1e-6 * [dict get $row frequency]}]] \
            [format %+.2f [expr {100 * [dict get $row difference]}]] \
            [format %.3f [dict get $row swing_predicted]] \
            [format %.3f [dict get $row swing]] \
            [format %+.1f [expr {100 * [dict get $row swing_difference]}]] \
            [format %.3f [expr {1e3 * [dict get $row idd]}]] \
            [expr {[dict get $row within] ? "yes" : "no"}]]
        append text "| [join $cells { | }] |\n"
    }

    # Settling
    append text "\n## Settling\n\n"
    append text [format "A run has settled when its swing moved less than %g %% and its frequency less than %g %% between the %d periods before the measured ones and the measured ones, and when over the measured periods every varactor gate's mean lies within %g mV of its bias's and every other node behind a MIM within %g mV. The settling time is the start of the first period after which every period's swing lies within %g %% and its frequency within %g %% of the measured figures. The probe's offsets are what a start that keeps the operating point's charge leaves.\n\n" \
        [expr {100 * $swing_drift_most}] [expr {100 * $frequency_drift_most}] $periods \
        [expr {1e3 * $gate_offset_most}] [expr {1e3 * $node_offset_most}] \
        [expr {100 * $settle_swing}] [expr {100 * $settle_frequency}]]
    set header {band end "settled by (ns)" "swing drift (%)" "frequency drift (%)" "periods" "gate offset (mV)" "node offset (mV)" "probe gate offset (mV)" "probe node offset (mV)" "Vcm at DC (V)" "Idd at DC (mA)"}
    append text "| [join $header { | }] |\n"
    append text "|[string repeat {---|} [llength $header]]\n"
    foreach row [dict get $comparison rows] {
        set f [dict get $results [dict get $row name]]
        set cells [list [dict get $row band] [dict get $row end] \
            [format %.1f [expr {1e9 * [dict get $f settled]}]] \
            [format %+.3f [expr {100 * [dict get $f swing_drift]}]] \
            [format %+.4f [expr {100 * [dict get $f frequency_drift]}]] \
            [dict get $f periods] \
            [format %+.1f [expr {1e3 * [dict get $f gate_offset]}]] \
            [format %+.1f [expr {1e3 * [dict get $f node_offset]}]] \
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

# Judge one finished probe run
#
# Returns the .ic voltages of the measured run and the offsets that the
# probe's start left on the coupled nodes.
proc size_check::judge_probe {run} {
    variable wave_file
    variable node_file
    variable probe_periods
    set figures [parse_log [dict get $run log]]
    if {[dict get $run status] ne "0"} {
        fail "ngspice exited with [dict get $run status]"
    }
    set coupled [dict get $run coupled]
    set wave [read_wave [file join [dict get $run dir] $wave_file]]
    set nodes [read_wave [file join [dict get $run dir] $node_file] [concat time [dict get $run nodes]]]
    set initial [correction $wave $nodes $coupled [dict get $run slow]]
    set crossings [rising_crossings [dict get $wave time] [dict get $wave vdiff]]
    set offsets [coupled_offsets $nodes $coupled [lindex $crossings end-$probe_periods] [lindex $crossings end]]
    return [dict merge $figures [dict create initial $initial \
        probe_gate_offset [dict get $offsets gate_offset] probe_node_offset [dict get $offsets node_offset]]]
}

# Judge one finished measured run
#
# The operating-point figures are the probe's, carried in run.
proc size_check::judge {run} {
    variable wave_file
    variable node_file
    variable raw_figures
    parse_log [dict get $run log] {}
    set figures [dict create]
    foreach name $raw_figures {
        dict set figures $name [dict get $run $name]
    }
    if {[dict get $run status] ne "0"} {
        fail "ngspice exited with [dict get $run status]"
    }
    set measured [measure [read_wave [file join [dict get $run dir] $wave_file]]]
    check_settled $measured
    set coupled [dict get $run coupled]
    set nodes [read_wave [file join [dict get $run dir] $node_file] [concat time [dict get $run nodes]]]
    set offsets [coupled_offsets $nodes $coupled [dict get $measured start] [dict get $measured finish]]
    check_coupled $coupled [dict get $offsets offsets]
    return [dict merge $figures $measured [dict create \
        band [dict get $run band] end [dict get $run end] predicted [dict get $run predicted] \
        swing_predicted [dict get $run swing_predicted] \
        gate_offset [dict get $offsets gate_offset] node_offset [dict get $offsets node_offset] \
        probe_gate_offset [dict get $run probe_gate_offset] probe_node_offset [dict get $run probe_node_offset]]]
}

# Write one run's folder and deck
proc size_check::prepare {run conditions netlist_path} {
    variable wave_file
    variable node_file
    set dir [dict get $run dir]
    file mkdir $dir
    file delete [file join $dir ngspice.log] [file join $dir $wave_file] [file join $dir $node_file]
    write_file [file join $dir .spiceinit] "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
    write_file [file join $dir deck.spice] [deck_text $run $conditions $netlist_path]
}

proc size_check::main {argv} {
    variable runs [dict create]
    variable finished {}
    variable max_jobs
    variable ladder
    variable codes
    variable slow_nodes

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
    model_lines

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
    set conditions [read_predicted [file join $sizes predicted.tcl]]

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

    # Find the nodes behind the tank's MIMs
    set coupled [coupled_nodes $netlist_text]
    set gates 0
    foreach entry $coupled {
        if {[dict get $entry kind] eq "gate"} {
            incr gates
        }
    }
    puts "size_check: [llength $coupled] nodes behind a MIM on the tank, $gates of them varactor gates"

    # Write the probe decks
    set queue {}
    set plan [dict create]
    foreach {band code} $codes {
        lassign [dict get $conditions predicted $band] - low high
        lassign [dict get $conditions swing $band] - swing_low swing_high
        foreach end {lo hi} frequency [list $low $high] swing [list $swing_low $swing_high] {
            set name b${band}_$end
            if {$name ni [dict get $options only]} {
                continue
            }
            set run [dict create name $name stage probe band $band end $end predicted $frequency \
                swing_predicted $swing coupled $coupled slow $slow_nodes nodes [node_names $coupled $slow_nodes] \
                dir [file join $out $name probe]]
            file delete -force [file join $out $name measure]
            prepare $run $conditions $netlist_path
            dict set plan $name/probe $run
            lappend queue $name/probe
        }
    }
    puts "size_check: [llength $queue] points under $out, a probe and a measured run each, $max_jobs runs at once"

    # Run the decks, at most max_jobs at once
    # A point's measured run goes to the front of the queue once its probe passes.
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
            if {[dict get $run stage] eq "probe"} {
                if {[catch {judge_probe $run} probe]} {
                    set failure "$job: $probe (see [file join [dict get $run dir] ngspice.log])"
                    continue
                }
                puts [format "size_check: %s: the probe's start leaves the gates %+.1f mV and the other coupled nodes %+.1f mV from their bias at worst" \
                    $job [expr {1e3 * [dict get $probe probe_gate_offset]}] [expr {1e3 * [dict get $probe probe_node_offset]}]]
                set measured [dict merge $run $probe [dict create stage measure dir [file join $out $name measure]]]
                prepare $measured $conditions $netlist_path
                dict set plan $name/measure $measured
                set queue [linsert $queue 0 $name/measure]
                continue
            }
            if {[catch {judge $run} figures]} {
                set failure "$job: $figures (see [file join [dict get $run dir] ngspice.log])"
                continue
            }
            dict set results $name $figures
            puts "size_check: [summary_line $name $figures]"
            flush stdout
        }
        set finished {}
    }
    if {$failure ne ""} {
        fail $failure
    }
    puts [format "size_check: %d points in %.1f s" [dict size $results] [expr {([clock milliseconds] - $began) / 1000.0}]]

    # Compare in band order and write the table
    set ordered [dict create]
    foreach name [run_names] {
        if {[dict exists $results $name]} {
            dict set ordered $name [dict get $results $name]
        }
    }
    set results $ordered
    set comparison [compare $results]
    set command [join [concat tclsh benches/size_check.tcl $argv] " "]
    write_file [file join $out table.md] [table_text $comparison $results $command $sizes $conditions]
    puts "size_check: wrote [file join $out table.md]"
    set listed [listed_misses [dict get $options misses]]
    set unlisted {}
    foreach row [dict get $comparison misses] {
        if {[dict exists $listed [dict get $row name]]} {
            puts "size_check: listed miss [dict get $row name]: [miss_text [list $row]]"
        } else {
            lappend unlisted $row
        }
    }
    if {[llength $unlisted] > 0} {
        fail [miss_text $unlisted]
    }
    if {[llength [dict get $comparison misses]] == 0} {
        puts "size_check: every simulated frequency lies within [format %g [expr {100 * $::size_check::tolerance}]] % of the prediction"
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
