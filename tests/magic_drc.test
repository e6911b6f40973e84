# Magic DRC stand-in tests

package require tcltest 2
namespace import ::tcltest::*
configure -verbose {body pass error} {*}$argv

# Find the project, the check and the cases
set root [file dirname [file dirname [file normalize [info script]]]]
set wrapper [file join $root checks magic_drc.sh]
set script [file join $root checks magic_drc.tcl]
set case_script [file join $root tests cases magic_drc draw_cases.tcl]
set rundir [file join $root build tests magic_drc]
set rcfile ""
if {[info exists ::env(PDK_ROOT)]} {
    set rcfile [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
}

# Load the check's procedures without running it
source $script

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

# Run a command with some environment variables set or removed
#
# An empty value removes the variable. Each variable is put back on its own,
# because unsetting the whole env array cuts its tie to the environment.
proc with_env {settings args} {
    set saved [dict create]
    dict for {name value} $settings {
        if {[info exists ::env($name)]} {
            dict set saved $name $::env($name)
        }
        if {$value eq ""} {
            unset -nocomplain ::env($name)
        } else {
            set ::env($name) $value
        }
    }
    try {
        return [run {*}$args]
    } finally {
        dict for {name value} $settings {
            if {[dict exists $saved $name]} {
                set ::env($name) [dict get $saved $name]
            } else {
                unset -nocomplain ::env($name)
            }
        }
    }
}

# Run the wrapper on a case
#
# Extra arguments are environment settings for this run only. Returns the
# exit code and the output.
proc check_case {gds cell args} {
    puts "magic_drc.test: checking $cell in [file tail $gds]"
    with_env $args sh $::wrapper $gds $cell < /dev/null
}

# Find a line of the output
proc has_line {output line} {
    expr {$line in [split $output \n]}
}

# Return the last line of the output
proc last_line {output} {
    lindex [split [string trimright $output \n] \n] end
}

# Build a tile index for the box tests
proc index {args} {
    magic_drc::index_tiles $args
}

cd $root
puts "magic_drc.test: drawing the cases and checking them with checks/magic_drc.sh"

# Setup
test magic_drc-tools {magic, timeout and the sky130A start-up file are there} -body {
    list [expr {[auto_execok magic] ne ""}] [expr {[auto_execok timeout] ne ""}] [file readable $rcfile]
} -result {1 1 1}

test magic_drc-cases {the case script draws every case} -body {
    file mkdir $rundir
    lassign [run magic -dnull -noconsole -rcfile $rcfile $case_script < /dev/null] status output
    puts [join [regexp -all -inline -line {^draw_cases:.*$} $output] \n]
    set missing {}
    foreach name {varactor_row uncontacted_tap met1_width thick_oxide clean_tap varactor_pair
                  empty_cell varactor_1000 garbled truncated} {
        if {![file isfile [file join $rundir $name.gds]]} {
            lappend missing $name
        }
    }
    list $status $missing [file exists [file join $rundir missing.gds]]
} -result {0 {} 0}

# Cells that pass
test magic_drc-varactor-row {three varactor gates pass with three accepted boxes} -body {
    lassign [check_case [file join $rundir varactor_row.gds] varactor_row] code output
    list $code [has_line $output "magic_drc: accepted 3 licon.16 boxes on 3 varactor gates"] [last_line $output]
} -result {0 1 {magic_drc: PASS}}

test magic_drc-clean-tap {a clean cell with no varactor passes with none accepted} -body {
    lassign [check_case [file join $rundir clean_tap.gds] clean_tap] code output
    list $code [has_line $output "magic_drc: accepted 0 licon.16 boxes on 0 varactor gates"] \
        [has_line $output "magic_drc: drc(full) counts 0 errors and lists 0 boxes"] [last_line $output]
} -result {0 1 1 {magic_drc: PASS}}

test magic_drc-placed-cells {varactors in two placed cells, one mirrored, pass once flattened} -body {
    lassign [check_case [file join $rundir varactor_pair.gds] varactor_pair] code output
    list $code [has_line $output "magic_drc: accepted 6 licon.16 boxes on 6 varactor gates"] [last_line $output]
} -result {0 1 {magic_drc: PASS}}

test magic_drc-thousand-gates {an array of 1000 varactor gates passes} -body {
    lassign [check_case [file join $rundir varactor_1000.gds] varactor_1000] code output
    list $code [has_line $output "magic_drc: accepted 1000 licon.16 boxes on 1000 varactor gates"] [last_line $output]
} -result {0 1 {magic_drc: PASS}}

# Cells that fail
test magic_drc-uncontacted-tap {an n-tap island with no contact fails on that tap} -body {
    lassign [check_case [file join $rundir uncontacted_tap.gds] uncontacted_tap] code output
    list $code [has_line $output "magic_drc: licon.16 box off a varactor at 7.000 4.000 7.500 4.500 um"] \
        [last_line $output]
} -result {1 1 {magic_drc: FAIL (1 licon.16 box off a varactor)}}

test magic_drc-thick-oxide {a thick-oxide varactor gate, flagged by the same rule, fails} -body {
    lassign [check_case [file join $rundir thick_oxide.gds] thick_oxide] code output
    list $code [has_line $output "magic_drc: accepted 3 licon.16 boxes on 3 varactor gates"] \
        [has_line $output "magic_drc: licon.16 box off a varactor at 12.750 3.000 13.250 4.500 um"] \
        [last_line $output]
} -result {1 1 1 {magic_drc: FAIL (1 licon.16 box off a varactor)}}

test magic_drc-met1-width {a met1 strip 0.135 um wide beside the varactors fails} -body {
    lassign [check_case [file join $rundir met1_width.gds] met1_width] code output
    list $code [regexp -line {^magic_drc: rule met1\.1: \d+ box} $output] [last_line $output]
} -result {1 1 {magic_drc: FAIL (2 boxes of other rules: met1.1)}}

test magic_drc-empty-cell {a cell with no shapes fails} -body {
    lassign [check_case [file join $rundir empty_cell.gds] empty_cell] code output
    list $code [last_line $output]
} -result {1 {magic_drc: FAIL (cell empty_cell holds no shapes)}}

# Inputs that fail
test magic_drc-missing-gds {a missing GDS fails} -body {
    set gds [file join $rundir missing.gds]
    lassign [check_case $gds varactor_row] code output
    list $code [expr {[last_line $output] eq "magic_drc: FAIL (no GDS at $gds)"}]
} -result {1 1}

test magic_drc-garbled-gds {a text file named .gds fails} -body {
    lassign [check_case [file join $rundir garbled.gds] varactor_row] code output
    list $code [regexp {^magic_drc: FAIL \(cannot read GDS .*garbled\.gds: not a GDS stream} [last_line $output]]
} -result {1 1}

test magic_drc-truncated-gds {a GDS cut in half fails} -body {
    lassign [check_case [file join $rundir truncated.gds] varactor_row] code output
    list $code [regexp {^magic_drc: FAIL \(cannot read GDS .*truncated\.gds: cut short} [last_line $output]]
} -result {1 1}

test magic_drc-missing-cell {a cell that is not in the GDS fails} -body {
    set gds [file join $rundir varactor_row.gds]
    lassign [check_case $gds varactor_column] code output
    list $code [expr {[last_line $output] eq "magic_drc: FAIL (cell varactor_column is not in $gds)"}]
} -result {1 1}

# Runs with no verdict
test magic_drc-no-arguments {the wrapper without its two arguments gives no verdict} -body {
    lassign [run sh $wrapper [file join $rundir varactor_row.gds] < /dev/null] code output
    list $code [last_line $output]
} -result {2 {magic_drc.sh: usage: checks/magic_drc.sh GDS CELL}}

test magic_drc-no-magic {with magic off PATH there is no verdict} -body {
    set path {}
    foreach folder [split $::env(PATH) :] {
        if {![file executable [file join $folder magic]]} {
            lappend path $folder
        }
    }
    lassign [check_case [file join $rundir varactor_row.gds] varactor_row PATH [join $path :]] code output
    list $code [last_line $output]
} -result {2 {magic_drc.sh: no verdict, magic is not on PATH}}

test magic_drc-no-kit {a PDK_ROOT without sky130A gives no verdict} -body {
    set kit [file join $rundir nokit]
    lassign [check_case [file join $rundir varactor_row.gds] varactor_row PDK_ROOT $kit] code output
    list $code [expr {[last_line $output] eq "magic_drc.sh: no verdict, no Magic start-up file at $kit/sky130A/libs.tech/magic/sky130A.magicrc"}]
} -result {2 1}

test magic_drc-time-out {a run past its time-out gives no verdict} -body {
    lassign [check_case [file join $rundir varactor_1000.gds] varactor_1000 DRC_TIMEOUT 1] code output
    list $code [last_line $output]
} -result {2 {magic_drc.sh: no verdict, Magic timed out after 1 s}}

# The script run directly
test magic_drc-verdict-file {the script writes its verdict line to DRC_VERDICT} -body {
    set verdict [file join $rundir verdict.txt]
    set handle [open $verdict w]
    puts $handle "magic_drc: PASS"
    close $handle
    set settings [list DRC_GDS [file join $rundir met1_width.gds] DRC_CELL met1_width DRC_VERDICT $verdict]
    lassign [with_env $settings magic -dnull -noconsole -rcfile $rcfile $script < /dev/null] code output
    set handle [open $verdict]
    set stored [string trimright [read $handle] \n]
    close $handle
    list $code $stored [expr {[lindex [regexp -all -inline -line {^magic_drc:.*$} $output] end] eq $stored}]
} -result {1 {magic_drc: FAIL (2 boxes of other rules: met1.1)} 1}

test magic_drc-no-environment {the script without DRC_GDS fails} -body {
    set settings {DRC_GDS {} DRC_CELL {} DRC_VERDICT {}}
    lassign [with_env $settings magic -dnull -noconsole -rcfile $rcfile $script < /dev/null] code output
    list $code [lindex [regexp -all -inline -line {^magic_drc:.*$} $output] end]
} -result {1 {magic_drc: FAIL (check stopped: DRC_GDS is not set)}}

# Box coverage, in internal units
test magic_drc-box-on-tile {a box equal to a varactor tile is covered} -body {
    magic_drc::covered {484 400 520 1390} [index {484 400 520 1390}]
} -result {{484 400 520 1390}}

test magic_drc-box-past-tile {a box one unit past the tile's edge is not covered} -body {
    list [magic_drc::covered {484 400 521 1390} [index {484 400 520 1390}]] \
        [magic_drc::covered {484 399 520 1390} [index {484 400 520 1390}]]
} -result {{} {}}

test magic_drc-box-on-two-tiles {a box over two abutting tiles is covered} -body {
    llength [magic_drc::covered {0 0 100 100} [index {0 0 40 100} {40 0 100 100}]]
} -result 2

test magic_drc-box-over-gap {a box over two tiles with a gap of one unit is not covered} -body {
    magic_drc::covered {0 0 100 100} [index {0 0 40 100} {41 0 100 100}]
} -result {}

test magic_drc-box-partly {a box only partly on a tile is not covered} -body {
    magic_drc::covered {360 200 460 500} [index {360 200 400 500}]
} -result {}

test magic_drc-box-empty {a box of no area is not covered} -body {
    magic_drc::covered {500 500 500 600} [index {400 400 600 700}]
} -result {}

test magic_drc-box-across-buckets {a box across bucket edges at negative coordinates is covered} -body {
    llength [magic_drc::covered {-2050 -10 -1950 10} [index {-2100 -50 -1900 50}]]
} -result 1

# GDS records
test magic_drc-gds-names {the record walk names the structures of a placed cell} -body {
    lsort [magic_drc::gds_structures [file join $rundir varactor_pair.gds]]
} -result {varactor_pair varactor_unit}

test magic_drc-gds-trailing {data after the ENDLIB record fails} -body {
    set handle [open [file join $rundir varactor_row.gds] rb]
    set data [read $handle]
    close $handle
    set path [file join $rundir trailing.gds]
    set handle [open $path wb]
    puts -nonewline $handle "$data\x00\x00junk"
    close $handle
    catch {magic_drc::gds_structures $path} message
    set message
} -result {data after the ENDLIB record}

test magic_drc-gds-padded {zero padding after the ENDLIB record reads} -body {
    set handle [open [file join $rundir varactor_row.gds] rb]
    set data [read $handle]
    close $handle
    set path [file join $rundir padded.gds]
    set handle [open $path wb]
    puts -nonewline $handle "$data[string repeat \x00 2048]"
    close $handle
    magic_drc::gds_structures $path
} -result varactor_row

cleanupTests
