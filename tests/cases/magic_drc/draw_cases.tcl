# Case cells for the magic_drc check

# Run it as
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#       tests/cases/magic_drc/draw_cases.tcl
# It writes one GDS per case into $MAGIC_DRC_CASES (default
# build/tests/magic_drc), plus a text file named garbled.gds and a GDS cut
# short, truncated.gds. It removes any missing.gds.
#
#   case                  top cell          expected
#   varactor_row.gds      varactor_row      pass, 3 gates
#   uncontacted_tap.gds   uncontacted_tap   fail on the tap, which Magic's rules do not flag
#   met1_width.gds        met1_width        fail, met1.1
#   thick_oxide.gds       thick_oxide       fail, licon.16 box on a thick-oxide varactor
#   clean_tap.gds         clean_tap         pass, no varactor
#   varactor_pair.gds     varactor_pair     pass, 6 gates in two placed cells
#   empty_cell.gds        empty_cell        fail, no shapes
#   varactor_1000.gds     varactor_1000     pass, 1000 gates

set root [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]]
source [file join $root layout draw.tcl]
set out [file join $root build tests magic_drc]
if {[info exists env(MAGIC_DRC_CASES)]} {set out $env(MAGIC_DRC_CASES)}
file mkdir $out

# Remove the cases of an earlier run, so that a failed drawing leaves none
foreach name {varactor_row uncontacted_tap met1_width thick_oxide clean_tap varactor_pair
              empty_cell varactor_1000 garbled truncated missing} {
    file delete -force [file join $out $name.gds]
}

drc off
units internal
snap internal

# Start a fresh cell
proc start {name} {
    load $name -force
    select top cell
    erase *
}

# Write the edit cell and what it places
proc write {name} {
    global out
    gds write [file join $out $name.gds]
    puts "draw_cases: wrote $name.gds"
}

# Draw three varactor gates in their n-well
#
# The gates are cap_var_lvt at w 4.95 and l 0.18, as in the kit's own
# three-finger varactor.
proc varactor_row {} {
    draw::varactor_row 2.0 2.0 4.95 0.18 3
    draw::rect nwell 0.8 0.4 6.2 8.6
}

# Draw a thick-oxide varactor gate at x y
#
# The gate is 0.5 um long across a 1.5 um mv n-tap stripe, with a contacted
# column on each side, in an n-well of its own.
proc thick_oxide_gate {x y} {
    draw::rect nwell [expr {$x - 1.0}] [expr {$y - 1.2}] [expr {$x + 3.0}] [expr {$y + 3.0}]
    draw::rect mvnsd $x $y [expr {$x + 2.0}] [expr {$y + 1.5}]
    draw::rect poly [expr {$x + 0.75}] [expr {$y - 0.5}] [expr {$x + 1.25}] [expr {$y + 2.0}]
    foreach cx [list [expr {$x + 0.285}] [expr {$x + 1.715}]] {
        draw::rect mvnsc [expr {$cx - 0.085}] [expr {$y + 0.3}] [expr {$cx + 0.085}] [expr {$y + 1.2}]
        draw::rect locali [expr {$cx - 0.085}] [expr {$y + 0.22}] [expr {$cx + 0.085}] [expr {$y + 1.28}]
    }
}

# Draw the varactors alone
start varactor_row
varactor_row
write varactor_row

# Add an n-tap island with no contact, well inside the n-well
start uncontacted_tap
varactor_row
draw::rect nwell 6.2 0.4 8.4 8.6
draw::rect nsd 7.0 4.0 7.5 4.5
write uncontacted_tap

# Add a met1 strip one grid step narrower than the 0.14 um minimum
start met1_width
varactor_row
draw::rect metal1 8.0 2.0 8.135 4.0
write met1_width

# Add a thick-oxide varactor, which the same rule flags
start thick_oxide
varactor_row
thick_oxide_gate 12.0 3.0
write thick_oxide

# Draw a contacted n-tap and a met1 strip of exactly the minimum width
start clean_tap
draw::rect nwell 0.0 0.0 3.0 2.0
draw::tap_strip nsd nsc 0.5 2.5 0.7 1.2
draw::rect metal1 4.0 0.0 4.14 2.0
write clean_tap

# Place the row twice, the second mirrored
#
# The placement is in internal units of 5 nm, so the second copy starts
# 9 um to the right.
start varactor_unit
varactor_row
start varactor_pair
getcell varactor_unit child 0 0 parent 0 0
getcell varactor_unit child 0 0 parent 1800 0
sideways
write varactor_pair

# Leave a cell empty
start empty_cell
write empty_cell

# Draw an array of 1000 gates, 50 rows of 20 in 5 columns
start varactor_1000
draw::varactor_array 0.0 0.0 4.95 0.18 20 50 5
write varactor_1000

# Write a text file under a GDS name
set handle [open [file join $out garbled.gds] w]
puts $handle "This text file stands in for a GDS stream."
close $handle
puts "draw_cases: wrote garbled.gds"

# Cut a good stream in half
set handle [open [file join $out varactor_row.gds] rb]
set data [read $handle]
close $handle
set handle [open [file join $out truncated.gds] wb]
puts -nonewline $handle [string range $data 0 [expr {[string length $data] / 2 - 1}]]
close $handle
puts "draw_cases: wrote truncated.gds"

quit -noprompt
