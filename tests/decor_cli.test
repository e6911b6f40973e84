# DECOR command line and console tests

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set rundir [file join $root build tests decor_cli]
file delete -force $rundir
file mkdir $rundir
set decor [file join $root bin decor]
set paper_bands {0.83 0.938 0.943 1.0 1.69 2.21 2.27 3.5}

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
        set handle [open $path]
        lappend results [string trimright [read $handle] \n]
        close $handle
    }
    return $results
}

puts "decor_cli.test: bin/decor from the shell"

test cli-tank {the paper's tank call exits 0 and prints both tables} -body {
    lassign [run_decor tank -L 2.3n -bands $paper_bands -branches 2] status out err
    list $status [regexp {Ctotal,max 15\.99 pF} $out] [regexp {at least 3\.618 pF} $out] [regexp -all {uncovered} $out] $err
} -result {0 1 1 2 {}}

test cli-not-covered {a step that the range misses exits 1 with one line that says "not covered"} -body {
    lassign [run_decor tank -L 2.3n -bands $paper_bands -branches 2 -range 3p] status out err
    list $status [llength [split $err \n]] [regexp {^decor: tank: band 1 \(step 3\.469 pF\) not covered} $err]
} -result {1 1 1}

test cli-fom {decor fom prints the implied power} -body {
    lassign [run_decor fom -pn -127.155 -f0 2.27G -offset 1M -fom -186.08] status out err
    list $status [regexp {8\.196 dBm} $out]
} -result {0 1}

test cli-errors {an unknown command, no command and a bad value each exit 1 with one line} -body {
    set results {}
    foreach arguments {{bogus} {} {fom -pn -120 -f0 2.45G -offset 1MM -power 6m} {tank -L 2.3n -bands {0.83 0.938 0.943} -branches 2}} {
        lassign [run_decor {*}$arguments] status out err
        lappend results [list $status [llength [split $err \n]] [string match "decor: *" $err]]
    }
    set results
} -result {{1 1 1} {1 1 1} {1 1 1} {1 1 1}}

test cli-unwritten {commands not written yet say so and exit 1} -body {
    set results {}
    foreach arguments {{size cp} {noise build/lo4band} {cace build/lo4band}} {
        lassign [run_decor {*}$arguments] status out err
        lappend results [list $status [regexp {is not written yet \(signoff/pending: unbuilt:decor:\w+\)} $err]]
    }
    set results
} -result {{1 1} {1 1} {1 1}}

puts "decor_cli.test: DECOR in xschem's console"

test cli-xschem {xschem's console loads the package through the project's xschemrc and runs decor tank} -body {
    set result [file join $rundir xschem_result.txt]
    file delete $result
    file mkdir [file join $::env(HOME) .xschem]

    # Write the answer to a file, since xschem does not pass the console's output to a pipe
    set script [file join $rundir console.tcl]
    set handle [open $script w]
    puts $handle [string map [list @RESULT@ [list $result] @BANDS@ [list $paper_bands]] {
        set channel [open @RESULT@ w]
        if {[catch {package require decor} version]} {
            puts $channel "load failed: $version"
        } else {
            set tank [decor tank -L 2.3n -bands @BANDS@ -branches 2]
            puts $channel [format "decor %s %.4g" $version [expr {[dict get $tank ctotal_max] * 1e12}]]
        }
        close $channel
    }]
    close $handle
    catch {exec xschem -x -n -s --rcfile [file join $root xschem xschemrc] \
        [file join $root xschem lo4band_core.sch] --command [list source $script] -q < /dev/null} output
    if {![file exists $result]} {
        error "xschem wrote no answer: $output"
    }
    set handle [open $result]
    set answer [string trim [read $handle]]
    close $handle
    set answer
} -result {decor 0.1 15.99}

cleanupTests
