# lo4band bank off-state bench

package require Tcl 8.6

namespace eval bank_off {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cell lo4band_bank
    variable ports {outp outn vbias b0 b1 vdd vss t1 t2 t3}
    variable switch_nodes {a1p a1n a2p a2n a3p a3n}
    variable max_jobs 2

    # Corner and bias, every branch off (code 00, band 4)
    variable corner ff_hot
    variable process ff
    variable temp 125
    variable vdd 1.8
    variable vbias 1.0

    # Tank common mode
    # The core's .op at ff_hot puts outp and outn at 0.613 V (benches/core_op.tcl
    # on the sized core, build/lo4band/sim/lo4band_core.spice). The bank meets
    # the tank through MIMs only, so the value sets nothing but their DC.
    variable vcm 0.613

    # Drive per side, at the top of band 4
    variable frequency 2.5e9
    variable drives {600mv 0.6 10mv 0.01}

    # Transient
    #
    # The drive's frequency is fixed here, so the 2 ps step that the osc bench
    # needs for its frequency is not needed. At 5 ps a period holds 80 points,
    # and the 10 mV transient still agrees with .ac within the 2 % check.
    # Every node starts at its bias, so the fundamentals settle within the
    # first period. Runs with -settle 40 -measure 10 give the same figures
    # (guide lo4band bank cell, section Results).
    variable step 5e-12
    variable settle_periods 1
    variable measured_periods 2
    variable periods_most 50

    # Limits of the bank issue
    variable node_least -0.1
    variable added_most 2e-15

    # Checks of the method
    variable agreement_most 0.02
    variable start_most 0.01
    variable drive_most 0.01

    # Check against the sizing solve
    variable predicted_default [file join $root build lo4band predicted.tcl]
    variable solve_most 0.05

    # Figures that every run must print
    variable wave_figures {i_cos i_sin v_cos v_sin c_ac g_ac tran_end}
    variable node_figures {start least mean peak}

    # Figures that the judge needs
    variable judged_figures {c_large c_small c_ac}

    # ngspice output that means the run is not to be trusted
    variable error_patterns {
        {(?i)\merror\M}
        {(?i)\maborted\M}
        {(?i)\mfailed\M}
        {(?i)no such (vector|variable|device)}
        {(?i)not available}
        {(?i)out of interval}
        {(?i)singular matrix}
        {(?i)timestep too small}
        {(?i)gmin stepping failed}
        {(?i)source stepping failed}
        {(?i)no simulations run}
        {(?i)could not find}
        {(?i)can't find}
        {(?i)unknown (subckt|model|parameter)}
    }
}

proc bank_off::fail {message} {
    return -code error -errorcode {BANK_OFF FAIL} $message
}

proc bank_off::usage {} {
    return "usage: tclsh benches/bank_off.tcl -netlist FILE ?-predicted FILE? ?-vcm VOLTS? ?-settle PERIODS? ?-measure PERIODS? ?-out DIR? ?-jobs 1|2?\n       tclsh benches/bank_off.tcl -figures FILE ?-predicted FILE?"
}

# Take the shared bench steps from DECOR
lappend ::auto_path [file join $bank_off::root lib]
package require decor
::decor::bench::import bank_off

# Read the command line
proc bank_off::parse_args {argv} {
    variable root
    variable vcm
    variable vdd
    variable max_jobs
    variable predicted_default
    variable settle_periods
    variable measured_periods
    variable periods_most
    set options [dict create netlist "" figures "" predicted $predicted_default vcm $vcm \
        settle $settle_periods measure $measured_periods out [file join $root build bank_off] jobs $max_jobs]
    set given {}
    set rest $argv
    while {[llength $rest] > 0} {
        set rest [lassign $rest key]
        if {[llength $rest] == 0} {
            fail "option $key has no value\n[usage]"
        }
        set rest [lassign $rest value]
        if {$key in $given} {
            fail "option $key is given twice"
        }
        lappend given $key
        switch -- $key {
            -netlist { dict set options netlist $value }
            -figures { dict set options figures $value }
            -predicted { dict set options predicted $value }
            -out { dict set options out $value }
            -vcm {
                if {![is_number $value] || $value <= 0 || $value >= $vdd} {
                    fail "-vcm must be a voltage between 0 and $vdd V, not '$value'"
                }
                dict set options vcm $value
            }
            -settle - -measure {
                if {![string is integer -strict $value] || $value < 1 || $value > $periods_most} {
                    fail "$key must be a whole number of periods from 1 to $periods_most, not '$value'"
                }
                dict set options [string range $key 1 end] [expr {$value}]
            }
            -jobs {
                if {![string is integer -strict $value] || $value < 1 || $value > $max_jobs} {
                    fail "-jobs must be 1 or $max_jobs, not '$value'"
                }
                dict set options jobs $value
            }
            default { fail "unknown option '$key'\n[usage]" }
        }
    }
    set netlist [dict get $options netlist]
    set figures [dict get $options figures]
    if {($netlist eq "") == ($figures eq "")} {
        fail "give either -netlist or -figures\n[usage]"
    }
    if {$figures ne "" && [llength [lsearch -all -inline -not -exact $given -predicted]] > 1} {
        fail "-figures judges a written file and takes no option but -predicted"
    }
    if {[dict get $options out] eq ""} {
        fail "-out is empty"
    }
    return $options
}

# Read the solve's off-bank capacitance at one corner
#
# decor size vco writes predicted.tcl as "set NAME VALUE" lines, with
# off_bank a list of corner and capacitance in F. The file is read as data
# and never evaluated, and any line of another form fails.
proc bank_off::read_predicted {path corner} {
    if {![file isfile $path] || ![file readable $path]} {
        fail "cannot read the solve's prediction $path (decor size vco writes it; run make sizes)"
    }
    set found ""
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![string is list $line] || [llength $line] != 3 || [lindex $line 0] ne "set"} {
            fail "$path line $number is not 'set NAME VALUE': '$line'"
        }
        if {[lindex $line 1] ne "off_bank"} {
            continue
        }
        if {$found ne ""} {
            fail "$path line $number gives off_bank a second time"
        }
        set found [list $number [lindex $line 2]]
    }
    if {$found eq ""} {
        fail "$path holds no off_bank line"
    }
    lassign $found number entries
    if {![string is list $entries] || [llength $entries] % 2 != 0} {
        fail "$path line $number: off_bank is not a list of corner and capacitance pairs"
    }
    set seen {}
    set value ""
    foreach {name capacitance} $entries {
        if {$name in $seen} {
            fail "$path line $number: off_bank gives corner $name twice"
        }
        lappend seen $name
        if {$name eq $corner} {
            set value $capacitance
        }
    }
    if {$value eq ""} {
        fail "$path line $number: off_bank has no corner $corner"
    }
    if {![is_number $value] || $value <= 0} {
        fail "$path line $number: off_bank at $corner is not a capacitance in F: '$value'"
    }
    return [expr {double($value)}]
}

# Join continuation lines, so that every device is one line
proc bank_off::join_lines {text} {
    set lines {}
    foreach line [split $text \n] {
        set line [string trimright $line "\r"]
        if {[string match +* $line] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# Check the netlist under test and return the text that the decks include
#
# Takes the schematic's simulation netlist or the extracted one. Relative
# include paths are made absolute, and a closing .end is dropped, since
# the deck includes the text.
proc bank_off::prepare_netlist {text path} {
    variable cell
    variable ports
    variable switch_nodes
    set folder [file dirname [file normalize $path]]
    set lines [join_lines $text]

    # Find the one definition of the bank
    set heads [lsearch -all -regexp $lines "(?i)^\\s*\\.subckt\\s+${cell}(\\s|\$)"]
    if {[llength $heads] == 0} {
        fail "$path holds no .subckt $cell"
    }
    if {[llength $heads] > 1} {
        fail "$path defines .subckt $cell [llength $heads] times, and ngspice would keep the first"
    }
    set head [lindex $heads 0]
    set words [lrange [regexp -all -inline {\S+} [lindex $lines $head]] 2 end]
    set given [lsearch -all -inline -not -regexp $words {=}]
    if {[string tolower $given] ne $ports} {
        fail "$path: the ports of .subckt $cell are '[join $given { }]', not '[join $ports { }]'"
    }

    # Check the lines and collect the bank's nets
    set nets {}
    set inside 0
    set closed 0
    set devices 0
    set kept {}
    set number -1
    foreach line $lines {
        incr number
        set trimmed [string trim $line]
        if {[regexp -nocase {^\.lib(\s|$)} $trimmed]} {
            fail "$path holds a .lib line, and the bench gives the kit's models itself: '$trimmed'"
        }
        if {[string first "CACE\{" $trimmed] >= 0} {
            fail "$path holds a CACE token: '$trimmed'"
        }
        if {[regexp -nocase {^\.include\s+"?([^"\s]+)"?\s*$} $trimmed -> included]} {
            if {[file pathtype $included] eq "relative"} {
                set included [file join $folder $included]
            }
            lappend kept ".include \"$included\""
            continue
        }
        if {[regexp -nocase {^\.end$} $trimmed]} {
            continue
        }
        lappend kept $line
        if {$number == $head} {
            set inside 1
            continue
        }
        if {!$inside || $trimmed eq "" || [string index $trimmed 0] in {* ;}} {
            continue
        }
        if {[regexp -nocase {^\.ends(\s|$)} $trimmed]} {
            set inside 0
            set closed 1
            continue
        }
        if {[string index $trimmed 0] eq "."} {
            continue
        }
        incr devices
        foreach word [lrange [regexp -all -inline {\S+} $trimmed] 1 end] {
            if {[string first = $word] < 0} {
                lappend nets [string tolower $word]
            }
        }
    }
    if {!$closed} {
        fail "$path: .subckt $cell has no .ends"
    }
    if {$devices == 0} {
        fail "$path: .subckt $cell holds no device lines"
    }

    # Find the switch nodes by name
    set missing {}
    foreach node $switch_nodes {
        if {$node ni $nets} {
            lappend missing $node
        }
    }
    if {[llength $missing] > 0} {
        fail "$path: switch node [join $missing {, }] is not a net of .subckt $cell; the bench probes the switch nodes by name, so the netlist must keep them"
    }
    return [join $kept \n]
}

# Measured window, whole periods after the settling ones
proc bank_off::window {settle measure} {
    variable frequency
    set from [expr {$settle / $frequency}]
    set to [expr {($settle + $measure) / $frequency}]
    return [list $from $to]
}

# Write one run's deck
proc bank_off::deck_text {amplitude vcm section netlist_path from to} {
    variable cell
    variable corner
    variable temp
    variable vdd
    variable vbias
    variable frequency
    variable step
    variable switch_nodes
    set omega [format %.10g [expr {2 * acos(-1) * $frequency}]]

    set text "* $cell off state, $corner, $amplitude V a side at [format %g [expr {$frequency / 1e9}]] GHz\n"
    append text [join $section \n] \n
    append text ".temp $temp\n"
    # Solve with KLU, which runs a deck of the extracted bank in 2.3 s
    # against 2.5 s with ngspice's default sparse solver.
    append text ".options klu\n"
    append text ".include \"$netlist_path\"\n"
    append text "\n* supply, bias and band select, every branch off\n"
    append text "Vdd vdd 0 $vdd\n"
    append text "Vbias vbias 0 $vbias\n"
    append text "Vb0 b0 0 0\n"
    append text "Vb1 b1 0 0\n"
    append text "\n* differential drive about the tank's common mode\n"
    append text "* Both sines start at their zero crossing, so the operating point that the\n"
    append text "* transient starts from holds every switch node at its bias.\n"
    append text "Vp outp 0 DC $vcm AC 0.5 0 SIN($vcm $amplitude $frequency 0 0 0)\n"
    append text "Vn outn 0 DC $vcm AC 0.5 180 SIN($vcm -$amplitude $frequency 0 0 0)\n"
    append text "\nX1 outp outn vbias b0 b1 vdd 0 t1 t2 t3 $cell\n"
    append text "\n.control\n"
    append text "set num_threads=1\n"
    append text "op\n"
    foreach node $switch_nodes {
        append text "let start_$node = v(x1.$node)\n"
        append text "echo \"FIG start_$node \$&start_$node\"\n"
    }
    append text "ac lin 1 $frequency $frequency\n"
    append text "let y = ((i(vn)-i(vp))/2)/(v(outp)-v(outn))\n"
    append text "let c_ac = imag(y)/(2*pi*real(frequency))\n"
    append text "let g_ac = real(y)\n"
    append text "echo \"FIG c_ac \$&c_ac\"\n"
    append text "echo \"FIG g_ac \$&g_ac\"\n"
    append text "save outp outn vp#branch vn#branch [join [lmap node $switch_nodes {string cat x1. $node}] { }]\n"
    append text "tran $step [format %g $to] 0 $step\n"
    append text "let tran_end = time\[length(time)-1\]\n"
    append text "echo \"FIG tran_end \$&tran_end\"\n"
    append text "let idiff = (i(vn)-i(vp))/2\n"
    append text "let vdiff = v(outp)-v(outn)\n"
    append text "let i_cos_t = idiff*cos($omega*time)\n"
    append text "let i_sin_t = idiff*sin($omega*time)\n"
    append text "let v_cos_t = vdiff*cos($omega*time)\n"
    append text "let v_sin_t = vdiff*sin($omega*time)\n"
    set measures {}
    foreach name {i_cos i_sin v_cos v_sin} {
        lappend measures "meas tran $name integ ${name}_t from=[format %g $from] to=[format %g $to]"
    }
    foreach node $switch_nodes {
        foreach {figure function} {least min mean avg peak max} {
            lappend measures "meas tran ${figure}_$node $function v(x1.$node) from=[format %g $from] to=[format %g $to]"
        }
    }
    append text [join $measures \n] \n
    foreach name {i_cos i_sin v_cos v_sin} {
        append text "echo \"FIG $name \$&$name\"\n"
    }
    foreach node $switch_nodes {
        foreach figure {least mean peak} {
            append text "echo \"FIG ${figure}_$node \$&${figure}_$node\"\n"
        }
    }
    append text ".endc\n.end\n"
    return $text
}

# Read one run's log
proc bank_off::parse_log {text} {
    variable error_patterns
    variable wave_figures
    variable node_figures
    variable switch_nodes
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
        if {[dict exists $figures $name]} {
            fail "figure $name is printed twice"
        }
        dict set figures $name $value
    }
    set needed $wave_figures
    foreach node $switch_nodes {
        foreach figure $node_figures {
            lappend needed ${figure}_$node
        }
    }
    foreach name $needed {
        if {![dict exists $figures $name]} {
            fail "figure $name is missing from the ngspice output"
        }
    }
    return $figures
}

# Turn one run's raw figures into capacitance and node figures
#
# The fundamentals come from the integrals of i and v against cos and sin
# over whole periods. Y = I / V of the differential drive, with
# I = (i(outp) - i(outn)) / 2, so C is the capacitance across the tank.
proc bank_off::derive {raw amplitude from to} {
    variable frequency
    variable switch_nodes
    variable drive_most

    # Check the run covers the window
    if {[dict get $raw tran_end] < $to * (1 - 1e-6)} {
        fail [format "the transient ends at %.3f ns, before the measured window ends at %.3f ns" \
            [expr {1e9 * [dict get $raw tran_end]}] [expr {1e9 * $to}]]
    }

    # Form the admittance from the fundamentals
    set ic [dict get $raw i_cos]
    set is [dict get $raw i_sin]
    set vc [dict get $raw v_cos]
    set vs [dict get $raw v_sin]
    set power [expr {$vc * $vc + $vs * $vs}]
    if {$power <= 0} {
        fail "the differential drive has no fundamental in the measured window"
    }
    set drive [expr {2.0 / ($to - $from) * sqrt($power)}]
    set wanted [expr {2.0 * $amplitude}]
    if {abs($drive / $wanted - 1.0) > $drive_most} {
        fail [format "the differential drive measures %.4g V, not %.4g V within %.0f %%" \
            $drive $wanted [expr {100 * $drive_most}]]
    }
    set omega [expr {2 * acos(-1) * $frequency}]
    set figures [dict create \
        drive $drive \
        c_tran [expr {($ic * $vs - $is * $vc) / $power / $omega}] \
        g_tran [expr {($ic * $vc + $is * $vs) / $power}] \
        c_ac [dict get $raw c_ac] \
        g_ac [dict get $raw g_ac]]
    foreach node $switch_nodes {
        foreach figure {start least mean peak} {
            dict set figures ${figure}_$node [dict get $raw ${figure}_$node]
        }
    }
    return $figures
}

# Gather the two runs into one set of figures
#
# The node figures come from the large drive, and c_ac from the small one.
proc bank_off::summarise {large small} {
    variable switch_nodes
    set figures [dict create]
    foreach node $switch_nodes {
        foreach figure {start least mean peak} {
            dict set figures ${figure}_$node [dict get $large ${figure}_$node]
        }
    }
    dict set figures c_large [dict get $large c_tran]
    dict set figures g_large [dict get $large g_tran]
    dict set figures c_small [dict get $small c_tran]
    dict set figures g_small [dict get $small g_tran]
    dict set figures c_ac [dict get $small c_ac]
    dict set figures g_ac [dict get $small g_ac]
    return $figures
}

# Write the figures, one "NAME VALUE" line each
proc bank_off::figures_text {figures command} {
    set text "# lo4band bank off-state figures, written by benches/bank_off.tcl ($command)\n"
    dict for {name value} $figures {
        append text "$name [format %.6g $value]\n"
    }
    return $text
}

# Read a figures file that the bench wrote
proc bank_off::read_figures {path} {
    if {![file isfile $path] || ![file readable $path]} {
        fail "cannot read the figures file $path"
    }
    set figures [dict create]
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S+)$} $line -> name value]} {
            fail "$path line $number is not 'NAME VALUE': '$line'"
        }
        if {![is_number $value]} {
            fail "$path line $number: $name is not a number: '$value'"
        }
        if {[dict exists $figures $name]} {
            fail "$path line $number gives $name a second time"
        }
        dict set figures $name $value
    }
    return $figures
}

# Check that the judge has every figure it needs
proc bank_off::check_figures {figures} {
    variable judged_figures
    variable switch_nodes
    set needed $judged_figures
    foreach node $switch_nodes {
        lappend needed start_$node least_$node
    }
    foreach name $needed {
        if {![dict exists $figures $name]} {
            fail "figure $name is missing"
        }
        if {![is_number [dict get $figures $name]]} {
            fail "figure $name is not a number: '[dict get $figures $name]'"
        }
    }
}

# Find the least switch node
#
# Returns {node value}. A tie keeps the first in the order of switch_nodes.
proc bank_off::least_node {figures} {
    variable switch_nodes
    check_figures $figures
    set least {}
    foreach node $switch_nodes {
        set value [dict get $figures least_$node]
        if {$least eq "" || $value < [lindex $least 1]} {
            set least [list $node $value]
        }
    }
    return $least
}

# Find the switch node that starts farthest from vbias
#
# Returns {node start}. A tie keeps the first in the order of switch_nodes.
proc bank_off::farthest_start {figures} {
    variable switch_nodes
    variable vbias
    check_figures $figures
    set farthest {}
    foreach node $switch_nodes {
        set start [dict get $figures start_$node]
        if {$farthest eq "" || abs($start - $vbias) > abs([lindex $farthest 1] - $vbias)} {
            set farthest [list $node $start]
        }
    }
    return $farthest
}

# Judge every figure against its limit
#
# predicted is the solve's off-bank capacitance at the bench's corner, in F.
# Returns a dict of rows, each {name value limit pass text}, and pass, which
# is 1 only when every row passes.
proc bank_off::judge {figures predicted} {
    variable switch_nodes
    variable vbias
    variable corner
    variable start_most
    variable node_least
    variable added_most
    variable agreement_most
    variable solve_most
    check_figures $figures
    if {![is_number $predicted] || $predicted <= 0} {
        fail "the solve's off-bank capacitance must be a positive number, not '$predicted'"
    }
    set rows {}

    # Check the nodes start at their bias
    # The transient starts from the operating point, so a node away from
    # vbias there has no working bias path.
    lassign [farthest_start $figures] node start
    set offset [expr {$start - $vbias}]
    lappend rows [dict create name start value $offset limit $start_most pass [expr {abs($offset) <= $start_most}] \
        text [format "switch node %s starts farthest from vbias, at %.4f V, limit within %.0f mV of %.1f V" \
            $node $start [expr {1e3 * $start_most}] $vbias]]

    # Check each node stays above the limit
    foreach node $switch_nodes {
        set value [dict get $figures least_$node]
        lappend rows [dict create name least_$node value $value limit $node_least pass [expr {$value > $node_least}] \
            text [format "switch node %s least %.3f V, limit above %.3f V" $node $value $node_least]]
    }

    # Check what the large drive adds
    set large [dict get $figures c_large]
    set small [dict get $figures c_small]
    set added [expr {$large - $small}]
    lappend rows [dict create name added value $added limit $added_most pass [expr {$added < $added_most}] \
        text [format "added capacitance %.2f fF (%.2f fF at 0.6 V less %.2f fF at 10 mV), limit below %.1f fF" \
            [expr {1e15 * $added}] [expr {1e15 * $large}] [expr {1e15 * $small}] [expr {1e15 * $added_most}]]]

    # Compare the small drive with .ac
    set ac [dict get $figures c_ac]
    if {$ac <= 0} {
        fail [format "c_ac is %.4g F, and a bank capacitance must be positive" $ac]
    }
    set difference [expr {$small / $ac - 1.0}]
    lappend rows [dict create name agreement value $difference limit $agreement_most \
        pass [expr {abs($difference) <= $agreement_most}] \
        text [format "second method: %.2f fF at 10 mV against %.2f fF by .ac, %+.2f %%, limit %.0f %%" \
            [expr {1e15 * $small}] [expr {1e15 * $ac}] [expr {100 * $difference}] [expr {100 * $agreement_most}]]]

    # Compare the small drive with the solve
    set gap [expr {$small / $predicted - 1.0}]
    lappend rows [dict create name solve value $gap limit $solve_most pass [expr {abs($gap) <= $solve_most}] \
        text [format "off bank %.2f fF at 10 mV against %.2f fF in the solve at %s, %+.2f %%, limit %.0f %%" \
            [expr {1e15 * $small}] [expr {1e15 * $predicted}] $corner [expr {100 * $gap}] [expr {100 * $solve_most}]]]

    set pass [expr {[llength [lsearch -all -exact [lmap row $rows {dict get $row pass}] 0]] == 0}]
    return [dict create rows $rows pass $pass]
}

# Print the verdict and return the exit code
proc bank_off::report {figures predicted} {
    set verdict [judge $figures $predicted]
    foreach row [dict get $verdict rows] {
        puts "bank_off: [dict get $row text]: [expr {[dict get $row pass] ? "PASS" : "FAIL"}]"
    }
    lassign [least_node $figures] node value
    puts [format "bank_off: least switch node %s at %.3f V" $node $value]
    if {[dict get $verdict pass]} {
        puts "bank_off: PASS"
        return 0
    }
    set failed [lsearch -all -exact [lmap row [dict get $verdict rows] {dict get $row pass}] 0]
    puts "bank_off: FAIL, [llength $failed] of [llength [dict get $verdict rows]] figures outside their limits"
    return 1
}

proc bank_off::table_text {figures predicted command netlist options seconds} {
    variable root
    variable switch_nodes
    variable corner
    variable vbias
    variable frequency
    variable step
    if {[string first $root/ $netlist] == 0} {
        set netlist [string range $netlist [string length $root/] end]
    }
    set text "# lo4band bank off state\n\n"
    append text "Made by `$command` from `$netlist` in [format %.0f $seconds] s.\n"
    append text [format "Every branch off at %s, vbias %.1f V, common mode %.3f V, %g GHz and a %g ps step. The transient skips %d and measures %d periods.\n\n" \
        $corner $vbias [dict get $options vcm] [expr {$frequency / 1e9}] [expr {1e12 * $step}] \
        [dict get $options settle] [dict get $options measure]]
    append text "| node | start (V) | least (V) | mean (V) | peak (V) |\n|---|---|---|---|---|\n"
    foreach node $switch_nodes {
        append text [format "| %s | %.3f | %.3f | %.3f | %.3f |\n" $node \
            [dict get $figures start_$node] [dict get $figures least_$node] [dict get $figures mean_$node] [dict get $figures peak_$node]]
    }
    append text "\n| C at 10 mV (fF) | C at 0.6 V (fF) | added (fF) | C by .ac (fF) | C in the solve (fF) | G at 10 mV (uS) | G at 0.6 V (uS) | G by .ac (uS) |\n"
    append text "|---|---|---|---|---|---|---|---|\n"
    append text [format "| %.2f | %.2f | %+.2f | %.2f | %.2f | %.1f | %.1f | %.1f |\n" \
        [expr {1e15 * [dict get $figures c_small]}] [expr {1e15 * [dict get $figures c_large]}] \
        [expr {1e15 * ([dict get $figures c_large] - [dict get $figures c_small])}] [expr {1e15 * [dict get $figures c_ac]}] \
        [expr {1e15 * $predicted}] \
        [expr {1e6 * [dict get $figures g_small]}] [expr {1e6 * [dict get $figures g_large]}] [expr {1e6 * [dict get $figures g_ac]}]]
    return $text
}

proc bank_off::main {argv} {
    variable root
    variable cell
    variable corner
    variable process
    variable drives
    variable switch_nodes
    set started [clock milliseconds]
    set options [parse_args $argv]
    set command [join [concat tclsh benches/bank_off.tcl $argv] " "]

    # Read the solve's figure first, so that a bad file stops every mode
    set predicted_path [file normalize [dict get $options predicted]]
    set predicted [read_predicted $predicted_path $corner]
    puts [format "bank_off: the solve puts %.2f fF of off bank across the tank at %s (%s)" \
        [expr {1e15 * $predicted}] $corner $predicted_path]

    # Judge a written figures file
    if {[dict get $options figures] ne ""} {
        puts "bank_off: judging [dict get $options figures]"
        return [report [read_figures [dict get $options figures]] $predicted]
    }

    # Read the netlist whole before writing anything
    set path [file normalize [dict get $options netlist]]
    if {![file isfile $path] || ![file readable $path]} {
        fail "no netlist $path; write the schematic's with 'sh xschem/netlist.sh $cell build/scratch_bank sim' or the extracted one with 'signoff extract signoff/lo4band.toml $cell'"
    }
    set netlist [prepare_netlist [read_text $path] $path]

    # Check the tools and the kit
    if {[auto_execok ngspice] eq ""} {
        fail "ngspice is not on PATH"
    }
    lappend ::auto_path [file join $root lib]
    package require decor
    if {[catch {::decor::devices::section_lines $process} section]} {
        fail $section
    }

    # Write the decks
    set out [file normalize [dict get $options out]]
    set vcm [dict get $options vcm]
    set jobs [dict get $options jobs]
    lassign [window [dict get $options settle] [dict get $options measure]] from to
    file mkdir $out
    foreach name {figures.txt table.md} {
        file delete [file join $out $name]
    }
    set copy [file join $out $cell.spice]
    write_file $copy "$netlist\n"
    set folders {}
    foreach {name amplitude} $drives {
        set dir [file join $out $name]
        file mkdir $dir
        file delete [file join $dir ngspice.log]
        write_file [file join $dir .spiceinit] "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
        write_file [file join $dir deck.spice] [deck_text $amplitude $vcm $section $copy $from $to]
        lappend folders $name $dir
    }
    puts [format "bank_off: netlist %s, common mode %s V, %d runs of %.1f ns in %s, %d at once" \
        $path $vcm [dict size $drives] [expr {1e9 * $to}] $out $jobs]
    flush stdout

    # Run the decks, at most $jobs at once
    #
    # ngspice's exit status is judged by the runner, and each log is judged
    # here once every run has ended.
    if {[catch {::decor::devices::run_all $folders bank_off run $jobs} results]} {
        fail [regsub {^decor: bank_off: } $results {}]
    }
    set derived [dict create]
    foreach {name amplitude} $drives {
        set log [file join $out $name ngspice.log]
        if {[catch {derive [parse_log [dict get $results $name log]] $amplitude $from $to} figures]} {
            fail "$name: $figures (see $log)"
        }
        dict set derived $name $figures
        puts [format "bank_off: %s gave C %.2f fF, least switch node %.3f V" $name \
            [expr {1e15 * [dict get $figures c_tran]}] \
            [tcl::mathfunc::min {*}[lmap node $switch_nodes {dict get $figures least_$node}]]]
    }

    # Write the figures and the table, then judge
    set figures [summarise [dict get $derived 600mv] [dict get $derived 10mv]]
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    write_file [file join $out figures.txt] [figures_text $figures $command]
    write_file [file join $out table.md] [table_text $figures $predicted $command $path $options $seconds]
    puts "bank_off: wrote [file join $out figures.txt] and [file join $out table.md] after [format %.1f $seconds] s"
    return [report $figures $predicted]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {bank_off::main $argv} message options]} {
        if {[dict get $options -errorcode] ne {BANK_OFF FAIL} && ![string match "decor: *" $message]} {
            set message "[lindex [split $message \n] 0] (internal error)"
        }
        puts stderr "bank_off: FAIL $message"
        exit 1
    }
    exit $message
}
