# Bank operating point bench tests

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases bank_op]
set rundir [file join $root build tests bank_op]
source [file join $root benches bank_op.tcl]

proc case {name} {
    return [file join $::cases $name]
}

proc error_of {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

# Judge a figures case and return the overall verdict and the failed nodes
proc verdict {name} {
    set result [bank_op::judge [bank_op::read_figures [case $name]]]
    set failed {}
    foreach row [concat [dict get $result rows] [dict get $result dividers]] {
        if {![dict get $row pass]} {
            lappend failed [expr {[dict exists $row node] ? "[dict get $row code] [dict get $row node]" : "divider"}]
        }
    }
    return [list [expr {[dict get $result pass] ? "PASS" : "FAIL"}] $failed]
}

# Return the printed check of one corner and code that starts with the group's label
proc check {name code label} {
    set result [bank_op::judge [bank_op::read_figures [case $name]]]
    foreach item [dict get $result checks] {
        lassign $item corner where text pass
        if {$where eq $code && [string match "* code $code: $label *" $text]} {
            return [list [expr {$pass ? "PASS" : "FAIL"}] $text]
        }
    }
    return "no check $code $label"
}

# Rows of one code of a figures case
proc code_rows {name code} {
    set read [bank_op::read_figures [case $name]]
    return [bank_op::judge_code tt $code [dict get $read figures tt $code]]
}

# Run the bench as a separate tclsh and return its exit code and output
proc run_bench {args} {
    set code [catch {exec tclsh [file join $::root benches bank_op.tcl] {*}$args 2>@1} output options]
    set status 0
    if {$code} {
        set status [lindex [dict get $options -errorcode] end]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $status $output]
}

puts "bank_op.test: truth table"

# The code table of the plan, as DECOR architecture, section The band plan, gives it
set plan_table {
    00 4 0 0 0
    01 3 1 0 0
    10 2 1 1 0
    11 1 1 1 1
}

test truth-plan {the bench's truth table is the plan's code table, row by row} {
    set differences {}
    foreach {code band t1 t2 t3} $plan_table {
        set row [dict get $bank_op::truth $code]
        if {[list [dict get $row band] [dict get $row t1] [dict get $row t2] [dict get $row t3]] ne [list $band $t1 $t2 $t3]} {
            lappend differences $code
        }
    }
    list [lsort [dict keys $bank_op::truth]] $differences
} {{00 01 10 11} {}}

test truth-logic {each row follows t1 = b0 or b1, t2 = b1 and t3 = b0 and b1} {
    set result {}
    dict for {code row} $bank_op::truth {
        lassign [split $code ""] b1 b0
        lappend result [expr {[dict get $row t1] == ($b0 || $b1) && [dict get $row t2] == $b1 && [dict get $row t3] == ($b0 && $b1)}]
    }
    set result
} {1 1 1 1}

test truth-expected {code 10 expects branches 1 and 2 on and branch 3 off} {
    set expected [bank_op::expected 10]
    lmap node {t1 t1b nb1 a1p t2 nb2 a2n t3 t3b nb3 a3p a3n} {dict get $expected $node}
} {{line vdd} {line vss} {driver vss} on {line vdd} {driver vss} on {line vss} {line vdd} {driver vbias} off off}

test truth-band-4 {code 00 expects every line low, every complement high and every switch node off} {
    set expected [bank_op::expected 00]
    lsort -unique [lmap node [concat $bank_op::lines $bank_op::drivers $bank_op::switch_nodes] {dict get $expected $node}]
} {{driver vbias} {line vdd} {line vss} off}

test truth-unknown-code {a code outside the table fails} {
    error_of {bank_op::expected 12}
} {code '12' is not one of 11, 10, 01, 00}

puts "bank_op.test: limits"

test judge-pass {the pass case passes at both corners} {
    list [verdict figures_pass.txt] [llength [dict get [bank_op::read_figures [case figures_pass.txt]] corners]]
} {{PASS {}} 2}

test line-high-inside {a line 0.099 V below vdd passes} {
    list [verdict figures_line_high_inside.txt] [lindex [check figures_line_high_inside.txt 01 "decoder lines"] 0]
} {{PASS {}} PASS}

test line-high-outside {a line 0.101 V below vdd fails} {
    list [verdict figures_line_high_outside.txt] [check figures_line_high_outside.txt 01 "decoder lines"]
} {{FAIL {{01 t1}}} {FAIL {tt code 01: decoder lines within 100 mV of their rails, worst t1 at 1.6990 V, 101.000 mV off vdd}}}

test line-low-inside {a complement 0.099 V above vss passes} {
    verdict figures_line_low_inside.txt
} {PASS {}}

test line-low-outside {a complement 0.101 V above vss fails} {
    list [verdict figures_line_low_outside.txt] [check figures_line_low_outside.txt 10 "decoder lines"]
} {{FAIL {{10 t2b}}} {FAIL {tt code 10: decoder lines within 100 mV of their rails, worst t2b at 0.1010 V, 101.000 mV off vss}}}

test driver-inside {a driver output 0.099 V below vbias passes} {
    verdict figures_driver_inside.txt
} {PASS {}}

test driver-outside {a driver output 0.101 V below vbias fails} {
    list [verdict figures_driver_outside.txt] [check figures_driver_outside.txt 01 "driver outputs"]
} {{FAIL {{01 nb2}}} {FAIL {tt code 01: driver outputs within 100 mV of their rails, worst nb2 at 0.8988 V, 101.000 mV off vbias}}}

test off-low-inside {an off node at 0.801 V passes} {
    verdict figures_off_low_inside.txt
} {PASS {}}

test off-low-outside {an off node at 0.799 V fails} {
    list [verdict figures_off_low_outside.txt] [check figures_off_low_outside.txt 01 "off switch nodes"]
} {{FAIL {{01 a2n}}} {FAIL {tt code 01: off switch nodes between 0.8 V and 1.2 V, lowest a2n at 0.7990 V, highest a2p at 0.9998 V}}}

test off-high-inside {an off node at 1.199 V passes} {
    verdict figures_off_high_inside.txt
} {PASS {}}

test off-high-outside {an off node at 1.201 V fails} {
    list [verdict figures_off_high_outside.txt] [check figures_off_high_outside.txt 10 "off switch nodes"]
} {{FAIL {{10 a3p}}} {FAIL {tt code 10: off switch nodes between 0.8 V and 1.2 V, lowest a3n at 0.9998 V, highest a3p at 1.2010 V}}}

test on-inside {an on node 0.099 V above vss passes} {
    verdict figures_on_inside.txt
} {PASS {}}

test on-outside {an on node 0.101 V above vss fails} {
    list [verdict figures_on_outside.txt] [check figures_on_outside.txt 11 "on switch nodes"]
} {{FAIL {{11 a1n}}} {FAIL {tt code 11: on switch nodes within 100 mV of vss, worst a1n at 101.000 mV}}}

test groups-per-code {code 11 has no off group and code 00 no on group} {
    set result [bank_op::judge [bank_op::read_figures [case figures_line_low_inside.txt]]]
    set labels {}
    foreach item [dict get $result checks] {
        lassign $item - code text
        regexp {^tt(?: code \S+)?: ([a-z ,]+?) (within|between|against|vbias)} $text -> label
        lappend labels "$code $label"
    }
    set labels
} {{11 decoder lines} {11 driver outputs} {11 on switch nodes} {10 decoder lines} {10 driver outputs} {10 off switch nodes} {10 on switch nodes} {01 decoder lines} {01 driver outputs} {01 off switch nodes} {01 on switch nodes} {00 decoder lines} {00 driver outputs} {00 off switch nodes} {00 second method,}}

puts "bank_op.test: worst nodes in either order"

test worst-line-first {the line farthest from its rail is found when it comes first} {
    dict get [bank_op::worst_line [code_rows figures_worst_first.txt 10]] node
} {t1}

test worst-line-last {the line farthest from its rail is found when it comes last} {
    dict get [bank_op::worst_line [code_rows figures_worst_last.txt 10]] node
} {t3b}

test worst-driver-first {the driver output farthest from vbias is found when it comes first} {
    set rows [lmap row [code_rows figures_worst_first.txt 00] {expr {[dict get $row kind] eq "driver" ? $row : [continue]}}]
    dict get [bank_op::worst_line $rows] node
} {nb1}

test worst-driver-last {the driver output farthest from vbias is found when it comes last} {
    set rows [lmap row [code_rows figures_worst_last.txt 00] {expr {[dict get $row kind] eq "driver" ? $row : [continue]}}]
    dict get [bank_op::worst_line $rows] node
} {nb3}

test off-range-first {the lowest off node comes first and the highest last} {
    lmap row [bank_op::off_range [code_rows figures_worst_first.txt 00]] {dict get $row node}
} {a1p a3n}

test off-range-last {the lowest off node comes last and the highest first} {
    lmap row [bank_op::off_range [code_rows figures_worst_last.txt 00]] {dict get $row node}
} {a3n a1p}

test worst-on-first {the on node farthest from vss is found when it comes first} {
    dict get [bank_op::worst_on [code_rows figures_worst_first.txt 11]] node
} {a1p}

test worst-on-last {the on node farthest from vss is found when it comes last} {
    dict get [bank_op::worst_on [code_rows figures_worst_last.txt 11]] node
} {a3n}

test summary-first {the corner's summary names the worst line and the off range over all codes} {
    set read [bank_op::read_figures [case figures_worst_first.txt]]
    set summary [bank_op::corner_summary [dict get [bank_op::judge $read] rows] tt]
    list [dict get $summary line node] [dict get $summary line code] [format %.1f [expr {1e3 * [dict get $summary line off]}]] \
        [dict get $summary lowest value] [dict get $summary highest value] [dict get $summary on node]
} {t1 10 60.0 0.85 1.15 a1p}

test summary-last {the same summary with every pair swapped} {
    set read [bank_op::read_figures [case figures_worst_last.txt]]
    set summary [bank_op::corner_summary [dict get [bank_op::judge $read] rows] tt]
    list [dict get $summary line node] [dict get $summary line code] [format %.1f [expr {1e3 * [dict get $summary line off]}]] \
        [dict get $summary lowest node] [dict get $summary highest node] [dict get $summary on node]
} {t3b 10 60.0 a3n a1p a3n}

puts "bank_op.test: the divider by hand"

test divider-inside {vbias 0.99 % above vdd x 5 / 9 passes} {
    verdict figures_divider_inside.txt
} {PASS {}}

test divider-outside {vbias 1.01 % above vdd x 5 / 9 fails} {
    verdict figures_divider_outside.txt
} {FAIL divider}

test divider-below {vbias 1.01 % below the hand value fails, and 0.99 % below passes} {
    set result {}
    foreach value {0.9899 0.9901} {
        lappend result [dict get [bank_op::divider_row tt [dict create vdd 1.8 vbias $value] {4 5}] pass]
    }
    set result
} {0 1}

test divider-swapped {a divider read the wrong way round puts the hand value at 0.8 V} {
    set row [bank_op::divider_row tt [dict create vdd 1.8 vbias 1.0] {5 4}]
    list [format %.3f [dict get $row hand]] [dict get $row pass]
} {0.800 0}

test divider-sizes {the divider's units are read from the sizes} {
    bank_op::read_divider [case sizes.tcl]
} {4 5}

test divider-no-bottom {sizes without the bottom units fail} {
    error_of {bank_op::read_divider [case sizes_no_bottom.tcl]}
} "[case sizes_no_bottom.tcl] sets divider_bottom_units 0 times, not once"

test divider-garbled {a fractional unit count fails} {
    error_of {bank_op::read_divider [case sizes_garbled.tcl]}
} "[case sizes_garbled.tcl]: divider_bottom_units '5.5' is not a unit count"

test divider-no-sizes {missing sizes fail} {
    string match "no sizes *; run 'make sizes' first" [error_of {bank_op::read_divider [case no_such_sizes.tcl]}]
} 1

puts "bank_op.test: missing and garbled figures"

test figures-missing {a figure missing from the header fails} {
    error_of {bank_op::read_figures [case figures_missing.txt]}
} "figure a3n is missing from the header of [case figures_missing.txt]"

test figures-missing-code {a code missing from a corner fails} {
    error_of {bank_op::read_figures [case figures_missing_code.txt]}
} "code 01 of corner tt is missing from [case figures_missing_code.txt]"

test figures-missing-corner {a listed corner without rows fails} {
    error_of {bank_op::read_figures [case figures_missing_corner.txt]}
} "code 11 of corner ss_cold is missing from [case figures_missing_corner.txt]"

test figures-garbled {a figure with a unit fails} {
    error_of {bank_op::read_figures [case figures_garbled.txt]}
} "[case figures_garbled.txt] line 7: a2p is not a number: '0.9998V'"

test figures-nan {a figure that reads nan fails} {
    error_of {bank_op::read_figures [case figures_nan.txt]}
} "[case figures_nan.txt] line 8: a1p is not a number: 'nan'"

test figures-short-row {a row with a value fewer than the header fails} {
    string match "[case figures_short_row.txt] line 6 holds 18 values for 19 figures: *" \
        [error_of {bank_op::read_figures [case figures_short_row.txt]}]
} 1

test figures-wrong-bit {a band-select source off its code fails the run} {
    error_of {bank_op::judge [bank_op::read_figures [case figures_wrong_bit.txt]]}
} {corner tt code 11: b0 reads 0.0000 V, not 1.8000 V, so the band-select source did not take the code}

test figures-no-file {a missing figures file fails} {
    error_of {bank_op::read_figures [case no_such_figures.txt]}
} "cannot read the figures file [case no_such_figures.txt]"

test figures-command-pass {the bench judges the pass case without ngspice and exits 0} {
    lassign [run_bench -figures [case figures_pass.txt]] status output
    list $status [lindex [split [string trim $output] \n] end]
} {0 {bank_op: PASS, 122 checks at 2 corners}}

test figures-command-fail {the bench exits 1 on a failed limit and prints the failed check} {
    lassign [run_bench -figures [case figures_off_low_outside.txt]] status output
    list $status [lindex [split [string trim $output] \n] end] \
        [regexp -line {^bank_op: tt code 01: off switch nodes .*lowest a2n at 0\.7990 V.*: FAIL$} $output]
} {1 {bank_op: FAIL, 1 of 61 checks at 1 corners outside their limits} 1}

test figures-command-garbled {the bench exits 1 on a garbled figures file} {
    lassign [run_bench -figures [case figures_garbled.txt]] status output
    list $status [string match "bank_op: FAIL *a2p is not a number*" [lindex [split [string trim $output] \n] end]]
} {1 1}

test options-figures-alone {-figures with another option fails} {
    lindex [run_bench -figures [case figures_pass.txt] -jobs 1] 0
} {1}

test options-jobs {more than two ngspice runs at once is refused} {
    error_of {bank_op::parse_args {-jobs 3}}
} {-jobs must be 1 or 2, not '3'}

puts "bank_op.test: ngspice logs"

test log-good {every figure of the tt run is read} {
    set figures [bank_op::parse_log [bank_op::read_text [case run_good.out]]]
    list [dict size $figures] [dict size [dict get $figures 00]] [dict get $figures 10 nb3] [dict get $figures 11 t1]
} {4 19 0.999793 1.8}

test log-missing {a missing figure fails} {
    error_of {bank_op::parse_log [bank_op::read_text [case run_missing_figure.out]]}
} {figure a2n of code 01 is missing from the ngspice output}

test log-garbled {a garbled figure fails} {
    error_of {bank_op::parse_log [bank_op::read_text [case run_garbled_figure.out]]}
} {figure nb3 of code 10 is not a number: '0.999793V'}

test log-garbled-line {a figure line naming no code of the table fails} {
    error_of {bank_op::parse_log [bank_op::read_text [case run_garbled_line.out]]}
} {garbled line in the ngspice output: 'FIG 12 nb3 0.999793'}

test log-missing-node {a node that the bank does not have fails on ngspice's warning} {
    string match "ngspice: *vector x1.xbank.t9 is not available*" [error_of {bank_op::parse_log [bank_op::read_text [case run_missing_node.out]]}]
} 1

test log-twice {a figure printed twice fails} {
    error_of {bank_op::parse_log "[bank_op::read_text [case run_good.out]]\nFIG 11 t1 1.8\n"}
} {figure t1 of code 11 is printed twice}

test log-empty {an empty output fails} {
    error_of {bank_op::parse_log ""}
} {figure b1 of code 11 is missing from the ngspice output}

puts "bank_op.test: netlists"

proc prepare {name} {
    return [bank_op::prepare_netlist [bank_op::read_text [case $name]] [case $name]]
}

test netlist-good {the reduced block is taken, its include made absolute and its .end dropped} {
    set prepared [prepare netlist_good.spice]
    list [dict get $prepared instance] [dict get $prepared connections vbias] \
        [expr {[string first ".include \"[case lo4band_spiral_ladder.spice]\"" [dict get $prepared text]] >= 0}] \
        [regexp -line -nocase {^\.end$} [dict get $prepared text]]
} {xbank vbias 1 0}

test netlist-probes {bank nodes are read inside the instance and ports on the outermost net} {
    set prepared [prepare netlist_good.spice]
    lmap node {t1b t1 a3n vbias vdd vss} {bank_op::probe_name $node $prepared}
} {x1.xbank.t1b x1.t1 x1.xbank.a3n x1.vbias vdd 0}

test netlist-deck {the deck sets each code before its .op and reads every node} {
    set prepared [prepare netlist_good.spice]
    set deck [bank_op::deck_text {tt tt 27.0} {{.include "models.spice"}} /tmp/lo4band.spice $prepared 1.8 1e-4]
    list [regexp -all -line {^op$} $deck] [regexp -all -line {^echo "FIG } $deck] \
        [regexp {alter vb1 dc = 1.8\nalter vb0 dc = 0\nop\n} $deck] \
        [regexp -line {^Iref ibias 0 DC 0.0001$} $deck] [regexp -line {^Vtune vtune 0 0.9$} $deck] \
        [regexp -line {^let f_nb2 = v\(x1.xbank.nb2\)$} $deck] [regexp -line {^set num_threads=1$} $deck]
} {4 76 1 1 1 1 1}

test netlist-missing-node {a bank without the net t2 fails by name} {
    error_of {prepare netlist_missing_node.spice}
} "[case netlist_missing_node.spice]: node t2 is not a net of .subckt lo4band_bank; the bench reads the decoder lines, driver outputs and switch nodes by name"

test netlist-wrong-ports {a bank on its earlier ports fails} {
    error_of {prepare netlist_wrong_ports.spice}
} "[case netlist_wrong_ports.spice]: the ports of .subckt lo4band_bank are 'outp outn vtune vbias b0 b1 vdd vss', not 'outp outn vbias b0 b1 vdd vss t1 t2 t3'"

test netlist-two-banks {a block with two banks fails} {
    error_of {prepare netlist_two_banks.spice}
} "[case netlist_two_banks.spice]: .subckt lo4band holds 2 instances of lo4band_bank, and the bench reads exactly one"

test netlist-lvs {the LVS form fails} {
    string match "[case netlist_lvs.spice] holds the spiral's res_generic_m5 marker, so it is in LVS form*" [error_of {prepare netlist_lvs.spice}]
} 1

test netlist-lib {a netlist that loads the kit fails} {
    string match "[case netlist_lib.spice] holds a .lib line*" [error_of {prepare netlist_lib.spice}]
} 1

test netlist-missing-include {an include that cannot be read fails} {
    error_of {prepare netlist_missing_include.spice}
} "[case netlist_missing_include.spice] includes [case no_such_ladder.spice], which cannot be read"

test netlist-empty {an empty netlist fails} {
    error_of {bank_op::prepare_netlist "" empty.spice}
} {empty.spice holds no .subckt lo4band}

puts "bank_op.test: whole runs"

file delete -force $rundir
file mkdir $rundir

test run-missing-netlist {a missing netlist fails before any run} {
    lassign [run_bench -netlist [case no_such_block.spice] -sizes $cases -out [file join $rundir missing]] status output
    list $status [string match "bank_op: FAIL no netlist [case no_such_block.spice];*" $output] [file exists [file join $rundir missing]]
} {1 1 0}

test run-ngspice-error {an ngspice error fails the run and leaves no table} {
    set out [file join $rundir nokit]
    lassign [run_bench -netlist [case netlist_nokit.spice] -sizes $cases -out $out] status output
    list $status [regexp {bank_op: FAIL corner tt(_cold)?: ngspice exited with 1 \(see .*ngspice.log\); ngspice: Error: unknown subckt: x1.xbank.xms1 } $output] \
        [file exists [file join $out table.md]] [file exists [file join $out figures.txt]]
} {1 1 0 0}

# Netlist the committed block and run the bench once on the sized lo4band
# The run needs build/lo4band from 'make sizes' and takes about 10 s.
proc block_run {} {
    if {[info exists ::block_result]} {
        return $::block_result
    }
    set started [clock milliseconds]
    set ::block_result [run_bench -out [file join $::rundir block]]
    puts [lindex $::block_result 1]
    puts [format "bank_op.test: the bench ran in %.1f s" [expr {([clock milliseconds] - $started) / 1000.0}]]
    return $::block_result
}

test run-block {the sized lo4band passes at all seven corners} {
    lassign [block_run] status output
    list $status [lindex [split [string trim $output] \n] end]
} {0 {bank_op: PASS, 427 checks at 7 corners}}

test run-block-table {the table holds one result row and one section for each corner} {
    block_run
    set table [bank_op::read_text [file join $rundir block table.md]]
    list [regexp -all -line {^\| (tt|tt_cold|tt_hot|ss_cold|ss_hot|ff_cold|ff_hot) \| [0-9.]+ \| 1\.0000 \|.*\| PASS \|$} $table] \
        [regexp -all -line {^## } $table]
} {7 7}

test run-block-figures {the figures file the run wrote judges the same without ngspice} {
    block_run
    lassign [run_bench -figures [file join $rundir block figures.txt]] status output
    list $status [lindex [split [string trim $output] \n] end]
} {0 {bank_op: PASS, 427 checks at 7 corners}}

cleanupTests
