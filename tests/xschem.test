# xschem writer tests
#
# The cells are written from tests/cases/size_vco/sizes_small.tcl, with tail
# steps 1 and 3 on and step 2 at 0, into
# build/tests/xschem and netlisted by xschem/netlist.sh in both forms. The
# netlists are read back for device counts, connections and the pins of each
# .subckt. The core written from plans/core_first_cut.tcl is compared with the
# netlists of the committed xschem/lo4band_core.sch. Missing and malformed
# sizes each fail with one line and write nothing.

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require decor

if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
    set ::env(PDK_ROOT) /opt/pdk
}
set cases [file join $root tests cases size_vco]
set rundir [file join $root build tests xschem]
file delete -force $rundir
file mkdir $rundir

set cell_files [list \
    lo4band_core.sch lo4band_core.sym lo4band_varactor.sch lo4band_varactor.sym \
    lo4band_bank.sch lo4band_bank.sym lo4band_spiral.sch lo4band_spiral.sym lo4band.sch lo4band.sym lo4band_dut.sym lo4band_cap_var.sym]
set ignored_keys {spiral_turns spiral_outer spiral_width spiral_space}

proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc write_text {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# Read a file of set lines into a dict
proc read_sizes {path} {
    set reader [interp create -safe]
    $reader invokehidden source $path
    set sizes [dict create]
    foreach name [lsort [$reader eval {info vars}]] {
        if {![string match tcl_* $name]} {
            dict set sizes $name [$reader eval [list set $name]]
        }
    }
    interp delete $reader
    return $sizes
}

# Run xschem/netlist.sh and return its exit code and output
proc run_netlist {schematic outdir mode} {
    set code [catch {exec sh [file join $::root xschem netlist.sh] $schematic $outdir $mode 2>@1} output options]
    set status 0
    if {$code} {
        set status [lindex [dict get $options -errorcode] end]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $status $output]
}

# Path of a netlist that run_netlist wrote
proc netlist_path {outdir mode cell} {
    if {$mode eq "sim"} {
        return [file join $outdir sim $cell.spice]
    }
    return [file join $outdir $cell.spice]
}

# Read a netlist into its cells
#
# Returns a dict with top (the lines outside any .subckt) and cells, a dict of
# .subckt name to its pins and device lines. Continuation lines are joined.
proc read_netlist {path} {
    set text [read_text $path]
    regsub -all {\n\+} $text { } text
    set top {}
    set cells [dict create]
    set current ""
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[regexp -nocase {^\.subckt\s+(\S+)\s*(.*)$} $line -> name pins]} {
            if {[dict exists $cells $name]} {
                error "$path defines $name twice"
            }
            set current $name
            dict set cells $name [dict create pins $pins lines {}]
            continue
        }
        if {[regexp -nocase {^\.ends\M} $line]} {
            set current ""
            continue
        }
        if {$current eq ""} {
            lappend top $line
        } else {
            dict with cells $current {
                lappend lines $line
            }
        }
    }
    return [dict create top $top cells $cells]
}

# Split a device line into name, nodes, model and parameters
proc device {line} {
    set words [regexp -all -inline {\S+} $line]
    set first [lsearch -regexp $words =]
    if {$first < 0} {
        set first [llength $words]
    }
    set name [lindex $words 0]
    set model [lindex $words [expr {$first - 1}]]
    regsub {^sky130_fd_pr__} $model {} model
    set nodes [lrange $words 1 [expr {$first - 2}]]
    set parameters [lrange $words $first end]
    return [dict create name $name nodes $nodes model $model parameters $parameters line $line]
}

proc devices {netlist cell} {
    return [lmap line [dict get $netlist cells $cell lines] {device $line}]
}

# Count the devices of a cell by model
proc counts {netlist cell} {
    set result [dict create]
    foreach device [devices $netlist $cell] {
        dict incr result [dict get $device model]
    }
    return [lsort -stride 2 $result]
}

# Find one device by name
proc find {netlist cell name} {
    foreach device [devices $netlist $cell] {
        if {[dict get $device name] eq $name} {
            return $device
        }
    }
    error "no $name in $cell"
}

proc parameter {device name} {
    foreach word [dict get $device parameters] {
        if {[string match $name=* $word]} {
            return [string range $word [string length $name=] end]
        }
    }
    return ""
}

# Nets that any device of a cell touches
proc nets {netlist cell} {
    set result {}
    foreach device [devices $netlist $cell] {
        lappend result {*}[dict get $device nodes]
    }
    return [lsort -unique $result]
}

# Expect write_cells to fail and write nothing
proc refuse {sizes} {
    set folder [file join $::rundir refused]
    file delete -force $folder
    set code [catch {::decor::xschem::write_cells $sizes $folder} message options]
    set lines [llength [split $message \n]]
    return [list $code [dict get $options -errorcode] $lines [file exists $folder] $message]
}

set steps {core_tail_step1 8 core_tail_step2 0 core_tail_step3 16}
set small [dict merge [read_sizes [file join $cases sizes_small.tcl]] $steps]
set first_cut [dict merge $small [read_sizes [file join $root plans core_first_cut.tcl]] \
    {core_tail_step1 0 core_tail_step2 0 core_tail_step3 0}]
set folder [file join $rundir small]
set net [file join $folder netlist]

puts "xschem.test: writing and netlisting the small sizes"

test write-files {write_cells writes every cell and returns the paths} {
    set paths [::decor::xschem::write_cells $small $folder]
    list [lmap path $paths {file tail $path}] [lsort -unique [lmap path $paths {file exists $path}]]
} [list $cell_files 1]

test first-line {each file says in its first line that DECOR wrote it} {
    lsort -unique [lmap name $cell_files {
        string match "v \{xschem version=3.4.7 file_version=1.2 \\* Written by DECOR *" \
            [lindex [split [read_text [file join $folder $name]] \n] 0]
    }]
} 1

test write-twice {the same sizes give byte-identical files in another folder} {
    set again [file join $rundir again]
    ::decor::xschem::write_cells $small $again
    lmap name $cell_files {
        expr {[read_text [file join $folder $name]] eq [read_text [file join $again $name]]}
    }
} [lrepeat 12 1]

test netlist-all {xschem reads every schematic back and netlists it in both forms} {
    set result {}
    foreach cell {lo4band_core lo4band_varactor lo4band_bank lo4band} {
        foreach mode {lvs sim} {
            lassign [run_netlist [file join $folder $cell.sch] $net $mode] status output
            if {$status} {
                puts "xschem.test: $cell ($mode): $output"
            }
            lappend result $cell $mode $status
        }
    }
    set result
} {lo4band_core lvs 0 lo4band_core sim 0 lo4band_varactor lvs 0 lo4band_varactor sim 0 lo4band_bank lvs 0 lo4band_bank sim 0 lo4band lvs 0 lo4band sim 0}

puts "xschem.test: cells"

test core-cell {the core holds the pair, the tail, the diode, the tail steps and the line inverters on its eight pins} {
    set netlist [read_netlist [netlist_path $net lvs lo4band_core]]
    set mt3 [find $netlist lo4band_core XMT3]
    set mp2 [find $netlist lo4band_core XMP2]
    list [dict get $netlist cells lo4band_core pins] [counts $netlist lo4band_core] \
        [dict get $mt3 nodes] [parameter $mt3 W] [parameter $mt3 nf] \
        [dict get $mp2 nodes] [parameter $mp2 W] [parameter $mp2 nf] [parameter $mp2 L]
} {{vdd vss ibias outp outn t1 t2 t3} {nfet_01v8 5 nfet_01v8_lvt 2 pfet_01v8 14 pfet_01v8_lvt 2} {tail ibias vdd vdd} 20 2 {outn outp tail tail} 30 6 0.35}

test core-steps {each step's segment has its own gate line, joined to ibias while its line is high and pulled to vdd while it is low} {
    set netlist [read_netlist [netlist_path $net lvs lo4band_core]]
    set names [lmap device [devices $netlist lo4band_core] {dict get $device name}]
    set result [list [lsearch -all -inline -regexp $names {^XM(TS|PS|NS|US)2}]]
    foreach name {XMTS1 XMTS3 XMPS3 XMNS3 XMUS3 XMIP2 XMIN2} {
        set device [find $netlist lo4band_core $name]
        lappend result [dict get $device nodes] [dict get $device model] [parameter $device W] [parameter $device nf]
    }
    set result
} {{} {tail g1 vdd vdd} pfet_01v8 80 8 {tail g3 vdd vdd} pfet_01v8 160 16 {g3 t3b ibias vdd} pfet_01v8 1 1 {g3 t3 ibias vss} nfet_01v8 0.5 1 {g3 t3 vdd vdd} pfet_01v8 1 1 {t2b t2 vdd vdd} pfet_01v8 1 1 {t2b t2 vss vss} nfet_01v8 0.5 1}

test core-step-split {a step of up to 1000 um is one device, and a wider one is split into four} {
    set result {}
    foreach fingers {96 104} {
        set folder [file join $rundir split$fingers]
        ::decor::xschem::write_cells [dict replace $small core_tail_step1 $fingers] $folder
        lassign [run_netlist [file join $folder lo4band_core.sch] [file join $folder netlist] lvs] status output
        set netlist [read_netlist [netlist_path [file join $folder netlist] lvs lo4band_core]]
        set segments [lsearch -all -inline -regexp [lmap device [devices $netlist lo4band_core] {dict get $device name}] {^XMTS1}]
        lappend result $status $segments [parameter [find $netlist lo4band_core [lindex $segments 0]] W]
    }
    set result
} {0 XMTS1 960 0 {XMTS1_1 XMTS1_2 XMTS1_3 XMTS1_4} 260}

test varactor-fingers {a varactor passes its fingers as VM alone in simulation and as m in LVS} {
    set sim [read_text [netlist_path $net sim lo4band_varactor]]
    set lvs [read_text [netlist_path $net lvs lo4band_varactor]]
    set sim_lines [regexp -all -inline -line {^XCV\S+ .*$} $sim]
    set lvs_lines [regexp -all -inline -line {^XCV\S+ .*$} $lvs]
    list [llength $sim_lines] [llength [lsearch -all -regexp $sim_lines { VM=4$}]] [llength [lsearch -all -regexp $sim_lines { m=}]] \
        [llength [lsearch -all -regexp $lvs_lines { m=4$}]] [llength [lsearch -all -regexp $lvs_lines {VM=}]]
} {6 6 0 6 0}

test varactor-cell {the varactor pair couples each gate through MIM and biases it at vbias} {
    set netlist [read_netlist [netlist_path $net lvs lo4band_varactor]]
    set cv [find $netlist lo4band_varactor XCV3N]
    set cg [find $netlist lo4band_varactor XCG2P]
    set chain {}
    foreach name {XRG1P XRG2P XRG3P} {
        set rg [find $netlist lo4band_varactor $name]
        lappend chain [lsort [lrange [dict get $rg nodes] 0 1]] [lindex [dict get $rg nodes] 2] [parameter $rg W] [parameter $rg L]
    }
    list [dict get $netlist cells lo4band_varactor pins] [counts $netlist lo4band_varactor] \
        [dict get $cv nodes] [parameter $cv W] [parameter $cv L] [dict get $cg nodes] $chain
} {{outp outn vtune vbias vss} {cap_mim_m3_1 4 cap_var_lvt 6 res_xhigh_po 6} {gn vtune vss} 5 0.18 {outp gp} {{gp gp1} vss 0.35 40 {gp1 gp2} vss 0.35 40 {gp2 vbias} vss 0.35 40}}

test bank-cell {the bank holds three branches, their switches, drivers and the decoder on ten pins, the lines t1 to t3 among them} {
    set netlist [read_netlist [netlist_path $net lvs lo4band_bank]]
    list [dict get $netlist cells lo4band_bank pins] [counts $netlist lo4band_bank]
} {{outp outn vbias b0 b1 vdd vss t1 t2 t3} {cap_mim_m3_1 12 nfet_01v8 14 pfet_01v8 11 res_xhigh_po 6}}

test bank-switches {each switch sits between its branch's halves with an inverter on its node bias} {
    set netlist [read_netlist [netlist_path $net lvs lo4band_bank]]
    set result {}
    foreach name {XMS1 XMS3 XMDP1 XMDN3} {
        set device [find $netlist lo4band_bank $name]
        lappend result [dict get $device nodes] [dict get $device model] [parameter $device W] [parameter $device nf] [parameter $device L]
    }
    foreach name {XRS1P XRS3N} {
        lappend result [lsort [lrange [dict get [find $netlist lo4band_bank $name] nodes] 0 1]]
    }
    set result
} {{a1p t1 a1n vss} nfet_01v8 40 8 0.15 {a3p t3 a3n vss} nfet_01v8 30 6 0.15 {nb1 t1 vbias vbias} pfet_01v8 1 1 0.15 {nb3 t3 vss vss} nfet_01v8 0.5 1 0.15 {a1p nb1} {a3n nb3}}

test bank-mims {each branch's MIM units run from the tank to its own switch node, bottom plate on the node} {
    set netlist [read_netlist [netlist_path $net lvs lo4band_bank]]
    set result {}
    foreach k {1 2 3} {
        set units [lsearch -all -regexp [lmap device [devices $netlist lo4band_bank] {dict get $device name}] "^XCM${k}_"]
        lappend result [llength $units]
    }
    foreach name {XCM1_1P XCM2_2N XCM3_3P} {
        set device [find $netlist lo4band_bank $name]
        lappend result [dict get $device nodes] [parameter $device W]
    }
    set result
} {2 4 6 {outp a1p} 25 {outn a2n} 20 {outp a3p} 15}

test bank-decoder {the decoder's gates make t1 = b0 or b1, t2 = b1 and t3 = b0 and b1} {
    set netlist [read_netlist [netlist_path $net lvs lo4band_bank]]
    set result {}
    foreach name {XMNORP1 XMNORP2 XMNORN1 XMNORN2 XMBUFP XMBUFN XMNANDP1 XMNANDP2 XMNANDN1 XMNANDN2 XMLP1 XMLN2 XMLP3} {
        lappend result [lrange [dict get [find $netlist lo4band_bank $name] nodes] 0 2]
    }
    set result
} {{nor1 b0 vdd} {t1b b1 nor1} {t1b b0 vss} {t1b b1 vss} {t2b b1 vdd} {t2b b1 vss} {t3b b0 vdd} {t3b b1 vdd} {t3b b0 nand3} {nand3 b1 vss} {t1 t1b vdd} {t2 t2b vss} {t3 t3b vdd}}

test top-cell {lo4band places each cell once, the divider chains and the decoupling} {
    set netlist [read_netlist [netlist_path $net lvs lo4band]]
    set top [dict get $netlist cells lo4band]
    set calls [lmap device [devices $netlist lo4band] {
        if {![string match lo4band* [dict get $device model]]} continue
        list [dict get $device name] [dict get $device nodes] [dict get $device model] [dict get $device parameters]
    }]
    list [dict get $top pins] [counts $netlist lo4band] $calls
} {{vdd vss ibias vtune b0 b1 outp outn} {cap_mim_m3_1 2 lo4band_bank 1 lo4band_core 1 lo4band_spiral 1 lo4band_varactor 1 res_xhigh_po 9} {{XCORE {vdd vss ibias outp outn t1 t2 t3} lo4band_core {}} {XSPIRAL {outp outn} lo4band_spiral {}} {XVARACTOR {outp outn vtune vbias vss} lo4band_varactor {}} {XBANK {outp outn vbias b0 b1 vdd vss t1 t2 t3} lo4band_bank {}}}}

test divider-chains {the divider runs from vdd through four units to vbias and five to vss} {
    set netlist [read_netlist [netlist_path $net lvs lo4band]]
    set edges [dict create]
    foreach device [devices $netlist lo4band] {
        if {[dict get $device model] ne "res_xhigh_po"} continue
        lassign [dict get $device nodes] a b body
        dict lappend edges $a $b
        dict lappend edges $b $a
    }
    # Walk the chain from vdd
    set path vdd
    set previous ""
    set node vdd
    while {$node ne "vss"} {
        set next [lsearch -all -inline -not -exact [dict get $edges $node] $previous]
        if {[llength $next] != 1} {
            break
        }
        set previous $node
        set node [lindex $next 0]
        lappend path $node
    }
    list [lsearch $path vbias] [llength $path] [lindex $path end] \
        [dict get [find $netlist lo4band XCD2] nodes] [parameter [find $netlist lo4band XCD2] W]
} {4 10 vss {vbias vss} 30}

test subcircuit-multiplier {no instance of the project's own cells carries m=} {
    set result {}
    foreach mode {lvs sim} {
        set netlist [read_netlist [netlist_path $net $mode lo4band]]
        dict for {cell body} [dict get $netlist cells] {
            foreach device [devices $netlist $cell] {
                if {[string match lo4band* [dict get $device model]] && [parameter $device m] ne ""} {
                    lappend result $mode [dict get $device name]
                }
            }
        }
    }
    set result
} {}

puts "xschem.test: the spiral's two views"

test spiral-lvs {the LVS form holds one res_generic_m5, in .subckt lo4band_spiral p n} {
    set text [read_text [netlist_path $net lvs lo4band]]
    set netlist [read_netlist [netlist_path $net lvs lo4band]]
    set marker [lindex [devices $netlist lo4band_spiral] 0]
    list [llength [regexp -all -inline -line {^\S+.* sky130_fd_pr__res_generic_m5 } $text]] \
        [dict get $netlist cells lo4band_spiral pins] [llength [devices $netlist lo4band_spiral]] \
        [dict get $marker nodes] [dict get $marker model] [parameter $marker W] [parameter $marker L] \
        [regexp {\.include} $text]
} {1 {p n} 1 {p n} res_generic_m5 15 1 0}

test spiral-sheet {the spiral's own sheet netlists to the same marker as the symbol's LVS view} {
    lassign [run_netlist [file join $folder lo4band_spiral.sch] $net lvs] status output
    set own [lindex [devices [read_netlist [netlist_path $net lvs lo4band_spiral]] lo4band_spiral] 0]
    set placed [lindex [devices [read_netlist [netlist_path $net lvs lo4band]] lo4band_spiral] 0]
    list $status [lsort [dict get $own nodes]] [dict get $own model] \
        [expr {[parameter $own W] == [parameter $placed W]}] [expr {[parameter $own L] == [parameter $placed L]}]
} {0 {n p} res_generic_m5 1 1}

test spiral-sim {the simulation form calls the ladder, includes its file and holds no res_generic_m5} {
    set text [read_text [netlist_path $net sim lo4band]]
    set netlist [read_netlist [netlist_path $net sim lo4band]]
    set spiral [find $netlist lo4band XSPIRAL]
    list [regexp {res_generic_m5} $text] [dict exists $netlist cells lo4band_spiral] \
        [dict get $spiral nodes] [dict get $spiral model] [join [dict get $spiral parameters]] \
        [lsearch -all -inline -regexp [dict get $netlist top] {^\.include}] \
        [lsort [dict keys [dict get $netlist cells]]]
} {0 0 {outp outn} lo4band_spiral_ladder {temp={spiral_temp} freq={spiral_freq}} {{.include spiral/lo4band_spiral_ladder.spice}} {lo4band lo4band_bank lo4band_core lo4band_varactor}}

test sim-junctions {every MOSFET of the simulation form carries the kit symbol's junction areas} {
    set netlist [read_netlist [netlist_path $net sim lo4band]]
    set missing {}
    set count 0
    dict for {cell body} [dict get $netlist cells] {
        foreach device [devices $netlist $cell] {
            if {![string match *fet_01v8* [dict get $device model]]} continue
            incr count
            foreach name {ad as pd ps} {
                if {[parameter $device $name] eq ""} {
                    lappend missing $cell [dict get $device name] $name
                }
            }
        }
    }
    list $count $missing
} {48 {}}

puts "xschem.test: testbench symbol"

test dut-bench {lo4band_dut netlists as one X line, with no .subckt lo4band, in a bench} {
    set bench [file join $folder tb_dut.sch]
    # Draw a bench with the supplies and controls driven, since xschem fails on an undriven input
    set lines [list "v {xschem version=3.4.7 file_version=1.2}" "G {}" "K {}" "V {}" "S {}" "E {}"]
    lappend lines "C {lo4band_dut.sym} 0 0 0 0 {name=x1}"
    set count 0
    foreach {pin x y net} {vdd 0 -120 vdd vss 0 120 0 ibias -140 -60 ibias vtune -140 -20 vtune
                           b0 -140 20 b0 b1 -140 60 b1 outp 140 -20 outp outn 140 20 outn} {
        lappend lines "C {lab_pin.sym} $x $y 0 0 {name=l[incr count] lab=$net}"
    }
    set x -400
    foreach {name symbol value net} {V1 vsource 1.8 vdd V2 vsource 0.9 vtune V3 vsource 0 b0 V4 vsource 1.8 b1 I1 isource 100u ibias} {
        lappend lines "C {$symbol.sym} $x 300 0 0 {name=$name value=$value}"
        lappend lines "C {lab_pin.sym} $x 270 0 0 {name=l[incr count] lab=$net}"
        lappend lines "C {lab_pin.sym} $x 330 0 0 {name=l[incr count] lab=0}"
        incr x 100
    }
    write_text $bench [join $lines \n]\n
    lassign [run_netlist $bench [file join $folder bench] sim] status output
    set text [read_text [netlist_path [file join $folder bench] sim tb_dut]]
    list $status [regexp -all -inline -line {^[xX].*$} $text] [regexp -line {^\.subckt lo4band\M} $text] \
        [regexp -nocase {\.include|\.lib} $text]
} {0 {{x1 vdd 0 ibias vtune b0 b1 outp outn lo4band}} 0 0}

puts "xschem.test: core against the committed schematic"

# The hand-drawn first-cut core, kept from before DECOR wrote the core
# The written core with every step at 0 adds the lines t1 to t3 and their six
# inverter devices to the hand-drawn core's pins and device lines.
test core-first-cut {the core written from the first cut netlists to the hand-drawn core's device lines and the line inverters} {
    set written [file join $rundir first_cut]
    ::decor::xschem::write_cells $first_cut $written
    set result {}
    foreach mode {lvs sim} {
        lassign [run_netlist [file join $written lo4band_core.sch] [file join $written netlist] $mode] status output
        lassign [run_netlist [file join $root tests cases xschem lo4band_core.sch] [file join $rundir committed] $mode] committed output
        set mine [read_netlist [netlist_path [file join $written netlist] $mode lo4band_core]]
        set theirs [read_netlist [netlist_path [file join $rundir committed] $mode lo4band_core]]
        set mine_lines [dict get $mine cells lo4band_core lines]
        set extra [lmap line $mine_lines {
            if {$line in [dict get $theirs cells lo4band_core lines]} continue
            lindex $line 0
        }]
        lappend result $mode $status $committed \
            [expr {[dict get $mine cells lo4band_core pins] eq "[dict get $theirs cells lo4band_core pins] t1 t2 t3"}] \
            [llength $mine_lines] [expr {[llength $mine_lines] - [llength $extra]}] [lsort $extra]
    }
    set result
} {lvs 0 0 1 15 9 {XMIN1 XMIN2 XMIN3 XMIP1 XMIP2 XMIP3} sim 0 0 1 15 9 {XMIN1 XMIN2 XMIN3 XMIP1 XMIP2 XMIP3}}

puts "xschem.test: refused sizes"

test missing-keys {each missing key fails with one line naming it and writes nothing} {
    set result {}
    foreach key [dict keys $small] {
        if {$key in $ignored_keys} continue
        set sizes [dict remove $small $key]
        lassign [refuse $sizes] code errorcode lines exists message
        if {$code != 1 || $errorcode ne {DECOR USAGE} || $lines != 1 || $exists
                || $message ne "decor: xschem: the sizes have no $key"} {
            lappend result $key $message
        }
    }
    list [expr {[dict size $small] - [llength $ignored_keys]}] $result
} {60 {}}

test ignored-keys {the spiral's geometry keys are not needed by the writer} {
    set folder [file join $rundir no_geometry]
    set paths [::decor::xschem::write_cells [dict remove $small {*}$ignored_keys] $folder]
    llength $paths
} 12

test malformed-sizes {malformed sizes fail with one line naming the key and write nothing} {
    set result {}
    foreach {key value} {
        core_nmos_fingers 0  core_nmos_fingers 2.5  core_nmos_fingers -4  core_nmos_fingers abc
        bank1_mim_units -1  decap_units 0  varactor_units {}  gate_resistor_units 0
        core_nmos_l 0  core_nmos_l -0.15  core_nmos_l 0.15u  core_nmos_l abc  core_nmos_l Inf  core_nmos_l 1e400
        bias_resistor_w {}  core_tail_fingers 150  core_tail_fingers 2
        core_tail_step1 -8  core_tail_step1 12  core_tail_step2 8.0  core_tail_step3 abc  core_tail_step3 408
        spiral_model {}  spiral_model {build/my ladder/lo4band_spiral_ladder.spice}
        spiral_model lo4band_spiral.spice  spiral_model {[exec ls]/lo4band_spiral_ladder.spice}
    } {
        set sizes $small
        dict set sizes $key $value
        lassign [refuse $sizes] code errorcode lines exists message
        lappend result [list $key $value $code $errorcode $lines $exists [string match "decor: xschem: size $key is *" $message]]
    }
    lsort -unique [lmap row $result {lrange $row 2 end}]
} {{1 {DECOR USAGE} 1 0 1}}

test least-sizes {the least accepted values just inside each limit write the cells} {
    set sizes $small
    foreach {key value} {core_nmos_fingers 1 bank1_mim_units 1 gate_resistor_units 1 decap_units 1 core_tail_fingers 4 core_nmos_l 0.001 varactor_w 1e-3
                         core_tail_step1 0 core_tail_step2 8 core_tail_step3 400} {
        dict set sizes $key $value
    }
    llength [::decor::xschem::write_cells $sizes [file join $rundir least]]
} 12

test not-a-dict {sizes that are not a dict fail with one line} {
    lrange [refuse {core_nmos_fingers 4 core_nmos_l}] 0 3
} {1 {DECOR USAGE} 1 0}

cleanupTests
