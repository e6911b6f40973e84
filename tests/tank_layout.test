# Tank cell layout generator tests

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases tank_layout]
set rundir [file join $root build tests tank_layout]
set rcfile [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
set good [file join $cases sizes.tcl]

# Run one tank layout script on a sizes file
#
# Returns the exit status, whether a GDS was written, and the script's own
# lines. part is varactor or bank, whose scripts read PART_SIZES and PART_OUT.
proc draw_part {part sizes} {
    set out [file join $::rundir $part [file rootname [file tail $sizes]]]
    file delete -force $out
    file mkdir $out
    set prefix [string toupper $part]
    set ::env(${prefix}_SIZES) $sizes
    set ::env(${prefix}_OUT) $out
    puts "tank_layout.test: drawing lo4band_$part from [file tail $sizes]"
    set status [catch {exec magic -dnull -noconsole -rcfile $::rcfile layout/$part.tcl < /dev/null 2>@1} output]
    unset ::env(${prefix}_SIZES) ::env(${prefix}_OUT)
    set lines [join [regexp -all -inline -line "^$part\\.tcl:.*\$" $output] \n]
    return [list $status [file exists [file join $out lo4band_$part.gds]] $lines]
}

# Write the good sizes with lines changed
#
# Takes pairs of a line pattern and its replacement.
proc sizes_with {name args} {
    set handle [open $::good]
    set text [read $handle]
    close $handle
    foreach {pattern replacement} $args {
        if {![regsub -line $pattern $text $replacement text]} {
            error "sizes_with: no line matches $pattern"
        }
    }
    file mkdir $::rundir
    set path [file join $::rundir $name.tcl]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# Read one key of the good sizes
proc size {key} {
    set reader [interp create -safe]
    set handle [open $::good]
    $reader eval [read $handle]
    close $handle
    set value [$reader eval [list set $key]]
    interp delete $reader
    return $value
}

# List the DRC rules that a script reported
proc rules {lines} {
    lsort -unique [regexp -all -inline -line {\(\S+\)(?= at )} $lines]
}

cd $root

# Varactor gates expected in the varactor cell
set varactor_gates [expr {2 * [size varactor_units] * [size varactor_vm]}]

test varactor-good {the sizes draw the varactor pair with no Magic error but licon.16 on each varactor gate} -body {
    lassign [draw_part varactor $good] status written lines
    list $status $written [regexp "Magic DRC errors $varactor_gates\$" [lindex [regexp -all -inline -line {^.*Magic DRC errors.*$} $lines] 0]] [rules $lines]
} -result {0 1 1 (licon.16)}

test bank-good {the sizes draw the bank with no Magic error} -body {
    lassign [draw_part bank $good] status written lines
    list $status $written [regexp {Magic DRC errors 0$} [lindex [regexp -all -inline -line {^.*Magic DRC errors.*$} $lines] 0]] [rules $lines]
} -result {0 1 1 {}}

test varactor-missing-file {a missing sizes file fails} -body {
    lassign [draw_part varactor [file join $cases no_such_file.tcl]] status written lines
    list $status $written [regexp {cannot read sizes} $lines]
} -result {1 0 1}

test bank-missing-file {a missing sizes file fails} -body {
    lassign [draw_part bank [file join $cases no_such_file.tcl]] status written lines
    list $status $written [regexp {cannot read sizes} $lines]
} -result {1 0 1}

test varactor-missing-key {a sizes file without a key fails, naming it} -body {
    lassign [draw_part varactor [sizes_with no_vm {^set varactor_vm .*$} {}]] status written lines
    list $status $written [regexp {has no varactor_vm} $lines]
} -result {1 0 1}

test bank-missing-key {a sizes file without a branch key fails, naming it} -body {
    lassign [draw_part bank [sizes_with no_mim_w {^set bank3_mim_w .*$} {}]] status written lines
    list $status $written [regexp {has no bank3_mim_w} $lines]
} -result {1 0 1}

test bank-garbled {a garbled sizes file fails} -body {
    lassign [draw_part bank [sizes_with bank_garbled {^set bank2_mim_units .*$} {set bank2_mim_units [}]] status written lines
    list $status $written [regexp {cannot read sizes} $lines]
} -result {1 0 1}

test bank-malformed-length {a length that is no number fails, naming it} -body {
    lassign [draw_part bank [sizes_with bad_length {^set bank2_mim_l .*$} {set bank2_mim_l 18.44um}]] status written lines
    list $status $written [regexp {bank2_mim_l must be a finite length in um above 0, not '18.44um'} $lines]
} -result {1 0 1}

test bank-zero-length {a length of zero fails} -body {
    lassign [draw_part bank [sizes_with zero_length {^set logic_l .*$} {set logic_l 0}]] status written lines
    list $status $written [regexp {logic_l must be a finite length in um above 0, not '0'} $lines]
} -result {1 0 1}

test bank-infinite-length {an infinite length fails} -body {
    lassign [draw_part bank [sizes_with infinite_length {^set bias_resistor_l .*$} {set bias_resistor_l Inf}]] status written lines
    list $status $written [regexp {bias_resistor_l must be a finite length in um above 0, not 'Inf'} $lines]
} -result {1 0 1}

test varactor-garbled {a garbled sizes file fails} -body {
    lassign [draw_part varactor [sizes_with garbled {^set varactor_units .*$} {set varactor_units [}]] status written lines
    list $status $written [regexp {cannot read sizes} $lines]
} -result {1 0 1}

test varactor-zero-units {no varactor unit, just under the least, fails} -body {
    lassign [draw_part varactor [sizes_with zero_units {^set varactor_units .*$} {set varactor_units 0}]] status written lines
    list $status $written [regexp {varactor_units must be a whole number of at least 1} $lines]
} -result {1 0 1}

test varactor-one-unit {one varactor unit, the least, draws} -body {
    lassign [draw_part varactor [sizes_with one_unit {^set varactor_units .*$} {set varactor_units 1}]] status written lines
    list $status $written [rules $lines]
} -result {0 1 (licon.16)}

test varactor-missing-resistor {a sizes file without the gate resistor's units fails, naming the key} -body {
    lassign [draw_part varactor [sizes_with no_gate_units {^set gate_resistor_units .*$} {}]] status written lines
    list $status $written [regexp {has no gate_resistor_units} $lines]
} -result {1 0 1}

test varactor-garbled-resistor {a garbled gate resistor count fails} -body {
    lassign [draw_part varactor [sizes_with garbled_gate_units {^set gate_resistor_units .*$} {set gate_resistor_units [}]] status written lines
    list $status $written [regexp {cannot read sizes} $lines]
} -result {1 0 1}

test varactor-zero-resistors {no gate resistor unit, just under the least, fails} -body {
    lassign [draw_part varactor [sizes_with zero_gate_units {^set gate_resistor_units .*$} {set gate_resistor_units 0}]] status written lines
    list $status $written [regexp {gate_resistor_units must be a whole number of at least 1} $lines]
} -result {1 0 1}

test varactor-one-resistor {one gate resistor unit, the least, draws with only licon.16 on the gates} -body {
    lassign [draw_part varactor [sizes_with one_gate_unit {^set gate_resistor_units .*$} {set gate_resistor_units 1}]] status written lines
    list $status $written [regexp "Magic DRC errors $varactor_gates\$" [lindex [regexp -all -inline -line {^.*Magic DRC errors.*$} $lines] 0]] [rules $lines]
} -result {0 1 1 (licon.16)}

test varactor-short-resistor {a gate resistor just under its least length fails, and one at it draws} -body {
    lassign [draw_part varactor [sizes_with short_gate {^set gate_resistor_l .*$} {set gate_resistor_l 0.50}]] status written lines
    set short [list $status $written [regexp {must be at least 0.51 um} $lines]]
    lassign [draw_part varactor [sizes_with least_gate {^set gate_resistor_l .*$} {set gate_resistor_l 0.51}]] status written lines
    list $short [list $status $written [rules $lines]]
} -result {{1 0 1} {0 1 (licon.16)}}

test bank-odd-switch {an odd switch finger count fails instead of dropping a finger} -body {
    lassign [draw_part bank [sizes_with odd_switch {^set bank2_switch_fingers .*$} {set bank2_switch_fingers 23}]] status written lines
    list $status $written [regexp {bank2_switch_fingers must be an even number of at least 2, not '23'} $lines]
} -result {1 0 1}

test bank-no-switch {no switch finger, just under the least, fails} -body {
    lassign [draw_part bank [sizes_with no_switch {^set bank1_switch_fingers .*$} {set bank1_switch_fingers 0}]] status written lines
    list $status $written [regexp {bank1_switch_fingers must be an even number of at least 2} $lines]
} -result {1 0 1}

test bank-two-fingers {two switch fingers, the least, draw with no Magic error} -body {
    lassign [draw_part bank [sizes_with two_fingers {^set bank1_switch_fingers .*$} {set bank1_switch_fingers 2}]] status written lines
    list $status $written [regexp {Magic DRC errors 0$} $lines] [rules $lines]
} -result {0 1 1 {}}

test bank-fraction-units {a fractional unit count fails} -body {
    lassign [draw_part bank [sizes_with fraction {^set bank1_mim_units .*$} {set bank1_mim_units 1.5}]] status written lines
    list $status $written [regexp {bank1_mim_units must be a whole number of at least 1, not '1.5'} $lines]
} -result {1 0 1}

test bank-zero-units {no unit, just under the least, fails} -body {
    lassign [draw_part bank [sizes_with zero_mim_units {^set bank3_mim_units .*$} {set bank3_mim_units 0}]] status written lines
    list $status $written [regexp {bank3_mim_units must be a whole number of at least 1} $lines]
} -result {1 0 1}

test bank-small-unit {a unit side just under 2 um fails} -body {
    lassign [draw_part bank [sizes_with small_unit {^set bank1_mim_w .*$} {set bank1_mim_w 1.99}]] status written lines
    list $status $written [regexp {bank1_mim_w must be at least 2 um} $lines]
} -result {1 0 1}

test bank-least-unit {units of 2 um, the least, draw with no Magic error} -body {
    set path [sizes_with least_unit {^set bank1_mim_w .*$} {set bank1_mim_w 2.0} {^set bank1_mim_l .*$} {set bank1_mim_l 2.0}]
    lassign [draw_part bank $path] status written lines
    list $status $written [regexp {Magic DRC errors 0$} $lines] [rules $lines]
} -result {0 1 1 {}}

test bank-narrow-finger {a switch finger just under 0.42 um, the kit's least, fails} -body {
    lassign [draw_part bank [sizes_with narrow_finger {^set bank3_switch_finger_w .*$} {set bank3_switch_finger_w 0.41}]] status written lines
    list $status $written [regexp {bank3_switch_finger_w must be at least 0.42 um} $lines]
} -result {1 0 1}

test bank-least-finger {switch fingers of 0.42 um, the least, draw with no Magic error} -body {
    lassign [draw_part bank [sizes_with least_finger {^set bank3_switch_finger_w .*$} {set bank3_switch_finger_w 0.42}]] status written lines
    list $status $written [regexp {Magic DRC errors 0$} $lines] [rules $lines]
} -result {0 1 1 {}}

test bank-short-finger {switch fingers of 1.5 um, whose straps stop short by less than 1 um, draw with no Magic error} -body {
    lassign [draw_part bank [sizes_with short_finger {^set bank2_switch_finger_w .*$} {set bank2_switch_finger_w 1.5}]] status written lines
    list $status $written [regexp {Magic DRC errors 0$} $lines] [rules $lines]
} -result {0 1 1 {}}

cleanupTests
