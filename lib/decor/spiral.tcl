# DECOR met5 spiral model

namespace eval ::decor::spiral {
    variable pi [expr {acos(-1.0)}]
    variable mu0 [expr {4e-7 * acos(-1.0)}]

    # Modified Wheeler and current-sheet coefficients of a square spiral
    variable wheeler {2.34 2.75}
    variable current_sheet {1.27 2.07 0.18 0.13}

    # Limits of the command's inputs
    variable least_sections 8
    variable most_sections 128
    variable coldest -55.0
    variable hottest 175.0
    variable least_coupling 1e-4

    # Via4 cut rules (via4.1 size, via4.2 spacing, met5.3 enclosure), in um
    variable via_size 0.8
    variable via_spacing 0.8
    variable via_enclosure 0.31

    variable number {([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)}
    variable options {
        turns {} outer {} width {} space {} sections {8} lead {0} lead_pitch {{}}
        temp {27} freq {2.0G} name {lo4band_spiral} out {{}}
    }
}

# Read the kit's values for met4, met5 and via4
proc ::decor::spiral::read_kit {} {
    variable number
    set rescap libs.tech/combined/rescap/res_typical__cap_typical.spice
    set resistors libs.tech/combined/continuous/models_resistors.spice
    set nominal libs.tech/combined/continuous/parameters_res_nom.spice
    set tech libs.tech/magic/sky130A.tech
    set kit [dict create]
    foreach {key file pattern} [list \
        rsheet_m5 $rescap "^\\+?\\s*rm5\\s*=\\s*$number" \
        rsheet_m4 $rescap "^\\+?\\s*rm4\\s*=\\s*$number" \
        tc1_m5 $resistors "^\\.param\\s+tc1sky130_fd_pr__res_generic_m5\\s*=\\s*$number" \
        tc2_m5 $resistors "^\\.param\\s+tc2sky130_fd_pr__res_generic_m5\\s*=\\s*$number" \
        tc1_m4 $resistors "^\\.param\\s+tc1sky130_fd_pr__res_generic_m4\\s*=\\s*$number" \
        tc2_m4 $resistors "^\\.param\\s+tc2sky130_fd_pr__res_generic_m4\\s*=\\s*$number" \
        tc1_via4 $resistors "^\\.param\\s+tc1rvia4\\s*=\\s*$number" \
        tc2_via4 $resistors "^\\.param\\s+tc2rvia4\\s*=\\s*$number" \
        tref $resistors "^\\.model\\s+sky130_fd_pr__res_generic_m5\\s+r\\s.*\\mtref\\s*=\\s*$number" \
        rsheet_m5_model $nominal "^\\.param\\s+sw_sky130_fd_pr__res_generic_m5_rs\\s*=\\s*\\x7b\\s*$number" \
        rvia4 $nominal "^\\.param\\s+sw_rcvia4\\s*=\\s*\\x7b\\s*$number" \
        area_cap $tech "^\\s*defaultareacap\\s+allm5\\s+metal5\\s+$number\\s*$" \
        fringe_cap $tech "^\\s*defaultperimeter\\s+allm5\\s+metal5\\s+$number\\s*$" \
        sidewall_cap $tech "^\\s*defaultsidewall\\s+allm5\\s+metal5\\s+$number\\s+\\S+\\s*$" \
        sidewall_offset $tech "^\\s*defaultsidewall\\s+allm5\\s+metal5\\s+\\S+\\s+$number\\s*$" \
        thick_m5 $tech "^\\s*height\\s+allm5\\s+\\S+\\s+$number\\s*$" \
        thick_m4 $tech "^\\s*height\\s+allm4\\s+\\S+\\s+$number\\s*$" \
        least_width $tech "^\\s*width\\s+allm5,m5fill\\s+$number\\s" \
        least_space $tech "^\\s*spacing\\s+allm5\\s+allm5,obsm5,m5fill\\s+$number\\s" \
    ] {
        dict set kit $key [::decor::kit_value $file $pattern]
    }

    # Convert the tech file's units to SI
    # Magic gives aF/um2, aF/um and um, and DRC widths in nm.
    dict set kit area_cap [expr {[dict get $kit area_cap] * 1e-18 / 1e-12}]
    dict set kit fringe_cap [expr {[dict get $kit fringe_cap] * 1e-18 / 1e-6}]
    dict set kit sidewall_cap [expr {[dict get $kit sidewall_cap] * 1e-18 / 1e-6}]
    dict set kit sidewall_offset [expr {[dict get $kit sidewall_offset] * 1e-6}]
    dict set kit thick_m5 [expr {[dict get $kit thick_m5] * 1e-6}]
    dict set kit thick_m4 [expr {[dict get $kit thick_m4] * 1e-6}]
    dict set kit least_width [expr {[dict get $kit least_width] * 1e-9}]
    dict set kit least_space [expr {[dict get $kit least_space] * 1e-9}]

    # Refuse values that no kit would hold
    foreach key {rsheet_m5 rsheet_m4 rsheet_m5_model rvia4 area_cap fringe_cap sidewall_cap thick_m5 thick_m4 least_width least_space} {
        if {[dict get $kit $key] <= 0} {
            ::decor::fail "spiral: the kit's $key is [dict get $kit $key], not a positive value"
        }
    }
    return $kit
}

# Read and check the command's options
proc ::decor::spiral::read_options {arguments} {
    variable options
    variable least_sections
    variable most_sections
    variable coldest
    variable hottest
    set values [::decor::options spiral $options $arguments]
    set inputs [dict create]
    dict set inputs turns [::decor::units::parse_count [dict get $values turns] "spiral: -turns"]
    set sections [::decor::units::parse_count [dict get $values sections] "spiral: -sections"]
    if {$sections != 1 && ($sections < $least_sections || $sections > $most_sections)} {
        ::decor::fail "spiral: -sections $sections must be 1 (the pi model) or from $least_sections to $most_sections"
    }
    dict set inputs sections $sections
    foreach name {outer width space lead} {
        dict set inputs $name [::decor::units::parse [dict get $values $name] "spiral: -$name" 1e-6]
    }
    if {[dict get $values lead_pitch] eq ""} {
        dict set inputs lead_pitch [expr {2.0 * [dict get $inputs width]}]
    } else {
        dict set inputs lead_pitch [::decor::units::parse [dict get $values lead_pitch] "spiral: -lead_pitch" 1e-6]
    }
    set temp [::decor::units::parse [dict get $values temp] "spiral: -temp"]
    if {$temp < $coldest || $temp > $hottest} {
        ::decor::fail [format "spiral: -temp %g C lies outside %g C to %g C" $temp $coldest $hottest]
    }
    dict set inputs temp $temp
    set freq [::decor::units::parse [dict get $values freq] "spiral: -freq"]
    if {$freq <= 0} {
        ::decor::fail "spiral: -freq [dict get $values freq] is not a positive frequency"
    }
    dict set inputs freq $freq
    set name [dict get $values name]
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
        ::decor::fail "spiral: -name '$name' is not a subcircuit name (a letter or _, then letters, digits or _)"
    }
    dict set inputs name $name
    dict set inputs out [dict get $values out]
    return $inputs
}

# Check the geometry against the kit's met5 rules
proc ::decor::spiral::check_geometry {inputs kit} {
    dict with inputs {}
    set least_width [dict get $kit least_width]
    set least_space [dict get $kit least_space]
    foreach {option value least} [list width $width $least_width space $space $least_space] {
        if {$value < $least * (1.0 - 1e-9)} {
            ::decor::fail [format "spiral: -%s %.4g um is below met5's least %s of %.4g um" \
                $option [expr {$value * 1e6}] $option [expr {$least * 1e6}]]
        }
    }

    # The innermost side ends one space short of the turn above it, so the
    # hole must be wider than the space or that side has no length.
    set inner [expr {$outer - 2.0 * $turns * $width - 2.0 * ($turns - 1) * $space}]
    if {$inner <= $space * (1.0 + 1e-9)} {
        set least_outer [expr {2.0 * $turns * $width + 2.0 * ($turns - 1) * $space + $space}]
        ::decor::fail [format "spiral: %d turns of %.4g um at %.4g um space leave an inner diameter of %.4g um, which must exceed the space, so -outer must exceed %.4g um" \
            $turns [expr {$width * 1e6}] [expr {$space * 1e6}] [expr {$inner * 1e6}] [expr {$least_outer * 1e6}]]
    }

    if {$lead < 0} {
        ::decor::fail [format "spiral: -lead %.4g um is negative, and 0 means no leads" [expr {$lead * 1e6}]]
    }
    if {$lead > 0 && $lead_pitch - $width < $least_space * (1.0 - 1e-9)} {
        ::decor::fail [format "spiral: -lead_pitch %.4g um leaves %.4g um between the %.4g um leads, below met5's least space of %.4g um" \
            [expr {$lead_pitch * 1e6}] [expr {($lead_pitch - $width) * 1e6}] [expr {$width * 1e6}] [expr {$least_space * 1e6}]]
    }
    return $inner
}

# Trace the centre line from the outer end inwards
#
# The trace starts at the outer top-left corner heading right and turns
# clockwise. Each segment is {axis fixed from to}: axis h runs along x at
# y = fixed, axis v along y at x = fixed, from and to in the direction of
# travel. The inner end stops one pitch short of the turn above it.
proc ::decor::spiral::trace {turns outer width space} {
    set pitch [expr {$width + $space}]
    set side [expr {$outer - $width}]
    set lengths [list $side $side $side]
    for {set k 1} {$k < 2 * $turns - 1} {incr k} {
        lappend lengths [expr {$side - $k * $pitch}] [expr {$side - $k * $pitch}]
    }
    lappend lengths [expr {$side - (2 * $turns - 1) * $pitch}]

    set headings {{h 1} {v -1} {h -1} {v 1}}
    set x 0.0
    set y 0.0
    set segments {}
    set index 0
    foreach length $lengths {
        lassign [lindex $headings [expr {$index % 4}]] axis sense
        if {$axis eq "h"} {
            set next [expr {$x + $sense * $length}]
            lappend segments [list h $y $x $next]
            set x $next
        } else {
            set next [expr {$y + $sense * $length}]
            lappend segments [list v $x $y $next]
            set y $next
        }
        incr index
    }
    return $segments
}

# Inverse hyperbolic sine, kept accurate for large negative arguments
proc ::decor::spiral::asinh {value} {
    set magnitude [expr {abs($value)}]
    set result [expr {log($magnitude + sqrt(1.0 + $magnitude * $magnitude))}]
    return [expr {$value < 0 ? -$result : $result}]
}

# Partial mutual inductance of parallel filaments spanning [a1,a2] and [b1,b2]
proc ::decor::spiral::filament_mutual {a1 a2 b1 b2 distance} {
    variable mu0
    variable pi
    set total 0.0
    foreach {u sign} [list [expr {$a2 - $b1}] 1 [expr {$a2 - $b2}] -1 [expr {$a1 - $b1}] -1 [expr {$a1 - $b2}] 1] {
        set f [expr {$u * [asinh [expr {$u / $distance}]] - sqrt($u * $u + $distance * $distance)}]
        set total [expr {$total + $sign * $f}]
    }
    return [expr {$mu0 / (4.0 * $pi) * $total}]
}

# Geometric mean distance of a bar's cross-section to itself (Grover)
proc ::decor::spiral::self_gmd {width thickness} {
    return [expr {0.2235 * ($width + $thickness)}]
}

# Geometric mean distance of two coplanar strips at a centre distance
#
# Closed form of the mean of ln|x - y| over both widths, which the second
# review's hand arithmetic sums numerically.
proc ::decor::spiral::strip_gmd {distance width} {
    set g0 [expr {[second_antiderivative [expr {$distance + $width}]] \
        + [second_antiderivative [expr {$distance - $width}]] \
        - 2.0 * [second_antiderivative $distance]}]
    return [expr {exp($g0 / ($width * $width))}]
}

# Second antiderivative of ln|u|
proc ::decor::spiral::second_antiderivative {u} {
    if {$u == 0} {
        return 0.0
    }
    return [expr {$u * $u / 2.0 * log(abs($u)) - 0.75 * $u * $u}]
}

# Self-inductance of a straight bar (Grover)
#
# Written as the mutual inductance of the bar with itself at its own GMD, so
# that pieces of one bar add up to the whole bar. For a long bar it is
# mu0 l / 2 pi (ln(2 l / (w + t)) + 0.5 + 0.2235 (w + t) / l).
proc ::decor::spiral::bar_self {length width thickness} {
    return [filament_mutual 0.0 $length 0.0 $length [self_gmd $width $thickness]]
}

# Loop inductance of two parallel bars carrying opposite currents
proc ::decor::spiral::pair_loop {length width thickness pitch} {
    set self [bar_self $length $width $thickness]
    set mutual [filament_mutual 0.0 $length 0.0 $length [strip_gmd $pitch $width]]
    return [list [expr {2.0 * ($self - $mutual)}] $self $mutual]
}

# Modified Wheeler inductance of a square spiral
proc ::decor::spiral::wheeler {turns outer inner} {
    variable mu0
    variable wheeler
    lassign $wheeler k1 k2
    set average [expr {($outer + $inner) / 2.0}]
    set fill [expr {($outer - $inner) / ($outer + $inner)}]
    return [expr {$k1 * $mu0 * $turns * $turns * $average / (1.0 + $k2 * $fill)}]
}

# Current-sheet inductance of a square spiral (Mohan et al.)
proc ::decor::spiral::current_sheet {turns outer inner} {
    variable mu0
    variable current_sheet
    lassign $current_sheet c1 c2 c3 c4
    set average [expr {($outer + $inner) / 2.0}]
    set fill [expr {($outer - $inner) / ($outer + $inner)}]
    return [expr {$mu0 * $turns * $turns * $average * $c1 / 2.0 \
        * (log($c2 / $fill) + $c3 * $fill + $c4 * $fill * $fill)}]
}

# Mutual partial inductance of two straight pieces
#
# Each piece is {axis fixed from to}. Pieces at right angles do not couple.
# Pieces on one line take the bar's own GMD, so that the self term and the
# terms between pieces of one segment share a rule.
proc ::decor::spiral::piece_mutual {a b width thickness gmd_cache_name} {
    upvar 1 $gmd_cache_name cache
    lassign $a a_axis a_fixed a_from a_to
    lassign $b b_axis b_fixed b_from b_to
    if {$a_axis ne $b_axis} {
        return 0.0
    }
    set distance [expr {abs($a_fixed - $b_fixed)}]
    set key [format %.6e $distance]
    if {![info exists cache($key)]} {
        if {$distance < 1e-12} {
            set cache($key) [self_gmd $width $thickness]
        } else {
            set cache($key) [strip_gmd $distance $width]
        }
    }
    set a_sense [expr {$a_to > $a_from ? 1 : -1}]
    set b_sense [expr {$b_to > $b_from ? 1 : -1}]
    set mutual [filament_mutual [expr {min($a_from, $a_to)}] [expr {max($a_from, $a_to)}] \
        [expr {min($b_from, $b_to)}] [expr {max($b_from, $b_to)}] $cache($key)]
    return [expr {$a_sense * $b_sense * $mutual}]
}

# Length of a segment or piece
proc ::decor::spiral::piece_length {piece} {
    return [expr {abs([lindex $piece 3] - [lindex $piece 2])}]
}

# Cut the trace into parts of equal length
#
# Returns a list of pieces {part axis fixed from to start}, where start
# is the piece's distance along the trace from the outer end.
proc ::decor::spiral::cut {segments parts} {
    set total 0.0
    foreach segment $segments {
        set total [expr {$total + [piece_length $segment]}]
    }
    set part_length [expr {$total / $parts}]
    set pieces {}
    set position 0.0
    foreach segment $segments {
        lassign $segment axis fixed from to
        set length [piece_length $segment]
        set sense [expr {$to > $from ? 1.0 : -1.0}]
        set end [expr {$position + $length}]
        set first [expr {int(floor($position / $part_length))}]
        for {set part $first} {$part < $parts} {incr part} {
            set low [expr {max($position, $part * $part_length)}]
            set high [expr {min($end, ($part + 1) * $part_length)}]
            if {$low >= $end - 1e-9 * $total} {
                break
            }

            # Skip slivers left by rounding at a shared corner
            if {$high - $low < 1e-9 * $total} {
                continue
            }
            lappend pieces [list $part $axis $fixed \
                [expr {$from + $sense * ($low - $position)}] \
                [expr {$from + $sense * ($high - $position)}] $low]
        }
        set position $end
    }
    return $pieces
}

# Sum the partial inductances of whole segments
proc ::decor::spiral::partial_sum {segments width thickness} {
    array set cache {}
    set total 0.0
    foreach a $segments {
        foreach b $segments {
            set total [expr {$total + [piece_mutual $a $b $width $thickness cache]}]
        }
    }
    return $total
}

# Build the parts' partial-inductance matrix
proc ::decor::spiral::part_matrix {pieces parts width thickness} {
    array set cache {}
    set matrix [lrepeat $parts [lrepeat $parts 0.0]]
    foreach a $pieces {
        set i [lindex $a 0]
        foreach b $pieces {
            set j [lindex $b 0]
            if {$j < $i} {
                continue
            }
            set mutual [piece_mutual [lrange $a 1 4] [lrange $b 1 4] $width $thickness cache]
            lset matrix $i $j [expr {[lindex $matrix $i $j] + $mutual}]
        }
    }

    # Mirror the upper triangle
    for {set i 0} {$i < $parts} {incr i} {
        for {set j [expr {$i + 1}]} {$j < $parts} {incr j} {
            lset matrix $j $i [lindex $matrix $i $j]
        }
    }
    return $matrix
}

# Coupling coefficients of a partial-inductance matrix
#
# names gives each row's inductor. Returns {i j K} for every pair with |K|
# of at least least_coupling. Fails
# on a self term that is not positive, on any |K| of 1 or more, and on a
# matrix that is not positive definite, since ngspice would run such a
# ladder without complaint and give an unphysical answer.
proc ::decor::spiral::couplings {matrix names} {
    variable least_coupling
    set size [llength $matrix]
    for {set i 0} {$i < $size} {incr i} {
        if {[lindex $matrix $i $i] <= 0} {
            ::decor::fail [format "spiral: %s has a self-inductance of %.4g H, not a positive value" [lindex $names $i] [lindex $matrix $i $i]]
        }
    }
    set lines {}
    for {set i 0} {$i < $size} {incr i} {
        for {set j [expr {$i + 1}]} {$j < $size} {incr j} {
            set k [expr {[lindex $matrix $i $j] / sqrt([lindex $matrix $i $i] * [lindex $matrix $j $j])}]
            if {abs($k) >= 1.0} {
                ::decor::fail [format "spiral: %s and %s couple with K = %.6g, at or beyond 1" [lindex $names $i] [lindex $names $j] $k]
            }
            if {abs($k) >= $least_coupling} {
                lappend lines [list $i $j $k]
            }
        }
    }
    if {![positive_definite $matrix]} {
        ::decor::fail "spiral: the ladder's inductance matrix is not positive definite"
    }
    return $lines
}

# Largest |K| of a list of coupling lines
proc ::decor::spiral::largest_coupling {lines} {
    set largest 0.0
    foreach line $lines {
        set largest [expr {max($largest, abs([lindex $line 2]))}]
    }
    return $largest
}

# Test a symmetric matrix by Cholesky factoring
proc ::decor::spiral::positive_definite {matrix} {
    set size [llength $matrix]
    set factor [lrepeat $size [lrepeat $size 0.0]]
    for {set i 0} {$i < $size} {incr i} {
        for {set j 0} {$j <= $i} {incr j} {
            set sum [lindex $matrix $i $j]
            for {set k 0} {$k < $j} {incr k} {
                set sum [expr {$sum - [lindex $factor $i $k] * [lindex $factor $j $k]}]
            }
            if {$i == $j} {
                if {$sum <= 0} {
                    return 0
                }
                lset factor $i $i [expr {sqrt($sum)}]
            } else {
                lset factor $i $j [expr {$sum / [lindex $factor $j $j]}]
            }
        }
    }
    return 1
}

# Length over which adjacent turns run side by side
proc ::decor::spiral::side_by_side {segments pitch} {
    set total 0.0
    set count [llength $segments]
    for {set i 0} {$i < $count} {incr i} {
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            set overlap [adjacent_overlap [lindex $segments $i] [lindex $segments $j] $pitch]
            if {[llength $overlap]} {
                set total [expr {$total + [lindex $overlap 1] - [lindex $overlap 0]}]
            }
        }
    }
    return $total
}

# Overlap of two pieces that lie one pitch apart, or an empty list
proc ::decor::spiral::adjacent_overlap {a b pitch} {
    lassign $a a_axis a_fixed a_from a_to
    lassign $b b_axis b_fixed b_from b_to
    if {$a_axis ne $b_axis || abs(abs($a_fixed - $b_fixed) - $pitch) > 1e-6 * $pitch} {
        return {}
    }
    set low [expr {max(min($a_from, $a_to), min($b_from, $b_to))}]
    set high [expr {min(max($a_from, $a_to), max($b_from, $b_to))}]
    if {$high - $low <= 1e-9 * $pitch} {
        return {}
    }
    return [list $low $high]
}

# Share the turn-to-turn coupling between the parts' end nodes
#
# A capacitor between a point at fraction a along part i and one at
# fraction b along part j is split over the four end nodes with the
# weights (1-a)(1-b), (1-a)b, a(1-b) and ab. Returns a dict of node pair
# to capacitance and the part that fell inside one part or on a shared
# node, which the ladder cannot carry.
proc ::decor::spiral::coupling_capacitors {pieces part_length part_nodes pitch per_length} {
    set capacitors [dict create]
    set dropped 0.0
    set count [llength $pieces]
    for {set p 0} {$p < $count} {incr p} {
        set a [lindex $pieces $p]
        for {set q [expr {$p + 1}]} {$q < $count} {incr q} {
            set b [lindex $pieces $q]
            set overlap [adjacent_overlap [lrange $a 1 4] [lrange $b 1 4] $pitch]
            if {![llength $overlap]} {
                continue
            }
            lassign $overlap low high
            set c [expr {$per_length * ($high - $low)}]
            set i [lindex $a 0]
            set j [lindex $b 0]

            # Drop coupling inside one part, which the ladder cannot place
            if {$i == $j} {
                set dropped [expr {$dropped + $c}]
                continue
            }
            set middle [expr {($low + $high) / 2.0}]
            set fa [part_fraction $a $middle $part_length]
            set fb [part_fraction $b $middle $part_length]
            lassign [lindex $part_nodes $i] start_a end_a
            lassign [lindex $part_nodes $j] start_b end_b
            foreach {node_a weight_a} [list $start_a [expr {1.0 - $fa}] $end_a $fa] {
                foreach {node_b weight_b} [list $start_b [expr {1.0 - $fb}] $end_b $fb] {
                    set share [expr {$c * $weight_a * $weight_b}]
                    if {$node_a eq $node_b} {
                        set dropped [expr {$dropped + $share}]
                        continue
                    }
                    set key [lsort [list $node_a $node_b]]
                    dict set capacitors $key [expr {[dict exists $capacitors $key] ? [dict get $capacitors $key] + $share : $share}]
                }
            }
        }
    }
    return [list $capacitors $dropped]
}

# Fraction along its part of the point of a piece at a coordinate
proc ::decor::spiral::part_fraction {piece coordinate part_length} {
    lassign $piece part - - from to start
    set position [expr {$start + abs($coordinate - $from)}]
    set fraction [expr {($position - $part * $part_length) / $part_length}]
    return [expr {min(1.0, max(0.0, $fraction))}]
}

# Resistance factor of a layer at a temperature
proc ::decor::spiral::temperature_factor {tc1 tc2 temp tref} {
    set difference [expr {$temp - $tref}]
    return [expr {1.0 + $tc1 * $difference + $tc2 * $difference * $difference}]
}

# Kuhn's critical frequency and crowding factor
proc ::decor::spiral::crowding {rsheet width space freq} {
    variable mu0
    variable pi
    set omega_crit [expr {3.1 * $rsheet * ($width + $space) / ($mu0 * $width * $width)}]
    set ratio [expr {2.0 * $pi * $freq / $omega_crit}]
    return [list [expr {$omega_crit / (2.0 * $pi)}] [expr {1.0 + 0.1 * $ratio * $ratio}]]
}

# Via4 cuts that fit on a track-wide square landing
proc ::decor::spiral::via_cuts {width} {
    variable via_size
    variable via_spacing
    variable via_enclosure
    set side [expr {$width * 1e6 - 2.0 * $via_enclosure}]
    set per_side [expr {int(floor(($side + $via_spacing) / ($via_size + $via_spacing) + 1e-9))}]
    return [expr {$per_side * $per_side}]
}

# Compute every figure and the subcircuit without printing
proc ::decor::spiral::compute {args} {
    variable pi
    set inputs [read_options $args]
    set kit [read_kit]
    set inner [check_geometry $inputs $kit]
    dict with inputs {}
    dict with kit {}
    set pitch [expr {$width + $space}]
    set result [dict create command [list decor spiral {*}$args] inputs $inputs kit $kit]

    # Geometry
    set segments [trace $turns $outer $width $space]
    set length 0.0
    foreach segment $segments {
        set length [expr {$length + [piece_length $segment]}]
    }
    set squares [expr {$length / $width}]

    # Run the underpass straight on from the inner end under every turn
    # It ends one space past the outer edge, where a track-wide via landing
    # sits, so it is one pitch longer than the turns it crosses.
    set underpass_length [expr {($turns + 1) * $pitch}]
    dict set result inner $inner
    dict set result segments [llength $segments]
    dict set result trace_length $length
    dict set result squares $squares
    dict set result underpass_length $underpass_length

    # Inductance of the turns by three methods
    set l_wheeler [wheeler $turns $outer $inner]
    set l_sheet [current_sheet $turns $outer $inner]
    set l_partial [partial_sum $segments $width $thick_m5]
    dict set result l_wheeler $l_wheeler
    dict set result l_current_sheet $l_sheet
    dict set result l_partial $l_partial

    # Underpass and leads
    set l_underpass [bar_self $underpass_length $width $thick_m4]
    dict set result l_underpass $l_underpass
    if {$lead > 0} {
        lassign [pair_loop $lead $width $thick_m5 $lead_pitch] l_leads l_lead_self l_lead_mutual
    } else {
        lassign {0.0 0.0 0.0} l_leads l_lead_self l_lead_mutual
    }
    dict set result l_lead_self $l_lead_self
    dict set result l_lead_mutual $l_lead_mutual
    dict set result l_leads $l_leads
    dict set result l_total [expr {$l_wheeler + $l_underpass + $l_leads}]

    # Resistance at 30 C and at -temp
    set factor_m5 [temperature_factor $tc1_m5 $tc2_m5 $temp $tref]
    set factor_m4 [temperature_factor $tc1_m4 $tc2_m4 $temp $tref]
    set factor_via [temperature_factor $tc1_via4 $tc2_via4 $temp $tref]
    set rsheet_hot [expr {$rsheet_m5 * $factor_m5}]
    set cuts [via_cuts $width]
    set r_turns_30 [expr {$squares * $rsheet_m5 * [temperature_factor $tc1_m5 $tc2_m5 30.0 $tref]}]
    set r_turns [expr {$squares * $rsheet_hot}]
    set lead_squares [expr {2.0 * $lead / $width}]
    set underpass_squares [expr {$underpass_length / $width}]
    set r_vias [expr {2.0 * $rvia4 / $cuts * $factor_via}]
    set r_underpass [expr {$underpass_squares * $rsheet_m4 * $factor_m4 + $r_vias}]
    set r_leads [expr {$lead_squares * $rsheet_hot}]
    set r_underpass_30 [expr {$underpass_squares * $rsheet_m4 * [temperature_factor $tc1_m4 $tc2_m4 30.0 $tref] \
        + 2.0 * $rvia4 / $cuts * [temperature_factor $tc1_via4 $tc2_via4 30.0 $tref]}]
    set r_leads_30 [expr {$lead_squares * $rsheet_m5 * [temperature_factor $tc1_m5 $tc2_m5 30.0 $tref]}]
    foreach {key value} [list rsheet_temp $rsheet_hot via_cuts $cuts r_turns_30 $r_turns_30 r_turns $r_turns \
        r_vias $r_vias r_underpass $r_underpass r_leads $r_leads \
        r_total_30 [expr {$r_turns_30 + $r_underpass_30 + $r_leads_30}] \
        r_total [expr {$r_turns + $r_underpass + $r_leads}]] {
        dict set result $key $value
    }

    # Crowding at -freq and -temp
    lassign [crowding $rsheet_hot $width $space $freq] f_crit crowd
    set r_turns_ac [expr {$r_turns * $crowd}]
    set r_total_ac [expr {$r_turns_ac + $r_underpass + $r_leads}]
    dict set result f_crit $f_crit
    dict set result crowding $crowd
    dict set result r_turns_ac $r_turns_ac
    dict set result r_total_ac $r_total_ac

    # Plate and turn-to-turn capacitance
    set c_area [expr {$area_cap * $length * $width}]
    set c_fringe [expr {$fringe_cap * 2.0 * $length}]
    set c_plate [expr {$c_area + $c_fringe}]

    # Magic's sidewall term takes the separation in um
    set coupling_per_length [expr {$sidewall_cap / ($space + $sidewall_offset) * 1e-6}]
    set alongside [side_by_side $segments $pitch]
    dict set result c_area $c_area
    dict set result c_fringe $c_fringe
    dict set result c_plate $c_plate
    dict set result side_by_side $alongside
    dict set result c_turns [expr {$coupling_per_length * $alongside}]

    # Quality factor
    set omega [expr {2.0 * $pi * $freq}]
    dict set result q_turns [expr {$omega * $l_wheeler / $r_turns_ac}]
    dict set result q_total [expr {$omega * [dict get $result l_total] / $r_total_ac}]

    # Cut the turns into the ladder's parts
    # Each section gets two coupled half inductors with its R between them,
    # so that its plate sits at the ends and the middle in the ratio 1:4:1.
    # Eight sections then come within a fraction of a percent of 32, where
    # half the plate at each end of a section runs about 3 % high.
    if {$sections == 1} {
        set parts 1
        set inductors {l_t1}
        set part_nodes {{t0 m1}}
    } else {
        set parts [expr {2 * $sections}]
        set inductors {}
        set part_nodes {}
        for {set i 1} {$i <= $sections} {incr i} {
            lappend inductors l_t${i}a l_t${i}b
            lappend part_nodes [list t[expr {$i - 1}] a$i] [list b$i t$i]
        }
    }
    set pieces [cut $segments $parts]

    # Scale the partial inductances to the Wheeler L
    set matrix [part_matrix $pieces $parts $width $thick_m5]
    set matrix_sum 0.0
    foreach row $matrix {
        set matrix_sum [expr {$matrix_sum + [::tcl::mathop::+ {*}$row]}]
    }
    set scale [expr {$l_wheeler / $matrix_sum}]
    set matrix [lmap row $matrix {lmap value $row {expr {$value * $scale}}}]
    set lines [couplings $matrix $inductors]
    dict set result matrix_sum $matrix_sum
    dict set result matrix_scale $scale
    dict set result k_lines [llength $lines]
    dict set result k_largest [largest_coupling $lines]

    # Share the turn-to-turn coupling between nodes
    # Shares under a millionth of the whole are dropped with the rest that
    # the ladder cannot place, to keep zeptofarad capacitors out of the deck.
    lassign [coupling_capacitors $pieces [expr {$length / $parts}] $part_nodes $pitch $coupling_per_length] capacitors dropped
    set kept [dict create]
    dict for {key value} $capacitors {
        if {$value < 1e-6 * [dict get $result c_turns]} {
            set dropped [expr {$dropped + $value}]
        } else {
            dict set kept $key $value
        }
    }
    dict set result c_turns_ladder [::tcl::mathop::+ 0.0 {*}[dict values $kept]]
    dict set result c_turns_dropped $dropped

    dict set result netlist [netlist $result $matrix $inductors $part_nodes $lines $kept]
    return $result
}

# Write the subcircuit
proc ::decor::spiral::netlist {result matrix inductors part_nodes lines capacitors} {
    variable mu0
    variable pi
    set inputs [dict get $result inputs]
    set kit [dict get $result kit]
    dict with inputs {}
    dict with kit {}
    set pitch [expr {$width + $space}]
    set section_squares [expr {[dict get $result squares] / $sections}]
    set section_plate [expr {[dict get $result c_plate] / $sections}]
    set command [string map {\n " " \r " "} [dict get $result command]]

    # Header
    set text {}
    lappend text "* $name: met5 spiral model written by DECOR"
    lappend text "* $command"
    lappend text "* This is a model, not a field solution. It leaves out substrate loss, so its Q is an upper bound."
    if {$sections == 1} {
        lappend text "* Lumped pi model, only for a first look. Do not let it stand in a bench. Half the plate"
        lappend text "* at each end gives about three times the differential capacitance that the graded"
        lappend text "* voltage along the trace stores, so a bench would run low in frequency."
    } else {
        lappend text "* Ladder of $sections sections from p (outer end) to n (through the met4 underpass)."
        lappend text "* Each section is two coupled half inductors with its R between them, and every"
        lappend text "* inductor couples to the others by K lines from the partial inductances."
    }
    lappend text [format "* %d turns, %.6g um outer, %.6g um wide, %.6g um space, Wheeler L %.5g nH, plate %.5g fF" \
        $turns [expr {$outer * 1e6}] [expr {$width * 1e6}] [expr {$space * 1e6}] \
        [expr {[dict get $result l_wheeler] * 1e9}] [expr {[dict get $result c_plate] * 1e15}]]
    lappend text "* Pass temp (C) and freq (Hz) to set the resistances. They follow temp and not the simulator's"
    lappend text "* temperature, which ngspice does not give to parameters. With freq=0 the turns take their DC R."
    lappend text [format ".subckt %s p n temp=%.6g freq=%.6g" $name $temp $freq]

    # Kit values and temperature factors
    lappend text [format ".param rsheet_m5=%.6g tc1_m5=%.6g tc2_m5=%.6g tref=%.6g" $rsheet_m5 $tc1_m5 $tc2_m5 $tref]
    lappend text [format ".param rsheet_m4=%.6g tc1_m4=%.6g tc2_m4=%.6g" $rsheet_m4 $tc1_m4 $tc2_m4]
    lappend text [format ".param rvia4=%.6g tc1_via4=%.6g tc2_via4=%.6g via_cuts=%d" $rvia4 $tc1_via4 $tc2_via4 [dict get $result via_cuts]]
    lappend text ".param rs_m5={rsheet_m5*(1+tc1_m5*(temp-tref)+tc2_m5*(temp-tref)*(temp-tref))}"
    lappend text ".param rs_m4={rsheet_m4*(1+tc1_m4*(temp-tref)+tc2_m4*(temp-tref)*(temp-tref))}"
    lappend text ".param rvia_cut={rvia4*(1+tc1_via4*(temp-tref)+tc2_via4*(temp-tref)*(temp-tref))}"

    # Kuhn's crowding factor of the turns
    lappend text [format ".param fcrit={3.1*rs_m5*%.6g/(%.10g*%.6g)}" $pitch [expr {2.0 * $pi * $mu0}] [expr {$width * $width}]]
    lappend text ".param crowding={1+0.1*(freq/fcrit)*(freq/fcrit)}"

    # Name the outer end
    set rename [dict create]
    if {$lead > 0} {
        set half_lead_l [expr {[dict get $result l_leads] / 2.0}]
        set half_lead_squares [expr {$lead / $width}]
        lappend text "* Lead to p, half the pair's loop"
        lappend text [format "l_lead_p p lead_p %.6e" $half_lead_l]
        lappend text [format "r_lead_p lead_p t0 {rs_m5*%.6g}" $half_lead_squares]
    } else {
        dict set rename t0 p
    }

    # Turn sections
    lappend text "* Turn sections"
    for {set i 0} {$i < [llength $inductors]} {incr i} {
        lassign [lindex $part_nodes $i] from to
        lappend text [format "%s %s %s %.6e" [lindex $inductors $i] [node $rename $from] $to [lindex $matrix $i $i]]
        if {$sections == 1} {
            lappend text [format "r_t1 m1 t1 {rs_m5*crowding*%.6g}" $section_squares]
        } elseif {$i % 2 == 0} {
            set number [expr {$i / 2 + 1}]
            lappend text [format "r_t%d a%d b%d {rs_m5*crowding*%.6g}" $number $number $number $section_squares]
        }
    }

    # Coupling between inductors
    if {[llength $lines]} {
        lappend text "* Coupling between the inductors"
    }
    foreach line $lines {
        lassign $line i j k
        set first [string range [lindex $inductors $i] 2 end]
        set second [string range [lindex $inductors $j] 2 end]
        lappend text [format "k_%s_%s %s %s %.6g" $first $second [lindex $inductors $i] [lindex $inductors $j] $k]
    }

    # Plate to substrate
    lappend text "* Plate to substrate"
    set plate [dict create]
    if {$sections == 1} {
        dict set plate t0 [expr {$section_plate / 2.0}]
        dict set plate t1 [expr {$section_plate / 2.0}]
    } else {
        for {set i 1} {$i <= $sections} {incr i} {
            set start t[expr {$i - 1}]
            set before [expr {[dict exists $plate $start] ? [dict get $plate $start] : 0.0}]
            dict set plate $start [expr {$before + $section_plate / 6.0}]
            dict set plate a$i [expr {$section_plate / 3.0}]
            dict set plate b$i [expr {$section_plate / 3.0}]
            dict set plate t$i [expr {$section_plate / 6.0}]
        }
    }
    dict for {point value} $plate {
        lappend text [format "c_plate_%s %s 0 %.6e" $point [node $rename $point] $value]
    }

    # Turn-to-turn coupling
    if {[dict size $capacitors]} {
        lappend text "* Turn-to-turn coupling"
    }
    dict for {key value} $capacitors {
        lassign $key first second
        lappend text [format "c_turn_%s_%s %s %s %.6e" $first $second [node $rename $first] [node $rename $second] $value]
    }

    # Underpass and the lead on the n side
    set underpass_end [expr {$lead > 0 ? "under" : "n"}]
    lappend text "* Met4 underpass with a via4 landing at each end"
    lappend text [format "l_under t%d m_under %.6e" $sections [dict get $result l_underpass]]
    lappend text [format "r_under m_under %s {rs_m4*%.6g+2*rvia_cut/via_cuts}" $underpass_end [expr {[dict get $result underpass_length] / $width}]]
    if {$lead > 0} {
        lappend text "* Lead to n, half the pair's loop"
        lappend text [format "l_lead_n under lead_n %.6e" $half_lead_l]
        lappend text [format "r_lead_n lead_n n {rs_m5*%.6g}" $half_lead_squares]
    }
    lappend text ".ends $name"
    return "[join $text \n]\n"
}

# Map a ladder node to its port name
proc ::decor::spiral::node {rename point} {
    if {[dict exists $rename $point]} {
        return [dict get $rename $point]
    }
    return $point
}

# Lines of the report: group, name, key, scale
proc ::decor::spiral::report_lines {} {
    return {
        geometry {
            inner_um inner 1e6 segments segments 1 trace_length_um trace_length 1e6 squares squares 1
            underpass_length_um underpass_length 1e6 via_cuts_per_landing via_cuts 1
        }
        inductance {
            l_wheeler_nh l_wheeler 1e9 l_current_sheet_nh l_current_sheet 1e9 l_partial_nh l_partial 1e9
            l_underpass_nh l_underpass 1e9 l_lead_self_nh l_lead_self 1e9 l_lead_mutual_nh l_lead_mutual 1e9
            l_leads_nh l_leads 1e9 l_total_nh l_total 1e9
        }
        resistance {
            rsheet_m5_mohm rsheet_m5 1e3 rsheet_m5_model_mohm rsheet_m5_model 1e3 rsheet_m5_temp_mohm rsheet_temp 1e3
            r_turns_30c_ohm r_turns_30 1 r_total_30c_ohm r_total_30 1
            r_turns_ohm r_turns 1 r_underpass_ohm r_underpass 1 r_vias_ohm r_vias 1 r_leads_ohm r_leads 1 r_total_ohm r_total 1
            f_crit_ghz f_crit 1e-9 crowding crowding 1 r_turns_ac_ohm r_turns_ac 1 r_total_ac_ohm r_total_ac 1
        }
        capacitance {
            c_plate_area_ff c_area 1e15 c_plate_fringe_ff c_fringe 1e15 c_plate_ff c_plate 1e15
            side_by_side_um side_by_side 1e6 c_turns_ff c_turns 1e15 c_turns_ladder_ff c_turns_ladder 1e15
        }
        quality {
            q_turns q_turns 1 q_total q_total 1
        }
        model {
            sections sections 1 k_lines k_lines 1 k_largest k_largest 1
        }
    }
}

# Format the figures as name = value lines
proc ::decor::spiral::report {result} {
    set inputs [dict get $result inputs]
    set lines {}
    lappend lines [format "decor spiral: %s, %d turns, %.6g um outer, %.6g um wide, %.6g um space, at %.6g C and %s" \
        [dict get $inputs name] [dict get $inputs turns] [expr {[dict get $inputs outer] * 1e6}] \
        [expr {[dict get $inputs width] * 1e6}] [expr {[dict get $inputs space] * 1e6}] \
        [dict get $inputs temp] [::decor::units::format [dict get $inputs freq] Hz]]
    foreach {group figures} [report_lines] {
        lappend lines "decor spiral: $group"
        foreach {label key scale} $figures {
            foreach source [list $result $inputs [dict get $result kit]] {
                if {[dict exists $source $key]} {
                    set value [dict get $source $key]
                    break
                }
            }
            lappend lines [format "  %-22s = %.5g" $label [expr {$value * $scale}]]
        }
    }
    return [join $lines \n]
}

# decor spiral
proc ::decor::spiral::command {args} {
    set result [compute {*}$args]
    set out [dict get $result inputs out]
    if {$out ne ""} {
        ::decor::write_file $out [dict get $result netlist]
    }
    puts [report $result]
    if {$out ne ""} {
        puts "decor spiral: wrote $out"
    }
    return $result
}
