# Off-state capacitance of the extracted bank, by parasitic group
#
# Run from the project root after make bank-off:
#   tclsh study/bank_off/breakdown.tcl
# It takes build/extracted/lo4band_bank.spice, removes one more group of
# extracted capacitors at each step, and prints the bank's differential
# capacitance at 2.5 GHz by .ac at ff_hot and vtune 0.4 V, as the off-state
# bench sets it up. The last step also drops every extracted capacitor, which
# leaves the devices alone.

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set netlist [file join $root build extracted lo4band_bank.spice]
set folder [file join $root build study bank_off]
lappend auto_path [file join $root lib]
package require decor

# Read the extracted netlist
if {[catch {open $netlist} handle]} {
    puts "breakdown: cannot read $netlist (run make bank-off first)"
    exit 1
}
set text [string map [list "\n+" " "] [read $handle]]
close $handle
file mkdir $folder

# Nets of each group, by side and branch
set groups {}
foreach {name nodes} {
    well   {w0p w0n w1p w1n}
    gate   {g0p g0n g1p g1n}
    switch {a0p a0n a1p a1n}
} {
    lappend groups $name [lmap node $nodes {list $node vss}]
}

# Write a netlist without some capacitors
proc without {text pairs all} {
    set kept {}
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[string match -nocase c* [lindex $fields 0]] && [llength $fields] >= 4} {
            if {$all} {continue}
            set pair [lsort [lrange $fields 1 2]]
            if {[lsearch -exact $pairs $pair] >= 0} {continue}
        }
        lappend kept $line
    }
    return [join $kept \n]
}

# Run one .ac
proc capacitance {name body} {
    global folder
    set run [file join $folder $name]
    file mkdir $run
    set handle [open [file join $run lo4band_bank.spice] w]
    puts $handle $body
    close $handle
    set handle [open [file join $run .spiceinit] w]
    puts $handle "set ngbehavior=hsa\nset num_threads=1"
    close $handle
    set deck "* lo4band bank off state, $name\n"
    append deck [join [::decor::devices::section_lines ff] \n]
    append deck "\n.temp 125\n.options klu\n.include lo4band_bank.spice\n"
    append deck "Vdd vdd 0 1.8\nVbias vbias 0 1.0\nVtune vtune 0 0.4\nVb0 b0 0 0\nVb1 b1 0 0\n"
    append deck "Vp outp 0 DC 0.613 AC 0.5 0\nVn outn 0 DC 0.613 AC 0.5 180\n"
    append deck "X1 outp outn vtune vbias b0 b1 vdd 0 lo4band_bank\n"
    append deck ".control\nop\nac lin 1 2.5e9 2.5e9\n"
    append deck "let y = ((i(vn)-i(vp))/2)/(v(outp)-v(outn))\nlet c_ac = imag(y)/(2*pi*real(frequency))\n"
    append deck "echo \"FIG c_ac \$&c_ac\"\n.endc\n.end\n"
    set handle [open [file join $run deck.spice] w]
    puts $handle $deck
    close $handle
    set here [pwd]
    cd $run
    set status [catch {exec ngspice -b deck.spice 2>@1} output]
    cd $here
    if {![regexp {FIG c_ac (\S+)} $output -> value] || ![string is double -strict $value]} {
        puts "breakdown: $name gave no capacitance"
        exit 1
    }
    return [expr {$value * 1e15}]
}

# Remove the groups one by one
puts "breakdown: reading $netlist"
set removed {}
set previous [capacitance as_extracted [without $text {} 0]]
puts [format "breakdown: %-34s %7.1f fF" "as extracted" $previous]
foreach {name pairs} $groups {
    lappend removed {*}[lmap pair $pairs {lsort $pair}]
    set value [capacitance no_$name [without $text $removed 0]]
    puts [format "breakdown: %-34s %7.1f fF, %+6.1f fF" "without $name node to vss" $value [expr {$value - $previous}]]
    set previous $value
}
set value [capacitance no_parasitics [without $text {} 1]]
puts [format "breakdown: %-34s %7.1f fF, %+6.1f fF" "without any extracted capacitor" $value [expr {$value - $previous}]]
