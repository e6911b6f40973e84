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
    variable step 2e-12
    variable stop 25e-9

    # Differential kick, after the operating point
    variable kick_current 1e-3
    variable kick_delay 100e-12
    variable kick_edge 10e-12
    variable kick_width 100e-12

    # Measurement and limits
    variable periods 5
    variable swing_least 0.1
    variable tolerance 0.03

    # Settling limits between the last five periods and the five before them
    variable swing_drift_most 0.01
    variable frequency_drift_most 0.001

    # Band of the settled figures, for the settling time
    variable settle_swing 0.01
    variable settle_frequency 0.001

    # Figures that every run must print, and the columns of its waveform
    variable raw_figures {vcm_dc vdiff_dc idd_dc}
    variable wave_columns {time vdiff idd}
    variable wave_file wave.data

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

# Accept plain decimal numbers only, since Tcl also reads nan and inf as doubles
proc size_check::is_number {value} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]
}

proc size_check::read_text {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc size_check::write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# Read the predicted frequencies
#
# The file holds comments and `set name value` lines only. It is parsed as
# lists and never evaluated. Returns a dict of corner, vtune_lo, vtune_hi,
# load and predicted, the last a dict of band to {code f_lo f_hi}.
proc size_check::read_predicted {path} {
    variable codes
    variable vdd
    variable process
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
    set keys {corner vtune_lo vtune_hi load predicted}
    set values [dict create]
    foreach {line command} $commands {
        if {[regexp {[\[\$\\;]} $command]} {
            fail "$path line $line holds a substitution or a second command; the file holds set lines only"
        }
        if {[catch {llength $command} words] || $words != 3 || [lindex $command 0] ne "set"} {
            fail "$path line $line is not a 'set name value' line"
        }
        set name [lindex $command 1]
        if {$name ni $keys} {
            fail "$path line $line sets an unknown key '$name' (known: [join $keys {, }])"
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

    # Check one entry per band with its own code
    set predicted [dict create]
    if {[catch {llength [dict get $values predicted]}]} {
        fail "$path: predicted is not a list"
    }
    foreach entry [dict get $values predicted] {
        if {[catch {llength $entry} count] || $count != 4} {
            fail "$path: predicted entry '$entry' is not {band code f_lo f_hi}"
        }
        lassign $entry band code low high
        if {![dict exists $codes $band]} {
            fail "$path: predicted entry '$entry' names no band 1 to 4"
        }
        if {$code ne [dict get $codes $band]} {
            fail "$path: band $band has code '$code', not [dict get $codes $band]"
        }
        if {[dict exists $predicted $band]} {
            fail "$path: band $band is predicted twice"
        }
        foreach value [list $low $high] {
            if {![is_number $value] || $value <= 0} {
                fail "$path: band $band frequency '$value' is not a positive number in Hz"
            }
        }
        dict set predicted $band [list $code $low $high]
    }
    foreach {band code} $codes {
        if {![dict exists $predicted $band]} {
            fail "$path: band $band has no prediction"
        }
    }
    dict set values predicted $predicted
    return $values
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

# Write one run's deck
proc size_check::deck_text {run conditions netlist_path} {
    variable process
    variable temp
    variable vdd
    variable iref
    variable codes
    variable step
    variable stop
    variable kick_current
    variable kick_delay
    variable kick_edge
    variable kick_width
    variable wave_file
    set band [dict get $run band]
    set end [dict get $run end]
    set code [dict get $codes $band]
    set vtune [dict get $conditions vtune_$end]
    set lib [file join $::env(PDK_ROOT) sky130A libs.tech ngspice sky130.lib.spice]

    set text "* lo4band oscillation check, band $band (code $code) at vtune_$end\n"
    append text ".lib $lib $process\n"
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
    append text "\n* differential kick, zero at the operating point\n"
    append text "Ikick outp outn DC 0 PULSE(0 $kick_current $kick_delay $kick_edge $kick_edge $kick_width 1)\n"
    append text "\nX1 vdd 0 ibias vtune b0 b1 outp outn lo4band\n"
    append text "\n.control\n"
    append text "set num_threads=1\n"
    append text "op\n"
    foreach {name expression} {
        vcm_dc {(v(outp)+v(outn))/2}
        vdiff_dc {v(outp)-v(outn)}
        idd_dc {-i(Vdd)}
    } {
        append text "let $name = $expression\n"
        append text "echo \"FIG $name \$&$name\"\n"
    }
    append text "save outp outn vdd#branch\n"
    append text "tran $step $stop 0 $step\n"
    append text "let vdiff = v(outp)-v(outn)\n"
    append text "let idd = -i(Vdd)\n"
    append text "set wr_singlescale\n"
    append text "set wr_vecnames\n"
    append text "wrdata $wave_file vdiff idd\n"
    append text ".endc\n.end\n"
    return $text
}

# Read one run's log
proc size_check::parse_log {text} {
    variable raw_figures
    variable error_patterns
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
    foreach name $raw_figures {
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
# column name to list of values.
proc size_check::read_wave {path} {
    variable wave_columns
    if {![file isfile $path]} {
        fail "no waveform $path"
    }
    set handle [open $path r]
    set header [string trim [gets $handle]]
    if {[regexp -all -inline {\S+} $header] ne $wave_columns} {
        close $handle
        fail "$path: header '$header' is not '[join $wave_columns { }]'"
    }
    set columns [llength $wave_columns]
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
    foreach name $wave_columns value $values {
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

# Compare the simulated frequencies with the predictions
#
# results is a dict of run name to figures, each run carrying band, end and
# predicted. Returns a dict of rows (in the order given) and misses, the runs
# that lie 3 % or more from the prediction, worst first.
proc size_check::compare {results} {
    variable codes
    variable tolerance
    set rows {}
    set misses {}
    dict for {name figures} $results {
        foreach key {band end predicted frequency swing idd} {
            if {![dict exists $figures $key] || [dict get $figures $key] eq ""} {
                fail "$name: figure $key is missing"
            }
        }
        foreach key {predicted frequency swing idd} {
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
        set difference [expr {[dict get $figures frequency] / $predicted - 1.0}]
        set within [expr {abs($difference) < $tolerance}]
        set row [dict create name $name band $band code [dict get $codes $band] end [dict get $figures end] \
            predicted $predicted frequency [dict get $figures frequency] difference $difference \
            swing [dict get $figures swing] idd [dict get $figures idd] within $within]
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
    return [format "%s: %.1f MHz against %.1f MHz predicted (%+.2f %%), swing %.3f V, Idd %.3f mA, settled by %.1f ns, swing drift %+.2f %%" \
        $name [expr {1e-6 * [dict get $figures frequency]}] [expr {1e-6 * [dict get $figures predicted]}] \
        [expr {100 * ([dict get $figures frequency] / [dict get $figures predicted] - 1.0)}] \
        [dict get $figures swing] [expr {1e3 * [dict get $figures idd]}] \
        [expr {1e9 * [dict get $figures settled]}] [expr {100 * [dict get $figures swing_drift]}]]
}

proc size_check::table_text {comparison results command sizes conditions} {
    variable root
    variable tolerance
    variable step
    variable stop
    variable periods
    variable kick_current
    variable kick_width
    variable swing_drift_most
    variable frequency_drift_most
    variable settle_swing
    variable settle_frequency
    if {[string first $root/ $sizes] == 0} {
        set sizes [string range $sizes [string length $root/] end]
    }
    set percent [format %g [expr {100 * $tolerance}]]
    set text "# lo4band oscillation check\n\n"
    append text "Made by `$command` from the cells, ladder model and predictions in `$sizes`.\n"
    append text [format "Each run is the schematic netlist at tt and 27 C, a %g ns transient at a %g ps step from the operating point, started by a %g mA differential current pulse of %g ps.\n" \
        [expr {1e9 * $stop}] [expr {1e12 * $step}] [expr {1e3 * $kick_current}] [expr {1e12 * $kick_width}]]
    append text [format "End lo runs at vtune_lo = %g V with no load, and end hi at vtune_hi = %g V with %g fF on each output.\n" \
        [dict get $conditions vtune_lo] [dict get $conditions vtune_hi] [expr {1e15 * [dict get $conditions load]}]]
    append text "Frequency, swing and Idd come from the last $periods whole periods of v(outp) - v(outn). The swing is half the differential peak-to-peak, and Idd is the mean supply current over those periods.\n\n"
    set header [list band code end "predicted (MHz)" "simulated (MHz)" "difference (%)" "swing (V)" "Idd (mA)" "within $percent %"]
    append text "| [join $header { | }] |\n"
    append text "|[string repeat {---|} [llength $header]]\n"
    foreach row [dict get $comparison rows] {
        set cells [list [dict get $row band] [dict get $row code] [dict get $row end] \
            [format %.1f [expr {1e-6 * [dict get $row predicted]}]] \
            [format %.1f [expr {1e-6 * [dict get $row frequency]}]] \
            [format %+.2f [expr {100 * [dict get $row difference]}]] \
            [format %.3f [dict get $row swing]] \
            [format %.3f [expr {1e3 * [dict get $row idd]}]] \
            [expr {[dict get $row within] ? "yes" : "no"}]]
        append text "| [join $cells { | }] |\n"
    }

    # Settling
    append text "\n## Settling\n\n"
    append text [format "A run has settled when its swing moved less than %g %% and its frequency less than %g %% between the %d periods before the measured ones and the measured ones. The settling time is the start of the first period after which every period's swing lies within %g %% and its frequency within %g %% of the measured figures.\n\n" \
        [expr {100 * $swing_drift_most}] [expr {100 * $frequency_drift_most}] $periods \
        [expr {100 * $settle_swing}] [expr {100 * $settle_frequency}]]
    set header {band end "settled by (ns)" "swing drift (%)" "frequency drift (%)" "periods" "Vcm at DC (V)" "Idd at DC (mA)"}
    append text "| [join $header { | }] |\n"
    append text "|[string repeat {---|} [llength $header]]\n"
    foreach row [dict get $comparison rows] {
        set f [dict get $results [dict get $row name]]
        set cells [list [dict get $row band] [dict get $row end] \
            [format %.1f [expr {1e9 * [dict get $f settled]}]] \
            [format %+.3f [expr {100 * [dict get $f swing_drift]}]] \
            [format %+.4f [expr {100 * [dict get $f frequency_drift]}]] \
            [dict get $f periods] \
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

# Judge one finished run
proc size_check::judge {run} {
    variable wave_file
    set figures [parse_log [dict get $run log]]
    if {[dict get $run status] ne "0"} {
        fail "ngspice exited with [dict get $run status]"
    }
    set measured [measure [read_wave [file join [dict get $run dir] $wave_file]]]
    check_settled $measured
    return [dict merge $figures $measured [dict create \
        band [dict get $run band] end [dict get $run end] predicted [dict get $run predicted]]]
}

proc size_check::main {argv} {
    variable runs [dict create]
    variable finished {}
    variable max_jobs
    variable ladder
    variable codes
    variable wave_file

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
    set include [check_netlist [read_text $netlist_path]]
    set target [file join [file dirname $netlist_path] $include]
    file mkdir [file dirname $target]
    file copy -force $model $target
    puts "size_check: netlist $netlist_path, ladder copied to $target"

    # Write the decks
    set queue {}
    set plan [dict create]
    foreach {band code} $codes {
        lassign [dict get $conditions predicted $band] - low high
        foreach end {lo hi} frequency [list $low $high] {
            set name b${band}_$end
            if {$name ni [dict get $options only]} {
                continue
            }
            set dir [file join $out $name]
            file mkdir $dir
            file delete [file join $dir ngspice.log] [file join $dir $wave_file]
            set run [dict create band $band end $end predicted $frequency dir $dir]
            write_file [file join $dir .spiceinit] "set ngbehavior=hsa\nset ng_nomodcheck\n"
            write_file [file join $dir deck.spice] [deck_text $run $conditions $netlist_path]
            dict set plan $name $run
            lappend queue $name
        }
    }
    puts "size_check: [llength $queue] runs under $out, $max_jobs at once"

    # Run the decks, at most max_jobs at once
    set results [dict create]
    set failure ""
    set running 0
    set began [clock milliseconds]
    while {[llength $queue] > 0 || $running > 0} {
        while {$failure eq "" && $running < $max_jobs && [llength $queue] > 0} {
            set queue [lassign $queue name]
            puts "size_check: $name started"
            flush stdout
            set runs [dict merge $runs [dict create $name [dict get $plan $name]]]
            start_run $name [dict get $plan $name dir]
            incr running
        }
        if {$running == 0} {
            break
        }
        vwait ::size_check::finished
        foreach name $finished {
            incr running -1
            set run [dict get $runs $name]
            write_file [file join [dict get $run dir] ngspice.log] [dict get $run log]
            if {$failure ne ""} {
                continue
            }
            if {[catch {judge $run} figures]} {
                set failure "$name: $figures (see [file join [dict get $run dir] ngspice.log])"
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
    puts [format "size_check: %d runs in %.1f s" [dict size $results] [expr {([clock milliseconds] - $began) / 1000.0}]]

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
