# DECOR test runner
#
# Runs every tests/*.test file, or those named on the command line, in its own tclsh, reads tcltest's totals and
# the names of failed cases, and ends with one line "N passed, N failed".
# A failed case listed in tests/known_misses.txt is counted and printed but
# does not fail the run. A file that crashes or prints no totals fails.

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
cd $root

# Read the known misses
proc read_misses {path} {
    set misses [dict create]
    if {![file exists $path]} {
        return $misses
    }
    set handle [open $path]
    set number 0
    foreach line [split [read $handle] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> name reason]} {
            puts "all.tcl: known_misses.txt line $number has no reason: $line"
            exit 1
        }
        dict set misses $name $reason
    }
    close $handle
    return $misses
}

# Run one test file
#
# Returns a dict of passed, failed (names) and a problem line when the file
# did not run to its totals.
proc run_file {path} {
    set status [catch {exec [info nameofexecutable] $path 2>@1} output]
    puts $output
    set result [dict create passed 0 failed {} problem ""]
    # Collect failed names once each, since tcltest names a failure on two lines
    foreach {- name} [regexp -all -inline -line {^==== (\S+) .*FAILED$} $output] {
        if {$name ni [dict get $result failed]} {
            dict lappend result failed $name
        }
    }
    if {![regexp -line {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total passed skipped count]} {
        dict set result problem "[file tail $path] printed no totals (exit status [expr {$status ? "non-zero" : "0"}])"
        return $result
    }
    dict set result passed $passed
    if {$skipped > 0} {
        dict set result problem "[file tail $path] skipped $skipped cases, and nothing may be skipped"
    }
    if {$count != [llength [dict get $result failed]]} {
        dict set result problem "[file tail $path] reports $count failed but names [llength [dict get $result failed]]"
    }
    return $result
}

# Take the named test files, or all of them
set misses [read_misses [file join $here known_misses.txt]]
if {[llength $argv]} {
    set files {}
    foreach name $argv {
        set path [file join $here $name]
        if {![file isfile $path] || [file extension $path] ne ".test"} {
            puts "all.tcl: no test file $name in $here"
            puts "0 passed, 1 failed"
            exit 1
        }
        lappend files $path
    }
} else {
    set files [lsort [glob -nocomplain -directory $here *.test]]
}
if {![llength $files]} {
    puts "all.tcl: no test files in $here"
    puts "0 passed, 1 failed"
    exit 1
}

# Run every file
set passed 0
set failed 0
set blocking {}
set listed {}
foreach path $files {
    puts "all.tcl: running [file tail $path]"
    set result [run_file $path]
    incr passed [dict get $result passed]
    foreach name [dict get $result failed] {
        incr failed
        if {[dict exists $misses $name]} {
            lappend listed "$name ([dict get $misses $name])"
        } else {
            lappend blocking $name
        }
    }
    if {[dict get $result problem] ne ""} {
        incr failed
        lappend blocking [dict get $result problem]
    }
}

# Report
foreach line $listed {
    puts "all.tcl: known miss $line"
}
foreach line $blocking {
    puts "all.tcl: FAILED $line"
}
puts "$passed passed, $failed failed"
exit [expr {[llength $blocking] ? 1 : 0}]
