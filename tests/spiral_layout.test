# Spiral layout and second-method tests

package require tcltest 2
namespace import ::tcltest::*
configure -verbose {body pass error} {*}$argv

# Find the project and the tools
set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases spiral_layout]
set rundir [file join $root build tests spiral_layout]
set squares_script [file join $root checks spiral_squares.py]
set sizes_file [file join $root build lo4band sizes.tcl]
set layout_gds [file join $root build lo4band layout lo4band_spiral.gds]
set extracted [file join $root build extracted lo4band_spiral.spice]
set python ""
if {[info exists ::env(PYTHON_EXE)]} {
    set python $::env(PYTHON_EXE)
}
set rcfile ""
if {[info exists ::env(PDK_ROOT)]} {
    set rcfile [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
}
lappend auto_path [file join $root lib]
package require decor
source [file join $root checks spiral_plate.tcl]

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

# Run layout/spiral.tcl on a sizes file
#
# Returns the exit status, whether a GDS was written, the generator's own
# lines and the GDS path.
proc draw_spiral {sizes name} {
    set out [file join $::rundir draw $name]
    file delete -force $out
    file mkdir $out
    puts "spiral_layout.test: drawing $name from $sizes"
    set ::env(SPIRAL_SIZES) $sizes
    set ::env(SPIRAL_OUT) $out
    lassign [run magic -dnull -noconsole -rcfile $::rcfile layout/spiral.tcl < /dev/null] status output
    unset ::env(SPIRAL_SIZES) ::env(SPIRAL_OUT)
    set lines [join [regexp -all -inline -line {^spiral\.tcl:.*$} $output] \n]
    set gds [file join $out lo4band_spiral.gds]
    return [list $status [file exists $gds] $lines $gds]
}

# Write the base sizes with lines changed
proc sizes_with {name args} {
    set handle [open [file join $::cases sizes.tcl]]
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

# Read the spiral keys of a sizes file and compute the model's figures
proc model_figures {sizes} {
    set reader [interp create -safe]
    set handle [open $sizes]
    $reader eval [read $handle]
    close $handle
    foreach key {turns outer width space strap} {
        set $key [$reader eval [list set spiral_$key]]
    }
    interp delete $reader
    return [::decor::spiral::compute -turns $turns -outer ${outer}u -width ${width}u \
        -space ${space}u -strap $strap -lead 0 -sections 0]
}

# Count squares on one GDS
#
# Returns the exit code, the output and the resistance, or an empty
# resistance when the script printed none.
proc count_squares {gds} {
    puts "spiral_layout.test: counting squares in [file tail $gds]"
    lassign [run $::python $::squares_script $gds] code output
    set ohm ""
    regexp -line {^spiral_squares: r_dc_30c_ohm = (\S+)$} $output -> ohm
    return [list $code $output $ohm]
}

# Count a case and give its exit code and output
proc squares_case {name} {
    lassign [count_squares [file join $::rundir squares $name.gds]] code output
    return "exit $code\n$output"
}

# Relative difference in percent
proc percent {measured model} {
    return [expr {100.0 * ($measured - $model) / $model}]
}

cd $root
puts "spiral_layout.test: drawing the spiral and checking R and plate C against DECOR's model"

# Setup
test spiral-tools {magic, PDK_ROOT and PYTHON_EXE are there} -body {
    list [expr {[auto_execok magic] ne ""}] [file readable $rcfile] \
        [expr {$python ne "" && [auto_execok $python] ne ""}]
} -result {1 1 1}

test spiral-sizes {DECOR's sizes for lo4band exist (make sizes)} -body {
    file readable $sizes_file
} -result 1

# Drawing lo4band's spiral
test spiral-draw {lo4band's spiral draws with no Magic DRC error} -body {
    lassign [draw_spiral $sizes_file lo4band] status written lines
    puts $lines
    list $status $written [regexp {Magic DRC errors 0$} $lines]
} -result {0 1 1}

test spiral-marker-midpoint {the marker sits half the path from p to n along the trace} -body {
    set model [model_figures $sizes_file]
    set half [expr {([dict get $model trace_length] + [dict get $model underpass_length]) / 2.0 * 1e6}]
    lassign [draw_spiral $sizes_file midpoint] status written lines
    regexp {at (\S+) um along the trace} $lines -> drawn
    puts [format "spiral_layout.test: marker at %.3f um, half the path %.3f um" $drawn $half]
    expr {abs($drawn - $half) < 0.01}
} -result 1

test spiral-draw-no-strap {the spiral without its strap draws with no Magic DRC error} -body {
    lassign [draw_spiral [sizes_with no_strap {^set spiral_strap 1$} {set spiral_strap 0}] no_strap] status written lines
    list $status $written [regexp {Magic DRC errors 0$} $lines] [regexp {0 strap cuts} $lines]
} -result {0 1 1 1}

# The marker's straight run on segment 7 of the base spiral ends 17 um past
# its middle, so 33.2 um of marker and two 0.4 um strap gaps just fit.
test spiral-marker-longest {a marker that just fits its straight run draws} -body {
    lassign [draw_spiral [sizes_with marker_fits {^set spiral_marker_l 12$} {set spiral_marker_l 33.2}] marker_fits] status written lines
    list $status $written [regexp {Magic DRC errors 0$} $lines]
} -result {0 1 1}

test spiral-marker-too-long {a marker one step longer reaches the corner and fails} -body {
    lassign [draw_spiral [sizes_with marker_long {^set spiral_marker_l 12$} {set spiral_marker_l 33.21}] marker_long] status written lines
    list $status $written [regexp {reaches into a corner} $lines]
} -result {1 0 1}

# With 3 turns at 12 um and 2 um space the marker lands on the second turn's
# top side, beside the underpass. At 98.7 um outer its strap cut ends on the
# underpass's edge, and 5 nm less puts it over the underpass.
test spiral-marker-beside-underpass {a marker whose strap cut ends at the underpass's edge draws} -body {
    lassign [draw_spiral [sizes_with beside {^set spiral_turns 5$} {set spiral_turns 3} \
        {^set spiral_outer 200$} {set spiral_outer 98.7}] beside] status written lines
    list $status $written [regexp {Magic DRC errors 0$} $lines]
} -result {0 1 1}

test spiral-marker-on-underpass {a marker 5 nm further onto the underpass fails} -body {
    lassign [draw_spiral [sizes_with over {^set spiral_turns 5$} {set spiral_turns 3} \
        {^set spiral_outer 200$} {set spiral_outer 98.695}] over] status written lines
    list $status $written [regexp {meets an underpass crossing} $lines]
} -result {1 0 1}

test spiral-marker-narrow {a marker narrower than the track fails} -body {
    lassign [draw_spiral [sizes_with marker_narrow {^set spiral_marker_w 12$} {set spiral_marker_w 11.99}] marker_narrow] status written lines
    list $status $written [regexp {must equal spiral_width} $lines]
} -result {1 0 1}

test spiral-marker-wide {a marker wider than the track fails} -body {
    lassign [draw_spiral [sizes_with marker_wide {^set spiral_marker_w 12$} {set spiral_marker_w 12.01}] marker_wide] status written lines
    list $status $written [regexp {must equal spiral_width} $lines]
} -result {1 0 1}

test spiral-off-grid {a width whose half leaves the 5 nm grid fails} -body {
    lassign [draw_spiral [sizes_with off_grid {^set spiral_width 12$} {set spiral_width 12.005} \
        {^set spiral_marker_w 12$} {set spiral_marker_w 12.005}] off_grid] status written lines
    list $status $written [regexp {spiral_width '12.005' is not a multiple of 0.01 um} $lines]
} -result {1 0 1}

test spiral-too-many-turns {turns that the outer size cannot hold fail through the model} -body {
    lassign [draw_spiral [sizes_with too_many {^set spiral_turns 5$} {set spiral_turns 8}] too_many] status written lines
    list $status $written [regexp {model refuses the sizes} $lines]
} -result {1 0 1}

test spiral-missing-file {a missing sizes file fails} -body {
    lassign [draw_spiral [file join $cases no_such_file.tcl] missing_file] status written lines
    list $status $written [regexp {cannot read sizes} $lines]
} -result {1 0 1}

test spiral-missing-key {a sizes file without a key fails, naming it} -body {
    lassign [draw_spiral [file join $cases missing_key.tcl] missing_key] status written lines
    list $status $written [regexp {has no spiral_marker_l} $lines]
} -result {1 0 1}

test spiral-garbled {a garbled sizes file fails} -body {
    lassign [draw_spiral [file join $cases garbled.tcl] garbled] status written lines
    list $status $written [regexp {cannot read sizes} $lines]
} -result {1 0 1}

test spiral-command {a sizes file that runs a command fails} -body {
    lassign [draw_spiral [file join $cases command.tcl] command] status written lines
    list $status $written [regexp {cannot read sizes} $lines]
} -result {1 0 1}

# Square count on known shapes
test squares-cases {the case script writes every case} -body {
    set folder [file join $rundir squares]
    puts "spiral_layout.test: writing square-count cases into $folder"
    file delete -force $folder
    lassign [run $python [file join $cases squares_cases.py] $folder] code output
    set missing {}
    foreach name {
        bar l_corner strapped_bar loose_strap marker_bar underpass_bar underpass_no_pad
        frame branch width_step stray_met5 marker_off no_met5 truncated garbled
    } {
        if {![file exists [file join $folder $name.gds]]} {
            lappend missing $name
        }
    }
    list $code $missing
} -result {0 {}}

test squares-bar {a straight bar 100 um by 10 um is 10 squares of met5} -body {
    squares_case bar
} -match glob -result {exit 0*trace 10.000 squares with each corner at 0.56, 0.000 of them strapped*r_dc_30c_ohm = 0.2850}

test squares-l-corner {an L of 4 and 5 squares of bar counts its corner as 0.56} -body {
    squares_case l_corner
} -match glob -result {exit 0*1 corner,*trace 9.560 squares*r_dc_30c_ohm = 0.2725}

test squares-strap {a strap under 6 of 10 squares puts met4 in parallel there} -body {
    squares_case strapped_bar
} -match glob -result {exit 0*10.000 squares with each corner at 0.56, 6.000 of them strapped*r_dc_30c_ohm = 0.2205}

test squares-loose-strap {met4 under the trace without via4 is left out} -body {
    squares_case loose_strap
} -match glob -result {exit 0*note: 600.0 um2 of met4 under the trace has no via4*r_dc_30c_ohm = 0.2850}

test squares-marker {the marker counts as met5} -body {
    squares_case marker_bar
} -match glob -result {exit 0*1 marker*trace 10.000 squares*r_dc_30c_ohm = 0.2850}

# 9 squares of met5, half a landing with met4 under it, 5 squares of met4
# between the landings' middles, and two landings of 36 cuts.
test squares-underpass {an underpass counts from landing middle to landing middle, with its vias} -body {
    squares_case underpass_bar
} -match glob -result {exit 0*36 and 36 via4 cuts*trace 9.500 squares with each corner at 0.56, 0.500 of them strapped*underpass 5.000 squares of met4, 0.2350 ohm*via4 landings 0.1894 ohm*r_dc_30c_ohm = 0.6898}

foreach {name why message} {
    underpass_no_pad {an underpass with no pad over its far landing} {without a via4 landing under met5}
    frame {a closed frame} {has a hole}
    branch {a T} {not a track of one width}
    width_step {a bar that widens} {not a track of one width}
    stray_met5 {met5 beside the trace} {neither the trace nor the underpass's landing}
    marker_off {a marker off the trace} {marker lies off the trace}
    no_met5 {a cell without met5} {no met5 in no_met5}
    truncated {a truncated GDS} {cannot read}
    garbled {a text file named as a GDS} {not a GDS stream}
    no_such_file {a missing GDS} {GDS not found}
} {
    test squares-fail-$name "$why fails without a figure" -body {
        squares_case $name
    } -match glob -result "exit 2*cannot count: *$message*spiral_squares: FAIL"
}

test squares-no-kit {a kit path without the kit's files fails} -body {
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) [file join $rundir nokit]
    set result [squares_case bar]
    set ::env(PDK_ROOT) $saved
    set result
} -match glob -result {exit 2*cannot count: cannot read the kit file *nokit*spiral_squares: FAIL}

# R at DC against the model
proc compare_r {gds sizes} {
    lassign [count_squares $gds] code output drawn
    puts $output
    if {$code != 0 || $drawn eq ""} {
        return "spiral_squares.py gave no figure (exit $code)"
    }
    set model [expr {[dict get [model_figures $sizes] r_total_30] * 1.0}]
    set difference [percent $drawn $model]
    puts [format "spiral_layout.test: R at 30 C, drawn squares %.4f ohm, model r_total_30c %.4f ohm, %+.2f %%" $drawn $model $difference]
    expr {abs($difference) <= 5.0}
}

test spiral-r-dc {squares of the drawn spiral give the model's R at 30 C within 5 %} -body {
    compare_r [file join $rundir draw lo4band lo4band_spiral.gds] $sizes_file
} -result 1

test spiral-r-dc-no-strap {the same holds for the spiral drawn without its strap} -body {
    compare_r [file join $rundir draw no_strap lo4band_spiral.gds] [file join $rundir no_strap.tcl]
} -result 1

# Plate reader
test plate-good {the reader sums p, n and the marker node to the substrate} -body {
    set result [::spiral_plate::read [file join $cases plate_good.spice]]
    list [format %.3f [expr {[dict get $result plate] * 1e15}]] [dict size [dict get $result nodes]] [dict get $result capacitors]
} -result {411.000 3 6}

test plate-coupling {the p to n coupling is read and left out of the plate} -body {
    set result [::spiral_plate::read [file join $cases plate_good.spice]]
    list [format %.3f [expr {[dict get $result coupling] * 1e15}]] [format %.3f [expr {[dict get $result between] * 1e15}]]
} -result {85.000 2.000}

foreach {name why message} {
    plate_missing {a missing netlist} {cannot read}
    plate_garbled {a garbled capacitor value} {line 6: capacitor value '2.2e-1x3' is not a positive number}
    plate_short_line {a capacitor line without a value} {line 5: garbled capacitor}
    plate_unknown_element {an element that is neither C nor R} {line 6: element 'D0*' is neither a capacitor nor a resistor}
    plate_coupling_only {a netlist with no capacitor to the substrate} {no capacitor to untied_substrate}
    plate_negative {a negative capacitor} {line 5: capacitor value '-2.2e-13' is not a positive number}
    plate_no_port {a subcircuit without the port n} {no port n on its .subckt line}
} {
    test plate-fail-$name "$why fails" -body {
        list [catch {::spiral_plate::read [file join $cases $name.spice]} message] $message
    } -match glob -result [list 1 "spiral_plate: *$message*"]
}

test plate-script {the script prints the plate and exits 0} -body {
    lassign [run [info nameofexecutable] [file join $root checks spiral_plate.tcl] [file join $cases plate_good.spice]] code output
    list $code [regexp -line {^spiral_plate: c_plate_ff = 411.000$} $output]
} -result {0 1}

test plate-script-missing {the script fails on a missing netlist} -body {
    lassign [run [info nameofexecutable] [file join $root checks spiral_plate.tcl] [file join $cases plate_missing.spice]] code output
    list $code [regexp {spiral_plate: FAIL} $output]
} -result {2 1}

# Plate C against the model
# The extraction must come from the GDS that the build drew from the same
# sizes, so an older netlist or layout fails as well as a missing one.
test spiral-plate-c {Magic's plate C of the spiral alone is the model's within 25 %} -body {
    foreach {path what} [list $extracted "the extracted netlist (signoff extract signoff/lo4band.toml lo4band_spiral)" \
        $layout_gds "the spiral's GDS (make layout)"] {
        if {![file readable $path]} {
            return "no $what at $path"
        }
    }
    if {[file mtime $extracted] < [file mtime $layout_gds]} {
        return "$extracted is older than $layout_gds"
    }
    if {[file mtime $layout_gds] < [file mtime $sizes_file]} {
        return "$layout_gds is older than $sizes_file"
    }
    set result [::spiral_plate::read $extracted]
    dict for {node farads} [dict get $result nodes] {
        puts [format "spiral_layout.test: %s to the substrate %.2f fF" $node [expr {$farads * 1e15}]]
    }
    set plate [expr {[dict get $result plate] * 1e15}]
    set model [expr {[dict get [model_figures $sizes_file] c_plate] * 1e15}]
    set difference [percent $plate $model]
    puts [format "spiral_layout.test: plate C, extracted %.2f fF, model c_plate %.2f fF, %+.1f %%, p to n %.2f fF left out" \
        $plate $model $difference [expr {[dict get $result coupling] * 1e15}]]
    expr {abs($difference) <= 25.0}
} -result 1

cleanupTests
