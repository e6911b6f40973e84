# decor describing-function table tests
#
# A linear capacitor and resistor go through the same deck, run and
# fundamental code as the tables. The varactor and core tables run at tt
# with few copies into build/tests/describing, and their figures are held
# against a second simulation of the same unit. Reuse, the corrective
# reruns, the settle check, the option reader and the log reader are each
# held just inside and just past their limits, and bad input fails with
# one line.

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require decor

if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
    set ::env(PDK_ROOT) /opt/pdk
}
set cases [file join $root tests cases describing]
source [file join $cases copies.tcl]
set rundir [file join $root build tests describing]
file delete -force $rundir
file mkdir $rundir

proc within {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance * abs($expected)}]
}

# Run a script and report how it failed
#
# Returns the error code's first word, whether the message is one line and
# whether it matches pattern, or passed when the script did not fail.
proc refuse {pattern script} {
    set status [catch {uplevel 1 $script} message options]
    if {!$status} {
        return passed
    }
    return [list [lindex [dict get $options -errorcode] 0] [expr {[string first \n $message] < 0}] \
        [regexp -- $pattern $message]]
}

proc accepted {script} {
    return [expr {![catch {uplevel 1 $script}]}]
}

# Read the canned log of a case
proc canned {name} {
    return [::decor::bench::read_text [file join $::cases $name]]
}

# Find the row of a table at its first three columns
proc row_at {rows a b c} {
    foreach row $rows {
        if {[lindex $row 0] == $a && [lindex $row 1] == $b && [lindex $row 2] == $c} {
            return $row
        }
    }
    error "no row at $a $b $c"
}

# Run a deck of the test's own and return its log
proc run_own {name lines} {
    set run [file join $::rundir $name]
    ::decor::write_file [file join $run deck.spice] "[join $lines \n]\n"
    ::decor::write_file [file join $run .spiceinit] "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
    return [dict get [::decor::devices::run_all [list $name $run] describing.test run] $name log]
}

# Words of the log's lines that begin with tag, less the tag
proc tagged {log tag} {
    set result {}
    foreach line [split $log \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq $tag} {
            lappend result [lrange $words 1 end]
        }
    }
    return $result
}

# Run a script with ngspice left out of PATH
proc without_ngspice {script} {
    set saved $::env(PATH)
    set kept {}
    foreach folder [split $saved :] {
        if {$folder ne "" && ![file executable [file join $folder ngspice]]} {
            lappend kept $folder
        }
    }
    set ::env(PATH) [join $kept :]
    array unset ::auto_execs
    set status [catch {uplevel 1 $script} result options]
    set ::env(PATH) $saved
    array unset ::auto_execs
    return -options $options $result
}

puts "describing.test: options"

set good_varactor [varactor_options {0.4 1.4} {0.1} {2.45e9}]
set good_core [core_options {152} {0.1} {2.45e9}]

test describing-options-good {the present sizes pass} -body {
    list [accepted {::decor::describing::check_options tt varactor $good_varactor}] \
        [accepted {::decor::describing::check_options tt core $good_core}]
} -result {1 1}

test describing-options-missing {a missing option fails} -body {
    list [refuse {option frequencies is missing} {::decor::describing::check_options tt varactor [dict remove $good_varactor frequencies]}] \
        [refuse {option ibias is missing} {::decor::describing::check_options tt core [dict remove $good_core ibias]}]
} -result {{DECOR 1 1} {DECOR 1 1}}

test describing-options-unknown {an unknown option or kind fails} -body {
    list [refuse {unknown option 'spare'} {::decor::describing::check_options tt core [dict replace $good_core spare 1]}] \
        [refuse {no table of kind 'bank'} {::decor::describing::check_options tt bank $good_core}] \
        [refuse {not a dict} {::decor::describing::check_options tt core {amplitudes}}]
} -result {{DECOR 1 1} {DECOR 1 1} {DECOR 1 1}}

test describing-options-amplitude {a negative or zero amplitude fails and the least positive one passes} -body {
    list [refuse {amplitudes holds -0.1} {::decor::describing::check_options tt varactor [dict replace $good_varactor amplitudes {0.1 -0.1}]}] \
        [refuse {amplitudes holds 0} {::decor::describing::check_options tt core [dict replace $good_core amplitudes {0}]}] \
        [accepted {::decor::describing::check_options tt core [dict replace $good_core amplitudes {1e-3}]}]
} -result {{DECOR 1 1} {DECOR 1 1} 1}

test describing-options-garbled {a garbled number, count, list or repeated value fails} -body {
    list [refuse {'nan', not a number} {::decor::describing::check_options tt core [dict replace $good_core frequencies {nan}]}] \
        [refuse {'0.1x', not a number} {::decor::describing::check_options tt varactor [dict replace $good_varactor vtunes {0.1x}]}] \
        [refuse {'28.5', not a whole number} {::decor::describing::check_options tt core [dict replace $good_core nmos_fingers 28.5]}] \
        [refuse {must be a list} {::decor::describing::check_options tt core [dict replace $good_core amplitudes {}]}] \
        [refuse {gives a value twice} {::decor::describing::check_options tt core [dict replace $good_core tail_fingers_list {48 48}]}] \
        [refuse {'1e-15 2e-15', not a number} {::decor::describing::check_options tt varactor [dict replace $good_varactor coupling {1e-15 2e-15}]}]
} -result {{DECOR 1 1} {DECOR 1 1} {DECOR 1 1} {DECOR 1 1} {DECOR 1 1} {DECOR 1 1}}

test describing-options-zero {gate_extra may be zero but not negative, and a coupling may not be zero} -body {
    list [accepted {::decor::describing::check_options tt varactor [dict replace $good_varactor gate_extra 0]}] \
        [refuse {gate_extra holds -1e-16} {::decor::describing::check_options tt varactor [dict replace $good_varactor gate_extra -1e-16]}] \
        [refuse {coupling holds 0} {::decor::describing::check_options tt varactor [dict replace $good_varactor coupling 0]}] \
        [accepted {::decor::describing::check_options tt varactor [dict replace $good_varactor vtunes {-0.2 0.4}]}]
} -result {1 {DECOR 1 1} {DECOR 1 1} 1}

test describing-corner {a wrong kit section, name or temperature fails} -body {
    list [refuse {process 'nokit'} {::decor::describing::check_corner tt nokit 27}] \
        [refuse {'Tt' is not a lower-case word} {::decor::describing::check_corner Tt tt 27}] \
        [refuse {temperature 'hot'} {::decor::describing::check_corner tt tt hot}]
} -result {{DECOR 1 1} {DECOR 1 1} {DECOR 1 1}}

test describing-build-garbled {build refuses options or corners of the wrong form} -body {
    list [refuse {dict of varactor and core} {::decor::describing::build $rundir {{tt tt 27}} [dict create core $good_core]}] \
        [refuse {not \{name process temp\}} {::decor::describing::build $rundir {{tt tt}} [dict create varactor $good_varactor core $good_core]}] \
        [refuse {needs a list of corners} {::decor::describing::build $rundir {} [dict create varactor $good_varactor core $good_core]}]
} -result {{DECOR 1 1} {DECOR 1 1} {DECOR 1 1}}

puts "describing.test: the time grid and the window weights"

# Sum the weights of an expression that window_weights writes
proc weights_of {expression count} {
    set weights [lrepeat $count 0.0]
    foreach term [split $expression +] {
        if {[regexp {^(\S+)\*\(idx ge (\d+)\)\*\(idx le (\d+)\)$} $term -> weight first last]} {
            for {set index $first} {$index <= $last} {incr index} {
                lset weights $index [expr {[lindex $weights $index] + $weight}]
            }
        } elseif {[regexp {^(\S+)\*\(idx eq (\d+)\)$} $term -> weight index]} {
            lset weights $index [expr {[lindex $weights $index] + $weight}]
        } else {
            error "unparsed term $term"
        }
    }
    return $weights
}

test describing-weights-ramp {the weights integrate a ramp exactly over a window that ends between points} -body {
    set weights [weights_of [::decor::describing::window_weights 2.3 17.6 2e-12 20] 20]
    set sum 0.0
    set ramp 0.0
    set index 0
    foreach weight $weights {
        set sum [expr {$sum + $weight}]
        set ramp [expr {$ramp + $weight * $index}]
        incr index
    }
    list [within $sum [expr {15.3 * 2e-12}] 1e-9] [within $ramp [expr {(17.6 ** 2 - 2.3 ** 2) / 2.0 * 2e-12}] 1e-9]
} -result {1 1}

test describing-weights-outside {a window that needs a point before the first or after the last fails} -body {
    list [catch {::decor::describing::window_weights -0.5 10 2e-12 20}] \
        [catch {::decor::describing::window_weights 0.5 10 2e-12 20}] \
        [catch {::decor::describing::window_weights 2 18.5 2e-12 19}] \
        [catch {::decor::describing::window_weights 2 18.5 2e-12 20}]
} -result {1 0 1 0}

test describing-grid-order {the lowest frequency sets the grid, in either order} -body {
    set low [::decor::describing::drive_copy 0 low 0.1 1.65e9 {}]
    set high [::decor::describing::drive_copy 1 high 0.1 2.45e9 {}]
    list [::decor::describing::grid [list $low $high] 2] [::decor::describing::grid [list $high $low] 2]
} -result {{2e-12 604 1213} {2e-12 604 1213}}

puts "describing.test: the log reader on canned logs"

set linear [linear_copies]
set linear_grid [::decor::describing::grid $linear 1]

test describing-log-good {a good log gives both windows of every copy} -body {
    set parts [::decor::describing::read_log linear [canned linear_good.log] $linear $linear_grid]
    list [lsort [dict keys $parts]] [llength [dict get $parts 0 1]] [llength [dict get $parts 1 2]]
} -result {{0 1} 2 2}

test describing-log-error {a log with an ngspice error line fails} -body {
    refuse {ngspice printed 'Error: no such vector} {::decor::describing::read_log linear [canned linear_error.log] $linear $linear_grid}
} -result {DECOR 1 1}

test describing-log-missing {a log with a missing figure fails naming the copy} -body {
    refuse {resistor at 2.45 GHz: its figures are missing} {::decor::describing::read_log linear [canned linear_missing.log] $linear $linear_grid}
} -result {DECOR 1 1}

test describing-log-garbled {a log with nan, a short line or a figure printed twice fails} -body {
    list [refuse {copy capacitor at 1.65 GHz, window 1 holds 'nan', not a number} {::decor::describing::read_log linear [canned linear_garbled.log] $linear $linear_grid}] \
        [refuse {copy capacitor at 1.65 GHz, window 1 holds 1 values, not 2} {::decor::describing::read_log linear [canned linear_short.log] $linear $linear_grid}] \
        [refuse {copy capacitor at 1.65 GHz, window 1 is printed twice} {::decor::describing::read_log linear [canned linear_twice.log] $linear $linear_grid}]
} -result {{DECOR 1 1} {DECOR 1 1} {DECOR 1 1}}

test describing-log-grid {a log whose grid is not the planned one, or has none, fails} -body {
    list [refuse {linearized grid} {::decor::describing::read_log linear [canned linear_grid.log] $linear $linear_grid}] \
        [refuse {no GRID line} {::decor::describing::read_log linear [canned linear_no_grid.log] $linear $linear_grid}]
} -result {{DECOR 1 1} {DECOR 1 1}}

test describing-log-op {a core log without its operating point fails} -body {
    set copies [::decor::describing::core_copies $good_core]
    set grid [::decor::describing::grid $copies 2]
    list [accepted {::decor::describing::read_log core [canned core_good.log] $copies $grid}] \
        [refuse {operating point is missing} {::decor::describing::read_log core [canned core_no_op.log] $copies $grid}]
} -result {1 {DECOR 1 1}}

puts "describing.test: the settle check and the corrections"

# Parts of one core copy whose two windows differ in one figure
proc core_parts {copy name last before} {
    # current s c, supply m, cm m, diode m, line m, tail m
    set window [dict create s 1e-3 c 1e-4 supply 3.6e-3 cm 0.6]
    set parts [dict create]
    foreach which {1 2} value [list $last $before] {
        set values $window
        dict set values $name $value
        dict set parts [dict get $copy id] $which [list [expr {-[dict get $values s]}] [expr {-[dict get $values c]}] \
            [expr {-[dict get $values supply]}] [dict get $values cm] 100e-6 0.709 1.2]
    }
    return $parts
}

test describing-settle-idd {idd 0.49 % apart passes and 0.51 % apart fails naming the copy, in either order} -body {
    set copy [lindex [::decor::describing::core_copies $good_core] 0]
    list [::decor::describing::unsettled core [core_parts $copy supply 3.6e-3 [expr {3.6e-3 * 1.0049}]] [list $copy]] \
        [regexp {tail 152 fingers.*idd} [::decor::describing::unsettled core [core_parts $copy supply 3.6e-3 [expr {3.6e-3 * 1.0051}]] [list $copy]]] \
        [regexp {idd} [::decor::describing::unsettled core [core_parts $copy supply [expr {3.6e-3 * 1.0051}] 3.6e-3] [list $copy]]]
} -result {{} 1 1}

test describing-settle-g {G is held to the admittance's magnitude} -body {
    set copy [lindex [::decor::describing::core_copies $good_core] 0]
    # G is 5 mS and omega C 0.5 mS, so 0.5 % of |Y| is 25.1 uS of G
    list [::decor::describing::unsettled core [core_parts $copy s 1e-3 [expr {1e-3 + 2.0 * 0.1 * 24e-6}]] [list $copy]] \
        [regexp {g reads} [::decor::describing::unsettled core [core_parts $copy s 1e-3 [expr {1e-3 + 2.0 * 0.1 * 27e-6}]] [list $copy]]]
} -result {{} 1}

test describing-correct-mirror {a diode current 0.49 % off passes and 0.51 % off starts the line anew} -body {
    set copy [lindex [::decor::describing::core_copies $good_core] 0]
    set id [dict get $copy id]
    set result {}
    foreach current {100.49e-6 99.51e-6 100.51e-6 99.49e-6} {
        set parts [core_parts $copy s 1e-3 1e-3]
        foreach window {1 2} {
            dict set parts $id $window [lreplace [dict get $parts $id $window] 4 4 $current]
        }
        dict set parts $id op 1.2e-3
        lassign [::decor::describing::correct_core tt [list $copy] $parts $good_core] offs copies
        set next [dict get $copies $id]
        lappend result [dict size $offs] [expr {[dict exists $next ic ref$id] ? [format %.4f [dict get $next ic ref$id]] : "-"}]
    }
    set result
} -result {0 - 0 - 1 0.7094 1 0.7086}

test describing-correct-gm {a line that must move with no positive gm from the operating point fails naming the copy} -body {
    set copy [lindex [::decor::describing::core_copies $good_core] 0]
    set parts [core_parts $copy s 1e-3 1e-3]
    foreach window {1 2} {
        dict set parts 0 $window [lreplace [dict get $parts 0 $window] 4 4 101e-6]
    }
    dict set parts 0 op 0
    refuse {tt: copy tail 152 fingers, amplitude 0.1 V, 2.45 GHz has no positive gm} \
        {::decor::describing::correct_core tt [list $copy] $parts $good_core}
} -result {DECOR 1 1}

test describing-correct-gate {a gate mean 1.9 mV off passes and 2.1 mV off moves its start by the error} -body {
    set copy [lindex [::decor::describing::varactor_copies $good_varactor] 0]
    set result {}
    foreach mean {1.0019 0.9981 1.0021 0.9979} {
        set parts [dict create 0 [dict create 1 [list 1e-6 1e-5 $mean 0.08 0.0] 2 [list 1e-6 1e-5 $mean 0.08 0.0]]]
        lassign [::decor::describing::correct_varactor tt [list $copy] $parts $good_varactor] offs copies
        lappend result [dict size $offs] [format %.4f [dict get $copies 0 ic g0]]
    }
    set result
} -result {0 1.0000 0 1.0000 1 0.9979 1 1.0021}

test describing-step-slope {a later step takes the measured slope only within half and twice the expected one} -body {
    set copy [dict create ic {g0 1.0} last {1.0 0.010}]
    list [format %.4f [dict get [::decor::describing::step_node $copy g0 0.99 0.004 1.0] ic g0]] \
        [format %.4f [dict get [::decor::describing::step_node $copy g0 0.99 0.0099 1.0] ic g0]]
} -result {0.9833 0.9801}

puts "describing.test: a linear capacitor and resistor through the same code"

test describing-linear {100 fF and 1 kohm read back within 1 % at two frequencies} -body {
    set copies {}
    set index 0
    foreach frequency {1.65e9 2.45e9} {
        lappend copies [::decor::describing::drive_copy $index "100 fF at $frequency" 0.3 $frequency {{c@ t@ 0 100f}}]
        incr index
        lappend copies [::decor::describing::drive_copy $index "1 kohm at $frequency" 0.3 $frequency {{r@ t@ 0 1k}}]
        incr index
    }
    set parts [::decor::describing::run_copies $rundir linear tt 27 $copies 1]
    set result {}
    foreach copy $copies {
        set figures [::decor::describing::figures linear $parts $copy 1]
        set omega [expr {2.0 * acos(-1.0) * [dict get $copy frequency]}]
        dict with figures {}
        if {[string match 100* [dict get $copy label]]} {
            lappend result [within $c 100e-15 0.01] [expr {abs($g) < 0.01 * $omega * $c}]
        } else {
            lappend result [within $g 1e-3 0.01] [expr {abs($omega * $c) < 0.01 * $g}]
        }
    }
    set result
} -result {1 1 1 1 1 1 1 1}

puts "describing.test: the varactor table at tt"

set varactor_options [varactor_options {0.4 0.9 1.4} {0.005 0.1 0.5} {2.45e9}]
set varactor [::decor::describing::varactor_table $rundir tt tt 27 $varactor_options]
set varactor_rows [dict get $varactor rows]

test describing-varactor-rows {one row a copy, none reused, each gate mean within 2 mV of the bias} -body {
    set means {}
    foreach row $varactor_rows {
        lappend means [expr {abs([lindex $row 6] - 1.0) <= 0.002}]
    }
    list [llength $varactor_rows] [dict get $varactor reused] [lsort -unique $means]
} -result {9 0 1}

test describing-varactor-falls {C falls as vtune rises at each amplitude} -body {
    set result {}
    foreach amplitude {0.005 0.1 0.5} {
        set c [lmap vtune {0.4 0.9 1.4} {lindex [row_at $varactor_rows $vtune $amplitude 2.45e9] 3}]
        lappend result [expr {[lindex $c 0] > [lindex $c 1] && [lindex $c 1] > [lindex $c 2]}]
    }
    set result
} -result {1 1 1}

# Second method: .ac of the varactor alone at its gate bias
# The gate node holds the varactor's .ac admittance, gate_extra and the
# gate resistor, in series with the coupling. At 5 mV the table must give
# the small-signal unit closely. At 0.1 V the varactor is no longer
# linear, most near its transition at vtune 0.9 V, where G reads about
# 20 % above its small-signal figure, so only C and the gate's amplitude
# are held there.
set ac_lines [list "* varactor finger .ac" {*}[::decor::devices::section_lines tt] ".temp 27"]
set index 0
foreach vtune {0.4 0.9 1.4} {
    lappend ac_lines "vg$index g$index 0 dc 1.0 ac 1" "vw$index w$index 0 dc $vtune" \
        "xv$index g$index w$index 0 sky130_fd_pr__cap_var_lvt W=5 L=0.18 VM=1"
    incr index
}
lappend ac_lines .control "set num_threads=1" "ac lin 3 2.45e9 2.5e9"
foreach index {0 1 2} {
    lappend ac_lines "let y$index = -i(vg$index)\[0\]" "let yr$index = real(y$index)" "let yi$index = imag(y$index)" \
        "echo AC $index \$&yr$index \$&yi$index"
}
lappend ac_lines .endc .end
set ac [tagged [run_own varactor_ac $ac_lines] AC]

# Unit C, G and gate amplitude from the .ac of the varactor at each vtune
proc small_signal_unit {ac options} {
    set omega [expr {2.0 * acos(-1.0) * 2.45e9}]
    set coupling [dict get $options coupling]
    set result {}
    foreach item $ac {
        lassign $item - g_var b_var
        set g_gate [expr {$g_var + 1.0 / [dict get $options gate_resistor]}]
        set b_gate [expr {$b_var + $omega * [dict get $options gate_extra]}]

        # Take Y = 1 / (1 / (j omega Cc) + 1 / Yg)
        set denominator [expr {$g_gate * $g_gate + $b_gate * $b_gate}]
        set z_real [expr {$g_gate / $denominator}]
        set z_imag [expr {-$b_gate / $denominator - 1.0 / ($omega * $coupling)}]
        set magnitude [expr {$z_real * $z_real + $z_imag * $z_imag}]
        set ratio [expr {$omega * $coupling / hypot($g_gate, $b_gate + $omega * $coupling)}]
        lappend result [list [expr {-$z_imag / $magnitude / $omega}] [expr {$z_real / $magnitude}] $ratio]
    }
    return $result
}

test describing-varactor-ac-small {at 5 mV C and the gate amplitude within 1 % and G within 3 % of the .ac unit} -body {
    set result {}
    foreach unit [small_signal_unit $ac $varactor_options] vtune {0.4 0.9 1.4} {
        lassign $unit c_unit g_unit ratio
        lassign [row_at $varactor_rows $vtune 0.005 2.45e9] - - - c g gate
        puts [format "describing.test: vtune %.1f V, 5 mV: c %.4g fF against %.4g fF, g %.4g uS against %.4g uS, gate %.4g mV against %.4g mV" \
            $vtune [expr {$c * 1e15}] [expr {$c_unit * 1e15}] [expr {$g * 1e6}] [expr {$g_unit * 1e6}] [expr {$gate * 1e3}] [expr {5.0 * $ratio}]]
        lappend result [within $c $c_unit 0.01] [within $g $g_unit 0.03] [within $gate [expr {0.005 * $ratio}] 0.01]
    }
    set result
} -result {1 1 1 1 1 1 1 1 1}

test describing-varactor-ac {at 0.1 V C and the gate amplitude within 3 % of the .ac unit} -body {
    set result {}
    foreach unit [small_signal_unit $ac $varactor_options] vtune {0.4 0.9 1.4} {
        lassign $unit c_unit g_unit ratio
        lassign [row_at $varactor_rows $vtune 0.1 2.45e9] - - - c g gate
        puts [format "describing.test: vtune %.1f V, 0.1 V: c %.4g fF against %.4g fF, g %.4g uS against %.4g uS, gate %.4g mV against %.4g mV" \
            $vtune [expr {$c * 1e15}] [expr {$c_unit * 1e15}] [expr {$g * 1e6}] [expr {$g_unit * 1e6}] [expr {$gate * 1e3}] [expr {100.0 * $ratio}]]
        lappend result [within $c $c_unit 0.03] [within $gate [expr {0.1 * $ratio}] 0.03]
    }
    set result
} -result {1 1 1 1 1 1}

puts "describing.test: the core table at tt"

set core_options [core_options {152} {0.005 0.1 0.8} {2.45e9}]
set core [::decor::describing::core_table $rundir tt tt 27 $core_options]
set core_rows [dict get $core rows]

# Second method: .op and .ac of the same core
# The drive sources hold outp and outn at the common mode with .ac of 1 and
# -1. One finger of MN1 alone, at MN1's voltages, checks that the m of the
# kit device gives what the device tables' one finger gives.
set own [list "* core .op and .ac" {*}[::decor::devices::section_lines tt] ".temp 27" \
    {*}[::decor::describing::core_lines 0 $core_options 152] \
    "vp0 outp0 cm0 dc 0 ac 1" "vn0 outn0 cm0 dc 0 ac 1 180" "ccm0 cm0 0 0.5p" \
    "eg fg 0 outn0 0 1" "ed fd 0 outp0 0 1" \
    [::decor::devices::mos finger fd fg 0 0 sky130_fd_pr__nfet_01v8_lvt 0.15 5] \
    .control "set num_threads=1" op]
foreach {name expression} [list \
    gmn [::decor::devices::probe n10 sky130_fd_pr__nfet_01v8_lvt gm] \
    gdsn [::decor::devices::probe n10 sky130_fd_pr__nfet_01v8_lvt gds] \
    gmp [::decor::devices::probe p10 sky130_fd_pr__pfet_01v8_lvt gm] \
    gdsp [::decor::devices::probe p10 sky130_fd_pr__pfet_01v8_lvt gds] \
    idn [::decor::devices::probe n10 sky130_fd_pr__nfet_01v8_lvt id] \
    idf [::decor::devices::probe finger sky130_fd_pr__nfet_01v8_lvt id] \
    idd -i(vdd0) cm v(cm0)] {
    lappend own "let $name = abs($expression)" "echo OPDATA $name \$&$name"
}
lappend own "ac lin 3 2.45e9 2.5e9" "let ip = -i(vp0)\[0\]" "let ipr = real(ip)" "let ipi = imag(ip)" \
    "echo ACDATA ip \$&ipr \$&ipi" .endc .end
set log [run_own core_op $own]
set core_op [dict create]
foreach item [tagged $log OPDATA] {
    dict set core_op {*}$item
}
set core_ac [lindex [tagged $log ACDATA] 0]

test describing-core-finger {MN1's current at the .op is 28 times one finger's} -body {
    within [dict get $core_op idn] [expr {28 * [dict get $core_op idf]}] 1e-4
} -result 1

# G of MN1 and MP1 at the .op, -(gm - gds) / 2 of each pair
proc op_g {core_op} {
    dict with core_op {}
    return [expr {-($gmn + $gmp - $gdsn - $gdsp) / 2.0}]
}

# Compare G at 0.1 V with the .op's figure, within 10 %
# At tt the core has already compressed there, as its common mode falls
# about 20 mV, so this case fails and is listed in tests/known_misses.txt.
# The 5 mV case and the long transient below hold the table's own figures.
test describing-core-op {at 0.1 V G is negative and within 10 % of -(gm - gds) / 2 of MN1 and MP1 at the .op} -body {
    set expected [op_g $core_op]
    set g [lindex [row_at $core_rows 152 0.1 2.45e9] 3]
    puts [format "describing.test: core G at 0.1 V %.4g mS against %.4g mS from the .op" [expr {$g * 1e3}] [expr {$expected * 1e3}]]
    list [expr {$g < 0}] [within $g $expected 0.10]
} -result {1 1}

# Second method at 0.1 V: ngspice's fourier of one long transient
# The same core runs alone for 30 ns, five time constants of its mirror
# line, with no corrective rerun and none of the table's weights. fourier
# takes the last period and gives phases from that period's start, so the
# current's phase is taken from the drive's.
set own [list "* core at 0.1 V, long transient" {*}[::decor::devices::section_lines tt] ".temp 27" \
    {*}[::decor::describing::core_lines 0 $core_options 152] \
    "vp0 outp0 cm0 dc 0 sin(0 0.1 2.45e9)" "vn0 outn0 cm0 dc 0 sin(0 -0.1 2.45e9)" "ccm0 cm0 0 0.5p" \
    .control "set num_threads=1" "save i(vp0) v(outp0) v(cm0)" "tran 2p 30n 0 2p" "let ip = -i(vp0)" "let vd = v(outp0)-v(cm0)" \
    "fourier 2.45e9 ip vd" .endc .end]
set fourier [dict create]
set signal ""
foreach line [split [run_own core_fourier $own] \n] {
    if {[regexp {^Fourier analysis for (\S+):} $line -> signal]} {
        continue
    }
    if {$signal ne "" && [regexp {^\s*1\s+\S+\s+(\S+)\s+(\S+)} $line -> magnitude phase]} {
        dict set fourier $signal [list $magnitude $phase]
        set signal ""
    }
}

test describing-core-fourier {at 0.1 V G and C within 1 % of the fundamental of a 30 ns transient} -body {
    lassign [dict get $fourier vd] drive drive_phase
    lassign [dict get $fourier ip] magnitude phase
    set radians [expr {($phase - $drive_phase) * acos(-1.0) / 180.0}]
    set g_fourier [expr {$magnitude * cos($radians) / 0.2}]
    set c_fourier [expr {$magnitude * sin($radians) / 0.2 / (2.0 * acos(-1.0) * 2.45e9)}]
    lassign [row_at $core_rows 152 0.1 2.45e9] - - - g c
    puts [format "describing.test: core at 0.1 V: G %.4g mS against %.4g mS, C %.4g fF against %.4g fF from fourier" \
        [expr {$g * 1e3}] [expr {$g_fourier * 1e3}] [expr {$c * 1e15}] [expr {$c_fourier * 1e15}]]
    list [within $drive 0.1 0.001] [within $g $g_fourier 0.01] [within $c $c_fourier 0.01]
} -result {1 1 1}

test describing-core-small {at 5 mV G within 2 % of the .op's -(gm - gds) / 2, G and C within 1 % of the .ac, idd within 0.5 % and cm within 2 mV of the .op} -body {
    lassign $core_ac - real imag
    set omega [expr {2.0 * acos(-1.0) * 2.45e9}]
    set g_ac [expr {$real / 2.0}]
    set c_ac [expr {$imag / 2.0 / $omega}]
    lassign [row_at $core_rows 152 0.005 2.45e9] - - - g c idd cm
    puts [format "describing.test: core at 5 mV: G %.4g mS against %.4g mS from the .op and %.4g mS from the .ac, C %.4g fF against %.4g fF, idd %.4g mA against %.4g mA, cm %.4g V against %.4g V" \
        [expr {$g * 1e3}] [expr {[op_g $core_op] * 1e3}] [expr {$g_ac * 1e3}] [expr {$c * 1e15}] [expr {$c_ac * 1e15}] \
        [expr {$idd * 1e3}] [expr {[dict get $core_op idd] * 1e3}] $cm [dict get $core_op cm]]
    list [within $g [op_g $core_op] 0.02] [within $g $g_ac 0.01] [within $c $c_ac 0.01] \
        [within $idd [dict get $core_op idd] 0.005] [expr {abs($cm - [dict get $core_op cm]) <= 0.002}]
} -result {1 1 1 1 1}

test describing-core-compresses {the core's G shrinks in size from 5 mV to 0.1 V to 0.8 V} -body {
    set g [lmap amplitude {0.005 0.1 0.8} {lindex [row_at $core_rows 152 $amplitude 2.45e9] 3}]
    lassign $g small middle large
    expr {$large < 0 && abs($large) < abs($middle) && abs($middle) < abs($small)}
} -result 1

puts "describing.test: reuse"

test describing-reuse-same {the same options reuse the result with no ngspice run} -body {
    set again [without_ngspice {::decor::describing::core_table $rundir tt tt 27 $core_options}]
    list [dict get $again reused] [dict get $again seconds] [expr {[dict get $again rows] eq $core_rows}]
} -result {1 0.0 1}

test describing-reuse-build {build returns both tables of a corner, reused, and a total time} -body {
    set built [without_ngspice {::decor::describing::build $rundir {{tt tt 27}} \
        [dict create varactor $varactor_options core $core_options]}]
    list [dict keys $built] [dict keys [dict get $built tables]] [dict keys [dict get $built tables tt]] \
        [dict get $built tables tt varactor reused] [dict get $built tables tt core reused] \
        [expr {[dict get $built tables tt varactor rows] eq $varactor_rows}] [string is double -strict [dict get $built seconds]]
} -result {{tables seconds} tt {varactor core} 1 1 1 1}

test describing-reuse-changed {a changed option reruns} -body {
    set changed [::decor::describing::core_table $rundir tt tt 27 [dict replace $core_options ibias 101e-6]]
    list [dict get $changed reused] [expr {[dict get $changed rows] ne $core_rows}]
} -result {0 1}

test describing-reuse-garbled {a garbled result file reruns and gives the figures of a clean run} -body {
    set path [file join $rundir tt-varactor result.tcl]
    set text [::decor::bench::read_text $path]
    ::decor::bench::write_file $path [string map {"rows \{" "rows \{\{"} $text]
    set again [::decor::describing::varactor_table $rundir tt tt 27 $varactor_options]
    list [dict get $again reused] [expr {[dict get $again rows] eq $varactor_rows}]
} -result {0 1}

test describing-reuse-refused {a result file with a bad figure, another deck or another first line is not read} -body {
    set path [file join $rundir tt-varactor result.tcl]
    set text [::decor::bench::read_text $path]
    set copies [::decor::describing::varactor_copies $varactor_options]
    set deck [::decor::describing::deck_text tt varactor tt 27 $varactor_options $copies 1]
    set result [list [lindex [::decor::describing::reusable $path varactor tt $deck $copies] 0]]
    set first [lindex $varactor_rows 0]
    foreach {from to} [list [list $first] [list [lreplace $first 3 3 nan]] \
        "* DECOR describing" "* DECOR describes" "# DECOR wrote" "# Someone wrote"] {
        ::decor::bench::write_file $path [string map [list $from $to] $text]
        lappend result [::decor::describing::reusable $path varactor tt $deck $copies]
    }
    ::decor::bench::write_file $path $text
    set result
} -result {yes {no {*result.tcl holds 'nan', not a number}} {no {*result.tcl was written from another deck}} {no {*result.tcl does not begin with the line DECOR writes}}} -match glob

puts "describing.test: failures"

test describing-no-ngspice {a table that must run fails with one line when ngspice is not on PATH} -body {
    without_ngspice {refuse {ngspice is not on PATH} {::decor::describing::core_table $rundir tt tt 27 [dict replace $core_options ibias 99e-6]}}
} -result {DECOR 1 1}

test describing-gate-unsettled {a gate mean that the runs allowed cannot correct fails naming the copy} -body {
    set saved $::decor::describing::most_runs
    set ::decor::describing::most_runs 1
    set status [refuse {corner tt varactor: copy vtune 0.4 V, amplitude 0.5 V, 2.45 GHz holds its gate mean .* after 1 runs} \
        {::decor::describing::varactor_table $rundir tt tt 27 [varactor_options {0.4} {0.5} {2.45e9}]}]
    set ::decor::describing::most_runs $saved
    set status
} -result {DECOR 1 1}

cleanupTests
