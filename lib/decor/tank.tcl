# DECOR tank arithmetic

namespace eval ::decor::tank {
    variable pi [expr {acos(-1.0)}]
}

# Capacitance that resonates with L at f
proc ::decor::tank::capacitance {l f} {
    variable pi
    return [expr {1.0 / (pow(2.0 * $pi * $f, 2) * $l)}]
}

# Frequency of L with C
proc ::decor::tank::frequency {l c} {
    variable pi
    return [expr {1.0 / (2.0 * $pi * sqrt($l * $c))}]
}

# Check the band list
#
# Bands come as edge pairs in Hz, lowest band first. Returns a list of
# {low high} pairs.
proc ::decor::tank::check_bands {edges} {
    if {[llength $edges] % 2} {
        ::decor::fail "tank: -bands holds [llength $edges] edges, not pairs of low and high edges"
    }
    if {[llength $edges] < 2} {
        ::decor::fail "tank: -bands holds no band"
    }
    set bands {}
    foreach {low high} $edges {
        set number [expr {[llength $bands] + 1}]
        if {$low <= 0} {
            ::decor::fail "tank: band $number has a lower edge of [::decor::units::format $low Hz], not a positive frequency"
        }
        if {$high <= $low} {
            ::decor::fail "tank: band $number runs from [::decor::units::format $low Hz] down to [::decor::units::format $high Hz]; give each band low edge first"
        }
        if {[llength $bands]} {
            lassign [lindex $bands end] last_low last_high
            if {$low < $last_low} {
                ::decor::fail "tank: band $number ([::decor::units::format $low Hz]) lies below band [expr {$number - 1}]; give the bands lowest first"
            }
            if {$low < $last_high} {
                ::decor::fail "tank: band $number starts at [::decor::units::format $low Hz], inside band [expr {$number - 1}], which ends at [::decor::units::format $last_high Hz]"
            }
        }
        lappend bands [list $low $high]
    }
    return $bands
}

# Can two additive branches place every band with this varactor range
#
# windows holds each band's {cmin cmax} from the highest band down, so
# codes 00, 01, 10 and 11 take them in turn. The fixed capacitance sits at
# the highest edge. Branch capacitances may not be negative.
proc ::decor::tank::two_branches_fit {windows fixed range} {
    lassign $windows top second third lowest
    lassign $top top_min top_max
    if {$fixed > $top_min || $fixed + $range < $top_max} {
        return 0
    }
    set ranges {}
    foreach window [list $second $third] {
        lassign $window cmin cmax
        set least [expr {max(0.0, $cmax - $range - $fixed)}]
        set most [expr {$cmin - $fixed}]
        if {$least > $most} {
            return 0
        }
        lappend ranges $least $most
    }
    lassign $ranges first_least first_most second_least second_most
    lassign $lowest lowest_min lowest_max
    set least [expr {max($first_least + $second_least, $lowest_max - $range - $fixed)}]
    set most [expr {min($first_most + $second_most, $lowest_min - $fixed)}]
    return [expr {$least <= $most}]
}

# Least varactor range that two additive branches need
proc ::decor::tank::least_range {windows fixed} {
    set low 0.0
    set high [expr {[lindex $windows end 1] - $fixed}]
    if {![two_branches_fit $windows $fixed $high]} {
        return ""
    }

    # Bisect to a thousandth of a femtofarad
    while {$high - $low > 1e-18} {
        set middle [expr {($low + $high) / 2.0}]
        if {[two_branches_fit $windows $fixed $middle]} {
            set high $middle
        } else {
            set low $middle
        }
    }
    return $high
}

# Least range when the fixed capacitance may lie below Ctotal,min
#
# Returns {range fixed}. The varactor then runs past the highest edge at
# its minimum, which wastes range but places the bands with less of it.
# For a given range the fixed capacitances that fit form one interval, so
# testing the ends where a bound turns active decides whether any fits.
proc ::decor::tank::least_range_free {windows} {
    set high [lindex $windows end 1]
    if {[fitting_fixed $windows $high] eq ""} {
        return ""
    }
    set low 0.0
    while {$high - $low > 1e-18} {
        set middle [expr {($low + $high) / 2.0}]
        if {[fitting_fixed $windows $middle] ne ""} {
            set high $middle
        } else {
            set low $middle
        }
    }
    return [list $high [fitting_fixed $windows $high]]
}

# A fixed capacitance that fits with this range, or ""
proc ::decor::tank::fitting_fixed {windows range} {
    lassign $windows top second third lowest
    lassign $top top_min top_max
    lassign $second second_min second_max
    lassign $third third_min third_max
    lassign $lowest lowest_min lowest_max
    set candidates [list 0.0 $top_min \
        [expr {$top_max - $range}] \
        [expr {$second_min + $third_min - $lowest_max + $range}] \
        [expr {$second_max + $third_max - 2.0 * $range - $lowest_min}] \
        [expr {$second_max - $range}] [expr {$third_max - $range}]]
    foreach fixed [lsort -real $candidates] {
        if {$fixed < 0.0 || $fixed > $top_min} {
            continue
        }
        if {[two_branches_fit $windows $fixed $range]} {
            return $fixed
        }
    }
    return ""
}

# Place each code against its band
#
# Codes are ranked by the capacitance they add and take the bands from the
# highest down, so 00 selects the highest band and 11 the lowest. Returns
# one dict a code.
proc ::decor::tank::place_codes {l bands fixed branch1 branch2 range} {
    set code_list {}
    foreach code {00 01 10 11} {
        scan $code %1d%1d b1 b0
        lappend code_list [list $code [expr {$b0 * $branch1 + $b1 * $branch2}]]
    }
    set code_list [lsort -real -index 1 $code_list]
    set codes {}
    set band_number [llength $bands]
    foreach entry $code_list {
        lassign $entry code added
        lassign [lindex $bands [expr {$band_number - 1}]] low high
        set cmin [expr {$fixed + $added}]
        set cmax [expr {$cmin + $range}]
        set fmax [frequency $l $cmin]
        set fmin [frequency $l $cmax]
        set short_low [expr {max(0.0, $fmin - $low)}]
        set short_high [expr {max(0.0, $high - $fmax)}]
        set covered [expr {$short_low <= $low * 1e-9 && $short_high <= $high * 1e-9}]
        lappend codes [dict create code $code band $band_number low $low high $high \
            cmin $cmin cmax $cmax fmin $fmin fmax $fmax \
            short_low $short_low short_high $short_high covered $covered]
        incr band_number -1
    }
    return $codes
}

# Branch pair that places every band with this range and fixed capacitance
#
# Returns {branch1 branch2}, or "" when none fits.
proc ::decor::tank::fitting_branches {windows fixed range} {
    if {![two_branches_fit $windows $fixed $range]} {
        return ""
    }
    lassign $windows top second third lowest
    set first_least [expr {max(0.0, [lindex $second 1] - $range - $fixed)}]
    set first_most [expr {[lindex $second 0] - $fixed}]
    set second_least [expr {max(0.0, [lindex $third 1] - $range - $fixed)}]
    set sum [expr {max($first_least + $second_least, [lindex $lowest 1] - $range - $fixed)}]
    set branch1 [expr {min($first_most, $sum - $second_least)}]
    return [list $branch1 [expr {$sum - $branch1}]]
}

# Tank arithmetic of the reference paper
#
# l in H, edges in Hz (pairs, lowest band first), range in F or "" for the
# range of eq. 1. Returns a dict; nothing is printed.
proc ::decor::tank::compute {l edges branches {range ""}} {
    if {$l <= 0} {
        ::decor::fail "tank: -L must be positive, not [::decor::units::format $l H]"
    }
    if {$branches != 2} {
        ::decor::fail "tank: -branches $branches is not written; the branch rule of the reference paper places four bands with two branches"
    }
    set bands [check_bands $edges]
    set count [llength $bands]
    if {$count != (1 << $branches)} {
        ::decor::fail "tank: $branches branches select [expr {1 << $branches}] bands, and -bands holds $count"
    }
    if {$range ne "" && $range <= 0} {
        ::decor::fail "tank: -range must be positive, not [::decor::units::format $range F]"
    }

    # Window of each band
    set steps {}
    set step_values {}
    set number 0
    foreach band $bands {
        incr number
        lassign $band low high
        set cmax [capacitance $l $low]
        set cmin [capacitance $l $high]
        set step [expr {$cmax - $cmin}]
        lappend steps [dict create band $number low $low high $high cmax $cmax cmin $cmin step $step]
        lappend step_values $step
    }
    set ctotal_max [capacitance $l [lindex $bands 0 0]]
    set ctotal_min [capacitance $l [lindex $bands end 1]]

    # Apply eq. 1, the largest step of any band
    set eq1_range [::tcl::mathfunc::max {*}$step_values]
    set largest_band [expr {[lsearch -exact -real $step_values $eq1_range] + 1}]
    if {$range eq ""} {
        set range $eq1_range
    }
    set uncovered {}
    set checked {}
    foreach step $steps {
        set covered [expr {$range >= [dict get $step step] * (1.0 - 1e-12)}]
        dict set step covered $covered
        lappend checked $step
        if {!$covered} {
            lappend uncovered [dict get $step band]
        }
    }
    set steps $checked

    # Size the two branches
    # Branch 1 puts code 01's top edge on the second band's top edge, and
    # branch 2 carries Ctotal,max less Ctotal,min, as the paper sizes it.
    set fixed $ctotal_min
    set branch1 [expr {[dict get [lindex $steps end-1] cmin] - $fixed}]
    set branch2 [expr {$ctotal_max - $ctotal_min}]

    set codes [place_codes $l $bands $fixed $branch1 $branch2 $range]

    # Find the least range for two additive branches
    set windows {}
    foreach step [lreverse $steps] {
        lappend windows [list [dict get $step cmin] [dict get $step cmax]]
    }
    set needed [least_range $windows $fixed]
    set needed_branches {}
    if {$needed ne ""} {
        set needed_branches [fitting_branches $windows $fixed $needed]
    }
    lassign [least_range_free $windows] needed_free fixed_free

    return [dict create l $l branches $branches \
        ctotal_max $ctotal_max ctotal_min $ctotal_min \
        eq1_range $eq1_range range $range largest_band $largest_band \
        steps $steps uncovered $uncovered \
        fixed $fixed branch1 $branch1 branch2 $branch2 \
        codes $codes windows $windows least_range $needed least_range_branches $needed_branches \
        least_range_free $needed_free least_range_free_fixed $fixed_free]
}

# Write the tank report
proc ::decor::tank::report {result} {
    set pf 1e12
    set ghz 1e-9
    set mhz 1e-6
    set lines {}
    lappend lines "decor tank: L [::decor::units::format [dict get $result l] H], [dict get $result branches] branches"
    lappend lines [format "Ctotal,max %.4g pF at the lowest edge, Ctotal,min %.4g pF at the highest edge" \
        [expr {[dict get $result ctotal_max] * $pf}] [expr {[dict get $result ctotal_min] * $pf}]]
    lappend lines [format "varactor range %.4g pF (eq. 1 gives %.4g pF, set by band %d)" \
        [expr {[dict get $result range] * $pf}] [expr {[dict get $result eq1_range] * $pf}] [dict get $result largest_band]]
    lappend lines [format "branch 1 %.4g pF, branch 2 %.4g pF, fixed %.4g pF" \
        [expr {[dict get $result branch1] * $pf}] [expr {[dict get $result branch2] * $pf}] [expr {[dict get $result fixed] * $pf}]]

    # Step table
    lappend lines "" "Step of each band against the varactor range"
    lappend lines [format "%-5s %-18s %10s %10s %10s  %s" band "edges (GHz)" "Cmax (pF)" "Cmin (pF)" "step (pF)" result]
    foreach step [dict get $result steps] {
        lappend lines [format "%-5d %-18s %10.4g %10.4g %10.4g  %s" [dict get $step band] \
            [format "%.4g to %.4g" [expr {[dict get $step low] * $ghz}] [expr {[dict get $step high] * $ghz}]] \
            [expr {[dict get $step cmax] * $pf}] [expr {[dict get $step cmin] * $pf}] [expr {[dict get $step step] * $pf}] \
            [expr {[dict get $step covered] ? "covered" : "not covered"}]]
    }

    # Code table
    lappend lines "" "Span of each control code against its band"
    lappend lines [format "%-5s %-5s %-18s %-18s %12s %12s  %s" code band "band (GHz)" "code (GHz)" "short low" "short high" result]
    foreach code [dict get $result codes] {
        lappend lines [format "%-5s %-5d %-18s %-18s %8.1f MHz %8.1f MHz  %s" [dict get $code code] [dict get $code band] \
            [format "%.4g to %.4g" [expr {[dict get $code low] * $ghz}] [expr {[dict get $code high] * $ghz}]] \
            [format "%.4g to %.4g" [expr {[dict get $code fmin] * $ghz}] [expr {[dict get $code fmax] * $ghz}]] \
            [expr {[dict get $code short_low] * $mhz}] [expr {[dict get $code short_high] * $mhz}] \
            [expr {[dict get $code covered] ? "covered" : "uncovered"}]]
    }
    set needed [dict get $result least_range]
    if {$needed eq ""} {
        lappend lines "no varactor range lets two additive branches place these bands"
    } else {
        lassign [dict get $result least_range_branches] branch1 branch2
        lappend lines [format "two additive branches need a varactor range of at least %.4g pF with the fixed capacitance at Ctotal,min (branch 1 %.4g pF, branch 2 %.4g pF)" \
            [expr {$needed * $pf}] [expr {$branch1 * $pf}] [expr {$branch2 * $pf}]]
    }
    set needed [dict get $result least_range_free]
    if {$needed ne ""} {
        lappend lines [format "and of at least %.4g pF when the fixed capacitance may fall to %.4g pF" \
            [expr {$needed * $pf}] [expr {[dict get $result least_range_free_fixed] * $pf}]]
    }
    return [join $lines \n]
}

# decor tank
proc ::decor::tank::command {args} {
    set values [::decor::options tank {L {} bands {} branches {} range {{}}} $args]
    set l [::decor::units::parse [dict get $values L] "tank: -L"]
    set edges [::decor::units::parse_list [dict get $values bands] "tank: -bands" 1e9]
    set branches [::decor::units::parse_count [dict get $values branches] "tank: -branches"]
    set range ""
    if {[dict get $values range] ne ""} {
        set range [::decor::units::parse [dict get $values range] "tank: -range"]
    }
    set result [compute $l $edges $branches $range]
    puts [report $result]

    # Fail on a step that the range does not cover
    set uncovered [dict get $result uncovered]
    if {[llength $uncovered]} {
        set words {}
        foreach step [dict get $result steps] {
            if {![dict get $step covered]} {
                lappend words [format "band %d (step %.4g pF)" [dict get $step band] [expr {[dict get $step step] * 1e12}]]
            }
        }
        ::decor::fail [format "tank: %s not covered by the varactor range of %.4g pF" [join $words {, }] [expr {[dict get $result range] * 1e12}]]
    }
    return $result
}
