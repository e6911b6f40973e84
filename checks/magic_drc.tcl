# Magic DRC with varactor gates accepted

# Run it as
#   DRC_GDS=GDS DRC_CELL=CELL magic -dnull -noconsole \
#       -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc checks/magic_drc.tcl
# or through checks/magic_drc.sh GDS CELL. It runs Magic's drc(full) rules on
# the flattened cell and passes only when every error is licon.16 and every
# licon.16 box lies wholly on varactor paint. The sky130A rules flag every
# cap_var_lvt gate as an uncontacted tap, so those boxes are accepted and
# counted. The last line is "magic_drc: PASS" or "magic_drc: FAIL (reason)",
# and the same line goes to the file named by DRC_VERDICT when it is set.
namespace eval ::magic_drc {
    variable rule licon.16
    variable gate varactor
    variable flat_name magic_drc_flat
    variable bucket 2000
    variable shown 10
}

# Print a progress line
proc ::magic_drc::say {text} {
    puts "magic_drc: $text"
    flush stdout
}

# Count things in words
proc ::magic_drc::count {number noun {plural ""}} {
    if {$plural eq ""} {
        set plural ${noun}s
    }
    return "$number [expr {$number == 1 ? $noun : $plural}]"
}

# Read the rule name from a DRC message
#
# Magic's messages end in the rule name in parentheses, such as "(met1.1)".
# A message without one is named by its whole text.
proc ::magic_drc::rule_name {why} {
    if {[regexp {\(([^()]+)\)\s*$} $why -> name]} {
        return [string trim $name]
    }
    return $why
}

# Walk the records of a GDS stream
#
# Returns the names of its structures. Magic reads a cut or garbled stream
# without a Tcl error and keeps what it got, so the stream is checked here
# first: a HEADER record first, whole records of even length, paired BGNSTR
# and ENDSTR, an ENDLIB record and nothing but zero padding after it.
proc ::magic_drc::gds_structures {path} {
    set handle [open $path rb]
    set data [read $handle]
    close $handle
    set size [string length $data]
    if {$size < 4 || ![binary scan $data SuSu length header] || $length != 6 || $header != 0x0002} {
        return -code error "not a GDS stream (no HEADER record at its start)"
    }

    set names {}
    set offset 0
    set open_structure 0
    set ended 0
    while {$offset + 4 <= $size} {
        binary scan $data @${offset}Sucu length type
        if {$length < 4 || $length % 2} {
            return -code error "bad record length $length at byte $offset"
        }
        if {$offset + $length > $size} {
            return -code error "cut short in the record at byte $offset"
        }
        switch -- $type {
            4 {
                set ended 1
                incr offset $length
                break
            }
            5 {
                if {$open_structure} {
                    return -code error "structure begun inside another at byte $offset"
                }
                set open_structure 1
            }
            6 {
                if {!$open_structure} {
                    return -code error "structure name outside a structure at byte $offset"
                }
                set name [string range $data [expr {$offset + 4}] [expr {$offset + $length - 1}]]
                lappend names [string trimright $name "\0"]
            }
            7 {
                if {!$open_structure} {
                    return -code error "structure ended twice at byte $offset"
                }
                set open_structure 0
            }
        }
        incr offset $length
    }
    if {!$ended} {
        return -code error "cut short, no ENDLIB record"
    }
    if {$open_structure} {
        return -code error "a structure is not ended"
    }
    if {[string trimright [string range $data $offset end] "\0"] ne ""} {
        return -code error "data after the ENDLIB record"
    }
    return $names
}

# Read the tiles of a saved Magic cell
#
# Returns a dict of type to a list of rect boxes, in internal units. The
# DRC bookkeeping layers are left out. Triangle tiles are left out too, so a
# box on a non-Manhattan varactor counts as off the varactor.
proc ::magic_drc::read_tiles {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set tiles [dict create]
    set type ""
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>$} $line -> type]} {
            continue
        }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x1 y1 x2 y2]} {
            if {$type eq "" || $type eq "checkpaint" || [string match error_* $type]} {
                continue
            }
            dict lappend tiles $type [list $x1 $y1 $x2 $y2]
        }
    }
    return $tiles
}

# Index tiles by square buckets
proc ::magic_drc::index_tiles {tiles} {
    variable bucket
    set index [dict create]
    foreach tile $tiles {
        lassign $tile x1 y1 x2 y2
        for {set bx [expr {$x1 / $bucket}]} {$bx <= ($x2 - 1) / $bucket} {incr bx} {
            for {set by [expr {$y1 / $bucket}]} {$by <= ($y2 - 1) / $bucket} {incr by} {
                dict lappend index $bx,$by $tile
            }
        }
    }
    return $index
}

# Find the tiles that wholly cover a box
#
# Returns the tiles under the box when they cover all of it, or an empty
# list. Tiles of one Magic type never overlap, so the box is covered exactly
# when the areas of its overlaps with them add up to its own area. A box of
# no area is never covered.
proc ::magic_drc::covered {box index} {
    variable bucket
    lassign $box x1 y1 x2 y2
    if {$x2 <= $x1 || $y2 <= $y1} {
        return {}
    }
    set area [expr {($x2 - $x1) * ($y2 - $y1)}]

    # gather the candidate tiles once each
    set candidates [dict create]
    for {set bx [expr {$x1 / $bucket}]} {$bx <= ($x2 - 1) / $bucket} {incr bx} {
        for {set by [expr {$y1 / $bucket}]} {$by <= ($y2 - 1) / $bucket} {incr by} {
            if {[dict exists $index $bx,$by]} {
                foreach tile [dict get $index $bx,$by] {
                    dict set candidates $tile 1
                }
            }
        }
    }

    # add up the overlaps
    set overlap 0
    set under {}
    foreach tile [dict keys $candidates] {
        lassign $tile tx1 ty1 tx2 ty2
        set width [expr {min($x2, $tx2) - max($x1, $tx1)}]
        set height [expr {min($y2, $ty2) - max($y1, $ty1)}]
        if {$width > 0 && $height > 0} {
            incr overlap [expr {$width * $height}]
            lappend under $tile
        }
    }
    return [expr {$overlap == $area ? $under : {}}]
}

# Format a box in microns
proc ::magic_drc::microns {box scale} {
    return [join [lmap value $box {format %.3f [expr {$value * $scale}]}] " "]
}

# Run the check
#
# Returns the verdict line's reason, or empty for a pass.
proc ::magic_drc::check {path cell} {
    variable rule
    variable gate
    variable flat_name
    variable shown

    # check the inputs
    if {![file isfile $path]} {
        return "no GDS at $path"
    }
    if {[catch {gds_structures $path} structures]} {
        return "cannot read GDS $path: $structures"
    }
    say "read [count [llength $structures] structure] from $path"
    if {$cell ni $structures} {
        return "cell $cell is not in $path"
    }
    if {[tech name] ne "sky130A"} {
        return "technology is [tech name], not sky130A"
    }

    # read the GDS into Magic
    units internal
    snap internal
    drc off
    gds read $path
    if {[cellname list exists $cell] eq "0"} {
        return "Magic read no cell $cell from $path"
    }

    # flatten the cell into a scratch cell
    #
    # Saving under a path renames the scratch cell, which is not used by
    # name afterwards.
    while {[cellname list exists $flat_name] ne "0"} {
        append flat_name _
    }
    load $cell
    flatten $flat_name
    load $flat_name
    set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] magic_drc.[pid]]
    file delete -force $scratch
    file mkdir $scratch
    try {
        save [file join $scratch flat]
        set tiles [read_tiles [file join $scratch flat.mag]]
    } finally {
        file delete -force $scratch
    }
    set shapes 0
    dict for {type boxes} $tiles {
        incr shapes [llength $boxes]
    }
    if {$shapes == 0} {
        return "cell $cell holds no shapes"
    }
    set gate_tiles [expr {[dict exists $tiles $gate] ? [dict get $tiles $gate] : {}}]
    say "flattened $cell into [count $shapes tile], [llength $gate_tiles] of them $gate"

    # run the full rules over the cell and a margin
    #
    # A marker lies beside the shape that it flags, so the box is grown past
    # the cell's outline.
    drc euclidean on
    drc style drc(full)
    if {[drc list style] ne "drc(full)"} {
        return "Magic did not take the drc(full) style"
    }
    select top cell
    box grow c 10um
    drc on
    drc check
    drc catchup
    set listed [drc listall why]
    set total [drc list count total]
    drc off

    # count the boxes by rule
    #
    # Magic's count merges each error's tiles, while the listing gives one
    # box per piece, and an error that crosses a check tile boundary comes in
    # two pieces. So the listing may hold more boxes than the count, never
    # fewer.
    set counts [dict create]
    set boxes [dict create]
    set listed_total 0
    foreach {why rule_boxes} $listed {
        foreach box $rule_boxes {
            if {![regexp {^-?\d+ -?\d+ -?\d+ -?\d+$} $box]} {
                return "cannot read the DRC box '$box' of '$why'"
            }
        }
        set name [rule_name $why]
        dict incr counts $name [llength $rule_boxes]
        dict lappend boxes $name {*}$rule_boxes
        incr listed_total [llength $rule_boxes]
    }
    say "drc(full) counts [count $total error] and lists [count $listed_total box boxes]"
    foreach name [lsort [dict keys $counts]] {
        say "rule $name: [count [dict get $counts $name] box boxes]"
    }

    # show where the other rules fail
    set scale [cif scale out]
    set others 0
    set other_names {}
    foreach name [lsort [dict keys $counts]] {
        if {$name eq $rule} {
            continue
        }
        incr others [dict get $counts $name]
        lappend other_names $name
        say "$name at [microns [lindex [dict get $boxes $name] 0] $scale] um"
    }

    # check each licon.16 box against the varactor paint
    set accepted 0
    set gates [dict create]
    set off {}
    if {[dict exists $boxes $rule]} {
        set index [index_tiles $gate_tiles]
        foreach box [dict get $boxes $rule] {
            set under [covered $box $index]
            if {[llength $under]} {
                incr accepted
                foreach tile $under {
                    dict set gates $tile 1
                }
            } else {
                lappend off $box
            }
        }
    }
    say "accepted [count $accepted "$rule box" "$rule boxes"] on [count [dict size $gates] "$gate gate"]"
    foreach box [lrange $off 0 [expr {$shown - 1}]] {
        say "$rule box off a $gate at [microns $box $scale] um"
    }
    if {[llength $off] > $shown} {
        say "and [expr {[llength $off] - $shown}] more $rule boxes off a $gate"
    }

    # judge
    set reasons {}
    if {$others} {
        lappend reasons "[count $others box boxes] of other rules: [join $other_names {, }]"
    }
    if {[llength $off]} {
        lappend reasons "[count [llength $off] "$rule box" "$rule boxes"] off a $gate"
    }
    if {![llength $reasons] && ($listed_total < $total || ($total == 0) != ($listed_total == 0))} {
        lappend reasons "Magic counts [count $total error] but lists [count $listed_total box boxes]"
    }
    return [join $reasons " and "]
}

# Print and store the verdict
proc ::magic_drc::verdict {reason} {
    set line [expr {$reason eq "" ? "magic_drc: PASS" : "magic_drc: FAIL ($reason)"}]
    if {[info exists ::env(DRC_VERDICT)] && $::env(DRC_VERDICT) ne ""} {
        if {[catch {
            set handle [open $::env(DRC_VERDICT) w]
            puts $handle $line
            close $handle
        } message]} {
            set line "magic_drc: FAIL (cannot write the verdict to $::env(DRC_VERDICT): $message)"
        }
    }
    puts $line
    flush stdout
    return [expr {$line eq "magic_drc: PASS"}]
}

# Run from the environment
proc ::magic_drc::main {} {
    # Drop an old verdict first, so that a crash leaves none behind
    if {[info exists ::env(DRC_VERDICT)] && $::env(DRC_VERDICT) ne ""} {
        file delete -force $::env(DRC_VERDICT)
    }

    # Time the check with time, since Magic's interpreter has no clock command
    set status 0
    set microseconds [lindex [time {
        set status [catch {
            foreach name {DRC_GDS DRC_CELL} {
                if {![info exists ::env($name)] || $::env($name) eq ""} {
                    error "$name is not set"
                }
            }
            say "checking cell $::env(DRC_CELL) of $::env(DRC_GDS)"
            check $::env(DRC_GDS) $::env(DRC_CELL)
        } reason]
    }] 0]
    if {$status} {
        set reason "check stopped: [lindex [split $reason \n] 0]"
    }
    say "took [format %.1f [expr {$microseconds / 1e6}]] s"
    return [verdict $reason]
}

# Run under Magic, or only define the procedures when sourced from tclsh
if {[info commands ::magic::drc] ne ""} {
    exit [expr {[::magic_drc::main] ? 0 : 1}]
} elseif {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    puts "magic_drc: FAIL (run it under Magic, not tclsh)"
    exit 1
}
