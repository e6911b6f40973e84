# decor tank tests

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require decor

# The reference paper's plan, Section II.A and Table I
set paper_l 2.3n
set paper_bands {0.83 0.938 0.943 1.0 1.69 2.21 2.27 3.5}

# lo4band's windows with the 15 MHz margins at the plan's first-cut 3.58 nH
set lo4band_l 3.58n
set lo4band_bands {1.585 1.715 1.865 1.995 2.085 2.215 2.385 2.515}

# Run decor tank without its report and return its dict, or the error line
proc tank {args} {
    rename ::puts ::tank_test_puts
    proc ::puts {args} {}
    set code [catch {decor tank {*}$args} result]
    rename ::puts {}
    rename ::tank_test_puts ::puts
    if {$code} {
        return [list error $result]
    }
    return $result
}

proc within {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance * abs($expected)}]
}

proc code_row {result code} {
    foreach row [dict get $result codes] {
        if {[dict get $row code] eq $code} {
            return $row
        }
    }
    error "no code $code"
}

puts "tank.test: the reference paper's plan"

test tank-paper-totals {Ctotal,max and Ctotal,min within 1 % of 15.99 pF and 0.899 pF} -body {
    set result [tank -L $paper_l -bands $paper_bands -branches 2]
    list [within [dict get $result ctotal_max] 15.99e-12 0.01] [within [dict get $result ctotal_min] 0.899e-12 0.01]
} -result {1 1}

test tank-paper-hand {Ctotal,max against 1/(omega^2 L) worked by hand} -body {
    # 2 pi 0.83 GHz = 5.2150e9 rad/s, squared 2.7197e19, times 2.3 nH 6.2552e10
    set result [tank -L $paper_l -bands $paper_bands -branches 2]
    within [dict get $result ctotal_max] [expr {1.0 / 6.2552e10}] 0.001
} -result 1

test tank-paper-eq1 {eq. 1 gives 3.47 pF from the lower GSM band, band 1} -body {
    set result [tank -L $paper_l -bands $paper_bands -branches 2]
    list [within [dict get $result eq1_range] 3.47e-12 0.01] [dict get $result largest_band] [dict get $result uncovered]
} -result {1 1 {}}

test tank-paper-branches {branch 2 within 3 % of the paper's 15 pF, branch 1 puts code 01 on band 3's top edge} -body {
    set result [tank -L $paper_l -bands $paper_bands -branches 2]
    set top [code_row $result 01]
    list [within [dict get $result branch2] 15e-12 0.03] [within [dict get $top fmax] 2.21e9 1e-9]
} -result {1 1}

test tank-paper-codes {codes 00 and 01 cover their bands and both GSM bands stay uncovered} -body {
    set result [tank -L $paper_l -bands $paper_bands -branches 2]
    set rows {}
    foreach code {00 01 10 11} {
        set row [code_row $result $code]
        lappend rows [list $code [dict get $row band] [dict get $row covered]]
    }
    set rows
} -result {{00 4 1} {01 3 1} {10 2 0} {11 1 0}}

test tank-paper-shortfall {code 10 tops out at 0.83 GHz, 170 MHz under band 2's upper edge and none under its lower} -body {
    set row [code_row [tank -L $paper_l -bands $paper_bands -branches 2] 10]
    list [within [dict get $row fmax] 0.83e9 1e-9] [within [dict get $row short_high] 170e6 1e-6] [dict get $row short_low]
} -result {1 1 0.0}

test tank-paper-least {two additive branches need 3.62 pF, the closed form of the paper's windows} -body {
    # Code 11 must reach Ctotal,max while codes 01 and 10 stay under the tops of bands 3 and 2:
    # 15.988 - 2.2554 - 11.013 + 0.8990 = 3.618 pF
    set result [tank -L $paper_l -bands $paper_bands -branches 2]
    set closed [expr {[dict get $result ctotal_max] - [dict get [lindex [dict get $result steps] 2] cmin] \
        - [dict get [lindex [dict get $result steps] 1] cmin] + [dict get $result ctotal_min]}]
    list [within [dict get $result least_range] 3.62e-12 0.005] [within [dict get $result least_range] $closed 1e-5]
} -result {1 1}

test tank-paper-least-fits {the least range with its branches places every code, and 1 % less fits no branch pair} -body {
    set result [tank -L $paper_l -bands $paper_bands -branches 2]
    set needed [dict get $result least_range]
    set bands {}
    foreach step [dict get $result steps] {
        lappend bands [list [dict get $step low] [dict get $step high]]
    }
    set covered {}
    foreach row [::decor::tank::place_codes 2.3e-9 $bands [dict get $result fixed] {*}[dict get $result least_range_branches] $needed] {
        lappend covered [dict get $row covered]
    }
    list $covered \
        [::decor::tank::two_branches_fit [dict get $result windows] [dict get $result fixed] [expr {$needed * 0.99}]] \
        [::decor::tank::fitting_branches [dict get $result windows] [dict get $result fixed] [expr {$needed * 0.99}]]
} -result {{1 1 1 1} 0 {}}

puts "tank.test: lo4band's windows"

test tank-lo4band-review {lo4band at 3.58 nH needs the design review's 0.42 pF when the fixed capacitance is free} -body {
    set result [tank -L $lo4band_l -bands $lo4band_bands -branches 2]
    list [within [dict get $result eq1_range] 0.411e-12 0.01] [within [dict get $result least_range_free] 0.42e-12 0.01] \
        [expr {[dict get $result least_range] > [dict get $result least_range_free]}]
} -result {1 1 1}

test tank-lo4band-free-fits {the free least range fits at its fixed capacitance and 1 % less fits at none} -body {
    set result [tank -L $lo4band_l -bands $lo4band_bands -branches 2]
    set needed [dict get $result least_range_free]
    list [::decor::tank::two_branches_fit [dict get $result windows] [dict get $result least_range_free_fixed] $needed] \
        [::decor::tank::fitting_fixed [dict get $result windows] [expr {$needed * 0.99}]]
} -result {1 {}}

puts "tank.test: coverage limits"

test tank-range-just-short {a range just under band 1's step fails naming band 1 and "not covered"} -body {
    set result [tank -L $paper_l -bands $paper_bands -branches 2 -range 3.468p]
    list [lindex $result 0] [regexp {band 1 \(step 3\.469 pF\) not covered} [lindex $result 1]] [regexp {band [234]} [lindex $result 1]]
} -result {error 1 0}

test tank-range-just-enough {a range just over band 1's step passes} -body {
    dict get [tank -L $paper_l -bands $paper_bands -branches 2 -range 3.470p] uncovered
} -result {}

test tank-range-several {a range under three steps names all three} -body {
    set result [tank -L $paper_l -bands $paper_bands -branches 2 -range 1.3p]
    regexp {band 1 .*band 2 .*band 3 .*not covered} [lindex $result 1]
} -result 1

test tank-largest-low {eq. 1 takes the largest step when it lies in the lowest band} -body {
    set result [tank -L 1n -bands {1.0 1.3 2.0 2.1 3.0 3.05 4.0 4.02} -branches 2]
    dict get $result largest_band
} -result 1

test tank-largest-high {eq. 1 takes the largest step when it lies in the highest band} -body {
    set result [tank -L 1n -bands {1.0 1.01 2.0 2.05 3.0 3.2 4.0 6.0} -branches 2]
    dict get $result largest_band
} -result 4

puts "tank.test: rejected inputs"

test tank-odd-list {an odd band list fails} -body {
    tank -L 2.3n -bands {0.83 0.938 0.943} -branches 2
} -result {error {decor: tank: -bands holds 3 edges, not pairs of low and high edges}}

test tank-unordered {bands given highest first fail} -body {
    lindex [tank -L 2.3n -bands {2.27 3.5 1.69 2.21 0.943 1.0 0.83 0.938} -branches 2] 1
} -match glob -result {decor: tank: band 2 * lies below band 1; give the bands lowest first}

test tank-overlap {a band that starts inside the one below fails} -body {
    lindex [tank -L 2.3n -bands {0.83 0.95 0.943 1.0 1.69 2.21 2.27 3.5} -branches 2] 1
} -match glob -result {decor: tank: band 2 starts at 943 MHz, inside band 1, which ends at 950 MHz}

test tank-reversed-edges {a band with its edges swapped fails} -body {
    lindex [tank -L 2.3n -bands {0.938 0.83 0.943 1.0 1.69 2.21 2.27 3.5} -branches 2] 1
} -match glob -result {decor: tank: band 1 runs from 938 MHz down to 830 MHz*}

test tank-zero-l {zero and negative L fail} -body {
    list [lindex [tank -L 0 -bands $paper_bands -branches 2] 0] [lindex [tank -L -2.3n -bands $paper_bands -branches 2] 0]
} -result {error error}

test tank-branches {three branches and a band count that does not match fail} -body {
    list [lindex [tank -L 2.3n -bands $paper_bands -branches 3] 1] \
        [lindex [tank -L 2.3n -bands {0.83 0.938 1.69 2.21 2.27 3.5} -branches 2] 1]
} -result {{decor: tank: -branches 3 is not written; the branch rule of the reference paper places four bands with two branches} {decor: tank: 2 branches select 4 bands, and -bands holds 3}}

test tank-options {an unknown option, a missing option and a garbled value fail with one line} -body {
    set lines [list [tank -L 2.3n -bands $paper_bands -branches 2 -foo 1] \
        [tank -bands $paper_bands -branches 2] \
        [tank -L 2.3nn -bands $paper_bands -branches 2] \
        [tank -L 2.3n -bands {0.83 x 0.943 1.0 1.69 2.21 2.27 3.5} -branches 2] \
        [tank -L 2.3n -bands $paper_bands -branches 2 -range 0]]
    set results {}
    foreach line $lines {
        lappend results [expr {[lindex $line 0] eq "error" && [string first \n [lindex $line 1]] < 0}]
    }
    set results
} -result {1 1 1 1 1}

cleanupTests
