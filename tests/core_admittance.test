# Core admittance second method
#
# The bench reads the core's differential G and C from an AC current source.
# This test puts the same core across an ideal 9.4 nH tank with 50 ohm in
# parallel at tt, in band 1 as the bench's admittance is, finds the
# resonance and the impedance peak, and takes C from the resonance and G
# from the peak. The two must agree at 2.5 GHz.

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set rundir [file join $root build tests admittance]
file delete -force $rundir
file mkdir $rundir

proc read_file {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Netlist the core and run the bench at tt
puts "core_admittance.test: netlisting the core and running the bench at tt"
exec sh [file join $root xschem netlist.sh] lo4band_core $rundir sim 2>@1
set netlist [file join $rundir sim lo4band_core.spice]
exec tclsh [file join $root benches core_op.tcl] -netlist $netlist \
    -limits [file join $root tests cases core_op limits_one_corner.toml] \
    -out [file join $rundir bench] -jobs 1 2>@1

# Read G and C at 2.5 GHz from the bench's table
set table [read_file [file join $rundir bench table.md]]
regexp -line {^\| corner \|.*$} $table header
regexp -line {^\| tt \|.*$} $table row
set names [lmap cell [split [string trim $header |] |] {string trim $cell}]
set values [lmap cell [split [string trim $row |] |] {string trim $cell}]
set bench_g [expr {1e-3 * [lindex $values [lsearch -exact $names {G 2.5 GHz (mS)}]]}]
set bench_c [expr {1e-12 * [lindex $values [lsearch -exact $names {C 2.5 GHz (pF)}]]}]
puts "core_admittance.test: bench G [format %.4g $bench_g] S, C [format %.4g $bench_c] F"

# Run the resonance deck
set lib [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
set deck [file join $rundir resonance.spice]
set handle [open $deck w]
puts $handle "* core across an ideal tank
.lib $lib tt
.include $netlist
vdd vdd 0 1.8
iref ibias 0 100u
vt1 t1 0 1.8
vt2 t2 0 1.8
vt3 t3 0 1.8
x1 vdd 0 ibias outp outn t1 t2 t3 lo4band_core
ltank outp outn 9.4n
rtank outp outn 50
iac outn outp dc 0 ac 1
.option temp=27
.control
set num_threads=1
ac lin 2001 2.0e9 3.0e9
let zr = real(v(outp)-v(outn))
let zi = imag(v(outp)-v(outn))
meas ac f0 when zi=0
meas ac zpeak max zr
echo \"RES f0 \$&f0 zpeak \$&zpeak\"
.endc
.end"
close $handle
puts "core_admittance.test: running the resonance deck"
set log [exec ngspice -b $deck 2>@1]
if {![regexp -line {^RES f0 (\S+) zpeak (\S+)$} $log -> f0 zpeak]} {
    error "resonance deck printed no result:\n$log"
}
set omega [expr {2 * acos(-1) * $f0}]
set second_c [expr {1.0 / ($omega * $omega * 9.4e-9)}]
set second_g [expr {1.0 / $zpeak - 1.0 / 50}]
puts "core_admittance.test: resonance at [format %.4g $f0] Hz, G [format %.4g $second_g] S, C [format %.4g $second_c] F"

test admittance-capacitance {the bench's C lies within 3 % of the resonance's} {
    expr {abs($bench_c - $second_c) / $second_c < 0.03}
} 1

test admittance-conductance {the bench's G lies within 5 % of the peak's} {
    expr {abs($bench_g - $second_g) / abs($second_g) < 0.05}
} 1

test admittance-sign {both methods give a negative conductance} {
    list [expr {$bench_g < 0}] [expr {$second_g < 0}]
} {1 1}

cleanupTests
