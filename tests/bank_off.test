# Bank off-state bench tests

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases bank_off]
set rundir [file join $root build tests bank_off]
source [file join $root benches bank_off.tcl]

# Solve figure that the judging cases are set against, inside 1 % of their 82.65 fF
set matched 8.3e-14

# Measured window of the bench
lassign [bank_off::window $bank_off::settle_periods $bank_off::measured_periods] from to

proc case {name} {
    return [file join $::cases $name]
}

proc error_of {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

# Judge a figures case and return the verdict and each row's
proc verdicts {name {predicted ""}} {
    if {$predicted eq ""} {
        set predicted $::matched
    }
    set result [bank_off::judge [bank_off::read_figures [case $name]] $predicted]
    set rows {}
    foreach row [dict get $result rows] {
        lappend rows [dict get $row name] [expr {[dict get $row pass] ? "PASS" : "FAIL"}]
    }
    return [list [expr {[dict get $result pass] ? "PASS" : "FAIL"}] $rows]
}

# Return the verdict and text of one row
proc row {name figure {predicted ""}} {
    if {$predicted eq ""} {
        set predicted $::matched
    }
    set result [bank_off::judge [bank_off::read_figures [case $name]] $predicted]
    foreach row [dict get $result rows] {
        if {[dict get $row name] eq $figure} {
            return [list [expr {[dict get $row pass] ? "PASS" : "FAIL"}] [dict get $row text]]
        }
    }
    return "no row $figure"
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
    list [dict size $figures] [dict get $figures least_a3p] [dict get $figures c_ac]
} {31 0.428494 8.2615E-14}

test log-missing {a missing figure fails} {
    error_of {bank_off::parse_log [bank_off::read_text [case run_missing_figure.out]]}
} {figure least_a2n is missing from the ngspice output}

test log-garbled {a garbled figure fails} {
    error_of {bank_off::parse_log [bank_off::read_text [case run_garbled_figure.out]]}
} {figure c_ac is not a number: '8.2615E-1.4'}

test log-failed-measure {a failed measure fails} {
    error_of {bank_off::parse_log [bank_off::read_text [case run_failed_measure.out]]}
} {ngspice: Error: measure  least_a3n  min(TRIG) : no such vector as 'v(x1.a3n)'}

test log-cut {output that stops before the transient fails} {
    error_of {bank_off::parse_log [bank_off::read_text [case run_cut.out]]}
} {figure i_cos is missing from the ngspice output}

test log-empty {an empty output fails} {
    error_of {bank_off::parse_log ""}
} {figure i_cos is missing from the ngspice output}

test log-timestep {a transient that stops on its time step fails} {
    set text [bank_off::read_text [case run_good.out]]
    error_of {bank_off::parse_log "doAnalyses: TRAN:  Timestep too small; time = 4.1e-10, timestep = 1.25e-22: trouble with node \"x1.a2p\"\n$text"}
} {ngspice: doAnalyses: TRAN:  Timestep too small; time = 4.1e-10, timestep = 1.25e-22: trouble with node "x1.a2p"}

test log-twice {a figure printed twice fails} {
    set text [bank_off::read_text [case run_good.out]]
    error_of {bank_off::parse_log "$text\nFIG c_ac 8.3E-14\n"}
} {figure c_ac is printed twice}

puts "bank_off.test: capacitance from the fundamentals"

test derive-good {the large-drive run of the schematic gives 83.09 fF} {
    set figures [bank_off::derive [bank_off::parse_log [bank_off::read_text [case run_good.out]]] 0.6 $from $to]
    list [format %.2f [expr {1e15 * [dict get $figures c_tran]}]] [format %.4f [dict get $figures drive]] \
        [dict get $figures least_a3p]
} {83.09 1.2001 0.428494}

test derive-known {a pure capacitive current gives back its capacitance} {
    # Take 100 fF and 0.1 mS under a 1.2 V sine over the measured window.
    set omega [expr {2 * acos(-1) * 2.5e9}]
    set half [expr {($to - $from) / 2}]
    set raw [bank_off::parse_log [bank_off::read_text [case run_good.out]]]
    dict set raw v_cos 0.0
    dict set raw v_sin [expr {1.2 * $half}]
    dict set raw i_cos [expr {100e-15 * $omega * 1.2 * $half}]
    dict set raw i_sin [expr {1e-4 * 1.2 * $half}]
    set figures [bank_off::derive $raw 0.6 $from $to]
    list [format %.3f [expr {1e15 * [dict get $figures c_tran]}]] [format %.4f [expr {1e3 * [dict get $figures g_tran]}]]
} {100.000 0.1000}

test derive-phase {a drive with a cosine part gives the same capacitance} {
    # Turn the same 100 fF by 30 degrees, as a drive that starts off its zero crossing would.
    set omega [expr {2 * acos(-1) * 2.5e9}]
    set half [expr {($to - $from) / 2}]
    set turn [expr {acos(-1) / 6}]
    set raw [bank_off::parse_log [bank_off::read_text [case run_good.out]]]
    dict set raw v_cos [expr {1.2 * $half * sin($turn)}]
    dict set raw v_sin [expr {1.2 * $half * cos($turn)}]
    dict set raw i_cos [expr {100e-15 * $omega * 1.2 * $half * cos($turn)}]
    dict set raw i_sin [expr {-100e-15 * $omega * 1.2 * $half * sin($turn)}]
    set figures [bank_off::derive $raw 0.6 $from $to]
    format %.3f [expr {1e15 * [dict get $figures c_tran]}]
} {100.000}

test derive-short {a transient that ends before the window fails} {
    error_of {bank_off::derive [bank_off::parse_log [bank_off::read_text [case run_short.out]]] 0.6 $from $to}
} {the transient ends at 1.100 ns, before the measured window ends at 1.200 ns}

test derive-drive {a drive 2 % off its amplitude fails} {
    set raw [bank_off::parse_log [bank_off::read_text [case run_good.out]]]
    dict set raw v_sin [expr {1.02 * [dict get $raw v_sin]}]
    error_of {bank_off::derive $raw 0.6 $from $to}
} {the differential drive measures 1.224 V, not 1.2 V within 1 %}

test derive-amplitude {the 0.6 V run read as a 10 mV run fails} {
    error_of {bank_off::derive [bank_off::parse_log [bank_off::read_text [case run_good.out]]] 0.01 $from $to}
} {the differential drive measures 1.2 V, not 0.02 V within 1 %}

puts "bank_off.test: limits"

test judge-pass {the schematic's figures pass every row against a matching solve} {
    verdicts figures_pass.txt
} {PASS {start PASS least_a1p PASS least_a1n PASS least_a2p PASS least_a2n PASS least_a3p PASS least_a3n PASS added PASS agreement PASS solve PASS}}

test node-inside {a switch node at -0.099 V passes} {
    list [row figures_node_inside.txt least_a2n] [lindex [verdicts figures_node_inside.txt] 0]
} {{PASS {switch node a2n least -0.099 V, limit above -0.100 V}} PASS}

test node-outside {a switch node at -0.101 V fails} {
    list [row figures_node_outside.txt least_a2n] [lindex [verdicts figures_node_outside.txt] 0]
} {{FAIL {switch node a2n least -0.101 V, limit above -0.100 V}} FAIL}

test added-inside {an off bank that adds 1.99 fF passes} {
    list [row figures_added_inside.txt added 8e-14] [lindex [verdicts figures_added_inside.txt 8e-14] 0]
} {{PASS {added capacitance 1.99 fF (81.99 fF at 0.6 V less 80.00 fF at 10 mV), limit below 2.0 fF}} PASS}

test added-outside {an off bank that adds 2.01 fF fails} {
    list [row figures_added_outside.txt added 8e-14] [lindex [verdicts figures_added_outside.txt 8e-14] 0]
} {{FAIL {added capacitance 2.01 fF (82.01 fF at 0.6 V less 80.00 fF at 10 mV), limit below 2.0 fF}} FAIL}

test agree-above-inside {a 10 mV transient 1.99 % above .ac passes} {
    lindex [row figures_agree_above_inside.txt agreement] 0
} {PASS}

test agree-above-outside {a 10 mV transient 2.01 % above .ac fails} {
    row figures_agree_above_outside.txt agreement
} {FAIL {second method: 81.61 fF at 10 mV against 80.00 fF by .ac, +2.01 %, limit 2 %}}

test agree-below-inside {a 10 mV transient 1.99 % below .ac passes} {
    lindex [row figures_agree_below_inside.txt agreement] 0
} {PASS}

test agree-below-outside {a 10 mV transient 2.01 % below .ac fails} {
    row figures_agree_below_outside.txt agreement
} {FAIL {second method: 78.39 fF at 10 mV against 80.00 fF by .ac, -2.01 %, limit 2 %}}

test start-first {a node that starts 9 mV off vbias passes, and the farther node is named when it comes first} {
    row figures_start_first.txt start
} {PASS {switch node a1p starts farthest from vbias, at 0.9910 V, limit within 10 mV of 1.0 V}}

test start-last {a node that starts 11 mV off vbias fails, and the farther node is named when it comes last} {
    list [row figures_start_last.txt start] [lindex [verdicts figures_start_last.txt] 0]
} {{FAIL {switch node a3n starts farthest from vbias, at 1.0110 V, limit within 10 mV of 1.0 V}} FAIL}

test least-first {the least node is found when it comes first} {
    bank_off::least_node [bank_off::read_figures [case figures_least_first.txt]]
} {a1p 0.300}

test least-last {the least node is found when it comes last} {
    bank_off::least_node [bank_off::read_figures [case figures_least_last.txt]]
} {a3n 0.300}

test least-schematic {the least node of the schematic's figures is a3p} {
    bank_off::least_node [bank_off::read_figures [case figures_pass.txt]]
} {a3p 0.428}

puts "bank_off.test: the solve's off-bank capacitance"

test predicted-read {the solve's figure at ff_hot is read from predicted.tcl} {
    bank_off::read_predicted [case predicted_solve.tcl] ff_hot
} {1.14912e-13}

test solve-above-inside {an off bank 4.99 % above the solve passes} {
    set predicted [bank_off::read_predicted [case predicted_100f.tcl] ff_hot]
    list [row figures_solve_above_inside.txt solve $predicted] [lindex [verdicts figures_solve_above_inside.txt $predicted] 0]
} {{PASS {off bank 104.99 fF at 10 mV against 100.00 fF in the solve at ff_hot, +4.99 %, limit 5 %}} PASS}

test solve-above-outside {an off bank 5.01 % above the solve fails} {
    set predicted [bank_off::read_predicted [case predicted_100f.tcl] ff_hot]
    list [row figures_solve_above_outside.txt solve $predicted] [lindex [verdicts figures_solve_above_outside.txt $predicted] 0]
} {{FAIL {off bank 105.01 fF at 10 mV against 100.00 fF in the solve at ff_hot, +5.01 %, limit 5 %}} FAIL}

test solve-below-inside {an off bank 4.99 % below the solve passes} {
    set predicted [bank_off::read_predicted [case predicted_100f.tcl] ff_hot]
    list [row figures_solve_below_inside.txt solve $predicted] [lindex [verdicts figures_solve_below_inside.txt $predicted] 0]
} {{PASS {off bank 95.01 fF at 10 mV against 100.00 fF in the solve at ff_hot, -4.99 %, limit 5 %}} PASS}

test solve-below-outside {an off bank 5.01 % below the solve fails} {
    set predicted [bank_off::read_predicted [case predicted_100f.tcl] ff_hot]
    list [row figures_solve_below_outside.txt solve $predicted] [lindex [verdicts figures_solve_below_outside.txt $predicted] 0]
} {{FAIL {off bank 94.99 fF at 10 mV against 100.00 fF in the solve at ff_hot, -5.01 %, limit 5 %}} FAIL}

test predicted-missing {a missing predicted.tcl fails} {
    error_of {bank_off::read_predicted [case no_such_predicted.tcl] ff_hot}
} "cannot read the solve's prediction [case no_such_predicted.tcl] (decor size vco writes it; run make sizes)"

test predicted-garbled {an off_bank line without its closing brace fails} {
    error_of {bank_off::read_predicted [case predicted_garbled.tcl] ff_hot}
} "[case predicted_garbled.tcl] line 8 is not 'set NAME VALUE': 'set off_bank {tt 1.2413e-13 tt_cold 1.23052e-13 tt_hot 1.25222e-13 ss_cold 1.32895e-13 ss_hot 1.35356e-13 ff_cold 1.13043e-13 ff_hot 1.14912e-13'"

test predicted-odd {an off_bank list without its last value fails} {
    error_of {bank_off::read_predicted [case predicted_odd.tcl] ff_hot}
} "[case predicted_odd.tcl] line 8: off_bank is not a list of corner and capacitance pairs"

test predicted-no-corner {an off_bank list without ff_hot fails} {
    error_of {bank_off::read_predicted [case predicted_no_corner.tcl] ff_hot}
} "[case predicted_no_corner.tcl] line 8: off_bank has no corner ff_hot"

test predicted-unit {an off_bank value with a unit fails} {
    error_of {bank_off::read_predicted [case predicted_unit.tcl] ff_hot}
} "[case predicted_unit.tcl] line 8: off_bank at ff_hot is not a capacitance in F: '114.9f'"

test predicted-no-line {a predicted.tcl without off_bank fails} {
    error_of {bank_off::read_predicted [case predicted_no_off_bank.tcl] ff_hot}
} "[case predicted_no_off_bank.tcl] holds no off_bank line"

test predicted-twice {off_bank given twice fails} {
    error_of {bank_off::read_predicted [case predicted_twice.tcl] ff_hot}
} "[case predicted_twice.tcl] line 9 gives off_bank a second time"

test predicted-corner-twice {ff_hot given twice in off_bank fails} {
    error_of {bank_off::read_predicted [case predicted_corner_twice.tcl] ff_hot}
} "[case predicted_corner_twice.tcl] line 8: off_bank gives corner ff_hot twice"

test predicted-command {a command among the set lines fails} {
    error_of {bank_off::read_predicted [case predicted_command.tcl] ff_hot}
} "[case predicted_command.tcl] line 9 is not 'set NAME VALUE': 'puts hello'"

test predicted-not-positive {a solve figure that is not a positive number fails the judge} {
    error_of {bank_off::judge [bank_off::read_figures [case figures_pass.txt]] 0}
} {the solve's off-bank capacitance must be a positive number, not '0'}

test predicted-command-line {the bench stops on a missing predicted file before it judges} {
    run_bench -figures [case figures_pass.txt] -predicted [case no_such_predicted.tcl]
} [list 1 "bank_off: FAIL cannot read the solve's prediction [case no_such_predicted.tcl] (decor size vco writes it; run make sizes)"]

puts "bank_off.test: missing and garbled figures"

test figures-missing {a missing figure fails} {
    error_of {bank_off::judge [bank_off::read_figures [case figures_missing.txt]] $matched}
} {figure c_ac is missing}

test figures-garbled {a figure with a unit fails} {
    error_of {bank_off::read_figures [case figures_garbled.txt]}
} "[case figures_garbled.txt] line 10: least_a2p is not a number: '0.449V'"

test figures-nan {a figure that reads nan fails} {
    error_of {bank_off::read_figures [case figures_nan.txt]}
} "[case figures_nan.txt] line 15: c_small is not a number: 'nan'"

test figures-old-form {figures in the former form with a vtune tag fail} {
    error_of {bank_off::read_figures [case figures_old_form.txt]}
} "[case figures_old_form.txt] line 2 is not 'NAME VALUE': 'lo vtune 0.4'"

test figures-no-file {a missing figures file fails} {
    error_of {bank_off::read_figures [case no_such_figures.txt]}
} "cannot read the figures file [case no_such_figures.txt]"

test figures-command-fail {the bench judges a figures file and exits 1 on a failed limit} {
    lassign [run_bench -figures [case figures_node_outside.txt] -predicted [case predicted_solve.tcl]] status output
    list $status [lindex [split [string trim $output] \n] end]
} {1 {bank_off: FAIL, 2 of 10 figures outside their limits}}

test figures-command-pass {the bench judges a figures file and exits 0 when every row passes} {
    lassign [run_bench -figures [case figures_solve_below_inside.txt] -predicted [case predicted_100f.tcl]] status output
    list $status [lindex [split [string trim $output] \n] end]
} {0 {bank_off: PASS}}

puts "bank_off.test: netlists"

test netlist-schematic {the schematic's simulation form is taken} {
    set text [bank_off::prepare_netlist [bank_off::read_text [case netlist_schematic.spice]] [case netlist_schematic.spice]]
    regexp -line {^\.subckt lo4band_bank outp outn vbias b0 b1 vdd vss t1 t2 t3$} $text
} {1}

test netlist-extracted {the flat extracted form is taken, and its .end is dropped} {
    set text [bank_off::prepare_netlist [bank_off::read_text [case netlist_extracted.spice]] [case netlist_extracted.spice]]
    list [regexp -line -nocase {^\.end$} $text] [regexp -line {^\.ends lo4band_bank$} $text] [regexp -line {^Cw2 outn outp 3.1e-16$} $text]
} {0 1 1}

test netlist-missing-node {an extracted netlist without a3n fails by name} {
    error_of {bank_off::prepare_netlist [bank_off::read_text [case netlist_missing_node.spice]] [case netlist_missing_node.spice]}
} "[case netlist_missing_node.spice]: switch node a3n is not a net of .subckt lo4band_bank; the bench probes the switch nodes by name, so the netlist must keep them"

test netlist-wrong-ports {the former port order with vtune fails} {
    error_of {bank_off::prepare_netlist [bank_off::read_text [case netlist_wrong_ports.spice]] [case netlist_wrong_ports.spice]}
} "[case netlist_wrong_ports.spice]: the ports of .subckt lo4band_bank are 'outp outn vtune vbias b0 b1 vdd vss', not 'outp outn vbias b0 b1 vdd vss t1 t2 t3'"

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
    lassign [run_bench -netlist [case no_such_bank.spice] -predicted [case predicted_solve.tcl] -out [file join $rundir missing]] status output
    list $status [string match "*bank_off: FAIL no netlist [case no_such_bank.spice];*" $output] [file exists [file join $rundir missing]]
} {1 1 0}

puts "bank_off.test: options"

test options-vcm {a common mode outside the supply fails} {
    run_bench -netlist [case netlist_schematic.spice] -vcm 1.9
} {1 {bank_off: FAIL -vcm must be a voltage between 0 and 1.8 V, not '1.9'}}

test options-settle {a settling time of no period fails} {
    run_bench -netlist [case netlist_schematic.spice] -settle 0
} {1 {bank_off: FAIL -settle must be a whole number of periods from 1 to 50, not '0'}}

test options-measure {a measured window past 50 periods fails} {
    run_bench -netlist [case netlist_schematic.spice] -measure 51
} {1 {bank_off: FAIL -measure must be a whole number of periods from 1 to 50, not '51'}}

test options-both {-netlist and -figures together fail} {
    lindex [run_bench -netlist [case netlist_schematic.spice] -figures [case figures_pass.txt]] 0
} {1}

test options-figures-vcm {-figures with an option other than -predicted fails} {
    run_bench -figures [case figures_pass.txt] -vcm 0.6
} {1 {bank_off: FAIL -figures judges a written file and takes no option but -predicted}}

puts "bank_off.test: the bench on the schematic netlist"

# Netlist the schematic and run the bench once against the solve in build/lo4band
# The run takes about 2.5 s, two ngspice runs at once.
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

# Return the verdict of every row that the run printed
proc printed_rows {output} {
    set rows {}
    foreach {- text verdict} [regexp -all -inline -line {^bank_off: (.*): (PASS|FAIL)$} $output] {
        lappend rows [list $verdict $text]
    }
    return $rows
}

test bench-schematic {the schematic's bank meets every limit of its own within half a minute} {
    lassign [schematic_run] status output seconds
    set failed {}
    foreach row [printed_rows $output] {
        lassign $row verdict text
        if {$verdict eq "FAIL" && ![string match "off bank *" $text]} {
            lappend failed $text
        }
    }
    list [llength [printed_rows $output]] $failed [expr {$seconds < 30}]
} {10 {} 1}

test bench-schematic-solve {the run on the schematic sets its capacitance against the solve's figure at ff_hot} {
    lassign [schematic_run] status output seconds
    regexp -line {^bank_off: off bank [0-9.]+ fF at 10 mV against [0-9.]+ fF in the solve at ff_hot, [-+][0-9.]+ %, limit 5 %: (PASS|FAIL)$} $output
} {1}

test second-method-ac {the 10 mV transient agrees with .ac within 2 %} {
    lassign [schematic_run] status output seconds
    regexp -all -line {^bank_off: second method: .*: PASS$} $output
} {1}

cleanupTests
