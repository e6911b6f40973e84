# Amplitude loop tests

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require decor
cd $root

# Run a script and return its error line, or ok
proc outcome {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return ok
}

# Made-up net conductance
# It rises from -1.75 mS at 0.1 V by 5 mS a volt, so it crosses zero at
# 0.1 + 1.75 / 5 = 0.45 V.
set crossing {{0.1 -1.75e-3} {0.2 -1.25e-3} {0.3 -0.75e-3} {0.4 -0.25e-3} {0.5 0.25e-3} {0.6 0.75e-3}}

test fixed-point-crossing {a known crossing is found} -body {
    lassign [::decor::vco::fixed_point $crossing] found amplitude
    list $found [format %.4f $amplitude]
} -result {found 0.4500}

test fixed-point-reversed {the same table given from the largest amplitude down gives the same crossing} -body {
    lassign [::decor::vco::fixed_point [lreverse $crossing]] found amplitude
    list $found [format %.4f $amplitude]
} -result {found 0.4500}

test fixed-point-first-crossing {of two crossings the one met first going up is taken} -body {
    set table {{0.1 -1e-3} {0.2 1e-3} {0.3 -1e-3} {0.4 1e-3}}
    lassign [::decor::vco::fixed_point $table] found amplitude
    list $found [format %.4f $amplitude]
} -result {found 0.1500}

test fixed-point-no-start {a net that is not negative at the least amplitude has no fixed point} -body {
    ::decor::vco::fixed_point {{0.1 0.2e-3} {0.2 0.5e-3} {0.3 0.9e-3}}
} -result {none start}

test fixed-point-beyond {a net still negative at the largest amplitude has no fixed point} -body {
    ::decor::vco::fixed_point {{0.3 -0.9e-3} {0.1 -2e-3} {0.2 -1e-3}}
} -result {none beyond}

test fixed-point-just-past {a net just past zero at the least amplitude does not start, just below it does} -body {
    list [::decor::vco::fixed_point {{0.1 1e-9} {0.2 1e-3}}] \
        [lindex [::decor::vco::fixed_point {{0.1 -1e-9} {0.2 1e-3}}] 0]
} -result {{none start} found}

foreach {name table message} {
    one-row {{0.1 -1e-3}} {*holds 1 rows*}
    word {{0.1 -1e-3} {0.2 abc}} {*'abc'*is not a number*}
    nan {{0.1 -1e-3} {0.2 nan}} {*'nan'*is not a number*}
    short-row {{0.1 -1e-3} {0.2}} {*not an amplitude and a conductance*}
    negative {{-0.1 -1e-3} {0.2 1e-3}} {*-0.1 is negative*}
    twice {{0.1 -1e-3} {0.1 1e-3}} {*0.1 appears twice*}
} {
    test fixed-point-garbled-$name "a garbled table ($name) fails" -body {
        outcome {::decor::vco::fixed_point $table}
    } -match glob -result $message
}

# Table lookups
set index [::decor::vco::describing_index {
    {1.0 0.1 1.6e9 10.0 1.0} {1.0 0.5 1.6e9 20.0 2.0}
    {1.0 0.1 2.5e9 30.0 3.0} {1.0 0.5 2.5e9 40.0 4.0}
} 0 1 2 {3 4}]

test describing-values-middle {a point between amplitudes and frequencies is interpolated in both} -body {
    set by_frequency [dict get $index 1.0]
    lmap value [::decor::vco::describing_values $by_frequency 0.3 2.05e9] {format %.3f $value}
} -result {25.000 2.500}

test describing-values-held {an amplitude below the table is held at its least and a frequency past it at its end} -body {
    set by_frequency [dict get $index 1.0]
    list [lmap value [::decor::vco::describing_values $by_frequency 0.0 1.0e9] {format %.3f $value}] \
        [lmap value [::decor::vco::describing_values $by_frequency 0.9 3.0e9] {format %.3f $value}]
} -result {{10.000 1.000} {40.000 4.000}}

# States without a fixed point
test no-fixed-point-named {a state without a fixed point is named by corner, band, end and reason} -body {
    set result [dict create figures [dict create \
        tt [dict create 11 [dict create lo {found 1 why {}} hi {found 1 why {}}] \
            00 [dict create lo {found 1 why {}} hi {found 0 why beyond}]] \
        ss_cold [dict create 11 [dict create lo {found 0 why start} hi {found 1 why {}}]]]]
    lsort [::decor::vco::no_fixed_point $result]
} -result {{ss_cold 1 lo start} {tt 4 hi beyond}}

test tail-levels {the core tables' tail levels run in sixteens up to the most fingers} -body {
    ::decor::vco::tail_levels 152
} -result {48 64 80 96 112 128 144 152}

cleanupTests
