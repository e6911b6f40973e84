# DECOR numbers with SI prefixes

namespace eval ::decor::units {
    # Case-sensitive prefixes of DECOR's options
    # M is mega here. SPICE's rule that M means milli holds only inside decks.
    variable prefixes {
        f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 M 1e6 meg 1e6 G 1e9
    }
    variable number_pattern {^([+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][+-]?[0-9]+)?)(meg|[fpnumkMG])?$}
}

# Read a number with an optional SI prefix
#
# A bare number is multiplied by bare_scale, so that a band list can be given
# in GHz and a length in um. A number with a prefix is read in SI units.
# The error names the option, so a caller can pass it straight to the user.
proc ::decor::units::parse {text what {bare_scale 1.0}} {
    variable prefixes
    variable number_pattern
    set text [string trim $text]
    if {$text eq ""} {
        ::decor::fail "$what is empty"
    }
    if {![regexp $number_pattern $text -> mantissa prefix]} {
        ::decor::fail "$what '$text' is not a number with an SI prefix (f p n u m k M G meg)"
    }
    if {$prefix eq ""} {
        set value [expr {double($mantissa) * $bare_scale}]
    } else {
        set value [expr {double($mantissa) * [dict get $prefixes $prefix]}]
    }
    if {![string is double -strict $value] || $value != $value || abs($value) > 1e300} {
        ::decor::fail "$what '$text' is out of range"
    }
    return $value
}

# Read a list of numbers with the same rule
proc ::decor::units::parse_list {text what {bare_scale 1.0}} {
    if {[catch {llength $text} count] || $count == 0} {
        ::decor::fail "$what is not a list of numbers"
    }
    set values {}
    set index 0
    foreach item $text {
        incr index
        lappend values [parse $item "$what item $index" $bare_scale]
    }
    return $values
}

# Read a whole positive count
proc ::decor::units::parse_count {text what {least 1}} {
    set text [string trim $text]
    if {![regexp {^[0-9]+$} $text] || [scan $text %d] < $least} {
        ::decor::fail "$what '$text' is not a whole number of at least $least"
    }
    return [scan $text %d]
}

# Write a value with the prefix that keeps three digits before the point
proc ::decor::units::format {value unit {digits 4}} {
    if {$value == 0} {
        return "0 $unit"
    }
    set magnitude [expr {abs($value)}]
    foreach {prefix scale} {G 1e9 M 1e6 k 1e3 "" 1.0 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15} {
        if {$magnitude >= $scale * 0.9995} {
            break
        }
    }
    return "[::format %.${digits}g [expr {$value / $scale}]] $prefix$unit"
}
