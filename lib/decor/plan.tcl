# DECOR plan reader

# Read a plan file
#
# The file may hold comments and `set name value` lines only. It is checked
# line by line before any of it is evaluated, and then read in a safe
# interpreter that has nothing but set.
proc ::decor::vco::read_plan {path} {
    variable plan_keys
    if {$path eq ""} {
        ::decor::fail "size vco: -plan is empty"
    }
    if {![file isfile $path] || ![file readable $path]} {
        ::decor::fail "size vco: plan $path does not exist or cannot be read"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle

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
        ::decor::fail "size vco: plan $path line $first does not end (an open brace or quote)"
    }

    # Check every command before anything runs
    set seen [dict create]
    foreach {line command} $commands {
        if {[regexp {[\[\$\\;]} $command]} {
            ::decor::fail "size vco: plan $path line $line holds a substitution or a second command; a plan holds set lines only"
        }
        if {[catch {llength $command} words] || $words != 3 || [lindex $command 0] ne "set"} {
            ::decor::fail "size vco: plan $path line $line is not a 'set name value' line"
        }
        set name [lindex $command 1]
        if {![dict exists $plan_keys $name]} {
            ::decor::fail "size vco: plan $path line $line sets an unknown key '$name' (known: [join [dict keys $plan_keys] {, }])"
        }
        if {[dict exists $seen $name]} {
            ::decor::fail "size vco: plan $path line $line sets $name a second time"
        }
        dict set seen $name $line
    }

    # Evaluate in a safe interpreter with set alone
    set reader [interp create -safe]
    foreach command [$reader eval {info commands}] {
        if {$command ne "set" && $command ne "rename"} {
            $reader hide $command
        }
    }
    $reader eval {rename rename {}}
    foreach {line command} $commands {
        if {[catch {$reader eval $command} message]} {
            interp delete $reader
            ::decor::fail "size vco: plan $path line $line: $message"
        }
    }
    set raw [dict create]
    foreach name [dict keys $plan_keys] {
        if {![dict exists $seen $name]} {
            interp delete $reader
            ::decor::fail "size vco: plan $path has no $name"
        }
        dict set raw $name [$reader eval [list set $name]]
    }
    interp delete $reader
    return [check_plan $raw $path $seen]
}

# Turn the plan's text values into numbers and check them
proc ::decor::vco::check_plan {raw path lines} {
    variable plan_keys
    set plan [dict create path $path]
    dict for {name rule} $plan_keys {
        lassign $rule kind scale
        set text [dict get $raw $name]
        set what "size vco: plan $path line [dict get $lines $name]: $name"
        switch -- $kind {
            number {
                dict set plan $name [::decor::units::parse $text $what $scale]
            }
            frequencies {
                dict set plan $name [::decor::units::parse_list $text $what $scale]
            }
            corners {
                dict set plan $name [read_corners $text $what]
            }
        }
    }

    # Sort the bands and check them as pairs
    set edges [dict get $plan bands]
    set what "size vco: plan $path line [dict get $lines bands]: bands"
    if {[llength $edges] != 8} {
        ::decor::fail "$what holds [llength $edges] edges; lo4band's codes place four bands, so give eight"
    }
    set pairs {}
    foreach {low high} $edges {
        if {$low <= 0 || $high <= $low} {
            ::decor::fail "$what has a band from [::decor::units::format $low Hz] to [::decor::units::format $high Hz]; give each band as a positive low edge then a higher high edge"
        }
        lappend pairs [list $low $high]
    }
    set pairs [lsort -real -index 0 $pairs]
    for {set index 1} {$index < 4} {incr index} {
        set below [lindex $pairs [expr {$index - 1}] 1]
        set low [lindex $pairs $index 0]
        if {$low < $below} {
            ::decor::fail "$what has overlapping bands at [::decor::units::format $low Hz]"
        }
    }
    dict set plan bands $pairs

    # Check the ranges that the solve depends on
    foreach {name least most} {
        edge_margin 0 100e6  spread 0 0.2  vtune_lo 0 1.8  vtune_hi 0 1.8  vdd 1.0 1.98
        core_current_max 1e-4 0.1  swing_min 0 2  loop_gain_min 1 20  area_max 1e-9 1e-5
        ibias 1e-6 1e-3  headroom_guard 0 0.5  core_wiring 0 1e-12  load_max 0 1e-12
        tank_wiring 0 1e-12  bias 0.5 1.5  gate_resistance 10e3 10e6  varactor_l 0.18e-6 1e-6
        switch_l 0.15e-6 1e-6  spiral_l_min 0.5e-9 20e-9  spiral_l_max 0.5e-9 20e-9
        spiral_outer_max 100e-6 600e-6  spiral_space 1.6e-6 20e-6
    } {
        set value [dict get $plan $name]
        if {$value < $least || $value > $most} {
            ::decor::fail "size vco: plan $path line [dict get $lines $name]: $name [::decor::units::format $value {}] lies outside [::decor::units::format $least {}] to [::decor::units::format $most {}]"
        }
    }
    if {[dict get $plan vtune_hi] <= [dict get $plan vtune_lo]} {
        ::decor::fail "size vco: plan $path: vtune_hi must lie above vtune_lo"
    }
    if {[dict get $plan spiral_l_max] < [dict get $plan spiral_l_min]} {
        ::decor::fail "size vco: plan $path: spiral_l_max lies below spiral_l_min"
    }
    return $plan
}

# Read corners given as process and temperature pairs
#
# Names follow the locked limits: the process alone at 27 C, with _cold
# below it and _hot above it.
proc ::decor::vco::read_corners {text what} {
    if {[catch {llength $text} count] || $count == 0 || $count % 2} {
        ::decor::fail "$what must hold process and temperature pairs"
    }
    set corners {}
    set names {}
    foreach {process temp} $text {
        if {$process ni {tt ss ff}} {
            ::decor::fail "$what has process '$process'; DECOR characterises tt, ss and ff"
        }
        set temp [::decor::units::parse $temp "$what temperature of $process"]
        if {$temp < -55 || $temp > 175} {
            ::decor::fail "$what has $temp C, outside -55 C to 175 C"
        }
        if {$temp == 27} {
            set name $process
        } elseif {$temp < 27} {
            set name ${process}_cold
        } else {
            set name ${process}_hot
        }
        if {$name in $names} {
            ::decor::fail "$what names corner $name twice"
        }
        lappend names $name
        lappend corners [list $name $process $temp]
    }
    return $corners
}
