# Write the canned ngspice logs of tests/describing.test
#
# Runs the linear copies and one core copy of copies.tcl at tt through
# ::decor::describing::run_copies, then writes each log with one planted
# fault. Run it from the top of the tree after a change to the deck or the
# time grid, with
#   tclsh tests/cases/describing/make_logs.tcl

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname [file dirname $here]]]
lappend auto_path [file join $root lib]
package require decor
source [file join $here copies.tcl]
if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
    set ::env(PDK_ROOT) /opt/pdk
}
set run [file join $root build tests describing_logs]
file delete -force $run

# Run the two decks
::decor::describing::run_copies $run linear tt 27 [linear_copies] 1
set options [core_options {152} {0.1} {2.45e9}]
::decor::describing::run_copies $run core tt 27 [::decor::describing::core_copies $options] 2

proc read_lines {path} {
    return [split [string trimright [::decor::bench::read_text $path] \n] \n]
}

# Write one canned log under a header
proc write_log {name lines} {
    set header "* Canned ngspice output for tests/describing.test, written by tests/cases/describing/make_logs.tcl"
    ::decor::write_file [file join $::here $name] "[join [linsert $lines 0 $header] \n]\n"
    puts "make_logs: wrote $name"
}

# Plant one fault a log
set linear [read_lines [file join $run linear ngspice.log]]
set core [read_lines [file join $run core ngspice.log]]
write_log linear_good.log $linear
write_log core_good.log $core

set index [lsearch -regexp $linear {^DATA 0 1 }]
write_log linear_error.log [linsert $linear $index "Error: no such vector i(vt7)"]
write_log linear_missing.log [lsearch -all -inline -not -regexp $linear {^DATA 1 2 }]
write_log linear_twice.log [linsert $linear $index [lindex $linear $index]]
set words [lindex $linear $index]
write_log linear_garbled.log [lreplace $linear $index $index [lreplace $words 3 3 nan]]
write_log linear_short.log [lreplace $linear $index $index [lrange $words 0 end-1]]
set grid [lsearch -regexp $linear {^GRID }]
set words [lindex $linear $grid]
write_log linear_grid.log [lreplace $linear $grid $grid [lreplace $words 3 3 [expr {[lindex $words 3] - 1}]]]
write_log linear_no_grid.log [lreplace $linear $grid $grid]
write_log core_no_op.log [lsearch -all -inline -not -regexp $core {^OP }]
