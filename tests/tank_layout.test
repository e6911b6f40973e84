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

# Write the good sizes with one line changed
proc sizes_with {name pattern replacement} {
    set handle [open $::good]
    set text [read $handle]
    close $handle
    if {![regsub -line $pattern $text $replacement text]} {
        error "sizes_with: no line matches $pattern"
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

# Varactor gates expected in each cell
set varactor_gates [expr {2 * [size varactor_units] * [size varactor_vm]}]
set bank_gates [expr {2 * ([size bank0_var_units] * [size bank0_var_vm] + [size bank1_var_units] * [size bank1_var_vm])}]

test varactor-good {the sizes draw the varactor pair with no Magic error but licon.16 on each varactor gate} -body {
    lassign [draw_part varactor $good] status written lines
    list $status $written [regexp "Magic DRC errors $varactor_gates\$" [lindex [regexp -all -inline -line {^.*Magic DRC errors.*$} $lines] 0]] [rules $lines]
} -result {0 1 1 (licon.16)}

test bank-good {the sizes draw the bank with no Magic error but licon.16 on each varactor gate} -body {
    lassign [draw_part bank $good] status written lines
    list $status $written [regexp "Magic DRC errors $bank_gates\$" [lindex [regexp -all -inline -line {^.*Magic DRC errors.*$} $lines] 0]] [rules $lines]
} -result {0 1 1 (licon.16)}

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
    lassign [draw_part bank [sizes_with no_var_w {^set bank1_var_w .*$} {}]] status written lines
    list $status $written [regexp {has no bank1_var_w} $lines]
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

test bank-odd-switch {an odd switch finger count fails instead of dropping a finger} -body {
    lassign [draw_part bank [sizes_with odd_switch {^set bank0_switch_fingers .*$} {set bank0_switch_fingers 31}]] status written lines
    list $status $written [regexp {bank0_switch_fingers must be an even number} $lines]
} -result {1 0 1}

test bank-fraction-units {a fractional unit count fails} -body {
    lassign [draw_part bank [sizes_with fraction {^set bank1_gate_cap_units .*$} {set bank1_gate_cap_units 5.5}]] status written lines
    list $status $written [regexp {bank1_gate_cap_units must be a whole number} $lines]
} -result {1 0 1}

cleanupTests
