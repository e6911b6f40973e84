# Layout structure check tests

package require tcltest 2
namespace import ::tcltest::*
configure -verbose {body pass error} {*}$argv

# Find the project and the tools
set root [file dirname [file dirname [file normalize [info script]]]]
set check [file join $root checks structure.py]
set writer [file join $root tests cases structure_cases.py]
set cases [file join $root build tests structure]
set python ""
if {[info exists ::env(PYTHON_EXE)]} {
    set python $::env(PYTHON_EXE)
}

# Run a command and return its exit code and output
proc run {args} {
    if {![catch {exec {*}$args 2>@1} output options]} {
        return [list 0 $output]
    }
    set code -1
    set errorcode [dict get $options -errorcode]
    if {[lindex $errorcode 0] eq "CHILDSTATUS"} {
        set code [lindex $errorcode 2]
    }

    # Drop the note that exec appends after a non-zero exit
    regsub {\n?child process exited abnormally$} $output {} output
    return [list $code $output]
}

# Run the check on one case and give its exit code and output
proc check_case {name args} {
    global python check cases
    puts [string trimright "structure.test: checking $name $args"]
    lassign [run $python $check [file join $cases $name.gds] {*}$args] code output
    return "exit $code\n$output"
}

# Setup
test structure-python {PYTHON_EXE names a program} -body {
    expr {$python ne "" && [auto_execok $python] ne ""}
} -result 1

test structure-cases {the case script writes every case} -body {
    puts "structure.test: writing cases into $cases"
    file delete -force $cases
    lassign [run $python $writer $cases] code output
    set missing {}
    foreach name {
        nmos_ptap_ring nmos_ptap_tap_gap nmos_ptap_met1_gap nmos_ptap_met1_off_tap
        nmos_ptap_gap_zero nmos_ptap_gap_one_dbu nmos_no_ring nmos_ntap_ring nmos_nsdm_ring_no_well
        pmos_ntap_ring pmos_ptap_ring nmos_ringed_pmos_bare nmos_bare_pmos_ringed
        no_transistor two_tops truncated garbled
        bank_pass_hier bank_pass_top bank_left_missing bank_right_missing bank_both_missing bank_middle_dummy bank_end_untied
        bank_rows_touch bank_rows_overlap bank_no_cell bank_no_unit
        marker_pass_top marker_pass_hier marker_none marker_two marker_outside marker_out_one_dbu
        marker_trace_end marker_gap_one_dbu marker_narrow marker_no_spiral block_all
    } {
        if {![file exists [file join $cases $name.gds]]} {
            lappend missing $name
        }
    }
    list $code $missing
} -result {0 {}}

# NMOS in a p-tap ring
test structure-nmos-ring {an NMOS in a closed p-tap ring tied on met1 passes} -body {
    check_case nmos_ptap_ring --check rings
} -match glob -result {exit 0*p-tap ring (0.000, 0.000)-(6.000, 5.000) um, 1 NMOS gate inside, 1 of them inside its met1 loop*structure: PASS}

test structure-nmos-tap-gap {a gap in the tap opens the ring} -body {
    check_case nmos_ptap_tap_gap --check rings
} -match glob -result {exit 1*problem: NMOS gate at (3.000, 2.500) um has no closed p-tap ring*structure: FAIL (1 problems)}

test structure-nmos-met1-gap {a gap only in the met1 leaves the ring untied} -body {
    check_case nmos_ptap_met1_gap --check rings
} -match glob -result {exit 1*problem: NMOS gate at (3.000, 2.500) um has no closed met1 loop on its p-tap ring*structure: FAIL (1 problems)}

test structure-nmos-met1-off-tap {a closed met1 loop that misses the tap does not tie it} -body {
    check_case nmos_ptap_met1_off_tap --check rings
} -match glob -result {exit 1*problem: NMOS gate at (3.000, 2.500) um has no closed met1 loop on its p-tap ring*structure: FAIL (1 problems)}

test structure-nmos-no-ring {an NMOS without a ring fails} -body {
    check_case nmos_no_ring --check rings
} -match glob -result {exit 1*problem: NMOS gate at (3.000, 2.500) um has no closed p-tap ring*structure: FAIL (1 problems)}

# Gap at the limit
test structure-gap-zero {two tap pieces that touch close the ring} -body {
    check_case nmos_ptap_gap_zero --check rings
} -match glob -result {exit 0*1 closed p-tap ring, 0 p-tap shapes without a hole*structure: PASS}

test structure-gap-one-dbu {a gap of one database unit opens the ring} -body {
    check_case nmos_ptap_gap_one_dbu --check rings
} -match glob -result {exit 1*0 closed p-tap rings, 1 p-tap shape without a hole*problem: NMOS gate at (3.000, 2.500) um has no closed p-tap ring*structure: FAIL (1 problems)}

# Ring of the wrong type
test structure-nmos-ntap-ring {an NMOS inside only an n-tap ring fails} -body {
    check_case nmos_ntap_ring --check rings
} -match glob -result {exit 1*problem: NMOS gate at (3.000, 2.500) um has no closed p-tap ring, only an n-tap ring encloses it*structure: FAIL (1 problems)}

test structure-nmos-nsdm-ring {an nsdm tap ring outside any well is no p-tap ring} -body {
    check_case nmos_nsdm_ring_no_well --check rings
} -match glob -result {exit 1*0 closed p-tap rings, 0 p-tap shapes without a hole*problem: NMOS gate at (3.000, 2.500) um has no closed p-tap ring*structure: FAIL (1 problems)}

test structure-pmos-ring {a PMOS in a closed n-tap ring tied on met1 passes} -body {
    check_case pmos_ntap_ring --check rings
} -match glob -result {exit 0*n-tap ring (0.000, 0.000)-(6.000, 5.000) um, 1 PMOS gate inside, 1 of them inside its met1 loop*structure: PASS}

test structure-pmos-ptap-ring {a PMOS inside only a p-tap ring fails} -body {
    check_case pmos_ptap_ring --check rings
} -match glob -result {exit 1*problem: PMOS gate at (3.000, 2.500) um has no closed n-tap ring, only a p-tap ring encloses it*structure: FAIL (1 problems)}

# One device bare, in both orders
test structure-pmos-bare {a ringed NMOS and a bare PMOS fail on the PMOS} -body {
    check_case nmos_ringed_pmos_bare --check rings
} -match glob -result {exit 1*1 NMOS gate inside, 1 of them inside its met1 loop*problem: PMOS gate at (13.000, 2.500) um has no closed n-tap ring*structure: guard rings, 1 problem*structure: FAIL (1 problems)}

test structure-nmos-bare {a bare NMOS and a ringed PMOS fail on the NMOS} -body {
    check_case nmos_bare_pmos_ringed --check rings
} -match glob -result {exit 1*1 PMOS gate inside, 1 of them inside its met1 loop*problem: NMOS gate at (3.000, 2.500) um has no closed p-tap ring*structure: guard rings, 1 problem*structure: FAIL (1 problems)}

# Nothing to judge
test structure-no-transistor {a layout without a MOS gate fails} -body {
    check_case no_transistor --check rings
} -match glob -result {exit 1*problem: no MOS gate in cell no_transistor*structure: FAIL (1 problems)}

# Top cell choice
test structure-two-tops {two top cells without --top cannot run} -body {
    check_case two_tops --check rings
} -match glob -result {exit 2*2 top cells (two_tops two_tops_other), choose one with --top*structure: FAIL (cannot run)}

test structure-top-chosen {--top picks the ringed cell} -body {
    check_case two_tops --check rings --top two_tops
} -match glob -result {exit 0*top cell two_tops,*structure: PASS}

test structure-top-unknown {--top naming no cell cannot run} -body {
    check_case two_tops --check rings --top nocell
} -match glob -result {exit 2*no cell named nocell*structure: FAIL (cannot run)}

# Missing or garbled input
test structure-missing {a missing GDS cannot run} -body {
    check_case missing --check rings
} -match glob -result {exit 2*GDS not found:*structure: FAIL (cannot run)}

test structure-garbled {a text file named .gds cannot run} -body {
    check_case garbled --check rings
} -match glob -result {exit 2*not a GDS stream:*structure: FAIL (cannot run)}

test structure-truncated {a GDS cut off partway cannot run} -body {
    check_case truncated --check rings
} -match glob -result {exit 2*cannot read*Unexpected end-of-file*structure: FAIL (cannot run)}

# Choice of checks
test structure-all-checks {with no --check all three checks run on a whole block} -body {
    check_case block_all
} -match glob -result {exit 0*guard rings, 0 problems*bank dummies, 0 problems*spiral marker, 0 problems*structure: PASS}

test structure-all-checks-core {with no --check a core without bank or spiral cannot run} -body {
    check_case nmos_ptap_ring
} -match glob -result {exit 2*guard rings, 0 problems*no cell lo4band_bank in or under top cell nmos_ptap_ring*bank dummies, cannot run*no cell lo4band_spiral in or under top cell nmos_ptap_ring*spiral marker, cannot run*structure: FAIL (cannot run)}

test structure-chosen-checks {repeated --check runs only the named checks} -body {
    set result [check_case block_all --check marker --check dummies]
    list [regexp {^exit 0\n} $result] [regexp {checking guard rings} $result] [regexp {checking bank dummies} $result] \
        [regexp {checking spiral marker} $result] [regexp {structure: PASS$} $result]
} -result {1 0 1 1 1}

test structure-unknown-check {an unknown check name cannot run} -body {
    check_case nmos_ptap_ring --check nocheck
} -match glob -result {exit 2*cannot run: unknown check nocheck, choose from rings, dummies, marker*structure: FAIL (cannot run)}

# Bank dummies that pass
test structure-bank-hier {each of two placed banks of three rows with dummies at both row ends passes} -body {
    check_case bank_pass_hier --check dummies
} -match glob -result {exit 0*2 bank placements*lo4band_bank at (10.000, 20.000) um, 14 MIM units in 3 rows*row at y 20.000 to 22.000 um, 4 units, 2 dummies*row at y 24.000 to 26.000 um, 4 units, 2 dummies*row at y 28.000 to 30.500 um, 6 units, 2 dummies*lo4band_bank at (10.000, 40.000) um, 14 MIM units in 3 rows*structure: PASS}

test structure-bank-top {a top cell lo4band_bank of three rows, the tallest at the bottom, passes} -body {
    check_case bank_pass_top --check dummies
} -match glob -result {exit 0*top cell lo4band_bank, 12 MIM units in 3 rows*row at y 0.000 to 2.500 um, 4 units, 2 dummies*row at y 4.000 to 6.000 um, 4 units, 2 dummies*row at y 8.000 to 10.000 um, 4 units, 2 dummies*structure: PASS}

# Missing dummies
test structure-bank-left {a row without a dummy at its left end fails} -body {
    check_case bank_left_missing --check dummies
} -match glob -result {exit 1*problem: row at y 20.000 to 22.000 um of lo4band_bank at (10.000, 20.000) um has no dummy at its left end, the unit at (11.000, 21.000) um has its plates on two nets*structure: FAIL (1 problems)}

test structure-bank-right {a row without a dummy at its right end fails} -body {
    check_case bank_right_missing --check dummies
} -match glob -result {exit 1*problem: row at y 28.000 to 30.500 um of lo4band_bank at (10.000, 20.000) um has no dummy at its right end, the unit at (25.250, 29.250) um has its plates on two nets*structure: FAIL (1 problems)}

test structure-bank-both {a row without either dummy fails at both ends} -body {
    check_case bank_both_missing --check dummies
} -match glob -result {exit 1*row at y 24.000 to 26.000 um, 4 units, 0 dummies*problem: row at y 24.000 to 26.000 um of lo4band_bank at (10.000, 20.000) um has no dummy at its left end, the unit at (11.000, 25.000) um*problem: row at y 24.000 to 26.000 um of lo4band_bank at (10.000, 20.000) um has no dummy at its right end, the unit at (25.000, 25.000) um*structure: FAIL (2 problems)}

test structure-bank-middle {a dummy next to the end does not stand for the end} -body {
    check_case bank_middle_dummy --check dummies
} -match glob -result {exit 1*row at y 20.000 to 22.000 um, 4 units, 2 dummies*problem: row at y 20.000 to 22.000 um of lo4band_bank at (10.000, 20.000) um has no dummy at its left end*structure: FAIL (1 problems)}

test structure-bank-untied {an end unit without the via3 that ties its plates is no dummy} -body {
    check_case bank_end_untied --check dummies
} -match glob -result {exit 1*problem: row at y 28.000 to 30.500 um of lo4band_bank at (10.000, 20.000) um has no dummy at its right end, the unit at (25.250, 29.250) um has its plates on two nets*structure: FAIL (1 problems)}

# Rows at the overlap limit
test structure-bank-rows-touch {rows that only meet in y are judged apart} -body {
    check_case bank_rows_touch --check dummies
} -match glob -result {exit 1*6 MIM units in 2 rows*problem: row at y 2.000 to 4.000 um of lo4band_bank at (0.000, 0.000) um has no dummy at its left end*structure: FAIL (1 problems)}

test structure-bank-rows-overlap {rows that overlap by one database unit form one row} -body {
    check_case bank_rows_overlap --check dummies
} -match glob -result {exit 0*6 MIM units in 1 row*row at y 0.000 to 3.999 um, 6 units, 3 dummies*structure: PASS}

# Nothing to judge
test structure-bank-no-cell {a layout without lo4band_bank cannot run} -body {
    check_case bank_no_cell --check dummies
} -match glob -result {exit 2*cannot run: no cell lo4band_bank in or under top cell bank_no_cell*structure: FAIL (cannot run)}

test structure-bank-no-unit {a bank without capm over met3 fails} -body {
    check_case bank_no_unit --check dummies
} -match glob -result {exit 1*problem: lo4band_bank at (10.000, 20.000) um has no MIM unit*structure: FAIL (1 problems)}

test structure-bank-missing {a missing GDS cannot run the dummy check} -body {
    check_case missing --check dummies
} -match glob -result {exit 2*GDS not found:*structure: FAIL (cannot run)}

test structure-bank-garbled {a text file named .gds cannot run the dummy check} -body {
    check_case garbled --check dummies
} -match glob -result {exit 2*not a GDS stream:*structure: FAIL (cannot run)}

# Spiral markers that pass
test structure-marker-top {one marker cutting the trace of a top cell lo4band_spiral passes} -body {
    check_case marker_pass_top --check marker
} -match glob -result {exit 0*1 met5 resistor marker in cell lo4band_spiral*marker at (9.000, 18.000)-(10.000, 20.000) um, met5 meets the left and right sides*structure: PASS}

test structure-marker-hier {one marker between two trace pieces of a placed spiral passes} -body {
    check_case marker_pass_hier --check marker
} -match glob -result {exit 0*lo4band_spiral at (30.000, 40.000) um, outline (30.000, 40.000)-(50.000, 60.000) um*marker at (39.000, 58.000)-(40.000, 60.000) um, met5 meets the left and right sides*structure: PASS}

# Marker count
test structure-marker-none {a spiral without a marker fails} -body {
    check_case marker_none --check marker
} -match glob -result {exit 1*problem: no met5 resistor marker (GDS 72/13) in cell lo4band_spiral, the spiral needs one*structure: FAIL (1 problems)}

test structure-marker-two {two markers fail, naming both} -body {
    check_case marker_two --check marker
} -match glob -result {exit 1*problem: 2 met5 resistor markers where the spiral needs one, at (18.000, 9.000)-(20.000, 10.000) and (9.000, 18.000)-(10.000, 20.000) um*structure: FAIL (1 problems)}

# Marker placement
test structure-marker-outside {a marker on a lead outside the spiral fails} -body {
    check_case marker_outside --check marker
} -match glob -result {exit 1*problem: the marker at (34.000, 0.000)-(35.000, 2.000) um lies outside every lo4band_spiral outline*structure: FAIL (1 problems)}

test structure-marker-out-one-dbu {a marker reaching one database unit past the spiral outline fails} -body {
    check_case marker_out_one_dbu --check marker
} -match glob -result {exit 1*problem: the marker at (9.000, 18.000)-(10.000, 20.001) um lies outside every lo4band_spiral outline*structure: FAIL (1 problems)}

# Marker that cuts no trace
test structure-marker-trace-end {a marker at the end of a trace fails} -body {
    check_case marker_trace_end --check marker
} -match glob -result {exit 1*problem: the marker at (3.000, 0.000)-(4.000, 2.000) um cuts no met5 trace, met5 meets the right side only*structure: FAIL (1 problems)}

test structure-marker-gap-one-dbu {a trace piece one database unit short of the marker does not meet it} -body {
    check_case marker_gap_one_dbu --check marker
} -match glob -result {exit 1*problem: the marker at (9.000, 18.000)-(10.000, 20.000) um cuts no met5 trace, met5 meets the left side only*structure: FAIL (1 problems)}

test structure-marker-narrow {a marker narrower than the trace leaves met5 around it} -body {
    check_case marker_narrow --check marker
} -match glob -result {exit 1*problem: the marker at (9.000, 18.500)-(10.000, 19.500) um cuts no met5 trace, met5 joins its left and right sides around it*structure: FAIL (1 problems)}

# Nothing to judge
test structure-marker-no-spiral {a layout without lo4band_spiral cannot run} -body {
    check_case marker_no_spiral --check marker
} -match glob -result {exit 2*cannot run: no cell lo4band_spiral in or under top cell marker_no_spiral*structure: FAIL (cannot run)}

test structure-marker-missing {a missing GDS cannot run the marker check} -body {
    check_case missing --check marker
} -match glob -result {exit 2*GDS not found:*structure: FAIL (cannot run)}

test structure-marker-garbled {a text file named .gds cannot run the marker check} -body {
    check_case garbled --check marker
} -match glob -result {exit 2*not a GDS stream:*structure: FAIL (cannot run)}

test structure-no-argument {a call without a GDS cannot run} -body {
    puts "structure.test: checking a call without arguments"
    lindex [run $python $check] 0
} -result 2

cleanupTests
