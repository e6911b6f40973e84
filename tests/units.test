# DECOR number tests

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require decor

# Read a value, or the error line
proc read_value {text {scale 1.0}} {
    if {[catch {::decor::units::parse $text "-x" $scale} result]} {
        return [list error $result]
    }
    return $result
}

proc close_to {value expected} {
    return [expr {abs($value - $expected) <= 1e-12 * abs($expected)}]
}

puts "units.test: SI prefixes"

test units-prefixes {every prefix scales the mantissa} -body {
    set results {}
    foreach {text expected} {
        2f 2e-15 2p 2e-12 2n 2e-9 2u 2e-6 2m 2e-3 2k 2e3 2M 2e6 2meg 2e6 2G 2e9 2 2.0
    } {
        lappend results [close_to [read_value $text] $expected]
    }
    set results
} -result {1 1 1 1 1 1 1 1 1 1}

test units-mega-milli {M is mega and m is milli, against SPICE's rule} -body {
    list [read_value 1M] [read_value 1m]
} -result {1000000.0 0.001}

test units-bare-scale {a bare number takes the caller's scale, a prefixed one does not} -body {
    list [close_to [read_value 1.6 1e9] 1.6e9] [close_to [read_value 1600M 1e9] 1.6e9] [close_to [read_value 300 1e-6] 300e-6]
} -result {1 1 1}

test units-forms {signs, points and exponents are read} -body {
    list [close_to [read_value -5p] -5e-12] [close_to [read_value .5G] 5e8] [close_to [read_value 1e3k] 1e6] [read_value 1.]
} -result {1 1 1 1.0}

puts "units.test: rejected values"

test units-rejected {doubled prefixes, a bare prefix, empty and garbled values fail with one line} -body {
    set lines {}
    foreach text {1MM 2.3nn n {} abc 1..2 {2.3 nH} 2.3nH 2T 1MEG 1Meg nan inf 0x10 {1 2}} {
        set result [read_value $text]
        lappend lines [expr {[lindex $result 0] eq "error" && [string first \n [lindex $result 1]] < 0
            && [string match "decor: -x *" [lindex $result 1]]}]
    }
    lsort -unique $lines
} -result 1

test units-rejected-messages {the line names the value} -body {
    list [lindex [read_value 1MM] 1] [lindex [read_value {}] 1]
} -result {{decor: -x '1MM' is not a number with an SI prefix (f p n u m k M G meg)} {decor: -x is empty}}

test units-overflow {a value past double range fails} -body {
    lindex [read_value 1e400] 0
} -result error

test units-list {a list is read item by item and a bad item is named} -body {
    list [llength [::decor::units::parse_list {1 2 3} -bands 1e9]] \
        [catch {::decor::units::parse_list {1 2x 3} -bands 1e9} message] $message
} -result {3 1 {decor: -bands item 2 '2x' is not a number with an SI prefix (f p n u m k M G meg)}}

test units-count {a count must be a whole number at or above its least value} -body {
    list [::decor::units::parse_count 2 -branches] \
        [catch {::decor::units::parse_count 0 -branches} ] \
        [catch {::decor::units::parse_count 2.5 -branches}] \
        [catch {::decor::units::parse_count -1 -branches}]
} -result {2 1 1 1}

test units-format {values are written with an engineering prefix} -body {
    list [::decor::units::format 3.58e-9 H] [::decor::units::format 1.6e9 Hz] [::decor::units::format 0.899e-12 F] [::decor::units::format 0 F]
} -result {{3.58 nH} {1.6 GHz} {899 fF} {0 F}}

cleanupTests
