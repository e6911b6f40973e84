# decor size vco tests

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require decor
cd $root

set cases [file join $root tests cases size_vco]
set scratch [file join $root build tests size_vco]
file delete -force $scratch
file mkdir $scratch

# Keep the test plans' describing-function tables between runs, since they take minutes
set tables [file join $root build tests size_vco_describing]
file mkdir $tables

# Run a command and return its error line, or ok
proc outcome {script} {
    if {[catch {uplevel 1 $script} message options]} {
        if {[lindex [dict get $options -errorcode] 0] ne "DECOR"} {
            return "crash: $message"
        }
        return $message
    }
    return ok
}

# Plan reading
test plan-lo4band {the lo4band plan reads whole and sorts its bands} -body {
    set plan [::decor::vco::read_plan plans/lo4band.tcl]
    list [llength [dict get $plan bands]] [lindex [dict get $plan bands] 0] [llength [dict get $plan corners]] \
        [format %.3g [dict get $plan load_max]]
} -result {4 {1600000000.0 1700000000.0} 7 4e-14}

test plan-reversed {bands in another order read as the same plan} -body {
    set a [::decor::vco::read_plan plans/lo4band.tcl]
    set b [::decor::vco::read_plan $cases/plan_reversed.tcl]
    expr {[dict get $a bands] eq [dict get $b bands]}
} -result 1

foreach {name file pattern} {
    command plan_command.tcl {*line 16 is not a 'set name value' line*}
    substitution plan_substitution.tcl {*line 25 holds a substitution*}
    missing plan_missing_key.tcl {*has no tank_wiring}
    unknown plan_unknown_key.tcl {*line 33 sets an unknown key 'colour'*}
    malformed plan_malformed.tcl {*line 30: load_max '40ff' is not a number*}
    odd plan_odd_bands.tcl {*bands holds 7 edges*}
    overlap plan_overlap.tcl {*overlapping bands*}
    absent no_such_plan.tcl {*does not exist*}
} {
    test plan-$name "a plan that is $name fails with one line" -body {
        set message [outcome {::decor::vco::read_plan [file join $cases $file]}]
        list [string match $pattern $message] [llength [split $message \n]]
    } -result {1 1}
}

test plan-fails-writes-nothing {a failing plan leaves the output folder unwritten} -body {
    set out [file join $scratch not_written]
    set message [outcome {::decor::vco::command -plan [file join $cases plan_unknown_key.tcl] -out $out}]
    list [string match "*unknown key*" $message] [file exists $out]
} -result {1 0}

test plan-corner-names {corners take the names of the locked limits} -body {
    ::decor::vco::read_corners {tt 27 ss -40 ff 125} corners
} -result {{tt tt 27.0} {ss_cold ss -40.0} {ff_hot ff 125.0}}

test plan-corner-twice {a corner given twice fails} -body {
    outcome {::decor::vco::read_corners {tt 27 tt 27} corners}
} -match glob -result {*names corner tt twice}

test plan-corner-nokit {a process that DECOR does not characterise fails} -body {
    outcome {::decor::vco::read_corners {nokit 27} corners}
} -match glob -result {*process 'nokit'*}

# Least-cost solve
test solve-optimum {the least-cost solve finds a known optimum} -body {
    lassign [lindex [::decor::vco::least_cost {1 1} {{{1 2} 4} {{3 1} 6}}] 0] x y
    list [format %.4f $x] [format %.4f $y]
} -result {1.6000 1.2000}

test solve-infeasible {rows that cannot hold together give no solution} -body {
    ::decor::vco::least_cost {2 1} {{{1 1} 3} {{-1 0} -1} {{0 -1} -1}}
} -result {}

test solve-just-feasible {rows that just hold give the corner point} -body {
    lassign [lindex [::decor::vco::least_cost {2 1} {{{1 1} 2} {{-1 0} -1} {{0 -1} -1}}] 0] x y
    list [format %.4f $x] [format %.4f $y]
} -result {1.0000 1.0000}

test solve-zero-cost {a cost that is not positive is refused} -body {
    catch {::decor::vco::least_cost {0 1} {{{1 1} 1}}} message
    set message
} -match glob -result {*must be positive*}

# Worst value of a row
test worst-max-both-orders {a max row keeps the larger value in either order} -body {
    set rows {}
    ::decor::vco::worst rows r max 10.0 7.0 a
    ::decor::vco::worst rows r max 10.0 9.0 b
    set first [dict get $rows r where]
    set rows {}
    ::decor::vco::worst rows r max 10.0 9.0 b
    ::decor::vco::worst rows r max 10.0 7.0 a
    list $first [dict get $rows r where] [format %.2f [dict get $rows r margin]]
} -result {b b 0.10}

test worst-min-both-orders {a min row keeps the smaller value in either order} -body {
    set rows {}
    ::decor::vco::worst rows r min 2.5 2.6 a
    ::decor::vco::worst rows r min 2.5 2.4 b
    set first [dict get $rows r where]
    set rows {}
    ::decor::vco::worst rows r min 2.5 2.4 b
    ::decor::vco::worst rows r min 2.5 2.6 a
    list $first [dict get $rows r where] [expr {[dict get $rows r margin] < 0}]
} -result {b b 1}

test worst-just-past {a value just past the limit has a negative margin, just inside a positive one} -body {
    set rows {}
    ::decor::vco::worst rows past max 4e-3 4.001e-3 x
    ::decor::vco::worst rows inside max 4e-3 3.999e-3 x
    list [expr {[dict get $rows past margin] < 0}] [expr {[dict get $rows inside margin] > 0}]
} -result {1 1}

test interpolate-outside {a value outside a table gives nothing} -body {
    list [::decor::vco::interpolate {{0 1} {1 3}} 0 0.5] [::decor::vco::interpolate {{0 1} {1 3}} 0 1.5]
} -result {{0.5 2.0} {}}

# Open list
test pending-rows {only lo4band's spec rows are read from the open list} -body {
    set path [file join $scratch pending]
    set handle [open $path w]
    puts $handle "lo4band:spec:swing     reason here\nunbuilt:decor:noise  not yet\nlo4band:spec:b1_low_edge  reason"
    close $handle
    ::decor::vco::read_pending $path
} -result {lo4band:spec:swing lo4band:spec:b1_low_edge}

test pending-missing {a missing open list fails} -body {
    outcome {::decor::vco::read_pending [file join $scratch no_pending]}
} -match glob -result {*cannot read the open list*}

test spec-row-names {only rows of the locked limits map onto open rows} -body {
    list [::decor::vco::spec_row swing] [::decor::vco::spec_row headroom] [::decor::vco::spec_row b3_high_edge]
} -result {lo4band:spec:swing decor:headroom lo4band:spec:b3_high_edge}

# The plan's bound on band 4's X
#
# The architecture's table gives 0.450 pF at 4.07 nH, r 2.5 and a 2 % guard
# for three thermometer branches held at the slowest Cmax (0.824 of tt's)
# and the fastest Cmin (1.095 of tt's). The bound takes the least slow
# share and the largest fast share over the corners, in any corner order.
proc bound_case {order} {
    set plan [dict create spread 0.02 edge_margin 15e6 \
        bands {{1.6e9 1.7e9} {1.88e9 1.98e9} {2.1e9 2.2e9} {2.4e9 2.5e9}}]
    set context [dict create corners $order spiral [dict create l 4.07e-9]]
    set shares {tt {1.0 1.0} ss {0.824 0.97} ff {1.03 1.095} ss_hot {0.9 1.0}}
    set figures [dict create]
    foreach corner $order {
        lassign [dict get $shares $corner] slow fast
        dict set figures $corner 11 lo state c_varactor [expr {2.5e-12 * $slow}]
        dict set figures $corner 00 hi state c_varactor [expr {1.0e-12 * $fast}]
    }
    lassign [::decor::vco::table_bound $plan $context [dict create figures $figures]] bound r slow fast
    format "%.3f %.2f %.3f %.3f" [expr {$bound * 1e12}] $r $slow $fast
}

test table-bound {band 4's bound on X matches the architecture's table} -body {
    bound_case {tt ss ff ss_hot}
} -result {0.450 2.50 0.824 1.095}

test table-bound-order {the bound picks the slowest and fastest corner in either order} -body {
    list [bound_case {ff ss_hot ss tt}] [bound_case {ss tt ss_hot ff}]
} -result {{0.450 2.50 0.824 1.095} {0.450 2.50 0.824 1.095}}

# Device tables for the solve tests, characterised once
puts "size_vco.test: characterising the devices at seven corners"
set devices_dir [file join $scratch devices]
set plan_corners {}
foreach corner [dict get [::decor::vco::read_plan plans/lo4band.tcl] corners] {
    lappend plan_corners {*}$corner
}
::decor::devices::characterise $devices_dir $plan_corners
set device_file [file join $devices_dir devices.tcl]

# Run the sizing with its report in a log, and return its error line, or ok
proc size {plan out args} {
    global device_file
    set ::size_log [open $out.log w]
    rename ::puts ::size_puts
    proc ::puts {args} {
        if {[llength $args] == 1} {
            ::size_puts $::size_log [lindex $args 0]
        } else {
            ::size_puts {*}$args
        }
    }
    set code [catch {::decor::vco::command -plan $plan -out $out -devices $device_file {*}$args} message options]
    rename ::puts {}
    rename ::size_puts ::puts
    close $::size_log
    if {$code} {
        if {[lindex [dict get $options -errorcode] 0] ne "DECOR"} {
            return "crash: $message"
        }
        return $message
    }
    return ok
}

# Read a sizes file without its first line
proc sizes_body {path} {
    set handle [open $path]
    set lines [lrange [split [read $handle] \n] 1 end]
    close $handle
    return [join $lines \n]
}

# Sizing lo4band
puts "size_vco.test: sizing lo4band"
set lo4band_out [file join $scratch lo4band]
# Share the build's describing-function tables, which make build made with the same options
set lo4band_options [list -pending signoff/pending -parasitics plans/lo4band_parasitics.tcl -describing build/lo4band/describing]
set lo4band_outcome [size plans/lo4band.tcl $lo4band_out {*}$lo4band_options]

test solve-lo4band {lo4band's plan writes its outputs with every edge row holding or open, and names the binding edge} -body {
    set handle [open [file join $lo4band_out budget.md]]
    set budget [read $handle]
    close $handle
    set states {}
    foreach band {1 2 3 4} {
        foreach edge {low high} {
            lappend states [regexp "\\| b${band}_${edge}_edge \\|\[^\\n\]*\\| (holds|fails, open in signoff/pending) \\|" $budget]
        }
    }
    list $lo4band_outcome $states [file exists [file join $lo4band_out sizes.tcl]] \
        [llength [glob -directory [file join $lo4band_out xschem] *.sch *.sym]] \
        [regexp {The binding row is b[1-4]_(low|high)_edge at (tt|ss|ff)(_cold|_hot)?, } $budget]
} -result {ok {1 1 1 1 1 1 1 1} 1 12 1}

test solve-budget-tables {the budget gives X, its bound and margin for every band edge, band 4's parts, the plan's bound and the MIM corners} -body {
    set handle [open [file join $lo4band_out budget.md]]
    set budget [read $handle]
    close $handle
    list [llength [regexp -all -line -inline {^\| [1-4] \| (?:upper|lower) \| \S+ \| [0-9.]+ \| [0-9.]+ \| at (?:most|least) [0-9.]+ \| [-+][0-9.]+ \|$} $budget]] \
        [regexp {\| branches off, with the bank.s tank bars \| [0-9.]+ \|} $budget] \
        [regexp {three thermometer branches allow X of at most -?[0-9.]+ pF in band 4} $budget] \
        [llength [regexp -all -line -inline {^\| [1-4] \| (?:lower|upper) \| at (?:most|least) [0-9.]+ \| [0-9.]+ \| [0-9.]+ \| [-+][0-9.]+ \|$} $budget]]
} -result {8 1 1 8}

test solve-first-lines {every file the sizing writes says in its first line that DECOR wrote it} -body {
    set missing {}
    foreach path [list sizes.tcl budget.md predicted.tcl lo4band_spiral_ladder.spice {*}[lmap file [glob -directory [file join $lo4band_out xschem] -tails *] {file join xschem $file}]] {
        set handle [open [file join $lo4band_out $path]]
        set first [gets $handle]
        close $handle
        if {![string match "*DECOR*" $first]} {
            lappend missing $path
        }
    }
    set missing
} -result {}

test solve-reversed {bands given in another order give the same sizes} -body {
    set out [file join $scratch reversed]
    set outcome [size $cases/plan_reversed.tcl $out {*}$lo4band_options]
    list $outcome [expr {[sizes_body [file join $out sizes.tcl]] eq [sizes_body [file join $lo4band_out sizes.tcl]]}]
} -result {ok 1}

test solve-unplaceable {a band whose step no varactor covers fails naming it and writes nothing} -body {
    set out [file join $scratch unplaceable]
    set outcome [size $cases/plan_unplaceable.tcl $out -pending signoff/pending]
    list [string match "*band 4 (2400 to 3600 MHz) cannot be placed: no varactor of any size covers its step*" $outcome] \
        [file exists [file join $out sizes.tcl]]
} -result {1 0}

test solve-small-area {a band whose step no varactor inside the plan's area covers fails naming it and writes nothing} -body {
    set out [file join $scratch small_area]
    set outcome [size $cases/plan_small_area.tcl $out -pending signoff/pending]
    list [string match "*band 1 (1600 to 1700 MHz) cannot be placed: no varactor inside the plan's area covers its step*" $outcome] \
        [file exists [file join $out sizes.tcl]]
} -result {1 0}

# Branch sizing
#
# Each thermometer branch is sized from its own band's window. On a plan
# whose windows are additive (band 1's centre capacitance is band 2's plus
# band 3's less band 4's) and on lo4band's own, whose are not, every edge
# must hold at tt, where the kit's varactor does not spread.
proc edge_states {out} {
    set handle [open [file join $out budget.md]]
    set budget [read $handle]
    close $handle
    set states {}
    foreach band {1 2 3 4} {
        foreach edge {low high} {
            lappend states [regexp "\\| b${band}_${edge}_edge \\|\[^\\n\]*\\| holds \\|" $budget]
        }
    }
    return $states
}

proc branch_mims {out} {
    set reader [interp create -safe]
    set handle [open [file join $out sizes.tcl]]
    $reader eval [read $handle]
    close $handle
    set result {}
    foreach k {1 2 3} {
        lappend result [$reader eval [list set bank${k}_mim_units]] [$reader eval [list set bank${k}_mim_w]]
    }
    interp delete $reader
    return $result
}

test solve-additive {a plan with additive band windows places every edge with three branches} -body {
    set out [file join $scratch additive]
    set outcome [size $cases/plan_additive.tcl $out -pending signoff/pending -describing [file join $tables additive]]
    list $outcome [edge_states $out] [llength [branch_mims $out]]
} -result {ok {1 1 1 1 1 1 1 1} 6}

test solve-not-additive {lo4band's bands, whose windows are not additive, place every edge at tt} -body {
    set out [file join $scratch tt]
    set outcome [size $cases/plan_tt.tcl $out -pending signoff/pending -describing [file join $tables tt]]
    list $outcome [edge_states $out]
} -result {ok {1 1 1 1 1 1 1 1}}

test solve-unmet-rows {rows that fail and are not open fail the sizing, naming them with their best figures} -body {
    set out [file join $scratch unmet]
    set outcome [size $cases/plan_tt_unmet.tcl $out -describing [file join $tables tt]]
    list [string match "*no design meets every row; best found fails*swing * V at tt band * (at least 1.500 V*" $outcome] \
        [file exists [file join $out sizes.tcl]]
} -result {1 0}

test solve-open-rows {rows open in signoff/pending are reported and let the sizing write} -body {
    set handle [open [file join $lo4band_out budget.md]]
    set budget [read $handle]
    close $handle
    list $lo4band_outcome [regexp {\| b1_low_edge \|[^\n]*\| fails, open in signoff/pending \|} $budget]
} -result {ok 1}

# Second methods
#
# The core's current, capacitance and conductance come from device tables,
# so the core bench on the same sizes checks them. The spiral's capacitance
# across the tank is a closed form, so its own ladder's resonance checks it.
proc read_sizes {path} {
    set reader [interp create -safe]
    set handle [open $path]
    $reader eval [read $handle]
    close $handle
    set sizes {}
    foreach name [$reader eval {info vars}] {
        if {![$reader eval [list array exists $name]]} {
            dict set sizes $name [$reader eval [list set $name]]
        }
    }
    interp delete $reader
    return $sizes
}

proc table_rows {path} {
    set handle [open $path]
    set rows {}
    set header {}
    foreach line [split [read $handle] \n] {
        if {![string match "|*" $line] || [string match "|---*" $line]} {
            continue
        }
        set cells [lmap cell [lrange [split $line |] 1 end-1] {string trim $cell}]
        if {$header eq ""} {
            set header $cells
        } else {
            set row {}
            foreach key $header value $cells {
                dict set row $key $value
            }
            dict set rows [lindex $cells 0] $row
        }
    }
    close $handle
    return $rows
}

test second-core-bench {the core's tail current, capacitance and negative conductance agree with the core bench at every corner} -body {
    puts "size_vco.test: core bench on the sized core"
    set sizes [read_sizes [file join $lo4band_out sizes.tcl]]
    set folder [file join $scratch core]
    exec sh xschem/netlist.sh [file join $lo4band_out xschem lo4band_core.sch] $folder sim
    exec tclsh benches/core_op.tcl -netlist [file join $folder sim lo4band_core.spice] -out [file join $folder op]
    set bench [table_rows [file join $folder op table.md]]
    set plan [::decor::vco::read_plan plans/lo4band.tcl]
    set devices [::decor::devices::load $device_file]
    # The bench runs band 1, with every tail step on
    set tail [expr {[dict get $sizes core_tail_fingers] + [dict get $sizes core_tail_step1]
        + [dict get $sizes core_tail_step2] + [dict get $sizes core_tail_step3]}]
    set core [dict create nmos_fingers [dict get $sizes core_nmos_fingers] pmos_fingers [dict get $sizes core_pmos_fingers] \
        tail_fingers $tail ref_fingers [dict get $sizes core_ref_fingers] \
        mirror_l [dict get $sizes core_mirror_l]]
    set misses {}
    foreach corner [dict keys $bench] {
        set point [::decor::vco::core_point $plan $devices $corner $core]
        set current [expr {[dict get $point current] * 1e3 / [dict get $bench $corner {Itail (mA)}] - 1}]
        set capacitance [expr {[dict get $point c_pair] * 1e12 / [dict get $bench $corner {C 1.6 GHz (pF)}] - 1}]
        set conductance [expr {([dict get $point gm] - [dict get $point gds]) * 1e3 / -[dict get $bench $corner {G 1.6 GHz (mS)}] - 1}]
        puts [format "size_vco.test: %s tail %+.1f %%, C %+.1f %%, gm - gds %+.1f %%" $corner [expr {$current * 100}] [expr {$capacitance * 100}] [expr {$conductance * 100}]]
        if {abs($current) > 0.03 || abs($capacitance) > 0.08 || abs($conductance) > 0.10} {
            lappend misses $corner
        }
    }
    list [dict size $bench] $misses
} -result {7 {}}

test second-spiral-ladder {the spiral's capacitance across the tank agrees with its 32-section ladder within 5 %} -body {
    set sizes [read_sizes [file join $lo4band_out sizes.tcl]]
    set geometry [dict create turns [dict get $sizes spiral_turns] outer [dict get $sizes spiral_outer] \
        width [dict get $sizes spiral_width] space [dict get $sizes spiral_space] strap [dict get $sizes spiral_strap]]
    set figures [::decor::vco::spiral_figures $geometry {27}]
    set folder [file join $scratch ladder]
    file mkdir $folder
    set ladder [file join $folder ladder.spice]
    ::decor::spiral::command -turns [dict get $geometry turns] -outer [dict get $geometry outer]u \
        -width [dict get $geometry width]u -space [dict get $geometry space]u -strap [dict get $geometry strap] \
        -sections 32 -name ladder -out $ladder
    set handle [open [file join $folder deck.spice] w]
    puts $handle "* spiral ladder against 1.1 pF
.include ladder.spice
x1 p1 n1 ladder temp=27 freq=0
rgp1 p1 0 1g
rgn1 n1 0 1g
iac1 n1 p1 dc 0 ac 1
x2 p2 n2 ladder temp=27 freq=0
cfix p2 n2 1.1p
rgp2 p2 0 1g
rgn2 n2 0 1g
iac2 n2 p2 dc 0 ac 1
.control
set num_threads=1
ac lin 1 1meg 1meg
let zr = real(v(p1)-v(n1))
let zi = imag(v(p1)-v(n1))
echo \"LOW \$&zr \$&zi\"
ac lin 4001 1.0g 4.0g
let x = imag(v(p2)-v(n2))
meas ac f0 when x=0 fall=1
echo \"RES \$&f0\"
.endc
.end"
    close $handle
    set log [exec sh -c "cd $folder && ngspice -b deck.spice 2>&1"]
    if {![regexp {LOW (\S+) (\S+)} $log -> r x] || ![regexp {RES (\S+)} $log -> f0]} {
        error "no LOW or RES line in the ladder run"
    }
    set l [expr {$x / (2 * acos(-1) * 1e6)}]
    set omega [expr {2 * acos(-1) * $f0}]
    set ladder_c [expr {1.0 / ($l * ($omega * $omega + ($r / $l) * ($r / $l))) - 1.1e-12}]
    set ratio [expr {[dict get $figures c_diff] / $ladder_c}]
    puts [format "size_vco.test: spiral across the tank %.1f fF closed form, %.1f fF ladder" [expr {[dict get $figures c_diff] * 1e15}] [expr {$ladder_c * 1e15}]]
    expr {abs($ratio - 1) < 0.05}
} -result 1

cleanupTests
