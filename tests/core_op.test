# Core .op bench tests

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases core_op]
set rundir [file join $root build tests core_op]
source [file join $root benches core_op.tcl]

# Build ngspice output from a figure list
proc fig_text {figures} {
    set text "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
    foreach {name value} $figures {
        append text "FIG $name $value\n"
    }
    return $text
}

set good_figures {
    vsup 1.8 vcm 0.744 vcmn 0.744 vtail 1.587 vbias 0.587 idd 0.003449
    gm_n 0.03002 gds_n 0.001518 cgg_n 1.09e-13 vth_n 0.679
    gm_p 0.01058 gds_p 0.000793 cgg_p 3.08e-13 vth_p -0.582
    vdsat_t 0.117 id_t 0.000837
    g_1g6 -0.01852 c_1g6 4.19E-13 g_2g5 -0.0185 c_2g5 4.19E-13
    idd_b2 0.002926 idd_b3 0.002590 idd_b4 0.002248 vtail_b2 1.559 vtail_b3 1.545 vtail_b4 1.531
}

# Return the figures with one replaced or removed
proc with_figure {name value} {
    set figures [dict create {*}$::good_figures]
    if {$value eq "-"} {
        dict unset figures $name
    } else {
        dict set figures $name $value
    }
    return $figures
}

proc error_of {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

# Run the bench as a separate tclsh and return its exit code and output
proc run_bench {args} {
    set code [catch {exec tclsh [file join $::root benches core_op.tcl] {*}$args 2>@1} output options]
    set status 0
    if {$code} {
        set status [lindex [dict get $options -errorcode] end]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $status $output]
}

puts "core_op.test: log parsing"

test log-good {every figure is read} {
    set figures [core_op::parse_log [fig_text $good_figures]]
    list [dict size $figures] [dict get $figures gm_p]
} [list [expr {[llength $good_figures] / 2}] 0.01058]

test log-missing {a missing figure fails} {
    error_of {core_op::parse_log [fig_text [with_figure gm_p -]]}
} {figure gm_p is missing from the ngspice output}

test log-garbled {a garbled figure fails} {
    error_of {core_op::parse_log [fig_text [with_figure gm_p 8.9e-3x]]}
} {figure gm_p is not a number: '8.9e-3x'}

test log-empty {an empty figure fails} {
    error_of {core_op::parse_log [fig_text [with_figure vdsat_t ""]]}
} {figure vdsat_t is not a number: ''}

test log-nan {a figure that ngspice prints as nan fails} {
    error_of {core_op::parse_log [fig_text [with_figure gm_p nan]]}
} {figure gm_p is not a number: 'nan'}

test log-inf {a figure that ngspice prints as inf fails} {
    error_of {core_op::parse_log [fig_text [with_figure c_1g6 -inf]]}
} {figure c_1g6 is not a number: '-inf'}

test log-error {an ngspice error inside a progress line fails} {
    set text "[fig_text $good_figures] Reference value :  0.00000e+00Error: &nothere: no such variable.\n"
    error_of {core_op::parse_log $text}
} {ngspice: Reference value :  0.00000e+00Error: &nothere: no such variable.}

test log-vector {a vector that is not available fails} {
    set text "Warning from checkvalid: vector x1.tail is not available or has zero length.\n[fig_text $good_figures]"
    string match "ngspice: Warning from checkvalid*" [error_of {core_op::parse_log $text}]
} 1

test log-band {a missing band figure fails} {
    error_of {core_op::parse_log [fig_text [with_figure idd_b3 -]]}
} {figure idd_b3 is missing from the ngspice output}

test log-nothing {output with no figures fails} {
    error_of {core_op::parse_log "Note: no simulation\n"}
} {figure vsup is missing from the ngspice output}

puts "core_op.test: headroom"

# Raw figures with the tail at vdsat + 50 mV + offset
proc tail_at {offset} {
    set vsd [expr {0.117 + 0.050 + $offset}]
    return [with_figure vtail [expr {1.8 - $vsd}]]
}

test headroom-just-fails {1 mV short of vdsat + 50 mV fails} {
    set f [core_op::derive [tail_at -0.001]]
    list [dict get $f headroom] [format %.1f [expr {1e3 * [dict get $f margin]}]]
} {fails -1.0}

test headroom-just-holds {1 mV past vdsat + 50 mV holds} {
    set f [core_op::derive [tail_at 0.001]]
    list [dict get $f headroom] [format %.1f [expr {1e3 * [dict get $f margin]}]]
} {holds 1.0}

test headroom-sum {the stack sums to vdd and the needed sum uses vdsat + 50 mV} {
    set f [core_op::derive $good_figures]
    list [format %.3f [dict get $f sum]] [format %.3f [dict get $f needed]] [format %.3f [dict get $f vsd_t]]
} {1.800 1.754 0.213}

test headroom-vdsat-sign {a negative vdsat is taken by magnitude} {
    set f [core_op::derive [with_figure vdsat_t -0.117]]
    format %.3f [dict get $f vdsat_t]
} {0.117}

test headroom-tail-current {the tail current is vdd current less the reference} {
    set f [core_op::derive $good_figures]
    list [format %.3f [expr {1e3 * [dict get $f itail]}]] [format %.1f [dict get $f ratio]]
} {3.349 33.5}

test headroom-unequal-outputs {outp and outn apart at DC fails} {
    error_of {core_op::derive [with_figure vcmn 0.746]}
} {outp and outn differ by more than 1 mV at DC}

test worst-first {the least margin is found when it comes first} {
    core_op::worst_corner {ss_cold {margin 0.046} ff_hot {margin 0.463}}
} ss_cold

test worst-last {the least margin is found when it comes last} {
    core_op::worst_corner {ff_hot {margin 0.463} ss_cold {margin 0.046}}
} ss_cold

test worst-negative {a failing corner is worse than a holding one} {
    core_op::worst_corner {tt {margin 0.010} ss_cold {margin -0.002} ff_hot {margin 0.0}}
} ss_cold

test table-columns {every table row has as many cells as the header} {
    set corner {name ss_cold process ss vdd 1.8 temp -40}
    set text [core_op::table_text [list $corner] [dict create ss_cold [core_op::derive $good_figures]] \
        "tclsh benches/core_op.tcl" build/lo4band/sim/lo4band_core.spice {}]
    set lines [regexp -all -inline -line {^\|.*\|$} $text]
    lsort -unique [lmap line $lines {llength [split $line |]}]
} {30}

puts "core_op.test: size overrides"

test override-good {one spec sets two instances} {
    core_op::parse_override MP1,MP2:W=400,nf=80
} {{MP1 W 400} {MP2 W 400} {MP1 nf 80} {MP2 nf 80}}

test override-no-colon {a spec without a colon fails} {
    string match "garbled -set 'MP1W=400'*" [error_of {core_op::parse_override MP1W=400}]
} 1

test override-bad-param {an unknown parameter fails} {
    string match "garbled -set 'MP1:M=2'*" [error_of {core_op::parse_override MP1:M=2}]
} 1

test override-prefix {an SI prefix in the value fails} {
    string match "garbled -set 'MP1:W=400u'*" [error_of {core_op::parse_override MP1:W=400u}]
} 1

test override-zero {a zero width fails} {
    error_of {core_op::parse_override MP1:W=0}
} {-set 'MP1:W=0': W must be positive}

test override-fractional-nf {a fractional finger count fails} {
    error_of {core_op::parse_override MP1:nf=8.5}
} {-set 'MP1:nf=8.5': nf must be a whole number}

proc read_case {name} {
    set handle [open [file join $::cases $name] r]
    set text [read $handle]
    close $handle
    return $text
}

test netlist-override {the override changes only the named instance} {
    set text [core_op::prepare_netlist [read_case core_sim.spice] {{MN1 W 40} {MN1 nf 8}}]
    list [regexp {XMN1 \S+ \S+ \S+ \S+ \S+ L=0.15 W=40 nf=8 ad=} $text] [regexp {XMP1 .* W=160 ad=} $text] [regexp -line {^\+} $text]
} {1 1 0}

test netlist-unknown-instance {an override of a missing instance fails} {
    error_of {core_op::prepare_netlist [read_case core_sim.spice] {{MN9 W 40}}}
} {-set: no instance MN9 in the netlist}

test netlist-missing-param {an override of a parameter the line lacks fails} {
    error_of {core_op::prepare_netlist [read_case core_sim.spice] {{MP1 nf 8}}}
} {-set: instance MP1 has no nf=}

test netlist-lvs {the LVS form is refused} {
    string match "the netlist is in LVS form (no ad= on XMN1)*" [error_of {core_op::prepare_netlist [read_case core_lvs.spice] {}}]
} 1

test netlist-ports {a subcircuit with its ports out of order is refused} {
    error_of {core_op::prepare_netlist [read_case core_wrong_ports.spice] {}}
} {the netlist holds no .subckt lo4band_core vdd vss ibias outp outn t1 t2 t3}

test netlist-empty {an empty netlist is refused} {
    error_of {core_op::prepare_netlist "" {}}
} {the netlist holds no .subckt lo4band_core vdd vss ibias outp outn t1 t2 t3}

test netlist-old-ports {a core without the lines t1 to t3 is refused} {
    error_of {core_op::prepare_netlist [string map {" t1 t2 t3" ""} [read_case core_sim.spice]] {}}
} {the netlist holds no .subckt lo4band_core vdd vss ibias outp outn t1 t2 t3}

puts "core_op.test: extracted form"

# Figures of an extracted run, which has no probe figures
proc extracted_figures {} {
    set figures [dict create {*}$::good_figures]
    foreach name $::core_op::probe_figures {
        dict unset figures $name
    }
    return $figures
}

test extracted-log-good {the extracted run needs no probe figures} {
    set figures [core_op::parse_log [fig_text [extracted_figures]] extracted]
    list [dict size $figures] [dict exists $figures vdsat_t] [dict get $figures c_1g6]
} {16 0 4.19E-13}

test extracted-log-missing {a missing admittance figure fails the extracted run} {
    set figures [extracted_figures]
    dict unset figures c_2g5
    error_of {core_op::parse_log [fig_text $figures] extracted}
} {figure c_2g5 is missing from the ngspice output}

test extracted-log-schematic {the schematic run still needs the probe figures} {
    error_of {core_op::parse_log [fig_text [extracted_figures]]}
} {figure gm_n is missing from the ngspice output}

test extracted-derive {the extracted figures carry no margin and no verdict of pass} {
    set f [core_op::derive [extracted_figures] extracted]
    list [dict get $f headroom] [dict exists $f margin] [dict exists $f needed] \
        [format %.3f [dict get $f vsd_t]] [format %.3f [dict get $f vsd_r]] [format %.1f [dict get $f ratio]]
} {{not judged} 0 0 0.213 1.213 33.5}

test extracted-table {the probe columns read n/a and the headroom is not judged} {
    set corner {name ss_cold process ss vdd 1.8 temp -40}
    set text [core_op::table_text [list $corner] [dict create ss_cold [core_op::derive [extracted_figures] extracted]] \
        "tclsh benches/core_op.tcl -extracted" build/extracted/lo4band_core.spice {} {devices 284 capacitors 15 wiring 77.5e-15}]
    set lines [regexp -all -inline -line {^\|.*\|$} $text]
    set row [lmap cell [lrange [split [lindex $lines end] |] 1 end-1] {string trim $cell}]
    list [lsort -unique [lmap line $lines {llength [split $line |]}]] \
        [lmap index {9 10 12 14 15 16 17 18 19 20 21 22 23} {lindex $row $index}] \
        [lrange $row 3 8] [lrange $row 24 end] \
        [regexp -line {^The headroom line .* not judged} $text] [regexp {\| (holds|fails) \|} $text] \
        [regexp {77\.5 fF across outp and outn} $text]
} {30 {n/a n/a n/a n/a n/a {not judged} n/a n/a n/a n/a n/a n/a n/a} {3.449 3.349 33.5 0.744 0.744 0.843} {-18.52 0.419 -18.50 0.419} 1 0 1}

test extracted-netlist-good {the small extracted netlist is read whole} {
    set result [core_op::prepare_extracted [read_case core_extracted.spice]]
    list [dict get $result devices] [dict get $result capacitors] [format %.2f [expr {1e15 * [dict get $result wiring]}]] \
        [regexp -line {^X6 .* as=2.9 ps=20.29 w=20 l=0.5$} [dict get $result text]]
} {7 4 5.41 1}

test extracted-netlist-no-tail {an extracted netlist without the tail net fails} {
    error_of {core_op::prepare_extracted [read_case core_extracted_no_tail.spice]}
} {the extracted netlist has no net tail on any device, so Vsg,p and Vsd,tail cannot be read}

test extracted-netlist-ports {an extracted netlist with outp and outn swapped fails} {
    error_of {core_op::prepare_extracted [read_case core_extracted_wrong_ports.spice]}
} {the netlist holds no .subckt lo4band_core vdd vss ibias outp outn t1 t2 t3}

test extracted-netlist-garbled-device {a device line cut short fails} {
    error_of {core_op::prepare_extracted [read_case core_extracted_garbled.spice]}
} {garbled device line 'X4 tail ibias vd'}

test extracted-netlist-garbled-capacitor {a garbled capacitor value fails} {
    error_of {core_op::prepare_extracted [read_case core_extracted_garbled_cap.spice]}
} {garbled capacitor line 'Cw0 outn outp 2.98193e-1.5'}

test extracted-netlist-no-ad {a finger without junction areas fails} {
    set text [regsub -line {^(X0 .*) ad=0.725 (.*)$} [read_case core_extracted.spice] {\1 \2}]
    error_of {core_op::prepare_extracted $text}
} {device X0 has no ad=}

test extracted-netlist-stray-line {a line that is neither device nor capacitor fails} {
    set text [string map {"Cw0 " "R0 outn outp 10\nCw0 "} [read_case core_extracted.spice]]
    error_of {core_op::prepare_extracted $text}
} {unparsed line in the extracted netlist: 'R0 outn outp 10'}

test extracted-netlist-no-devices {an extracted netlist with capacitors only fails} {
    set text [join [lsearch -all -inline -not -regexp [split [read_case core_extracted.spice] \n] {^[X+]}] \n]
    error_of {core_op::prepare_extracted $text}
} {the extracted netlist holds no device lines}

test extracted-netlist-no-ends {an extracted netlist cut before .ends fails} {
    set text [string map {".ends lo4band_core" ""} [read_case core_extracted.spice]]
    error_of {core_op::prepare_extracted $text}
} {the extracted netlist has no .ends}

test extracted-netlist-empty {an empty netlist fails the extracted form} {
    error_of {core_op::prepare_extracted ""}
} {the netlist holds no .subckt lo4band_core vdd vss ibias outp outn t1 t2 t3}

test extracted-netlist-schematic {the schematic netlist is refused by the extracted form} {
    error_of {core_op::prepare_extracted [read_case core_sim.spice]}
} {the netlist holds schematic device XMN1; run without -extracted}

test schematic-netlist-extracted {the extracted netlist is refused by the schematic form with a hint} {
    error_of {core_op::prepare_netlist [read_case core_extracted.spice] {}}
} {the netlist holds no device lines of the schematic; it is in extracted form, so give -extracted}

test wiring-series {capacitors to a third net count in series, in either node order} {
    set forward {{outp outn 10e-15} {outp vss 40e-15} {outn vss 10e-15} {outp vdd 5e-15}}
    set reverse {{outn outp 10e-15} {vss outn 10e-15} {vss outp 40e-15} {vdd outp 5e-15}}
    list [format %.2f [expr {1e15 * [core_op::wiring_across $forward]}]] \
        [format %.2f [expr {1e15 * [core_op::wiring_across $reverse]}]]
} {18.00 18.00}

test wiring-scale {a capacitor value with a unit prefix is scaled} {
    lmap line {"C1 outp outn 29.8f" "C2 tail vdd 0.486p" "C3 outp vss 4.88726e-14"} {
        lassign [core_op::check_capacitor $line] a b value
        format "%s %s %.4g" $a $b $value
    }
} {{outp outn 2.98e-14} {tail vdd 4.86e-13} {outp vss 4.887e-14}}

puts "core_op.test: tail steps and the current row"

# Mirror device lines: the diode, the tail on ibias and fingers of steps 1 and 3
set mirror_lines {
    {XMR ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=80 nf=4 m=1}
    {XMT1 tail ibias vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=480 nf=24 m=1}
    {XMT2 tail ibias vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=480 nf=24 m=1}
    {X7 vdd g1 tail vdd sky130_fd_pr__pfet_01v8 ad=2.9 w=320 l=0.5}
    {XMTS3 tail g3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=480 nf=24 m=1}
    {XMP1 outp outn tail tail sky130_fd_pr__pfet_01v8_lvt L=0.35 W=140 nf=28 m=1}
    {XMPS1 g1 t1b ibias vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 m=1}
}

test widths-by-gate {the mirror's widths are summed by gate line, either end being the drain} {
    set widths [core_op::mirror_widths $mirror_lines]
    list [dict get $widths ref] [dict get $widths base] [dict get $widths step1] [dict get $widths step2] [dict get $widths step3] \
        [core_op::steps_of $widths]
} {80.0 960.0 320.0 0.0 480.0 {1 3}}

test widths-drawn-ratio {each band's drawn ratio counts the steps that its lines switch on} {
    set widths [core_op::mirror_widths $mirror_lines]
    lmap band {1 2 3 4} {core_op::drawn_ratio $widths $band}
} {22.0 16.0 16.0 12.0}

test widths-no-diode {a netlist without the mirror's diode fails} {
    error_of {core_op::mirror_widths [lrange $mirror_lines 1 end]}
} {the netlist holds no mirror diode on ibias}

test widths-no-tail {a netlist without tail fingers on ibias fails} {
    error_of {core_op::mirror_widths [lreplace $mirror_lines 1 2]}
} {the netlist holds no tail finger with its gate on ibias}

test widths-garbled {a mirror finger with a garbled width fails} {
    error_of {core_op::mirror_widths [lreplace $mirror_lines 3 3 {X7 vdd g1 tail vdd sky130_fd_pr__pfet_01v8 w=32u0 l=0.5}]}
} {mirror device X7 has no plain positive w=}

test deck-bands {the deck runs band 1 first and then sets the lines of bands 2, 3 and 4} {
    set deck [core_op::deck_text {name tt process tt vdd 1.8 temp 27} /tmp/core.spice schematic {1 3}]
    list [regexp -all -line {^op$} $deck] [regexp -line {^X1 vdd 0 ibias outp outn t1 t2 t3 lo4band_core$} $deck] \
        [regexp -all -line {^Vt[123] t[123] 0 1.8$} $deck] \
        [regexp {alter vt1 dc = 1.8\nalter vt2 dc = 1.8\nalter vt3 dc = 0\nop\nlet idd_b2} $deck] \
        [regexp {alter vt1 dc = 0\nalter vt2 dc = 0\nalter vt3 dc = 0\nop\nlet idd_b4} $deck] \
        [regexp -all -line {^let gerr_[13] = v\(x1.g[13]\)-v\(ibias\)$} $deck]
} {4 1 3 1 1 2}

test derive-bands {each band's tail current and its ratio against the drawn ratio} {
    set f [core_op::derive $good_figures schematic {ref 80.0 base 960.0 step1 320.0 step2 0.0 step3 480.0}]
    list [format %.3f [expr {1e3 * [dict get $f itail_b1]}]] [format %.3f [expr {1e3 * [dict get $f itail_b4]}]] \
        [format %.1f [dict get $f drawn_b1]] [format %+.2f [expr {100 * [dict get $f ratio_error_b4]}]] \
        [format %.3f [dict get $f vsd_t_b4]]
} {3.349 2.148 22.0 +79.00 0.269}

test gate-error-largest {the step gates' offset is the largest of either sign, in either order} {
    set first [core_op::derive [dict merge $good_figures {gerr_1 -0.0004 gerr_3 0.0001}]]
    set last [core_op::derive [dict merge $good_figures {gerr_1 0.0001 gerr_3 -0.0004}]]
    list [dict get $first gate_error] [dict get $last gate_error]
} {0.0004 0.0004}

set plan_4m {core_current_max 0.004 ibias 0.0001}

test current-limit {the tail may take the plan's row less the reference and the divider} {
    format %.6f [core_op::current_limit $plan_4m 5e-6]
} {0.003895}

test current-just-past {a band-1 tail current 1 uA past the limit fails} {
    core_op::current_verdict [expr {0.003895 + 1e-6}] [core_op::current_limit $plan_4m 5e-6]
} fails

test current-just-inside {a band-1 tail current 1 uA inside the limit holds} {
    core_op::current_verdict [expr {0.003895 - 1e-6}] [core_op::current_limit $plan_4m 5e-6]
} holds

test current-most-first {the most band-1 current is found when it comes first} {
    core_op::most_current {ff_hot {itail_b1 0.003707} ss_cold {itail_b1 0.003348}}
} ff_hot

test current-most-last {the most band-1 current is found when it comes last} {
    core_op::most_current {ss_cold {itail_b1 0.003348} ff_hot {itail_b1 0.003707}}
} ff_hot

test current-plan-missing {a plan without the current row fails} {
    error_of {core_op::current_limit {ibias 0.0001} 5e-6}
} {the plan gives no number for core_current_max}

test current-plan-garbled {a current row that is not a plain number fails} {
    error_of {core_op::current_limit {core_current_max 4m ibias 0.0001} 5e-6}
} {the plan gives no number for core_current_max}

test current-plan-none-left {a row that the reference and divider use up fails} {
    error_of {core_op::current_limit {core_current_max 0.0001 ibias 0.0001} 5e-6}
} {the plan leaves no tail current: core_current_max 0.0001 A less ibias and the divider}

puts "core_op.test: corners and options"

test corners-locked {the project's limits give the seven corners in order} {
    set corners [core_op::read_corners [file join $root signoff lo4band.limits.toml]]
    lmap corner $corners {format %s/%s/%s [dict get $corner name] [dict get $corner process] [dict get $corner temp]}
} {tt/tt/27 tt_cold/tt/-40 tt_hot/tt/125 ss_cold/ss/-40 ss_hot/ss/125 ff_cold/ff/-40 ff_hot/ff/125}

test corners-one {a spec table after the corner is not read as a corner} {
    set corners [core_op::read_corners [file join $cases limits_one_corner.toml]]
    list [llength $corners] [dict get [lindex $corners 0] vdd]
} {1 1.8}

test corners-no-temp {a corner without a temperature fails} {
    string match "a corner in the limits has no temp*" [error_of {core_op::read_corners [file join $cases limits_no_temp.toml]}]
} 1

test corners-bad-process {a process outside the kit's sections fails} {
    error_of {core_op::read_corners [file join $cases limits_bad_process.toml]}
} {corner tt: process 'nokit' is not a section of the kit's library}

test corners-garbled-vdd {a supply that is not a number fails} {
    error_of {core_op::read_corners [file join $cases limits_garbled_vdd.toml]}
} {corner tt: vdd '1.8V' is not a number}

test corners-none {a file without corners fails} {
    string match "no \\\[\\\[corner\\\]\\\] in *" [error_of {core_op::read_corners [file join $cases limits_no_corner.toml]}]
} 1

test corners-twice {a corner named twice fails} {
    string match "a corner name appears twice in *" [error_of {core_op::read_corners [file join $cases limits_twice.toml]}]
} 1

test corners-missing-file {a missing limits file fails} {
    string match "cannot read the limits file *" [error_of {core_op::read_corners [file join $cases nothere.toml]}]
} 1

test args-jobs {more than two ngspice runs at once is refused} {
    error_of {core_op::parse_args {-jobs 3}}
} {-jobs must be 1 or 2, not '3'}

test args-unknown {an unknown option fails} {
    string match "unknown option '-corner'*" [error_of {core_op::parse_args {-corner tt}}]
} 1

test args-odd {an option without its value fails} {
    string match "option without a value*" [error_of {core_op::parse_args {-out}}]
} 1

test args-extracted {-extracted takes the extracted netlist and its own output folder} {
    set options [core_op::parse_args {-extracted -jobs 1}]
    list [dict get $options form] [file tail [file dirname [dict get $options netlist]]] [file tail [dict get $options out]] [dict get $options jobs]
} {extracted extracted core_op_extracted 1}

test args-schematic {without -extracted the schematic netlist stays the default} {
    set options [core_op::parse_args {}]
    list [dict get $options form] [file tail [file dirname [dict get $options netlist]]] [file tail [dict get $options out]]
} {schematic sim core_op}

test args-extracted-set {a size override with -extracted fails} {
    error_of {core_op::parse_args {-extracted -set MN1:W=40}}
} {-set needs the schematic's instance names and cannot be used with -extracted}

test args-extracted-odd {-extracted followed by an option without its value fails} {
    string match "option without a value*" [error_of {core_op::parse_args {-extracted -out}}]
} 1

puts "core_op.test: whole runs"

file mkdir $rundir

test run-missing-netlist {a missing netlist fails with one line} {
    lassign [run_bench -netlist [file join $rundir nothere.spice] -out [file join $rundir missing]] status output
    list $status [llength [split [string trim $output] \n]] [string match "core_op: FAIL no netlist *" $output]
} {1 1 1}

test run-ngspice-error {an ngspice error fails the run and leaves no table} {
    set out [file join $rundir nokit]
    file mkdir $out
    close [open [file join $out table.md] w]
    lassign [run_bench -netlist [file join $cases core_nokit.spice] -limits [file join $cases limits_one_corner.toml] \
        -out [file join $rundir nokit]] status output
    list $status [regexp {core_op: FAIL tt: ngspice: .*see .*ngspice.log} $output] [file exists [file join $out table.md]]
} {1 1 0}

test run-typical {the typical corner runs on the netlisted schematic and writes its row} {
    set netlist_dir [file join $rundir netlist]
    exec sh [file join $root xschem netlist.sh] lo4band_core $netlist_dir sim
    lassign [run_bench -netlist [file join $netlist_dir sim lo4band_core.spice] \
        -limits [file join $cases limits_one_corner.toml] -out [file join $rundir typical]] status output
    set handle [open [file join $rundir typical table.md] r]
    set table [read $handle]
    close $handle
    list $status [regexp {core_op: least headroom margin \+[0-9]+ mV at tt \(holds\)} $output] \
        [llength [regexp -all -inline -line {^\| tt \| tt \| 27 \|.*\|$} $table]]
} {0 1 1}

# Read a file of set lines into a dict
proc read_set_lines {path} {
    set reader [interp create -safe]
    $reader invokehidden source $path
    set sizes [dict create]
    foreach name [$reader eval {info vars}] {
        if {![string match tcl_* $name]} {
            dict set sizes $name [$reader eval [list set $name]]
        }
    }
    interp delete $reader
    return $sizes
}

# Write and netlist a core with three tail steps, and run the bench on it at tt
proc steps_run {} {
    if {[info exists ::steps_result]} {
        return $::steps_result
    }
    set sizes [dict merge [read_set_lines [file join $::root tests cases size_vco sizes_small.tcl]] \
        [read_set_lines [file join $::cases core_steps.tcl]]]
    set folder [file join $::rundir steps]
    ::decor::xschem::write_cells $sizes [file join $folder xschem]
    exec sh [file join $::root xschem netlist.sh] [file join $folder xschem lo4band_core.sch] $folder sim
    set ::steps_result [run_bench -netlist [file join $folder sim lo4band_core.spice] \
        -limits [file join $::cases limits_one_corner.toml] -out [file join $folder run]]
    puts [lindex $::steps_result 1]
    return $::steps_result
}

test run-steps {a core with three steps runs, each band below the one before, each step's gate at ibias} {
    lassign [steps_run] status output
    regexp {tt bands 1/2/3/4: Idd ([0-9.]+)/([0-9.]+)/([0-9.]+)/([0-9.]+) mA.*step gates ([0-9.]+) mV off ibias} $output -> b1 b2 b3 b4 gate
    list $status [regexp {tail steps 1, 2, 3,} $output] [expr {$b1 > $b2 && $b2 > $b3 && $b3 > $b4}] [expr {$gate < 1.0}]
} {0 1 1 1}

# Hand calculation: with the steps off, the tail current falls with the width
# on, 96 of 152 fingers, to within the mirror's small change of ratio.
test run-steps-hand {band 4's tail current over band 1's is the width ratio 96/152 within 3 %} {
    lassign [steps_run] status output
    regexp {tt bands 1/2/3/4: Idd ([0-9.]+)/[0-9.]+/[0-9.]+/([0-9.]+) mA} $output -> b1 b4
    set measured [expr {($b4 - 0.1) / ($b1 - 0.1)}]
    set hand [expr {96.0 / 152.0}]
    expr {abs($measured / $hand - 1.0) < 0.03}
} 1

test run-steps-table {the bands table gives every band's current and the band-1 verdict} {
    steps_run
    set handle [open [file join $rundir steps run bands.md] r]
    set table [read $handle]
    close $handle
    set row [lindex [regexp -all -inline -line {^\| tt \| [0-9.]+ \| [0-9.]+ \| [0-9.]+ \| [0-9.]+ \|.*\|$} $table] 0]
    set cells [lmap cell [lrange [split $row |] 1 end-1] {string trim $cell}]
    list [regexp -line {^# lo4band core current in each band$} $table] [llength $cells] [lindex $cells end]
} {1 17 holds}

test run-current-fails {a band-1 current past the plan's row fails the run after writing its table} {
    set netlist_dir [file join $rundir netlist]
    lassign [run_bench -netlist [file join $netlist_dir sim lo4band_core.spice] -plan [file join $cases plan_low_current.tcl] \
        -limits [file join $cases limits_one_corner.toml] -out [file join $rundir low_current]] status output
    list $status [regexp {core_op: FAIL band 1's tail current [0-9.]+ mA at tt passes 2.895 mA} $output] \
        [file exists [file join $rundir low_current table.md]] [file exists [file join $rundir low_current bands.md]]
} {1 1 1 1}

test run-missing-plan {a missing plan fails with one line before any run} {
    lassign [run_bench -plan [file join $cases nothere.tcl] -out [file join $rundir no_plan]] status output
    list $status [llength [split [string trim $output] \n]] [string match "core_op: FAIL plan * does not exist or cannot be read" $output] \
        [file exists [file join $rundir no_plan]]
} {1 1 1 0}

test run-extracted {the typical corner runs on a small extracted netlist and prints n/a for the probes} {
    lassign [run_bench -extracted -netlist [file join $cases core_extracted.spice] \
        -limits [file join $cases limits_one_corner.toml] -out [file join $rundir extracted]] status output
    set handle [open [file join $rundir extracted table.md] r]
    set table [read $handle]
    close $handle
    set row [lindex [regexp -all -inline -line {^\| tt \| tt \| 27 \|.*\|$} $table] 0]
    set cells [lmap cell [lrange [split $row |] 1 end-1] {string trim $cell}]
    list $status [regexp {core_op: headroom not judged} $output] [regexp {least headroom margin|mV \((holds|fails)\), G} $output] \
        [llength [lsearch -all $cells n/a]] [lindex $cells 16] \
        [string is double -strict [lindex $cells 3]] [string is double -strict [lindex $cells 25]]
} {0 1 0 12 {not judged} 1 1}

test run-extracted-no-tail {an extracted netlist without the tail net fails with one line} {
    lassign [run_bench -extracted -netlist [file join $cases core_extracted_no_tail.spice] \
        -limits [file join $cases limits_one_corner.toml] -out [file join $rundir extracted_no_tail]] status output
    list $status [llength [split [string trim $output] \n]] [string match "core_op: FAIL the extracted netlist has no net tail*" $output]
} {1 1 1}

test run-extracted-garbled {a garbled extracted netlist fails with one line} {
    lassign [run_bench -extracted -netlist [file join $cases core_extracted_garbled.spice] \
        -limits [file join $cases limits_one_corner.toml] -out [file join $rundir extracted_garbled]] status output
    list $status [llength [split [string trim $output] \n]] [string match "core_op: FAIL garbled device line*" $output]
} {1 1 1}

test run-extracted-ngspice-error {an ngspice error on the extracted netlist fails the run and leaves no table} {
    set out [file join $rundir extracted_nokit]
    file mkdir $out
    close [open [file join $out table.md] w]
    lassign [run_bench -extracted -netlist [file join $cases core_extracted_nokit.spice] \
        -limits [file join $cases limits_one_corner.toml] -out $out] status output
    list $status [regexp {core_op: FAIL tt: ngspice: .*see .*ngspice.log} $output] [file exists [file join $out table.md]]
} {1 1 0}

test run-extracted-missing {a missing extracted netlist fails with one line naming the extraction} {
    lassign [run_bench -extracted -netlist [file join $rundir nothere.spice] -out [file join $rundir extracted_missing]] status output
    list $status [llength [split [string trim $output] \n]] [string match "core_op: FAIL no netlist *signoff extract*" $output]
} {1 1 1}

cleanupTests
