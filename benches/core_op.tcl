# lo4band core operating point

package require Tcl 8.6

namespace eval core_op {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cell lo4band_core
    variable cell_ports {vdd vss ibias outp outn t1 t2 t3}
    variable iref 100e-6
    variable headroom_guard 0.050
    variable ac_freqs {1.6e9 2.5e9}
    variable max_jobs 2
    variable nfet sky130_fd_pr__nfet_01v8_lvt
    variable pfet sky130_fd_pr__pfet_01v8_lvt
    variable tailfet sky130_fd_pr__pfet_01v8

    # Bands from the lowest up, with the levels of lines t1 to t3 (DECOR
    # architecture, section The band plan)
    variable bands {
        1 {1 1 1}
        2 {1 1 0}
        3 {1 0 0}
        4 {0 0 0}
    }

    # Current row
    # The solve's divider draws 5 uA from vdd beside the core (::decor::vco::divider_current).
    variable divider_default 5e-6

    # Figures that every run must print, as echoed by the deck
    variable raw_figures {
        vsup vcm vcmn vtail vbias idd
        gm_n gds_n cgg_n vth_n gm_p gds_p cgg_p vth_p vdsat_t id_t
        g_1g6 c_1g6 g_2g5 c_2g5
        idd_b2 idd_b3 idd_b4 vtail_b2 vtail_b3 vtail_b4
    }

    # Figures that need a device probe, and so are absent on the extracted netlist
    variable probe_figures {
        gm_n gds_n cgg_n vth_n gm_p gds_p cgg_p vth_p vdsat_t id_t
    }

    # ngspice output that means the run is not to be trusted
    variable error_patterns {
        {(?i)\merror\M}
        {(?i)\maborted\M}
        {(?i)no such (vector|variable|device)}
        {(?i)not available}
        {(?i)singular matrix}
        {(?i)timestep too small}
        {(?i)gmin stepping failed}
        {(?i)source stepping failed}
        {(?i)no simulations run}
        {(?i)could not find}
        {(?i)unknown (subckt|model|parameter)}
    }
}

proc core_op::fail {message} {
    return -code error -errorcode {CORE_OP FAIL} $message
}

# Take the plan reader and the number check from DECOR
lappend ::auto_path [file join $core_op::root lib]
package require decor

proc core_op::usage {} {
    return "usage: tclsh benches/core_op.tcl ?-extracted? ?-netlist FILE? ?-limits FILE? ?-plan FILE? ?-out DIR? ?-jobs 1|2? ?-set INST\[,INST\]:PARAM=VALUE\[,PARAM=VALUE\]? ..."
}

# Read the command line
proc core_op::parse_args {argv} {
    variable root
    variable max_jobs
    set options [dict create \
        form schematic \
        netlist "" \
        limits [file join $root signoff lo4band.limits.toml] \
        plan [file join $root plans lo4band.tcl] \
        out "" \
        jobs $max_jobs \
        overrides {}]
    set rest $argv
    while {[llength $rest] > 0} {
        set rest [lassign $rest key]
        if {$key eq "-extracted"} {
            dict set options form extracted
            continue
        }
        if {[llength $rest] == 0} {
            fail "option without a value in '$argv'; [usage]"
        }
        set rest [lassign $rest value]
        switch -- $key {
            -netlist { dict set options netlist $value }
            -limits  { dict set options limits $value }
            -plan    { dict set options plan $value }
            -out     { dict set options out $value }
            -jobs {
                if {![string is integer -strict $value] || $value < 1 || $value > $max_jobs} {
                    fail "-jobs must be 1 or $max_jobs, not '$value'"
                }
                dict set options jobs $value
            }
            -set {
                dict lappend options overrides {*}[parse_override $value]
            }
            default { fail "unknown option '$key'; [usage]" }
        }
    }

    # Fill in the defaults of the form
    if {[dict get $options form] eq "extracted"} {
        if {[llength [dict get $options overrides]] > 0} {
            fail "-set needs the schematic's instance names and cannot be used with -extracted"
        }
        set netlist [file join $root build extracted lo4band_core.spice]
        set out [file join $root build core_op_extracted]
    } else {
        set netlist [file join $root build lo4band sim lo4band_core.spice]
        set out [file join $root build core_op]
    }
    if {[dict get $options netlist] eq ""} {
        dict set options netlist $netlist
    }
    if {[dict get $options out] eq ""} {
        dict set options out $out
    }
    return $options
}

# Parse one size override such as MP1,MP2:W=400,nf=80
proc core_op::parse_override {spec} {
    if {![regexp {^([A-Za-z][A-Za-z0-9_]*(?:,[A-Za-z][A-Za-z0-9_]*)*):(.+)$} $spec -> instances assignments]} {
        fail "garbled -set '$spec'; expected INST\[,INST\]:PARAM=VALUE\[,PARAM=VALUE\]"
    }
    set result {}
    foreach assignment [split $assignments ,] {
        if {![regexp {^(W|L|nf)=([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)$} $assignment -> param value]} {
            fail "garbled -set '$spec' at '$assignment'; PARAM is W, L or nf with a plain number"
        }
        if {$value <= 0} {
            fail "-set '$spec': $param must be positive"
        }
        if {$param eq "nf" && ![string is integer -strict $value]} {
            fail "-set '$spec': nf must be a whole number"
        }
        foreach instance [split $instances ,] {
            lappend result [list $instance $param $value]
        }
    }
    return $result
}

# Read the corners of the locked limits
proc core_op::read_corners {path} {
    if {![file readable $path]} {
        fail "cannot read the limits file $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    set corners {}
    set in_corner 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp {^\[\[(.*)\]\]$} $line -> table] || [regexp {^\[([^\[].*)\]$} $line -> table]} {
            if {$in_corner} {
                lappend corners [check_corner $current]
            }
            set in_corner [expr {$table eq "corner"}]
            set current [dict create]
            continue
        }
        if {$in_corner && [regexp {^(name|process|vdd|temp)\s*=\s*(.*)$} $line -> key value]} {
            dict set current $key [string trim $value {" }]
        }
    }
    if {$in_corner} {
        lappend corners [check_corner $current]
    }
    if {[llength $corners] == 0} {
        fail "no \[\[corner\]\] in $path"
    }
    set names [lmap corner $corners {dict get $corner name}]
    if {[llength [lsort -unique $names]] != [llength $names]} {
        fail "a corner name appears twice in $path"
    }
    return $corners
}

proc core_op::check_corner {corner} {
    foreach key {name process vdd temp} {
        if {![dict exists $corner $key] || [dict get $corner $key] eq ""} {
            fail "a corner in the limits has no $key: $corner"
        }
    }
    set name [dict get $corner name]
    if {![regexp {^[a-z][a-z0-9_]*$} $name]} {
        fail "corner name '$name' is garbled"
    }
    if {[dict get $corner process] ni {tt ss ff sf fs}} {
        fail "corner $name: process '[dict get $corner process]' is not a section of the kit's library"
    }
    foreach key {vdd temp} {
        if {![string is double -strict [dict get $corner $key]]} {
            fail "corner $name: $key '[dict get $corner $key]' is not a number"
        }
    }
    return $corner
}

# Refuse a netlist without the core's .subckt line and ports in order
proc core_op::check_ports {text} {
    variable cell
    variable cell_ports
    if {![regexp -nocase -line "^\\.subckt\\s+$cell\\s+[join $cell_ports {\s+}]\\s*$" $text]} {
        fail "the netlist holds no .subckt $cell $cell_ports"
    }
}

# Read the netlist and apply the size overrides
proc core_op::prepare_netlist {text overrides} {
    variable cell
    check_ports $text

    set lines [join_lines $text]

    # Refuse the LVS form
    # The LVS netlist carries no ad/as/pd/ps, so the junction capacitance would
    # be missing from the pair's capacitance.
    set devices [lsearch -all -inline -regexp $lines {^[Xx][Mm]}]
    if {[llength $devices] == 0} {
        if {[llength [lsearch -all -regexp $lines {^[Xx][0-9]+\s}]] > 0} {
            fail "the netlist holds no device lines of the schematic; it is in extracted form, so give -extracted"
        }
        fail "the netlist holds no device lines"
    }
    foreach device $devices {
        if {![regexp -nocase {\mad=} $device]} {
            fail "the netlist is in LVS form (no ad= on [lindex $device 0]); netlist with 'xschem/netlist.sh $cell build/lo4band sim'"
        }
    }

    foreach override $overrides {
        lassign $override instance param value
        set index [lsearch -regexp $lines "(?i)^X${instance}\\s"]
        if {$index < 0} {
            fail "-set: no instance $instance in the netlist"
        }
        set line [lindex $lines $index]
        set pattern "(?i)(\\s${param}=)(\[^\\s\]+)"
        if {![regexp $pattern $line]} {
            fail "-set: instance $instance has no $param="
        }
        regsub $pattern $line "\\1$value" line
        lset lines $index $line
    }
    return [join $lines \n]
}

# Join continuation lines, so that every device is one line
proc core_op::join_lines {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[string match +* $line] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# Read the extracted netlist
# Magic names every finger X0, X1 ..., so no device can be probed or resized.
# Returns the joined text, the device and capacitor counts, and the wiring
# capacitance across outp and outn.
proc core_op::prepare_extracted {text} {
    variable cell
    check_ports $text
    set lines [join_lines $text]

    # Sort every line into devices and capacitors
    set devices 0
    set nets {}
    set capacitors {}
    set inside 0
    set closed 0
    foreach line $lines {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[regexp -nocase {^\.subckt\s} $line]} {
            if {$inside || $closed} {
                fail "the extracted netlist holds more than one .subckt"
            }
            set inside 1
            continue
        }
        if {[regexp -nocase {^\.ends(\s|$)} $line]} {
            set inside 0
            set closed 1
            continue
        }
        if {[regexp -nocase {^\.end$} $line] && !$inside} {
            continue
        }
        if {!$inside} {
            fail "unparsed line outside .subckt $cell: '$line'"
        }
        if {[regexp {^[Xx][Mm]\S*} $line name]} {
            fail "the netlist holds schematic device $name; run without -extracted"
        }
        if {[regexp {^[Xx][0-9]+\s} $line]} {
            lappend nets {*}[check_finger $line]
            incr devices
            continue
        }
        if {[regexp {^[Cc]\S*\s} $line]} {
            lappend capacitors [check_capacitor $line]
            continue
        }
        fail "unparsed line in the extracted netlist: '$line'"
    }
    if {!$closed} {
        fail "the extracted netlist has no .ends"
    }
    if {$devices == 0} {
        fail "the extracted netlist holds no device lines"
    }
    if {"tail" ni $nets} {
        fail "the extracted netlist has no net tail on any device, so Vsg,p and Vsd,tail cannot be read"
    }
    return [dict create text [join $lines \n] devices $devices \
        capacitors [llength $capacitors] wiring [wiring_across $capacitors]]
}

# Check one extracted finger and return its four nets
proc core_op::check_finger {line} {
    if {![regexp {^([Xx][0-9]+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+([A-Za-z]\S*)((?:\s+[A-Za-z][A-Za-z0-9_]*=\S+)+)$} $line -> name drain gate source body model params]} {
        fail "garbled device line '$line'"
    }
    foreach param {w l ad} {
        if {![regexp -nocase "\\s$param=" $params]} {
            fail "device $name has no $param="
        }
    }
    return [list $drain $gate $source $body]
}

# Check one wiring capacitor and return its nets and value
proc core_op::check_capacitor {line} {
    if {![regexp {^([Cc]\S*)\s+(\S+)\s+(\S+)\s+([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([fpn]?)$} $line -> name a b value scale]} {
        fail "garbled capacitor line '$line'"
    }
    set value [expr {$value * [dict get {"" 1 f 1e-15 p 1e-12 n 1e-9} $scale]}]
    return [list $a $b $value]
}

# Sum the wiring capacitance across outp and outn
# Every other net is taken as an AC ground, so each net's capacitors to outp
# and to outn count in series.
proc core_op::wiring_across {capacitors} {
    set direct 0.0
    set to [dict create outp {} outn {}]
    foreach capacitor $capacitors {
        lassign $capacitor a b value
        if {[lsort [list $a $b]] eq {outn outp}} {
            set direct [expr {$direct + $value}]
            continue
        }
        foreach {side other} [list $a $b $b $a] {
            if {$side in {outp outn} && $other ne $side} {
                set sum [expr {[dict exists $to $side $other] ? [dict get $to $side $other] : 0.0}]
                dict set to $side $other [expr {$sum + $value}]
            }
        }
    }
    set total $direct
    dict for {net cp} [dict get $to outp] {
        if {[dict exists $to outn $net]} {
            set cn [dict get $to outn $net]
            set total [expr {$total + $cp * $cn / ($cp + $cn)}]
        }
    }
    return $total
}

# Widths of the mirror's devices, by drain and gate
#
# The diode has its gate and a drain on ibias, the tail's fingers that are on
# in every band a drain on tail and the gate on ibias, and step k's fingers a
# drain on tail and the gate on gk. Either end may be the drain, since Magic
# names the ends of an extracted finger in no fixed order. Returns a dict of
# ref, base and step1 to step3, in the netlist's unit of width.
proc core_op::mirror_widths {lines} {
    set widths [dict create ref 0.0 base 0.0 step1 0.0 step2 0.0 step3 0.0]
    foreach line $lines {
        if {![regexp {^[Xx]\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+(\S+)} $line -> drain gate source model]
                || ![regexp -nocase {(^|__)pfet_01v8$} $model]} {
            continue
        }
        set ends [string tolower [list $drain $source]]
        set gate [string tolower $gate]
        if {$gate eq "ibias" && "ibias" in $ends} {
            set key ref
        } elseif {$gate eq "ibias" && "tail" in $ends} {
            set key base
        } elseif {[regexp {^g([123])$} $gate -> k] && "tail" in $ends} {
            set key step$k
        } else {
            continue
        }
        if {![regexp -nocase {\sw=(\S+)} $line -> width] || ![::decor::bench::is_number $width] || $width <= 0} {
            fail "mirror device [lindex $line 0] has no plain positive w="
        }
        dict set widths $key [expr {[dict get $widths $key] + $width}]
    }
    foreach key {ref base} {
        if {[dict get $widths $key] == 0} {
            fail "the netlist holds no [dict get {ref {mirror diode on ibias} base {tail finger with its gate on ibias}} $key]"
        }
    }
    return $widths
}

# Steps that the netlist holds
proc core_op::steps_of {widths} {
    set steps {}
    foreach k {1 2 3} {
        if {[dict get $widths step$k] > 0} {
            lappend steps $k
        }
    }
    return $steps
}

# Mirror ratio that the widths give in one band
proc core_op::drawn_ratio {widths band} {
    variable bands
    set on [dict get $widths base]
    foreach k {1 2 3} level [dict get $bands $band] {
        if {$level} {
            set on [expr {$on + [dict get $widths step$k]}]
        }
    }
    return [expr {$on / [dict get $widths ref]}]
}

# Probe names of the devices inside the bench's X1
proc core_op::probe {instance model param} {
    return "@m.x1.x[string tolower $instance].m${model}\[$param\]"
}

# Write one corner's deck
#
# The first .op and the admittance are taken in band 1, with every tail step
# on. Each other band's .op follows with its lines set.
proc core_op::deck_text {corner netlist_path {form schematic} {steps {}}} {
    variable iref
    variable ac_freqs
    variable nfet
    variable pfet
    variable tailfet
    variable bands
    set vdd [dict get $corner vdd]
    set lib [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]

    set text "* lo4band_core .op, corner [dict get $corner name]\n"
    append text ".lib $lib [dict get $corner process]\n"
    append text ".include $netlist_path\n"
    append text ".temp [dict get $corner temp]\n"
    append text "\n* supply and reference\n"
    append text "Vdd vdd 0 $vdd\n"
    append text "Iref ibias 0 DC $iref\n"
    append text "\n* band 1, every line high\n"
    foreach k {1 2 3} {
        append text "Vt$k t$k 0 $vdd\n"
    }
    append text "\n* hold outp and outn together at DC only\n"
    append text "Ldc outp outn 1\n"
    append text "Iac outn outp DC 0 AC 1\n"
    append text "\nX1 vdd 0 ibias outp outn t1 t2 t3 lo4band_core\n"
    append text "\n.control\n"
    append text "set num_threads=1\n"
    append text "op\n"
    set lets [list \
        vsup v(vdd) \
        vcm v(outp) \
        vcmn v(outn) \
        vtail v(x1.tail) \
        vbias v(ibias) \
        idd -i(Vdd)]
    foreach k $steps {
        lappend lets gerr_$k "v(x1.g$k)-v(ibias)"
    }
    if {$form eq "extracted"} {
        set probes {}
    } else {
        set probes [list \
            gm_n [probe MN1 $nfet gm] \
            gds_n [probe MN1 $nfet gds] \
            cgg_n [probe MN1 $nfet cgg] \
            vth_n [probe MN1 $nfet vth] \
            gm_p [probe MP1 $pfet gm] \
            gds_p [probe MP1 $pfet gds] \
            cgg_p [probe MP1 $pfet cgg] \
            vth_p [probe MP1 $pfet vth] \
            vdsat_t [probe MT1 $tailfet vdsat] \
            id_t [probe MT1 $tailfet id]]
    }
    foreach {name expression} [concat $lets $probes] {
        append text "let $name = $expression\n"
        append text "echo \"FIG $name \$&$name\"\n"
    }
    foreach frequency $ac_freqs {
        set tag [frequency_tag $frequency]
        append text "ac lin 1 $frequency $frequency\n"
        append text "let y = 1/(v(outp)-v(outn))\n"
        append text "let g_$tag = real(y)\n"
        append text "let c_$tag = imag(y)/(2*pi*real(frequency))\n"
        append text "echo \"FIG g_$tag \$&g_$tag\"\n"
        append text "echo \"FIG c_$tag \$&c_$tag\"\n"
    }
    foreach band {2 3 4} {
        foreach k {1 2 3} level [dict get $bands $band] {
            append text "alter vt$k dc = [expr {$level ? $vdd : 0}]\n"
        }
        append text "op\n"
        foreach {name expression} [list idd_b$band -i(Vdd) vtail_b$band v(x1.tail)] {
            append text "let $name = $expression\n"
            append text "echo \"FIG $name \$&$name\"\n"
        }
    }
    append text ".endc\n.end\n"
    return $text
}

proc core_op::frequency_tag {frequency} {
    set ghz [expr {$frequency / 1e9}]
    return [string map {. g} [format %.1f $ghz]]
}

# Read one run's log
proc core_op::parse_log {text {form schematic}} {
    variable raw_figures
    variable probe_figures
    variable error_patterns
    foreach line [split $text \n] {
        foreach pattern $error_patterns {
            if {[regexp $pattern $line]} {
                fail "ngspice: [string trim $line]"
            }
        }
    }
    set figures [dict create]
    foreach line [split $text \n] {
        if {![regexp {^FIG\s+(\S+)(?:\s+(.*))?$} $line -> name value]} {
            continue
        }
        set value [string trim $value]

        # Accept plain decimal numbers only, since Tcl also reads nan and inf as doubles
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
            fail "figure $name is not a number: '$value'"
        }
        dict set figures $name $value
    }
    foreach name $raw_figures {
        if {$form eq "extracted" && $name in $probe_figures} {
            continue
        }
        if {![dict exists $figures $name]} {
            fail "figure $name is missing from the ngspice output"
        }
    }
    return $figures
}

# Derive the headroom and core figures
#
# widths, when given, are the mirror's widths of mirror_widths, from which
# each band's drawn ratio is formed.
proc core_op::derive {figures {form schematic} {widths {}}} {
    variable iref
    variable headroom_guard
    variable bands
    set f $figures
    set vdd [dict get $f vsup]
    set vcm [dict get $f vcm]
    set vtail [dict get $f vtail]
    if {abs($vcm - [dict get $f vcmn]) > 1e-3} {
        fail "outp and outn differ by more than 1 mV at DC"
    }

    dict set f vgs_n $vcm
    dict set f vsg_p [expr {$vtail - $vcm}]
    dict set f vsd_t [expr {$vdd - $vtail}]
    dict set f vsd_r [expr {$vdd - [dict get $f vbias]}]
    dict set f itail [expr {[dict get $f idd] - $iref}]
    dict set f ratio [expr {[dict get $f itail] / $iref}]
    dict set f sum [expr {[dict get $f vgs_n] + [dict get $f vsg_p] + [dict get $f vsd_t]}]

    # Current and mirror ratio in each band
    dict set f idd_b1 [dict get $f idd]
    dict set f vtail_b1 $vtail
    foreach band [dict keys $bands] {
        set itail [expr {[dict get $f idd_b$band] - $iref}]
        dict set f itail_b$band $itail
        dict set f ratio_b$band [expr {$itail / $iref}]
        dict set f vsd_t_b$band [expr {$vdd - [dict get $f vtail_b$band]}]
        if {[llength $widths] > 0} {
            set drawn [drawn_ratio $widths $band]
            dict set f drawn_b$band $drawn
            dict set f ratio_error_b$band [expr {[dict get $f ratio_b$band] / $drawn - 1.0}]
        }
    }

    # Gate lines of the steps against ibias, in band 1
    set gate_errors [lmap name [lsort [dict keys $f gerr_*]] {expr {abs([dict get $f $name])}}]
    if {[llength $gate_errors] > 0} {
        dict set f gate_error [tcl::mathfunc::max {*}$gate_errors]
    }

    # Leave the probe figures out of the extracted form
    # Without vdsat of the tail the headroom line cannot be judged, so no
    # margin is formed and the verdict says so.
    if {$form eq "extracted"} {
        dict set f headroom "not judged"
        return $f
    }
    dict set f vdsat_t [expr {abs([dict get $f vdsat_t])}]
    dict set f vth_n [expr {abs([dict get $f vth_n])}]
    dict set f vth_p [expr {abs([dict get $f vth_p])}]
    dict set f needed [expr {[dict get $f vgs_n] + [dict get $f vsg_p] + [dict get $f vdsat_t] + $headroom_guard}]
    dict set f margin [expr {[dict get $f vsd_t] - ([dict get $f vdsat_t] + $headroom_guard)}]
    dict set f headroom [headroom_verdict [dict get $f margin]]
    dict set f gm_ratio [expr {[dict get $f gm_p] / [dict get $f gm_n]}]
    return $f
}

proc core_op::headroom_verdict {margin} {
    return [expr {$margin >= 0.0 ? "holds" : "fails"}]
}

# Pick the corner with the least headroom margin
proc core_op::worst_corner {results} {
    set worst ""
    foreach {name figures} $results {
        set margin [dict get $figures margin]
        if {$worst eq "" || $margin < $least} {
            set worst $name
            set least $margin
        }
    }
    return $worst
}

# Limit of band 1's tail current
#
# The plan's core-current row holds the reference and the divider as well
# as the tail, so the tail may take the row less both.
proc core_op::current_limit {plan divider} {
    foreach key {core_current_max ibias} {
        if {![dict exists $plan $key] || ![::decor::bench::is_number [dict get $plan $key]]} {
            fail "the plan gives no number for $key"
        }
    }
    if {![::decor::bench::is_number $divider]} {
        fail "the divider current '$divider' is not a number"
    }
    set limit [expr {[dict get $plan core_current_max] - [dict get $plan ibias] - $divider}]
    if {$limit <= 0} {
        fail "the plan leaves no tail current: core_current_max [dict get $plan core_current_max] A less ibias and the divider"
    }
    return $limit
}

proc core_op::current_verdict {itail limit} {
    return [expr {$itail <= $limit ? "holds" : "fails"}]
}

# Pick the corner with the most tail current in band 1
proc core_op::most_current {results} {
    set most ""
    foreach {name figures} $results {
        set itail [dict get $figures itail_b1]
        if {$most eq "" || $itail > $largest} {
            set most $name
            set largest $itail
        }
    }
    return $most
}

# Format one corner's bands for the progress line
proc core_op::band_line {name f limit} {
    set currents [join [lmap band {1 2 3 4} {format %.3f [expr {1e3 * [dict get $f idd_b$band]}]}] /]
    set text [format "%s bands 1/2/3/4: Idd %s mA, Itail/Iref %s" $name $currents \
        [join [lmap band {1 2 3 4} {format %.1f [dict get $f ratio_b$band]}] /]]
    if {[dict exists $f ratio_error_b1]} {
        append text ", against drawn [join [lmap band {1 2 3 4} {format %+.1f%% [expr {100 * [dict get $f ratio_error_b$band]}]}] /]"
    }
    if {[dict exists $f gate_error]} {
        append text [format ", step gates %.2f mV off ibias" [expr {1e3 * [dict get $f gate_error]}]]
    }
    append text [format ", band-1 Itail %.3f mA against %.3f mA (%s)" [expr {1e3 * [dict get $f itail_b1]}] \
        [expr {1e3 * $limit}] [current_verdict [dict get $f itail_b1] $limit]]
    return $text
}

# Table of the bands
proc core_op::band_table {corners results command netlist limit divider} {
    variable root
    if {[string first $root/ $netlist] == 0} {
        set netlist [string range $netlist [string length $root/] end]
    }
    set text "# lo4band core current in each band\n\n"
    append text "Made by `$command` from `$netlist`.\n"
    append text [format "The tail steps follow lines t1 to t3, which the deck sets for each band after the band-1 run. Band 1's tail current must stay at or below %.3f mA, the plan's core_current_max less the reference and the bias divider's %.0f uA. Against drawn is Itail/Iref over the ratio of the widths that are on to the diode's width. Step gates is the largest offset of a step's gate line from ibias in band 1.\n\n" \
        [expr {1e3 * $limit}] [expr {1e6 * $divider}]]
    set header {corner "Idd b1 (mA)" "Idd b2 (mA)" "Idd b3 (mA)" "Idd b4 (mA)" "Itail/Iref b1" "Itail/Iref b2" "Itail/Iref b3" "Itail/Iref b4"
        "against drawn b1 (%)" "against drawn b2 (%)" "against drawn b3 (%)" "against drawn b4 (%)"
        "Vsd,tail b1 (V)" "Vsd,tail b4 (V)" "step gates (mV)" "band-1 current"}
    append text "| [join $header { | }] |\n"
    append text "|[string repeat {---|} [llength $header]]\n"
    foreach corner $corners {
        set name [dict get $corner name]
        set f [dict get $results $name]
        set row [list $name]
        foreach band {1 2 3 4} {
            lappend row [cell $f idd_b$band %.3f 1e3]
        }
        foreach band {1 2 3 4} {
            lappend row [cell $f ratio_b$band %.2f]
        }
        foreach band {1 2 3 4} {
            lappend row [cell $f ratio_error_b$band %+.1f 100]
        }
        lappend row [cell $f vsd_t_b1 %.3f] [cell $f vsd_t_b4 %.3f] [cell $f gate_error %.2f 1e3] \
            [current_verdict [dict get $f itail_b1] $limit]
        append text "| [join $row { | }] |\n"
    }
    return $text
}

# Format one corner for the progress line and the table
proc core_op::summary_line {name f} {
    if {![dict exists $f margin]} {
        return [format "%s: Vcm %.3f V, Itail %.3f mA (x%.1f), Vsg,p %.3f V, Vsd,tail %.3f V, headroom not judged, G(1.6G) %.2f mS, C(1.6G) %.3f pF" \
            $name [dict get $f vcm] [expr {1e3 * [dict get $f itail]}] [dict get $f ratio] \
            [dict get $f vsg_p] [dict get $f vsd_t] \
            [expr {1e3 * [dict get $f g_1g6]}] [expr {1e12 * [dict get $f c_1g6]}]]
    }
    return [format "%s: Vcm %.3f V, Itail %.3f mA (x%.1f), gm,n %.2f mS, gm,p %.2f mS, Vsd,tail %.3f V, vdsat %.3f V, margin %+.0f mV (%s), G(1.6G) %.2f mS, C(1.6G) %.3f pF" \
        $name [dict get $f vcm] [expr {1e3 * [dict get $f itail]}] [dict get $f ratio] \
        [expr {1e3 * [dict get $f gm_n]}] [expr {1e3 * [dict get $f gm_p]}] \
        [dict get $f vsd_t] [dict get $f vdsat_t] [expr {1e3 * [dict get $f margin]}] \
        [dict get $f headroom] [expr {1e3 * [dict get $f g_1g6]}] [expr {1e12 * [dict get $f c_1g6]}]]
}

# Format one figure, or n/a when the run has none
proc core_op::cell {f name format {scale 1}} {
    if {![dict exists $f $name]} {
        return n/a
    }
    return [format $format [expr {$scale * [dict get $f $name]}]]
}

proc core_op::table_text {corners results command netlist overrides {extracted {}}} {
    variable nfet
    variable pfet
    variable tailfet
    set text "# lo4band core operating point\n\n"
    variable root
    if {[string first $root/ $netlist] == 0} {
        set netlist [string range $netlist [string length $root/] end]
    }
    append text "Made by `$command` from `$netlist`"
    if {[llength $overrides] > 0} {
        append text " with the sizes overridden as `[join [lmap o $overrides {format %s:%s=%s {*}$o}] {, }]`"
    }
    append text ".\n"
    if {[llength $extracted] > 0} {
        append text [format "The extracted netlist holds %d devices and %d wiring capacitors. The wiring alone puts %.1f fF across outp and outn, with every other net taken as AC ground.\n" \
            [dict get $extracted devices] [dict get $extracted capacitors] [expr {1e15 * [dict get $extracted wiring]}]]
        append text "Magic names the devices X0, X1 ..., so no device is probed and the columns that need a probe read n/a.\n"
        append text "The headroom line needs vdsat of the tail, so it is not judged on this netlist. Take the headroom from the schematic run.\n"
    } else {
        append text "Headroom needed is Vgs,n + Vsg,p + vdsat,tail + 50 mV, and the margin is Vsd,tail - (vdsat,tail + 50 mV).\n"
        append text "Vth,p and vdsat,tail are magnitudes. Vth and vdsat are the BSIM4 values at the operating point.\n"
        append text "vdsat,tail is [probe MT1 $tailfet vdsat]. "
    }
    append text "G and C are the differential admittance of the core, Y = I / (v(outp) - v(outn)).\n\n"
    set header {corner process "T (C)" "Idd (mA)" "Itail (mA)" "Itail/Iref" "Vcm (V)" "Vgs,n (V)" "Vsg,p (V)" "Vth,n (V)" "Vth,p (V)" "Vsd,tail (V)"
        "vdsat,tail (V)" "Vsd,MR (V)" "needed (V)" "margin (mV)" headroom "gm,n (mS)" "gds,n (mS)" "gm,p (mS)" "gds,p (mS)" "gm,p/gm,n"
        "Cgg,n (pF)" "Cgg,p (pF)" "G 1.6 GHz (mS)" "C 1.6 GHz (pF)" "G 2.5 GHz (mS)" "C 2.5 GHz (pF)"}
    append text "| [join $header { | }] |\n"
    append text "|[string repeat {---|} [llength $header]]\n"
    foreach corner $corners {
        set name [dict get $corner name]
        set f [dict get $results $name]
        set row [list $name [dict get $corner process] [dict get $corner temp] \
            [cell $f idd %.3f 1e3] \
            [cell $f itail %.3f 1e3] \
            [cell $f ratio %.1f] \
            [cell $f vcm %.3f] \
            [cell $f vgs_n %.3f] \
            [cell $f vsg_p %.3f] \
            [cell $f vth_n %.3f] \
            [cell $f vth_p %.3f] \
            [cell $f vsd_t %.3f] \
            [cell $f vdsat_t %.3f] \
            [cell $f vsd_r %.3f] \
            [cell $f needed %.3f] \
            [cell $f margin %+.0f 1e3] \
            [dict get $f headroom] \
            [cell $f gm_n %.2f 1e3] \
            [cell $f gds_n %.2f 1e3] \
            [cell $f gm_p %.2f 1e3] \
            [cell $f gds_p %.2f 1e3] \
            [cell $f gm_ratio %.2f] \
            [cell $f cgg_n %.3f 1e12] \
            [cell $f cgg_p %.3f 1e12] \
            [cell $f g_1g6 %.2f 1e3] \
            [cell $f c_1g6 %.3f 1e12] \
            [cell $f g_2g5 %.2f 1e3] \
            [cell $f c_2g5 %.3f 1e12]]
        append text "| [join $row { | }] |\n"
    }
    return $text
}

# Start one ngspice run in its own folder
proc core_op::start_run {name dir} {
    variable runs
    set here [pwd]
    cd $dir
    set code [catch {open |[list ngspice -b deck.spice 2>@1] r} channel]
    cd $here
    if {$code} {
        fail "$name: cannot start ngspice: $channel"
    }
    fconfigure $channel -blocking 0
    dict set runs $name [dict create channel $channel dir $dir log ""]
    fileevent $channel readable [list core_op::collect $name]
}

proc core_op::collect {name} {
    variable runs
    variable finished
    set channel [dict get $runs $name channel]
    set chunk [read $channel]
    dict set runs $name log "[dict get $runs $name log]$chunk"
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status 0
    if {[catch {close $channel} message options]} {
        set status [lindex [dict get $options -errorcode] end]
        if {![string is integer -strict $status]} {
            set status "($message)"
        }
    }
    dict set runs $name status $status
    lappend finished $name
}

proc core_op::write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc core_op::main {argv} {
    variable runs [dict create]
    variable finished {}
    variable cell

    set options [parse_args $argv]
    set jobs [dict get $options jobs]
    set form [dict get $options form]

    # Check the tools and the kit
    if {[auto_execok ngspice] eq ""} {
        fail "ngspice is not on PATH"
    }
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        fail "PDK_ROOT is not set"
    }
    set lib [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file readable $lib]} {
        fail "cannot read the kit's library $lib"
    }

    # Read the inputs whole before writing anything
    set corners [read_corners [dict get $options limits]]
    if {[catch {::decor::vco::read_plan [file normalize [dict get $options plan]]} plan]} {
        fail [regsub {^decor: size vco: } $plan {}]
    }
    variable iref [dict get $plan ibias]
    variable divider_default
    set limit [current_limit $plan $divider_default]
    set netlist_path [file normalize [dict get $options netlist]]
    if {![file readable $netlist_path]} {
        if {$form eq "extracted"} {
            fail "no netlist $netlist_path; run 'make build' and 'signoff extract signoff/lo4band.toml $cell' first"
        }
        fail "no netlist $netlist_path; run 'xschem/netlist.sh $cell build/lo4band sim' first"
    }
    set handle [open $netlist_path r]
    set text [read $handle]
    close $handle
    set extracted {}
    if {$form eq "extracted"} {
        set extracted [prepare_extracted $text]
        set netlist [dict get $extracted text]
        dict unset extracted text
    } else {
        set netlist [prepare_netlist $text [dict get $options overrides]]
    }
    set widths [mirror_widths [split $netlist \n]]
    set steps [steps_of $widths]

    # Write the decks
    set out [file normalize [dict get $options out]]
    file mkdir $out
    file delete [file join $out table.md] [file join $out bands.md]
    set netlist_copy [file join $out $cell.spice]
    write_file $netlist_copy "$netlist\n"
    puts "core_op: [llength $corners] corners, netlist $netlist_path, output $out, $jobs at once"
    puts [format "core_op: mirror ratio %.1f in band 4 and %.1f in band 1 as drawn, tail steps %s, band-1 tail current at most %.3f mA" \
        [drawn_ratio $widths 4] [drawn_ratio $widths 1] [expr {[llength $steps] ? [join $steps {, }] : "none"}] [expr {1e3 * $limit}]]
    if {$form eq "extracted"} {
        puts [format "core_op: extracted form, %d devices, %d wiring capacitors, %.1f fF of wiring across outp and outn" \
            [dict get $extracted devices] [dict get $extracted capacitors] [expr {1e15 * [dict get $extracted wiring]}]]
    }
    foreach corner $corners {
        set dir [file join $out [dict get $corner name]]
        file mkdir $dir
        file delete [file join $dir ngspice.log]
        write_file [file join $dir .spiceinit] "set ngbehavior=hsa\nset ng_nomodcheck\n"
        write_file [file join $dir deck.spice] [deck_text $corner $netlist_copy $form $steps]
    }

    # Run the corners, at most $jobs at once
    set queue [lmap corner $corners {dict get $corner name}]
    set results [dict create]
    set failure ""
    set running 0
    while {[llength $queue] > 0 || $running > 0} {
        while {$failure eq "" && $running < $jobs && [llength $queue] > 0} {
            set queue [lassign $queue name]
            puts "core_op: $name started"
            flush stdout
            start_run $name [file join $out $name]
            incr running
        }
        if {$running == 0} {
            break
        }
        vwait ::core_op::finished
        foreach name $finished {
            incr running -1
            set run [dict get $runs $name]
            write_file [file join [dict get $run dir] ngspice.log] [dict get $run log]
            if {$failure ne ""} {
                continue
            }
            if {[catch {
                set raw [parse_log [dict get $run log] $form]
                if {[dict get $run status] ne "0"} {
                    fail "ngspice exited with [dict get $run status]"
                }
                foreach k $steps {
                    if {![dict exists $raw gerr_$k]} {
                        fail "figure gerr_$k is missing from the ngspice output"
                    }
                }
                derive $raw $form $widths
            } figures]} {
                set failure "$name: $figures (see [file join [dict get $run dir] ngspice.log])"
                continue
            }
            dict set results $name $figures
            puts "core_op: [summary_line $name $figures]"
            puts "core_op: [band_line $name $figures $limit]"
            flush stdout
        }
        set finished {}
    }
    if {$failure ne ""} {
        fail $failure
    }

    # Write the table
    set command [join [concat tclsh benches/core_op.tcl $argv] " "]
    set table [table_text $corners $results $command $netlist_path [dict get $options overrides] $extracted]
    write_file [file join $out table.md] $table
    write_file [file join $out bands.md] [band_table $corners $results $command $netlist_path $limit $divider_default]

    # Judge band 1's current at every corner
    set most [most_current $results]
    set itail [dict get $results $most itail_b1]
    set verdict [current_verdict $itail $limit]
    puts [format "core_op: most band-1 tail current %.3f mA at %s, against %.3f mA (%s)" [expr {1e3 * $itail}] $most [expr {1e3 * $limit}] $verdict]
    if {$verdict ne "holds"} {
        puts "core_op: wrote [file join $out table.md] and [file join $out bands.md]"
        fail [format "band 1's tail current %.3f mA at %s passes %.3f mA, the plan's core_current_max less the reference and the divider" \
            [expr {1e3 * $itail}] $most [expr {1e3 * $limit}]]
    }

    # Report the stack, and the headroom where it can be judged
    if {$form eq "extracted"} {
        foreach corner $corners {
            set name [dict get $corner name]
            set f [dict get $results $name]
            puts [format "core_op: %s stack Vgs,n + Vsg,p + Vsd,tail = %.3f V (equals vdd by KVL)" $name [dict get $f sum]]
        }
        puts "core_op: headroom not judged, because the extracted netlist has no probe for vdsat of the tail"
        puts "core_op: wrote [file join $out table.md] and [file join $out bands.md]"
        return 0
    }
    set worst [worst_corner $results]
    foreach corner $corners {
        set name [dict get $corner name]
        set f [dict get $results $name]
        puts [format "core_op: %s headroom sum Vgs,n + Vsg,p + Vsd,tail = %.3f V (equals vdd by KVL); needed Vgs,n + Vsg,p + vdsat + 50 mV = %.3f V against %.3f V" \
            $name [dict get $f sum] [dict get $f needed] [dict get $f vsup]]
    }
    puts [format "core_op: least headroom margin %+.0f mV at %s (%s)" \
        [expr {1e3 * [dict get $results $worst margin]}] $worst [dict get $results $worst headroom]]
    puts "core_op: wrote [file join $out table.md] and [file join $out bands.md]"
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {core_op::main $argv} message]} {
        puts stderr "core_op: FAIL $message"
        exit 1
    }
    exit 0
}
