# DECOR package index

package ifneeded decor 0.1 [list apply {{dir} {
    foreach file {decor.tcl units.tcl tank.tcl fom.tcl spiral.tcl devices.tcl describing.tcl vco.tcl plan.tcl budget.tcl amplitude.tcl xschem.tcl bench.tcl calibrate.tcl} {
        uplevel #0 [list source [file join $dir $file]]
    }
    package provide decor 0.1
}} $dir]
