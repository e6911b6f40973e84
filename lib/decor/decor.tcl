# DECOR command and options

namespace eval ::decor {
    variable library [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname $library]]
    variable commands {tank fom spiral size calibrate noise cace}
    namespace export decor
}

# Fail with one line that the command line prints as it is
proc ::decor::fail {message} {
    return -code error -level 2 -errorcode {DECOR USAGE} "decor: $message"
}

# Read the options of one command
#
# spec is a dict of option name to {default} or {} when the option is
# required. Every option takes one value. Returns a dict of name to value.
proc ::decor::options {command spec arguments} {
    if {[llength $arguments] % 2} {
        set last [lindex $arguments end]
        if {[string index $last 0] eq "-" && [dict exists $spec [string range $last 1 end]]} {
            fail "$command: option $last has no value"
        }
        fail "$command: '$last' is not an option of the form -name value"
    }
    set given [dict create]
    foreach {flag value} $arguments {
        set name [string range $flag 1 end]
        if {[string index $flag 0] ne "-" || ![dict exists $spec $name]} {
            fail "$command: unknown option '$flag' (known: -[join [dict keys $spec] { -}])"
        }
        if {[dict exists $given $name]} {
            fail "$command: option $flag is given twice"
        }
        dict set given $name $value
    }
    set result [dict create]
    dict for {name default} $spec {
        if {[dict exists $given $name]} {
            dict set result $name [dict get $given $name]
        } elseif {[llength $default]} {
            dict set result $name [lindex $default 0]
        } else {
            fail "$command: option -$name is required"
        }
    }
    return $result
}

# Find a file of the kit
proc ::decor::kit_file {relative} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        fail "PDK_ROOT is not set"
    }
    set path [file join $::env(PDK_ROOT) sky130A $relative]
    if {![file readable $path]} {
        fail "cannot read the kit file $path"
    }
    return $path
}

# Read one number from a kit file
proc ::decor::kit_value {relative pattern} {
    set path [kit_file $relative]
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {![regexp -line -- $pattern $text -> value] || ![string is double -strict $value]} {
        fail "no value for /$pattern/ in $path"
    }
    return $value
}

# Write a file only once everything it holds is known
proc ::decor::write_file {path text} {
    set folder [file dirname $path]
    if {[catch {file mkdir $folder} message]} {
        fail "cannot create $folder: $message"
    }
    if {[catch {
        set handle [open $path w]
        puts -nonewline $handle $text
        close $handle
    } message]} {
        fail "cannot write $path: $message"
    }
    return $path
}

# Run one DECOR command
proc ::decor::decor {args} {
    variable commands
    if {![llength $args]} {
        fail "no command (known: [join $commands {, }])"
    }
    set arguments [lassign $args command]
    switch -- $command {
        tank {
            return [tank::command {*}$arguments]
        }
        fom {
            return [fom::command {*}$arguments]
        }
        spiral {
            return [spiral::command {*}$arguments]
        }
        size {
            set arguments [lassign $arguments what]
            switch -- $what {
                vco {
                    return [vco::command {*}$arguments]
                }
                cp {
                    fail "size cp is not written yet (signoff/pending: unbuilt:decor:size_cp)"
                }
                default {
                    fail "size takes vco or cp, not '$what'"
                }
            }
        }
        calibrate {
            return [calibrate::command {*}$arguments]
        }
        noise {
            fail "noise is not written yet (signoff/pending: unbuilt:decor:noise)"
        }
        cace {
            fail "cace is not written yet (signoff/pending: unbuilt:decor:cace)"
        }
        default {
            fail "unknown command '$command' (known: [join $commands {, }])"
        }
    }
}

namespace eval :: {
    namespace import ::decor::decor
}
