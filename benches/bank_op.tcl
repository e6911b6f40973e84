# lo4band bank operating point

package require Tcl 8.6

namespace eval bank_op {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cell lo4band
    variable cell_ports {vdd vss ibias vtune b0 b1 outp outn}
    variable bank lo4band_bank
    variable bank_ports {outp outn vbias b0 b1 vdd vss t1 t2 t3}
    variable ladder lo4band_spiral_ladder
    variable max_jobs 2

    # Bench conditions
    variable vtune 0.9

    # Band codes (b1 b0), band 1 first, and the thermometer lines each sets
    # This is the code table of the plan (DECOR architecture, section The band
    # plan): t1 = b0 or b1, t2 = b1, t3 = b0 and b1. Everything else the bench
    # expects follows from it.
    variable truth {
        11 {band 1 t1 1 t2 1 t3 1}
        10 {band 2 t1 1 t2 1 t3 0}
        01 {band 3 t1 1 t2 0 t3 0}
        00 {band 4 t1 0 t2 0 t3 0}
    }
    variable branches {1 2 3}

    # Nodes read at every code, in the order of the figures file
    variable bits {b1 b0}
    variable rails {vdd vbias}
    variable lines {t1 t2 t3 t1b t2b t3b}
    variable drivers {nb1 nb2 nb3}
    variable switch_nodes {a1p a1n a2p a2n a3p a3n}

    # Limits
    variable rail_most 0.1
    variable off_least 0.8
    variable off_most 1.2
    variable on_most 0.1

    # Checks of the method
    # A band-select source that misses its code by more than 1 mV means the
    # alter did not take. vbias is compared with the divider's ratio by hand.
    variable bit_most 0.001
    variable divider_most 0.01

    # ngspice output that means the run is not to be trusted
    variable error_patterns {
        {(?i)\merror\M}
        {(?i)\maborted\M}
        {(?i)\mfailed\M}
        {(?i)no such (vector|variable|device)}
        {(?i)not available}
        {(?i)singular matrix}
        {(?i)timestep too small}
        {(?i)no simulations run}
        {(?i)could not find}
        {(?i)can't find}
        {(?i)unknown (subckt|model|parameter)}
        {(?i)no convergence}
    }
}

proc bank_op::fail {message} {
    return -code error -errorcode {BANK_OP FAIL} $message
}

proc bank_op::usage {} {
    return "usage: tclsh benches/bank_op.tcl ?-netlist FILE? ?-sizes DIR? ?-plan FILE? ?-out DIR? ?-jobs 1|2?\n       tclsh benches/bank_op.tcl -figures FILE"
}

# Take the shared bench steps from DECOR
lappend ::auto_path [file join $bank_op::root lib]
package require decor
::decor::bench::import bank_op

# Columns of the figures file after corner and code
proc bank_op::figure_names {} {
    variable bits
    variable rails
    variable lines
    variable drivers
    variable switch_nodes
    return [concat $bits $rails $lines $drivers $switch_nodes]
}

# Read the command line
proc bank_op::parse_args {argv} {
    variable root
    variable max_jobs
    set options [dict create \
        netlist "" \
        figures "" \
        sizes [file join $root build lo4band] \
        plan [file join $root plans lo4band.tcl] \
        out [file join $root build bank_op] \
        jobs $max_jobs]
    set given {}
    set rest $argv
    while {[llength $rest] > 0} {
        set rest [lassign $rest key]
        if {[llength $rest] == 0} {
            fail "option $key has no value\n[usage]"
        }
        set rest [lassign $rest value]
        if {$key in $given} {
            fail "option $key is given twice"
        }
        lappend given $key
        switch -- $key {
            -netlist { dict set options netlist $value }
            -figures { dict set options figures $value }
            -sizes { dict set options sizes $value }
            -plan { dict set options plan $value }
            -out { dict set options out $value }
            -jobs {
                if {![string is integer -strict $value] || $value < 1 || $value > $max_jobs} {
                    fail "-jobs must be 1 or $max_jobs, not '$value'"
                }
                dict set options jobs $value
            }
            default { fail "unknown option '$key'\n[usage]" }
        }
    }
    if {[dict get $options figures] ne "" && [llength $given] > 1} {
        fail "-figures judges a written file and takes no other option"
    }
    foreach key {sizes plan out} {
        if {[dict get $options $key] eq ""} {
            fail "-$key is empty"
        }
    }
    return $options
}

# Expected state of every node at one code
#
# Returns a dict of node to {kind rail} for the lines and drivers, where rail
# is vdd, vbias or vss, and to {off} or {on} for the switch nodes.
proc bank_op::expected {code} {
    variable truth
    variable branches
    if {![dict exists $truth $code]} {
        fail "code '$code' is not one of [join [dict keys $truth] {, }]"
    }
    set row [dict get $truth $code]
    set result [dict create]
    foreach k $branches {
        set on [dict get $row t$k]
        dict set result t$k [list line [expr {$on ? "vdd" : "vss"}]]
        dict set result t${k}b [list line [expr {$on ? "vss" : "vdd"}]]
        dict set result nb$k [list driver [expr {$on ? "vss" : "vbias"}]]
        foreach side {p n} {
            dict set result a$k$side [list [expr {$on ? "on" : "off"}]]
        }
    }
    return $result
}

# Join continuation lines, so that every device is one line
proc bank_op::join_lines {text} {
    set lines {}
    foreach line [split $text \n] {
        set line [string trimright $line "\r"]
        if {[string match +* $line] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# Words of a line that are nets or names, without parameters
proc bank_op::plain_words {line} {
    return [lsearch -all -inline -not -regexp [regexp -all -inline {\S+} $line] {=}]
}

# Check the block's simulation netlist and return what the decks need
#
# Returns a dict of text (the netlist as the decks include it, relative
# includes made absolute against the netlist's folder and a closing .end
# dropped), instance (the bank's instance in the block) and connections
# (bank port to block net).
proc bank_op::prepare_netlist {text path} {
    variable cell
    variable cell_ports
    variable bank
    variable bank_ports
    variable ladder
    variable lines
    variable drivers
    variable switch_nodes
    set folder [file dirname [file normalize $path]]
    set all [join_lines $text]

    # Refuse what the bench gives itself, and the LVS form
    foreach line $all {
        set trimmed [string trim $line]
        if {[regexp -nocase {^\.lib(\s|$)} $trimmed]} {
            fail "$path holds a .lib line, and the bench gives the kit's models itself: '$trimmed'"
        }
        if {[string first "CACE\{" $trimmed] >= 0} {
            fail "$path holds a CACE token: '$trimmed'"
        }
    }
    if {[regexp -nocase {res_generic_m5} $text]} {
        fail "$path holds the spiral's res_generic_m5 marker, so it is in LVS form; netlist with 'sh xschem/netlist.sh $cell OUTDIR sim'"
    }

    # Find each definition once, with its ports in order
    set bodies [dict create]
    foreach {name ports} [list $cell $cell_ports $bank $bank_ports] {
        set heads [lsearch -all -regexp $all "(?i)^\\s*\\.subckt\\s+${name}(\\s|\$)"]
        if {[llength $heads] == 0} {
            fail "$path holds no .subckt $name"
        }
        if {[llength $heads] > 1} {
            fail "$path defines .subckt $name [llength $heads] times, and ngspice would keep the first"
        }
        set head [lindex $heads 0]
        set given [lrange [plain_words [lindex $all $head]] 2 end]
        if {[string tolower $given] ne $ports} {
            fail "$path: the ports of .subckt $name are '[join $given { }]', not '[join $ports { }]'"
        }
        set body {}
        set closed 0
        foreach line [lrange $all [expr {$head + 1}] end] {
            set trimmed [string trim $line]
            if {[regexp -nocase {^\.ends(\s|$)} $trimmed]} {
                set closed 1
                break
            }
            if {$trimmed eq "" || [string index $trimmed 0] in {* ;}} {
                continue
            }
            if {[regexp -nocase {^\.subckt(\s|$)} $trimmed]} {
                break
            }
            lappend body $trimmed
        }
        if {!$closed} {
            fail "$path: .subckt $name has no .ends"
        }
        dict set bodies $name $body
    }

    # Find the bank's one instance in the block
    set calls {}
    foreach line [dict get $bodies $cell] {
        set words [plain_words $line]
        if {[string match -nocase x* [lindex $words 0]] && [string tolower [lindex $words end]] eq $bank} {
            lappend calls $words
        }
    }
    if {[llength $calls] != 1} {
        fail "$path: .subckt $cell holds [llength $calls] instances of $bank, and the bench reads exactly one"
    }
    set call [lindex $calls 0]
    set instance [string tolower [lindex $call 0]]
    set nets [lrange $call 1 end-1]
    if {[llength $nets] != [llength $bank_ports]} {
        fail "$path: instance $instance of $bank has [llength $nets] nets for [llength $bank_ports] ports"
    }
    set connections [dict create]
    foreach port $bank_ports net $nets {
        dict set connections $port [string tolower $net]
    }

    # Check the spiral takes the deck's temperature and frequency
    # Without them the .param line of the deck would set nothing and the
    # ladder would run at its defaults.
    if {![regexp -line "^\[Xx\]\\S+\\s+\\S+\\s+\\S+\\s+$ladder\\s+temp=\\{spiral_temp\\}\\s+freq=\\{spiral_freq\\}\\s*$" [join $all \n]]} {
        fail "$path holds no call of $ladder with temp={spiral_temp} freq={spiral_freq}"
    }

    # Find the nodes that the bench reads inside the bank
    set found {}
    foreach line [dict get $bodies $bank] {
        if {[string index $line 0] eq "."} {
            continue
        }
        foreach word [lrange [plain_words $line] 1 end] {
            lappend found [string tolower $word]
        }
    }
    set missing {}
    foreach node [concat $lines $drivers $switch_nodes] {
        if {$node ni $found} {
            lappend missing $node
        }
    }
    if {[llength $missing] > 0} {
        fail "$path: node [join $missing {, }] is not a net of .subckt $bank; the bench reads the decoder lines, driver outputs and switch nodes by name"
    }

    # Make the includes absolute and drop the closing .end
    set kept {}
    foreach line $all {
        set trimmed [string trim $line]
        if {[regexp -nocase {^\.include\s+"?([^"\s]+)"?\s*$} $trimmed -> included]} {
            if {[file pathtype $included] eq "relative"} {
                set included [file join $folder $included]
            }
            if {![file isfile $included] || ![file readable $included]} {
                fail "$path includes $included, which cannot be read"
            }
            lappend kept ".include \"$included\""
            continue
        }
        if {[regexp -nocase {^\.end$} $trimmed]} {
            continue
        }
        lappend kept $line
    }
    return [dict create text [join $kept \n] instance $instance connections $connections]
}

# Name a node of the bank as the deck sees it
#
# A bank port takes the block's net, and a block port the deck's net, since
# ngspice names a node after the outermost net it is joined to.
proc bank_op::probe_name {node prepared} {
    variable cell_ports
    variable bank_ports
    set deck_nets {vdd 0 ibias vtune b0 b1 outp outn}
    if {$node ni $bank_ports} {
        return "x1.[dict get $prepared instance].$node"
    }
    set net [dict get $prepared connections $node]
    set index [lsearch -exact $cell_ports $net]
    if {$index >= 0} {
        return [lindex $deck_nets $index]
    }
    return "x1.$net"
}

# Write one corner's deck
proc bank_op::deck_text {corner section netlist_path prepared vdd ibias} {
    variable cell
    variable vtune
    variable truth
    variable bits
    lassign $corner name process temp
    set text "* $cell bank operating point, corner $name ($process, [format %g $temp] C)\n"
    append text [join $section \n] \n
    append text ".temp [format %g $temp]\n"
    append text ".include \"$netlist_path\"\n"
    append text "\n* spiral at its DC resistance\n"
    append text ".param spiral_temp=[format %g $temp] spiral_freq=0\n"
    append text "\n* supply, reference, tuning and band select\n"
    append text "Vdd vdd 0 [format %g $vdd]\n"
    append text "Iref ibias 0 DC [format %g $ibias]\n"
    append text "Vtune vtune 0 $vtune\n"
    append text "Vb1 b1 0 0\n"
    append text "Vb0 b0 0 0\n"
    append text "\nX1 vdd 0 ibias vtune b0 b1 outp outn $cell\n"
    append text "\n.control\n"
    append text "set num_threads=1\n"
    foreach code [dict keys $truth] {
        append text "\n* code $code, band [dict get $truth $code band]\n"
        foreach bit $bits digit [split $code ""] {
            append text "alter v$bit dc = [expr {$digit ? [format %g $vdd] : 0}]\n"
        }
        append text "op\n"
        foreach node [figure_names] {
            if {$node in $bits} {
                set probe $node
            } elseif {$node eq "vdd"} {
                set probe vdd
            } else {
                set probe [probe_name $node $prepared]
            }
            append text "let f_$node = v($probe)\n"
            append text "echo \"FIG $code $node \$&f_$node\"\n"
        }
    }
    append text ".endc\n.end\n"
    return $text
}

# Read one run's log
#
# Returns a dict of code to a dict of node to volts.
proc bank_op::parse_log {text} {
    variable error_patterns
    variable truth
    foreach line [split $text \n] {
        foreach pattern $error_patterns {
            if {[regexp $pattern $line]} {
                fail "ngspice: [string trim $line]"
            }
        }
    }
    set figures [dict create]
    foreach line [split $text \n] {
        if {![string match FIG* $line]} {
            continue
        }
        if {![regexp {^FIG\s+(\S+)\s+(\S+)(?:\s+(.*))?$} $line -> code name value]} {
            fail "garbled line in the ngspice output: '$line'"
        }
        set value [string trim $value]
        if {![dict exists $truth $code] || $name ni [figure_names]} {
            fail "garbled line in the ngspice output: '$line'"
        }
        if {![is_number $value]} {
            fail "figure $name of code $code is not a number: '$value'"
        }
        if {[dict exists $figures $code $name]} {
            fail "figure $name of code $code is printed twice"
        }
        dict set figures $code $name $value
    }
    foreach code [dict keys $truth] {
        foreach name [figure_names] {
            if {![dict exists $figures $code $name]} {
                fail "figure $name of code $code is missing from the ngspice output"
            }
        }
    }
    return $figures
}

# Write the figures, one row a corner and code
proc bank_op::figures_text {corners figures divider command} {
    variable truth
    set text "# lo4band bank operating point figures, written by benches/bank_op.tcl ($command)\n"
    append text "corners [join $corners { }]\n"
    append text "divider [join $divider { }]\n"
    append text "corner code [join [figure_names] { }]\n"
    foreach corner $corners {
        foreach code [dict keys $truth] {
            set row [list $corner $code]
            foreach name [figure_names] {
                lappend row [format %.6g [dict get $figures $corner $code $name]]
            }
            append text "[join $row { }]\n"
        }
    }
    return $text
}

# Read a figures file
#
# Returns a dict of corners (in order), divider {top bottom} and figures
# (corner to code to node to volts).
proc bank_op::read_figures {path} {
    variable truth
    if {![file isfile $path] || ![file readable $path]} {
        fail "cannot read the figures file $path"
    }
    set corners {}
    set divider {}
    set header {}
    set figures [dict create]
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set where "$path line $number"
        switch -- [lindex $words 0] {
            corners {
                if {[llength $corners] > 0} {
                    fail "$where lists the corners a second time"
                }
                set corners [lrange $words 1 end]
                if {[llength $corners] == 0} {
                    fail "$where lists no corner"
                }
                foreach corner $corners {
                    if {![regexp {^[a-z][a-z0-9_]*$} $corner] || $corner in {corners divider corner}} {
                        fail "$where: corner name '$corner' is garbled"
                    }
                }
                if {[llength [lsort -unique $corners]] != [llength $corners]} {
                    fail "$where names a corner twice"
                }
                continue
            }
            divider {
                if {[llength $divider] > 0} {
                    fail "$where gives the divider a second time"
                }
                set divider [lrange $words 1 end]
                if {[llength $divider] != 2 || ![string is integer -strict [lindex $divider 0]] || ![string is integer -strict [lindex $divider 1]]
                    || [lindex $divider 0] < 1 || [lindex $divider 1] < 1} {
                    fail "$where is not 'divider TOP BOTTOM' with two unit counts: '$line'"
                }
                continue
            }
            corner {
                if {[llength $header] > 0} {
                    fail "$where gives the header a second time"
                }
                set header [lrange $words 2 end]
                if {[lindex $words 1] ne "code"} {
                    fail "$where is not a header 'corner code NODE ...': '$line'"
                }
                foreach name $header {
                    if {$name ni [figure_names]} {
                        fail "$where names an unknown figure '$name'"
                    }
                }
                if {[llength [lsort -unique $header]] != [llength $header]} {
                    fail "$where names a figure twice"
                }
                foreach name [figure_names] {
                    if {$name ni $header} {
                        fail "figure $name is missing from the header of $path"
                    }
                }
                continue
            }
        }
        if {[llength $corners] == 0 || [llength $header] == 0} {
            fail "$where comes before the corners and header lines"
        }
        lassign $words corner code
        if {$corner ni $corners} {
            fail "$where names corner '$corner', which the corners line does not list"
        }
        if {![dict exists $truth $code]} {
            fail "$where names code '$code', not one of [join [dict keys $truth] {, }]"
        }
        if {[dict exists $figures $corner $code]} {
            fail "$where gives corner $corner code $code a second time"
        }
        set values [lrange $words 2 end]
        if {[llength $values] != [llength $header]} {
            fail "$where holds [llength $values] values for [llength $header] figures: '$line'"
        }
        foreach name $header value $values {
            if {![is_number $value]} {
                fail "$where: $name is not a number: '$value'"
            }
            dict set figures $corner $code $name $value
        }
    }
    if {[llength $corners] == 0} {
        fail "$path has no corners line"
    }
    if {[llength $divider] == 0} {
        fail "$path has no divider line"
    }
    foreach corner $corners {
        foreach code [dict keys $truth] {
            if {![dict exists $figures $corner $code]} {
                fail "code $code of corner $corner is missing from $path"
            }
        }
    }
    return [dict create corners $corners divider $divider figures $figures]
}

# Judge one corner and code
#
# Returns a list of rows, each a dict of corner code node kind value target
# pass, where target is the rail's voltage for a line or driver. A band-select
# source off its code is an error, not a failed check, since the run then
# did not set the code at all.
proc bank_op::judge_code {corner code entry} {
    variable bits
    variable rail_most
    variable off_least
    variable off_most
    variable on_most
    variable bit_most
    set vdd [dict get $entry vdd]
    foreach bit $bits digit [split $code ""] {
        set wanted [expr {$digit ? $vdd : 0.0}]
        if {abs([dict get $entry $bit] - $wanted) > $bit_most} {
            fail [format "corner %s code %s: %s reads %.4f V, not %.4f V, so the band-select source did not take the code" \
                $corner $code $bit [dict get $entry $bit] $wanted]
        }
    }
    set rails [dict create vdd $vdd vbias [dict get $entry vbias] vss 0.0]
    set rows {}
    dict for {node state} [expected $code] {
        set value [dict get $entry $node]
        lassign $state kind rail
        set row [dict create corner $corner code $code node $node kind $kind value $value]
        switch -- $kind {
            line - driver {
                set target [dict get $rails $rail]
                dict set row rail $rail
                dict set row target $target
                dict set row pass [expr {abs($value - $target) <= $rail_most}]
            }
            off {
                dict set row pass [expr {$value >= $off_least && $value <= $off_most}]
            }
            on {
                dict set row pass [expr {abs($value) <= $on_most}]
            }
        }
        lappend rows $row
    }
    return $rows
}

# Compare vbias with the divider's ratio
#
# The divider's units are alike and nothing else draws current from vbias
# once settled, so vbias = vdd x bottom / (top + bottom).
proc bank_op::divider_row {corner entry divider} {
    variable divider_most
    lassign $divider top bottom
    set hand [expr {[dict get $entry vdd] * $bottom / double($top + $bottom)}]
    set value [dict get $entry vbias]
    set difference [expr {$value / $hand - 1.0}]
    return [dict create corner $corner value $value hand $hand difference $difference \
        pass [expr {abs($difference) <= $divider_most}] top $top bottom $bottom]
}

# Pick the line or driver farthest from its rail
#
# A tie keeps the first row.
proc bank_op::worst_line {rows} {
    set worst {}
    foreach row $rows {
        if {[dict get $row kind] ni {line driver}} {
            continue
        }
        set off [expr {abs([dict get $row value] - [dict get $row target])}]
        if {$worst eq "" || $off > [dict get $worst off]} {
            set worst [dict merge $row [dict create off $off]]
        }
    }
    return $worst
}

# Pick the lowest and the highest off switch node
#
# Returns {lowest highest}, each a row, or an empty list when no node is
# off. A tie keeps the first row.
proc bank_op::off_range {rows} {
    set lowest {}
    set highest {}
    foreach row $rows {
        if {[dict get $row kind] ne "off"} {
            continue
        }
        set value [dict get $row value]
        if {$lowest eq "" || $value < [dict get $lowest value]} {
            set lowest $row
        }
        if {$highest eq "" || $value > [dict get $highest value]} {
            set highest $row
        }
    }
    if {$lowest eq ""} {
        return {}
    }
    return [list $lowest $highest]
}

# Pick the on switch node farthest from vss
proc bank_op::worst_on {rows} {
    set worst {}
    foreach row $rows {
        if {[dict get $row kind] ne "on"} {
            continue
        }
        if {$worst eq "" || abs([dict get $row value]) > abs([dict get $worst value])} {
            set worst $row
        }
    }
    return $worst
}

# Judge every corner and code
#
# Returns a dict of rows (every node check), dividers (one row a corner),
# checks (the printed lines, each {corner code text pass}) and pass.
proc bank_op::judge {read} {
    variable truth
    variable rail_most
    variable off_least
    variable off_most
    variable on_most
    variable divider_most
    set rows {}
    set dividers {}
    set checks {}
    foreach corner [dict get $read corners] {
        foreach code [dict keys $truth] {
            set entry [dict get $read figures $corner $code]
            set code_rows [judge_code $corner $code $entry]
            lappend rows {*}$code_rows
            set where "$corner code $code"

            # Report each group by its worst node
            foreach {kind label} {line "decoder lines" driver "driver outputs"} {
                set group [lmap row $code_rows {expr {[dict get $row kind] eq $kind ? $row : [continue]}}]
                set worst [worst_line $group]
                set pass [all_pass $group]
                lappend checks [list $corner $code [format "%s: %s within %.0f mV of their rails, worst %s at %.4f V, %.3f mV off %s" \
                    $where $label [expr {1e3 * $rail_most}] [dict get $worst node] [dict get $worst value] \
                    [expr {1e3 * [dict get $worst off]}] [dict get $worst rail]] $pass]
            }
            set off [lmap row $code_rows {expr {[dict get $row kind] eq "off" ? $row : [continue]}}]
            if {[llength $off] > 0} {
                lassign [off_range $off] lowest highest
                lappend checks [list $corner $code [format "%s: off switch nodes between %.1f V and %.1f V, lowest %s at %.4f V, highest %s at %.4f V" \
                    $where $off_least $off_most [dict get $lowest node] [dict get $lowest value] \
                    [dict get $highest node] [dict get $highest value]] [all_pass $off]]
            }
            set on [lmap row $code_rows {expr {[dict get $row kind] eq "on" ? $row : [continue]}}]
            if {[llength $on] > 0} {
                set worst [worst_on $on]
                lappend checks [list $corner $code [format "%s: on switch nodes within %.0f mV of vss, worst %s at %.3f mV" \
                    $where [expr {1e3 * $on_most}] [dict get $worst node] [expr {1e3 * [dict get $worst value]}]] [all_pass $on]]
            }
        }

        # Compare vbias with the divider at band 4, where every driver holds its switch nodes at vbias
        set row [divider_row $corner [dict get $read figures $corner 00] [dict get $read divider]]
        lappend dividers $row
        lappend checks [list $corner 00 [format "%s: second method, vbias %.4f V against vdd x %d / %d = %.4f V from the divider, %+.2f %%, limit %.0f %%" \
            $corner [dict get $row value] [dict get $row bottom] [expr {[dict get $row top] + [dict get $row bottom]}] \
            [dict get $row hand] [expr {100 * [dict get $row difference]}] [expr {100 * $divider_most}]] [dict get $row pass]]
    }
    set pass [expr {[all_pass $rows] && [all_pass $dividers]}]
    return [dict create rows $rows dividers $dividers checks $checks pass $pass]
}

proc bank_op::all_pass {rows} {
    foreach row $rows {
        if {![dict get $row pass]} {
            return 0
        }
    }
    return 1
}

# Sum up one corner for the results table
proc bank_op::corner_summary {rows corner} {
    set mine [lmap row $rows {expr {[dict get $row corner] eq $corner ? $row : [continue]}}]
    set line [worst_line $mine]
    lassign [off_range $mine] lowest highest
    set on [worst_on $mine]
    return [dict create line $line lowest $lowest highest $highest on $on pass [all_pass $mine]]
}

# Format one corner's table of nodes
proc bank_op::corner_table {read verdict corner} {
    variable truth
    set names [concat vbias [lrange [figure_names] 4 end]]
    set header [concat [list code band "b1 b0 (V)"] [lmap name $names {string cat $name " (V)"}]]
    set text "| [join $header { | }] |\n|[string repeat {---|} [llength $header]]\n"
    foreach code [dict keys $truth] {
        set entry [dict get $read figures $corner $code]
        set cells [list $code [dict get $truth $code band] [format "%.2f %.2f" [dict get $entry b1] [dict get $entry b0]]]
        foreach name $names {
            set cell [format %.3f [dict get $entry $name]]
            foreach row [dict get $verdict rows] {
                if {[dict get $row corner] eq $corner && [dict get $row code] eq $code && [dict get $row node] eq $name && ![dict get $row pass]} {
                    append cell " FAIL"
                }
            }
            lappend cells $cell
        }
        append text "| [join $cells { | }] |\n"
    }
    return $text
}

# Format the results table, one row a corner
proc bank_op::summary_table {read verdict} {
    variable rail_most
    set text "| corner | vbias (V) | divider (V) | worst line | off its rail (mV) | margin (mV) | off switch nodes (V) | worst on switch node (mV) | verdict |\n"
    append text "|---|---|---|---|---|---|---|---|---|\n"
    foreach corner [dict get $read corners] divider [dict get $verdict dividers] {
        set summary [corner_summary [dict get $verdict rows] $corner]
        set line [dict get $summary line]
        set on [dict get $summary on]
        set pass [expr {[dict get $summary pass] && [dict get $divider pass]}]
        append text [format "| %s | %.4f | %.4f | %s, code %s | %.3f | %.3f | %.4f to %.4f | %.3f | %s |\n" \
            $corner [dict get $divider value] [dict get $divider hand] \
            [dict get $line node] [dict get $line code] [expr {1e3 * [dict get $line off]}] \
            [expr {1e3 * ($rail_most - [dict get $line off])}] \
            [dict get $summary lowest value] [dict get $summary highest value] \
            [expr {1e3 * [dict get $on value]}] [expr {$pass ? "PASS" : "FAIL"}]]
    }
    return $text
}

proc bank_op::table_text {read verdict command source seconds} {
    variable root
    variable vtune
    variable rail_most
    variable off_least
    variable off_most
    variable on_most
    if {[string first $root/ $source] == 0} {
        set source [string range $source [string length $root/] end]
    }
    set text "# lo4band bank operating point\n\n"
    append text "Made by `$command` from `$source` in [format %.0f $seconds] s.\n"
    append text [format "Each corner runs one deck of four .op, one a code, with vdd %.1f V, 100 uA drawn out of ibias and vtune %.1f V. " \
        [dict get $read figures [lindex [dict get $read corners] 0] 11 vdd] $vtune]
    append text [format "A decoder line or driver output passes within %.0f mV of its rail, an off switch node between %.1f V and %.1f V, and an on switch node within %.0f mV of vss.\n\n" \
        [expr {1e3 * $rail_most}] $off_least $off_most [expr {1e3 * $on_most}]]
    append text [summary_table $read $verdict]
    foreach corner [dict get $read corners] {
        append text "\n## $corner\n\n"
        append text [corner_table $read $verdict $corner]
    }
    return $text
}

# Print the checks, the tables and the verdict, and return the exit code
proc bank_op::report {read} {
    set verdict [judge $read]
    foreach corner [dict get $read corners] {
        foreach check [dict get $verdict checks] {
            lassign $check where - text pass
            if {$where eq $corner} {
                puts "bank_op: $text: [expr {$pass ? "PASS" : "FAIL"}]"
            }
        }
        puts "bank_op: $corner"
        foreach line [split [string trimright [corner_table $read $verdict $corner] \n] \n] {
            puts "bank_op:   $line"
        }
    }
    puts "bank_op: results"
    foreach line [split [string trimright [summary_table $read $verdict] \n] \n] {
        puts "bank_op:   $line"
    }
    set count [expr {[llength [dict get $verdict rows]] + [llength [dict get $verdict dividers]]}]
    set failed 0
    foreach row [concat [dict get $verdict rows] [dict get $verdict dividers]] {
        if {![dict get $row pass]} {
            incr failed
        }
    }
    set corners [llength [dict get $read corners]]
    if {$failed == 0} {
        puts "bank_op: PASS, $count checks at $corners corners"
        return 0
    }
    puts "bank_op: FAIL, $failed of $count checks at $corners corners outside their limits"
    return 1
}

# Read the divider's unit counts from the sizes
proc bank_op::read_divider {path} {
    if {![file isfile $path] || ![file readable $path]} {
        fail "no sizes $path; run 'make sizes' first"
    }
    set text [read_text $path]
    set divider {}
    foreach key {divider_top_units divider_bottom_units} {
        set found [regexp -all -inline -line "^\\s*set\\s+$key\\s+(\\S+)\\s*\$" $text]
        if {[llength $found] != 2} {
            fail "$path sets $key [expr {[llength $found] / 2}] times, not once"
        }
        set value [lindex $found 1]
        if {![string is integer -strict $value] || $value < 1} {
            fail "$path: $key '$value' is not a unit count"
        }
        lappend divider $value
    }
    return $divider
}

# Netlist the committed block and put the ladder where its include finds it
proc bank_op::netlist_block {sizes out} {
    variable root
    variable cell
    variable ladder
    set model [file join $sizes $ladder.spice]
    if {![file isfile $model] || ![file readable $model]} {
        fail "no spiral model $model; run 'make sizes' first"
    }
    set folder [file join $out netlist]
    puts "bank_op: netlisting xschem/$cell.sch"
    flush stdout
    if {[catch {exec sh [file join $root xschem netlist.sh] $cell $folder sim 2>@1} output]} {
        fail "netlisting $cell failed: [lindex [split [string trim $output] \n] end]"
    }
    set path [file join $folder sim $cell.spice]
    file copy -force $model [file join $folder sim $ladder.spice]
    return $path
}

proc bank_op::main {argv} {
    variable root
    variable bank
    set started [clock milliseconds]
    set options [parse_args $argv]
    set command [join [concat tclsh benches/bank_op.tcl $argv] " "]

    # Judge a written figures file
    if {[dict get $options figures] ne ""} {
        puts "bank_op: judging [dict get $options figures]"
        return [report [read_figures [dict get $options figures]]]
    }

    # Check the tools and the kit
    if {[auto_execok ngspice] eq ""} {
        fail "ngspice is not on PATH"
    }
    lappend ::auto_path [file join $root lib]
    package require decor

    # Read the inputs whole before writing anything
    set sizes [file normalize [dict get $options sizes]]
    set out [file normalize [dict get $options out]]
    set divider [read_divider [file join $sizes sizes.tcl]]
    if {[catch {::decor::vco::read_plan [file normalize [dict get $options plan]]} plan]} {
        fail [regsub {^decor: size vco: } $plan {}]
    }
    set corners [dict get $plan corners]
    set netlist [dict get $options netlist]
    if {$netlist ne ""} {
        set netlist [file normalize $netlist]
        if {![file isfile $netlist] || ![file readable $netlist]} {
            fail "no netlist $netlist; write it with 'sh xschem/netlist.sh lo4band OUTDIR sim' and put lo4band_spiral_ladder.spice beside it"
        }
    }
    set sections [dict create]
    foreach corner $corners {
        set process [lindex $corner 1]
        if {![dict exists $sections $process]} {
            if {[catch {::decor::devices::section_lines $process} section]} {
                fail [regsub {^decor: } $section {}]
            }
            dict set sections $process $section
        }
    }

    # Netlist the block unless given one
    file mkdir $out
    foreach name {figures.txt table.md} {
        file delete [file join $out $name]
    }
    if {$netlist eq ""} {
        set netlist [netlist_block $sizes $out]
    }
    set prepared [prepare_netlist [read_text $netlist] $netlist]
    set copy [file join $out lo4band.spice]
    write_file $copy "[dict get $prepared text]\n"

    # Write the decks
    set folders {}
    foreach corner $corners {
        set name [lindex $corner 0]
        set dir [file join $out $name]
        file mkdir $dir
        file delete [file join $dir ngspice.log]
        write_file [file join $dir .spiceinit] "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
        write_file [file join $dir deck.spice] [deck_text $corner [dict get $sections [lindex $corner 1]] $copy $prepared \
            [dict get $plan vdd] [dict get $plan ibias]]
        lappend folders $name $dir
    }
    puts "bank_op: netlist $netlist, bank instance x1.[dict get $prepared instance], [llength $corners] corners in $out, [dict get $options jobs] at once"
    flush stdout

    # Run the corners
    # Name the first ngspice error of a run that exited non-zero
    if {[catch {::decor::devices::run_all $folders bank_op corner [dict get $options jobs]} results]} {
        set message [regsub {^decor: bank_op: } $results {}]
        if {[regexp {\(see (\S+)\)$} $message -> log] && [file readable $log]
            && [catch {parse_log [read_text $log]} reason] && [string match "ngspice: *" $reason]} {
            append message "; $reason"
        }
        fail $message
    }
    set figures [dict create]
    set names {}
    foreach corner $corners {
        set name [lindex $corner 0]
        lappend names $name
        if {[catch {parse_log [dict get $results $name log]} parsed]} {
            fail "$name: $parsed (see [file join $out $name ngspice.log])"
        }
        dict set figures $name $parsed
    }

    # Write the figures and the table, then judge
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    write_file [file join $out figures.txt] [figures_text $names $figures $divider $command]
    set read [read_figures [file join $out figures.txt]]
    write_file [file join $out table.md] [table_text $read [judge $read] $command $netlist $seconds]
    puts "bank_op: wrote [file join $out figures.txt] and [file join $out table.md] after [format %.1f $seconds] s"
    return [report $read]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {bank_op::main $argv} message options]} {
        if {[dict get $options -errorcode] ne {BANK_OP FAIL} && ![string match "decor: *" $message]} {
            set message "[lindex [split $message \n] 0] (internal error)"
        }
        puts stderr "bank_op: FAIL $message"
        exit 1
    }
    exit $message
}
