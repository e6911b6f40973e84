# DECOR amplitude loop

namespace eval ::decor::vco {
    # Amplitudes per side of the describing-function tables, in V
    variable describing_amplitudes {0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8}

    # Tuning points of the varactor tables, as shares of the tuning range
    variable describing_tunings {0.0 0.5 1.0}

    # Tail levels of the core tables, in fingers below the most the current row allows
    variable tail_level_step 16
    variable tail_level_least 48

    # Swing that each band's tail step holds at its worst corner
    # Each band takes the least tail that keeps the swing this share above
    # the swing row, so every band runs near the same swing.
    variable swing_guard 0.1

    # Gate resistor of one finger in the varactor tables
    # The side's resistor is shared by all its fingers. Its loss is about a
    # thousandth of the tank's, so the tables take one nominal finger count
    # and need no rebuild when the pair's width moves.
    variable nominal_varactor_fingers 171
}

# Amplitude where the net conductance crosses zero
#
# rows holds {amplitude conductance} pairs in any order. The conductance is
# the core's and the tank's together, negative while the oscillation grows.
# Returns {found A}, {none start} when the net is not negative at the least
# amplitude, or {none beyond} when it is still negative at the largest.
# A garbled table raises an error.
proc ::decor::vco::fixed_point {rows} {
    if {[llength $rows] < 2} {
        error "fixed point: the table holds [llength $rows] rows, at least 2 are needed"
    }
    foreach row $rows {
        if {[llength $row] != 2} {
            error "fixed point: row '$row' is not an amplitude and a conductance"
        }
        foreach value $row {
            if {![::decor::bench::is_number $value]} {
                error "fixed point: '$value' in row '$row' is not a number"
            }
        }
        if {[lindex $row 0] < 0} {
            error "fixed point: amplitude [lindex $row 0] is negative"
        }
    }
    set rows [lsort -real -index 0 $rows]
    set previous ""
    foreach row $rows {
        if {$previous ne "" && [lindex $row 0] == [lindex $previous 0]} {
            error "fixed point: amplitude [lindex $row 0] appears twice"
        }
        set previous $row
    }

    # Walk up the amplitudes to the first crossing
    lassign [lindex $rows 0] low_amplitude low_value
    if {$low_value >= 0} {
        return {none start}
    }
    foreach row [lrange $rows 1 end] {
        lassign $row amplitude value
        if {$value >= 0} {
            set share [expr {-$low_value / ($value - $low_value)}]
            return [list found [expr {$low_amplitude + $share * ($amplitude - $low_amplitude)}]]
        }
        set low_amplitude $amplitude
        set low_value $value
    }
    return {none beyond}
}

# Index a table by an outer key and frequency
#
# Returns a dict of outer key to a dict of frequency to rows of amplitude and
# the value columns, sorted by amplitude.
proc ::decor::vco::describing_index {rows outer amplitude frequency values} {
    set groups [dict create]
    foreach row $rows {
        set key [expr {double([lindex $row $outer])}]
        set freq [expr {double([lindex $row $frequency])}]
        set entry [list [lindex $row $amplitude]]
        foreach column $values {
            lappend entry [lindex $row $column]
        }
        dict lappend groups [list $key $freq] $entry
    }
    set index [dict create]
    dict for {pair entries} $groups {
        lassign $pair key freq
        dict set index $key $freq [lsort -real -index 0 $entries]
    }
    return $index
}

# Values at one key, amplitude and frequency
#
# The amplitude is held inside the table, and the frequency is interpolated
# between the two nearest table frequencies and held at the ends.
proc ::decor::vco::describing_values {by_frequency amplitude freq} {
    set freqs [lsort -real [dict keys $by_frequency]]
    set low [lindex $freqs 0]
    set high [lindex $freqs end]
    foreach value $freqs {
        if {$value <= $freq} {
            set low $value
        }
    }
    foreach value [lreverse $freqs] {
        if {$value >= $freq} {
            set high $value
        }
    }
    set result {}
    foreach point [list $low $high] {
        set rows [dict get $by_frequency $point]
        set least [lindex $rows 0 0]
        set most [lindex $rows end 0]
        set held [expr {min(max($amplitude, $least), $most)}]
        lappend result [lrange [interpolate $rows 0 $held] 1 end]
    }
    if {$high == $low} {
        return [lindex $result 0]
    }
    set share [expr {($freq - $low) / ($high - $low)}]
    return [lmap a [lindex $result 0] b [lindex $result 1] {expr {$a + $share * ($b - $a)}}]
}

# Varactor pair per um of width at one tuning end, side amplitude and frequency
#
# Returns {c g gate} of one side per um: the unit seen from the tank node with
# its coupling, gate node and resistor, and the gate's fundamental amplitude.
proc ::decor::vco::describing_varactor {context corner end amplitude freq} {
    set table [dict get $context describing $corner varactor]
    set plan [dict get $context plan]
    set vtune [dict get $plan vtune_$end]
    set nearest ""
    foreach key [dict keys $table] {
        if {$nearest eq "" || abs($key - $vtune) < abs($nearest - $vtune)} {
            set nearest $key
        }
    }
    if {abs($nearest - $vtune) > 1e-6} {
        error "describing_varactor: the $corner table holds no vtune of $vtune V"
    }
    return [describing_values [dict get $table $nearest] $amplitude $freq]
}

# Core at one tail, side amplitude and frequency
#
# Returns {g c idd}, differential, interpolated between the two nearest tail
# levels of the table. A code may have a core table of its own, as a core
# whose pair segments the thermometer lines switch has.
proc ::decor::vco::describing_core {context corner fingers amplitude freq {code {}}} {
    if {$code ne "" && [dict exists $context describing $corner core_$code]} {
        set table [dict get $context describing $corner core_$code]
    } else {
        set table [dict get $context describing $corner core]
    }
    set levels [lsort -real [dict keys $table]]
    if {$fingers < [lindex $levels 0] - 1e-9 || $fingers > [lindex $levels end] + 1e-9} {
        error "describing_core: a tail of $fingers fingers lies outside the $corner table's [lindex $levels 0] to [lindex $levels end]"
    }
    set low [lindex $levels 0]
    set high [lindex $levels end]
    foreach level $levels {
        if {$level <= $fingers} {
            set low $level
        }
    }
    foreach level [lreverse $levels] {
        if {$level >= $fingers} {
            set high $level
        }
    }
    set at_low [describing_values [dict get $table $low] $amplitude $freq]
    if {$high == $low} {
        return $at_low
    }
    set at_high [describing_values [dict get $table $high] $amplitude $freq]
    set share [expr {($fingers - $low) / ($high - $low)}]
    return [lmap a $at_low b $at_high {expr {$a + $share * ($b - $a)}}]
}

# Tail fingers of the band that a code selects
proc ::decor::vco::tail_of {context design code} {
    if {[dict exists $design tail $code]} {
        return [dict get $design tail $code]
    }
    return [dict get $context core tail_fingers]
}

# Tail levels of the core tables
proc ::decor::vco::tail_levels {most} {
    variable tail_level_step
    variable tail_level_least
    set levels {}
    for {set fingers $tail_level_least} {$fingers < $most} {incr fingers $tail_level_step} {
        lappend levels $fingers
    }
    lappend levels $most
    return $levels
}

# Options of the describing-function tables for one context
proc ::decor::vco::describing_options {context} {
    variable describing_amplitudes
    variable describing_tunings
    variable varactor_finger_w
    variable pair_finger_w
    variable mirror_finger_w
    variable nominal_varactor_fingers
    set plan [dict get $context plan]
    set core [dict get $context core]
    set first [lindex [dict get $context corners] 0]

    # Take each band's centre
    set frequencies {}
    foreach band [dict get $plan bands] {
        lassign $band low high
        lappend frequencies [format %.6g [expr {0.5 * ($low + $high)}]]
    }
    set low [dict get $plan vtune_lo]
    set high [dict get $plan vtune_hi]
    set tunings [lmap share $describing_tunings {format %.6g [expr {$low + $share * ($high - $low)}]}]

    # Size one varactor finger as the pair draws it
    set coupling [expr {[dict get $context coupling] * $varactor_finger_w}]
    set gate_extra [expr {$coupling * [dict get $context bottom_fraction]
        + [dict get $context varactor_gate_wiring]}]
    set varactor [dict create finger_w $varactor_finger_w finger_l [expr {[dict get $plan varactor_l] * 1e6}] \
        coupling [format %.6g $coupling] gate_extra [format %.6g $gate_extra] \
        gate_resistor [format %.6g [expr {[dict get $plan gate_resistance] * $nominal_varactor_fingers}]] \
        bias [dict get $plan bias] vtunes $tunings amplitudes $describing_amplitudes frequencies $frequencies]

    set core_options [dict create nmos_fingers [dict get $core nmos_fingers] nmos_finger_w $pair_finger_w nmos_l 0.15 \
        pmos_fingers [dict get $core pmos_fingers] pmos_finger_w $pair_finger_w pmos_l 0.35 \
        tail_fingers_list [tail_levels [dict get $core tail_fingers]] ref_fingers [dict get $core ref_fingers] \
        mirror_finger_w $mirror_finger_w mirror_l [dict get $core mirror_l] \
        ibias [dict get $plan ibias] vdd [dict get $plan vdd] \
        amplitudes $describing_amplitudes frequencies $frequencies]
    return [dict create varactor $varactor core $core_options]
}

# Build or reuse the tables and index them into the context
proc ::decor::vco::with_describing {context folder progress} {
    set plan [dict get $context plan]
    set built [::decor::describing::build $folder [dict get $plan corners] [describing_options $context]]
    set seconds [dict get $built seconds]
    set reused 0
    set count 0
    dict for {corner tables} [dict get $built tables] {
        foreach kind {varactor core} {
            incr count
            incr reused [dict get $tables $kind reused]
        }
    }
    {*}$progress [format "describing-function tables at %d corners, %.1f s, %d of %d reused" \
        [llength [dict get $context corners]] $seconds $reused $count]
    dict set context describing_seconds $seconds
    dict set context describing_reused "$reused of $count"
    foreach corner [dict get $context corners] {
        set tables [dict get $built tables $corner]
        set context [describing_into $context $corner varactor [dict get $tables varactor rows]]
        set context [describing_into $context $corner core [dict get $tables core rows]]
    }
    return $context
}

# Index one corner's table into the context
#
# Varactor rows are {vtune amplitude frequency c g gate_amplitude gate_mean}
# of one finger and are kept per um. Core rows are {tail_fingers amplitude
# frequency g c idd cm}. kind is varactor, core or core_CODE.
proc ::decor::vco::describing_into {context corner kind rows} {
    variable varactor_finger_w
    if {$kind eq "varactor"} {
        set scaled {}
        foreach row $rows {
            lassign $row vtune side freq c g gate
            lappend scaled [list $vtune $side $freq [expr {$c / $varactor_finger_w}] [expr {$g / $varactor_finger_w}] $gate]
        }
        dict set context describing $corner varactor [describing_index $scaled 0 1 2 {3 4 5}]
    } else {
        dict set context describing $corner $kind [describing_index $rows 0 1 2 {3 4 5}]
    }
    return $context
}

# Small-signal gm less gds of the core at one tail, differential
proc ::decor::vco::small_signal_gain {context corner fingers} {
    variable small_signal
    set core [dict get $context core]
    dict set core tail_fingers $fingers
    set key [list $core $corner]
    if {![info exists small_signal($key)]} {
        set point [core_point [dict get $context plan] [dict get $context devices] $corner $core]
        if {$point eq ""} {
            error "small_signal_gain: the device tables of $corner do not reach a tail of $fingers fingers"
        }
        set small_signal($key) [expr {[dict get $point gm] - [dict get $point gds]}]
    }
    return $small_signal($key)
}

# Net conductance and state at one side amplitude
proc ::decor::vco::net_at {context design corner code end mim_corner side freq} {
    set state [tank $context $design $corner $code $end $mim_corner [expr {2.0 * $side}] $freq]
    return [list [expr {[dict get $state g] + [dict get $state g_core]}] $state]
}

# Amplitude of one state from the amplitude loop
#
# Returns a dict of found (1 or 0), why, side (the side amplitude), state,
# freq and loop. The frequency follows the capacitance at the amplitude.
proc ::decor::vco::operating {context design corner code end extra freq} {
    variable describing_amplitudes
    set l [dict get $context spiral l]
    set outcome {}
    for {set step 0} {$step < 3} {incr step} {
        set rows {}
        set states [dict create]
        set found ""
        foreach side $describing_amplitudes {
            lassign [net_at $context $design $corner $code $end typ $side $freq] net state
            lappend rows [list $side $net]
            dict set states $side $state
            # Stop at the first crossing, which is all the loop needs
            if {$net >= 0} {
                break
            }
        }
        # A net that is not negative at the least amplitude does not start
        if {[llength $rows] < 2} {
            set point {none start}
        } else {
            set point [fixed_point $rows]
        }
        # Take the loop gain small-signal, as the start-up row reads it
        # The tables' least amplitude already compresses the core by about a
        # sixth, so the pair's gm less gds at the band's own tail is used.
        set first [dict get $states [lindex $describing_amplitudes 0]]
        set loop [expr {[small_signal_gain $context $corner [tail_of $context $design $code]] / [dict get $first g]}]

        # Hold a state without a crossing at the table's nearer end
        lassign $point found side
        switch -- $found/$side {
            none/start {
                set side 0.0
                set held [lindex $describing_amplitudes 0]
            }
            none/beyond {
                set side [lindex $describing_amplitudes end]
                set held $side
            }
            default {
                set held $side
            }
        }
        lassign [net_at $context $design $corner $code $end typ $held $freq] - state
        set freq [frequency $l [expr {[dict get $state c] + $extra}]]
    }
    lassign [net_at $context $design $corner $code $end typ $held $freq] - state
    if {$found eq "found"} {
        return [dict create found 1 why {} side $side state $state freq $freq loop $loop]
    }
    return [dict create found 0 why [lindex $point 1] side $side state $state freq $freq loop $loop]
}

# Tail steps: the least tail per band that holds the swing and loop gain
#
# Each band takes the least multiple of eight fingers whose worst swing over
# the corners and tuning ends stays the guard above the swing row and whose
# loop gain holds its row. The thermometer lines add segments from band 4
# up, so no band may run on less tail than the band above it.
proc ::decor::vco::choose_steps {context design} {
    variable codes
    variable swing_guard
    variable tail_level_least
    set plan [dict get $context plan]
    set most [dict get $context core tail_fingers]
    # Aim inside the tables, so that no band's amplitude passes their largest
    variable describing_amplitudes
    set target [expr {min([dict get $plan swing_min] * (1.0 + $swing_guard), 1.8 * [lindex $describing_amplitudes end])}]
    set tails [dict create]
    foreach code $codes {
        set low [expr {$tail_level_least / 8}]
        set high [expr {$most / 8}]
        set chosen $most
        while {$low <= $high} {
            set middle [expr {($low + $high) / 2}]
            set fingers [expr {8 * $middle}]
            dict set design tail $code $fingers
            if {[holds_swing $context $design $code $target]} {
                set chosen $fingers
                set high [expr {$middle - 1}]
            } else {
                set low [expr {$middle + 1}]
            }
        }
        dict set tails $code $chosen
    }

    # Keep the thermometer order, band 4 least
    set floor 0
    foreach code [lreverse $codes] {
        set floor [expr {max($floor, [dict get $tails $code])}]
        dict set tails $code $floor
    }
    return $tails
}

# Whether one band holds the swing target and loop gain at every corner and end
proc ::decor::vco::holds_swing {context design code target} {
    set plan [dict get $context plan]
    lassign [lindex [dict get $plan bands] [expr {[band_of $code] - 1}]] f_low f_high
    set load [expr {[dict get $plan load_max] / 2.0}]
    foreach corner [dict get $context corners] {
        foreach end {lo hi} {
            set freq [expr {$end eq "lo" ? $f_low : $f_high}]
            set extra [expr {$end eq "hi" ? $load : 0.0}]
            set point [operating $context $design $corner $code $end $extra $freq]
            # Count an amplitude past the table as holding, so the tail can come down
            if {![dict get $point found] && [dict get $point why] eq "start"} {
                return 0
            }
            if {2.0 * [dict get $point side] < $target || [dict get $point loop] < [dict get $plan loop_gain_min]} {
                return 0
            }
        }
    }
    return 1
}

# States without an amplitude fixed point, as {corner band end why}
proc ::decor::vco::no_fixed_point {result} {
    set none {}
    dict for {corner by_code} [dict get $result figures] {
        dict for {code by_end} $by_code {
            dict for {end entry} $by_end {
                if {[dict exists $entry found] && ![dict get $entry found]} {
                    lappend none [list $corner [band_of $code] $end [dict get $entry why]]
                }
            }
        }
    }
    return $none
}

# Context of the schematic, without the drawn cells' parasitics
#
# The schematic check simulates the schematic, which holds none of the
# wiring, plates and straps that the extraction adds, so the solve predicts
# it with those set to zero. The varactor tables are built again with a bare
# gate node, at the corners the check runs only.
proc ::decor::vco::schematic_context {context folder corners} {
    variable varactor_terminal
    variable varactor_finger_w
    set schematic $context
    foreach name {core_wiring tank_wiring varactor_gate_wiring switch_across switch_gate_line node_wiring
                  bank_tank_wiring bottom_fraction mim_side_fraction} {
        dict set schematic $name 0.0
    }
    dict set schematic coupling [expr {[dict get $context coupling] / (1.0 + [dict get $context coupling_side_fraction])}]
    dict set schematic coupling_side_fraction 0.0
    dict set schematic gate_parasitic [expr {$varactor_terminal / $varactor_finger_w}]
    set corners [lmap corner $corners {expr {$corner in [dict get $context corners] ? $corner : [continue]}}]
    dict set schematic corners $corners
    if {![dict exists $context describing]} {
        return $schematic
    }
    set options [dict get [describing_options $schematic] varactor]
    foreach corner [dict get $context plan corners] {
        lassign $corner name process temp
        if {$name ni $corners} {
            continue
        }
        set table [::decor::describing::varactor_table $folder $name $process $temp $options]
        set schematic [describing_into $schematic $name varactor [dict get $table rows]]
    }
    return $schematic
}
