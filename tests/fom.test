# decor fom tests

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require decor

# Table II of the reference paper: f0 (GHz), phase noise at 1 MHz (dBc/Hz), FOM (dB)
set table2 {
    2.27 -127.155 -186.08
    3.5  -124.1   -186.786
    1.69 -122.885 -179.247
    2.21 -118.416 -177.108
    0.83 -120.236 -170.422
    1    -117.246 -169.05
}

# Run decor fom without its report and return its dict, or the error line
proc fom {args} {
    rename ::puts ::fom_test_puts
    proc ::puts {args} {}
    set code [catch {decor fom {*}$args} result]
    rename ::puts {}
    rename ::fom_test_puts ::puts
    if {$code} {
        return [list error $result]
    }
    return $result
}

puts "fom.test: Table II of the reference paper"

test fom-table2 {every row of Table II implies 8.2 dBm within 0.05 dB} -body {
    set results {}
    foreach {f0 pn value} $table2 {
        set result [fom -pn $pn -f0 ${f0}G -offset 1M -fom $value]
        lappend results [expr {abs([dict get $result power_dbm] - 8.2) <= 0.05}]
    }
    set results
} -result {1 1 1 1 1 1}

test fom-hand {the first row worked by hand} -body {
    # P = FOM - L + 20 log(f0 / offset) = -186.08 + 127.155 + 20 log(2270) = -58.925 + 67.1205 = 8.1955 dBm
    set result [fom -pn -127.155 -f0 2.27G -offset 1M -fom -186.08]
    list [expr {abs([dict get $result power_dbm] - 8.1955) < 1e-3}] [expr {abs([dict get $result power] - 6.6e-3) < 0.01e-3}]
} -result {1 1}

test fom-forward {the paper's FOM from 6.6 mW is negative and its positive form is its negative} -body {
    set result [fom -pn -127.155 -f0 2.27G -offset 1M -power 6.6m]
    list [expr {abs([dict get $result fom] + 186.08) < 0.01}] [expr {[dict get $result fom_positive] == -[dict get $result fom]}]
} -result {1 1}

puts "fom.test: the two sign conventions"

test fom-signs-agree {the paper's form and the positive form imply the same power} -body {
    set paper [fom -pn -124.1 -f0 3.5G -offset 1M -fom -186.786]
    set positive [fom -pn -124.1 -f0 3.5G -offset 1M -fom 186.786]
    list [dict get $paper form] [dict get $positive form] \
        [expr {abs([dict get $paper power] - [dict get $positive power]) < 1e-12}] \
        [expr {[dict get $paper fom] == [dict get $positive fom]}]
} -result {paper positive 1 1}

test fom-round-trip {the power a FOM implies gives the same FOM back} -body {
    set implied [fom -pn -118.416 -f0 2.21G -offset 1M -fom 177.108]
    set back [fom -pn -118.416 -f0 2.21G -offset 1M -power [dict get $implied power]]
    expr {abs([dict get $back fom_positive] - 177.108) < 1e-9}
} -result 1

test fom-sense {more power at the same phase noise makes the positive FOM worse} -body {
    set low [fom -pn -120 -f0 2.45G -offset 1M -power 3m]
    set high [fom -pn -120 -f0 2.45G -offset 1M -power 6m]
    list [expr {[dict get $low fom_positive] > [dict get $high fom_positive]}] \
        [expr {abs([dict get $low fom_positive] - [dict get $high fom_positive] - 10.0 * log10(2.0)) < 1e-9}]
} -result {1 1}

puts "fom.test: rejected inputs"

test fom-positive-pn {phase noise above the carrier fails} -body {
    lindex [fom -pn 120 -f0 2.45G -offset 1M -power 6m] 1
} -match glob -result {decor: fom: -pn 120.0 dBc/Hz is not below the carrier*}

test fom-offset {an offset at or above f0 fails} -body {
    list [lindex [fom -pn -120 -f0 1M -offset 1M -power 6m] 0] [lindex [fom -pn -120 -f0 1M -offset 2M -power 6m] 0] \
        [dict get [fom -pn -120 -f0 1.000001M -offset 1M -power 6m] pn]
} -result {error error -120.0}

test fom-power-or-fom {exactly one of -power and -fom is given} -body {
    list [lindex [fom -pn -120 -f0 2.45G -offset 1M] 1] [lindex [fom -pn -120 -f0 2.45G -offset 1M -power 6m -fom 180] 1]
} -result {{decor: fom: give one of -power W and -fom DB} {decor: fom: give one of -power W and -fom DB}}

test fom-zero {zero power and a zero FOM fail} -body {
    list [lindex [fom -pn -120 -f0 2.45G -offset 1M -power 0] 0] [lindex [fom -pn -120 -f0 2.45G -offset 1M -fom 0] 0]
} -result {error error}

test fom-garbled {a garbled value and an unknown option fail with one line} -body {
    set lines [list [fom -pn -120dB -f0 2.45G -offset 1M -power 6m] [fom -pn -120 -f0 2.45G -offset 1M -power 6m -temp 27]]
    set results {}
    foreach line $lines {
        lappend results [expr {[lindex $line 0] eq "error" && [string first \n [lindex $line 1]] < 0}]
    }
    set results
} -result {1 1}

cleanupTests
