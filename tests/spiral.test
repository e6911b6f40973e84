# decor spiral tests
#
# The figures of the plan's example are compared with the plan and with hand
# arithmetic worked here, with and without met4 strapped under the turns.
# The written ladder is simulated in ngspice for its L and R at two
# temperatures, strapped and not, and its differential capacitance is taken
# from a resonance against 32 sections and against the pi model. The input
# checks each fail with one line and write no file.

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require decor

if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
    set ::env(PDK_ROOT) /opt/pdk
}
set kit_root $::env(PDK_ROOT)
set decor [file join $root bin decor]
set rundir [file join $root build tests spiral]
file delete -force $rundir
file mkdir $rundir

set pi [expr {acos(-1.0)}]
set mu0 [expr {4e-7 * $pi}]
set example {-turns 3 -outer 300 -width 20 -space 2}
set second {-turns 4 -outer 260 -width 15 -space 2}

# The lo4band candidate under another name, since a test body below reuses second
set candidate $second

proc within {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance * abs($expected)}]
}

proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc write_text {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# Read the name = value lines that decor spiral prints
proc figures {text} {
    set result [dict create]
    foreach {- name value} [regexp -all -inline -line {^\s*(\w+)\s+= (\S+)$} $text] {
        dict set result $name $value
    }
    return $result
}

proc figure {figures name} {
    if {![dict exists $figures $name] || ![string is double -strict [dict get $figures $name]]} {
        error "no figure $name"
    }
    return [dict get $figures $name]
}

# Run bin/decor and return its exit status, stdout and stderr
proc shell {args} {
    set errors [file join $::rundir shell.stderr]
    set printed [file join $::rundir shell.stdout]
    set status [catch {exec [info nameofexecutable] $::decor {*}$args > $printed 2> $errors} message options]
    set code 0
    if {$status} {
        set errorcode [dict get $options -errorcode]
        if {[lindex $errorcode 0] ne "CHILDSTATUS"} {
            error "bin/decor did not run: $message"
        }
        set code [lindex $errorcode 2]
    }
    return [list $code [string trimright [read_text $printed] \n] [string trimright [read_text $errors] \n]]
}

# Print the figures of one geometry through bin/decor
proc printed {args} {
    lassign [shell spiral {*}$args] code output errors
    if {$code != 0} {
        error "decor spiral $args exited $code: $errors"
    }
    return [figures $output]
}

# Run one ngspice deck in its own folder, one thread
#
# Fails on a non-zero exit and on any error or warning in the log.
proc spice {name deck} {
    set folder [file join $::rundir $name]
    file delete -force $folder
    file mkdir $folder
    write_text [file join $folder deck.spice] $deck
    write_text [file join $folder .spiceinit] "* fixed start-up for the spiral test\nset num_threads=1\n"
    puts "spiral.test: running ngspice in build/tests/spiral/$name"
    set saved [pwd]
    cd $folder
    set ::env(OMP_NUM_THREADS) 1
    set status [catch {exec ngspice -b deck.spice > ngspice.log 2>@1} message]
    cd $saved
    set log [read_text [file join $folder ngspice.log]]
    if {$status} {
        error "ngspice failed in $folder: $message"
    }
    if {[regexp -nocase -line {^.*(\m(error|warning|fatal|failed|singular|aborted|interrupted)\M|no such vector|timestep too small).*$} $log line]} {
        error "ngspice reported '$line' in $folder"
    }
    return $log
}

# Read one labelled line of numbers from a log
proc logged {log label count} {
    if {![regexp -line "^$label\\s+(.*)\$" $log -> rest]} {
        error "no $label line in the ngspice log"
    }
    set values [regexp -all -inline {\S+} $rest]
    if {[llength $values] != $count} {
        error "$label line holds [llength $values] values, not $count"
    }
    foreach value $values {
        if {![string is double -strict $value] || $value != $value} {
            error "$label line holds '$value', not a number"
        }
    }
    return $values
}

# Write a ladder with bin/decor into a run folder
proc ladder {name args} {
    set path [file join $::rundir $name.spice]
    lassign [shell spiral {*}$args -out $path] code output errors
    if {$code != 0 || ![file exists $path]} {
        error "decor spiral $args wrote no ladder: $errors"
    }
    return $path
}

# Call the command with a -out file and report how it failed
#
# Returns the error code's first word, whether the message is one line,
# whether it matches pattern, and whether the -out file exists.
proc refuse {pattern args} {
    set out [file join $::rundir refused.spice]
    file delete -force $out
    set status [catch {::decor::spiral::command {*}$args -out $out} message options]
    if {!$status} {
        return [list passed 0 0 [file exists $out]]
    }
    return [list [lindex [dict get $options -errorcode] 0] [expr {[string first \n $message] < 0}] \
        [regexp -- $pattern $message] [file exists $out]]
}

# Compute without printing, returning 1 when the inputs are taken
proc accepted {args} {
    return [expr {![catch {::decor::spiral::compute {*}$args}]}]
}

cd $root
puts "spiral.test: the plan's example against the plan and hand arithmetic"

set example_figures [printed {*}$example]
set hot [printed {*}$example -freq 1.6G -temp 125]

test spiral-wheeler {the example's Wheeler L is 3.58 nH within 3 % and matches the hand sum} -body {
    set inner [expr {300e-6 - 2 * 3 * 20e-6 - 2 * 2 * 2e-6}]
    set average [expr {(300e-6 + $inner) / 2}]
    set fill [expr {(300e-6 - $inner) / (300e-6 + $inner)}]
    set hand [expr {2.34 * $mu0 * 9 * $average / (1 + 2.75 * $fill)}]
    set l [expr {[figure $example_figures l_wheeler_nh] * 1e-9}]
    list [within $l 3.58e-9 0.03] [within $l $hand 1e-4] [figure $example_figures inner_um]
} -result {1 1 172}

test spiral-trace {the example's centre line has 12 segments and 2810 um} -body {
    list [figure $example_figures segments] [figure $example_figures trace_length_um] [figure $example_figures squares]
} -result {12 2810 140.5}

test spiral-resistance-30c {R at 30 C is 4.0 ohm within 3 %, 140.5 squares at 28.5 mohm/sq} -body {
    set r [figure $example_figures r_turns_30c_ohm]
    list [within $r 4.0 0.03] [within $r [expr {140.5 * 0.0285}] 1e-4]
} -result {1 1}

test spiral-resistance-125c {R at 125 C follows tc1 and tc2 about 30 C} -body {
    set factor [expr {1 + 3.5e-3 * 95 - 7.5e-7 * 95 * 95}]
    within [figure $hot r_turns_ohm] [expr {140.5 * 0.0285 * $factor}] 1e-4
} -result 1

test spiral-model-sheet {the continuous model's met5 sheet is printed, 3.5 % below rm5} -body {
    set model [figure $example_figures rsheet_m5_model_mohm]
    list $model [within [expr {1 - $model / [figure $example_figures rsheet_m5_mohm]}] 0.035 0.01]
} -result {27.5 1}

test spiral-plate {the plate is 0.58 pF within 3 %, area and both edges} -body {
    set hand [expr {(2810 * 20 * 6.32 + 2 * 2810 * 38.85) * 1e-18}]
    set c [expr {[figure $example_figures c_plate_ff] * 1e-15}]
    list [within $c 0.58e-12 0.03] [within $c $hand 1e-4]
} -result {1 1}

test spiral-crowding {Kuhn's factor at 1.6 GHz and 125 C is the hand value, about 1.385} -body {
    set rsheet [expr {0.0285 * (1 + 3.5e-3 * 95 - 7.5e-7 * 95 * 95)}]
    set omega_crit [expr {3.1 * $rsheet * 22e-6 / ($mu0 * 20e-6 * 20e-6)}]
    set hand [expr {1 + 0.1 * pow(2 * $pi * 1.6e9 / $omega_crit, 2)}]
    set printed [figure $hot crowding]
    list [within $printed $hand 1e-4] [within $hand 1.385 0.002] [within [figure $hot f_crit_ghz] [expr {$omega_crit / (2 * $pi) / 1e9}] 1e-4]
} -result {1 1 1}

test spiral-quality {Q at 1.6 GHz and 125 C is omega L over the crowded R} -body {
    set l [expr {[figure $hot l_wheeler_nh] * 1e-9}]
    set r [expr {[figure $hot r_turns_ohm] * [figure $hot crowding]}]
    within [figure $hot q_turns] [expr {2 * $pi * 1.6e9 * $l / $r}] 1e-3
} -result 1

test spiral-turn-coupling {adjacent turns run 1712 um side by side, 155 aF/um over 2.5 um} -body {
    # Overlaps of the eight pairs of segments one pitch apart, by hand
    set alongside [expr {258 + 214 + 236 + 192 + 236 + 192 + 214 + 170}]
    set hand [expr {155e-18 * $alongside / (2 + 0.5)}]
    list [figure $example_figures side_by_side_um] [within [expr {[figure $example_figures c_turns_ff] * 1e-15}] $hand 1e-4] \
        [within [figure $example_figures c_turns_ladder_ff] [figure $example_figures c_turns_ff] 1e-4]
} -result {1712 1 1}

puts "spiral.test: met4 strap and the underpass crossings against hand arithmetic"

# Hand figures of the example strapped
# The underpass crosses the three turns. Tracks 20 um wide take met4.5b's
# 0.4 um wide-metal space on each side of the 20 um underpass.
set strapped [printed {*}$example -strap 1]
set strapped_hot [printed {*}$example -strap 1 -freq 1.6G -temp 125]
set example_cut [expr {3 * (20 + 2 * 0.4)}]
set example_strap [expr {2810 - $example_cut}]

test spiral-strap-cut {the example's strap is cut for 3 x 20.8 um at the underpass} -body {
    list [figure $strapped underpass_crossings] [figure $strapped cut_space_um] \
        [within [figure $strapped cut_length_um] $example_cut 1e-6] [within [figure $strapped strap_length_um] $example_strap 1e-6] \
        [figure $example_figures strap] [figure $example_figures cut_length_um] [figure $example_figures strap_length_um]
} -result {3 0.4 1 1 0 0 0}

test spiral-strap-resistance-30c {strapped R at 30 C is the parallel sheet over the strap plus met5 over the cut, within 1 %} -body {
    set parallel [expr {0.0285 * 0.047 / (0.0285 + 0.047)}]
    set hand [expr {$example_cut / 20 * 0.0285 + $example_strap / 20 * $parallel}]
    set candidate_cut [expr {4 * (15 + 2 * 0.4)}]
    set candidate_hand [expr {$candidate_cut / 15 * 0.0285 + (3087 - $candidate_cut) / 15 * $parallel}]
    list [within [figure $strapped r_turns_30c_ohm] $hand 0.01] \
        [within [figure [printed {*}$candidate -strap 1] r_turns_30c_ohm] $candidate_hand 0.01]
} -result {1 1}

test spiral-strap-resistance-125c {strapped R at 125 C takes each sheet's own tc1 and tc2} -body {
    set m5 [expr {0.0285 * (1 + 3.5e-3 * 95 - 7.5e-7 * 95 * 95)}]
    set m4 [expr {0.047 * (1 + 3.424e-3 * 95 - 7.739e-7 * 95 * 95)}]
    set hand [expr {$example_cut / 20 * $m5 + $example_strap / 20 * $m5 * $m4 / ($m5 + $m4)}]
    within [figure $strapped_hot r_turns_ohm] $hand 1e-4
} -result 1

test spiral-strap-crowding {each sheet crowds by its own Kuhn factor, and the strapped R adds them in parallel} -body {
    set m5 [expr {0.0285 * (1 + 3.5e-3 * 95 - 7.5e-7 * 95 * 95)}]
    set m4 [expr {0.047 * (1 + 3.424e-3 * 95 - 7.739e-7 * 95 * 95)}]
    set results {}
    foreach sheet [list $m5 $m4] name {crowding_m5 crowding_m4} {
        set omega_crit [expr {3.1 * $sheet * 22e-6 / ($mu0 * 20e-6 * 20e-6)}]
        set factor [expr {1 + 0.1 * pow(2 * $pi * 1.6e9 / $omega_crit, 2)}]
        lappend results [within [figure $strapped_hot $name] $factor 1e-4]
        set crowded($name) [expr {$sheet * $factor}]
    }
    set hand [expr {$example_cut / 20 * $crowded(crowding_m5) \
        + $example_strap / 20 * $crowded(crowding_m5) * $crowded(crowding_m4) / ($crowded(crowding_m5) + $crowded(crowding_m4))}]
    lappend results [within [figure $strapped_hot r_turns_ac_ohm] $hand 1e-4] \
        [within [figure $strapped_hot crowding] [expr {$hand / [figure $strapped_hot r_turns_ohm]}] 1e-4]
} -result {1 1 1 1}

test spiral-strap-lowers-r {a strap lowers R at every temperature and frequency, and the order of calls does not matter} -body {
    set cases {{-temp 30} {-temp 125} {-temp 125 -freq 1.6G} {-temp -40 -freq 2.5G}}
    set runs {}
    foreach order [list [list $example $candidate] [list $candidate $example]] {
        set figures {}
        foreach geometry $order {
            foreach case $cases {
                set plain [::decor::spiral::compute {*}$geometry {*}$case -sections 0]
                set strapped_case [::decor::spiral::compute {*}$geometry {*}$case -sections 0 -strap 1]
                foreach key {r_turns r_turns_ac r_total r_total_ac} {
                    dict set figures [list $geometry $case $key] [list [dict get $plain $key] [dict get $strapped_case $key]]
                }
            }
        }
        lappend runs $figures
    }
    set higher 0
    dict for {key pair} [lindex $runs 0] {
        lassign $pair plain strapped_value
        if {!($strapped_value < $plain)} {
            incr higher
        }
    }
    set same 1
    dict for {key pair} [lindex $runs 0] {
        if {[dict get [lindex $runs 1] $key] ne $pair} {
            set same 0
        }
    }
    list [dict size [lindex $runs 0]] $higher $same
} -result {32 0 1}

test spiral-strap-cut-grows {the cut grows with the turns, one crossing a turn} -body {
    set lengths {}
    set crossings {}
    foreach turns {1 2 3 4 5} {
        set computed [::decor::spiral::compute -turns $turns -outer 300 -width 20 -space 2 -strap 1 -sections 0]
        lappend lengths [expr {[dict get $computed cut_length] * 1e6}]
        lappend crossings [dict get $computed crossings]
    }
    set growing 1
    for {set i 1} {$i < [llength $lengths]} {incr i} {
        if {!([lindex $lengths $i] > [lindex $lengths [expr {$i - 1}]])} {
            set growing 0
        }
    }
    # One turn's cut stops at the outer end, so only half the underpass and one space lie on the trace
    list $crossings $growing [within [lindex $lengths 0] 10.4 1e-6] [within [lindex $lengths 4] [expr {5 * 20.8}] 1e-6]
} -result {{1 2 3 4 5} 1 1 1}

test spiral-strap-wide-space {the cut takes 0.3 um beside a 3.0 um track and 0.4 um beside a 3.01 um one} -body {
    set narrow [::decor::spiral::compute -turns 3 -outer 100 -width 3 -space 2 -strap 1 -sections 0]
    set wide [::decor::spiral::compute -turns 3 -outer 100 -width 3.01 -space 2 -strap 1 -sections 0]
    list [format %.3g [expr {[dict get $narrow cut_space] * 1e6}]] [within [dict get $narrow cut_length] [expr {3 * 3.6e-6}] 1e-6] \
        [format %.3g [expr {[dict get $wide cut_space] * 1e6}]] [within [dict get $wide cut_length] [expr {3 * 3.81e-6}] 1e-6]
} -result {0.3 1 0.4 1}

test spiral-strap-plate {the strapped plate is met4 over the strap and met5 over the cut, within 2 %} -body {
    set met4 [expr {($example_strap * 20 * 8.42 + 2 * $example_strap * 36.68) * 1e-18}]
    set met5 [expr {($example_cut * 20 * 6.32 + 2 * $example_cut * 38.85) * 1e-18}]
    list [within [expr {[figure $strapped c_plate_ff] * 1e-15}] [expr {$met4 + $met5}] 0.02] \
        [within [expr {[figure $strapped c_plate_m4_ff] * 1e-15}] $met4 1e-4] [within [expr {[figure $strapped c_plate_m5_ff] * 1e-15}] $met5 1e-4] \
        [figure $example_figures c_plate_m4_ff] [within [figure $example_figures c_plate_m5_ff] [figure $example_figures c_plate_ff] 1e-9]
} -result {1 1 1 0 1}

test spiral-strap-turn-coupling {the strap adds met4's sidewall term where it runs beside the next turn} -body {
    # Two pairs of adjacent turns lose one cut each on the crossed side
    set alongside_m4 [expr {1712 - 2 * $example_cut / 3}]
    set hand [expr {(155.0 / 2.5 * 1712 + 94.0 / 2.57 * $alongside_m4) * 1e-18}]
    list [within [figure $strapped side_by_side_m4_um] $alongside_m4 1e-6] \
        [within [expr {[figure $strapped c_turns_ff] * 1e-15}] $hand 1e-4] \
        [within [figure $strapped c_turns_ladder_ff] [figure $strapped c_turns_ff] 1e-4]
} -result {1 1 1}

test spiral-crossing {the underpass's crossings are the met5-over-met4 overlap and edges, within 5 %} -body {
    # Three 20 um squares of overlap, two met5 edges over the underpass and
    # two underpass edges under met5, or facing the strap's cut ends
    set area [expr {3 * 20 * 20 * 68.33e-18}]
    set plain [expr {$area + 3 * (2 * 20 * 82.82 + 2 * 20 * 46.98) * 1e-18}]
    set with_strap [expr {$area + 3 * (2 * 20 * 82.82 + 2 * 20 * 94.0 / (0.4 + 0.57)) * 1e-18}]
    list [within [expr {[figure $example_figures c_cross_area_ff] * 1e-15}] $area 1e-4] \
        [within [expr {[figure $example_figures c_cross_ff] * 1e-15}] $plain 0.05] \
        [within [expr {[figure $strapped c_cross_ff] * 1e-15}] $with_strap 0.05] \
        [within [figure $example_figures c_cross_ladder_ff] [figure $example_figures c_cross_ff] 1e-6] \
        [within [figure $strapped c_cross_ladder_ff] [figure $strapped c_cross_ff] 1e-6]
} -result {1 1 1 1 1}

test spiral-strap-inductance {the strap leaves L as it is} -body {
    set same 1
    foreach key {l_wheeler_nh l_current_sheet_nh l_partial_nh l_underpass_nh l_total_nh} {
        if {[figure $strapped $key] != [figure $example_figures $key]} {
            set same 0
        }
    }
    set same
} -result 1

test spiral-strap-garbled {-strap 2, yes, 1.0 and an empty value fail with one line, 0 and 1 pass} -body {
    list [refuse {-strap} {*}$example -strap 2] [refuse {-strap} {*}$example -strap yes] \
        [refuse {-strap} {*}$example -strap 1.0] [refuse {-strap} {*}$example -strap {}] \
        [accepted {*}$example -strap 0] [accepted {*}$example -strap 1]
} -result {{DECOR 1 1 0} {DECOR 1 1 0} {DECOR 1 1 0} {DECOR 1 1 0} 1 1}

puts "spiral.test: lumped figures without the ladder"

test spiral-lumped-same {-sections 0 gives every lumped figure of the full path, strapped and not} -body {
    set differ {}
    foreach geometry [list $example $candidate] {
        foreach strap {0 1} {
            set lumped [::decor::spiral::compute {*}$geometry -strap $strap -temp 125 -freq 1.6G -sections 0]
            set full [::decor::spiral::compute {*}$geometry -strap $strap -temp 125 -freq 1.6G]
            dict for {key value} $lumped {
                if {$key in {command inputs}} {
                    continue
                }
                if {$value ne [dict get $full $key]} {
                    lappend differ $key
                }
            }
            foreach key {l_wheeler l_total r_turns_30 r_total r_total_ac crowding c_plate c_turns c_cross q_total} {
                if {![dict exists $lumped $key]} {
                    lappend differ "no $key"
                }
            }
            if {[dict exists $lumped netlist] || [dict exists $lumped k_lines]} {
                lappend differ "ladder in the lumped result"
            }
        }
    }
    set differ
} -result {}

test spiral-lumped-report {-sections 0 prints the lumped figures and no ladder figures} -body {
    set printed_lumped [printed {*}$example -strap 1 -sections 0]
    list [figure $printed_lumped sections] [within [figure $printed_lumped r_turns_30c_ohm] [figure $strapped r_turns_30c_ohm] 1e-9] \
        [dict exists $printed_lumped k_lines] [dict exists $printed_lumped c_turns_ladder_ff] [dict exists $printed_lumped c_cross_ladder_ff]
} -result {0 1 0 0 0}

test spiral-lumped-out {-sections 0 with -out fails with one line and writes nothing} -body {
    refuse {-sections 0} {*}$example -sections 0
} -result {DECOR 1 1 0}

# Time the lumped call that decor size vco makes, after one call has read the kit
::decor::spiral::compute {*}$candidate -sections 0
set lumped_time [lindex [time {::decor::spiral::compute {*}$candidate -strap 1 -temp 125 -freq 1.6G -sections 0} 20] 0]
puts [format "spiral.test: a lumped call takes %.1f ms" [expr {$lumped_time / 1000.0}]]

puts "spiral.test: leads and underpass against Grover's formulas"

# Grover and Rosa's bar, and filaments at a GMD summed numerically
proc grover_bar {length width thickness} {
    set wt [expr {$width + $thickness}]
    return [expr {$::mu0 * $length / (2 * $::pi) * (log(2 * $length / $wt) + 0.5 + 0.2235 * $wt / $length)}]
}

proc grover_mutual {length distance} {
    set ratio [expr {$length / $distance}]
    return [expr {$::mu0 * $length / (2 * $::pi) * (log($ratio + sqrt(1 + $ratio * $ratio)) - sqrt(1 + 1 / ($ratio * $ratio)) + 1 / $ratio)}]
}

proc numeric_gmd {distance width} {
    set n 100
    set sum 0.0
    for {set i 0} {$i < $n} {incr i} {
        for {set j 0} {$j < $n} {incr j} {
            set sum [expr {$sum + log($distance + ($j - $i) * $width / $n)}]
        }
    }
    return [expr {exp($sum / ($n * $n))}]
}

set leads [printed {*}$example -lead 100 -lead_pitch 40 -temp 125]

test spiral-leads-inductance {the lead pair's loop L is 2 (Lself - M), about 0.072 nH} -body {
    set self [grover_bar 100e-6 20e-6 1.26e-6]
    set mutual [grover_mutual 100e-6 [numeric_gmd 40e-6 20e-6]]
    set loop [expr {2 * ($self - $mutual)}]
    set printed [expr {[figure $leads l_leads_nh] * 1e-9}]
    list [within $printed $loop 0.02] [within $printed 0.072e-9 0.03]
} -result {1 1}

test spiral-leads-resistance {the leads carry 10 squares of met5 at 125 C} -body {
    set factor [expr {1 + 3.5e-3 * 95 - 7.5e-7 * 95 * 95}]
    within [figure $leads r_leads_ohm] [expr {10 * 0.0285 * $factor}] 1e-4
} -result 1

test spiral-no-leads {without -lead the leads carry neither L nor R} -body {
    list [figure $example_figures l_leads_nh] [figure $example_figures r_leads_ohm]
} -result {0 0}

test spiral-underpass {the underpass is an 88 um met4 bar with 144 via4 cuts at each end} -body {
    set l [grover_bar 88e-6 20e-6 0.845e-6]
    set factor_m4 [expr {1 + 3.424e-3 * 95 - 7.739e-7 * 95 * 95}]
    set factor_via [expr {1 + 1.77e-3 * 95 - 1.6e-7 * 95 * 95}]
    set r [expr {88.0 / 20.0 * 0.047 * $factor_m4 + 2 * 3.41 / 144 * $factor_via}]
    list [figure $leads underpass_length_um] [figure $leads via_cuts_per_landing] \
        [within [expr {[figure $leads l_underpass_nh] * 1e-9}] $l 0.02] [within [figure $leads r_underpass_ohm] $r 1e-4]
} -result {88 144 1 1}

test spiral-total {the totals add the turns, the leads and the underpass} -body {
    set l [expr {[figure $leads l_wheeler_nh] + [figure $leads l_leads_nh] + [figure $leads l_underpass_nh]}]
    set r [expr {[figure $leads r_turns_ohm] + [figure $leads r_leads_ohm] + [figure $leads r_underpass_ohm]}]
    list [within [figure $leads l_total_nh] $l 1e-4] [within [figure $leads r_total_ohm] $r 1e-4]
} -result {1 1}

puts "spiral.test: L by the current sheet and the partial sum"

foreach {label geometry} [list example $example second $second] {
    set computed [::decor::spiral::compute {*}$geometry]
    set wheeler [dict get $computed l_wheeler]

    test spiral-current-sheet-$label "the current-sheet L lies within 10 % of Wheeler ($geometry)" -body {
        within [dict get $computed l_current_sheet] $wheeler 0.10
    } -result 1

    test spiral-partial-sum-$label "the sum of partial inductances lies within 10 % of Wheeler ($geometry)" -body {
        within [dict get $computed l_partial] $wheeler 0.10
    } -result 1
}

test spiral-partial-hand {the partial sum of the example is the second review's 3.46 nH} -body {
    within [dict get [::decor::spiral::compute {*}$example] l_partial] 3.46e-9 0.005
} -result 1

test spiral-parts-add-up {the ladder's unscaled matrix sums to the segments' partial sum} -body {
    set results {}
    foreach sections {1 8 32} {
        set computed [::decor::spiral::compute {*}$example -sections $sections]
        lappend results [within [dict get $computed matrix_sum] [dict get $computed l_partial] 1e-9]
    }
    set results
} -result {1 1 1}

puts "spiral.test: the written subcircuit"

set eight [::decor::spiral::compute {*}$example -temp 125 -freq 1.6G]
set eight_text [dict get $eight netlist]
set pi_text [dict get [::decor::spiral::compute {*}$example -sections 1] netlist]

test spiral-header {the ladder's first lines name DECOR, the command and the model's limits} -body {
    set head [join [lrange [split $eight_text \n] 0 3] \n]
    list [regexp {written by DECOR} $head] [regexp -- {decor spiral -turns 3 -outer 300 -width 20 -space 2 -temp 125 -freq 1.6G} $head] \
        [regexp {a model, not a field solution} $head] [regexp {substrate loss} $head] [regexp {upper bound} $head]
} -result {1 1 1 1 1}

test spiral-pi-header {the pi model's header says it is for a first look and not for a bench} -body {
    set head [join [lrange [split $pi_text \n] 0 6] \n]
    list [regexp {only for a first look} $head] [regexp {Do not let it stand in a bench} $head] [regexp {three times} $head]
} -result {1 1 1}

test spiral-subckt-line {the subcircuit takes temp and freq with the command's values} -body {
    regexp -line -inline {^\.subckt .*$} $eight_text
} -result {{.subckt lo4band_spiral p n temp=125 freq=1.6e+09}}

test spiral-no-multiplier {no instance carries m=} -body {
    set found 0
    foreach line [split "$eight_text\n$pi_text" \n] {
        if {[string index $line 0] ni {* .} && [regexp -nocase {\sm\s*=} $line]} {
            incr found
        }
    }
    set found
} -result 0

test spiral-couplings {every K line lies from 1e-4 to below 1 and names two inductors} -body {
    set inductors [regexp -all -inline -line {^l_t\S+} $eight_text]
    set bad 0
    set count 0
    foreach {- first second k} [regexp -all -inline -line {^k_\S+ (\S+) (\S+) (\S+)$} $eight_text] {
        incr count
        if {abs($k) < 1e-4 || abs($k) >= 1 || $first ni $inductors || $second ni $inductors} {
            incr bad
        }
    }
    list [llength $inductors] [expr {$count == [dict get $eight k_lines]}] $bad [expr {$count > 0}]
} -result {16 1 0 1}

test spiral-netlist-capacitance {the netlist's plate and turn capacitors add up to the figures} -body {
    set plate 0.0
    foreach {- value} [regexp -all -inline -line {^c_plate\S* \S+ 0 (\S+)$} $eight_text] {
        set plate [expr {$plate + $value}]
    }
    set turns 0.0
    foreach {- value} [regexp -all -inline -line {^c_turn\S* \S+ \S+ (\S+)$} $eight_text] {
        set turns [expr {$turns + $value}]
    }
    list [within $plate [dict get $eight c_plate] 1e-5] [within $turns [dict get $eight c_turns_ladder] 1e-5]
} -result {1 1}

test spiral-lead-sections {the leads sit at p and n and the underpass before n} -body {
    set text [dict get [::decor::spiral::compute {*}$example -lead 100] netlist]
    list [regexp -line {^l_lead_p p \S+ } $text] [regexp -line {^r_lead_n \S+ n } $text] \
        [regexp -line {^l_under t8 } $text] [regexp -line {^r_under \S+ under } $text]
} -result {1 1 1 1}

puts "spiral.test: coupling checks on small matrices"

test spiral-k-limit {|K| just below 1 passes, 1 and -1 fail in either position} -body {
    set results {}
    lappend results [llength [::decor::spiral::couplings {{1.0 0.9999} {0.9999 1.0}} {l1 l2}]]
    foreach matrix {
        {{1.0 1.0} {1.0 1.0}}
        {{1.0 -1.0} {-1.0 1.0}}
        {{1.0 1.01 0.0} {1.01 1.0 0.0} {0.0 0.0 1.0}}
        {{1.0 0.0 0.0} {0.0 1.0 1.01} {0.0 1.01 1.0}}
    } {
        set names [lrange {l1 l2 l3} 0 [expr {[llength $matrix] - 1}]]
        lappend results [catch {::decor::spiral::couplings $matrix $names} message]
    }
    set results
} -result {1 1 1 1 1}

test spiral-k-skip {|K| just under 1e-4 is skipped and just over it kept} -body {
    list [llength [::decor::spiral::couplings {{1.0 0.99e-4} {0.99e-4 1.0}} {l1 l2}]] \
        [llength [::decor::spiral::couplings {{1.0 -1.01e-4} {-1.01e-4 1.0}} {l1 l2}]]
} -result {0 1}

test spiral-k-definite {a matrix with every |K| below 1 but not positive definite fails} -body {
    catch {::decor::spiral::couplings {{1.0 0.9 -0.9} {0.9 1.0 0.9} {-0.9 0.9 1.0}} {l1 l2 l3}} message
    set message
} -result {decor: spiral: the ladder's inductance matrix is not positive definite}

test spiral-k-self {a self-inductance that is not positive fails} -body {
    catch {::decor::spiral::couplings {{1.0 0.0} {0.0 0.0}} {l1 l2}} message
    set message
} -match glob -result {decor: spiral: l2 has a self-inductance of 0 H*}

test spiral-k-largest {the largest |K| is found in either order} -body {
    list [::decor::spiral::largest_coupling {{0 1 0.2} {0 2 -0.5}}] [::decor::spiral::largest_coupling {{0 1 -0.5} {0 2 0.2}}]
} -result {0.5 0.5}

puts "spiral.test: ngspice, L and R of the written ladder at 27 C and 125 C"

set bench_ladder [ladder bench {*}$example -lead 100 -lead_pitch 40 -temp 27]
set at_27 [printed {*}$example -lead 100 -lead_pitch 40 -temp 27]
set at_125 [printed {*}$example -lead 100 -lead_pitch 40 -temp 125]
set at_125_crowded [printed {*}$example -lead 100 -lead_pitch 40 -temp 125 -freq 1.6G]

# Drive the ladder with 1 A between n and p at 1 MHz
proc low_frequency_deck {path parameters} {
    return "* spiral ladder at 1 MHz
.include $path
x1 p n lo4band_spiral $parameters
rgp p 0 1g
rgn n 0 1g
iac n p dc 0 ac 1
.control
ac lin 1 1meg 1meg
let zr = real(v(p)-v(n))
let zi = imag(v(p)-v(n))
echo \"LOW \$&zr \$&zi\"
.endc
.end
"
}

proc ladder_lr {name path parameters} {
    set log [spice $name [low_frequency_deck $path $parameters]]
    lassign [logged $log LOW 2] real imaginary
    return [list [expr {$imaginary / (2 * $::pi * 1e6)}] $real]
}

lassign [ladder_lr ladder_27 $bench_ladder {temp=27 freq=0}] l_27 r_27
lassign [ladder_lr ladder_125 $bench_ladder {temp={125} freq={0}}] l_125 r_125
lassign [ladder_lr ladder_125_crowded $bench_ladder {temp={125} freq={1.6e9}}] l_125c r_125c
puts [format "spiral.test: ladder L %.5g nH, R %.5g ohm at 27 C, R %.5g ohm at 125 C, %.5g ohm at 125 C and 1.6 GHz" \
    [expr {$l_27 * 1e9}] $r_27 $r_125 $r_125c]

test spiral-ladder-l-27 {the ladder's L at 27 C is the printed total within 1 %} -body {
    within $l_27 [expr {[figure $at_27 l_total_nh] * 1e-9}] 0.01
} -result 1

test spiral-ladder-l-125 {the ladder's L at 125 C is the printed total within 1 %} -body {
    within $l_125 [expr {[figure $at_125 l_total_nh] * 1e-9}] 0.01
} -result 1

test spiral-ladder-r-27 {the ladder's R at 27 C is the printed total within 1 %} -body {
    within $r_27 [figure $at_27 r_total_ohm] 0.01
} -result 1

test spiral-ladder-r-125 {the ladder's R at 125 C is the printed total within 1 %} -body {
    within $r_125 [figure $at_125 r_total_ohm] 0.01
} -result 1

test spiral-ladder-r-crowded {the ladder's R at 125 C and freq 1.6 GHz is the printed crowded total within 1 %} -body {
    within $r_125c [figure $at_125_crowded r_total_ac_ohm] 0.01
} -result 1

puts "spiral.test: ngspice, L and R of the strapped ladder at 27 C and 125 C"

set strap_ladder [ladder strap {*}$candidate -strap 1 -lead 100 -temp 27]
set strap_27 [printed {*}$candidate -strap 1 -lead 100 -temp 27]
set strap_125 [printed {*}$candidate -strap 1 -lead 100 -temp 125]
set strap_125_crowded [printed {*}$candidate -strap 1 -lead 100 -temp 125 -freq 1.6G]
lassign [ladder_lr strap_27 $strap_ladder {temp=27 freq=0}] strap_l_27 strap_r_27
lassign [ladder_lr strap_125 $strap_ladder {temp=125 freq=0}] strap_l_125 strap_r_125
lassign [ladder_lr strap_125_crowded $strap_ladder {temp=125 freq=1.6e9}] strap_l_125c strap_r_125c
puts [format "spiral.test: strapped ladder L %.5g nH, R %.5g ohm at 27 C, R %.5g ohm at 125 C, %.5g ohm at 125 C and 1.6 GHz" \
    [expr {$strap_l_27 * 1e9}] $strap_r_27 $strap_r_125 $strap_r_125c]

test spiral-strap-ladder-l {the strapped ladder's L at 27 C and 125 C is the printed total within 2 %} -body {
    list [within $strap_l_27 [expr {[figure $strap_27 l_total_nh] * 1e-9}] 0.02] \
        [within $strap_l_125 [expr {[figure $strap_125 l_total_nh] * 1e-9}] 0.02]
} -result {1 1}

test spiral-strap-ladder-r {the strapped ladder's R is the printed total within 3 %, at DC and crowded} -body {
    list [within $strap_r_27 [figure $strap_27 r_total_ohm] 0.03] [within $strap_r_125 [figure $strap_125 r_total_ohm] 0.03] \
        [within $strap_r_125c [figure $strap_125_crowded r_total_ac_ohm] 0.03]
} -result {1 1 1}

test spiral-strap-netlist {the strapped ladder's sections and capacitors add up to the figures} -body {
    set computed [::decor::spiral::compute {*}$candidate -strap 1 -lead 100 -temp 27]
    set text [dict get $computed netlist]
    set plate 0.0
    foreach {- value} [regexp -all -inline -line {^c_plate\S* \S+ 0 (\S+)$} $text] {
        set plate [expr {$plate + $value}]
    }
    set cross 0.0
    set other 0
    foreach {- far value} [regexp -all -inline -line {^c_cross\S* \S+ (\S+) (\S+)$} $text] {
        set cross [expr {$cross + $value}]
        if {$far ne "m_under"} {
            incr other
        }
    }
    set squares 0.0
    foreach {- cut strap} [regexp -all -inline -line {^r_t\d+ \S+ \S+ \{rs_m5\*crowding\*(\S+)\+rs_strap\*(\S+)\}$} $text] {
        set squares [expr {$squares + $cut + $strap}]
    }
    list [within $plate [dict get $computed c_plate] 1e-5] [within $cross [dict get $computed c_cross] 1e-5] $other \
        [regexp -line {^\.param rs_strap=} $text] [expr {[regexp -all -line {^r_t\d+ .*rs_strap} $text] == 8}] \
        [expr {$squares > 0 && $squares < [dict get $computed squares]}]
} -result {1 1 0 1 1 1}

test spiral-pi-no-crossing {the pi model carries no crossing capacitor, the ladder one for every node it touches} -body {
    list [regexp -all -line {^c_cross} $pi_text] [expr {[regexp -all -line {^c_cross_\S+ \S+ m_under } $eight_text] > 0}]
} -result {0 1}

puts "spiral.test: ngspice, differential plate by resonance with 1.1 pF"

# Take L and R at 1 MHz, then the zero of the reactance with 1.1 pF across
#
# The plate's differential capacitance follows from the zero with the
# ladder's own series L and R taken out.
proc plate_differential {name path} {
    set deck "* spiral ladder resonating with 1.1 pF
.include $path
x1 p1 n1 lo4band_spiral temp=30 freq=0
rgp1 p1 0 1g
rgn1 n1 0 1g
iac1 n1 p1 dc 0 ac 1
x2 p2 n2 lo4band_spiral temp=30 freq=0
cfix p2 n2 1.1p
rgp2 p2 0 1g
rgn2 n2 0 1g
iac2 n2 p2 dc 0 ac 1
.control
ac lin 1 1meg 1meg
let zr = real(v(p1)-v(n1))
let zi = imag(v(p1)-v(n1))
echo \"LOW \$&zr \$&zi\"
ac lin 2001 1.5g 3.5g
let x = imag(v(p2)-v(n2))
meas ac f0 when x=0 fall=1
echo \"RES \$&f0\"
.endc
.end
"
    set log [spice $name $deck]
    lassign [logged $log LOW 2] r imaginary
    set f0 [logged $log RES 1]
    set l [expr {$imaginary / (2 * $::pi * 1e6)}]
    set omega [expr {2 * $::pi * $f0}]
    return [expr {1.0 / ($l * ($omega * $omega + ($r / $l) * ($r / $l))) - 1.1e-12}]
}

set plate_1 [plate_differential plate_1 [ladder pi {*}$example -sections 1]]
set plate_8 [plate_differential plate_8 [ladder ladder8 {*}$example -sections 8]]
set path_32 [ladder ladder32 {*}$example -sections 32]
set plate_32 [plate_differential plate_32 $path_32]

# Strip the crossings, then the turn-to-turn capacitors too, to see the plate alone as the architecture's finding counts it
set no_crossing [file join $rundir ladder32_no_crossing.spice]
write_text $no_crossing [join [lsearch -all -inline -not -regexp [split [read_text $path_32] \n] {^c_cross}] \n]
set plate_32_turns [plate_differential plate_32_turns $no_crossing]
set stripped [file join $rundir ladder32_plate_only.spice]
write_text $stripped [join [lsearch -all -inline -not -regexp [split [read_text $path_32] \n] {^c_(turn|cross)}] \n]
set plate_32_alone [plate_differential plate_32_alone $stripped]
puts [format "spiral.test: differential C %.4g fF (pi), %.4g fF (8), %.4g fF (32), %.4g fF (32, no crossing), %.4g fF (32, plate alone)" \
    [expr {$plate_1 * 1e15}] [expr {$plate_8 * 1e15}] [expr {$plate_32 * 1e15}] [expr {$plate_32_turns * 1e15}] [expr {$plate_32_alone * 1e15}]]

# Differential C that the crossings add, by hand
#
# Each crossing stores C V^2, where V falls along the trace by the turns'
# share of L from 1 at p to the underpass's side. positions are the
# crossings' distances from p along the centre line.
proc crossing_share {geometry positions strap} {
    set computed [::decor::spiral::compute {*}$geometry -strap $strap -sections 0]
    set share [expr {[dict get $computed l_wheeler] / [dict get $computed l_total]}]
    set each [expr {[dict get $computed c_cross] / [llength $positions]}]
    set total 0.0
    foreach position $positions {
        set voltage [expr {1 - $share * $position / ([dict get $computed trace_length] * 1e6)}]
        set total [expr {$total + $each * $voltage * $voltage}]
    }
    return $total
}

test spiral-crossing-differential {the example's crossings add C V^2 with the voltage falling along the trace, within 10 %} -body {
    # The underpass at x = 44 um meets the top side of turn 1 at its start,
    # of turn 2 after 1098 um and of turn 3, which starts 22 um in, after 2042 um.
    within [expr {$plate_32 - $plate_32_turns}] [crossing_share $example {44 1142 2064} 0] 0.10
} -result 1

test spiral-plate-8-32 {8 sections give the differential plate of 32 within 3 %} -body {
    within $plate_8 $plate_32 0.03
} -result 1

test spiral-plate-pi-hand {the pi model's differential plate is C/4 behind the underpass, within 3 %} -body {
    set computed [::decor::spiral::compute {*}$example]
    set share [expr {[dict get $computed l_wheeler] / [dict get $computed l_total]}]
    within $plate_1 [expr {[dict get $computed c_plate] / 4 * $share * $share}] 0.03
} -result 1

test spiral-plate-pi-factor {the pi model counts the plate about 3 times over} -body {
    set ratio [expr {$plate_1 / $plate_32_alone}]
    expr {$ratio > 2.7 && $ratio < 3.2}
} -result 1

test spiral-plate-pi-whole {the pi model is over twice the 32-section ladder with turn coupling} -body {
    expr {$plate_1 / $plate_32_turns > 2.0}
} -result 1

puts "spiral.test: ngspice, differential C of the lo4band candidate, strapped and not"

# Resonate the candidate's 8-section ladder with and without its crossings
foreach strap {0 1} {
    set path [ladder candidate_$strap {*}$candidate -strap $strap]
    set candidate_whole($strap) [plate_differential candidate_${strap}_whole $path]
    set trimmed [file join $rundir candidate_${strap}_no_crossing.spice]
    write_text $trimmed [join [lsearch -all -inline -not -regexp [split [read_text $path] \n] {^c_cross}] \n]
    set candidate_turns($strap) [plate_differential candidate_${strap}_no_crossing $trimmed]
    puts [format "spiral.test: candidate with -strap %d, differential C %.4g fF, %.4g fF without the crossings" \
        $strap [expr {$candidate_whole($strap) * 1e15}] [expr {$candidate_turns($strap) * 1e15}]]
}

test spiral-candidate-crossing {the candidate's crossings add C V^2 within 10 %, strapped and not} -body {
    # The underpass at x = 51 um meets the top sides at 51, 1014, 1841 and 2532 um along the trace
    set results {}
    foreach strap {0 1} {
        lappend results [within [expr {$candidate_whole($strap) - $candidate_turns($strap)}] \
            [crossing_share $candidate {51 1014 1841 2532} $strap] 0.10]
    }
    set results
} -result {1 1}

test spiral-candidate-strap-c {the strap raises the candidate's differential C, by its lower plate and its sidewalls} -body {
    expr {$candidate_turns(1) > $candidate_turns(0) && $candidate_whole(1) > $candidate_whole(0)}
} -result 1

puts "spiral.test: input checks, each one line and no file"

test spiral-fit-smallest {the smallest spiral that fits passes, and 0.1 um less outer fails} -body {
    list [accepted -turns 3 -outer 130.1 -width 20 -space 2] [refuse {inner diameter} -turns 3 -outer 130 -width 20 -space 2]
} -result {1 {DECOR 1 1 0}}

test spiral-fit-negative {turns that leave no inner diameter fail} -body {
    list [refuse {inner diameter} -turns 3 -outer 100 -width 20 -space 2] [refuse {inner diameter} -turns 9 -outer 300 -width 20 -space 2]
} -result {{DECOR 1 1 0} {DECOR 1 1 0}}

test spiral-width {zero and negative widths fail, met5's 1.6 um passes and 1.59 um fails} -body {
    list [refuse {least width} -turns 3 -outer 300 -space 2 -width 0] [refuse {least width} -turns 3 -outer 300 -space 2 -width -20] \
        [accepted -turns 3 -outer 300 -space 2 -width 1.6] [refuse {least width} -turns 3 -outer 300 -space 2 -width 1.59]
} -result {{DECOR 1 1 0} {DECOR 1 1 0} 1 {DECOR 1 1 0}}

test spiral-space {zero and negative spaces fail, met5's 1.6 um passes and 1.59 um fails} -body {
    list [refuse {least space} -turns 3 -outer 300 -width 20 -space 0] [refuse {least space} -turns 3 -outer 300 -width 20 -space -2] \
        [accepted -turns 3 -outer 300 -width 20 -space 1.6] [refuse {least space} -turns 3 -outer 300 -width 20 -space 1.59]
} -result {{DECOR 1 1 0} {DECOR 1 1 0} 1 {DECOR 1 1 0}}

test spiral-turns {a non-integer or zero -turns fails, one turn passes} -body {
    list [refuse {-turns} -turns 2.5 -outer 300 -width 20 -space 2] [refuse {-turns} -turns 0 -outer 300 -width 20 -space 2] \
        [refuse {-turns} -turns three -outer 300 -width 20 -space 2] [accepted -turns 1 -outer 300 -width 20 -space 2]
} -result {{DECOR 1 1 0} {DECOR 1 1 0} {DECOR 1 1 0} 1}

test spiral-sections {-sections -1, 2, 3, 7 and 129 fail, 0, 1, 8 and 128 pass} -body {
    list [refuse {-sections} {*}$example -sections -1] [refuse {-sections} {*}$example -sections 2] \
        [refuse {-sections} {*}$example -sections 3] \
        [refuse {-sections} {*}$example -sections 7] [refuse {-sections} {*}$example -sections 129] \
        [accepted {*}$example -sections 0] [accepted {*}$example -sections 1] [accepted {*}$example -sections 8] \
        [accepted {*}$example -sections 128]
} -result {{DECOR 1 1 0} {DECOR 1 1 0} {DECOR 1 1 0} {DECOR 1 1 0} {DECOR 1 1 0} 1 1 1 1}

test spiral-temperature {-temp from -55 C to 175 C passes and 0.1 C past either end fails} -body {
    list [accepted {*}$example -temp -55] [refuse {-temp} {*}$example -temp -55.1] \
        [accepted {*}$example -temp 175] [refuse {-temp} {*}$example -temp 175.1] [refuse {-temp} {*}$example -temp hot]
} -result {1 {DECOR 1 1 0} 1 {DECOR 1 1 0} {DECOR 1 1 0}}

test spiral-frequency {-freq must be a positive frequency with SI prefixes} -body {
    list [refuse {-freq} {*}$example -freq 0] [refuse {-freq} {*}$example -freq -1G] [refuse {-freq} {*}$example -freq 2.4X] \
        [accepted {*}$example -freq 2.45G] [accepted {*}$example -freq 1]
} -result {{DECOR 1 1 0} {DECOR 1 1 0} {DECOR 1 1 0} 1 1}

test spiral-leads-limits {a negative lead fails, and the lead gap passes at 1.6 um and fails at 1.59 um} -body {
    list [refuse {-lead} {*}$example -lead -1] [accepted {*}$example -lead 0] \
        [accepted {*}$example -lead 100 -lead_pitch 21.6] [refuse {-lead_pitch} {*}$example -lead 100 -lead_pitch 21.59]
} -result {{DECOR 1 1 0} 1 1 {DECOR 1 1 0}}

test spiral-name {a name that is no subcircuit name fails} -body {
    list [refuse {-name} {*}$example -name 9x] [refuse {-name} {*}$example -name lo4band-spiral] [accepted {*}$example -name lo4band_spiral_4t]
} -result {{DECOR 1 1 0} {DECOR 1 1 0} 1}

test spiral-options {an unknown option, a garbled number, a missing option and a missing value fail} -body {
    list [refuse {unknown option} {*}$example -bogus 1] [refuse {-outer} -turns 3 -outer 3x0 -width 20 -space 2] \
        [refuse {-width} -turns 3 -outer 300 -width 20uu -space 2] [refuse {-space is required} -turns 3 -outer 300 -width 20] \
        [refuse {no value|not an option} {*}$example -sections]
} -result {{DECOR 1 1 0} {DECOR 1 1 0} {DECOR 1 1 0} {DECOR 1 1 0} {DECOR 1 1 0}}

test spiral-out-folder {an -out path that cannot be written fails with one line} -body {
    set folder [file join $rundir out_is_a_folder]
    file mkdir $folder
    set status [catch {::decor::spiral::compute {*}$example} computed]
    set failed [catch {::decor::spiral::command {*}$example -out $folder} message options]
    list $status $failed [lindex [dict get $options -errorcode] 0] [expr {[string first \n $message] < 0}] [file isdirectory $folder]
} -result {0 1 DECOR 1 1}

puts "spiral.test: the kit, missing, garbled and copied"

# Copy the four kit files the command reads into a folder of the test
proc copy_kit {name {file {}} {pattern {}} {replacement {}}} {
    set kit [file join $::rundir $name]
    file delete -force $kit
    foreach relative {
        libs.tech/combined/rescap/res_typical__cap_typical.spice
        libs.tech/combined/continuous/models_resistors.spice
        libs.tech/combined/continuous/parameters_res_nom.spice
        libs.tech/magic/sky130A.tech
    } {
        set text [read_text [file join $::kit_root sky130A $relative]]
        if {$relative eq $file && ![regsub -all -line -- $pattern $text $replacement text]} {
            error "copy_kit: no line of $relative matches $pattern"
        }
        write_text [file join $kit sky130A $relative] $text
    }
    return $kit
}

proc with_kit {kit script} {
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) $kit
    set status [catch {uplevel 1 $script} result]
    set ::env(PDK_ROOT) $saved
    if {$status} {
        error $result
    }
    return $result
}

test spiral-kit-copy {a plain copy of the kit's four files gives the same figures} -body {
    set kit [copy_kit kit_copy]
    with_kit $kit {
        set copied [::decor::spiral::compute {*}$example]
    }
    expr {[dict get $copied netlist] eq [dict get [::decor::spiral::compute {*}$example] netlist]}
} -result 1

test spiral-kit-missing {PDK_ROOT at an empty folder fails with one line} -body {
    set kit [file join $rundir nokit]
    file mkdir $kit
    with_kit $kit {
        refuse {cannot read the kit file} {*}$example
    }
} -result {DECOR 1 1 0}

test spiral-kit-unset {an unset PDK_ROOT fails with one line} -body {
    set saved $::env(PDK_ROOT)
    unset ::env(PDK_ROOT)
    set result [refuse {PDK_ROOT is not set} {*}$example]
    set ::env(PDK_ROOT) $saved
    set result
} -result {DECOR 1 1 0}

test spiral-kit-garbled-sheet {a garbled rm5 fails with one line} -body {
    set kit [copy_kit kit_garbled libs.tech/combined/rescap/res_typical__cap_typical.spice {^\+ rm5=.*$} {+ rm5=abc}]
    with_kit $kit {
        refuse {no value} {*}$example
    }
} -result {DECOR 1 1 0}

test spiral-kit-missing-area-cap {a tech file without met5's area capacitance fails with one line} -body {
    set kit [copy_kit kit_no_area libs.tech/magic/sky130A.tech {^\s*defaultareacap\s+allm5\s+metal5\s.*$} {}]
    with_kit $kit {
        refuse {no value} {*}$example
    }
} -result {DECOR 1 1 0}

test spiral-kit-zero-sheet {a met5 sheet resistance of zero fails with one line} -body {
    set kit [copy_kit kit_zero libs.tech/combined/rescap/res_typical__cap_typical.spice {^\+ rm5=.*$} {+ rm5=0}]
    with_kit $kit {
        refuse {not a positive value} {*}$example
    }
} -result {DECOR 1 1 0}

test spiral-kit-missing-overlap {a tech file without the met5-over-met4 overlap fails with one line} -body {
    set kit [copy_kit kit_no_overlap libs.tech/magic/sky130A.tech {^\s*defaultoverlap\s+allm5\s+metal5\s+allm4\s+metal4\s.*$} {}]
    with_kit $kit {
        set status [catch {::decor::spiral::compute {*}$example -strap 1 -sections 0} message options]
        list [refuse {no value} {*}$example] $status [lindex [dict get $options -errorcode] 0] \
            [expr {[string first \n $message] < 0}] [regexp {no value} $message]
    }
} -result {{DECOR 1 1 0} 1 DECOR 1 1}

test spiral-kit-garbled-met4 {a garbled met4 area capacitance or wide spacing fails with one line} -body {
    set area [copy_kit kit_garbled_m4 libs.tech/magic/sky130A.tech {^(\s*defaultareacap\s+allm4\s+metal4\s+)\S+} {\1x8.42}]
    set wide [copy_kit kit_garbled_wide libs.tech/magic/sky130A.tech {^(\s*widespacing\s+allm4,m4fill\s+)3005} {\1wide}]
    list [with_kit $area {refuse {no value} {*}$example -strap 1}] [with_kit $wide {refuse {no value} {*}$example -strap 1}]
} -result {{DECOR 1 1 0} {DECOR 1 1 0}}

test spiral-kit-edited {a kit file edited in place after a call gives the new figures} -body {
    # The edit keeps the file's size, so only its text tells the kit apart
    set kit [copy_kit kit_edited]
    set rescap [file join $kit sky130A libs.tech/combined/rescap/res_typical__cap_typical.spice]
    with_kit $kit {
        set before [::decor::spiral::compute {*}$example -strap 1 -sections 0]
        set text [read_text $rescap]
        if {![regsub -line {^\+ rm4=0\.047$} $text {+ rm4=0.094} text]} {
            error "no rm4 line to edit"
        }
        write_text $rescap $text
        set after [::decor::spiral::compute {*}$example -strap 1 -sections 0]
    }
    list [expr {[dict get $after kit rsheet_m4] / [dict get $before kit rsheet_m4]}] \
        [expr {[dict get $after r_turns_30] > [dict get $before r_turns_30]}]
} -result {2.0 1}

puts "spiral.test: bin/decor from the shell"

test spiral-shell-example {bin/decor spiral prints the example's figures and exits 0} -body {
    lassign [shell spiral {*}$example] code output errors
    set printed [figures $output]
    list $code $errors [within [figure $printed l_wheeler_nh] 3.58 0.03] [within [figure $printed r_turns_30c_ohm] 4.0 0.03] \
        [within [figure $printed c_plate_ff] 580 0.03]
} -result {0 {} 1 1 1}

test spiral-shell-bad-value {bin/decor spiral exits 1 with one stderr line on a bad value} -body {
    set out [file join $rundir shell_bad.spice]
    lassign [shell spiral -turns 3 -outer 300 -width 20 -space 2x -out $out] code output errors
    list $code $output [llength [split $errors \n]] [regexp {^decor: spiral: -space} $errors] [file exists $out]
} -result {1 {} 1 1 0}

cleanupTests
