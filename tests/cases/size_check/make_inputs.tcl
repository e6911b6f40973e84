# Inputs of the oscillation check
#
# Writes into DIR what decor size vco would write for the check: the xschem
# cells from sizes.tcl, the spiral's ladder model and predicted.tcl.
#
#   tclsh tests/cases/size_check/make_inputs.tcl DIR

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname [file dirname $here]]]
lappend auto_path [file join $root lib]
package require decor

if {[llength $argv] != 1 || [lindex $argv 0] eq ""} {
    puts stderr "usage: tclsh tests/cases/size_check/make_inputs.tcl DIR"
    exit 2
}
set out [file normalize [lindex $argv 0]]

# Read the sizes as set lines
set reader [interp create -safe]
set before [$reader eval {info vars}]
set handle [open [file join $here sizes.tcl]]
$reader eval [read $handle]
close $handle
set sizes [dict create]
foreach name [lsort [$reader eval {info vars}]] {
    if {$name ni $before} {
        dict set sizes $name [$reader eval [list set $name]]
    }
}
interp delete $reader

# Write the cells
puts "make_inputs: cells into [file join $out xschem]"
::decor::xschem::write_cells $sizes [file join $out xschem]

# Write the ladder of the spiral that the sizes give
puts "make_inputs: ladder model"
exec tclsh [file join $root bin decor] spiral -turns [dict get $sizes spiral_turns] \
    -outer [dict get $sizes spiral_outer]u -width [dict get $sizes spiral_width]u \
    -space [dict get $sizes spiral_space]u -strap [dict get $sizes spiral_strap] \
    -name lo4band_spiral_ladder -out [file join $out lo4band_spiral_ladder.spice]

# Copy the predictions
file copy -force [file join $here predicted.tcl] [file join $out predicted.tcl]
puts "make_inputs: wrote $out"
