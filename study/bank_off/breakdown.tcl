# Off bank's capacitance by node

# Run from the project root after make bank-off:
#   tclsh study/bank_off/breakdown.tcl ?-netlist FILE? ?-predicted FILE? ?-devices FILE? ?-sizes FILE? ?-out DIR?
# The netlist is build/extracted/lo4band_bank.spice unless given, and the
# schematic's simulation form works too. Every run is an .ac at 2.5 GHz at
# ff_hot with every branch off, set up as benches/bank_off.tcl sets it up.
#
# Differential runs drive outp and outn as the bench does and remove one
# more group of extracted capacitors at each step. Node runs take out the
# tank MIMs, hold outp and outn at AC ground and drive each side's switch
# nodes with an AC current, p in phase and n in antiphase, so that each
# node's admittance is its own capacitance to AC ground as the solve takes
# it. The study then rebuilds the solve's model of the off bank from the
# sizes and the device table, and walks from it to the measured nodes one
# term at a time.

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root benches bank_off.tcl]
lappend auto_path [file join $root lib]
package require decor

namespace eval breakdown {
    variable branches {1 2 3}

    # Agreement that the study's copy of the model must keep with predicted.tcl
    variable model_most 0.005
}

proc breakdown::fail {message} {
    puts stderr "breakdown: FAIL $message"
    exit 1
}

# Read a number with an optional SPICE scale suffix
proc breakdown::spice_value {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?[a-z]*$} $text -> number suffix]} {
        return ""
    }
    set scale 1.0
    if {$suffix ne ""} {
        set scale [dict get $scales [string tolower $suffix]]
    }
    return [expr {double($number) * $scale}]
}

# Read the sizes that decor size vco wrote, as data
proc breakdown::read_sizes {path} {
    if {![file readable $path]} {
        fail "cannot read the sizes $path (run make sizes)"
    }
    set sizes [dict create]
    set number 0
    foreach line [split [bank_off::read_text $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![string is list $line] || [llength $line] != 3 || [lindex $line 0] ne "set"} {
            fail "$path line $number is not 'set NAME VALUE': '$line'"
        }
        dict set sizes [lindex $line 1] [lindex $line 2]
    }
    return $sizes
}

# Split the bank's body into classified lines
#
# Returns a dict with lines (the whole text as lines), head (the index of the
# .subckt line), and caps, mims and switches, each a list of {index ...}.
proc breakdown::classify {text} {
    set lines [bank_off::join_lines $text]
    set head [lsearch -regexp $lines {(?i)^\s*\.subckt\s+lo4band_bank(\s|$)}]
    set caps {}
    set mims {}
    set switches {}
    set inside 0
    set index -1
    foreach line $lines {
        incr index
        if {$index == $head} {
            set inside 1
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {!$inside || [llength $fields] == 0} {
            continue
        }
        if {[regexp -nocase {^\.ends} [lindex $fields 0]]} {
            set inside 0
            continue
        }
        set first [string tolower [string index [lindex $fields 0] 0]]
        if {$first eq "c" && [llength $fields] >= 4} {
            set value [spice_value [lindex $fields 3]]
            if {$value eq ""} {
                fail "cannot read the value of '$line'"
            }
            lappend caps [list $index [string tolower [lindex $fields 1]] [string tolower [lindex $fields 2]] $value]
            continue
        }
        if {$first ne "x"} {
            continue
        }
        set model [lsearch -inline -regexp $fields {sky130_fd_pr__}]
        set at [lsearch -exact $fields $model]
        set nets [string tolower [lrange $fields 1 [expr {$at - 1}]]]
        set params [dict create w 1 l 1 m 1 mf 1 nf 1]
        foreach field [lrange $fields [expr {$at + 1}] end] {
            if {[regexp {^([^=]+)=(.+)$} $field -> key value] && [set number [spice_value $value]] ne ""} {
                dict set params [string tolower $key] $number
            }
        }
        if {[string match *cap_mim_m3_1* $model] && [llength $nets] == 2} {
            lappend mims [list $index {*}$nets [dict get $params w] [dict get $params l] \
                [expr {[dict get $params m] * [dict get $params mf]}]]
        } elseif {[string match *__nfet_01v8 $model]} {
            lappend switches [list $index {*}$nets]
        }
    }
    return [dict create lines $lines head $head caps $caps mims $mims switches $switches]
}

# Text of the netlist without some lines, and with extra ports if asked
proc breakdown::variant {parts dropped {ports {}}} {
    set lines [dict get $parts lines]
    set head [dict get $parts head]
    set kept {}
    set index -1
    foreach line $lines {
        incr index
        if {$index in $dropped} {
            continue
        }
        if {$index == $head && [llength $ports] > 0} {
            set line "$line $ports"
        }
        lappend kept $line
    }
    return [join $kept \n]
}

# Lines of the extracted capacitors between the given pairs of nets
proc breakdown::caps_between {parts pairs} {
    set result {}
    foreach cap [dict get $parts caps] {
        lassign $cap index a b
        if {[lsort [list $a $b]] in $pairs} {
            lappend result $index
        }
    }
    return $result
}

# Sum of the extracted capacitance between two nets
proc breakdown::cap_sum {parts a b} {
    set sum 0.0
    foreach cap [dict get $parts caps] {
        lassign $cap index x y value
        if {[lsort [list $x $y]] eq [lsort [list $a $b]]} {
            set sum [expr {$sum + $value}]
        }
    }
    return $sum
}

# Write one deck of the differential drive
proc breakdown::differential_deck {section netlist} {
    set text "* lo4band bank off state, differential admittance\n"
    append text [join $section \n] "\n.temp $bank_off::temp\n.options klu\n.include \"$netlist\"\n"
    append text "Vdd vdd 0 $bank_off::vdd\nVbias vbias 0 $bank_off::vbias\nVb0 b0 0 0\nVb1 b1 0 0\n"
    append text "Vp outp 0 DC $bank_off::vcm AC 0.5 0\nVn outn 0 DC $bank_off::vcm AC 0.5 180\n"
    append text "X1 outp outn vbias b0 b1 vdd 0 lo4band_bank\n"
    append text ".control\nset num_threads=1\nop\nac lin 1 $bank_off::frequency $bank_off::frequency\n"
    append text "let y = ((i(vn)-i(vp))/2)/(v(outp)-v(outn))\nlet c_diff = imag(y)/(2*pi*real(frequency))\n"
    append text "echo \"FIG c_diff \$&c_diff\"\n.endc\n.end\n"
    return $text
}

# Write one deck of the node drive
proc breakdown::node_deck {section netlist} {
    set nodes $bank_off::switch_nodes
    set text "* lo4band bank off state, switch-node admittances\n"
    append text [join $section \n] "\n.temp $bank_off::temp\n.options klu\n.include \"$netlist\"\n"
    append text "Vdd vdd 0 $bank_off::vdd\nVbias vbias 0 $bank_off::vbias\nVb0 b0 0 0\nVb1 b1 0 0\n"
    append text "Vp outp 0 DC $bank_off::vcm AC 0\nVn outn 0 DC $bank_off::vcm AC 0\n"
    foreach node $nodes {
        set phase [expr {[string index $node end] eq "p" ? 0 : 180}]
        append text "I$node 0 $node DC 0 AC 1 $phase\n"
    }
    append text "X1 outp outn vbias b0 b1 vdd 0 $nodes lo4band_bank\n"
    append text ".control\nset num_threads=1\nop\nac lin 1 $bank_off::frequency $bank_off::frequency\n"
    foreach node $nodes {
        set sign [expr {[string index $node end] eq "p" ? "" : "-"}]
        append text "let c_$node = imag(${sign}1/v($node))/(2*pi*real(frequency))\n"
        append text "echo \"FIG c_$node \$&c_$node\"\n"
    }
    append text ".endc\n.end\n"
    return $text
}

# Read the figures of one run
proc breakdown::figures_of {name log} {
    foreach line [split $log \n] {
        foreach pattern $bank_off::error_patterns {
            if {[regexp $pattern $line]} {
                fail "$name: ngspice: [string trim $line]"
            }
        }
    }
    set figures [dict create]
    foreach {- key value} [regexp -all -inline -line {^FIG (\S+) (\S+)$} $log] {
        if {![bank_off::is_number $value]} {
            fail "$name: figure $key is not a number: '$value'"
        }
        dict set figures $key $value
    }
    if {[dict size $figures] == 0} {
        fail "$name printed no figure"
    }
    return $figures
}

proc breakdown::series {a b} {
    return [expr {$a * $b / ($a + $b)}]
}

proc breakdown::ff {value} {
    return [format %.2f [expr {1e15 * $value}]]
}

proc breakdown::main {argv} {
    variable branches
    variable sides
    variable model_most
    set root $::root
    set options [dict create \
        -netlist [file join $root build extracted lo4band_bank.spice] \
        -predicted $bank_off::predicted_default \
        -devices [file join $root build lo4band devices devices.tcl] \
        -sizes [file join $root build lo4band sizes.tcl] \
        -out [file join $root build study bank_off]]
    foreach {key value} $argv {
        if {![dict exists $options $key] || $value eq ""} {
            fail "usage: tclsh study/bank_off/breakdown.tcl ?-netlist FILE? ?-predicted FILE? ?-devices FILE? ?-sizes FILE? ?-out DIR?"
        }
        dict set options $key $value
    }
    set corner $bank_off::corner
    set nodes $bank_off::switch_nodes

    # Read every input whole
    set path [file normalize [dict get $options -netlist]]
    puts "breakdown: reading $path"
    if {![file readable $path]} {
        fail "cannot read $path (run make bank-off first)"
    }
    if {[catch {bank_off::prepare_netlist [bank_off::read_text $path] $path} text]} {
        fail $text
    }
    if {[catch {bank_off::read_predicted [dict get $options -predicted] $corner} predicted]} {
        fail $predicted
    }
    if {[catch {::decor::devices::load [dict get $options -devices] [list tt $corner]} devices]} {
        fail $devices
    }
    set sizes [read_sizes [dict get $options -sizes]]
    set section [::decor::devices::section_lines $bank_off::process]
    set parts [classify $text]

    # Find each side's tank MIMs and the switch of each branch
    set tank_mims {}
    set mim_of [dict create]
    foreach mim [dict get $parts mims] {
        lassign $mim index a b w l count
        foreach {tank node} [list $a $b $b $a] {
            if {$tank in {outp outn} && $node in $nodes && [string index $node end] eq [string index $tank end]} {
                lappend tank_mims $index
                dict lappend mim_of $node [list $w $l $count]
            }
        }
    }
    set switch_lines {}
    foreach device [dict get $parts switches] {
        set index [lindex $device 0]
        if {[lindex $device 1] in $nodes || [lindex $device 3] in $nodes} {
            lappend switch_lines $index
        }
    }
    foreach node $nodes {
        if {![dict exists $mim_of $node]} {
            fail "no cap_mim_m3_1 joins $node to its tank node in $path"
        }
    }
    if {[llength $switch_lines] == 0} {
        fail "no nfet_01v8 touches a switch node in $path"
    }
    puts "breakdown: [llength $tank_mims] tank MIMs, [llength $switch_lines] switch instances, [llength [dict get $parts caps]] extracted capacitors"

    # Write the runs
    set out [file normalize [dict get $options -out]]
    file mkdir $out
    set all_caps [lmap cap [dict get $parts caps] {lindex $cap 0}]
    set runs {}
    set removed {}
    set differential {as_extracted {}}
    foreach k $branches {
        lappend removed {*}[caps_between $parts [list [lsort [list a${k}p vss]] [lsort [list a${k}n vss]]]]
        lappend differential no_switch_node_$k $removed
    }
    lappend removed {*}[caps_between $parts [list {outn outp}]]
    lappend differential no_straight $removed
    lappend removed {*}[caps_between $parts [list {outp vss} {outn vss}]]
    lappend differential no_tank_substrate $removed
    lappend differential devices_only $all_caps
    foreach {name dropped} $differential {
        lappend runs $name differential [variant $parts $dropped]
    }
    lappend runs nodes_extracted node [variant $parts $tank_mims $nodes]
    lappend runs nodes_devices node [variant $parts [concat $tank_mims $all_caps] $nodes]
    lappend runs nodes_no_switch node [variant $parts [concat $tank_mims $all_caps $switch_lines] $nodes]
    set order {}
    foreach {name kind body} $runs {
        set folder [file join $out $name]
        file mkdir $folder
        bank_off::write_file [file join $folder lo4band_bank.spice] "$body\n"
        bank_off::write_file [file join $folder .spiceinit] "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
        set netlist [file join $folder lo4band_bank.spice]
        bank_off::write_file [file join $folder deck.spice] \
            [expr {$kind eq "differential" ? [differential_deck $section $netlist] : [node_deck $section $netlist]}]
        lappend order $name $folder
    }

    # Run them two at once
    if {[catch {::decor::devices::run_all $order breakdown run 2} results]} {
        fail $results
    }
    set figures [dict create]
    foreach {name folder} $order {
        dict set figures $name [figures_of $name [dict get $results $name log]]
    }

    # Report the differential steps
    set report "# lo4band bank off state, by parasitic group and by node\n\n"
    append report "Made by `[string trim "tclsh study/bank_off/breakdown.tcl [join $argv { }]"]` from `$path`, .ac at 2.5 GHz at $corner.\n\n"
    append report "| netlist | C (fF) | change (fF) |\n|---|---|---|\n"
    set labels {
        as_extracted "as extracted"
        no_switch_node_1 "without t1's switch nodes to substrate"
        no_switch_node_2 "and without t2's"
        no_switch_node_3 "and without t3's"
        no_straight "and without the capacitance straight from outp to outn"
        no_tank_substrate "and without outp and outn to substrate"
        devices_only "and without any extracted capacitor"
    }
    set previous ""
    foreach {name label} $labels {
        set value [dict get $figures $name c_diff]
        set change ""
        if {$previous ne ""} {
            set change [format %+.2f [expr {1e15 * ($value - $previous)}]]
        }
        puts [format "breakdown: %-58s %8s fF %8s" $label [ff $value] $change]
        append report "| $label | [ff $value] | $change |\n"
        set previous $value
    }

    # Split the solve's model at the bench's corner into its terms
    # The terms come from the solve's own constants and bottom-plate share,
    # and their sum must give the solve's off_node.
    set mim [dict get $devices $corner mim]
    set switch [dict get $devices $corner switch]
    set bottom_fraction [::decor::vco::bottom_fraction [dict get $devices tt mim]]
    set context [dict create bottom_fraction $bottom_fraction node_wiring $::decor::vco::node_wiring]
    dict set context $corner switch [::decor::vco::switch_figures $devices $corner]
    set junction [expr {$::decor::vco::switch_junction_share * [dict get $switch off_cdb] + [dict get $switch off_cdg]
        + 2.0 * [dict get $switch off_cds]}]
    set solve_total [expr {$::decor::vco::bank_tank_wiring / 2.0}]
    set model [dict create]
    foreach k $branches {
        set w [expr {[dict get $sizes bank${k}_mim_w] * 1e-6}]
        set l [expr {[dict get $sizes bank${k}_mim_l] * 1e-6}]
        set m [expr {[dict get $sizes bank${k}_mim_units] * ([dict get $mim area] * $w * $l + 2.0 * [dict get $mim perimeter] * ($w + $l))}]
        set fingers [dict get $sizes bank${k}_switch_fingers]
        set entry [dict create m $m switch [expr {$fingers * $junction}] bottom [expr {$bottom_fraction * $m}] \
            wiring $::decor::vco::node_wiring gate [expr {$fingers * $::decor::vco::switch_gate_line}] \
            across [expr {$fingers * 2.0 * $::decor::vco::switch_across}]]
        set c_node [::decor::vco::off_node $context $corner $m $fingers]
        set sum [expr {[dict get $entry switch] + [dict get $entry bottom] + [dict get $entry wiring]
            + [dict get $entry gate] + [dict get $entry across]}]
        if {abs($sum / $c_node - 1.0) > 1e-9} {
            fail "the study's terms of branch t$k add up to [ff $sum] fF against the solve's [ff $c_node] fF"
        }
        dict set entry node $c_node
        dict set entry branch [expr {[series $m $c_node] / 2.0}]
        set solve_total [expr {$solve_total + [dict get $entry branch]}]
        dict set model $k $entry
    }
    if {abs($solve_total / $predicted - 1.0) > $model_most} {
        fail [format "the solve's model gives %s fF here against %s fF in predicted.tcl; the sizes or the device table are not those of predicted.tcl" \
            [ff $solve_total] [ff $predicted]]
    }

    # Break each measured node down
    # The node runs drive the two nodes of a branch in antiphase, so the
    # capacitance straight across the pair counts twice, as the solve's cds.
    append report "\n| node | m (fF) | beside m (fF) | c_node (fF) | switch (fF) | resistor and driver (fF) | bottom plate (fF) | wiring to substrate (fF) | across the pair, twice (fF) | to the gate line (fF) | other coupling (fF) |\n"
    append report "|---|---|---|---|---|---|---|---|---|---|---|\n"
    set extracted [expr {[llength [dict get $parts caps]] > 0}]
    set measured [dict create]
    foreach node $nodes {
        set k [string index $node 1]
        set tank out[string index $node end]
        set other a$k[expr {[string index $node end] eq "p" ? "n" : "p"}]
        set m 0.0
        set bottom 0.0
        foreach unit [dict get $mim_of $node] {
            lassign $unit w l count
            set w [expr {$w * 1e-6}]
            set l [expr {$l * 1e-6}]
            set m [expr {$m + $count * ([dict get $mim area] * $w * $l + 2.0 * [dict get $mim perimeter] * ($w + $l))}]
            set bottom [expr {$bottom + $count * ($::decor::vco::mim_bottom_area * $w * $l + $::decor::vco::mim_bottom_perimeter * 2.0 * ($w + $l))}]
        }
        set beside [cap_sum $parts $node $tank]
        set total [dict get $figures nodes_extracted c_$node]
        set devices_c [dict get $figures nodes_devices c_$node]
        set rest [dict get $figures nodes_no_switch c_$node]
        set substrate [cap_sum $parts $node vss]
        set across [expr {2.0 * [cap_sum $parts $node $other]}]
        set gate [cap_sum $parts $node t$k]
        set c_node [expr {$total - $beside}]
        set c_switch [expr {$devices_c - $rest}]

        # Split the substrate capacitance by Magic's coefficients on the MIM's plate
        # A schematic has no extracted capacitor, so it has no plate to split.
        if {!$extracted} {
            set bottom 0.0
        }
        set wiring [expr {$substrate - $bottom}]
        set coupling [expr {$total - $devices_c - $substrate - $beside - $across - $gate}]
        dict set measured $node [dict create m [expr {$m + $beside}] node $c_node switch $c_switch bottom $bottom \
            wiring [expr {$c_node - $c_switch - $bottom}] side [series [expr {$m + $beside}] $c_node] \
            parts [dict create mim $m beside $beside switch $c_switch bottom $bottom \
                substrate [expr {$rest + $wiring + $coupling}] gate $gate across $across]]
        append report "| $node | [ff $m] | [ff $beside] | [ff $c_node] | [ff $c_switch] | [ff $rest] | [ff $bottom] | [ff $wiring] | [ff $across] | [ff $gate] | [ff $coupling] |\n"
        puts [format "breakdown: %s c_node %s fF (switch %s, resistor %s, bottom plate %s, wiring to substrate %s, across the pair %s, gate line %s, other %s)" \
            $node [ff $c_node] [ff $c_switch] [ff $rest] [ff $bottom] [ff $wiring] [ff $across] [ff $gate] [ff $coupling]]
    }

    # Set each branch beside the solve's model
    # The measured figures are the mean of the branch's two sides, and the
    # wiring is all of c_node but the switch and the bottom plate.
    set measured_total 0.0
    append report "\n| branch | m, solve (fF) | m and beside, extracted (fF) | switch, solve (fF) | switch, extracted (fF) | bottom plate, solve (fF) | bottom plate, extracted (fF) | wiring, solve (fF) | wiring and the rest, extracted (fF) | c_node, solve (fF) | c_node, extracted (fF) | C, solve (fF) | C, extracted (fF) |\n"
    append report "|---|---|---|---|---|---|---|---|---|---|---|---|---|\n"
    foreach k $branches {
        set p [dict get $measured a${k}p]
        set n [dict get $measured a${k}n]
        set c_branch [series [dict get $p side] [dict get $n side]]
        set measured_total [expr {$measured_total + $c_branch}]
        set entry [dict get $model $k]
        set row "| t$k | [ff [dict get $entry m]] | [ff [expr {([dict get $p m] + [dict get $n m]) / 2}]]"
        foreach {solve key} {switch switch bottom bottom wiring wiring node node} {
            append row " | [ff [dict get $entry $solve]] | [ff [expr {([dict get $p $key] + [dict get $n $key]) / 2}]]"
        }
        append report "$row | [ff [dict get $entry branch]] | [ff $c_branch] |\n"
        puts [format "breakdown: branch t%s %s fF from the measured nodes, %s fF in the solve" $k [ff $c_branch] [ff [dict get $entry branch]]]
    }
    set straight [cap_sum $parts outp outn]
    set tank_substrate [series [expr {max([cap_sum $parts outp vss], 1e-30)}] [expr {max([cap_sum $parts outn vss], 1e-30)}]]
    set hand [expr {$measured_total + $straight + $tank_substrate}]
    set simulated [dict get $figures as_extracted c_diff]
    set solve_branches [expr {$solve_total - $::decor::vco::bank_tank_wiring / 2.0}]
    append report "| three branches | | | | | | | | | | | [ff $solve_branches] | [ff $measured_total] |\n"
    append report "\nThe solve adds [ff [expr {$::decor::vco::bank_tank_wiring / 2.0}]] fF for the bank's tank bars to the three branches, [ff $solve_total] fF in all.\n"
    append report "\nStraight from outp to outn: [ff $straight] fF. Tank nodes to substrate, in series: [ff $tank_substrate] fF.\n"
    append report "The branches, the straight capacitance and the tank nodes' substrate capacitance add up to [ff $hand] fF against [ff $simulated] fF by .ac of the whole netlist ([format %+.2f [expr {100 * ($hand / $simulated - 1)}]] %).\n"
    append report "The solve's model gives [ff $solve_total] fF, and predicted.tcl holds [ff $predicted] fF at $corner.\n"

    # Walk from the solve's model to the extraction, one term at a time
    # Each step swaps one of the solve's terms for the measured one on every
    # node and sums the branches as the solve does.
    set steps {
        solve "the solve's model"
        switch "switch as extracted"
        bottom "bottom plate as extracted"
        substrate "wiring to substrate, resistors and other coupling as extracted"
        gate "coupling to the gate line as extracted"
        across "coupling between the two switch nodes as extracted, counted twice"
        beside "and the capacitance beside the MIM"
    }
    set taken {}
    set previous ""
    append report "\n| step | C (fF) | change (fF) |\n|---|---|---|\n"
    foreach {step label} $steps {
        lappend taken $step
        set total 0.0
        foreach k $branches {
            set entry [dict get $model $k]
            set sides {}
            foreach node [list a${k}p a${k}n] {
                set parts_of [dict get $measured $node parts]
                set m [dict get $parts_of mim]
                set c_node [dict get $entry node]
                foreach {key term} {switch switch bottom bottom substrate wiring gate gate across across} {
                    if {$key in $taken} {
                        set c_node [expr {$c_node - [dict get $entry $term] + [dict get $parts_of $key]}]
                    }
                }
                if {"beside" in $taken} {
                    set m [expr {$m + [dict get $parts_of beside]}]
                }
                lappend sides [series $m $c_node]
            }
            set total [expr {$total + [series {*}$sides]}]
        }
        set total [expr {$total + $::decor::vco::bank_tank_wiring / 2.0}]
        set change ""
        if {$previous ne ""} {
            set change [format %+.2f [expr {1e15 * ($total - $previous)}]]
        }
        append report "| $label | [ff $total] | $change |\n"
        puts [format "breakdown: %-88s %8s fF %8s" $label [ff $total] $change]
        set previous $total
    }
    set label "tank nodes' capacitance to substrate as extracted"
    set change [format %+.2f [expr {1e15 * ($hand - $previous)}]]
    append report "| $label | [ff $hand] | $change |\n"
    puts [format "breakdown: %-88s %8s fF %8s" $label [ff $hand] $change]
    puts [format "breakdown: sum of branches %s fF, straight %s fF, tank to substrate %s fF, together %s fF against %s fF by .ac (%+.2f %%)" \
        [ff $measured_total] [ff $straight] [ff $tank_substrate] [ff $hand] [ff $simulated] [expr {100 * ($hand / $simulated - 1)}]]
    puts [format "breakdown: the solve's model gives %s fF, predicted.tcl %s fF" [ff $solve_total] [ff $predicted]]
    bank_off::write_file [file join $out breakdown.md] $report
    puts "breakdown: wrote [file join $out breakdown.md]"
}

breakdown::main $argv
