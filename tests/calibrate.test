# DECOR parasitic calibration tests

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require decor
if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
    set ::env(PDK_ROOT) /opt/pdk
}
cd $root
set cases [file join tests cases calibrate]
set good [file join $cases good]
set good_sizes [file join $good sizes.tcl]
set rundir [file join $root build tests calibrate]
file delete -force $rundir
file mkdir $rundir
set decor [file join $root bin decor]

proc case {name} {
    return [file join $::cases $name]
}

proc error_of {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

# Run bin/decor and return its exit status, standard output and standard error
proc run_decor {args} {
    set out [file join $::rundir stdout.txt]
    set err [file join $::rundir stderr.txt]
    set status 0
    if {[catch {exec $::decor {*}$args > $out 2> $err} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "bin/decor did not run: $message"
        }
        set status [lindex $code end]
    }
    set results [list $status]
    foreach path [list $out $err] {
        lappend results [string trimright [::decor::bench::read_text $path] \n]
    }
    return $results
}

# Copy the good case into a run folder, with one file put in place of its own
proc folder_with {name {from {}} {target {}}} {
    set folder [file join $::rundir $name]
    file delete -force $folder
    file mkdir $folder
    foreach path [glob -directory $::good *.spice] {
        file copy $path $folder
    }
    if {$from ne ""} {
        file copy -force [case $from] [file join $folder $target]
    }
    return $folder
}

# Run decor calibrate on a folder and expect one line of failure
#
# Returns the exit status, the line count of standard error, whether no
# table was written, and the line itself.
proc failure_of {folder {sizes {}}} {
    if {$sizes eq ""} {
        set sizes $::good_sizes
    }
    set out [file join $::rundir failed_table.tcl]
    file delete $out
    lassign [run_decor calibrate $folder -out $out -sizes $sizes] status stdout stderr
    return [list $status [llength [split $stderr \n]] [expr {![file exists $out]}] $stderr]
}

# Fit a folder in this process
proc fit_of {folder sizes} {
    set netlists [dict create]
    foreach cell $::decor::calibrate::cells {
        dict set netlists $cell [::decor::calibrate::read_netlist [file join $folder $cell.spice] $cell]
    }
    set sizes [::decor::calibrate::read_sizes $sizes]
    return [::decor::calibrate::values [::decor::calibrate::fit $netlists $sizes [::decor::calibrate::kit_mim]]]
}

# Figures in fF, or as they are for fractions, to six digits
proc figures {values names} {
    set result {}
    foreach name $names {
        set value [dict get $values $name]
        if {[dict get $::decor::calibrate::coefficients $name unit] ne "fraction"} {
            set value [expr {1e15 * $value}]
        }
        lappend result [format %.6g $value]
    }
    return $result
}

# Node loads of outp and outn from an .ac run of the core's C cards alone
#
# Every other net is held at AC ground, and outp and outn are driven with
# 0.5 V each in antiphase at 1 GHz. Returns the mean of the two nodes'
# capacitance in F, each node's quadrature current over omega times its own
# voltage, so that outn's current counts with the sign of its drive.
proc spice_node_load {netlist name} {
    set folder [file join $::rundir $name]
    file mkdir $folder
    set lines [list "* C cards of $netlist, outp and outn in antiphase"]
    set nets {}
    set index 0
    foreach line [split [::decor::bench::read_text $netlist] \n] {
        if {[regexp {^[Cc]\S*\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> a b value]} {
            lappend lines "c[incr index] $a $b $value"
            lappend nets $a $b
        }
    }
    foreach net [lsort -unique $nets] {
        if {$net ni {outp outn}} {
            lappend lines "vground_$net $net 0 dc 0"
        }
    }
    lappend lines "vp outp 0 dc 0 ac 0.5" "vn outn 0 dc 0 ac 0.5 180" \
        ".control" "ac lin 1 1e9 1e9" \
        "let cp = -imag(i(vp)) / (2 * pi * 1e9 * 0.5)" "let cn = imag(i(vn)) / (2 * pi * 1e9 * 0.5)" \
        "print cp cn" ".endc" ".end"
    ::decor::bench::write_file [file join $folder deck.spice] "[join $lines \n]\n"
    ::decor::bench::write_file [file join $folder .spiceinit] "set num_threads=1\n"
    set output [exec sh -c {cd "$1" && ngspice -b deck.spice 2>&1} sh $folder]
    if {![regexp -line {^cp\s*=\s*(\S+)} $output -> cp] || ![regexp -line {^cn\s*=\s*(\S+)} $output -> cn]} {
        error "ngspice printed no cp and cn:\n$output"
    }
    return [expr {($cp + $cn) / 2.0}]
}

puts "calibrate.test: the fit of the small case against the hand figures"

test fit-core {the core's wiring is the hand sum of its cards} -body {
    # Per node 72 fF and 70 fF, so 71 fF a node, 35.5 fF across the tank and
    # 35.5 / 4 = 8.875 fF per pair finger.
    figures [fit_of $good $good_sizes] {core_wiring core_node_wiring core_wiring_finger}
} -result {35.5 71 8.875}

test fit-varactor {the varactor cell's coefficients are the hand figures} -body {
    # A 10 um MIM is 2 fF/um2 x 9.975^2 + 0.19 fF/um x 4 x 9.975 = 206.58225 fF,
    # and four of them 826.329 fF. The gate bars give 8 fF over 8 fingers. The
    # gate nodes hold 3 + 0.5 + 2 x 0.25 fF each to AC ground, 8 fF over
    # 826.329 fF, and 40 fF each beside the MIMs, 80 fF over 826.329 fF. Each
    # tank node holds 6 + 2 x 1 + 0.5 = 8.5 fF.
    figures [fit_of $good $good_sizes] {varactor_gate_wiring bottom_fraction coupling_side_fraction varactor_tank_wiring}
} -result {1 0.00968137 0.0968137 8.5}

test fit-bank {the bank's coefficients are the hand figures} -body {
    # Across the switches 1.4 + 2.8 fF over 6 fingers, and to the gate lines
    # 2 x 0.4 + 2 x 0.8 fF over 12. A 20 um MIM is 813.18225 fF, so the side
    # capacitance is 90 fF over 2 x 206.58225 + 2 x 813.18225 fF. The bottom
    # plate takes 0.00968137 of each MIM, 2.0 fF and 7.872721 fF, from node
    # loads of 5, 5, 10 and 10 + 2 x 0.1 fF, leaving (3 + 3 + 2.127279 +
    # 2.327279) / 4 fF. The tank nodes hold 4 + 0.1 + 2 x 0.1 fF and 4 fF.
    figures [fit_of $good $good_sizes] {switch_across switch_gate_line mim_side_fraction node_wiring bank_tank_wiring}
} -result {0.7 0.2 0.0441278 2.61364 4.15}

test fit-ngspice {an .ac run of the small core's cards gives its node wiring} -body {
    set simulated [spice_node_load [file join $good lo4band_core.spice] spice_small]
    set fitted [dict get [fit_of $good $good_sizes] core_node_wiring]
    list [format %.3f [expr {1e15 * $simulated}]] [expr {abs($simulated / $fitted - 1) < 1e-3}]
} -result {71.000 1}

puts "calibrate.test: bin/decor calibrate on good and broken inputs"

test cli-good {the small case writes a table that reads back as its own fit} -body {
    set out [file join $rundir good_table.tcl]
    lassign [run_decor calibrate $good -out $out -sizes $good_sizes] status stdout stderr
    set table [::decor::calibrate::load $out]
    set verdicts [lsort -unique [lmap row [::decor::calibrate::compare $table [fit_of $good $good_sizes]] {lindex $row 1}]]
    set first [lindex [split [::decor::bench::read_text $out] \n] 0]
    list $status $stderr [dict size $table] $verdicts \
        [string equal $first "# DECOR wrote this file (decor calibrate $good -out $out -sizes $good_sizes); do not edit"]
} -result {0 {} 12 pass 1}

test cli-no-folder {a missing folder fails with one line} -body {
    failure_of [file join $rundir nothing_here]
} -result [list 1 1 1 "decor: calibrate: no folder [file join $rundir nothing_here]"]

test cli-no-netlist {a missing netlist fails with one line} -body {
    set folder [folder_with no_netlist]
    file delete [file join $folder lo4band_bank.spice]
    failure_of $folder
} -result [list 1 1 1 "decor: calibrate: no netlist [file join $rundir no_netlist lo4band_bank.spice] (run signoff extract signoff/lo4band.toml lo4band_bank)"]

test cli-garbled-card {a C card whose value is not a number fails with one line} -body {
    failure_of [folder_with garbled_card core_garbled_card.spice lo4band_core.spice]
} -result [list 1 1 1 "decor: calibrate: [file join $rundir garbled_card lo4band_core.spice] line 19: capacitor Cw3 has value '2e-1x4', not a number"]

test cli-cut {a netlist cut short before .ends fails with one line} -body {
    failure_of [folder_with cut core_cut.spice lo4band_core.spice]
} -result [list 1 1 1 "decor: calibrate: [file join $rundir cut lo4band_core.spice] ends before .ends, so it is cut short"]

test cli-no-subckt {a netlist without .subckt fails with one line} -body {
    failure_of [folder_with no_subckt core_no_subckt.spice lo4band_core.spice]
} -result [list 1 1 1 "decor: calibrate: [file join $rundir no_subckt lo4band_core.spice] holds no .subckt lo4band_core before line 4"]

test cli-no-port {a core without the port outp fails with one line} -body {
    failure_of [folder_with no_port core_no_outp.spice lo4band_core.spice]
} -result [list 1 1 1 "decor: calibrate: [file join $rundir no_port lo4band_core.spice]: .subckt lo4band_core has no port outp"]

test cli-no-gate {a varactor cell whose MIMs meet no varactor gate fails with one line} -body {
    failure_of [folder_with no_gate varactor_no_gate.spice lo4band_varactor.spice]
} -result [list 1 1 1 "decor: calibrate: [file join $rundir no_gate lo4band_varactor.spice]: net net_5_1 holds a MIM from outp but no varactor gate"]

test cli-no-switch {a bank whose MIM meets no switch fails with one line} -body {
    failure_of [folder_with no_switch bank_no_switch.spice lo4band_bank.spice]
} -result [list 1 1 1 "decor: calibrate: [file join $rundir no_switch lo4band_bank.spice]: net net_40_3 holds a MIM from outp but no switch to the other side"]

test cli-stale-sizes {sizes that the extraction does not match fail with one line} -body {
    lassign [failure_of [folder_with stale] [case sizes_stale.tcl]] status lines unwritten message
    list $status $lines $unwritten [string match "decor: calibrate: *: the branch on net_40_3 and net_41_3 (4 switch fingers, 1 MIMs a side) matches no branch of the sizes file; extract again after make build" $message]
} -result {1 1 1 1}

test cli-no-out {a missing -out fails with one line} -body {
    lassign [run_decor calibrate $good -sizes $good_sizes] status stdout stderr
    list $status $stderr
} -result {1 {decor: calibrate: option -out is required}}

puts "calibrate.test: reading a table"

test load-good {a table reads as twelve coefficients in SI units} -body {
    set table [::decor::calibrate::load [case table_good.tcl]]
    list [dict size $table] [dict get $table node_wiring] [dict get $table mim_side_fraction]
} -result {12 2.6136e-15 0.044128}

test load-no-file {a missing table fails} -body {
    error_of {::decor::calibrate::load [case table_none.tcl]}
} -result "decor: calibrate: no parasitic table [case table_none.tcl] (run decor calibrate build/extracted -out [case table_none.tcl])"

test load-garbled {a value that is not a number fails} -body {
    error_of {::decor::calibrate::load [case table_garbled.tcl]}
} -result "decor: calibrate: [case table_garbled.tcl] line 62 gives node_wiring the value '2.6136e-1x5', not a number"

test load-missing {a missing coefficient fails} -body {
    error_of {::decor::calibrate::load [case table_missing.tcl]}
} -result "decor: calibrate: [case table_missing.tcl] has no node_wiring"

test load-command {a command in a table fails and does not run} -body {
    list [error_of {::decor::calibrate::load [case table_command.tcl]}] [file exists [case table_good.tcl]]
} -result [list "decor: calibrate: [case table_command.tcl] line 62 is not a 'set NAME VALUE' line" 1]

puts "calibrate.test: the refit against the committed table"

# Compare one coefficient and return its verdict
proc verdict_of {name old new} {
    set committed [::decor::calibrate::load [case table_good.tcl]]
    set refit $committed
    dict set committed $name $old
    dict set refit $name $new
    foreach row [::decor::calibrate::compare $committed $refit] {
        if {[lindex $row 0] eq $name} {
            return [lindex $row 1]
        }
    }
    return "no row"
}

test compare-high {a refit just past 5 % high fails, and just inside passes} -body {
    list [verdict_of switch_across 1e-15 1.0501e-15] [verdict_of switch_across 1e-15 1.0499e-15]
} -result {fail pass}

test compare-low {a refit just past 5 % low fails, and just inside passes} -body {
    list [verdict_of node_wiring 8e-15 7.5992e-15] [verdict_of node_wiring 8e-15 7.6008e-15]
} -result {fail pass}

test compare-fraction {a fraction is held to 5 % both ways} -body {
    list [verdict_of mim_side_fraction 0.044 0.046202] [verdict_of mim_side_fraction 0.044 0.046198] \
        [verdict_of mim_side_fraction 0.044 0.041798] [verdict_of mim_side_fraction 0.044 0.041802]
} -result {fail pass fail pass}

test compare-floor {a capacitance below 0.05 fF is held to 2.5 aF both ways} -body {
    list [verdict_of switch_gate_line 0.04e-15 0.0426e-15] [verdict_of switch_gate_line 0.04e-15 0.0424e-15] \
        [verdict_of switch_gate_line 0.04e-15 0.0374e-15] [verdict_of switch_gate_line 0.04e-15 0.0376e-15]
} -result {fail pass fail pass}

test compare-missing {a coefficient missing from either table fails} -body {
    set table [::decor::calibrate::load [case table_good.tcl]]
    set short [dict remove $table bank_tank_wiring]
    set rows [concat [::decor::calibrate::compare $short $table] [::decor::calibrate::compare $table $short]]
    lmap row $rows {expr {[lindex $row 0] eq "bank_tank_wiring" ? [lrange $row 1 end] : [continue]}}
} -result {{fail {is missing from the committed table}} {fail {is missing from the refit table}}}

test compare-unknown {a name that is no coefficient fails} -body {
    set table [::decor::calibrate::load [case table_good.tcl]]
    set extra $table
    dict set extra gate_wiring 1e-15
    lmap row [::decor::calibrate::compare $table $extra] {expr {[lindex $row 1] eq "fail" ? [lindex $row 0] : [continue]}}
} -result {gate_wiring}

test cli-check-pass {decor calibrate -check passes against its own table} -body {
    lassign [run_decor calibrate $good -out [file join $rundir check_table.tcl] -sizes $good_sizes \
        -check [case table_good.tcl]] status stdout stderr
    list $status [regexp {every coefficient agrees} $stdout] $stderr
} -result {0 1 {}}

test cli-check-fail {decor calibrate -check names the coefficient that misses} -body {
    lassign [run_decor calibrate $good -out [file join $rundir check_table.tcl] -sizes $good_sizes \
        -check [case table_switch_high.tcl]] status stdout stderr
    list $status [regexp -line {^  switch_across +FAIL 0\.742 fF committed, 0\.7 fF refit, -5\.66 %$} $stdout] $stderr
} -result [list 1 1 "decor: calibrate: the refit misses [case table_switch_high.tcl] by more than 5 % in switch_across"]

puts "calibrate.test: the committed table against build/extracted"

# Fail, naming the files, when the extraction is not there
# make test runs make calibrate-check, which extracts the three cells, before this file.
proc missing_inputs {} {
    set missing {}
    foreach path [list build/extracted/lo4band_core.spice build/extracted/lo4band_varactor.spice \
        build/extracted/lo4band_bank.spice build/lo4band/sizes.tcl] {
        if {![file isfile $path]} {
            lappend missing $path
        }
    }
    if {[llength $missing]} {
        return "missing [join $missing { and }] (run make calibrate-check)"
    }
    return ""
}

test committed-table {the committed table agrees with a fresh fit of build/extracted} -body {
    set missing [missing_inputs]
    if {$missing ne ""} {
        return $missing
    }
    set rows [::decor::calibrate::compare [::decor::calibrate::load plans/lo4band_parasitics.tcl] \
        [fit_of build/extracted build/lo4band/sizes.tcl]]
    lmap row $rows {expr {[lindex $row 1] eq "pass" ? [continue] : $row}}
} -result {}

test committed-ngspice {an .ac run of the extracted core's cards gives its node wiring} -body {
    set missing [missing_inputs]
    if {$missing ne ""} {
        return $missing
    }
    set simulated [spice_node_load build/extracted/lo4band_core.spice spice_extracted]
    set fitted [dict get [fit_of build/extracted build/lo4band/sizes.tcl] core_node_wiring]
    expr {abs($simulated / $fitted - 1) < 1e-3 ? "agree" : "simulated $simulated F against $fitted F"}
} -result {agree}

cleanupTests
