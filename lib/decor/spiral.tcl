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
        strap {0} temp {27} freq {2.0G} name {lo4band_spiral} out {{}}
    }

    # Last kit read, kept with the text of its files
    variable kit_cache {}
}

# Read the kit's values for met4, met5 and via4
#
# decor size vco calls compute about a hundred times, and the regular
# expressions over Magic's tech file cost most of a call. The values are
# therefore kept with the files' text, and read again whenever any of the
# texts differs, so an edited or moved kit is never taken from the cache.
proc ::decor::spiral::read_kit {} {
    variable number
    variable kit_cache
    set rescap libs.tech/combined/rescap/res_typical__cap_typical.spice
    set resistors libs.tech/combined/continuous/models_resistors.spice
    set nominal libs.tech/combined/continuous/parameters_res_nom.spice
    set tech libs.tech/magic/sky130A.tech

    # Read the four files
    set texts [dict create]
    set paths [dict create]
    foreach file [list $rescap $resistors $nominal $tech] {
        set path [::decor::kit_file $file]
        if {[catch {
            set handle [open $path]
            set text [read $handle]
            close $handle
        } message]} {
            ::decor::fail "cannot read the kit file $path: $message"
        }
        dict set paths $file $path
        dict set texts $file $text
    }
    if {[llength $kit_cache] && [lindex $kit_cache 0] eq $texts} {
        return [lindex $kit_cache 1]
    }

    # Take the first line of each value
    # The first capacitance block of the tech file is the typical one.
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
        area_cap_m4 $tech "^\\s*defaultareacap\\s+allm4\\s+metal4\\s+$number\\s*$" \
        fringe_cap_m4 $tech "^\\s*defaultperimeter\\s+allm4\\s+metal4\\s+$number\\s*$" \
        sidewall_cap_m4 $tech "^\\s*defaultsidewall\\s+allm4\\s+metal4\\s+$number\\s+\\S+\\s*$" \
        sidewall_offset_m4 $tech "^\\s*defaultsidewall\\s+allm4\\s+metal4\\s+\\S+\\s+$number\\s*$" \
        overlap_cap $tech "^\\s*defaultoverlap\\s+allm5\\s+metal5\\s+allm4\\s+metal4\\s+$number\\s*$" \
        edge_cap_m5_m4 $tech "^\\s*defaultsideoverlap\\s+allm5\\s+metal5\\s+allm4\\s+metal4\\s+$number\\s*$" \
        edge_cap_m4_m5 $tech "^\\s*defaultsideoverlap\\s+allm4\\s+metal4\\s+allm5\\s+metal5\\s+$number\\s*$" \
        thick_m5 $tech "^\\s*height\\s+allm5\\s+\\S+\\s+$number\\s*$" \
        thick_m4 $tech "^\\s*height\\s+allm4\\s+\\S+\\s+$number\\s*$" \
        least_width $tech "^\\s*width\\s+allm5,m5fill\\s+$number\\s" \
        least_space $tech "^\\s*spacing\\s+allm5\\s+allm5,obsm5,m5fill\\s+$number\\s" \
        least_space_m4 $tech "^\\s*spacing\\s+allm4\\s+allm4,obsm4,m4fill\\s+$number\\s" \
        wide_width_m4 $tech "^\\s*widespacing\\s+allm4,m4fill\\s+$number\\s+allm4,obsm4\\s+\\S+\\s" \
        wide_space_m4 $tech "^\\s*widespacing\\s+allm4,m4fill\\s+\\S+\\s+allm4,obsm4\\s+$number\\s" \
    ] {
        if {![regexp -line -- $pattern [dict get $texts $file] -> value] || ![string is double -strict $value]} {
            ::decor::fail "no value for /$pattern/ in [dict get $paths $file]"
        }
        dict set kit $key $value
    }

    # Convert the tech file's units to SI
    # Magic gives aF/um2, aF/um and um, and DRC widths in nm.
    foreach key {area_cap area_cap_m4 overlap_cap} {
        dict set kit $key [expr {[dict get $kit $key] * 1e-18 / 1e-12}]
    }
    foreach key {fringe_cap sidewall_cap fringe_cap_m4 sidewall_cap_m4 edge_cap_m5_m4 edge_cap_m4_m5} {
        dict set kit $key [expr {[dict get $kit $key] * 1e-18 / 1e-6}]
    }
    foreach key {sidewall_offset sidewall_offset_m4 thick_m5 thick_m4} {
        dict set kit $key [expr {[dict get $kit $key] * 1e-6}]
    }
    foreach key {least_width least_space least_space_m4 wide_width_m4 wide_space_m4} {
        dict set kit $key [expr {[dict get $kit $key] * 1e-9}]
    }

    # Refuse values that no kit would hold
    foreach key {rsheet_m5 rsheet_m4 rsheet_m5_model rvia4 area_cap fringe_cap sidewall_cap
        area_cap_m4 fringe_cap_m4 sidewall_cap_m4 overlap_cap edge_cap_m5_m4 edge_cap_m4_m5
        thick_m5 thick_m4 least_width least_space least_space_m4 wide_width_m4 wide_space_m4} {
        if {[dict get $kit $key] <= 0} {
            ::decor::fail "spiral: the kit's $key is [dict get $kit $key], not a positive value"
        }
    }
    set kit_cache [list $texts $kit]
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
    set sections [::decor::units::parse_count [dict get $values sections] "spiral: -sections" 0]
    if {$sections > 1 && ($sections < $least_sections || $sections > $most_sections)} {
        ::decor::fail "spiral: -sections $sections must be 0 (figures only), 1 (the pi model) or from $least_sections to $most_sections"
    }
    dict set inputs sections $sections
    set strap [dict get $values strap]
    if {$strap ni {0 1}} {
        ::decor::fail "spiral: -strap '$strap' must be 0 (met5 alone) or 1 (met4 strapped under the turns)"
    }
    dict set inputs strap $strap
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
    if {$sections == 0 && [dict get $inputs out] ne ""} {
        ::decor::fail "spiral: -sections 0 gives the figures only and writes no subcircuit, so it takes no -out"
    }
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

# Number the segments as pieces of one part, with their start along the trace
proc ::decor::spiral::segment_pieces {segments} {
    set pieces {}
    set position 0.0
    foreach segment $segments {
        lappend pieces [list 0 {*}$segment $position]
        set position [expr {$position + [piece_length $segment]}]
    }
    return $pieces
}

# Run the underpass straight on from the inner end
proc ::decor::spiral::underpass_piece {segments length} {
    lassign [lindex $segments end] axis fixed from to
    set sense [expr {$to > $from ? 1.0 : -1.0}]
    return [list $axis $fixed $to [expr {$to + $sense * $length}]]
}

# Find where the underpass passes under the turns
#
# Returns {segment position} for each turn that it crosses, where position
# is the distance along the trace from the outer end.
proc ::decor::spiral::crossings {segments underpass} {
    lassign $underpass u_axis u_fixed u_from u_to
    set low [expr {min($u_from, $u_to)}]
    set high [expr {max($u_from, $u_to)}]
    set tolerance [expr {1e-9 * ($high - $low)}]
    set found {}
    set index 0
    foreach piece [segment_pieces $segments] {
        lassign $piece - axis fixed from to start
        if {$axis ne $u_axis && $fixed > $low + $tolerance && $fixed < $high - $tolerance
            && $u_fixed >= min($from, $to) - $tolerance && $u_fixed <= max($from, $to) + $tolerance} {
            lappend found [list $index [expr {$start + abs($u_fixed - $from)}]]
        }
        incr index
    }
    return $found
}

# Cut the strap around each crossing
#
# Each cut is {axis fixed low high ends} on the crossed segment, the
# underpass's width plus the met4 space on each side, kept inside the
# segment. ends counts the strap ends that face the underpass, two unless
# the cut reaches the end of the segment.
proc ::decor::spiral::strap_cuts {segments underpass crossings width space} {
    set centre [lindex $underpass 1]
    set cuts {}
    foreach crossing $crossings {
        lassign [lindex $segments [lindex $crossing 0]] axis fixed from to
        set low [expr {max(min($from, $to), $centre - $width / 2.0 - $space)}]
        set high [expr {min(max($from, $to), $centre + $width / 2.0 + $space)}]
        set ends [expr {($low > min($from, $to)) + ($high < max($from, $to))}]
        lappend cuts [list $axis $fixed $low $high $ends]
    }
    return $cuts
}

# Remove the cuts from pieces {part axis fixed from to start}
proc ::decor::spiral::strap_pieces {pieces cuts tolerance} {
    set result {}
    foreach piece $pieces {
        set remaining [list $piece]
        foreach cut $cuts {
            lassign $cut c_axis c_fixed c_low c_high
            set next {}
            foreach kept $remaining {
                lassign $kept part axis fixed from to start
                if {$axis ne $c_axis || abs($fixed - $c_fixed) > $tolerance} {
                    lappend next $kept
                    continue
                }
                set sense [expr {$to > $from ? 1.0 : -1.0}]
                set low [expr {min($from, $to)}]
                set high [expr {max($from, $to)}]
                foreach {a b} [list $low [expr {min($high, $c_low)}] [expr {max($low, $c_high)}] $high] {
                    if {$b - $a <= $tolerance} {
                        continue
                    }
                    set first [expr {$sense > 0 ? $a : $b}]
                    set last [expr {$sense > 0 ? $b : $a}]
                    lappend next [list $part $axis $fixed $first $last [expr {$start + abs($first - $from)}]]
                }
            }
            set remaining $next
        }
        lappend result {*}$remaining
    }
    return $result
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

# Parallel resistance of met5 and its strap over the cut and strapped squares
proc ::decor::spiral::turn_resistance {cut_squares strap_squares rsheet_m5 rsheet_m4} {
    if {$strap_squares == 0} {
        return [expr {$cut_squares * $rsheet_m5}]
    }
    return [expr {$cut_squares * $rsheet_m5 + $strap_squares * $rsheet_m5 * $rsheet_m4 / ($rsheet_m5 + $rsheet_m4)}]
}

# Sum the lengths of pieces
proc ::decor::spiral::pieces_length {pieces} {
    set total 0.0
    foreach piece $pieces {
        set total [expr {$total + abs([lindex $piece 4] - [lindex $piece 3])}]
    }
    return $total
}

# Compute every figure and the subcircuit without printing
#
# With -sections 0 only the lumped figures are computed. The ladder, its
# partial-inductance matrix and the subcircuit are skipped, and the result
# holds no netlist.
proc ::decor::spiral::compute {args} {
    variable pi
    set inputs [read_options $args]
    set kit [read_kit]
    set inner [check_geometry $inputs $kit]
    dict with inputs {}
    dict with kit {}
    set pitch [expr {$width + $space}]
    set tolerance [expr {1e-9 * $pitch}]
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
    set underpass [underpass_piece $segments $underpass_length]
    set crossed [crossings $segments $underpass]
    dict set result inner $inner
    dict set result segments [llength $segments]
    dict set result trace_length $length
    dict set result squares $squares
    dict set result underpass_length $underpass_length
    dict set result crossings [llength $crossed]

    # Cut the strap where the underpass crosses
    # The strap and the underpass are as wide as the track, so from met4.5b's
    # width of 3.005 um on, the cut takes the wide-metal space and not the
    # least space of met4.2.
    if {$strap} {
        set cut_space [expr {$width >= $wide_width_m4 * (1.0 - 1e-9) ? $wide_space_m4 : $least_space_m4}]
        set cuts [strap_cuts $segments $underpass $crossed $width $cut_space]
        set strapped [strap_pieces [segment_pieces $segments] $cuts $tolerance]
        set strap_length [pieces_length $strapped]
    } else {
        set cut_space 0.0
        set cuts {}
        set strapped {}
        set strap_length 0.0
    }
    set met5_length [expr {$length - $strap_length}]
    dict set result cut_space $cut_space
    dict set result strap_length $strap_length
    dict set result cut_length [expr {$strap ? $met5_length : 0.0}]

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
    # The strap's via4 arrays join the two layers along the track but carry
    # no current along it, so they stay out of R.
    set factor_m5 [temperature_factor $tc1_m5 $tc2_m5 $temp $tref]
    set factor_m4 [temperature_factor $tc1_m4 $tc2_m4 $temp $tref]
    set factor_via [temperature_factor $tc1_via4 $tc2_via4 $temp $tref]
    set factor_m5_30 [temperature_factor $tc1_m5 $tc2_m5 30.0 $tref]
    set factor_m4_30 [temperature_factor $tc1_m4 $tc2_m4 30.0 $tref]
    set rsheet_hot [expr {$rsheet_m5 * $factor_m5}]
    set rsheet_m4_hot [expr {$rsheet_m4 * $factor_m4}]
    set cut_squares [expr {$met5_length / $width}]
    set strap_squares [expr {$strap_length / $width}]
    set cuts_per_landing [via_cuts $width]
    set r_turns_30 [turn_resistance $cut_squares $strap_squares \
        [expr {$rsheet_m5 * $factor_m5_30}] [expr {$rsheet_m4 * $factor_m4_30}]]
    set r_turns [turn_resistance $cut_squares $strap_squares $rsheet_hot $rsheet_m4_hot]
    set lead_squares [expr {2.0 * $lead / $width}]
    set underpass_squares [expr {$underpass_length / $width}]
    set r_vias [expr {2.0 * $rvia4 / $cuts_per_landing * $factor_via}]
    set r_underpass [expr {$underpass_squares * $rsheet_m4 * $factor_m4 + $r_vias}]
    set r_leads [expr {$lead_squares * $rsheet_hot}]
    set r_underpass_30 [expr {$underpass_squares * $rsheet_m4 * $factor_m4_30 \
        + 2.0 * $rvia4 / $cuts_per_landing * [temperature_factor $tc1_via4 $tc2_via4 30.0 $tref]}]
    set r_leads_30 [expr {$lead_squares * $rsheet_m5 * $factor_m5_30}]
    foreach {key value} [list rsheet_temp $rsheet_hot rsheet_m4_temp $rsheet_m4_hot via_cuts $cuts_per_landing \
        r_turns_30 $r_turns_30 r_turns $r_turns r_vias $r_vias r_underpass $r_underpass r_leads $r_leads \
        r_total_30 [expr {$r_turns_30 + $r_underpass_30 + $r_leads_30}] \
        r_total [expr {$r_turns + $r_underpass + $r_leads}]] {
        dict set result $key $value
    }

    # Crowding at -freq and -temp, each layer with its own sheet
    lassign [crowding $rsheet_hot $width $space $freq] f_crit crowd_m5
    lassign [crowding $rsheet_m4_hot $width $space $freq] f_crit_m4 crowd_m4
    if {$strap} {
        set r_turns_ac [turn_resistance $cut_squares $strap_squares \
            [expr {$rsheet_hot * $crowd_m5}] [expr {$rsheet_m4_hot * $crowd_m4}]]
        set crowd [expr {$r_turns_ac / $r_turns}]
    } else {
        set crowd $crowd_m5
        set r_turns_ac [expr {$r_turns * $crowd}]
    }
    set r_total_ac [expr {$r_turns_ac + $r_underpass + $r_leads}]
    dict set result f_crit $f_crit
    dict set result f_crit_m4 $f_crit_m4
    dict set result crowding_m5 $crowd_m5
    dict set result crowding_m4 $crowd_m4
    dict set result crowding $crowd
    dict set result r_turns_ac $r_turns_ac
    dict set result r_total_ac $r_total_ac

    # Plate capacitance, met4 under the strap and met5 over the cuts
    set c_area [expr {$area_cap * $met5_length * $width + $area_cap_m4 * $strap_length * $width}]
    set c_fringe [expr {$fringe_cap * 2.0 * $met5_length + $fringe_cap_m4 * 2.0 * $strap_length}]
    set c_plate [expr {$c_area + $c_fringe}]
    set plate_m5 [expr {$area_cap * $width + 2.0 * $fringe_cap}]
    set plate_m4 [expr {$area_cap_m4 * $width + 2.0 * $fringe_cap_m4}]
    dict set result c_area $c_area
    dict set result c_fringe $c_fringe
    dict set result c_plate $c_plate
    dict set result c_plate_m5 [expr {$plate_m5 * $met5_length}]
    dict set result c_plate_m4 [expr {$plate_m4 * $strap_length}]

    # Turn-to-turn capacitance, met5 and the strap side by side
    # Magic's sidewall term takes the separation in um.
    set coupling_per_length [expr {$sidewall_cap / ($space + $sidewall_offset) * 1e-6}]
    set coupling_per_length_m4 [expr {$sidewall_cap_m4 / ($space + $sidewall_offset_m4) * 1e-6}]
    set alongside [side_by_side $segments $pitch]
    if {$strap} {
        set alongside_m4 [side_by_side [lmap piece $strapped {lrange $piece 1 4}] $pitch]
    } else {
        set alongside_m4 0.0
    }
    set c_turns_m4 [expr {$coupling_per_length_m4 * $alongside_m4}]
    dict set result side_by_side $alongside
    dict set result side_by_side_m4 $alongside_m4
    dict set result c_turns_m4 $c_turns_m4
    dict set result c_turns [expr {$coupling_per_length * $alongside + $c_turns_m4}]

    # Underpass to the turns it crosses
    # Each crossing is met5 over met4 on a track-wide square, with the two
    # met5 edges over the underpass. The underpass's own edges see met5
    # above them, or with the strap the cut ends of the strap across the
    # met4 space.
    set crossing_area [expr {$overlap_cap * $width * $width}]
    set crossing_caps {}
    set c_cross_edge 0.0
    set index 0
    foreach crossing $crossed {
        set edges [expr {2.0 * $width * $edge_cap_m5_m4}]
        if {$strap} {
            set ends [lindex $cuts $index 4]
            set edges [expr {$edges + $ends * $width * $sidewall_cap_m4 * 1e-6 / ($cut_space + $sidewall_offset_m4)}]
        } else {
            set edges [expr {$edges + 2.0 * $width * $edge_cap_m4_m5}]
        }
        lappend crossing_caps [expr {$crossing_area + $edges}]
        set c_cross_edge [expr {$c_cross_edge + $edges}]
        incr index
    }
    set c_cross_area [expr {[llength $crossed] * $crossing_area}]
    dict set result c_cross_area $c_cross_area
    dict set result c_cross_edge $c_cross_edge
    dict set result c_cross [expr {$c_cross_area + $c_cross_edge}]

    # Quality factor
    set omega [expr {2.0 * $pi * $freq}]
    dict set result q_turns [expr {$omega * $l_wheeler / $r_turns_ac}]
    dict set result q_total [expr {$omega * [dict get $result l_total] / $r_total_ac}]
    if {$sections == 0} {
        return $result
    }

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
    set part_length [expr {$length / $parts}]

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

    # Share the strap between sections
    set section_length [expr {$length / $sections}]
    set section_strap [lrepeat $sections 0.0]
    if {$strap} {
        set strapped_parts [strap_pieces $pieces $cuts $tolerance]
        set per_section [expr {$parts / $sections}]
        foreach piece $strapped_parts {
            set section [expr {[lindex $piece 0] / $per_section}]
            lset section_strap $section [expr {[lindex $section_strap $section] + [piece_length [lrange $piece 1 4]]}]
        }
    } else {
        set strapped_parts {}
    }
    set ladder [dict create section_plate {} cut_squares {} strap_squares {}]
    foreach strapped_length $section_strap {
        set cut_part [expr {max(0.0, $section_length - $strapped_length)}]
        dict lappend ladder section_plate [expr {$plate_m5 * $cut_part + $plate_m4 * $strapped_length}]
        dict lappend ladder cut_squares [expr {$cut_part / $width}]
        dict lappend ladder strap_squares [expr {$strapped_length / $width}]
    }

    # Share the turn-to-turn coupling between nodes
    # Shares under a millionth of the whole are dropped with the rest that
    # the ladder cannot place, to keep zeptofarad capacitors out of the deck.
    lassign [coupling_capacitors $pieces $part_length $part_nodes $pitch $coupling_per_length] capacitors dropped
    if {$strap} {
        lassign [coupling_capacitors $strapped_parts $part_length $part_nodes $pitch $coupling_per_length_m4] strap_capacitors strap_dropped
        set dropped [expr {$dropped + $strap_dropped}]
        dict for {key value} $strap_capacitors {
            dict set capacitors $key [expr {[dict exists $capacitors $key] ? [dict get $capacitors $key] + $value : $value}]
        }
    }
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

    # Share each crossing between the ends of the part that it lies in
    # The pi model leaves the crossings out, as it leaves out the turns'
    # coupling.
    set crossing_capacitors [dict create]
    if {$sections > 1} {
        foreach crossing $crossed c $crossing_caps {
            set position [lindex $crossing 1]
            set part [expr {min($parts - 1, int(floor($position / $part_length)))}]
            set fraction [expr {min(1.0, max(0.0, ($position - $part * $part_length) / $part_length))}]
            lassign [lindex $part_nodes $part] start end
            foreach node [list $start $end] weight [list [expr {1.0 - $fraction}] $fraction] {
                if {$weight <= 0} {
                    continue
                }
                set before [expr {[dict exists $crossing_capacitors $node] ? [dict get $crossing_capacitors $node] : 0.0}]
                dict set crossing_capacitors $node [expr {$before + $c * $weight}]
            }
        }
    }
    dict set ladder crossing $crossing_capacitors
    dict set result c_cross_ladder [::tcl::mathop::+ 0.0 {*}[dict values $crossing_capacitors]]

    dict set result netlist [netlist $result $matrix $inductors $part_nodes $lines $kept $ladder]
    return $result
}

# Write the subcircuit
proc ::decor::spiral::netlist {result matrix inductors part_nodes lines capacitors ladder} {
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
        lappend text "* voltage along the trace stores, so a bench would run low in frequency. It carries neither"
        lappend text "* the turn-to-turn coupling nor the underpass's capacitance to the turns it crosses."
    } else {
        lappend text "* Ladder of $sections sections from p (outer end) to n (through the met4 underpass)."
        lappend text "* Each section is two coupled half inductors with its R between them, and every"
        lappend text "* inductor couples to the others by K lines from the partial inductances."
    }
    lappend text [format "* %d turns, %.6g um outer, %.6g um wide, %.6g um space, Wheeler L %.5g nH, plate %.5g fF" \
        $turns [expr {$outer * 1e6}] [expr {$width * 1e6}] [expr {$space * 1e6}] \
        [expr {[dict get $result l_wheeler] * 1e9}] [expr {[dict get $result c_plate] * 1e15}]]
    if {$strap} {
        lappend text [format "* met4 strapped under the turns by via4 arrays, cut for %.6g um of %.6g um at the %d underpass crossings" \
            [expr {[dict get $result cut_length] * 1e6}] [expr {[dict get $result trace_length] * 1e6}] [dict get $result crossings]]
        lappend text "* Each section's R is met5 over its cut length plus met5 and met4 in parallel over the rest."
    }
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
    if {$strap} {
        lappend text [format ".param fcrit_m4={3.1*rs_m4*%.6g/(%.10g*%.6g)}" $pitch [expr {2.0 * $pi * $mu0}] [expr {$width * $width}]]
        lappend text ".param crowding_m4={1+0.1*(freq/fcrit_m4)*(freq/fcrit_m4)}"
        lappend text ".param rs_strap={1/(1/(rs_m5*crowding)+1/(rs_m4*crowding_m4))}"
    }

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
            lappend text [format "r_t1 m1 t1 {%s}" [section_resistance $strap $section_squares $ladder 0]]
        } elseif {$i % 2 == 0} {
            set number [expr {$i / 2 + 1}]
            lappend text [format "r_t%d a%d b%d {%s}" $number $number $number \
                [section_resistance $strap $section_squares $ladder [expr {$number - 1}]]]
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
        if {$strap} {
            set section_plate [lindex [dict get $ladder section_plate] 0]
        }
        dict set plate t0 [expr {$section_plate / 2.0}]
        dict set plate t1 [expr {$section_plate / 2.0}]
    } else {
        for {set i 1} {$i <= $sections} {incr i} {
            if {$strap} {
                set section_plate [lindex [dict get $ladder section_plate] [expr {$i - 1}]]
            }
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

    # Underpass to the turns it crosses
    set crossing [dict get $ladder crossing]
    if {[dict size $crossing]} {
        lappend text "* Underpass to the turns it crosses, met4 under met5"
    }
    dict for {point value} $crossing {
        lappend text [format "c_cross_%s %s m_under %.6e" $point [node $rename $point] $value]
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

# Resistance of one section as a deck expression
#
# Without the strap the line is the met5 squares alone, as before the
# strap existed. With it, the cut squares take met5 and the rest the
# parallel sheet.
proc ::decor::spiral::section_resistance {strap section_squares ladder index} {
    if {!$strap} {
        return [format "rs_m5*crowding*%.6g" $section_squares]
    }
    set terms {}
    set cut_squares [lindex [dict get $ladder cut_squares] $index]
    set strap_squares [lindex [dict get $ladder strap_squares] $index]
    if {$cut_squares > 1e-9 * $section_squares} {
        lappend terms [format "rs_m5*crowding*%.6g" $cut_squares]
    }
    if {$strap_squares > 1e-9 * $section_squares} {
        lappend terms [format "rs_strap*%.6g" $strap_squares]
    }
    return [join $terms +]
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
            strap strap 1 underpass_crossings crossings 1 cut_space_um cut_space 1e6
            strap_length_um strap_length 1e6 cut_length_um cut_length 1e6
        }
        inductance {
            l_wheeler_nh l_wheeler 1e9 l_current_sheet_nh l_current_sheet 1e9 l_partial_nh l_partial 1e9
            l_underpass_nh l_underpass 1e9 l_lead_self_nh l_lead_self 1e9 l_lead_mutual_nh l_lead_mutual 1e9
            l_leads_nh l_leads 1e9 l_total_nh l_total 1e9
        }
        resistance {
            rsheet_m5_mohm rsheet_m5 1e3 rsheet_m5_model_mohm rsheet_m5_model 1e3 rsheet_m5_temp_mohm rsheet_temp 1e3
            rsheet_m4_mohm rsheet_m4 1e3 rsheet_m4_temp_mohm rsheet_m4_temp 1e3
            r_turns_30c_ohm r_turns_30 1 r_total_30c_ohm r_total_30 1
            r_turns_ohm r_turns 1 r_underpass_ohm r_underpass 1 r_vias_ohm r_vias 1 r_leads_ohm r_leads 1 r_total_ohm r_total 1
            f_crit_ghz f_crit 1e-9 f_crit_m4_ghz f_crit_m4 1e-9 crowding_m5 crowding_m5 1 crowding_m4 crowding_m4 1
            crowding crowding 1 r_turns_ac_ohm r_turns_ac 1 r_total_ac_ohm r_total_ac 1
        }
        capacitance {
            c_plate_area_ff c_area 1e15 c_plate_fringe_ff c_fringe 1e15 c_plate_m5_ff c_plate_m5 1e15
            c_plate_m4_ff c_plate_m4 1e15 c_plate_ff c_plate 1e15
            side_by_side_um side_by_side 1e6 side_by_side_m4_um side_by_side_m4 1e6
            c_turns_m4_ff c_turns_m4 1e15 c_turns_ff c_turns 1e15 c_turns_ladder_ff c_turns_ladder 1e15
            c_cross_area_ff c_cross_area 1e15 c_cross_edge_ff c_cross_edge 1e15 c_cross_ff c_cross 1e15
            c_cross_ladder_ff c_cross_ladder 1e15
        }
        quality {
            q_turns q_turns 1 q_total q_total 1
        }
        model {
            sections sections 1 k_lines k_lines 1 k_largest k_largest 1
        }
    }
}

# Figures that only the ladder has, left out of the report with -sections 0
proc ::decor::spiral::ladder_keys {} {
    return {c_turns_ladder c_cross_ladder k_lines k_largest}
}

# Format the figures as name = value lines
proc ::decor::spiral::report {result} {
    set inputs [dict get $result inputs]
    set lumped [expr {[dict get $inputs sections] == 0}]
    set lines {}
    lappend lines [format "decor spiral: %s, %d turns, %.6g um outer, %.6g um wide, %.6g um space, at %.6g C and %s" \
        [dict get $inputs name] [dict get $inputs turns] [expr {[dict get $inputs outer] * 1e6}] \
        [expr {[dict get $inputs width] * 1e6}] [expr {[dict get $inputs space] * 1e6}] \
        [dict get $inputs temp] [::decor::units::format [dict get $inputs freq] Hz]]
    foreach {group figures} [report_lines] {
        lappend lines "decor spiral: $group"
        foreach {label key scale} $figures {
            if {$lumped && $key in [ladder_keys]} {
                continue
            }
            set found 0
            foreach source [list $result $inputs [dict get $result kit]] {
                if {[dict exists $source $key]} {
                    set value [dict get $source $key]
                    set found 1
                    break
                }
            }
            if {!$found} {
                error "spiral: the report has no figure $key"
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
