# decor device characterisation tests
#
# The characterisation runs at tt and 27 C into build/tests/devices, and its
# figures are held to ranges that a factor of 2 would leave. The switch's
# on-resistance and one varactor bias are measured again by a second method
# in a deck of the test's own. The corner list, the log reader, the MIM fit
# and the device file reader each fail with one line on bad input.

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require decor

if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
    set ::env(PDK_ROOT) /opt/pdk
}
set rundir [file join $root build tests devices]
file delete -force $rundir
file mkdir $rundir

proc within {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance * abs($expected)}]
}

proc inside {value low high} {
    return [expr {$value >= $low && $value <= $high}]
}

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

# Run a script and report how it failed
#
# Returns the error code's first word, whether the message is one line and
# whether it matches pattern, or passed when the script did not fail.
proc refuse {pattern script} {
    set status [catch {uplevel 1 $script} message options]
    if {!$status} {
        return passed
    }
    return [list [lindex [dict get $options -errorcode] 0] [expr {[string first \n $message] < 0}] \
        [regexp -- $pattern $message]]
}

proc accepted {script} {
    return [expr {![catch {uplevel 1 $script}]}]
}

# Find the row of a sweep at one bias
proc row_at {rows bias} {
    foreach row $rows {
        if {abs([lindex $row 0] - $bias) < 1e-6} {
            return $row
        }
    }
    error "no row at $bias"
}

# Run a script in a child tclsh with the package loaded and PATH set
#
# Returns the child's last line of output, the error line or "passed".
proc child {path script} {
    set file [file join $::rundir child.tcl]
    write_text $file "lappend auto_path [list [file join $::root lib]]
package require decor
set ::env(PATH) [list $path]
if {\[catch {$script} message\]} {
    puts \$message
} else {
    puts passed
}
"
    return [lindex [split [string trim [exec [info nameofexecutable] $file 2>@1]] \n] end]
}

# Leave out of PATH every folder that holds an ngspice
proc path_without_ngspice {} {
    set kept {}
    foreach folder [split $::env(PATH) :] {
        if {$folder ne "" && ![file executable [file join $folder ngspice]]} {
            lappend kept $folder
        }
    }
    return [join $kept :]
}

puts "devices.test: the corner list"

test devices-corners-good {triples of name, process and temperature are read} -body {
    dict keys [::decor::devices::read_corners {tt tt 27 ss_cold ss -40 ff_hot ff 125}]
} -result {tt ss_cold ff_hot}

test devices-corners-cold {-55 C passes and -55.1 C fails} -body {
    list [accepted {::decor::devices::read_corners {cold tt -55}}] \
        [refuse {outside} {::decor::devices::read_corners {cold tt -55.1}}]
} -result {1 {DECOR 1 1}}

test devices-corners-hot {175 C passes and 175.1 C fails} -body {
    list [accepted {::decor::devices::read_corners {hot tt 175}}] \
        [refuse {outside} {::decor::devices::read_corners {hot tt 175.1}}]
} -result {1 {DECOR 1 1}}

test devices-corners-process {a process that is no section of the kit's library fails} -body {
    refuse {process 'nokit'} {::decor::devices::read_corners {tt nokit 27}}
} -result {DECOR 1 1}

test devices-corners-garbled {a garbled temperature, name or count fails} -body {
    list [refuse {temperature 'cold'} {::decor::devices::read_corners {tt tt cold}}] \
        [refuse {temperature 'nan'} {::decor::devices::read_corners {tt tt nan}}] \
        [refuse {name 'Tt'} {::decor::devices::read_corners {Tt tt 27}}] \
        [refuse {triples} {::decor::devices::read_corners {tt tt}}] \
        [refuse {triples} {::decor::devices::read_corners {}}]
} -result {{DECOR 1 1} {DECOR 1 1} {DECOR 1 1} {DECOR 1 1} {DECOR 1 1}}

test devices-corners-twice {a corner given twice fails} -body {
    refuse {twice} {::decor::devices::read_corners {tt tt 27 tt ss 27}}
} -result {DECOR 1 1}

test devices-corners-reserved {a corner may not take the name of a MIM capacitance run} -body {
    refuse {taken} {::decor::devices::read_corners {cap_high tt 27}}
} -result {DECOR 1 1}

puts "devices.test: sweeps, junctions and the MIM fit"

test devices-sweeps {the sweeps hold the planned points} -body {
    set nmos [::decor::devices::sweep 0.40 1.00 0.02]
    set varactor [::decor::devices::sweep -1.60 1.60 0.05]
    list [llength $nmos] [lindex $nmos 0] [lindex $nmos end] [llength $varactor] [lindex $varactor 32] \
        [llength [::decor::devices::sweep 0.30 1.10 0.02]] [::decor::devices::ramp]
} -result {31 0.40 1.00 65 0.00 41 {0 0.80 0.02}}

test devices-junctions-symbol {the kit's nfet symbol holds the area formulas that junctions follows} -body {
    set symbol [read_text [file join $::env(PDK_ROOT) sky130A libs.tech xschem sky130_fd_pr nfet_01v8_lvt.sym]]
    list [string match "*ad=*'int((nf+1)/2) * W/nf * 0.29'*" $symbol] \
        [string match "*as=*'int((nf+2)/2) * W/nf * 0.29'*" $symbol] \
        [string match "*pd=*'2*int((nf+1)/2) * (W/nf + 0.29)'*" $symbol] \
        [string match "*ps=*'2*int((nf+2)/2) * (W/nf + 0.29)'*" $symbol]
} -result {1 1 1 1}

test devices-junctions {one finger of 5 um and of 20 um, and two fingers of 10 um} -body {
    list [::decor::devices::junctions 5 1] [::decor::devices::junctions 20 1] [::decor::devices::junctions 10 2]
} -result {{ad=1.45 as=1.45 pd=10.58 ps=10.58} {ad=5.8 as=5.8 pd=40.58 ps=40.58} {ad=1.45 as=2.9 pd=10.58 ps=21.16}}

test devices-fit {two squares give back the area and perimeter that made them} -body {
    set c10 [expr {2e-3 * 1e-10 + 1.9e-10 * 4e-5}]
    set c20 [expr {2e-3 * 4e-10 + 1.9e-10 * 8e-5}]
    lassign [::decor::devices::fit_squares {10 20} [list $c10 $c20]] area perimeter
    list [within $area 2e-3 1e-5] [within $perimeter 1.9e-10 1e-5]
} -result {1 1}

test devices-fit-equal {two equal squares cannot be fitted} -body {
    refuse {two different squares} {::decor::devices::fit_squares {10 10} {2e-13 2e-13}}
} -result {DECOR 1 1}

test devices-least-q {the least Q is picked in either order} -body {
    list [::decor::devices::least_q {2462 3100}] [::decor::devices::least_q {3100 2462}]
} -result {2462 2462}

test devices-quality {a capacitor with no loss has no Q} -body {
    list [::decor::devices::quality tt mim 1e-12 1e-6 1e9] [refuse {no Q} {::decor::devices::quality tt mim 1e-12 0 1e9}]
} -result {6283.19 {DECOR 1 1}}

test devices-resistor-fit {a resistor that grows with length is fitted, and one that does not fails} -body {
    # (368777 - 73584.9) ohm / 40 um = 7379.8 ohm/um, and 73584.9 - 73798.0 = -213.1 ohm of ends
    list [::decor::devices::fit_resistor tt {10 50} {73584.9 368777}] \
        [accepted {::decor::devices::fit_resistor tt {10 50} {1000 1000.001}}] \
        [refuse {no resistance per length} {::decor::devices::fit_resistor tt {10 50} {1000 1000}}] \
        [refuse {no resistance per length} {::decor::devices::fit_resistor tt {10 50} {2000 1000}}] \
        [refuse {longer second length} {::decor::devices::fit_resistor tt {50 10} {1000 2000}}]
} -result {{7.3798e+09 -213.125} 1 {DECOR 1 1} {DECOR 1 1} {DECOR 1 1}}

test devices-sweep-check {a printed sweep point 0.1 mV off passes and 0.2 mV off fails} -body {
    list [accepted {::decor::devices::check_sweep tt nmos vgs {0.4 0.4201} {0.40 0.42}}] \
        [refuse {reads 0.4202 where the sweep puts 0.42} {::decor::devices::check_sweep tt nmos vgs {0.4 0.4202} {0.40 0.42}}] \
        [refuse {holds 1 points, not 2} {::decor::devices::check_sweep tt nmos vgs {0.4} {0.40 0.42}}]
} -result {1 {DECOR 1 1} {DECOR 1 1}}

puts "devices.test: the log reader"

set groups [dict create nmos [list {vgs gm} 3] mim [list {0 1} 2]]
set good_log "Note: no compatibility mode\n Reference value :  4.00000e-01\rDATA nmos vgs 0.4 0.42 0.44
DATA nmos gm 2.5E-06 4.2E-06 7.0E-06\nDATA mim 0 2.06582E-13 2.49068E-07\nDATA mim 1 8.13182E-13 3.32015E-06\n"

# Replace one line of the good log
proc log_with {old new} {
    set text [string map [list $old $new] $::good_log]
    if {$text eq $::good_log} {
        error "log_with: no '$old' in the good log"
    }
    return $text
}

test devices-log-good {every figure is read, also after a progress line that ends in a carriage return} -body {
    set figures [::decor::devices::parse_log tt $good_log $groups]
    list [dict get $figures nmos vgs] [dict get $figures mim 1]
} -result {{0.4 0.42 0.44} {8.13182E-13 3.32015E-06}}

test devices-log-broken {a broken DATA line fails as an unparsed line} -body {
    refuse {corner tt: unparsed line 'DATA nmos'} {::decor::devices::parse_log tt [log_with "DATA nmos gm 2.5E-06 4.2E-06 7.0E-06" "DATA nmos"] $groups}
} -result {DECOR 1 1}

test devices-log-unknown {a DATA line of no planned figure fails as an unparsed line} -body {
    list [refuse {corner tt: unparsed line} {::decor::devices::parse_log tt [log_with "DATA mim 1" "DATA mom 1"] $groups}] \
        [refuse {corner tt: unparsed line .* no figure cgg} {::decor::devices::parse_log tt [log_with "DATA nmos gm" "DATA nmos cgg"] $groups}]
} -result {{DECOR 1 1} {DECOR 1 1}}

test devices-log-missing {a missing figure fails, naming the corner and the figure} -body {
    refuse {corner tt: figure 1 of mim is missing} {::decor::devices::parse_log tt [log_with "DATA mim 1 8.13182E-13 3.32015E-06\n" ""] $groups}
} -result {DECOR 1 1}

test devices-log-count {a figure with a value too few or too many fails} -body {
    list [refuse {figure gm of nmos holds 2 values, not 3} {::decor::devices::parse_log tt [log_with "4.2E-06 7.0E-06" "4.2E-06"] $groups}] \
        [refuse {figure gm of nmos holds 4 values, not 3} {::decor::devices::parse_log tt [log_with "4.2E-06 7.0E-06" "4.2E-06 7.0E-06 1e-5"] $groups}]
} -result {{DECOR 1 1} {DECOR 1 1}}

test devices-log-nan {nan, inf and a garbled number fail, naming the figure} -body {
    list [refuse {figure gm of nmos is not a number: 'nan'} {::decor::devices::parse_log tt [log_with "4.2E-06" "nan"] $groups}] \
        [refuse {figure 0 of mim is not a number: '-inf'} {::decor::devices::parse_log tt [log_with "2.49068E-07" "-inf"] $groups}] \
        [refuse {figure vgs of nmos is not a number: '0.42x'} {::decor::devices::parse_log tt [log_with "0.42" "0.42x"] $groups}]
} -result {{DECOR 1 1} {DECOR 1 1} {DECOR 1 1}}

test devices-log-twice {a figure printed twice fails} -body {
    refuse {printed twice} {::decor::devices::parse_log tt "$good_log\nDATA mim 0 1e-13 1e-7\n" $groups}
} -result {DECOR 1 1}

test devices-log-error {an ngspice error fails, even inside a progress line} -body {
    list [refuse {ngspice printed} {::decor::devices::parse_log tt "Error: no such vector vwv0\n$good_log" $groups}] \
        [refuse {ngspice printed} {::decor::devices::parse_log tt " Reference value :  4.0e-01Warning from checkvalid: vector v is not available\n$good_log" $groups}]
} -result {{DECOR 1 1} {DECOR 1 1}}

test devices-log-empty {a log without figures fails} -body {
    refuse {figure vgs of nmos is missing} {::decor::devices::parse_log tt "Note: no simulation\n" $groups}
} -result {DECOR 1 1}

puts "devices.test: characterisation without a working ngspice"

test devices-no-ngspice {characterise fails with one line when ngspice is not on PATH} -body {
    set folder [file join $rundir no_ngspice]
    set output [child [path_without_ngspice] [list ::decor::devices::characterise $folder {tt tt 27}]]
    list $output [file exists [file join $folder tt deck.spice]]
} -result {{decor: devices: ngspice is not on PATH} 0}

test devices-failed-run {a run that exits non-zero fails with one line and leaves no device file} -body {
    set bin [file join $rundir fake_bin]
    write_text [file join $bin ngspice] "#!/bin/sh\necho 'this ngspice stops at once'\nexit 3\n"
    file attributes [file join $bin ngspice] -permissions 0755
    set folder [file join $rundir failed_run]
    set output [child "$bin:[path_without_ngspice]" [list ::decor::devices::characterise $folder {tt tt 27}]]
    list [string match "decor: devices: corner *: ngspice exited with 3 (see *ngspice.log)" $output] \
        [file exists [file join $folder devices.tcl]]
} -result {1 0}

puts "devices.test: characterisation at tt and 27 C"

set started [clock milliseconds]
set devices [::decor::devices::characterise [file join $rundir tt] {tt tt 27}]
puts [format "devices.test: one corner in %.1f s" [expr {([clock milliseconds] - $started) / 1000.0}]]
set tt [dict get $devices tt]

test devices-file {the file starts with DECOR's line and reads back as the returned dict} -body {
    set path [file join $rundir tt devices.tcl]
    set loaded [::decor::devices::load $path {tt}]
    list [lindex [split [read_text $path] \n] 0] [expr {[::decor::devices::file_text $loaded] eq [::decor::devices::file_text $devices]}]
} -result {{# DECOR wrote this file (decor size vco device characterisation); do not edit} 1}

test devices-rows {the rows cover the sweeps, the tail's Vsg up to 1.40 V} -body {
    list [llength [dict get $tt nmos rows]] [llength [dict get $tt pmos rows]] \
        [llength [dict get $tt tail l0.5 rows]] [llength [lindex [dict get $tt tail l1.0 rows] 0 2]] \
        [llength [dict get $tt varactor l0.18 w20 rows]] [lindex [dict get $tt nmos rows] end 0] [lindex [dict get $tt pmos rows] end 0] \
        [lindex [dict get $tt tail l1.0 rows] end 0]
} -result {31 41 41 12 65 1.00 1.10 1.40}

test devices-nmos-gm-id {NMOS gm/Id at Vgs 0.7 V lies between 9 and 20 per V, and Cgg near 3.4 fF a finger} -body {
    lassign [row_at [dict get $tt nmos rows] 0.70] vgs id gm gds cgg
    list [inside [expr {$gm / $id}] 9 20] [inside $cgg 2.5e-15 4.5e-15] [inside $id 40e-6 160e-6]
} -result {1 1 1}

test devices-pmos {PMOS at Vsg 0.8 V carries 50 uA to 200 uA a finger with Cgg of 7 fF to 14 fF} -body {
    lassign [row_at [dict get $tt pmos rows] 0.80] vsg id gm gds cgg
    list [inside $id 50e-6 200e-6] [inside $cgg 7e-15 14e-15] [inside [expr {$gm / $id}] 2.5 6]
} -result {1 1 1}

test devices-tail {the tail's current rises with Vsd and the diode sits near its Vsd = Vsg column} -body {
    set row [row_at [dict get $tt tail l0.5 rows] 1.00]
    lassign $row vsg diode currents saturations
    set rising [expr {[lindex $currents 0] < [lindex $currents 5] && [lindex $currents 5] < [lindex $currents end]}]
    list $rising [within $diode [lindex $currents [lsearch [dict get $tt tail vsd] 1.00]] 1e-3] [inside [lindex $saturations end] 0.05 0.5]
} -result {1 1 1}

test devices-varactor-ratio {varactor Cmax/Cmin at L 0.18 um lies between 2.5 and 4 at 1.6 GHz} -body {
    set ratios {}
    foreach w {w5 w20} {
        set capacitances [lmap row [dict get $tt varactor l0.18 $w rows] {lindex $row 1}]
        lappend ratios [inside [expr {[tcl::mathfunc::max {*}$capacitances] / [tcl::mathfunc::min {*}$capacitances]}] 2.5 4]
    }
    set ratios
} -result {1 1}

# Series capacitance of an admittance, which the varactor's gate resistance leaves unchanged
proc series {c g} {
    set omega [expr {2 * acos(-1) * 1.6e9}]
    return [expr {$c + $g * $g / ($omega * $omega * $c)}]
}

test devices-varactor-width {the L 0.18 um varactor's series Cmax grows about fourfold from W 5 um to W 20 um} -body {
    set largest {}
    foreach w {w5 w20} {
        set most 0.0
        foreach row [dict get $tt varactor l0.18 $w rows] {
            set most [expr {max($most, [series [lindex $row 1] [lindex $row 2]])}]
        }
        lappend largest $most
    }
    inside [expr {[lindex $largest 1] / [lindex $largest 0]}] 3.5 4.5
} -result 1

test devices-mim {MIM area near 2.00, 2.231 and 1.778 fF/um2 at typical, cap high and cap low, Q above 600} -body {
    set mim [dict get $tt mim]
    list [within [dict get $mim area] 2.0e-3 0.03] [within [dict get $mim area_high] 2.231e-3 0.03] \
        [within [dict get $mim area_low] 1.778e-3 0.03] [within [expr {[dict get $mim area_high] / [dict get $mim area]}] 1.1155 0.01] \
        [expr {[dict get $mim q] > 600}]
} -result {1 1 1 1 1}

test devices-switch {the switch's Ron x W lies between 400 and 900 ohm um and its off C between 0.2 and 0.5 fF/um} -body {
    set switch [dict get $tt switch]
    list [inside [expr {[dict get $switch ron] * 5}] 400 900] [inside [expr {[dict get $switch off_c] / 5e-6}] 0.2e-9 0.5e-9] \
        [within [dict get $switch off_c] [expr {[dict get $switch off_cds] + ([dict get $switch off_cdg] + [dict get $switch off_cdb]) / 2}] 0.02]
} -result {1 1 1}

test devices-resistor {res_xhigh_po at W 0.35 um has 5 to 10 kohm per um} -body {
    inside [expr {[dict get $tt resistor per_length] * 1e-6}] 5e3 10e3
} -result 1

puts "devices.test: the switch and a varactor by a second method"

# Put the switch at 10 mV, and step one varactor's gate by 10 mV and integrate the well's charge
set vgw 0.00
set well 0.7
set low [expr {$well + $vgw - 0.005}]
set high [expr {$well + $vgw + 0.005}]
set deck [list "* devices.test second method, tt at 27 C" {*}[::decor::devices::section_lines tt] ".temp 27"]
lappend deck "vd d 0 dc 0.01" "vg g 0 dc 1.8" \
    [::decor::devices::mos s d g 0 0 sky130_fd_pr__nfet_01v8 0.15 5] \
    "vgate gate 0 pwl(0 $low 10n $low 110n $high 120n $high)" "vwell well 0 dc $well" \
    "xv gate well 0 sky130_fd_pr__cap_var_lvt W=5 L=0.18 VM=1" \
    .control "set num_threads=1" op "let ron = 0.01/abs(i(vd))" "echo CHECK ron \$&ron" \
    "tran 0.2n 120n 0 0.2n" "meas tran charge integ i(vwell) from=0 to=120n" "echo CHECK charge \$&charge" .endc .end
set folder [file join $rundir second]
write_text [file join $folder deck.spice] "[join $deck \n]\n"
write_text [file join $folder .spiceinit] "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
set saved [pwd]
cd $folder
set second_status [catch {exec ngspice -b deck.spice > ngspice.log 2>@1} second_message]
cd $saved
set second_log [read_text [file join $folder ngspice.log]]

proc checked {name} {
    if {$::second_status} {
        error "the second-method run failed: $::second_message"
    }
    if {[regexp -nocase -line {^.*\m(error|aborted|singular)\M.*$} $::second_log line]} {
        error "the second-method run printed '$line'"
    }
    if {![regexp -line "^CHECK $name (\\S+)\$" $::second_log -> value] || ![string is double -strict $value]} {
        error "no $name in [file join $::folder ngspice.log]"
    }
    return $value
}

test devices-switch-second {Ron from gds at Vds = 0 is Vds/Id of a separate .op at 10 mV within 5 %} -body {
    within [dict get $tt switch ron] [checked ron] 0.05
} -result 1

test devices-varactor-second {the series C from the .ac at Vgw 0 V is dQ/dV of a 10 mV charge step within 3 %} -body {
    lassign [row_at [dict get $tt varactor l0.18 w5 rows] $vgw] - c g
    within [series $c $g] [expr {[checked charge] / 0.01}] 0.03
} -result 1

puts "devices.test: the device file reader"

set path [file join $rundir tt devices.tcl]
set text [read_text $path]

test devices-load-missing {a missing file fails} -body {
    refuse {cannot read} {::decor::devices::load [file join $rundir none.tcl]}
} -result {DECOR 1 1}

test devices-load-garbled {a file with unbalanced braces, a loop or a substitution fails as garbled} -body {
    set broken [file join $rundir broken.tcl]
    write_text $broken [string range $text 0 end-3]
    set looping [file join $rundir looping.tcl]
    write_text $looping "[lindex [split $text \n] 0]\nwhile 1 {}\n"
    set substituted [file join $rundir substituted.tcl]
    write_text $substituted "[lindex [split $text \n] 0]\nset devices \[while 1 {}\]\n"
    list [refuse {garbled} {::decor::devices::load $broken}] [refuse {garbled} {::decor::devices::load $looping}] \
        [refuse {garbled} {::decor::devices::load $substituted}]
} -result {{DECOR 1 1} {DECOR 1 1} {DECOR 1 1}}

test devices-load-first-line {a file without DECOR's first line fails} -body {
    set other [file join $rundir other.tcl]
    write_text $other "# set by hand\n[join [lrange [split $text \n] 1 end] \n]"
    refuse {does not begin} {::decor::devices::load $other}
} -result {DECOR 1 1}

test devices-load-corner {a corner the caller needs and the file lacks fails} -body {
    list [accepted {::decor::devices::load $path {tt}}] [refuse {no corner ss_hot} {::decor::devices::load $path {tt ss_hot}}]
} -result {1 {DECOR 1 1}}

test devices-load-key {a file without the NMOS rows or the MIM's cap-low area fails, naming the key} -body {
    set no_rows [file join $rundir no_rows.tcl]
    set entry [dict get $devices tt]
    dict unset entry nmos rows
    write_text $no_rows [::decor::devices::file_text [dict create tt $entry]]
    set no_low [file join $rundir no_low.tcl]
    set entry [dict get $devices tt]
    dict unset entry mim area_low
    write_text $no_low [::decor::devices::file_text [dict create tt $entry]]
    list [refuse {corner tt nmos has no key rows} {::decor::devices::load $no_rows}] \
        [refuse {corner tt mim has no key area_low} {::decor::devices::load $no_low}]
} -result {{DECOR 1 1} {DECOR 1 1}}

test devices-load-nan {a nan in a row fails} -body {
    set with_nan [file join $rundir with_nan.tcl]
    set entry [dict get $devices tt]
    dict set entry switch ron nan
    write_text $with_nan [::decor::devices::file_text [dict create tt $entry]]
    refuse {switch ron holds 'nan'} {::decor::devices::load $with_nan}
} -result {DECOR 1 1}

cleanupTests
