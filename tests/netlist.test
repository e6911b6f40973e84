# Netlist script tests

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases netlist]
set rundir [file join $root build tests netlist]
file mkdir $rundir

# Run xschem/netlist.sh and return its exit code and output
proc run_netlist {args} {
    set code [catch {exec sh [file join $::root xschem netlist.sh] {*}$args 2>@1} output options]
    set status 0
    if {$code} {
        set status [lindex [dict get $options -errorcode] end]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $status $output]
}

proc read_file {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

puts "netlist.test: lo4band_core"

test core-lvs {the LVS netlist holds the core's subcircuit and its nine kit devices} {
    lassign [run_netlist lo4band_core [file join $rundir lvs]] status output
    set text [read_file [file join $rundir lvs lo4band_core.spice]]
    list $status \
        [regexp -line {^\.subckt lo4band_core vdd vss ibias outp outn$} $text] \
        [llength [regexp -all -inline -line {^X\S+ .* sky130_fd_pr__\S+ L=\S+ W=\S+ nf=\S+ m=1$} $text]] \
        [regexp {ad=} $text]
} {0 1 9 0}

test core-sim {the simulation netlist carries the junction areas} {
    lassign [run_netlist lo4band_core [file join $rundir sim_run] sim] status output
    set text [read_file [file join $rundir sim_run sim lo4band_core.spice]]
    list $status [regexp -line {^\.subckt lo4band_core vdd vss ibias outp outn$} $text] \
        [llength [regexp -all -inline -line {^X\S+ .* ad=} $text]]
} {0 1 9}

# The dimensions are those of the committed core, which decor size vco wrote
test core-devices {each device has the sized terminals and dimensions} {
    set text [read_file [file join $rundir lvs lo4band_core.spice]]
    lmap line [lsort [regexp -all -inline -line {^XM\S+ .*$} $text]] {lrange $line 0 8}
} {{XMN1 outp outn vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=140 nf=28} {XMN2 outn outp vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=140 nf=28} {XMP1 outp outn tail tail sky130_fd_pr__pfet_01v8_lvt L=0.35 W=140 nf=28} {XMP2 outn outp tail tail sky130_fd_pr__pfet_01v8_lvt L=0.35 W=140 nf=28} {XMR ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=80 nf=4} {XMT1 tail ibias vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=760 nf=38} {XMT2 tail ibias vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=760 nf=38} {XMT3 tail ibias vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=760 nf=38} {XMT4 tail ibias vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=760 nf=38}}

puts "netlist.test: refused inputs"

test missing-cell {a cell without a schematic fails} {
    lassign [run_netlist nokit_cell [file join $rundir missing]] status output
    list $status [string match "netlist: no schematic *nokit_cell.sch" $output]
} {1 1}

test garbled-schematic {a schematic that xschem cannot read fails} {
    lassign [run_netlist [file join $cases garbled.sch] [file join $rundir garbled]] status output
    list $status [string match "*holds no device lines" $output]
} {1 1}

test missing-symbol {a schematic with a missing symbol fails} {
    lassign [run_netlist [file join $cases missing_symbol.sch] [file join $rundir missing_symbol]] status output
    list $status [string match "*names a missing symbol*" $output]
} {1 1}

test bad-mode {an unknown mode fails} {
    lassign [run_netlist lo4band_core [file join $rundir bad] spectre] status output
    list $status [string match "netlist: unknown mode 'spectre'*" $output]
} {2 1}

test no-outdir {a call without an output folder fails} {
    lassign [run_netlist lo4band_core] status output
    list $status [string match "netlist: usage:*" $output]
} {2 1}

cleanupTests
