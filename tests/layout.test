# Core layout generator tests

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases layout]
set rundir [file join $root build tests layout]
set rcfile [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]

# Run layout/core.tcl on a sizes file
#
# Returns the exit status, whether a GDS was written, and the generator's
# own lines.
proc draw_core {sizes} {
    set out [file join $::rundir [file rootname [file tail $sizes]]]
    file delete -force $out
    file mkdir $out
    set ::env(CORE_SIZES) $sizes
    set ::env(CORE_OUT) $out
    set status [catch {exec magic -dnull -noconsole -rcfile $::rcfile layout/core.tcl < /dev/null 2>@1} output]
    unset ::env(CORE_SIZES) ::env(CORE_OUT)
    set lines [join [regexp -all -inline -line {^core\.tcl:.*$} $output] \n]
    return [list $status [file exists [file join $out lo4band_core.gds]] $lines]
}

# Lines that the first cut lacks: the tail steps, all at 0, and the logic sizes
set later_lines {
set core_tail_step1 0
set core_tail_step2 0
set core_tail_step3 0
set logic_nmos_w 1.0
set logic_pmos_w 2.0
set logic_l 0.15
}

# Write the first-cut sizes with the later lines and some lines changed
#
# args holds pattern and replacement pairs.
proc sizes_with {name args} {
    set handle [open [file join $::root plans core_first_cut.tcl]]
    set text [read $handle]
    close $handle
    append text $::later_lines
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

# Run the guard-ring check on a drawn core
proc rings {sizes} {
    set gds [file join $::rundir [file rootname [file tail $sizes]] lo4band_core.gds]
    set status [catch {exec $::env(PYTHON_EXE) [file join $::root checks structure.py] --check rings $gds 2>@1} output]
    return [list $status [lindex [split [string trim $output] \n] end]]
}

if {![info exists ::env(PYTHON_EXE)]} {
    set ::env(PYTHON_EXE) /opt/eda/bin/python3
}

cd $root
puts "layout.test: drawing the core from good and bad sizes"

test layout-good {the first-cut sizes with every step at 0 draw a DRC-clean core} -body {
    lassign [draw_core [sizes_with first_cut]] status written lines
    list $status $written [regexp {Magic DRC errors 0} $lines]
} -result {0 1 1}

test layout-first-cut-alone {the first-cut file without the tail steps fails, naming the first step} -body {
    lassign [draw_core [file join $root plans core_first_cut.tcl]] status written lines
    list $status $written [regexp {has no core_tail_step1} $lines]
} -result {1 0 1}

puts "layout.test: tail steps"

test layout-steps {a tail of 96 fingers with steps of 16, 16 and 24 draws a DRC-clean core with every gate in its ring} -body {
    set sizes [sizes_with steps {^set core_tail_fingers 152$} {set core_tail_fingers 96} \
        {^set core_tail_step1 0$} {set core_tail_step1 16} {^set core_tail_step2 0$} {set core_tail_step2 16} \
        {^set core_tail_step3 0$} {set core_tail_step3 24}]
    lassign [draw_core $sizes] status written lines
    list $status $written [regexp {Magic DRC errors 0} $lines] {*}[rings $sizes]
} -result {0 1 1 0 {structure: PASS}}

test layout-one-unit-step {a step of 8 fingers, one unit a side in each row, beside a step at 0, draws DRC-clean} -body {
    set sizes [sizes_with narrow_step {^set core_tail_step2 0$} {set core_tail_step2 8}]
    lassign [draw_core $sizes] status written lines
    list $status $written [regexp {Magic DRC errors 0} $lines] {*}[rings $sizes]
} -result {0 1 1 0 {structure: PASS}}

test layout-odd-step {a step that is not a multiple of 8 fails} -body {
    lassign [draw_core [sizes_with odd_step {^set core_tail_step3 0$} {set core_tail_step3 12}]] status written lines
    list $status $written [regexp {tail step 3 must be 0 or a multiple of 8} $lines]
} -result {1 0 1}

test layout-garbled-step {a step that is not a whole number fails} -body {
    lassign [draw_core [sizes_with garbled_step {^set core_tail_step1 0$} {set core_tail_step1 8.0}]] status written lines
    list $status $written [regexp {core_tail_step1 must be a whole number} $lines]
} -result {1 0 1}

test layout-missing-logic {a sizes file without the logic sizes fails, naming the first} -body {
    lassign [draw_core [sizes_with missing_logic {^set logic_nmos_w 1.0$} {}]] status written lines
    list $status $written [regexp {has no logic_nmos_w} $lines]
} -result {1 0 1}

puts "layout.test: refused sizes"

test layout-missing-file {a missing sizes file fails} -body {
    lassign [draw_core [file join $cases no_such_file.tcl]] status written lines
    list $status $written [regexp {cannot read sizes} $lines]
} -result {1 0 1}

test layout-missing-key {a sizes file without a key fails, naming it} -body {
    lassign [draw_core [file join $cases missing_key.tcl]] status written lines
    list $status $written [regexp {has no core_nmos_finger_w} $lines]
} -result {1 0 1}

test layout-garbled {a garbled sizes file fails} -body {
    lassign [draw_core [file join $cases garbled.tcl]] status written lines
    list $status $written [regexp {cannot read sizes} $lines]
} -result {1 0 1}

test layout-command {a sizes file that runs a command fails} -body {
    lassign [draw_core [file join $cases command.tcl]] status written lines
    list $status $written [regexp {cannot read sizes} $lines]
} -result {1 0 1}

test layout-odd-fingers {pair fingers off the A B B A pattern fail} -body {
    lassign [draw_core [sizes_with odd_fingers {^set core_nmos_fingers 32$} {set core_nmos_fingers 30}]] status written lines
    list $status $written [regexp {multiple of 4} $lines]
} -result {1 0 1}

test layout-odd-reference {reference fingers that do not split over two rows fail} -body {
    lassign [draw_core [sizes_with odd_reference {^set core_ref_fingers 4$} {set core_ref_fingers 2}]] status written lines
    list $status $written [regexp {multiples of 4} $lines]
} -result {1 0 1}

test layout-odd-tail-units {a tail of an odd number of four-finger units fails instead of dropping one} -body {
    lassign [draw_core [sizes_with odd_tail {^set core_tail_fingers 152$} {set core_tail_fingers 156}]] status written lines
    list $status $written [regexp {multiple of 8} $lines]
} -result {1 0 1}

test layout-tail-eights {a tail one step of eight away from the first cut draws} -body {
    lassign [draw_core [sizes_with tail_eights {^set core_tail_fingers 152$} {set core_tail_fingers 160}]] status written lines
    list $status $written
} -result {0 1}

cleanupTests
