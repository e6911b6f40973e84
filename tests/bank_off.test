# Bank off-state bench tests

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases bank_off]
set rundir [file join $root build tests bank_off]
source [file join $root benches bank_off.tcl]

proc case {name} {
    return [file join $::cases $name]
}

proc error_of {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

# Judge a figures case and return each row's verdict, or one vtune's
proc verdicts {name {tag ""}} {
    set result [bank_off::judge [bank_off::read_figures [case $name]]]
    set rows {}
    foreach row [dict get $result rows] {
        if {$tag eq "" || [dict get $row tag] eq $tag} {
            lappend rows [dict get $row name] [expr {[dict get $row pass] ? "PASS" : "FAIL"}]
        }
    }
    return [list [expr {[dict get $result pass] ? "PASS" : "FAIL"}] $rows]
}

# Return the verdict and text of one row
proc row {name tag figure} {
    set result [bank_off::judge [bank_off::read_figures [case $name]]]
    foreach row [dict get $result rows] {
        if {[dict get $row tag] eq $tag && [dict get $row name] eq $figure} {
            return [list [expr {[dict get $row pass] ? "PASS" : "FAIL"}] [dict get $row text]]
        }
    }
    return "no row $tag $figure"
}

# Run the bench as a separate tclsh and return its exit code and output
proc run_bench {args} {
    set code [catch {exec tclsh [file join $::root benches bank_off.tcl] {*}$args 2>@1} output options]
    set status 0
    if {$code} {
        set status [lindex [dict get $options -errorcode] end]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $status $output]
}

puts "bank_off.test: ngspice logs"

test log-good {every figure of a run is read} {
    set figures [bank_off::parse_log [bank_off::read_text [case run_good.out]]]
    list [dict size $figures] [dict get $figures least_a1p] [dict get $figures c_ac]
} {23 0.420441 8.21646E-14}

test log-missing {a missing figure fails} {
    error_of {bank_off::parse_log [bank_off::read_text [case run_missing_figure.out]]}
} {figure least_a1n is missing from the ngspice output}

test log-garbled {a garbled figure fails} {
    error_of {bank_off::parse_log [bank_off::read_text [case run_garbled_figure.out]]}
} {figure c_ac is not a number: '8.21646E-1.4'}

test log-failed-measure {a failed measure fails} {
    error_of {bank_off::parse_log [bank_off::read_text [case run_failed_measure.out]]}
} {ngspice: Error: measure  least_a1n  min(TRIG) : no such vector as 'v(x1.a1n)'}

test log-cut {output that stops before the transient fails} {
    error_of {bank_off::parse_log [bank_off::read_text [case run_cut.out]]}
} {figure i_cos is missing from the ngspice output}

test log-empty {an empty output fails} {
    error_of {bank_off::parse_log ""}
} {figure i_cos is missing from the ngspice output}

test log-timestep {a transient that stops on its time step fails} {
    set text [bank_off::read_text [case run_good.out]]
    error_of {bank_off::parse_log "doAnalyses: TRAN:  Timestep too small; time = 4.1e-09, timestep = 1.25e-22: trouble with node \"x1.a0p\"\n$text"}
} {ngspice: doAnalyses: TRAN:  Timestep too small; time = 4.1e-09, timestep = 1.25e-22: trouble with node "x1.a0p"}

test log-twice {a figure printed twice fails} {
    set text [bank_off::read_text [case run_good.out]]
    error_of {bank_off::parse_log "$text\nFIG c_ac 8.3E-14\n"}
} {figure c_ac is printed twice}

puts "bank_off.test: capacitance from the fundamentals"

test derive-good {the large-swing run of the schematic gives 82.62 fF} {
    set figures [bank_off::derive [bank_off::parse_log [bank_off::read_text [case run_good.out]]] 0.6]
    list [format %.2f [expr {1e15 * [dict get $figures c_tran]}]] [format %.4f [dict get $figures drive]] \
        [dict get $figures least_a1p]
} {82.62 1.2000 0.420441}

test derive-known {a pure capacitive current gives back its capacitance} {
    # Take 100 fF and 0.1 mS under a 1.2 V sine over 4 ns.
    set omega [expr {2 * acos(-1) * 2.5e9}]
    set raw [bank_off::parse_log [bank_off::read_text [case run_good.out]]]
    dict set raw v_cos 0.0
    dict set raw v_sin [expr {1.2 * 2e-9}]
    dict set raw i_cos [expr {100e-15 * $omega * 1.2 * 2e-9}]
    dict set raw i_sin [expr {1e-4 * 1.2 * 2e-9}]
    set figures [bank_off::derive $raw 0.6]
    list [format %.3f [expr {1e15 * [dict get $figures c_tran]}]] [format %.4f [expr {1e3 * [dict get $figures g_tran]}]]
} {100.000 0.1000}

test derive-phase {a drive with a cosine part gives the same capacitance} {
    # Turn the same 100 fF by 30 degrees, as a drive that starts off its zero crossing would.
    set omega [expr {2 * acos(-1) * 2.5e9}]
    set turn [expr {acos(-1) / 6}]
    set raw [bank_off::parse_log [bank_off::read_text [case run_good.out]]]
    dict set raw v_cos [expr {1.2 * 2e-9 * sin($turn)}]
    dict set raw v_sin [expr {1.2 * 2e-9 * cos($turn)}]
    dict set raw i_cos [expr {100e-15 * $omega * 1.2 * 2e-9 * cos($turn)}]
    dict set raw i_sin [expr {-100e-15 * $omega * 1.2 * 2e-9 * sin($turn)}]
    set figures [bank_off::derive $raw 0.6]
    format %.3f [expr {1e15 * [dict get $figures c_tran]}]
} {100.000}

test derive-short {a transient that ends before the window fails} {
    error_of {bank_off::derive [bank_off::parse_log [bank_off::read_text [case run_short.out]]] 0.6}
} {the transient ends at 6.100 ns, before the measured window ends at 8.000 ns}

test derive-drive {a drive 2 % off its amplitude fails} {
    set raw [bank_off::parse_log [bank_off::read_text [case run_good.out]]]
    dict set raw v_sin [expr {1.02 * 1.2 * 2e-9}]
    error_of {bank_off::derive $raw 0.6}
} {the differential drive measures 1.224 V, not 1.2 V within 1 %}

test derive-amplitude {the 0.6 V run read as a 10 mV run fails} {
    error_of {bank_off::derive [bank_off::parse_log [bank_off::read_text [case run_good.out]]] 0.01}
} {the differential drive measures 1.2 V, not 0.02 V within 1 %}

puts "bank_off.test: limits"

test judge-pass {the schematic's figures pass every row} {
    verdicts figures_pass.txt
} {PASS {start PASS least_a0p PASS least_a0n PASS least_a1p PASS least_a1n PASS added PASS agreement PASS start PASS least_a0p PASS least_a0n PASS least_a1p PASS least_a1n PASS added PASS agreement PASS}}

test node-inside {a switch node at -0.099 V passes} {
    row figures_node_inside.txt lo least_a1p
} {PASS {vtune 0.4 V, switch node a1p least -0.099 V, limit above -0.100 V}}

test node-outside {a switch node at -0.101 V fails} {
    list [row figures_node_outside.txt lo least_a1p] [lindex [verdicts figures_node_outside.txt] 0]
} {{FAIL {vtune 0.4 V, switch node a1p least -0.101 V, limit above -0.100 V}} FAIL}

test added-inside {an off bank that adds 1.99 fF passes} {
    list [row figures_added_inside.txt hi added] [lindex [verdicts figures_added_inside.txt] 0]
} {{PASS {vtune 1.4 V, added capacitance 1.99 fF (81.99 fF at 0.6 V less 80.00 fF at 10 mV), limit below 2.0 fF}} PASS}

test added-outside {an off bank that adds 2.01 fF fails} {
    list [row figures_added_outside.txt hi added] [lindex [verdicts figures_added_outside.txt] 0]
} {{FAIL {vtune 1.4 V, added capacitance 2.01 fF (82.01 fF at 0.6 V less 80.00 fF at 10 mV), limit below 2.0 fF}} FAIL}

test agree-above-inside {a 10 mV transient 1.99 % above .ac passes} {
    lindex [row figures_agree_above_inside.txt hi agreement] 0
} {PASS}

test agree-above-outside {a 10 mV transient 2.01 % above .ac fails} {
    row figures_agree_above_outside.txt hi agreement
} {FAIL {vtune 1.4 V, second method: 81.61 fF at 10 mV against 80.00 fF by .ac, +2.01 %, limit 2 %}}

test agree-below-inside {a 10 mV transient 1.99 % below .ac passes} {
    lindex [row figures_agree_below_inside.txt hi agreement] 0
} {PASS}

test agree-below-outside {a 10 mV transient 2.01 % below .ac fails} {
    row figures_agree_below_outside.txt hi agreement
} {FAIL {vtune 1.4 V, second method: 78.39 fF at 10 mV against 80.00 fF by .ac, -2.01 %, limit 2 %}}

test start-inside {a node that starts 9 mV off vbias passes, and the farther node is named} {
    row figures_start_inside.txt lo start
} {PASS {vtune 0.4 V, switch node a0n starts farthest from vbias, at 0.9910 V, limit within 10 mV of 1.0 V}}

test start-outside {a node that starts 11 mV off vbias fails, and the farther node is named} {
    row figures_start_outside.txt lo start
} {FAIL {vtune 0.4 V, switch node a1p starts farthest from vbias, at 1.0110 V, limit within 10 mV of 1.0 V}}

test least-first {the least node is found when it comes first} {
    bank_off::least_node [bank_off::read_figures [case figures_least_a0p.txt]]
} {lo a0p 0.300}

test least-last {the least node is found when it comes last} {
    bank_off::least_node [bank_off::read_figures [case figures_least_a1n.txt]]
} {hi a1n 0.300}

test least-schematic {the least node of the schematic's figures is a1p at vtune 0.4 V} {
    bank_off::least_node [bank_off::read_figures [case figures_pass.txt]]
} {lo a1p 0.420}

puts "bank_off.test: missing and garbled figures"

test figures-missing {a missing figure fails} {
    error_of {bank_off::judge [bank_off::read_figures [case figures_missing.txt]]}
} {figure c_ac of vtune_hi is missing}

test figures-no-vtune {a missing vtune fails} {
    error_of {bank_off::judge [bank_off::read_figures [case figures_no_hi.txt]]}
} {the figures of vtune_hi (1.4 V) are missing}

test figures-garbled {a figure with a unit fails} {
    error_of {bank_off::read_figures [case figures_garbled.txt]}
} "[case figures_garbled.txt] line 7: least_a0p is not a number: '0.431V'"

test figures-nan {a figure that reads nan fails} {
    error_of {bank_off::read_figures [case figures_nan.txt]}
} "[case figures_nan.txt] line 12: c_small is not a number: 'nan'"

test figures-no-file {a missing figures file fails} {
    error_of {bank_off::read_figures [case no_such_figures.txt]}
} "cannot read the figures file [case no_such_figures.txt]"

test figures-command {the bench judges a figures file and exits 1 on a failed limit} {
    lassign [run_bench -figures [case figures_node_outside.txt]] status output
    list $status [lindex [split [string trim $output] \n] end]
} {1 {bank_off: FAIL, 1 of 14 figures outside their limits}}

puts "bank_off.test: netlists"

test netlist-schematic {the schematic's simulation form is taken} {
    set text [bank_off::prepare_netlist [bank_off::read_text [case netlist_schematic.spice]] [case netlist_schematic.spice]]
    regexp -line {^\.subckt lo4band_bank outp outn vtune vbias b0 b1 vdd vss$} $text
} {1}

test netlist-extracted {the flat extracted form is taken, and its .end is dropped} {
    set text [bank_off::prepare_netlist [bank_off::read_text [case netlist_extracted.spice]] [case netlist_extracted.spice]]
    list [regexp -line -nocase {^\.end$} $text] [regexp -line {^\.ends$} $text] [regexp -line {^C2 outp outn 0.31f$} $text]
} {0 1 1}

test netlist-missing-node {an extracted netlist without a1n fails by name} {
    error_of {bank_off::prepare_netlist [bank_off::read_text [case netlist_missing_node.spice]] [case netlist_missing_node.spice]}
} "[case netlist_missing_node.spice]: switch node a1n is not a net of .subckt lo4band_bank; the bench probes the switch nodes by name, so the netlist must keep them"

test netlist-wrong-ports {ports out of order fail} {
    error_of {bank_off::prepare_netlist [bank_off::read_text [case netlist_wrong_ports.spice]] [case netlist_wrong_ports.spice]}
} "[case netlist_wrong_ports.spice]: the ports of .subckt lo4band_bank are 'outp outn vbias vtune b0 b1 vdd vss', not 'outp outn vtune vbias b0 b1 vdd vss'"

test netlist-lib {a netlist that loads the kit fails} {
    error_of {bank_off::prepare_netlist [bank_off::read_text [case netlist_lib.spice]] [case netlist_lib.spice]}
} "[case netlist_lib.spice] holds a .lib line, and the bench gives the kit's models itself: '.lib /opt/pdk/sky130A/libs.tech/ngspice/sky130.lib.spice tt'"

test netlist-twice {a bank defined twice fails} {
    error_of {bank_off::prepare_netlist [bank_off::read_text [case netlist_twice.spice]] [case netlist_twice.spice]}
} "[case netlist_twice.spice] defines .subckt lo4band_bank 2 times, and ngspice would keep the first"

test netlist-no-ends {a bank without .ends fails} {
    error_of {bank_off::prepare_netlist [bank_off::read_text [case netlist_no_ends.spice]] [case netlist_no_ends.spice]}
} "[case netlist_no_ends.spice]: .subckt lo4band_bank has no .ends"

test netlist-no-bank {a netlist of another cell fails} {
    error_of {bank_off::prepare_netlist ".subckt lo4band_core vdd vss ibias outp outn\nX0 outp outn vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15\n.ends\n" core.spice}
} {core.spice holds no .subckt lo4band_bank}

test netlist-relative-include {a relative include is made absolute against the netlist's folder} {
    set text [bank_off::prepare_netlist [bank_off::read_text [case netlist_relative_include.spice]] [case netlist_relative_include.spice]]
    expr {[string first ".include \"[case parasitics.spice]\"" $text] >= 0}
} {1}

test netlist-missing {a missing netlist fails before any run} {
    lassign [run_bench -netlist [case no_such_bank.spice] -out [file join $rundir missing]] status output
    list $status [string match "bank_off: FAIL no netlist [case no_such_bank.spice];*" $output] [file exists [file join $rundir missing]]
} {1 1 0}

test options-vcm {a common mode outside the supply fails} {
    run_bench -netlist [case netlist_schematic.spice] -vcm 1.9
} {1 {bank_off: FAIL -vcm must be a voltage between 0 and 1.8 V, not '1.9'}}

test options-both {-netlist and -figures together fail} {
    lindex [run_bench -netlist [case netlist_schematic.spice] -figures [case figures_pass.txt]] 0
} {1}

puts "bank_off.test: the bench on the schematic netlist"

# Netlist the schematic and run the bench once
# The run takes about 35 s, four ngspice runs two at once.
proc schematic_run {} {
    if {[info exists ::schematic_result]} {
        return $::schematic_result
    }
    file delete -force $::rundir
    file mkdir $::rundir
    if {[catch {exec sh [file join $::root xschem netlist.sh] lo4band_bank $::rundir sim 2>@1} output]} {
        set ::schematic_result [list 1 "netlisting failed: $output" 0]
        return $::schematic_result
    }
    set started [clock milliseconds]
    lassign [run_bench -netlist [file join $::rundir sim lo4band_bank.spice] -out [file join $::rundir run]] status output
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    puts $output
    puts [format "bank_off.test: the bench ran in %.1f s" $seconds]
    set ::schematic_result [list $status $output $seconds]
    return $::schematic_result
}

test bench-schematic {the bench passes the schematic's bank within two minutes} {
    lassign [schematic_run] status output seconds
    list $status [lindex [split [string trim $output] \n] end] [expr {$seconds < 120}]
} {0 {bank_off: PASS} 1}

test second-method-ac {the 10 mV transient agrees with .ac within 2 % at both vtune values} {
    lassign [schematic_run] status output seconds
    regexp -all -line {second method: .*: PASS$} $output
} {2}

cleanupTests
