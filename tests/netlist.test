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

test core-lvs {the LVS netlist holds the core's subcircuit and its twenty-seven kit devices} {
    lassign [run_netlist lo4band_core [file join $rundir lvs]] status output
    set text [read_file [file join $rundir lvs lo4band_core.spice]]
    list $status \
        [regexp -line {^\.subckt lo4band_core vdd vss ibias outp outn t1 t2 t3$} $text] \
        [llength [regexp -all -inline -line {^X\S+ .* sky130_fd_pr__\S+ L=\S+ W=\S+ nf=\S+ m=1$} $text]] \
        [regexp {ad=} $text]
} {0 1 27 0}

test core-sim {the simulation netlist carries the junction areas} {
    lassign [run_netlist lo4band_core [file join $rundir sim_run] sim] status output
    set text [read_file [file join $rundir sim_run sim lo4band_core.spice]]
    list $status [regexp -line {^\.subckt lo4band_core vdd vss ibias outp outn t1 t2 t3$} $text] \
        [llength [regexp -all -inline -line {^X\S+ .* ad=} $text]]
} {0 1 27}

# The dimensions are those of the committed core, which decor size vco wrote
# with every tail step at 0, so that only the line inverters are new.
test core-devices {each device has the sized terminals and dimensions} {
    set text [read_file [file join $rundir lvs lo4band_core.spice]]
    lmap line [lsort [regexp -all -inline -line {^XM\S+ .*$} $text]] {lrange $line 0 8}
} {{XMIN1 t1b t1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1} {XMIN2 t2b t2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1} {XMIN3 t3b t3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1} {XMIP1 t1b t1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1} {XMIP2 t2b t2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1} {XMIP3 t3b t3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1} {XMN1 outp outn vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=140 nf=28} {XMN2 outn outp vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=140 nf=28} {XMNS1 g1 t1 ibias vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1} {XMNS2 g2 t2 ibias vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1} {XMNS3 g3 t3 ibias vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1} {XMP1 outp outn tail tail sky130_fd_pr__pfet_01v8_lvt L=0.35 W=140 nf=28} {XMP2 outn outp tail tail sky130_fd_pr__pfet_01v8_lvt L=0.35 W=140 nf=28} {XMPS1 g1 t1b ibias vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1} {XMPS2 g2 t2b ibias vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1} {XMPS3 g3 t3b ibias vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1} {XMR ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=80 nf=4} {XMT1 tail ibias vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=520 nf=26} {XMT2 tail ibias vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=520 nf=26} {XMT3 tail ibias vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=520 nf=26} {XMT4 tail ibias vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=520 nf=26} {XMTS1 tail g1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=160 nf=8} {XMTS2 tail g2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=320 nf=16} {XMTS3 tail g3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=480 nf=24} {XMUS1 g1 t1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1} {XMUS2 g2 t2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1} {XMUS3 g3 t3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1}}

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
