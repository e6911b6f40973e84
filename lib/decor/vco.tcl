# DECOR VCO sizing

namespace eval ::decor::vco {
    variable pi [expr {acos(-1.0)}]

    # Plan keys, each with its reading rule and the scale of a bare number
    variable plan_keys {
        bands           {frequencies 1e9}
        edge_margin     {number 1.0}
        spread          {number 1.0}
        vtune_lo        {number 1.0}
        vtune_hi        {number 1.0}
        vdd             {number 1.0}
        corners         {corners {}}
        core_current_max {number 1.0}
        swing_min       {number 1.0}
        loop_gain_min   {number 1.0}
        area_max        {number 1.0}
        ibias           {number 1.0}
        headroom_guard  {number 1.0}
        core_wiring     {number 1.0}
        load_max        {number 1.0}
        tank_wiring     {number 1.0}
        bias            {number 1.0}
        gate_resistance {number 1.0}
        varactor_l      {number 1.0}
        switch_l        {number 1.0}
        spiral_l_min    {number 1.0}
        spiral_l_max    {number 1.0}
        spiral_outer_max {number 1.0}
        spiral_space    {number 1.0}
    }

    # Codes from the lowest band up, and the branches each one switches on
    # The decoder makes t1 = b0 or b1, t2 = b1 and t3 = b0 and b1.
    variable codes {11 10 01 00}
    variable branches {1 2 3}
    variable branches_on {11 {1 2 3} 10 {1 2} 01 {1} 00 {}}

    # Search grids of the solve
    # The large-signal stage ranks this many of the best spirals again.
    variable large_signal_spirals 6
    variable nmos_fingers {24 28 32 36}
    variable pmos_fingers {24 28 32 36 40}
    variable mirror_lengths {0.5 1.0}
    variable spiral_turns {3 4 5}
    variable spiral_widths {10 12 15 20}
    variable spiral_outer_step 20
    variable spiral_outer_least 180

    # Drawn units
    variable pair_finger_w 5.0
    variable mirror_finger_w 20.0
    variable ref_fingers 4
    variable varactor_finger_w 5.0
    variable varactor_fingers_max 20
    variable mim_unit_side_max 30.0
    variable switch_finger_w 5.0
    variable gate_resistor_unit_l 40.0

    # Coupling MIM per um of varactor, in multiples of the finger's Cmin
    variable coupling_ratios {4 6 8 10 12 15 18 22 27 33 40}

    # Parasitics of the drawn tank
    # The MIM's met3 bottom plate to substrate is Magic's sky130A extraction
    # (12.37 aF/um2, 40.99 aF/um). Each cap_var_lvt instance carries 0.15 fF
    # from each terminal to the substrate outside its VM, and Magic extracts
    # one instance per finger. Each finger's gate bars over the n-well add
    # about 0.64 fF to vtune, from the extracted varactor cell (guide
    # lo4band varactor cell). A switch node also holds its resistor and stubs.
    variable mim_bottom_area 12.37e-6
    variable mim_bottom_perimeter 40.99e-12
    variable varactor_terminal 0.15e-15
    variable varactor_gate_wiring 0.64e-15

    # Switch node of an off branch, fitted to the extracted bank
    # The drawn switch shares each drain between two fingers, so its drain
    # junction is about 0.6 of the single finger's that the device tables
    # hold. Its drain and source straps couple 0.70 fF a finger straight
    # across the switch, and its gate line 0.18 fF a finger. The resistor,
    # its stubs and the collector add about 8.3 fF a node, and the bank's
    # tank bars about 7.9 fF a tank node to the substrate (guide lo4band bank
    # cell, section The off-state bench).
    variable switch_junction_share 0.6
    variable switch_across 0.70e-15
    variable switch_gate_line 0.18e-15
    variable node_wiring 8.3e-15
    variable bank_tank_wiring 7.9e-15

    # Switch-node resistors
    variable node_resistance 100e3
}

# Least cost under lower bounds
#
# Minimises cost . x over x >= 0 subject to row . x >= bound for every
# {row bound} pair in rows. Every cost must be positive. The dual,
# maximise bound . y with A' y <= cost, starts feasible at y = 0, so a plain
# simplex on it needs no first phase, and its tableau has as many rows as the
# solve has unknowns. Returns {x} or {} when the rows cannot all hold.
proc ::decor::vco::least_cost {cost rows} {
    set count [llength $cost]
    set constraints [llength $rows]
    foreach value $cost {
        if {!($value > 0)} {
            error "least_cost: every cost must be positive, not $value"
        }
    }

    # Build the dual's tableau, a row per unknown
    set tableau {}
    for {set j 0} {$j < $count} {incr j} {
        set line {}
        foreach pair $rows {
            lappend line [expr {double([lindex $pair 0 $j])}]
        }
        for {set k 0} {$k < $count} {incr k} {
            lappend line [expr {$k == $j ? 1.0 : 0.0}]
        }
        lappend line [expr {double([lindex $cost $j])}]
        lappend tableau $line
    }
    set objective {}
    foreach pair $rows {
        lappend objective [expr {-double([lindex $pair 1])}]
    }
    for {set k 0} {$k <= $count} {incr k} {
        lappend objective 0.0
    }
    set width [expr {$constraints + $count}]

    # Pivot with Bland's rule until no column improves
    for {set step 0} {$step < 500} {incr step} {
        set enter -1
        for {set i 0} {$i < $width} {incr i} {
            if {[lindex $objective $i] < -1e-12} {
                set enter $i
                break
            }
        }
        if {$enter < 0} {
            set x {}
            for {set j 0} {$j < $count} {incr j} {
                lappend x [expr {max(0.0, [lindex $objective [expr {$constraints + $j}]])}]
            }
            return [list $x]
        }
        set leave -1
        set best 0.0
        for {set j 0} {$j < $count} {incr j} {
            set entry [lindex $tableau $j $enter]
            if {$entry > 1e-12} {
                set ratio [expr {[lindex $tableau $j end] / $entry}]
                if {$leave < 0 || $ratio < $best - 1e-15} {
                    set leave $j
                    set best $ratio
                }
            }
        }
        if {$leave < 0} {
            return {}
        }
        set pivot_row [lindex $tableau $leave]
        set pivot [lindex $pivot_row $enter]
        set scaled {}
        foreach value $pivot_row {
            lappend scaled [expr {$value / $pivot}]
        }
        lset tableau $leave $scaled
        for {set j 0} {$j < $count} {incr j} {
            if {$j == $leave} {
                continue
            }
            set factor [lindex $tableau $j $enter]
            if {$factor != 0} {
                set line {}
                foreach value [lindex $tableau $j] base $scaled {
                    lappend line [expr {$value - $factor * $base}]
                }
                lset tableau $j $line
            }
        }
        set factor [lindex $objective $enter]
        set line {}
        foreach value $objective base $scaled {
            lappend line [expr {$value - $factor * $base}]
        }
        set objective $line
    }
    error "least_cost: no optimum after 500 pivots"
}

# Interpolate y at x in a list of {x y ...} rows sorted on column key
proc ::decor::vco::interpolate {rows key x} {
    set count [llength $rows]
    set first [lindex $rows 0 $key]
    set last [lindex $rows end $key]
    if {$first > $last} {
        set rows [lreverse $rows]
        lassign [list $last $first] first last
    }
    if {$x < $first || $x > $last} {
        return {}
    }
    set low 0
    set high [expr {$count - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $rows $middle $key] <= $x} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set a [lindex $rows $low]
    set b [lindex $rows $high]
    set span [expr {[lindex $b $key] - [lindex $a $key]}]
    set t [expr {$span == 0 ? 0.0 : ($x - [lindex $a $key]) / $span}]
    set result {}
    foreach u $a v $b {
        lappend result [expr {$u + $t * ($v - $u)}]
    }
    return $result
}

# Capacitance that resonates with l at f, and the reverse
proc ::decor::vco::capacitance {l f} {
    variable pi
    return [expr {1.0 / (pow(2.0 * $pi * $f, 2) * $l)}]
}

proc ::decor::vco::frequency {l c} {
    variable pi
    return [expr {1.0 / (2.0 * $pi * sqrt($l * $c))}]
}

# Series capacitance of any number of capacitors
proc ::decor::vco::series {args} {
    set sum 0.0
    foreach value $args {
        if {$value <= 0} {
            return 0.0
        }
        set sum [expr {$sum + 1.0 / $value}]
    }
    return [expr {1.0 / $sum}]
}

# Device tables
#
# These read the dict that ::decor::devices::characterise writes, one corner
# at a time, and give the solve its per-finger and per-um figures.
proc ::decor::vco::pair_rows {devices corner kind} {
    return [dict get $devices $corner $kind rows]
}

proc ::decor::vco::pair_point {devices corner kind fingers current} {
    # rows: vgs id gm gds cgg cgs cgd cdd cdb vth vdsat cgso cgdo capbd, per finger
    set row [interpolate [pair_rows $devices $corner $kind] 1 [expr {$current / $fingers}]]
    if {$row eq ""} {
        return {}
    }
    lassign $row vgs id gm gds cgg cgs cgd cdd cdb vth vdsat cgso cgdo capbd
    set point [dict create vgs $vgs vth $vth]
    foreach name {gm gds cgg cgs cgd cdd cdb cgso cgdo capbd} {
        dict set point $name [expr {[set $name] * $fingers}]
    }
    return $point
}

proc ::decor::vco::tail_rows {devices corner length} {
    return [dict get $devices $corner tail l$length rows]
}

# Reference diode's Vsg at a current per finger
proc ::decor::vco::tail_vsg {devices corner length current} {
    set rows [lmap row [tail_rows $devices $corner $length] {lrange $row 0 1}]
    set row [interpolate $rows 1 $current]
    if {$row eq ""} {
        return {}
    }
    return [lindex $row 0]
}

# Tail current and vdsat per finger at vsg and vsd
proc ::decor::vco::tail_point {devices corner length vsg vsd} {
    set vsds [dict get $devices $corner tail vsd]
    set rows [tail_rows $devices $corner $length]
    set near {}
    foreach row $rows {
        lassign $row gate - currents saturations
        set line {}
        foreach v $vsds current $currents saturation $saturations {
            lappend line [list $v $current $saturation]
        }
        set point [interpolate $line 0 $vsd]
        if {$point eq ""} {
            return {}
        }
        lappend near [list $gate {*}[lrange $point 1 2]]
    }
    set point [interpolate $near 0 $vsg]
    if {$point eq ""} {
        return {}
    }
    return [lrange $point 1 2]
}

# Varactor rows per um of width, from the 5 um finger that DECOR draws
#
# The kit model's gate resistance grows with the finger's width, so Q falls
# about fourfold from 5 um to 20 um. Every varactor is drawn in fingers of
# at most 5 um.
proc ::decor::vco::varactor_rows {devices corner length} {
    set key l[format %g [expr {$length * 1e6}]]
    set entry [dict get $devices $corner varactor $key w5]
    set width [expr {[dict get $entry w] * 1e6}]
    set rows {}
    foreach row [dict get $entry rows] {
        lassign $row v c16 g16 c25 g25
        lappend rows [list $v [expr {$c16 / $width}] [expr {$g16 / $width}] [expr {$c25 / $width}] [expr {$g25 / $width}]]
    }
    return $rows
}

# MIM figures in SI units
proc ::decor::vco::mim_figures {devices corner} {
    return [dict get $devices $corner mim]
}

# Switch figures per finger
proc ::decor::vco::switch_figures {devices corner} {
    set entry [dict get $devices $corner switch]
    return [dict create ron [dict get $entry ron] cds_off [dict get $entry off_cds] \
        cgd_off [dict get $entry off_cdg] cdb_off [dict get $entry off_cdb]]
}

# Operating point of the core at one corner
#
# The pair sits diode-like at DC: outp and outn rest at Vgs,n and the PMOS
# pair's common source at Vgs,n + Vsg,p. The tail current follows the tail's
# Vsd, so the point is found by iteration.
proc ::decor::vco::core_point {plan devices corner core} {
    variable ref_fingers
    dict with core {}
    set vdd [dict get $plan vdd]
    set ibias [dict get $plan ibias]
    set vsg_ref [tail_vsg $devices $corner $mirror_l [expr {$ibias / $ref_fingers}]]
    if {$vsg_ref eq ""} {
        return {}
    }
    set current [expr {$ibias * $tail_fingers / $ref_fingers}]
    for {set step 0} {$step < 60} {incr step} {
        set nmos [pair_point $devices $corner nmos $nmos_fingers [expr {$current / 2.0}]]
        set pmos [pair_point $devices $corner pmos $pmos_fingers [expr {$current / 2.0}]]
        if {$nmos eq "" || $pmos eq ""} {
            return {}
        }
        set vsd [expr {$vdd - [dict get $nmos vgs] - [dict get $pmos vgs]}]
        set tail [tail_point $devices $corner $mirror_l $vsg_ref $vsd]
        if {$tail eq ""} {
            return {}
        }
        set next [expr {[lindex $tail 0] * $tail_fingers}]
        if {abs($next - $current) < 1e-7} {
            break
        }
        set current [expr {0.5 * ($current + $next)}]
    }
    set vdsat [lindex $tail 1]
    set needed [expr {[dict get $nmos vgs] + [dict get $pmos vgs] + $vdsat + [dict get $plan headroom_guard]}]

    # Sum the pair's capacitance across the tank
    # Each node holds one gate and one drain of each pair to AC ground, and the
    # gate-drain capacitance of each device sits straight across the tank. The
    # BSIM4 probes give the intrinsic parts, so the overlap and junction terms
    # are added.
    set c_pair 0.0
    set gm_pair 0.0
    set gds_pair 0.0
    foreach device [list $nmos $pmos] {
        dict with device {}
        set grounded [expr {$cgg - $cgd + $cgso + $capbd + $cdb}]
        set across [expr {2.0 * ($cgd + $cgdo)}]
        set c_pair [expr {$c_pair + $grounded / 2.0 + $across}]
        set gm_pair [expr {$gm_pair + $gm / 2.0}]
        set gds_pair [expr {$gds_pair + $gds / 2.0}]
    }
    return [dict create current $current vcm [dict get $nmos vgs] vgs_n [dict get $nmos vgs] \
        vsg_p [dict get $pmos vgs] vsd_tail $vsd vdsat $vdsat needed $needed \
        headroom [expr {$vdd - $needed}] gm_n [dict get $nmos gm] gm_p [dict get $pmos gm] \
        gds_n [dict get $nmos gds] gds_p [dict get $pmos gds] gm $gm_pair gds $gds_pair c_pair $c_pair]
}

# Operating points of one core at every corner, or nothing when a corner
# leaves the tables or the supply current passes its row
proc ::decor::vco::core_fit {plan devices corners core limit ibias divider_current} {
    set points [dict create]
    foreach corner $corners {
        set point [core_point $plan $devices $corner $core]
        if {$point eq ""} {
            return {}
        }
        set idd [expr {[dict get $point current] + $ibias + $divider_current}]
        if {$idd > $limit || [dict get $point headroom] < 0} {
            return {}
        }
        dict set point idd $idd
        dict set points $corner $point
    }
    return [dict create core $core points $points]
}

# Core candidates that hold the headroom and current rows at every corner
#
# For each pair size and mirror length the tail takes the most fingers that
# keep the supply current inside its row at every corner.
proc ::decor::vco::core_candidates {plan devices divider_current} {
    variable nmos_fingers
    variable pmos_fingers
    variable mirror_lengths
    variable ref_fingers
    variable pair_finger_w
    variable mirror_finger_w
    set corners [lmap corner [dict get $plan corners] {lindex $corner 0}]
    set limit [dict get $plan core_current_max]
    set ibias [dict get $plan ibias]
    set candidates {}
    foreach length $mirror_lengths {
        foreach n $nmos_fingers {
            foreach p $pmos_fingers {
                # Bisect on the tail, whose current rises with its fingers
                # The layout puts half the tail's four-finger units on each
                # side of the reference, so the tail takes fingers in eights.
                set best {}
                set low 13
                set high 25
                while {$low <= $high} {
                    set middle [expr {($low + $high) / 2}]
                    set fitted [core_fit $plan $devices $corners \
                        [dict create nmos_fingers $n pmos_fingers $p tail_fingers [expr {8 * $middle}] \
                            ref_fingers $ref_fingers mirror_l $length] $limit $ibias $divider_current]
                    if {$fitted ne ""} {
                        set best $fitted
                        set low [expr {$middle + 1}]
                    } else {
                        set high [expr {$middle - 1}]
                    }
                }
                if {$best ne ""} {
                    lappend candidates $best
                }
            }
        }
    }
    return $candidates
}

# Large-signal varactor tables
#
# A varactor driven with a cos(theta) about V0 passes a fundamental current
# whose quadrature part defines its effective capacitance, the sin^2-weighted
# mean of C over one period. The tables hold that mean per um of width at
# each tuning end and gate amplitude, for one corner.
variable ::decor::vco::amplitudes {0.0 0.05 0.1 0.15 0.2 0.25 0.3 0.35 0.4 0.45 0.5 0.55 0.6 0.7 0.8 0.9 1.0}

proc ::decor::vco::varactor_tables {plan devices corner} {
    variable amplitudes
    variable pi
    set rows [varactor_rows $devices $corner [dict get $plan varactor_l]]
    set least [lindex $rows 0 0]
    set most [lindex $rows end 0]
    if {$least > -1.0 || $most < 1.0} {
        ::decor::fail "size vco: the varactor table of $corner covers only $least V to $most V"
    }
    set points 24
    set table [dict create]
    foreach {end vtune} [list lo [dict get $plan vtune_lo] hi [dict get $plan vtune_hi] off 0.0] {
        if {$end eq "off"} {
            # An off branch's varactor sits at the lowest tuning voltage's bias
            set vtune [dict get $plan vtune_lo]
        }
        set bias [expr {[dict get $plan bias] - $vtune}]
        set list {}
        foreach amplitude $amplitudes {
            set sums {0.0 0.0 0.0 0.0}
            for {set k 0} {$k < $points} {incr k} {
                set theta [expr {($k + 0.5) * $pi / $points}]
                set weight [expr {2.0 / $points * pow(sin($theta), 2)}]
                # Hold the voltage inside the table, whose ends are flat
                set v [expr {$bias + $amplitude * cos($theta)}]
                set v [expr {min(max($v, $least), $most)}]
                set row [interpolate $rows 0 $v]
                set new {}
                foreach sum $sums value [lrange $row 1 4] {
                    lappend new [expr {$sum + $weight * $value}]
                }
                set sums $new
            }
            lappend list [list $amplitude {*}$sums]
        }
        dict set table $end $list
    }
    # Keep the small-signal capacitance at the tuning ends for the coupling MIMs
    dict set table cmax [lindex [interpolate $rows 0 [expr {[dict get $plan bias] - [dict get $plan vtune_lo]}]] 1]
    dict set table cmin [lindex [interpolate $rows 0 [expr {[dict get $plan bias] - [dict get $plan vtune_hi]}]] 1]
    return $table
}

# Varactor C and G per um at one tuning end, amplitude and frequency
proc ::decor::vco::varactor_at {table end amplitude freq} {
    set row [interpolate [dict get $table $end] 0 [expr {min($amplitude, 1.0)}]]
    lassign $row - c16 g16 c25 g25
    set t [expr {($freq - 1.6e9) / 0.9e9}]
    set c [expr {$c16 + $t * ($c25 - $c16)}]
    # Scale the loss with frequency squared about the nearer point
    if {$freq < 2.05e9} {
        set g [expr {$g16 * pow($freq / 1.6e9, 2)}]
    } else {
        set g [expr {$g25 * pow($freq / 2.5e9, 2)}]
    }
    return [list $c $g]
}

# Scale of the MIM capacitance at a capacitance corner
proc ::decor::vco::mim_scale {mim corner} {
    switch -- $corner {
        typ {return 1.0}
        low {return [expr {[dict get $mim area_low] / [dict get $mim area]}]}
        high {return [expr {[dict get $mim area_high] / [dict get $mim area]}]}
    }
}

# Always-on varactor per um: side capacitance, side loss, gate amplitude and
# the share of the side's swing that reaches the gate
#
# The gate node holds the varactor, the coupling MIM's bottom plate and the
# kit's fixed terminal capacitance of every finger, so the swing divides
# between the coupling and all of them.
proc ::decor::vco::pair_unit {context corner end scale amplitude freq} {
    set table [dict get $context $corner varactor]
    set coupling [expr {[dict get $context coupling] * $scale}]
    set parasitic [dict get $context gate_parasitic]
    lassign [varactor_at $table $end [expr {$amplitude / 2.0 * 0.85}] $freq] cv
    for {set step 0} {$step < 2} {incr step} {
        set ratio [expr {$coupling / ($coupling + $cv + $parasitic)}]
        lassign [varactor_at $table $end [expr {$amplitude / 2.0 * $ratio}] $freq] cv gv
    }
    set ratio [expr {$coupling / ($coupling + $cv + $parasitic)}]
    set c_side [series $coupling [expr {$cv + $parasitic}]]
    return [list $c_side [expr {$gv * $ratio * $ratio}] [expr {$amplitude / 2.0 * $ratio}] $ratio]
}

# Varactor pair's side capacitance per um at a differential amplitude
proc ::decor::vco::varactor_unit {context corner end amplitude freq} {
    if {[dict exists $context describing]} {
        return [lindex [describing_varactor $context $corner $end [expr {$amplitude / 2.0}] $freq] 0]
    }
    return [lindex [pair_unit $context $corner $end 1.0 $amplitude $freq] 0]
}

# Switch node of an off branch: its own capacitance to AC ground per side
#
# The MIM's bottom plate sits on the switch node. What couples straight
# across the switch counts twice, since the two nodes move in antiphase.
proc ::decor::vco::off_node {context corner mim_c fingers} {
    variable switch_junction_share
    set switch [dict get $context $corner switch]
    set finger [expr {$switch_junction_share * [dict get $switch cdb_off] + [dict get $switch cgd_off]
        + 2.0 * ([dict get $switch cds_off] + [dict get $context switch_across]) + [dict get $context switch_gate_line]}]
    return [expr {$fingers * $finger + $mim_c * [dict get $context bottom_fraction] + [dict get $context node_wiring]}]
}

# Tank state for one code, tuning end, capacitance corner and amplitude
#
# Capacitances and conductances are differential. The load and the core's
# own conductance are left out, so a caller adds them where the row needs them.
proc ::decor::vco::tank {context design corner code end mim_corner amplitude freq} {
    variable branches
    variable branches_on
    variable pi
    set omega [expr {2.0 * $pi * $freq}]
    set mim [dict get $context $corner mim]
    set scale [mim_scale $mim $mim_corner]
    set switch [dict get $context $corner switch]
    set point [dict get $context $corner core]
    set spiral [dict get $context spiral]
    set q_mim [dict get $mim q]

    # Fixed part
    # With describing functions the core's capacitance and conductance are
    # those at the amplitude, at the band's own tail. Without them the core
    # is its small-signal self, and its conductance is the pair's gm less gds.
    if {[dict exists $context describing]} {
        lassign [describing_core $context $corner [tail_of $context $design $code] [expr {$amplitude / 2.0}] $freq $code] \
            g_core c_pair idd
    } else {
        set g_core [expr {[dict get $point gds] - [dict get $point gm]}]
        set c_pair [dict get $point c_pair]
        set idd [dict get $point idd]
    }
    set c_core [expr {$c_pair + [dict get $context core_wiring]}]
    set c_fixed [expr {$c_core + [dict get $spiral c_diff] + [dict get $context tank_wiring]}]
    set r_spiral [spiral_resistance $spiral [dict get $context $corner temp] $freq]
    set l [dict get $spiral l]
    set g_spiral [expr {$r_spiral / pow($omega * $l, 2)}]

    # Always-on varactor pair
    # The tables hold typical MIM, so a MIM corner moves them by the
    # quasi-static share that the corner's coupling gives.
    if {[dict exists $context describing]} {
        lassign [describing_varactor $context $corner $end [expr {$amplitude / 2.0}] $freq] c_unit g_unit gate
        if {$scale != 1.0} {
            lassign [pair_unit $context $corner $end $scale $amplitude $freq] c_shifted
            lassign [pair_unit $context $corner $end 1.0 $amplitude $freq] c_typical
            set c_unit [expr {$c_unit * $c_shifted / $c_typical}]
        }
        set ratio [expr {$amplitude > 0 ? $gate / ($amplitude / 2.0) : 0.0}]
        set g_resistor 0.0
    } else {
        lassign [pair_unit $context $corner $end $scale $amplitude $freq] c_unit g_unit gate ratio
        set g_resistor [expr {$ratio * $ratio / [dict get $context gate_resistance]}]
    }
    set w0 [dict get $design w0]
    set c_varactor [expr {$w0 * $c_unit / 2.0}]
    set c_coupling [expr {[dict get $context coupling] * $scale * $w0}]
    set g_varactor [expr {($w0 * $g_unit + $g_resistor) / 2.0 + $omega * $c_coupling / $q_mim / 2.0}]

    # Branches
    set on [dict get $branches_on $code]
    set c_branches 0.0
    set c_off 0.0
    set g_branches 0.0
    set g_switches 0.0
    set parts [dict create]
    set beside [expr {1.0 + [dict get $context mim_side_fraction]}]
    foreach k $branches {
        set mim_c [expr {[dict get $design m$k] * $scale * $beside}]
        set fingers [dict get $design s$k]
        if {$k in $on} {
            set ron [expr {[dict get $switch ron] / $fingers}]
            set g_switch [expr {pow($omega * $mim_c, 2) * $ron / 4.0}]
            set c_diff [expr {$mim_c / 2.0}]
            set g_diff [expr {$omega * $mim_c / $q_mim / 2.0 + $g_switch}]
            dict set parts t$k [dict create state on c $c_diff g $g_diff g_switch $g_switch c_side $mim_c]
        } else {
            set c_node [off_node $context $corner [dict get $design m$k] $fingers]
            set c_side [series $mim_c $c_node]
            set c_diff [expr {$c_side / 2.0}]
            set ratio [expr {$mim_c / ($mim_c + $c_node)}]
            set g_diff [expr {$ratio * $ratio / [dict get $context node_resistance] / 2.0}]
            set g_switch 0.0
            set c_off [expr {$c_off + $c_diff}]
            dict set parts t$k [dict create state off c $c_diff g $g_diff g_switch 0.0 c_side $c_side \
                c_node $c_node c_chain $mim_c]
        }
        set c_branches [expr {$c_branches + $c_diff}]
        set g_branches [expr {$g_branches + $g_diff}]
        set g_switches [expr {$g_switches + $g_switch}]
    }
    # Add the bank's tank bars, which stay whatever the code
    set c_bars [expr {[dict get $context bank_tank_wiring] / 2.0}]
    set c_off [expr {$c_off + $c_bars}]
    set c_branches [expr {$c_branches + $c_bars}]

    set c_total [expr {$c_fixed + $c_varactor + $c_branches}]
    set g_total [expr {$g_spiral + $g_varactor + $g_branches}]
    return [dict create c $c_total g $g_total c_core $c_core c_spiral [dict get $spiral c_diff] \
        c_varactor $c_varactor c_branches $c_branches c_off $c_off c_on [expr {$c_branches - $c_off}] \
        c_fixed [expr {$c_total - $c_varactor}] g_spiral $g_spiral g_varactor $g_varactor \
        g_branches $g_branches g_switches $g_switches gate $gate parts $parts g_core $g_core idd $idd]
}

# Spiral series resistance at a temperature and frequency
proc ::decor::vco::spiral_resistance {spiral temp freq} {
    set rows {}
    foreach entry [dict get $spiral resistance] {
        lassign $entry t f r
        if {$t == $temp} {
            lappend rows [list $f $r]
        }
    }
    if {![llength $rows]} {
        error "spiral_resistance: no figure at $temp C"
    }
    set rows [lsort -real -index 0 $rows]
    set freq [expr {min(max($freq, [lindex $rows 0 0]), [lindex $rows end 0])}]
    return [lindex [interpolate $rows 0 $freq] 1]
}

# Spread that the band edges are held at
#
# The edges hold the plan's spread at typical MIM. The kit's MIM corners move
# every branch together and cannot be held with fixed band bits, so they are
# reported and not held (design review, finding 28).
proc ::decor::vco::edge_terms {context} {
    return [list [dict get $context plan spread] typ typ]
}

# Band number of a code, 1 for the lowest band
proc ::decor::vco::band_of {code} {
    variable codes
    return [expr {[lsearch $codes $code] + 1}]
}

# Every row of one design at every corner
#
# Returns a dict with the figures per corner, code and tuning end, the rows
# with their worst values and margins, and the least normalised margin.
proc ::decor::vco::evaluate {context design} {
    variable codes
    variable pi
    set plan [dict get $context plan]
    lassign [edge_terms $context] spread low_corner high_corner
    set margin [dict get $plan edge_margin]
    set load [expr {[dict get $plan load_max] / 2.0}]
    set l [dict get $context spiral l]
    set figures [dict create]
    set rows [dict create]

    foreach corner [dict get $context corners] {
        set point [dict get $context $corner core]
        set current [dict get $point current]
        set gds [dict get $point gds]
        set gm [dict get $point gm]
        foreach code $codes {
            set band [band_of $code]
            lassign [lindex [dict get $plan bands] [expr {$band - 1}]] f_low f_high
            foreach end {lo hi} {
                set amplitude [amplitude_of $design $corner $code $end [dict get $plan swing_min]]
                set extra [expr {$end eq "hi" ? $load : 0.0}]
                set freq [expr {$end eq "lo" ? $f_low : $f_high}]
                if {[dict exists $context describing]} {
                    # Take the amplitude from the amplitude loop
                    set point [operating $context $design $corner $code $end $extra $freq]
                    set state [dict get $point state]
                    set freq [dict get $point freq]
                    set swing [expr {2.0 * [dict get $point side]}]
                    set amplitude $swing
                    set loop [dict get $point loop]
                    set rp [expr {1.0 / [dict get $state g]}]
                    set found [dict get $point found]
                    set why [dict get $point why]
                } else {
                    for {set step 0} {$step < 3} {incr step} {
                        set state [tank $context $design $corner $code $end typ $amplitude $freq]
                        set freq [frequency $l [expr {[dict get $state c] + $extra}]]
                    }
                    # Take the swing as 4/pi x Itail x Rp with the pair's gds on the tank
                    # It runs low where the pair switches fully (band 1) and high
                    # where the pair limits in voltage (band 4).
                    set rp [expr {1.0 / ([dict get $state g] + $gds)}]
                    set swing [expr {4.0 / $pi * $current * $rp}]
                    set loop [expr {($gm - $gds) / [dict get $state g]}]
                    set found 1
                    set why {}
                }
                if {$end eq "lo"} {
                    set edge [frequency $l [expr {[dict get $state c] * (1.0 - $spread)}]]
                } else {
                    set edge [frequency $l [expr {([dict get $state c] + $load) * (1.0 + $spread)}]]
                }

                # Report the edge at both MIM corners, which nothing gates
                set cap_edges {}
                foreach mim_corner {low high} {
                    set shifted [tank $context $design $corner $code $end $mim_corner $amplitude $freq]
                    if {$end eq "lo"} {
                        lappend cap_edges $mim_corner [frequency $l [expr {[dict get $shifted c] * (1.0 - $spread)}]]
                    } else {
                        lappend cap_edges $mim_corner [frequency $l [expr {([dict get $shifted c] + $load) * (1.0 + $spread)}]]
                    }
                }
                set gate [dict get $state gate]
                set off_node 0.0
                dict for {branch part} [dict get $state parts] {
                    if {[dict get $part state] eq "off"} {
                        set ratio [expr {[dict get $part c_chain] / ([dict get $part c_chain] + [dict get $part c_node])}]
                        set off_node [expr {max($off_node, $swing / 2.0 * $ratio)}]
                    }
                }
                dict set figures $corner $code $end [dict create freq $freq edge $edge swing $swing \
                    loop $loop rp $rp state $state off_node $off_node cap_edges $cap_edges found $found why $why \
                    tail [tail_of $context $design $code]]
            }
        }
    }
    return [judge $context $design $figures]
}

# Amplitude carried from the last evaluation, or the swing row's limit
proc ::decor::vco::amplitude_of {design corner code end default} {
    if {[dict exists $design amplitude $corner $code $end]} {
        return [dict get $design amplitude $corner $code $end]
    }
    return $default
}

# Judge the rows of one design
#
# Each row keeps its worst value, where it occurs and its margin as a
# fraction of the limit, positive when the row holds.
proc ::decor::vco::judge {context design figures} {
    variable codes
    set plan [dict get $context plan]
    set margin [dict get $plan edge_margin]
    set rows [dict create]

    # Band edges
    foreach code $codes {
        set band [band_of $code]
        lassign [lindex [dict get $plan bands] [expr {$band - 1}]] f_low f_high
        set low_limit [expr {$f_low - $margin}]
        set high_limit [expr {$f_high + $margin}]
        foreach corner [dict get $context corners] {
            set low [dict get $figures $corner $code lo edge]
            set high [dict get $figures $corner $code hi edge]
            worst rows b${band}_low_edge max $low_limit $low $corner
            worst rows b${band}_high_edge min $high_limit $high $corner
        }
    }

    # Swing, loop gain, off switch nodes
    set bias [dict get $plan bias]
    foreach corner [dict get $context corners] {
        foreach code $codes {
            foreach end {lo hi} {
                set where "$corner band [band_of $code] vtune_$end"
                set entry [dict get $figures $corner $code $end]
                worst rows swing min [dict get $plan swing_min] [dict get $entry swing] $where
                worst rows loop_gain min [dict get $plan loop_gain_min] [dict get $entry loop] $where
                set node [dict get $entry off_node]
                worst rows off_node_low min 0.0 [expr {$bias - $node}] $where 1.0
                worst rows off_node_high max 1.95 [expr {$bias + $node}] $where
            }
        }
        set point [dict get $context $corner core]
        worst rows core_current max [dict get $plan core_current_max] [dict get $point idd] $corner
        worst rows headroom min 0.0 [dict get $point headroom] $corner [dict get $plan vdd]
    }

    # Area
    worst rows area max [dict get $plan area_max] [area_estimate $context $design] block

    # Spread of the tuning gain at the typical corner, a stretch row
    set gains {}
    set tt [typical_corner $context]
    set span [expr {[dict get $plan vtune_hi] - [dict get $plan vtune_lo]}]
    foreach code $codes {
        lappend gains [expr {([dict get $figures $tt $code hi freq] - [dict get $figures $tt $code lo freq]) / $span}]
    }
    set least [tcl::mathfunc::min {*}$gains]
    set spread_value [expr {$least > 0 ? [tcl::mathfunc::max {*}$gains] / $least : 1e9}]
    worst rows kvco_spread max 2.0 $spread_value $tt
    dict set rows kvco_spread stretch 1

    # Least margin over the rows that bind
    set least_margin 1e9
    set binding {}
    dict for {name row} $rows {
        if {[dict exists $row stretch]} {
            continue
        }
        if {[dict get $row margin] < $least_margin} {
            set least_margin [dict get $row margin]
            set binding $name
        }
    }
    return [dict create figures $figures rows $rows margin $least_margin binding $binding gains $gains]
}

# Keep the worst value of a row
#
# sense max means the value may not exceed the limit, min that it may not
# fall below it. scale normalises the margin when the limit is zero.
proc ::decor::vco::worst {rows_name name sense limit value where {scale {}}} {
    upvar 1 $rows_name rows
    if {$scale eq ""} {
        set scale [expr {abs($limit)}]
    }
    if {$sense eq "max"} {
        set margin [expr {($limit - $value) / $scale}]
    } else {
        set margin [expr {($value - $limit) / $scale}]
    }
    if {![dict exists $rows $name] || $margin < [dict get $rows $name margin]} {
        dict set rows $name [dict create sense $sense limit $limit value $value where $where margin $margin]
    }
}

# Block area from the spiral and a strip of the other cells below it
#
# The strip is as wide as the spiral. It holds the core and every MIM and
# varactor with half as much again around each for spacing and dummies.
variable ::decor::vco::varactor_area_per_um 2.5e-6

proc ::decor::vco::area_estimate {context design} {
    variable branches
    lassign [area_terms $context] fixed per_w0 per_m
    set m 0.0
    foreach k $branches {
        set m [expr {$m + [dict get $design m$k] * 1e12}]
    }
    return [expr {$fixed + $per_w0 * [dict get $design w0] + $per_m * $m}]
}

# Area as a fixed part and parts per um of varactor and per pF of MIM
proc ::decor::vco::area_terms {context} {
    variable varactor_area_per_um
    set outer [dict get $context spiral outer]
    set mim [dict get $context [lindex [dict get $context corners] 0] mim]
    set per_area [dict get $mim area]
    set coupling [dict get $context coupling]
    set fixed [expr {$outer * ($outer + 40e-6) + [dict get $context core_area]}]
    set per_w0 [expr {2.0 * 1.5 * ($coupling / $per_area + $varactor_area_per_um * 1e-6)}]
    set per_m [expr {2.0 * 1.5 * 1e-12 / $per_area}]
    return [list $fixed $per_w0 $per_m]
}

# Rows of the capacitance solve for the current amplitudes
#
# The unknowns are the varactor pair's width w0 (um per side), the branch
# MIMs m1, m2 and m3 (pF per side) and the shortfall u, the fraction of each
# edge's capacitance by which the rows may miss. At fixed amplitudes and
# switch sizes every code's capacitance is linear in them, and an off
# branch is held at its last value. With codes given, only those codes'
# rows are written and u is left out.
proc ::decor::vco::solve_rows {context design guard {only {}}} {
    variable codes
    variable branches
    variable branches_on
    set plan [dict get $context plan]
    lassign [edge_terms $context] spread
    set margin [dict get $plan edge_margin]
    set load [expr {[dict get $plan load_max] / 2.0}]
    set l [dict get $context spiral l]
    set with_shortfall [expr {$only eq ""}]
    set rows {}
    foreach corner [dict get $context corners] {
        foreach code $codes {
            if {!$with_shortfall && $code ni $only} {
                continue
            }
            set band [band_of $code]
            lassign [lindex [dict get $plan bands] [expr {$band - 1}]] f_low f_high
            set on [dict get $branches_on $code]
            foreach end {lo hi} {
                set amplitude [amplitude_of $design $corner $code $end [dict get $plan swing_min]]
                set freq [expr {$end eq "lo" ? $f_low - $margin : $f_high + $margin}]
                set state [tank $context $design $corner $code $end typ $amplitude $freq]
                set constant [expr {[dict get $state c] - [dict get $state c_varactor] - [dict get $state c_on]}]
                set c_w0 [varactor_unit $context $corner $end $amplitude $freq]
                set coefficients [list [expr {$c_w0 / 2.0 * 1e12}]]
                set beside [expr {1.0 + [dict get $context mim_side_fraction]}]
                foreach k $branches {
                    lappend coefficients [expr {$k in $on ? 0.5 * $beside : 0.0}]
                }
                set needed [expr {[capacitance $l $freq] * 1e12}]
                if {$end eq "lo"} {
                    set bound [expr {$needed * (1.0 + $guard) / (1.0 - $spread) - $constant * 1e12}]
                    set slack [expr {$needed / (1.0 - $spread)}]
                } else {
                    set bound [expr {-($needed * (1.0 - $guard) / (1.0 + $spread) - ($constant + $load) * 1e12)}]
                    set coefficients [lmap value $coefficients {expr {-$value}}]
                    set slack [expr {$needed / (1.0 + $spread)}]
                }
                if {$with_shortfall} {
                    lappend coefficients $slack
                }
                lappend rows [list $coefficients $bound $code]
            }
        }
    }

    # Keep the block inside its area row, in units of 1e4 um2
    lassign [area_terms $context] fixed per_w0 per_m
    set budget [expr {([dict get $plan area_max] * (1.0 - $guard) - $fixed) / 1e-8}]
    set area [list [expr {-$per_w0 / 1e-8}]]
    foreach k $branches {
        lappend area [expr {-$per_m / 1e-8}]
    }
    if {$with_shortfall} {
        lappend area 0.0
    }
    lappend rows [list $area [expr {-$budget}] area]
    return $rows
}

# Loss of each unknown in band 1 at vtune_lo, where the swing is least
#
# The shortfall costs far more than any loss, so the solve first makes the
# rows hold as well as they can and only then spends the least loss.
variable ::decor::vco::shortfall_cost 1e5

proc ::decor::vco::solve_cost {context design {with_shortfall 1}} {
    variable branches
    variable pi
    variable shortfall_cost
    set plan [dict get $context plan]
    set worst_corner ""
    set worst_swing 1e9
    foreach corner [dict get $context corners] {
        set amplitude [amplitude_of $design $corner 11 lo [dict get $plan swing_min]]
        if {$amplitude < $worst_swing} {
            set worst_swing $amplitude
            set worst_corner $corner
        }
    }
    set corner $worst_corner
    set freq [lindex [dict get $plan bands] 0 0]
    set omega [expr {2.0 * $pi * $freq}]
    set amplitude [amplitude_of $design $corner 11 lo [dict get $plan swing_min]]
    set q_mim [dict get $context $corner mim q]
    set coupling [dict get $context coupling]
    lassign [pair_unit $context $corner lo 1.0 $amplitude $freq] - g_w0
    set cost [list [expr {($g_w0 / 2.0 + $omega * $coupling / $q_mim / 2.0) * 1e3}]]
    foreach k $branches {
        set ron [expr {[dict get $context $corner switch ron] / [dict get $design s$k]}]
        # Linearise the switch loss about the last capacitance
        set slope [expr {$omega * $omega * [dict get $design m$k] * $ron / 2.0}]
        lappend cost [expr {($omega / $q_mim / 2.0 + $slope) * 1e-12 * 1e3 + 1e-6}]
    }
    if {$with_shortfall} {
        lappend cost $shortfall_cost
    }
    return $cost
}

# Whether one band alone can be placed
#
# Returns ok, area when only the area row stands in the way, or never when
# no varactor of any size covers the band's step at every corner.
proc ::decor::vco::band_alone {context design band} {
    variable codes
    set code [lindex $codes [expr {$band - 1}]]
    set rows [solve_rows $context $design 0.006 [list $code]]
    set cost [solve_cost $context $design 0]
    if {[llength [least_cost $cost [lmap row $rows {lrange $row 0 1}]]]} {
        return ok
    }
    set rows [lrange $rows 0 end-1]
    if {[llength [least_cost $cost [lmap row $rows {lrange $row 0 1}]]]} {
        return area
    }
    return never
}

# Size the tank for one spiral, core and set of switches
#
# The outcome holds the shortfall u, zero when every edge row holds at the
# plan's spread. It is infeasible only when the area row cannot hold.
proc ::decor::vco::solve_design {context switches {steps 4} {start {}}} {
    variable branches
    set plan [dict get $context plan]
    if {$start ne ""} {
        set design $start
    } else {
        set design [dict create w0 400.0 m1 0.6e-12 m2 0.6e-12 m3 0.6e-12]
    }
    foreach k $branches fingers $switches {
        dict set design s$k $fingers
    }
    set result {}
    for {set step 0} {$step < $steps} {incr step} {
        set rows [solve_rows $context $design 0.006]
        set cost [solve_cost $context $design]
        set solution [least_cost $cost [lmap row $rows {lrange $row 0 1}]]
        if {![llength $solution]} {
            return [dict create feasible 0 design $design context $context \
                reason "the area row cannot hold with the spiral and core alone"]
        }
        set values [lindex $solution 0]
        dict set design w0 [lindex $values 0]
        foreach k $branches value [lrange $values 1 3] {
            dict set design m$k [expr {max($value, 0.005) * 1e-12}]
        }
        dict set design shortfall [lindex $values 4]
        set design [drawn $context $design]
        # Choose the tail steps, then hold them for the last two solves
        # The amplitudes follow the steps, so the capacitance solve needs two
        # passes on fixed steps to settle its edges.
        if {[dict exists $context describing] && ![dict exists $context single_step] && $step < $steps - 2} {
            dict set design tail [choose_steps $context $design]
        }
        set result [evaluate $context $design]

        # Carry each state's swing into the next solve
        dict for {corner by_code} [dict get $result figures] {
            dict for {code by_end} $by_code {
                dict for {end entry} $by_end {
                    dict set design amplitude $corner $code $end [expr {min([dict get $entry swing], 2.0)}]
                }
            }
        }
    }
    return [dict create feasible 1 design $design result $result context $context]
}

# Square MIM units that make a capacitance
#
# Returns {units side_um}. Sides are rounded to 0.01 um, the drawing grid.
proc ::decor::vco::mim_units {mim capacitance} {
    variable mim_unit_side_max
    set area [dict get $mim area]
    set perimeter [dict get $mim perimeter]
    set side_max [expr {$mim_unit_side_max * 1e-6}]
    set largest [expr {$area * $side_max * $side_max + 4.0 * $perimeter * $side_max}]
    set units [expr {max(1, int(ceil($capacitance / $largest)))}]
    set each [expr {$capacitance / $units}]
    set side [expr {(-4.0 * $perimeter + sqrt(16.0 * $perimeter * $perimeter + 4.0 * $area * $each)) / (2.0 * $area)}]
    set side [expr {max(2.0, round($side * 1e6 * 100) / 100.0)}]
    return [list $units $side]
}

proc ::decor::vco::mim_value {mim units side} {
    set s [expr {$side * 1e-6}]
    return [expr {$units * ([dict get $mim area] * $s * $s + 4.0 * [dict get $mim perimeter] * $s)}]
}

# Varactor instances of a total width
#
# Returns {instances fingers_each finger_width}. Fingers are at most 5 um
# wide and an instance holds at most 20 of them, through the kit model's VM.
proc ::decor::vco::varactor_units {width} {
    variable varactor_finger_w
    variable varactor_fingers_max
    if {$width < 0.5} {
        return {0 0 0}
    }
    set fingers [expr {max(1, int(ceil($width / $varactor_finger_w - 1e-9)))}]
    set units [expr {int(ceil(double($fingers) / $varactor_fingers_max))}]
    set each [expr {int(ceil(double($fingers) / $units))}]
    set finger [expr {max(0.5, round($width / ($units * $each) * 100) / 100.0)}]
    return [list $units $each $finger]
}

# Round the solve's values to drawn devices
proc ::decor::vco::drawn {context design} {
    variable branches
    set mim [dict get $context [lindex [dict get $context corners] 0] mim]
    set coupling [dict get $context coupling]
    set shapes [dict create]

    lassign [varactor_units [dict get $design w0]] units fingers each
    dict set shapes varactor [list $units $fingers $each]
    dict set design w0 [expr {$units * $fingers * $each}]
    # Draw the coupling MIM less what its strap adds beside it
    set drawn_coupling [expr {$coupling / (1.0 + [dict get $context coupling_side_fraction])}]
    dict set shapes varactor_cap [mim_units $mim [expr {max($drawn_coupling * [dict get $design w0], 1e-15)}]]

    foreach k $branches {
        lassign [mim_units $mim [expr {max([dict get $design m$k], 5e-15)}]] units side
        dict set shapes bank${k}_mim [list $units $side]
        dict set design m$k [mim_value $mim $units $side]
    }
    dict set design shapes $shapes
    return $design
}

# Spiral figures for one geometry
#
# The solve needs L, the differential capacitance of the graded trace and
# the series resistance at each corner temperature and band frequency.
# A linear voltage along the trace stores a twelfth of the plate to
# substrate across the tank, and adjacent turns differ by a turn's share.
proc ::decor::vco::spiral_figures {geometry temps} {
    dict with geometry {}
    set base [list -turns $turns -outer ${outer}u -width ${width}u -space ${space}u -strap $strap -sections 0]
    set lumped [::decor::spiral::compute {*}$base -temp 27 -freq 2.0G]
    set figures [dict create geometry $geometry outer [expr {$outer * 1e-6}] \
        l [dict get $lumped l_total] \
        c_plate [dict get $lumped c_plate] c_turns [dict get $lumped c_turns] \
        c_cross [dict get $lumped c_cross] \
        c_diff [expr {[dict get $lumped c_plate] / 12.0 + [dict get $lumped c_turns] / ($turns * $turns)
            + [dict get $lumped c_cross] * [crossing_share $turns]}]]
    set resistance {}
    foreach temp [lsort -unique -real $temps] {
        foreach freq {1.5e9 2.6e9} {
            set point [::decor::spiral::compute {*}$base -temp $temp -freq $freq]
            lappend resistance [list $temp $freq [dict get $point r_total_ac]]
        }
    }
    dict set figures resistance $resistance
    return $figures
}

# Share of the underpass crossings seen across the tank
#
# The underpass carries the inner end's voltage under each turn, so a
# crossing a fraction x along the trace holds (1 - x) of the tank voltage.
# The crossings lie about one turn apart, the first near the outer end.
proc ::decor::vco::crossing_share {turns} {
    set sum 0.0
    for {set i 0} {$i < $turns} {incr i} {
        set x [expr {($i + 0.08) / $turns}]
        set sum [expr {$sum + pow(1.0 - $x, 2)}]
    }
    return [expr {$sum / $turns}]
}

# Spiral geometries whose L lies inside the plan's range
proc ::decor::vco::spiral_candidates {plan} {
    variable spiral_turns
    variable spiral_widths
    variable spiral_outer_step
    variable spiral_outer_least
    set space [expr {[dict get $plan spiral_space] * 1e6}]
    set outer_max [expr {int(round([dict get $plan spiral_outer_max] * 1e6))}]
    set candidates {}
    foreach turns $spiral_turns {
        foreach width $spiral_widths {
            for {set outer $spiral_outer_least} {$outer <= $outer_max} {incr outer $spiral_outer_step} {
                foreach strap {0 1} {
                    set geometry [dict create turns $turns outer $outer width $width space $space strap $strap]
                    # Skip a geometry whose turns do not fit inside the outer size
                    if {[catch {::decor::spiral::compute -turns $turns -outer ${outer}u -width ${width}u \
                            -space ${space}u -strap $strap -sections 0} lumped]} {
                        if {[string match "*inner diameter*" $lumped]} {
                            continue
                        }
                        return -code error -errorcode $::errorCode $lumped
                    }
                    set l [dict get $lumped l_total]
                    if {$l < [dict get $plan spiral_l_min] || $l > [dict get $plan spiral_l_max]} {
                        continue
                    }
                    dict set geometry l $l
                    dict set geometry q [dict get $lumped q_total]
                    lappend candidates $geometry
                }
            }
        }
    }
    return $candidates
}

# Parasitic coefficients of the drawn cells
#
# A table that decor calibrate fitted to the extracted cells stands in for
# the built-in figures, which were fitted by hand to the same cells. Both
# MIM side fractions are zero without a table.
proc ::decor::vco::parasitic {plan name devices} {
    variable varactor_gate_wiring
    variable switch_across
    variable switch_gate_line
    variable node_wiring
    variable bank_tank_wiring
    if {[dict exists $plan parasitics $name]} {
        return [dict get $plan parasitics $name]
    }
    switch -- $name {
        bottom_fraction {
            set first [lindex [dict get $plan corners] 0 0]
            return [bottom_fraction [mim_figures $devices $first]]
        }
        mim_side_fraction - coupling_side_fraction {
            return 0.0
        }
        default {
            return [set $name]
        }
    }
}

# Everything the solve needs for one spiral and core
proc ::decor::vco::context {plan devices tables spiral candidate} {
    variable pair_finger_w
    variable mirror_finger_w
    variable varactor_finger_w
    variable varactor_terminal
    variable node_resistance
    set corners [lmap corner [dict get $plan corners] {lindex $corner 0}]
    set first [lindex $corners 0]
    set context [dict create plan $plan corners $corners spiral $spiral devices $devices \
        tank_wiring [dict get $plan tank_wiring] gate_resistance [dict get $plan gate_resistance] \
        node_resistance $node_resistance]
    foreach name {varactor_gate_wiring switch_across switch_gate_line node_wiring bank_tank_wiring
                  bottom_fraction mim_side_fraction coupling_side_fraction} {
        dict set context $name [parasitic $plan $name $devices]
    }

    # Take the core's wiring per pair finger when the table gives it
    set core [dict get $candidate core]
    if {[dict exists $plan parasitics core_wiring_finger]} {
        dict set context core_wiring [expr {[dict get $plan parasitics core_wiring_finger]
            * ([dict get $core nmos_fingers] + [dict get $core pmos_fingers])}]
    } else {
        dict set context core_wiring [dict get $plan core_wiring]
    }
    foreach corner [dict get $plan corners] {
        lassign $corner name process temp
        dict set context $name temp $temp
        dict set context $name core [dict get $candidate points $name]
        dict set context $name varactor [dict get $tables $name]
        dict set context $name mim [mim_figures $devices $name]
        dict set context $name switch [switch_figures $devices $name]
    }

    dict set context coupling_ratio [dict get $tables coupling_ratio]
    dict set context coupling [expr {[dict get $tables coupling_ratio] * [dict get $tables $first cmin]}]
    dict set context gate_parasitic [expr {[dict get $context coupling] * [dict get $context bottom_fraction]
        + ($varactor_terminal + [dict get $context varactor_gate_wiring]) / $varactor_finger_w}]

    # Estimate the core's drawn area from its gate rows
    set core [dict get $candidate core]
    set pair [expr {($pair_finger_w + 1.2) * 1e-6 * (0.15 + 0.35 + 2.0) * 1e-6
        * ([dict get $core nmos_fingers] + [dict get $core pmos_fingers]) * 2.0}]
    set mirror [expr {($mirror_finger_w + 1.2) * 1e-6 * ([dict get $core mirror_l] + 1.0) * 1e-6
        * ([dict get $core tail_fingers] + [dict get $core ref_fingers])}]
    dict set context core_area [expr {3.0 * ($pair + $mirror)}]
    dict set context core [dict get $candidate core]
    return $context
}

# Bottom plate's capacitance to the substrate as a share of a MIM's
# capacitance, for the largest unit the solve draws
proc ::decor::vco::bottom_fraction {mim} {
    variable mim_bottom_area
    variable mim_bottom_perimeter
    variable mim_unit_side_max
    set side [expr {$mim_unit_side_max * 1e-6}]
    set plate [expr {$mim_bottom_area * $side * $side + $mim_bottom_perimeter * 4.0 * $side}]
    return [expr {$plate / [mim_value $mim 1 $mim_unit_side_max]}]
}

# Coupling ratio that gives the varactor pair the widest range
#
# The ratio is the coupling MIM per um of varactor in multiples of the
# finger's Cmin at tt. Band 1 must reach its lower edge on the slowest
# corner's Cmax and band 4 its upper edge on the fastest corner's Cmin, so
# the ratio of those two, with the gate node's own capacitance, is the
# figure to raise. A larger coupling raises it until its bottom plate on
# the gate node takes over (design review, finding 34).
proc ::decor::vco::choose_coupling {plan devices tables} {
    variable coupling_ratios
    variable varactor_terminal
    variable varactor_gate_wiring
    variable varactor_finger_w
    set corners [lmap corner [dict get $plan corners] {lindex $corner 0}]
    set first [lindex $corners 0]
    set fraction [parasitic $plan bottom_fraction $devices]
    set gate_wiring [parasitic $plan varactor_gate_wiring $devices]
    set amplitude [dict get $plan swing_min]
    set low_freq [lindex [dict get $plan bands] 0 0]
    set high_freq [lindex [dict get $plan bands] end 1]
    set best {}
    set rows {}
    foreach ratio $coupling_ratios {
        set coupling [expr {$ratio * [dict get $tables $first cmin]}]
        set context [dict create coupling $coupling \
            gate_parasitic [expr {$coupling * $fraction + ($varactor_terminal + $gate_wiring) / $varactor_finger_w}]]
        set most_low 1e9
        set most_high 0.0
        foreach corner $corners {
            dict set context $corner varactor [dict get $tables $corner]
            lassign [pair_unit $context $corner lo 1.0 $amplitude $low_freq] c_lo
            lassign [pair_unit $context $corner hi 1.0 $amplitude $high_freq] c_hi
            set most_low [expr {min($most_low, $c_lo)}]
            set most_high [expr {max($most_high, $c_hi)}]
        }
        set range [expr {$most_low / $most_high}]
        lappend rows [list $ratio $range]
        if {$best eq "" || $range > [lindex $best 1]} {
            set best [list $ratio $range]
        }
    }
    return [list {*}$best $rows]
}

# Search spirals, cores and switches for the design with the most margin
#
# The spirals are first ranked with one reference core, then the best few
# are tried with every core, and the best few of those with other switches.
proc ::decor::vco::search {plan devices progress {describing_folder {}}} {
    variable branches
    variable large_signal_spirals
    set temps [lmap corner [dict get $plan corners] {lindex $corner 2}]
    set tables [dict create]
    foreach corner [dict get $plan corners] {
        dict set tables [lindex $corner 0] [varactor_tables $plan $devices [lindex $corner 0]]
    }
    lassign [choose_coupling $plan $devices $tables] ratio range coupling_rows
    dict set tables coupling_ratio $ratio
    {*}$progress [format "coupling %g times the finger's Cmin, varactor range %.3f from the slowest Cmax to the fastest Cmin" $ratio $range]
    set divider [divider_current $plan $devices]
    set cores [core_candidates $plan $devices $divider]
    if {![llength $cores]} {
        return [dict create feasible 0 reason "no core size holds the headroom and core_current rows at every corner"]
    }
    set geometries [spiral_candidates $plan]
    if {![llength $geometries]} {
        return [dict create feasible 0 reason "no spiral of [::decor::units::format [dict get $plan spiral_l_min] H] to [::decor::units::format [dict get $plan spiral_l_max] H] fits [::decor::units::format [dict get $plan spiral_outer_max] m]"]
    }
    {*}$progress "[llength $cores] core sizes and [llength $geometries] spirals to try"

    # Rank the spirals with the reference core
    set reference [reference_core $cores]
    set placed {}
    set ranked {}
    set spirals [dict create]
    foreach geometry $geometries {
        set spiral [spiral_figures $geometry $temps]
        set key [list [dict get $geometry turns] [dict get $geometry outer] [dict get $geometry width] [dict get $geometry strap]]
        dict set spirals $key $spiral
        set outcome [solve_design [context $plan $devices $tables $spiral $reference] {24 24 24} 2]
        lappend ranked [list [score $outcome] $key $outcome]
        set placed [least_shortfall $placed $outcome]
    }
    set ranked [lsort -real -decreasing -index 0 $ranked]
    {*}$progress "spirals ranked, best [spiral_name [dict get $spirals [lindex $ranked 0 1]]]"

    # Try every core with the best spirals
    set tried {}
    foreach entry [lrange $ranked 0 1] {
        set spiral [dict get $spirals [lindex $entry 1]]
        foreach candidate $cores {
            set outcome [solve_design [context $plan $devices $tables $spiral $candidate] {24 24 24} 2]
            lappend tried [list [score $outcome] $spiral $candidate $outcome]
            set placed [least_shortfall $placed $outcome]
        }
    }
    set tried [lsort -real -decreasing -index 0 $tried]
    {*}$progress "cores tried, [llength $tried] designs"

    # Refine the switches of the best designs one branch at a time
    set best {}
    foreach entry [lrange $tried 0 2] {
        lassign $entry value spiral candidate outcome
        set context [context $plan $devices $tables $spiral $candidate]
        set switches {24 24 24}
        set outcome [solve_design $context $switches]
        set value [score $outcome]
        foreach index {0 1 2} {
            foreach fingers {8 12 16 24 32 48} {
                set trial $switches
                lset trial $index $fingers
                set next [solve_design $context $trial]
                if {[score $next] > $value} {
                    set value [score $next]
                    set outcome $next
                    set switches $trial
                }
            }
        }
        if {$best eq "" || $value > [lindex $best 0]} {
            set best [list $value $context $outcome $candidate]
        }
    }
    lassign $best value context outcome candidate
    dict set outcome coupling_rows $coupling_rows
    if {![dict get $outcome feasible]} {
        return $outcome
    }

    # Size again on large-signal figures
    # The tables are built for the chosen core and coupling only, so the
    # search above ranks on small-signal figures and this stage places the
    # bands where the amplitude puts them.
    if {$describing_folder ne ""} {
        set context [with_describing $context $describing_folder $progress]
        set switches [lmap k $branches {dict get $outcome design s$k}]
        set start [dict get $outcome design]
        set outcome [solve_design $context $switches 5 $start]
        set value [score $outcome]

        # Rank the best spirals again with the same core and tables
        # Neither table depends on the spiral, so this costs no simulation.
        set chosen [dict get $context spiral geometry]
        foreach entry [lrange $ranked 0 [expr {$large_signal_spirals - 1}]] {
            set spiral [dict get $spirals [lindex $entry 1]]
            if {[dict get $spiral geometry] eq $chosen} {
                continue
            }
            set trial [context $plan $devices $tables $spiral $candidate]
            foreach key {describing describing_seconds describing_reused} {
                dict set trial $key [dict get $context $key]
            }
            set next [solve_design $trial $switches 5 $start]
            if {[score $next] > $value} {
                set value [score $next]
                set outcome $next
            }
        }
        set context [dict get $outcome context]
        dict set outcome coupling_rows $coupling_rows
        {*}$progress [format "large-signal solve on %s, least margin %.4f on %s" [spiral_name [dict get $context spiral]] \
            [dict get $outcome result margin] [dict get $outcome result binding]]
    }

    # Name a band that no varactor can cover, alone or inside the area
    # The design that comes closest to placing every band is the one asked,
    # since the best design by margin may have traded the edges for another row.
    if {$placed ne "" && [dict get $placed design shortfall] > 0} {
        foreach band {1 2 3 4} {
            set alone [band_alone [dict get $placed context] [dict get $placed design] $band]
            if {$alone ne "ok"} {
                return [dict create feasible 0 band $band alone $alone]
            }
        }
    }
    dict set outcome tried [llength $tried]
    return $outcome
}

# Outcome with the least shortfall of the two, the first on a tie
proc ::decor::vco::least_shortfall {kept outcome} {
    if {![dict get $outcome feasible]} {
        return $kept
    }
    if {$kept eq "" || [dict get $outcome design shortfall] < [dict get $kept design shortfall]} {
        return $outcome
    }
    return $kept
}

# Least margin of an outcome, far below any real one when the solve failed
proc ::decor::vco::score {outcome} {
    if {![dict get $outcome feasible]} {
        return -1e9
    }
    return [dict get $outcome result margin]
}

proc ::decor::vco::reference_core {cores} {
    foreach candidate $cores {
        set core [dict get $candidate core]
        if {[dict get $core nmos_fingers] == 32 && [dict get $core pmos_fingers] == 32 && [dict get $core mirror_l] == 0.5} {
            return $candidate
        }
    }
    return [lindex $cores [expr {[llength $cores] / 2}]]
}

proc ::decor::vco::spiral_name {spiral} {
    dict with spiral geometry {}
    set strapped [expr {$strap ? ", met4 strapped" : ""}]
    return [format "%d turns, %g um outer, %g um wide%s, %.3f nH" $turns $outer $width $strapped [expr {[dict get $spiral l] * 1e9}]]
}

# Run decor size vco
proc ::decor::vco::command {args} {
    set options [::decor::options "size vco" {plan {} out {} devices {{}} pending {{}} describing {{}} parasitics {{}}} $args]
    set plan [read_plan [dict get $options plan]]
    if {[dict get $options parasitics] ne ""} {
        dict set plan parasitics [::decor::calibrate::load [dict get $options parasitics]]
    }
    set out [dict get $options out]
    if {$out eq ""} {
        ::decor::fail "size vco: -out is empty"
    }
    set open_rows [read_pending [dict get $options pending]]
    set started [clock milliseconds]
    set progress [list ::decor::vco::say $started]

    # Characterise the devices, or read a table given
    if {[dict get $options devices] ne ""} {
        set devices [::decor::devices::load [dict get $options devices]]
        check_corners $plan $devices
        {*}$progress "device tables from [dict get $options devices]"
    } else {
        {*}$progress "characterising the devices at [llength [dict get $plan corners]] corners"
        set devices [::decor::devices::characterise [file join $out devices] [device_corners $plan]]
    }

    # Solve
    set describing [dict get $options describing]
    if {$describing eq ""} {
        set describing [file join $out describing]
    }
    set outcome [search $plan $devices $progress $describing]
    if {![dict get $outcome feasible]} {
        if {[dict exists $outcome reason]} {
            ::decor::fail "size vco: [dict get $outcome reason]"
        }
        set band [dict get $outcome band]
        lassign [lindex [dict get $plan bands] [expr {$band - 1}]] low high
        if {[dict get $outcome alone] eq "area"} {
            set why "no varactor inside the plan's area covers its step at every corner"
        } else {
            set why "no varactor of any size covers its step at every corner"
        }
        ::decor::fail [format "size vco: band %d (%g to %g MHz) cannot be placed: %s" \
            $band [expr {$low / 1e6}] [expr {$high / 1e6}] $why]
    }
    set context [dict get $outcome context]
    set design [dict get $outcome design]
    set result [dict get $outcome result]
    set sizes [sizes $context $design $devices]

    # Fail on a state that the amplitude loop cannot place
    set none [no_fixed_point $result]
    if {[llength $none]} {
        lassign [lindex $none 0] corner band end why
        set text [expr {$why eq "start" ? "the core's conductance stays below the tank's loss at the least amplitude, so it does not start" \
            : "the core's conductance still passes the tank's loss at the table's largest amplitude"}]
        ::decor::fail "size vco: band $band at $corner, vtune_$end has no amplitude fixed point: $text"
    }

    # Name the rows that fail
    set failing {}
    set excused {}
    dict for {name row} [dict get $result rows] {
        if {[dict get $row margin] < 0 && ![dict exists $row stretch]} {
            if {[spec_row $name] in $open_rows} {
                lappend excused $name
            } else {
                lappend failing $name
            }
        }
    }
    # Predict the schematic at the corners its check runs
    set schematic [schematic_context $context [file join $describing schematic] {tt ss_cold ff_hot}]
    set schematic_result [evaluate $schematic $design]

    set report [budget_text $plan $context $design $result $sizes $excused $failing $schematic_result]
    if {[llength $failing]} {
        puts $report
        set best {}
        foreach name $failing {
            lappend best "$name [row_text $name [dict get $result rows $name]]"
        }
        ::decor::fail "size vco: no design meets every row; best found fails [join $best {; }]"
    }

    # Write the outputs
    write_outputs $out $plan $context $design $sizes $report $result $schematic_result
    puts $report
    {*}$progress "wrote $out"
    return $result
}

proc ::decor::vco::say {started message} {
    puts [format "size vco: %5.1f s  %s" [expr {([clock milliseconds] - $started) / 1000.0}] $message]
    flush stdout
}

# Corners as the characterisation takes them
proc ::decor::vco::device_corners {plan} {
    set list {}
    foreach corner [dict get $plan corners] {
        lappend list {*}$corner
    }
    return $list
}

proc ::decor::vco::check_corners {plan devices} {
    foreach corner [dict get $plan corners] {
        lassign $corner name process temp
        if {![dict exists $devices $name]} {
            ::decor::fail "size vco: the device tables hold no corner $name"
        }
        if {[dict get $devices $name process] ne $process || [dict get $devices $name temp] != $temp} {
            ::decor::fail "size vco: the device tables' $name is not $process at $temp C"
        }
    }
}

# Rows of signoff/pending that stand open for lo4band's specification
proc ::decor::vco::read_pending {path} {
    if {$path eq ""} {
        return {}
    }
    if {![file readable $path]} {
        ::decor::fail "size vco: cannot read the open list $path"
    }
    set handle [open $path]
    set rows {}
    foreach line [split [read $handle] \n] {
        if {[regexp {^(lo4band:spec:\S+)\s+\S} $line -> key]} {
            lappend rows $key
        }
    }
    close $handle
    return $rows
}

# Name of a solve row in the locked limits, or a name no open row can have
proc ::decor::vco::spec_row {name} {
    if {[regexp {^(b[1-4]_(low|high)_edge|swing|loop_gain|core_current|area)$} $name]} {
        return lo4band:spec:$name
    }
    return decor:$name
}

proc ::decor::vco::row_text {name row} {
    dict with row {}
    set sign [expr {$sense eq "max" ? "at most" : "at least"}]
    return [format "%s at %s (%s %s, margin %+.1f %%)" [show $name $value] $where $sign [show $name $limit] [expr {$margin * 100}]]
}

# Write a row's value in the row's own unit
proc ::decor::vco::show {name value} {
    switch -glob -- $name {
        b*_edge {return [format "%.1f MHz" [expr {$value / 1e6}]]}
        swing - off_node* {return [format "%.3f V" $value]}
        core_current {return [format "%.3f mA" [expr {$value * 1e3}]]}
        headroom {return [format "%.0f mV" [expr {$value * 1e3}]]}
        area {return [format "%.0f um2" [expr {$value * 1e12}]]}
        default {return [format "%.3f" $value]}
    }
}

# Drawn sizes as sizes.tcl holds them, lengths in um
proc ::decor::vco::sizes {context design devices} {
    variable branches
    variable pair_finger_w
    variable mirror_finger_w
    variable switch_finger_w
    set plan [dict get $context plan]
    set core [dict get $context core]
    set spiral [dict get $context spiral geometry]
    set shapes [dict get $design shapes]
    set um 1e6
    set sizes [dict create]

    # Core
    dict set sizes core_nmos_fingers [dict get $core nmos_fingers]
    dict set sizes core_nmos_finger_w $pair_finger_w
    dict set sizes core_nmos_l 0.15
    dict set sizes core_pmos_fingers [dict get $core pmos_fingers]
    dict set sizes core_pmos_finger_w $pair_finger_w
    dict set sizes core_pmos_l 0.35
    # Take band 4's tail as the base and each thermometer line's segment above it
    # t1 adds band 3's step, t2 band 2's and t3 band 1's.
    set base [tail_of $context $design 00]
    dict set sizes core_tail_fingers $base
    set below $base
    foreach k {1 2 3} code {01 10 11} {
        set fingers [tail_of $context $design $code]
        dict set sizes core_tail_step$k [expr {$fingers - $below}]
        set below $fingers
    }
    dict set sizes core_ref_fingers [dict get $core ref_fingers]
    dict set sizes core_mirror_finger_w $mirror_finger_w
    dict set sizes core_mirror_l [dict get $core mirror_l]

    # Spiral
    foreach key {turns outer width space strap} {
        dict set sizes spiral_$key [dict get $spiral $key]
    }
    dict set sizes spiral_marker_w [dict get $spiral width]
    dict set sizes spiral_marker_l [dict get $spiral width]
    dict set sizes spiral_model lo4band_spiral_ladder.spice

    # Always-on varactor pair
    set length [format %.2f [expr {[dict get $plan varactor_l] * $um}]]
    lassign [dict get $shapes varactor] units fingers width
    dict set sizes varactor_units $units
    dict set sizes varactor_vm $fingers
    dict set sizes varactor_w $width
    dict set sizes varactor_l $length
    dict set sizes varactor_coupling_ratio [dict get $context coupling_ratio]
    lassign [dict get $shapes varactor_cap] units side
    dict set sizes varactor_cap_units $units
    dict set sizes varactor_cap_w $side
    dict set sizes varactor_cap_l $side

    # Branches
    foreach k $branches {
        lassign [dict get $shapes bank${k}_mim] units side
        dict set sizes bank${k}_mim_units $units
        dict set sizes bank${k}_mim_w $side
        dict set sizes bank${k}_mim_l $side
        dict set sizes bank${k}_switch_fingers [dict get $design s$k]
        dict set sizes bank${k}_switch_finger_w $switch_finger_w
        dict set sizes bank${k}_switch_l [format %.2f [expr {[dict get $plan switch_l] * $um}]]
    }

    # Bias network
    dict for {key value} [bias_network $plan $devices [dict get $context [lindex [dict get $context corners] 0] mim]] {
        dict set sizes $key $value
    }
    return $sizes
}

# Resistor units of res_xhigh_po that make a resistance in series
#
# Returns {units length_um} for units of at most max_l um each.
proc ::decor::vco::resistor_units {resistor resistance max_l} {
    set per_um [expr {[dict get $resistor per_length] * 1e-6}]
    set end [dict get $resistor ends]
    set units [expr {max(1, int(ceil(($resistance - $end) / $per_um / $max_l)))}]
    set length [expr {($resistance / $units - $end) / $per_um}]
    return [list $units [format %.2f $length]]
}

# Gate and switch-node resistors, decoder, drivers, divider and decoupling
#
# Each switch node sees about 100 kohm to its driver, which loads the tank by
# well under 10 uS and settles in nanoseconds. Each varactor gate sees about
# 1 Mohm, whose noise through KVCO stays far under the phase-noise row
# (design review, finding 32). The divider draws about 5 uA.
proc ::decor::vco::bias_network {plan devices mim} {
    variable node_resistance
    variable gate_resistor_unit_l
    set first [lindex [dict get $plan corners] 0 0]
    set resistor [dict get $devices $first resistor]
    set per_um [expr {[dict get $resistor per_length] * 1e-6}]
    set end [dict get $resistor ends]
    set width [format %.2f [expr {[dict get $resistor w] * 1e6}]]
    set network [dict create]
    dict set network bias_resistor_w $width
    dict set network bias_resistor_l [format %.2f [expr {($node_resistance - $end) / $per_um}]]
    lassign [resistor_units $resistor [dict get $plan gate_resistance] $gate_resistor_unit_l] units length
    dict set network gate_resistor_units $units
    dict set network gate_resistor_w $width
    dict set network gate_resistor_l $length

    # Decoder and drivers, static CMOS at the shortest length
    dict set network logic_nmos_w 1.0
    dict set network logic_pmos_w 2.0
    dict set network line_nmos_w 2.0
    dict set network line_pmos_w 4.0
    dict set network driver_nmos_w 1.0
    dict set network driver_pmos_w 2.0
    dict set network logic_l 0.15

    # Find the smallest whole-unit divider within 10 mV of the bias
    set vdd [dict get $plan vdd]
    set bias [dict get $plan bias]
    set choice {}
    for {set total 2} {$total <= 20 && $choice eq ""} {incr total} {
        for {set bottom 1} {$bottom < $total} {incr bottom} {
            if {abs($vdd * $bottom / $total - $bias) <= 0.010} {
                set choice [list [expr {$total - $bottom}] $bottom]
                break
            }
        }
    }
    if {$choice eq ""} {
        ::decor::fail "size vco: no divider of up to 20 units gives [format %.3f $bias] V from [format %.3f $vdd] V"
    }
    lassign $choice top bottom
    set unit [expr {$vdd / 5e-6 / ($top + $bottom)}]
    dict set network divider_resistor_w $width
    dict set network divider_resistor_l [format %.2f [expr {($unit - $end) / $per_um}]]
    dict set network divider_top_units $top
    dict set network divider_bottom_units $bottom
    lassign [mim_units $mim 2e-12] units side
    dict set network decap_units $units
    dict set network decap_w $side
    dict set network decap_l $side
    return $network
}

# Current of the bias divider
proc ::decor::vco::divider_current {plan devices} {
    return 5e-6
}
