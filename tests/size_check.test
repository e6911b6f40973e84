# Oscillation check tests

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases size_check]
set rundir [file join $root build tests size_check]
source [file join $root benches size_check.tcl]
file delete -force $rundir
file mkdir $rundir

proc error_of {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

# Run the bench as a separate tclsh and return its exit code and output
proc run_bench {args} {
    set code [catch {exec [info nameofexecutable] [file join $::root benches size_check.tcl] {*}$args 2>@1} output options]
    set status 0
    if {$code} {
        set status [lindex [dict get $options -errorcode] end]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $status $output]
}

# Write a waveform in the form of ngspice's wrdata
#
# vdiff is a sine of the given frequency and amplitude that starts just below
# zero, and idd a mean current with a ripple at twice the frequency. With
# jitter above 0 every step is drawn from step x (1 +- jitter), seeded.
proc write_sine {path frequency amplitude {stop 25e-9} {step 2e-12} {jitter 0.0}} {
    set pi [expr {acos(-1.0)}]
    set omega [expr {2.0 * $pi * $frequency}]
    expr {srand(7)}
    set handle [open $path w]
    puts $handle [format " %-15s %-15s %-15s" time vdiff idd]
    set t 0.0
    while {$t <= $stop} {
        set v [expr {$amplitude * sin($omega * $t - 0.1)}]
        set i [expr {3.7e-3 + 0.4e-3 * sin(2.0 * $omega * $t)}]
        puts $handle [format " %.8e %.8e %.8e " $t $v $i]
        set t [expr {$t + $step * (1.0 + $jitter * (2.0 * rand() - 1.0))}]
    }
    close $handle
    return $path
}

proc within {value target fraction} {
    return [expr {abs($value / $target - 1.0) < $fraction}]
}

puts "size_check.test: measurement on synthetic waveforms"

test measure-sine {a sine's frequency, swing and mean current are read} {
    set f [size_check::measure [size_check::read_wave [write_sine [file join $rundir sine.data] 2.1234e9 0.7]]]
    list [within [dict get $f frequency] 2.1234e9 0.001] [within [dict get $f swing] 0.7 0.01] \
        [within [dict get $f idd] 3.7e-3 0.01] [expr {[dict get $f periods] >= 50}]
} {1 1 1 1}

test measure-uneven-steps {uneven time steps are interpolated} {
    set path [write_sine [file join $rundir uneven.data] 1.6012e9 0.55 25e-9 2e-12 0.5]
    set f [size_check::measure [size_check::read_wave $path]]
    list [within [dict get $f frequency] 1.6012e9 0.001] [within [dict get $f swing] 0.55 0.01] \
        [within [dict get $f idd] 3.7e-3 0.01]
} {1 1 1}

test measure-sine-settled {a steady sine passes the settling check} {
    set f [size_check::measure [size_check::read_wave [file join $rundir sine.data]]]
    list [error_of {size_check::check_settled $f}] [expr {abs([dict get $f swing_drift]) < 1e-3}] \
        [expr {[dict get $f settled] < 1e-9}]
} {{no error} 1 1}

test measure-swing-under {a swing just under 0.1 V does not oscillate} {
    set path [write_sine [file join $rundir small.data] 2.0e9 0.099]
    error_of {size_check::measure [size_check::read_wave $path]}
} {does not oscillate: swing 0.0990 V over the last 5 periods, under 0.1 V}

test measure-swing-over {a swing just over 0.1 V oscillates} {
    set path [write_sine [file join $rundir small.data] 2.0e9 0.101]
    format %.4f [dict get [size_check::measure [size_check::read_wave $path]] swing]
} {0.1010}

test measure-four-periods {four whole periods are too few} {
    set path [write_sine [file join $rundir short.data] 1.0e9 0.6 4.5e-9]
    error_of {size_check::measure [size_check::read_wave $path]}
} {does not oscillate: 4 whole periods in 4.5 ns, fewer than 5}

test measure-five-periods {five whole periods are measured but cannot show settling} {
    set path [write_sine [file join $rundir short.data] 1.0e9 0.6 5.5e-9]
    set f [size_check::measure [size_check::read_wave $path]]
    list [dict get $f periods] [error_of {size_check::check_settled $f}]
} {5 {has not settled: 5 whole periods, fewer than the 10 that the drift check needs}}

test measure-flat {a flat waveform does not oscillate} {
    set handle [open [file join $rundir flat.data] w]
    puts $handle " time vdiff idd"
    for {set index 0} {$index < 1000} {incr index} {
        puts $handle [format " %.8e %.8e %.8e" [expr {$index * 2e-12}] 0.0 3.7e-3]
    }
    close $handle
    error_of {size_check::measure [size_check::read_wave [file join $rundir flat.data]]}
} {does not oscillate: 0 whole periods in 2.0 ns, fewer than 5}

test measure-growing {a swing still growing has not settled} {
    set pi [expr {acos(-1.0)}]
    set handle [open [file join $rundir growing.data] w]
    puts $handle " time vdiff idd"
    for {set index 0} {$index <= 5000} {incr index} {
        set t [expr {$index * 2e-12}]
        set v [expr {0.5 * (1.0 + 0.4 * $t / 1e-8) * sin(2.0 * $pi * 2e9 * $t - 0.1)}]
        puts $handle [format " %.8e %.8e %.8e" $t $v 3.7e-3]
    }
    close $handle
    set f [size_check::measure [size_check::read_wave [file join $rundir growing.data]]]
    string match "has not settled: the swing moved +*" [error_of {size_check::check_settled $f}]
} 1

puts "size_check.test: settling limits"

proc drifts {swing frequency} {
    return [dict create periods 40 swing_drift $swing frequency_drift $frequency]
}

test settle-swing-inside {a swing drift just under 1 % passes} {
    list [error_of {size_check::check_settled [drifts 0.0099 0.0]}] [error_of {size_check::check_settled [drifts -0.0099 0.0]}]
} {{no error} {no error}}

test settle-swing-up {a swing drift just past +1 % fails} {
    error_of {size_check::check_settled [drifts 0.0101 0.0]}
} {has not settled: the swing moved +1.01 % from the 5 periods before, 1.0 % or more}

test settle-swing-down {a swing drift just past -1 % fails} {
    error_of {size_check::check_settled [drifts -0.0101 0.0]}
} {has not settled: the swing moved -1.01 % from the 5 periods before, 1.0 % or more}

test settle-frequency-inside {a frequency drift just under 0.1 % passes} {
    list [error_of {size_check::check_settled [drifts 0.0 0.00099]}] [error_of {size_check::check_settled [drifts 0.0 -0.00099]}]
} {{no error} {no error}}

test settle-frequency-up {a frequency drift just past +0.1 % fails} {
    error_of {size_check::check_settled [drifts 0.0 0.00101]}
} {has not settled: the frequency moved +0.101 % from the 5 periods before, 0.1 % or more}

test settle-frequency-down {a frequency drift just past -0.1 % fails} {
    error_of {size_check::check_settled [drifts 0.0 -0.00101]}
} {has not settled: the frequency moved -0.101 % from the 5 periods before, 0.1 % or more}

puts "size_check.test: waveform files"

test wave-good {a waveform is read by column} {
    set wave [size_check::read_wave [file join $rundir sine.data]]
    list [lsort [dict keys $wave]] [expr {[llength [dict get $wave time]] == [llength [dict get $wave idd]]}]
} {{idd time vdiff} 1}

test wave-garbled {a garbled field fails} {
    set path [file join $cases wave_garbled.data]
    error_of {size_check::read_wave $path}
} "[file join $cases wave_garbled.data] line 3: 'abc' is not a number"

test wave-short-line {a line with a field missing fails} {
    string match "*wave_short_line.data line 3 has 2 fields, not 3:*" [error_of {size_check::read_wave [file join $cases wave_short_line.data]}]
} 1

test wave-nan {a nan fails} {
    string match "*wave_nan.data line 3: 'nan' is not a number" [error_of {size_check::read_wave [file join $cases wave_nan.data]}]
} 1

test wave-no-idd {a waveform without the supply current fails} {
    string match "*wave_no_idd.data: header 'time            vdiff' is not 'time vdiff idd'" [error_of {size_check::read_wave [file join $cases wave_no_idd.data]}]
} 1

test wave-stalled {a time that does not advance fails} {
    string match "*wave_stalled.data line 3: time 2.00000000e-12 does not advance" [error_of {size_check::read_wave [file join $cases wave_stalled.data]}]
} 1

test wave-empty {a header alone fails} {
    string match "*wave_empty.data holds no waveform" [error_of {size_check::read_wave [file join $cases wave_empty.data]}]
} 1

test wave-missing {a missing waveform fails} {
    error_of {size_check::read_wave [file join $rundir nothere.data]}
} "no waveform [file join $rundir nothere.data]"

puts "size_check.test: log parsing"

set good_log "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\nFIG vcm_dc 0.6744\nFIG vdiff_dc -4.2e-14\nFIG idd_dc 0.003518\n"

test log-good {the operating-point figures are read} {
    dict get [size_check::parse_log $good_log] idd_dc
} 0.003518

test log-missing {a missing figure fails} {
    error_of {size_check::parse_log [string map {"FIG idd_dc 0.003518\n" ""} $good_log]}
} {figure idd_dc is missing from the ngspice output}

test log-nan {a figure printed as nan fails} {
    error_of {size_check::parse_log [string map {0.6744 nan} $good_log]}
} {figure vcm_dc is not a number: 'nan'}

test log-error {an ngspice error fails} {
    error_of {size_check::parse_log "$good_log Reference value :  1.2e-09Error: timestep too small; time = 1.2e-09\n"}
} {ngspice: Reference value :  1.2e-09Error: timestep too small; time = 1.2e-09}

test log-none-required {a measured run's log needs no figure, and an error in it still fails} {
    list [size_check::parse_log "Initial Transient Solution\n" {}] \
        [error_of {size_check::parse_log "Error: 844.307 out of range for cosh\n" {}}]
} {{} {ngspice: Error: 844.307 out of range for cosh}}

test log-include {a missing include file fails} {
    error_of {size_check::parse_log "Could not find include file lo4band_spiral_ladder.spice\n$good_log"}
} {ngspice: Could not find include file lo4band_spiral_ladder.spice}

puts "size_check.test: comparison with the prediction"

# One run's figures with the simulated frequency a fraction off the prediction
proc run_at {band end offset} {
    set predicted 1.9e9
    return [dict create band $band end $end predicted $predicted \
        frequency [expr {$predicted * (1.0 + $offset)}] swing_predicted 1.0 swing 0.9 idd 3.7e-3]
}

proc verdicts {comparison} {
    return [lmap row [dict get $comparison rows] {dict get $row within}]
}

test compare-inside-above {2.99 % above the prediction is within} {
    verdicts [size_check::compare [dict create b2_lo [run_at 2 lo 0.0299]]]
} 1

test compare-past-above {3.01 % above the prediction is not} {
    set comparison [size_check::compare [dict create b2_lo [run_at 2 lo 0.0301]]]
    list [verdicts $comparison] [llength [dict get $comparison misses]]
} {0 1}

test compare-inside-below {2.99 % below the prediction is within} {
    verdicts [size_check::compare [dict create b2_hi [run_at 2 hi -0.0299]]]
} 1

test compare-past-below {3.01 % below the prediction is not} {
    set comparison [size_check::compare [dict create b2_hi [run_at 2 hi -0.0301]]]
    list [verdicts $comparison] [llength [dict get $comparison misses]]
} {0 1}

test compare-at-limit {3 % exactly is not within} {
    verdicts [size_check::compare [dict create b1_lo [dict create band 1 end lo predicted 1e9 frequency 1.03e9 swing_predicted 1.0 swing 0.9 idd 3.7e-3]]]
} 0

test compare-swing {the swing's difference from its prediction is reported and judges nothing} {
    set row [lindex [dict get [size_check::compare [dict create b2_lo [run_at 2 lo 0.0]]] rows] 0]
    list [format %.3f [dict get $row swing_difference]] [dict get $row within]
} {-0.100 1}

test compare-worst-last {the worst miss is named first when it comes last} {
    set comparison [size_check::compare [dict create b1_lo [run_at 1 lo 0.035] b4_hi [run_at 4 hi -0.042] b3_lo [run_at 3 lo 0.01]]]
    list [verdicts $comparison] [lmap row [dict get $comparison misses] {dict get $row name}]
} {{0 0 1} {b4_hi b1_lo}}

test compare-worst-first {the worst miss is named first when it comes first} {
    set comparison [size_check::compare [dict create b4_hi [run_at 4 hi -0.042] b1_lo [run_at 1 lo 0.035]]]
    lmap row [dict get $comparison misses] {dict get $row name}
} {b4_hi b1_lo}

test compare-miss-text {the failure line names every miss} {
    set comparison [size_check::compare [dict create b1_lo [run_at 1 lo 0.035] b4_hi [run_at 4 hi -0.042]]]
    size_check::miss_text [dict get $comparison misses]
} {2 of the simulated frequencies lie 3 % or more from the prediction: band 4 hi (code 00) at 1820.2 MHz against 1900.0 MHz predicted, -4.20 %; band 1 lo (code 11) at 1966.5 MHz against 1900.0 MHz predicted, +3.50 %}

test compare-missing-figure {a missing figure fails} {
    set figures [run_at 3 hi 0.0]
    dict unset figures swing
    error_of {size_check::compare [dict create b3_hi $figures]}
} {b3_hi: figure swing is missing}

test compare-garbled-figure {a figure that is not a number fails} {
    set figures [run_at 3 hi 0.0]
    dict set figures frequency 1.9G
    error_of {size_check::compare [dict create b3_hi $figures]}
} {b3_hi: figure frequency is not a number: '1.9G'}

test compare-missing-swing {a missing predicted swing fails} {
    set figures [run_at 3 hi 0.0]
    dict unset figures swing_predicted
    error_of {size_check::compare [dict create b3_hi $figures]}
} {b3_hi: figure swing_predicted is missing}

test compare-garbled-swing {a predicted swing that is not a number fails} {
    set figures [run_at 3 hi 0.0]
    dict set figures swing_predicted 1.2V
    error_of {size_check::compare [dict create b3_hi $figures]}
} {b3_hi: figure swing_predicted is not a number: '1.2V'}

test compare-zero-swing {a predicted swing of zero fails} {
    set figures [run_at 3 hi 0.0]
    dict set figures swing_predicted 0.0
    error_of {size_check::compare [dict create b3_hi $figures]}
} {b3_hi: predicted swing 0.0 is not positive}

puts "size_check.test: predicted frequencies, swings and capacitances"

test predicted-good {the predictions are read, and off_bank is read past} {
    set values [size_check::read_predicted [file join $cases predicted.tcl]]
    list [dict get $values vtune_lo] [dict get $values load] [dict get $values predicted 1] [dict get $values predicted 4] \
        [dict get $values swing 3] [dict get $values capacitance 4] [dict exists $values off_bank]
} {0.4 40e-15 {11 1561e6 1676e6} {00 2107e6 2355e6} {01 1.34 1.50} {00 1.407e-12 1.126e-12} 0}

test predicted-missing {a missing file fails} {
    error_of {size_check::read_predicted [file join $rundir nothere.tcl]}
} "no predicted frequencies [file join $rundir nothere.tcl]; run 'decor size vco' first"

foreach {name file pattern} {
    garbled predicted_garbled.tcl {*line 7 does not end (an open brace or quote)}
    no-load predicted_no_load.tcl {*has no load}
    wrong-code predicted_wrong_code.tcl {*predicted: band 2 has code '01', not 10}
    twice predicted_twice.tcl {*predicted: band 3 is given twice}
    three-bands predicted_three_bands.tcl {*predicted: band 4 has no entry}
    corner predicted_ss.tcl {*the predictions are for corner 'ss', and this check runs tt}
    prefix predicted_prefix.tcl {*band 4 frequency '2.107G' is not a positive number in Hz}
    command predicted_command.tcl {*line 10 is not a 'set name value' line}
    substitution predicted_substitution.tcl {*line 7 holds a substitution or a second command*}
    unknown-key predicted_unknown_key.tcl {*line 10 sets an unknown key 'amplitude' (known: corner, vtune_lo, vtune_hi, load, predicted, swing, capacitance, off_bank)}
    no-swing predicted_no_swing.tcl {*has no swing}
    swing-short predicted_swing_short.tcl {*swing entry '3 01 1.34' is not {band code swing_lo swing_hi}}
    swing-garbled predicted_swing_garbled.tcl {*band 4 swing '1.5x' is not a positive number in V}
    swing-zero predicted_swing_zero.tcl {*band 1 swing '0' is not a positive number in V}
    swing-mv predicted_swing_mv.tcl {*band 2 swing 1300 V lies above twice the 1.8 V supply; give it in volts}
    swing-wrong-code predicted_swing_wrong_code.tcl {*swing: band 4 has code '11', not 00}
    swing-three-bands predicted_swing_three_bands.tcl {*swing: band 2 has no entry}
    no-capacitance predicted_no_capacitance.tcl {*has no capacitance}
    capacitance-garbled predicted_capacitance_garbled.tcl {*line 9 does not end (an open brace or quote)}
    capacitance-pf predicted_capacitance_pf.tcl {*band 1 capacitance 2.563 F lies above 100 pF; give it in farads}
    capacitance-twice predicted_capacitance_twice.tcl {*capacitance: band 1 is given twice}
    capacitance-negative predicted_capacitance_negative.tcl {*band 4 capacitance '-1.126e-12' is not a positive number in F}
} {
    test predicted-$name "predictions in $file fail" {
        string match $pattern [error_of {size_check::read_predicted [file join $cases $file]}]
    } 1
}

test predicted-one-line {a bad prediction fails with one line} {
    llength [split [error_of {size_check::read_predicted [file join $cases predicted_swing_short.tcl]}] \n]
} 1

puts "size_check.test: inputs, netlist and decks"

set inputs [file join $rundir inputs]
exec [info nameofexecutable] [file join $cases make_inputs.tcl] $inputs
set netlist [size_check::netlist [file join $inputs xschem lo4band.sch] [file join $rundir netlist]]
set netlist_text [size_check::read_text $netlist]

test netlist-good {the simulation netlist includes the ladder beside it} {
    size_check::check_netlist $netlist_text
} lo4band_spiral_ladder.spice

test netlist-absolute-include {an absolute include of the ladder fails} {
    regsub -line {^\.include lo4band_spiral_ladder.spice$} $netlist_text ".include /tmp/lo4band_spiral_ladder.spice" text
    error_of {size_check::check_netlist $text}
} {the netlist includes the ladder as '/tmp/lo4band_spiral_ladder.spice', and the bench needs a path inside the netlist's folder}

test netlist-include-above {an include of the ladder above the netlist's folder fails} {
    regsub -line {^\.include lo4band_spiral_ladder.spice$} $netlist_text ".include ../lo4band_spiral_ladder.spice" text
    error_of {size_check::check_netlist $text}
} {the netlist includes the ladder as '../lo4band_spiral_ladder.spice', and the bench needs a path inside the netlist's folder}

test netlist-include-below {an include of the ladder in a folder below the netlist is kept} {
    regsub -line {^\.include lo4band_spiral_ladder.spice$} $netlist_text ".include spiral/lo4band_spiral_ladder.spice" text
    size_check::check_netlist $text
} spiral/lo4band_spiral_ladder.spice

test netlist-no-include {a netlist without the ladder's include fails} {
    regsub -line {^\.include lo4band_spiral_ladder.spice$} $netlist_text "" text
    error_of {size_check::check_netlist $text}
} {the netlist must include lo4band_spiral_ladder.spice once, and it does 0 times}

test netlist-fixed-frequency {a spiral call without spiral_freq fails} {
    regsub { freq=\{spiral_freq\}} $netlist_text " freq=2e9" text
    error_of {size_check::check_netlist $text}
} {the netlist holds no call of lo4band_spiral_ladder with temp={spiral_temp} freq={spiral_freq}}

test netlist-lvs {the LVS form fails} {
    set text "$netlist_text\n.subckt lo4band_spiral p n\nRMARKER p n sky130_fd_pr__res_generic_m5 W=15 L=1 m=1\n.ends\n"
    error_of {size_check::check_netlist $text}
} {the netlist holds the spiral's res_generic_m5 marker, so it is in LVS form}

test netlist-pins {a lo4band with other pins fails} {
    regsub -line {^\.subckt lo4band vdd vss ibias vtune b0 b1 outp outn$} $netlist_text ".subckt lo4band vdd vss ibias vtune b1 b0 outp outn" text
    error_of {size_check::check_netlist $text}
} {the netlist holds no .subckt lo4band vdd vss ibias vtune b0 b1 outp outn}

puts "size_check.test: nodes behind the tank's MIMs"

test coupled-good {the varactor gates and switch nodes are found with their biases} {
    lmap entry [size_check::coupled_nodes $netlist_text] {
        list [dict get $entry node] [dict get $entry bias] [dict get $entry kind]
    }
} {{x1.xbank.a1n x1.xbank.nb1 node} {x1.xbank.a1p x1.xbank.nb1 node} {x1.xbank.a2n x1.xbank.nb2 node} {x1.xbank.a2p x1.xbank.nb2 node} {x1.xbank.a3n x1.xbank.nb3 node} {x1.xbank.a3p x1.xbank.nb3 node} {x1.xvaractor.gn x1.vbias gate} {x1.xvaractor.gp x1.vbias gate}}

test coupled-no-resistor {a gate without its bias resistor fails} {
    regsub -line {^XRG1P .*$} $netlist_text "" text
    error_of {size_check::coupled_nodes $text}
} {coupled node x1.xvaractor.gp has 0 bias resistors, and the check follows exactly one}

test coupled-none {a block with no MIM on the tank fails} {
    regsub -all -line {^X(VARACTOR|BANK) .*$} $netlist_text "" text
    error_of {size_check::coupled_nodes $text}
} {the netlist has no node behind a MIM on outp or outn, so there is no varactor gate to check}

test coupled-no-ends {a subcircuit without .ends fails} {
    regsub -line {^\.ends\s*$} $netlist_text "" text
    string match "the netlist opens .subckt * inside lo4band" [error_of {size_check::coupled_nodes $text}]
} 1

test coupled-pins {an instance with a node too few fails} {
    regsub -line {^XVARACTOR outp outn vtune vbias vss lo4band_varactor$} $netlist_text "XVARACTOR outp outn vtune vbias lo4band_varactor" text
    error_of {size_check::coupled_nodes $text}
} {x1.xvaractor. is an instance of lo4band_varactor with 4 nodes, and lo4band_varactor has 5 ports}

puts "size_check.test: coupled nodes against their bias"

set coupled [list [dict create node g1 bias vb kind gate] [dict create node s1 bias sb kind node] \
    [dict create node g2 bias vb kind gate] [dict create node s2 bias sb kind node]]

proc offsets {g1 s1 {g2 0.0} {s2 0.0}} {
    return [dict create g1 $g1 s1 $s1 g2 $g2 s2 $s2]
}

test offset-gate-inside {a gate just under 20 mV from its bias passes, both ways} {
    list [error_of {size_check::check_coupled $coupled [offsets 0.0199 0.0]}] \
        [error_of {size_check::check_coupled $coupled [offsets -0.0199 0.0]}]
} {{no error} {no error}}

test offset-gate-above {a gate just over 20 mV above its bias fails} {
    error_of {size_check::check_coupled $coupled [offsets 0.0201 0.0]}
} {has not settled: varactor gate g1 lies +20.1 mV from its bias vb over the measured periods, 20 mV or more}

test offset-gate-below {a gate just over 20 mV below its bias fails} {
    error_of {size_check::check_coupled $coupled [offsets 0.0 0.0 -0.0201]}
} {has not settled: varactor gate g2 lies -20.1 mV from its bias vb over the measured periods, 20 mV or more}

test offset-node-inside {a switch node just under 50 mV from its bias passes, both ways} {
    list [error_of {size_check::check_coupled $coupled [offsets 0.0 0.0499]}] \
        [error_of {size_check::check_coupled $coupled [offsets 0.0 -0.0499]}]
} {{no error} {no error}}

test offset-node-above {a switch node just over 50 mV above its bias fails} {
    error_of {size_check::check_coupled $coupled [offsets 0.0 0.0501]}
} {has not settled: coupled node s1 lies +50.1 mV from its bias sb over the measured periods, 50 mV or more}

test offset-node-below {a switch node just over 50 mV below its bias fails} {
    error_of {size_check::check_coupled $coupled [offsets 0.0 0.0 0.0 -0.0501]}
} {has not settled: coupled node s2 lies -50.1 mV from its bias sb over the measured periods, 50 mV or more}

test offset-missing {a coupled node without a mean fails} {
    error_of {size_check::check_coupled $coupled [dict create g1 0.0 s1 0.0 g2 0.0]}
} {coupled node s2 has no mean}

# A node waveform of constant nodes over 4 ns
proc flat_nodes {levels} {
    set wave [dict create time {}]
    dict for {name level} $levels {
        dict set wave $name {}
    }
    for {set index 0} {$index <= 2000} {incr index} {
        dict with wave {
            lappend time [expr {$index * 2e-12}]
        }
        dict for {name level} $levels {
            dict lappend wave $name $level
        }
    }
    return $wave
}

test offset-worst-last {the largest offset of each kind is picked when it comes last} {
    set wave [flat_nodes {vb 1.0 sb 0.0 g1 0.995 g2 0.988 s1 -0.004 s2 0.009}]
    set result [size_check::coupled_offsets $wave $coupled 1e-9 3e-9]
    list [dict get $result gate_worst] [format %.4f [dict get $result gate_offset]] \
        [dict get $result node_worst] [format %.4f [dict get $result node_offset]]
} {g2 -0.0120 s2 0.0090}

test offset-worst-first {the largest offset of each kind is picked when it comes first} {
    set wave [flat_nodes {vb 1.0 sb 0.0 g1 0.988 g2 0.995 s1 0.009 s2 -0.004}]
    set result [size_check::coupled_offsets $wave $coupled 1e-9 3e-9]
    list [dict get $result gate_worst] [format %.4f [dict get $result gate_offset]] \
        [dict get $result node_worst] [format %.4f [dict get $result node_offset]]
} {g1 -0.0120 s1 0.0090}

test offset-no-column {a node that the waveform lacks fails} {
    set wave [flat_nodes {vb 1.0 sb 0.0 g1 0.995 g2 0.988 s1 -0.004}]
    error_of {size_check::coupled_offsets $wave $coupled 1e-9 3e-9}
} {the node waveform has no s2}

test offset-outside-wave {a window past the waveform's end fails} {
    set wave [flat_nodes {vb 1.0 sb 0.0 g1 0.995 g2 0.988 s1 -0.004 s2 0.0}]
    error_of {size_check::coupled_offsets $wave $coupled 3e-9 5e-9}
} {cannot average the nodes from 3.000 ns to 5.000 ns}

puts "size_check.test: the probe's correction"

# A probe run: vdiff at 2 GHz, a gate that settles 100 mV under its bias
# with a ripple at the oscillation, and a switch node 80 mV under its own
proc probe_waves {{amplitude 1.2}} {
    set pi [expr {acos(-1.0)}]
    set omega [expr {2.0 * $pi * 2e9}]
    set wave [dict create time {} vdiff {} idd {}]
    set nodes [dict create time {} g1 {} vb {} s1 {} sb {}]
    for {set index 0} {$index <= 2000} {incr index} {
        set t [expr {$index * 2e-12}]
        set ripple [expr {$index == 0 ? 0.0 : sin($omega * $t + 0.7)}]
        dict lappend wave time $t
        dict lappend wave vdiff [expr {$amplitude * sin($omega * $t - 0.1)}]
        dict lappend wave idd 3.7e-3
        dict lappend nodes time $t
        dict lappend nodes g1 [expr {$index == 0 ? 1.0 : 0.9 + 0.3 * $ripple}]
        dict lappend nodes vb 1.0
        dict lappend nodes s1 [expr {$index == 0 ? 0.0 : -0.08 + 0.05 * $ripple}]
        dict lappend nodes sb 0.0
    }
    return [list $wave $nodes]
}

set probe_coupled [list [dict create node g1 bias vb kind gate] [dict create node s1 bias sb kind node]]

test correction-good {each node starts its offset the other way, and each bias at its operating point} {
    lassign [probe_waves] wave nodes
    set initial [size_check::correction $wave $nodes $probe_coupled]
    lmap {name value} $initial {list $name [format %.3f $value]}
} {{g1 1.100} {s1 0.080} {vb 1.000} {sb 0.000}}

test correction-slow {a slow node starts its offset from its own operating point the other way} {
    lassign [probe_waves] wave nodes
    set initial [size_check::correction $wave $nodes {} {g1}]
    lmap {name value} $initial {list $name [format %.3f $value]}
} {{g1 1.100}}

test correction-flat {a probe that does not oscillate fails} {
    lassign [probe_waves 0.0] wave nodes
    error_of {size_check::correction $wave $nodes $probe_coupled}
} {the probe does not oscillate: 0 whole periods in 4.0 ns, fewer than 3}

test node-wave-header {a node file with other columns fails} {
    set path [file join $rundir nodes.data]
    set handle [open $path w]
    puts $handle " time x1.vbias x1.xvaractor.gp"
    puts $handle " 0.0 1.0 1.0"
    puts $handle " 2e-12 1.0 1.0"
    close $handle
    error_of {size_check::read_wave $path {time x1.vbias x1.xvaractor.gn}}
} "[file join $rundir nodes.data]: header 'time x1.vbias x1.xvaractor.gp' is not 'time x1.vbias x1.xvaractor.gn'"

puts "size_check.test: decks"

set conditions [size_check::read_predicted [file join $cases predicted.tcl]]

test deck-band1-lo {band 1 at vtune_lo turns every branch on, has no load and takes the kit's tt section} {
    set text [size_check::deck_text [dict create band 1 end lo predicted 1561e6] $conditions $netlist]
    list [regexp -line {^Vb1 b1 0 1.8$} $text] [regexp -line {^Vb0 b0 0 1.8$} $text] [regexp -line {^Vtune vtune 0 0.4$} $text] \
        [regexp {Cload} $text] [regexp -line {^\.param spiral_temp=27 spiral_freq=1561e6$} $text] \
        [regexp -line {^\.include "\S+/sky130A/libs.tech/ngspice/corners/tt.spice"$} $text] \
        [regexp -nocase -line {^\.lib} $text] \
        [regexp -line {^\.temp 27$} $text] [regexp -line {^set num_threads=1$} $text] \
        [regexp -line {^Iref ibias 0 DC 100e-6$} $text] [regexp -line {^tran 2e-12 10e-9 0 2e-12$} $text] \
        [regexp {\.ic} $text]
} {1 1 1 0 1 1 0 1 1 1 1 0}

test deck-band3-hi {band 3 at vtune_hi turns branch t1 on and loads both outputs} {
    set text [size_check::deck_text [dict create band 3 end hi predicted 2108e6] $conditions $netlist]
    list [regexp -line {^Vb1 b1 0 0$} $text] [regexp -line {^Vb0 b0 0 1.8$} $text] [regexp -line {^Vtune vtune 0 1.4$} $text] \
        [regexp -line {^Cloadp outp 0 40e-15$} $text] [regexp -line {^Cloadn outn 0 40e-15$} $text] \
        [regexp -line {^\.param spiral_temp=27 spiral_freq=2108e6$} $text]
} {1 1 1 1 1 1}

# 1.405 pF x 1.50 V = 2.1075 pC, delivered over 20 ps as 105.375 mA into outp
test deck-impulse {the impulse's charge is the predicted capacitance times the predicted swing} {
    set text [size_check::deck_text [dict create band 3 end hi predicted 2108e6] $conditions $netlist]
    regexp -line {^Iimpulse outn outp DC 0 PULSE\(0 0.105375 1e-11 2e-12 2e-12 1.8e-11 1\)$} $text
} 1

test deck-impulse-lo {at vtune_lo the impulse takes the lo capacitance and swing} {
    set impulse [size_check::impulse [dict create band 1 end lo] $conditions]
    format %.4f [expr {1e12 * [dict get $impulse charge]}]
} 3.1269

test deck-probe {a probe run is 4 ns long and writes its nodes} {
    set text [size_check::deck_text [dict create band 2 end lo predicted 1762e6 stage probe nodes {x1.xvaractor.gp x1.vbias}] $conditions $netlist]
    list [regexp -line {^tran 2e-12 4e-9 0 2e-12$} $text] [regexp -line {^save outp outn vdd#branch x1.xvaractor.gp x1.vbias$} $text] \
        [regexp -line {^wrdata nodes.data x1.xvaractor.gp x1.vbias$} $text] [regexp {\.ic} $text] \
        [regexp -line {^op$} $text] [regexp -line {^echo "FIG idd_dc \$&idd_dc"$} $text]
} {1 1 1 0 1 1}

test deck-measure {a measured run holds its coupled nodes at the operating point} {
    set run [dict create band 2 end lo predicted 1762e6 stage measure nodes {x1.xvaractor.gp x1.vbias} \
        initial {x1.xvaractor.gp 1.1 x1.vbias 0.9998}]
    set text [size_check::deck_text $run $conditions $netlist]
    list [regexp -line {^tran 2e-12 10e-9 0 2e-12$} $text] [regexp -line {^\.ic v\(x1.xvaractor.gp\)=1.100000$} $text] \
        [regexp -line {^\.ic v\(x1.vbias\)=0.999800$} $text] [regexp -line {^op$} $text]
} {1 1 1 0}

puts "size_check.test: the bench"

test bench-missing-schematic {a sizes folder without the cells fails} {
    file mkdir [file join $rundir empty]
    run_bench -sizes [file join $rundir empty] -out [file join $rundir empty_out]
} [list 1 "size_check: FAIL no input [file join $rundir empty xschem lo4band.sch]; run 'decor size vco' first"]

test bench-missing-predicted {a sizes folder without the predictions fails} {
    set partial [file join $rundir partial]
    file mkdir $partial
    file copy -force [file join $inputs xschem] [file join $inputs lo4band_spiral_ladder.spice] $partial
    run_bench -sizes $partial -out [file join $rundir partial_out]
} [list 1 "size_check: FAIL no predicted frequencies [file join $rundir partial predicted.tcl]; run 'decor size vco' first"]

test bench-unknown-run {an unknown run name fails} {
    lindex [run_bench -only b5_lo] 0
} 1

test bench-no-ngspice {ngspice missing from PATH fails} {
    set path $::env(PATH)
    file mkdir [file join $rundir nopath]
    set ::env(PATH) [file join $rundir nopath]
    set result [run_bench -sizes $inputs -out [file join $rundir nopath_out]]
    set ::env(PATH) $path
    set result
} {1 {size_check: FAIL ngspice is not on PATH}}

puts "size_check.test: one real run, band 4 at vtune_hi"

test bench-real-run {band 4 at vtune_hi oscillates within 3 % of its prediction, its coupled nodes at their bias} {
    set began [clock milliseconds]
    lassign [run_bench -sizes $inputs -out [file join $rundir run] -only b4_hi] status output
    puts [format "size_check.test: the point took %.1f s" [expr {([clock milliseconds] - $began) / 1000.0}]]
    set table [size_check::read_text [file join $rundir run table.md]]
    list $status [regexp -line {^size_check: every simulated frequency lies within 3 % of the prediction$} $output] \
        [regexp -line {^\| 4 \| 00 \| hi \| 2355.0 \| 23[0-9][0-9]\.[0-9] \| [-+][0-9.]+ \| 1.560 \| 1\.[0-9]+ \| [-+][0-9.]+ \| [0-9.]+ \| yes \|$} $table] \
        [regexp -line {^size_check: b4_hi/probe: the probe's start leaves the gates} $output]
} {0 1 1 1}

# Listed misses
test listed-good {a known-misses file lists runs by name with their reasons} {
    set path [file join $rundir misses_good.txt]
    set handle [open $path w]
    puts $handle "# misses\nsome_test a reason\nsize_check:b4_hi band 4 runs low\nsize_check:b1_hi band 1 runs low"
    close $handle
    lsort [dict keys [size_check::listed_misses $path]]
} {b1_hi b4_hi}

test listed-unknown-run {a listed run that does not exist fails} {
    set path [file join $rundir misses_unknown.txt]
    set handle [open $path w]
    puts $handle "size_check:b5_hi no such band"
    close $handle
    string match "*size_check:b5_hi, which is not a run*" [error_of {size_check::listed_misses $path}]
} 1

test listed-missing-file {a known-misses file that cannot be read fails} {
    string match "*cannot read the known misses*" [error_of {size_check::listed_misses [file join $rundir no_such_misses.txt]}]
} 1

test listed-none {no file lists nothing} {
    size_check::listed_misses ""
} {}

cleanupTests
