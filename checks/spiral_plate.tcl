# Spiral plate capacitance from an extracted netlist

# Run it as
#   tclsh checks/spiral_plate.tcl NETLIST ?SUBSTRATE?
# or source it and call ::spiral_plate::read. It sums the capacitors from
# every node of the spiral to the substrate node (untied_substrate unless
# given) and leaves out the capacitors between nodes, such as the coupling
# from p to n across the marker.
namespace eval ::spiral_plate {
    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    variable scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
}

# Read a SPICE value with its scale suffix
proc ::spiral_plate::value {text} {
    variable number
    variable scales
    if {![regexp -nocase "^($number)(meg|\[tgkmunpfa\])?\[a-z\]*\$" $text -> mantissa suffix]} {
        return -code error "not a number"
    }
    set scale 1.0
    if {$suffix ne ""} {
        set scale [dict get $scales [string tolower $suffix]]
    }
    return [expr {$mantissa * $scale}]
}

# Sum the spiral's capacitance to the substrate
#
# Returns a dict of plate (F), nodes (node to its F to the substrate),
# coupling (F between the two ports), between (F between all other node
# pairs) and capacitors (how many were read). Fails on a file it cannot
# read, on a line it cannot parse, on a capacitor that is not positive and
# on a netlist with no capacitance to the substrate.
proc ::spiral_plate::read {path {substrate untied_substrate} {ports {p n}}} {
    if {[catch {
        set handle [open $path]
        set text [::read $handle]
        close $handle
    } message]} {
        return -code error "spiral_plate: cannot read $path: $message"
    }

    # Join continuation lines, keeping the first line's number
    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {[string index $line 0] eq "+" && [llength $lines]} {
            lset lines end 1 "[lindex $lines end 1] [string range $line 1 end]"
            continue
        }
        lappend lines [list $number $line]
    }

    # Read the elements
    set nodes [dict create]
    set coupling 0.0
    set between 0.0
    set count 0
    set subcircuits {}
    foreach entry $lines {
        lassign $entry number line
        set where "spiral_plate: $path line $number"
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $fields 0]]
        switch -glob -- $first {
            .subckt {
                lappend subcircuits [lrange $fields 1 end]
            }
            .ends - .end {}
            .* {
                return -code error "$where: unexpected control line '$line'"
            }
            r* {
                if {[llength $fields] < 4} {
                    return -code error "$where: garbled resistor '$line'"
                }
            }
            c* {
                if {[llength $fields] != 4} {
                    return -code error "$where: garbled capacitor '$line'"
                }
                lassign $fields - a b text
                if {[catch {value $text} farads] || $farads <= 0} {
                    return -code error "$where: capacitor value '$text' is not a positive number"
                }
                incr count
                if {$a eq $substrate && $b eq $substrate} {
                    return -code error "$where: capacitor with both ends on $substrate"
                }
                if {$a eq $substrate || $b eq $substrate} {
                    set node [expr {$a eq $substrate ? $b : $a}]
                    dict set nodes $node [expr {[dict exists $nodes $node] ? [dict get $nodes $node] + $farads : $farads}]
                } elseif {[lsort [list $a $b]] eq [lsort $ports]} {
                    set coupling [expr {$coupling + $farads}]
                } else {
                    set between [expr {$between + $farads}]
                }
            }
            default {
                return -code error "$where: element '$line' is neither a capacitor nor a resistor"
            }
        }
    }

    # Check the subcircuit and the ports
    if {[llength $subcircuits] != 1} {
        return -code error "spiral_plate: $path holds [llength $subcircuits] subcircuits, not 1"
    }
    foreach port $ports {
        if {$port ni [lrange [lindex $subcircuits 0] 1 end]} {
            return -code error "spiral_plate: $path has no port $port on its .subckt line"
        }
    }
    if {![dict size $nodes]} {
        return -code error "spiral_plate: $path has no capacitor to $substrate"
    }
    set plate [::tcl::mathop::+ 0.0 {*}[dict values $nodes]]
    return [dict create plate $plate nodes $nodes coupling $coupling between $between capacitors $count]
}

# Print the figures when run as a script
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] < 1 || [llength $::argv] > 2} {
        puts stderr "usage: tclsh checks/spiral_plate.tcl NETLIST ?SUBSTRATE?"
        exit 2
    }
    if {[catch {::spiral_plate::read {*}$::argv} result]} {
        puts $result
        puts "spiral_plate: FAIL"
        exit 2
    }
    dict for {node farads} [dict get $result nodes] {
        puts [format "spiral_plate: %s to the substrate %.3f fF" $node [expr {$farads * 1e15}]]
    }
    puts [format "spiral_plate: p to n %.3f fF, left out" [expr {[dict get $result coupling] * 1e15}]]
    puts [format "spiral_plate: between other nodes %.3f fF, left out" [expr {[dict get $result between] * 1e15}]]
    puts [format "spiral_plate: c_plate_ff = %.3f" [expr {[dict get $result plate] * 1e15}]]
}
