# Lever study of decor size vco
#
# Run from the project root after make sizes:
#   tclsh study/levers/levers.tcl [-parasitics plans/lo4band_parasitics.tcl]
# It sizes lo4band's plan once, then tries each lever of the architecture's
# table (Budget after the tank cells) in the large-signal solve and prints
# its gain on band 4's upper edge at ff and band 1's lower edge at ss.

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root lib]
package require decor
cd $root

set out build/study/levers
file mkdir $out
set parasitics ""
foreach {flag value} $argv {
    switch -- $flag {
        -parasitics {set parasitics $value}
        default {
            puts stderr "levers: unknown option $flag"
            exit 1
        }
    }
}

proc say {message} {
    puts "levers: $message"
    flush stdout
}

# Margins of the two edges that bind, in MHz
#
# Band 4's upper edge at ff is its least edge over ff_cold and ff_hot less
# the limit, and band 1's lower edge at ss the limit less its greatest edge
# over ss_cold and ss_hot. Both are positive when the edge holds.
proc margins {plan result} {
    set figures [dict get $result figures]
    set margin [dict get $plan edge_margin]
    lassign [lindex [dict get $plan bands] 0] b1_low
    lassign [lindex [dict get $plan bands] 3] - b4_high
    set top 1e12
    foreach corner {ff_cold ff_hot} {
        set top [expr {min($top, [dict get $figures $corner 00 hi edge] - $b4_high - $margin)}]
    }
    set bottom 1e12
    foreach corner {ss_cold ss_hot} {
        set bottom [expr {min($bottom, $b1_low - $margin - [dict get $figures $corner 11 lo edge])}]
    }
    return [list [expr {$top / 1e6}] [expr {$bottom / 1e6}]]
}

# Least swing over corners, bands and ends
proc least_swing {result} {
    set least 1e9
    dict for {corner by_code} [dict get $result figures] {
        dict for {code by_end} $by_code {
            dict for {end entry} $by_end {
                set least [expr {min($least, [dict get $entry swing])}]
            }
        }
    }
    return $least
}

set rows {}
proc record {name what outcome plan} {
    global rows baseline
    set result [dict get $outcome result]
    lassign [margins $plan $result] top bottom
    if {![info exists baseline]} {
        set baseline [list $top $bottom]
    }
    lassign $baseline base_top base_bottom
    set line [format "| %s | %s | %+.1f | %+.1f | %+.1f | %+.1f | %.3f | %s |" $name $what $top $bottom \
        [expr {$top - $base_top}] [expr {$bottom - $base_bottom}] [least_swing $result] [dict get $result binding]]
    lappend rows $line
    say $line
}

# Size the plan
set plan [::decor::vco::read_plan plans/lo4band.tcl]
if {$parasitics ne ""} {
    dict set plan parasitics [::decor::calibrate::load $parasitics]
}
set corners {}
foreach corner [dict get $plan corners] {
    lappend corners {*}$corner
}
if {[file exists build/lo4band/devices/devices.tcl]} {
    set devices [::decor::devices::load build/lo4band/devices/devices.tcl]
} else {
    set devices [::decor::devices::characterise [file join $out devices] $corners]
}
# Start from the build's tables, so the baseline reuses them
set folder [file join $out describing]
if {![file exists $folder] && [file exists build/lo4band/describing]} {
    file copy build/lo4band/describing $folder
}
set outcome [::decor::vco::search $plan $devices ::say $folder]
set context [dict get $outcome context]
set design [dict get $outcome design]
record baseline "the solve as make sizes runs it" $outcome $plan

# Re-solve one context from the baseline design
proc resolve {context design} {
    global branches
    set switches [lmap k {1 2 3} {dict get $design s$k}]
    return [::decor::vco::solve_design $context $switches 5 $design]
}

# Guard
foreach spread {0.01 0.03} {
    set trial $context
    dict set trial plan spread $spread
    record "guard $spread" "the edges held with a guard of [expr {$spread * 100}] % in place of 2 %" [resolve $trial $design] $plan
}

# Tail steps
set trial $context
dict set trial single_step 1
set single $design
dict unset single tail
record "one tail step" "every band on the whole tail" [resolve $trial $single] $plan

# Coupling ratio
set first [lindex [dict get $context corners] 0]
set cmin [expr {[dict get $context coupling] / [dict get $context coupling_ratio]}]
foreach ratio {12 15 22 27} {
    set trial $context
    dict set trial coupling_ratio $ratio
    dict set trial coupling [expr {$ratio * $cmin}]
    dict set trial gate_parasitic [expr {[dict get $trial coupling] * [dict get $trial bottom_fraction]
        + ($::decor::vco::varactor_terminal + [dict get $trial varactor_gate_wiring]) / $::decor::vco::varactor_finger_w}]
    # Start from the baseline's core tables, which the coupling does not change
    set tables [file join $out coupling$ratio]
    file mkdir $tables
    foreach core [glob -nocomplain -directory $folder *-core] {
        if {![file exists [file join $tables [file tail $core]]]} {
            file copy $core $tables
        }
    }
    set trial [::decor::vco::with_describing $trial $tables ::say]
    record "coupling $ratio" "coupling MIM of $ratio times the finger's Cmin" [resolve $trial $design] $plan
}

# Gate bias that tracks the kit's C-V shift
#
# A replica that tracks the transition perfectly moves the gate bias at each
# corner by the shift of the voltage where C is halfway from Cmin to Cmax.
proc transition {devices corner} {
    set rows [::decor::vco::varactor_rows $devices $corner 0.18e-6]
    set low [lindex $rows 0 1]
    set high [lindex $rows end 1]
    set half [expr {0.5 * ($low + $high)}]
    set previous [lindex $rows 0]
    foreach row [lrange $rows 1 end] {
        if {([lindex $previous 1] - $half) * ([lindex $row 1] - $half) <= 0} {
            set share [expr {($half - [lindex $previous 1]) / ([lindex $row 1] - [lindex $previous 1])}]
            return [expr {[lindex $previous 0] + $share * ([lindex $row 0] - [lindex $previous 0])}]
        }
        set previous $row
    }
    error "levers: no transition in the $corner varactor table"
}
set reference [transition $devices tt]
set options [::decor::vco::describing_options $context]
set trial $context
set shifts {}
foreach corner [dict get $plan corners] {
    lassign $corner name process temp
    set shift [expr {[transition $devices $name] - $reference}]
    lappend shifts [format "%s %+.0f mV" $name [expr {$shift * 1e3}]]
    set varactor [dict get $options varactor]
    dict set varactor bias [format %.4f [expr {[dict get $plan bias] + $shift}]]
    set table [::decor::describing::varactor_table [file join $out tracking] $name $process $temp $varactor]
    set trial [::decor::vco::describing_into $trial $name varactor [dict get $table rows]]
}
say "transition shifts: [join $shifts {, }]"
record "tracking gate bias" "gate bias moved by the C-V shift at each corner ([join $shifts {, }])" [resolve $trial $design] $plan

# Spiral L
# The solve already takes L as an unknown, so the lever is shown both ways,
# held at 4 nH or more (about the L of the quasi-static solve) and at 3.4 nH
# or less.
foreach {name key value} {"L at least 4 nH" spiral_l_min 4.0e-9 "L at most 3.4 nH" spiral_l_max 3.4e-9} {
    set variant $plan
    dict set variant $key $value
    set tables [file join $out [string map {{ } _} $name]]
    file mkdir $tables
    foreach core [glob -nocomplain -directory $folder *] {
        if {![file exists [file join $tables [file tail $core]]]} {
            file copy $core $tables
        }
    }
    set trial_outcome [::decor::vco::search $variant $devices ::say $tables]
    record $name "spiral of [::decor::vco::spiral_name [dict get $trial_outcome context spiral]]" $trial_outcome $plan
}

# NMOS pair segments off in band 4
#
# Band 4 runs on part of the NMOS pair. The off fingers keep their drain
# junction and overlap on the tank, taken from the device tables, and the
# switch's degeneration of the segments in bands 1 to 3 is not modelled.
set core [dict get $context core]
foreach off {4 8} {
    set on [expr {[dict get $core nmos_fingers] - $off}]
    set trial $context
    set core_options [dict get $options core]
    dict set core_options nmos_fingers $on
    foreach corner [dict get $plan corners] {
        lassign $corner name process temp
        set table [::decor::describing::core_table [file join $out nmos$on] $name $process $temp $core_options]
        set point [::decor::vco::pair_point $devices $name nmos 1 [expr {[dict get $context $name core current] / 2.0 / [dict get $core nmos_fingers]}]]
        set finger [expr {([dict get $point capbd] + [dict get $point cgso]) / 2.0 + 2.0 * [dict get $point cgdo]}]
        set rows [lmap row [dict get $table rows] {
            lset row 4 [expr {[lindex $row 4] + $off * $finger}]
        }]
        set trial [::decor::vco::describing_into $trial $name core_00 $rows]
    }
    record "NMOS segments, $off off" "band 4 on $on of [dict get $core nmos_fingers] NMOS fingers a device" [resolve $trial $design] $plan
}

# Report
set lines {}
lappend lines "| lever | what was tried | b4 top at ff (MHz) | b1 bottom at ss (MHz) | gain at b4 top (MHz) | gain at b1 bottom (MHz) | least swing (V) | binding row |"
lappend lines "|---|---|---|---|---|---|---|---|"
lappend lines {*}$rows
::decor::write_file [file join $out levers.md] [join $lines \n]\n
puts [join $lines \n]
say "wrote [file join $out levers.md]"
