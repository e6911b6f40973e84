# DECOR sizing report

# Budget report, the same text printed and written to budget.md
proc ::decor::vco::budget_text {plan context design result sizes excused failing schematic_result} {
    variable codes
    variable branches
    set lines {}
    lappend lines "<!-- DECOR wrote this file (decor size vco -plan [dict get $plan path]); do not edit -->"
    lappend lines "# lo4band budget" ""
    if {[dict exists $context describing]} {
        lappend lines "This is the budget that \`decor size vco\` found for the plan [dict get $plan path]. Capacitances are differential. Band edges are taken in the direction that hurts each edge. The core and the varactor pair are taken from describing-function tables of the kit's models, [dict get $context describing_reused] of them reused from an earlier run and the rest built in [format %.1f [dict get $context describing_seconds]] s. Swing is the differential peak at the fixed point of the amplitude loop, where the core's conductance at the amplitude equals the tank's loss, and every edge takes the capacitance at that amplitude. Loop gain is the pair's small-signal gm less gds at the band's own tail over the tank's loss at the tables' least amplitude, the form that the start-up row reads. Each band runs on its own tail step." ""
    } else {
        lappend lines "This is the budget that \`decor size vco\` found for the plan [dict get $plan path]. Capacitances are differential. Band edges are taken in the direction that hurts each edge. Swing is 4/pi x Itail x Rp, and loop gain is (gm - gds) / Gtank, both at the schematic's capacitances and with the core's wiring taken from the plan." ""
    }

    lassign [edge_terms $context] spread
    set shortfall [dict get $design shortfall]
    if {$shortfall > 1e-6} {
        lappend lines [format "No design tried places every band edge with the plan's %g %% spread. The design below has the most margin on its worst row. Its solve let each edge's capacitance miss by up to %.2f %%, shared evenly over the edges that bind, and the rows that fail are named below." \
            [expr {$spread * 100}] [expr {$shortfall * 100}]] ""
    } else {
        lappend lines [format "The band edges below hold the plan's %g %% spread at typical MIM. The MIM capacitance corners are reported in their own table and gate nothing, because fixed band bits cannot hold them (design review, finding 28)." \
            [expr {$spread * 100}]] ""
    }

    # Design
    set spiral [dict get $context spiral]
    set core [dict get $context core]
    lappend lines "## Design" ""
    lappend lines "| part | size |" "|---|---|"
    lappend lines "| spiral | [spiral_name $spiral], plate [format %.1f [expr {[dict get $spiral c_plate] * 1e15}]] fF, across the tank [format %.1f [expr {[dict get $spiral c_diff] * 1e15}]] fF |"
    lappend lines [format "| core | NMOS %d x 5 um, PMOS %d x 5 um, tail %d x 20 um over %d x 20 um at L %.2f um |" \
        [dict get $core nmos_fingers] [dict get $core pmos_fingers] [dict get $core tail_fingers] [dict get $core ref_fingers] [dict get $core mirror_l]]
    lappend lines [format "| varactor pair | %d x %d fingers of %.2f um per side, coupled by %d x %.2f um MIM (%g times the finger's Cmin), gate resistor %d x %.2f um |" \
        [dict get $sizes varactor_units] [dict get $sizes varactor_vm] [dict get $sizes varactor_w] \
        [dict get $sizes varactor_cap_units] [dict get $sizes varactor_cap_w] [dict get $context coupling_ratio] \
        [dict get $sizes gate_resistor_units] [dict get $sizes gate_resistor_l]]
    lappend lines [format "| tail steps | base %d fingers (band 4), t1 adds %d, t2 %d, t3 %d |" \
        [dict get $sizes core_tail_fingers] [dict get $sizes core_tail_step1] [dict get $sizes core_tail_step2] [dict get $sizes core_tail_step3]]
    foreach k $branches {
        lappend lines [format "| branch t%d | MIM %d x %.2f um (%.1f fF), switch %d x 5 um, per side |" $k \
            [dict get $sizes bank${k}_mim_units] [dict get $sizes bank${k}_mim_w] [expr {[dict get $design m$k] * 1e15}] \
            [dict get $sizes bank${k}_switch_fingers]]
    }
    lappend lines ""

    # Rows
    lappend lines "## Rows" ""
    lappend lines "| row | limit | worst | where | margin | state |" "|---|---|---|---|---|---|"
    dict for {name row} [dict get $result rows] {
        dict with row {}
        set sign [expr {$sense eq "max" ? "at most" : "at least"}]
        if {[dict exists $row stretch]} {
            set state [expr {$margin >= 0 ? "holds (stretch)" : "misses (stretch)"}]
        } elseif {$margin >= 0} {
            set state holds
        } elseif {$name in $excused} {
            set state "fails, open in signoff/pending"
        } else {
            set state fails
        }
        lappend lines [format "| %s | %s %s | %s | %s | %+.1f %% | %s |" $name $sign [show $name $limit] [show $name $value] $where [expr {$margin * 100}] $state]
    }
    set binding [dict get $result binding]
    lappend lines "" "The binding row is $binding at [dict get $result rows $binding where], with [format %+.1f [expr {[dict get $result margin] * 100}]] % of margin." ""

    # Per band and corner
    lappend lines "## Per band and corner" ""
    lappend lines "| band | corner | lowest fmin (MHz) | highest fmax (MHz) | swing lo/hi (V) | loop gain lo/hi | Idd (mA) | headroom (mV) | binding |"
    lappend lines "|---|---|---|---|---|---|---|---|---|"
    set figures [dict get $result figures]
    foreach code $codes {
        set band [band_of $code]
        foreach corner [dict get $context corners] {
            set lo [dict get $figures $corner $code lo]
            set hi [dict get $figures $corner $code hi]
            set point [dict get $context $corner core]
            lappend lines [format "| %d | %s | %.1f | %.1f | %.3f / %.3f | %.2f / %.2f | %.3f | %.0f | %s |" $band $corner \
                [expr {[dict get $lo edge] / 1e6}] [expr {[dict get $hi edge] / 1e6}] \
                [dict get $lo swing] [dict get $hi swing] [dict get $lo loop] [dict get $hi loop] \
                [expr {[dict get $lo state idd] * 1e3}] [expr {[dict get $point headroom] * 1e3}] \
                [binding_here $plan $context $result $band $corner]]
        }
    }
    lappend lines ""

    # Nominal frequencies at tt, the figures the schematic check compares
    set tt [typical_corner $context]
    lappend lines "## Predicted frequencies at $tt" ""
    lappend lines "These are the frequencies without spread, at typical MIM, with no load at vtune_lo and 40 fF per output at vtune_hi. The drawn block is predicted with the cells' extracted parasitics, and the schematic without them, which is what the schematic check simulates." ""
    lappend lines "| band | code | f at vtune_lo (MHz) | f at vtune_hi (MHz) | swing lo/hi (V) | schematic f at vtune_lo (MHz) | schematic f at vtune_hi (MHz) | schematic swing lo/hi (V) |" "|---|---|---|---|---|---|---|---|"
    set bare [dict get $schematic_result figures]
    foreach code $codes {
        set lo [dict get $figures $tt $code lo]
        set hi [dict get $figures $tt $code hi]
        set bare_lo [dict get $bare $tt $code lo]
        set bare_hi [dict get $bare $tt $code hi]
        lappend lines [format "| %d | %s | %.1f | %.1f | %.3f / %.3f | %.1f | %.1f | %.3f / %.3f |" [band_of $code] $code \
            [expr {[dict get $lo freq] / 1e6}] [expr {[dict get $hi freq] / 1e6}] [dict get $lo swing] [dict get $hi swing] \
            [expr {[dict get $bare_lo freq] / 1e6}] [expr {[dict get $bare_hi freq] / 1e6}] [dict get $bare_lo swing] [dict get $bare_hi swing]]
    }
    lappend lines ""

    lappend lines {*}[steps_text $plan $context $design $result]
    lappend lines {*}[fixed_text $plan $context $design $result]
    lappend lines {*}[mim_corner_text $plan $context $result]

    # Capacitance and loss budgets
    lappend lines "## Band 4 capacitance at $tt, vtune_hi" ""
    set state [dict get $figures $tt 00 hi state]
    lappend lines "| part | C (fF) |" "|---|---|"
    lappend lines [format "| core with %.0f fF of wiring | %.1f |" [expr {[dict get $context core_wiring] * 1e15}] [expr {[dict get $state c_core] * 1e15}]]
    lappend lines [format "| spiral | %.1f |" [expr {[dict get $state c_spiral] * 1e15}]]
    lappend lines [format "| tank wiring | %.1f |" [expr {[dict get $plan tank_wiring] * 1e15}]]
    lappend lines [format "| varactor pair | %.1f |" [expr {[dict get $state c_varactor] * 1e15}]]
    lappend lines [format "| branches off, with the bank's tank bars | %.1f |" [expr {[dict get $state c_branches] * 1e15}]]
    lappend lines [format "| load, 40 fF per output | %.1f |" [expr {[dict get $plan load_max] / 2.0 * 1e15}]]
    lappend lines [format "| total | %.1f |" [expr {([dict get $state c] + [dict get $plan load_max] / 2.0) * 1e15}]]
    lappend lines ""
    set worst [dict get $result rows swing where]
    lassign $worst corner - band end
    set code [lindex $codes [expr {$band - 1}]]
    set end [string range $end 6 end]
    set entry [dict get $figures $corner $code $end]
    set state [dict get $entry state]
    set point [dict get $context $corner core]
    lappend lines "## Loss where the swing is least ($worst)" ""
    lappend lines "| part | G (mS) |" "|---|---|"
    lappend lines [format "| spiral | %.3f |" [expr {[dict get $state g_spiral] * 1e3}]]
    lappend lines [format "| always-on varactor | %.3f |" [expr {[dict get $state g_varactor] * 1e3}]]
    lappend lines [format "| branches, of which switches %.3f | %.3f |" [expr {[dict get $state g_switches] * 1e3}] [expr {[dict get $state g_branches] * 1e3}]]
    if {[dict exists $context describing]} {
        lappend lines [format "| core at the amplitude, which gives it back | %.3f |" [expr {[dict get $state g_core] * 1e3}]]
    } else {
        lappend lines [format "| pair output conductance | %.3f |" [expr {[dict get $point gds] * 1e3}]]
    }
    lappend lines [format "| Rp | %.1f ohm |" [dict get $entry rp]]
    lappend lines [format "| supply current of the core | %.3f mA |" [expr {[dict get $state idd] * 1e3}]]
    lappend lines ""
    if {[llength $excused]} {
        lappend lines "Rows that fail and stand open in signoff/pending: [join $excused {, }]." ""
    }
    if {[llength $failing]} {
        lappend lines "Rows that fail: [join $failing {, }]." ""
    }
    return [join $lines \n]
}

# Fixed capacitance of each band against what the varactor pair leaves
#
# For a band's upper edge, X is everything but the varactor pair with the
# load, and the bound is the capacitance of the edge less the pair at that
# corner. For the lower edge the bound is a least value. The worst corner
# is the one with the least margin.
proc ::decor::vco::fixed_text {plan context design result} {
    variable codes
    lassign [edge_terms $context] spread
    set margin [dict get $plan edge_margin]
    set load [expr {[dict get $plan load_max] / 2.0}]
    set l [dict get $context spiral l]
    set figures [dict get $result figures]
    set lines [list "## Fixed capacitance per band" ""]
    lappend lines "X is the tank's capacitance less the varactor pair at the edge's own tuning end: core, wiring, spiral, the load at vtune_hi, and the branches on and off. Each bound is what the edge's capacitance with the plan's spread leaves once the pair is taken out at the same corner. The upper edge needs X at most its bound and the lower edge at least its bound." ""
    lappend lines "| band | edge | worst corner | X (pF) | pair (pF) | bound (pF) | margin (fF) |" "|---|---|---|---|---|---|---|"
    foreach code $codes {
        set band [band_of $code]
        lassign [lindex [dict get $plan bands] [expr {$band - 1}]] f_low f_high
        foreach end {hi lo} {
            set least {}
            foreach corner [dict get $context corners] {
                set state [dict get $figures $corner $code $end state]
                set pair [dict get $state c_varactor]
                if {$end eq "hi"} {
                    set x [expr {[dict get $state c_fixed] + $load}]
                    set bound [expr {[capacitance $l [expr {$f_high + $margin}]] / (1.0 + $spread) - $pair}]
                    set spare [expr {$bound - $x}]
                } else {
                    set x [dict get $state c_fixed]
                    set bound [expr {[capacitance $l [expr {$f_low - $margin}]] / (1.0 - $spread) - $pair}]
                    set spare [expr {$x - $bound}]
                }
                if {$least eq "" || $spare < [lindex $least 0]} {
                    set least [list $spare $corner $x $pair $bound]
                }
            }
            lassign $least spare corner x pair bound
            lappend lines [format "| %d | %s | %s | %.4f | %.4f | %s %.4f | %+.1f |" $band [expr {$end eq "hi" ? "upper" : "lower"}] \
                $corner [expr {$x * 1e12}] [expr {$pair * 1e12}] [expr {$end eq "hi" ? "at most" : "at least"}] \
                [expr {$bound * 1e12}] [expr {$spare * 1e15}]]
        }
    }
    lappend lines ""

    # Band 4's X by part at its worst corner
    set worst {}
    foreach corner [dict get $context corners] {
        set state [dict get $figures $corner 00 hi state]
        set x [expr {[dict get $state c_fixed] + $load}]
        if {$worst eq "" || $x > [lindex $worst 0]} {
            set worst [list $x $corner $state]
        }
    }
    lassign $worst x corner state
    lappend lines "Band 4's X at vtune_hi is largest at $corner, with these parts." ""
    lappend lines "| part | C (fF) |" "|---|---|"
    lappend lines [format "| core with %.0f fF of wiring | %.1f |" [expr {[dict get $context core_wiring] * 1e15}] [expr {[dict get $state c_core] * 1e15}]]
    lappend lines [format "| spiral | %.1f |" [expr {[dict get $state c_spiral] * 1e15}]]
    lappend lines [format "| tank wiring | %.1f |" [expr {[dict get $plan tank_wiring] * 1e15}]]
    lappend lines [format "| branches off, with the bank's tank bars | %.1f |" [expr {[dict get $state c_off] * 1e15}]]
    lappend lines [format "| load, 40 fF per output | %.1f |" [expr {$load * 1e15}]]
    lappend lines [format "| X | %.1f |" [expr {$x * 1e15}]]
    lappend lines ""

    # The architecture's bound on band 4's X for this L, r and guard
    lassign [table_bound $plan $context $result] bound r slow fast
    lappend lines [format "With L = %.3f nH, a pair ratio r = %.3f at tt, the slowest corner's Cmax at %.3f and the fastest corner's Cmin at %.3f of tt's, and g = %g %%, three thermometer branches allow X of at most %.4f pF in band 4 (the bound of the table in the plan's Budget after the tank cells, at each band's amplitude). Band 4's largest X is %.4f pF, a margin of %+.1f fF." \
        [expr {$l * 1e9}] $r $slow $fast [expr {$spread * 100}] [expr {$bound * 1e12}] [expr {$x * 1e12}] [expr {($bound - $x) * 1e15}]] ""
    return $lines
}

# Bound on band 4's X with three thermometer branches
#
# Band 1 must span its window between the slowest Cmax and the fastest Cmin,
# so the pair's Cmin at tt is the band's step over (r k_slow - k_fast), and
# band 4's top leaves its capacitance less k_fast times that Cmin for X.
proc ::decor::vco::table_bound {plan context result} {
    set figures [dict get $result figures]
    set tt [typical_corner $context]
    set spread [dict get $plan spread]
    set margin [dict get $plan edge_margin]
    set l [dict get $context spiral l]
    set high_tt [dict get $figures $tt 00 hi state c_varactor]
    set low_tt [dict get $figures $tt 11 lo state c_varactor]
    set slow 1e9
    set fast 0.0
    foreach corner [dict get $context corners] {
        set slow [expr {min($slow, [dict get $figures $corner 11 lo state c_varactor] / $low_tt)}]
        set fast [expr {max($fast, [dict get $figures $corner 00 hi state c_varactor] / $high_tt)}]
    }
    set r [expr {$low_tt / $high_tt}]
    lassign [lindex [dict get $plan bands] 0] f1_low f1_high
    set f4_high [lindex [dict get $plan bands] 3 1]
    set step [expr {[capacitance $l [expr {$f1_low - $margin}]] * (1.0 + $spread)
        - [capacitance $l [expr {$f1_high + $margin}]] * (1.0 - $spread)}]
    set cmin [expr {$step / ($r * $slow - $fast)}]
    set bound [expr {[capacitance $l [expr {$f4_high + $margin}]] * (1.0 - $spread) - $fast * $cmin}]
    return [list $bound $r $slow $fast]
}

# Band edges at the MIM capacitance corners, a report that gates nothing
proc ::decor::vco::mim_corner_text {plan context result} {
    variable codes
    set margin [dict get $plan edge_margin]
    set figures [dict get $result figures]
    set lines [list "## Band edges at the MIM capacitance corners" ""]
    lappend lines "Each edge is taken with the plan's spread at cap low and at cap high, at the corner where it is worst. This table gates nothing, because the kit's MIM corners move every branch together and fixed band bits cannot hold them (design review, finding 28). The crossings study lists the edges that miss." ""
    lappend lines "| band | edge | limit (MHz) | cap low (MHz) | cap high (MHz) | worse margin (MHz) |" "|---|---|---|---|---|---|"
    foreach code $codes {
        set band [band_of $code]
        lassign [lindex [dict get $plan bands] [expr {$band - 1}]] f_low f_high
        foreach end {lo hi} {
            set worst(low) {}
            set worst(high) {}
            foreach corner [dict get $context corners] {
                dict for {mim_corner edge} [dict get $figures $corner $code $end cap_edges] {
                    if {$worst($mim_corner) eq ""
                        || ($end eq "lo" && $edge > $worst($mim_corner))
                        || ($end eq "hi" && $edge < $worst($mim_corner))} {
                        set worst($mim_corner) $edge
                    }
                }
            }
            if {$end eq "lo"} {
                set limit [expr {$f_low - $margin}]
                set spare [expr {$limit - max($worst(low), $worst(high))}]
            } else {
                set limit [expr {$f_high + $margin}]
                set spare [expr {min($worst(low), $worst(high)) - $limit}]
            }
            lappend lines [format "| %d | %s | %s %.1f | %.1f | %.1f | %+.1f |" $band [expr {$end eq "lo" ? "lower" : "upper"}] \
                [expr {$end eq "lo" ? "at most" : "at least"}] [expr {$limit / 1e6}] \
                [expr {$worst(low) / 1e6}] [expr {$worst(high) / 1e6}] [expr {$spare / 1e6}]]
        }
    }
    lappend lines ""
    return $lines
}

# Row with the least margin that this band and corner decide
proc ::decor::vco::binding_here {plan context result band corner} {
    variable codes
    set code [lindex $codes [expr {$band - 1}]]
    set figures [dict get $result figures]
    lassign [lindex [dict get $plan bands] [expr {$band - 1}]] f_low f_high
    set margin [dict get $plan edge_margin]
    set lo [dict get $figures $corner $code lo]
    set hi [dict get $figures $corner $code hi]
    set point [dict get $context $corner core]
    set candidates [list \
        b${band}_low_edge [expr {($f_low - $margin - [dict get $lo edge]) / ($f_low - $margin)}] \
        b${band}_high_edge [expr {([dict get $hi edge] - $f_high - $margin) / ($f_high + $margin)}] \
        swing [expr {(min([dict get $lo swing], [dict get $hi swing]) - [dict get $plan swing_min]) / [dict get $plan swing_min]}] \
        loop_gain [expr {(min([dict get $lo loop], [dict get $hi loop]) - [dict get $plan loop_gain_min]) / [dict get $plan loop_gain_min]}] \
        core_current [expr {([dict get $plan core_current_max] - [dict get $point idd]) / [dict get $plan core_current_max]}] \
        headroom [expr {[dict get $point headroom] / [dict get $plan vdd]}]]
    set name {}
    set least 1e9
    foreach {row value} $candidates {
        if {$value < $least} {
            set least $value
            set name $row
        }
    }
    return [format "%s %+.1f %%" $name [expr {$least * 100}]]
}

# Write sizes, budget, spiral model and schematics
proc ::decor::vco::write_outputs {out plan context design sizes report result schematic_result} {
    set lines [list "# DECOR wrote this file (decor size vco -plan [dict get $plan path]); do not edit" ""]
    dict for {key value} $sizes {
        lappend lines [list set $key $value]
    }
    set geometry [dict get $context spiral geometry]
    dict with geometry {}
    set model [::decor::spiral::compute -turns $turns -outer ${outer}u -width ${width}u -space ${space}u \
        -strap $strap -name lo4band_spiral_ladder]
    file mkdir $out
    ::decor::write_file [file join $out sizes.tcl] [join $lines \n]\n
    ::decor::write_file [file join $out budget.md] $report\n
    ::decor::write_file [file join $out lo4band_spiral_ladder.spice] [dict get $model netlist]
    ::decor::write_file [file join $out predicted.tcl] [predicted_text $plan $context $result $schematic_result]
    ::decor::xschem::write_cells $sizes [file join $out xschem]
}

# Corner tt at 27 C, or the first corner when the plan has none
proc ::decor::vco::typical_corner {context} {
    if {"tt" in [dict get $context corners]} {
        return tt
    }
    return [lindex [dict get $context corners] 0]
}

# Frequencies at the typical corner for the schematic check
proc ::decor::vco::predicted_text {plan context result schematic_result} {
    variable codes
    set corner [typical_corner $context]
    set figures [dict get $schematic_result figures]
    set entries {}
    foreach code $codes {
        lappend entries [list [band_of $code] $code \
            [format %.6g [dict get $figures $corner $code lo freq]] \
            [format %.6g [dict get $figures $corner $code hi freq]]]
    }
    set lines [list "# DECOR wrote this file (decor size vco -plan [dict get $plan path]); do not edit" ""]
    lappend lines [list set corner $corner]
    lappend lines [list set vtune_lo [dict get $plan vtune_lo]]
    lappend lines [list set vtune_hi [dict get $plan vtune_hi]]
    lappend lines [list set load [format %.6g [dict get $plan load_max]]]
    lappend lines [list set predicted $entries]

    # Swing and tank capacitance at the same points, for a start near the final amplitude
    set swings {}
    set capacitances {}
    foreach code $codes {
        set lo [dict get $figures $corner $code lo]
        set hi [dict get $figures $corner $code hi]
        lappend swings [list [band_of $code] $code [format %.4g [dict get $lo swing]] [format %.4g [dict get $hi swing]]]
        lappend capacitances [list [band_of $code] $code [format %.6g [dict get $lo state c]] \
            [format %.6g [expr {[dict get $hi state c] + [dict get $plan load_max] / 2.0}]]]
    }
    lappend lines [list set swing $swings]
    lappend lines [list set capacitance $capacitances]

    # Binding edges at the slow and fast corners
    # The lower edge with the least margin at ss_cold and the upper edge with
    # the least at ff_hot on the drawn block, predicted for the schematic, so
    # the check runs where the edges bind.
    set binding {}
    set margin [dict get $plan edge_margin]
    foreach {corner end} {ss_cold lo ff_hot hi} {
        if {$corner ni [dict get $context corners]} {
            continue
        }
        set chosen {}
        foreach code $codes {
            set band [band_of $code]
            lassign [lindex [dict get $plan bands] [expr {$band - 1}]] f_low f_high
            set drawn [dict get $result figures $corner $code $end]
            if {$end eq "lo"} {
                set slack [expr {($f_low - $margin - [dict get $drawn edge]) / $f_low}]
            } else {
                set slack [expr {([dict get $drawn edge] - $f_high - $margin) / $f_high}]
            }
            if {$chosen eq "" || $slack < [lindex $chosen 0]} {
                set chosen [list $slack $band $code [dict get $figures $corner $code $end]]
            }
        }
        lassign $chosen - band code entry
        set c [dict get $entry state c]
        if {$end eq "hi"} {
            set c [expr {$c + [dict get $plan load_max] / 2.0}]
        }
        lappend binding [list $corner $band $code $end [format %.6g [dict get $entry freq]] \
            [format %.4g [dict get $entry swing]] [format %.6g $c]]
    }
    lappend lines [list set binding $binding]

    # Off bank across the tank at band 4's top, per corner, with the drawn bank's parasitics
    set figures [dict get $result figures]
    set off {}
    foreach name [dict get $context corners] {
        lappend off $name [format %.6g [dict get $figures $name 00 hi state c_off]]
    }
    lappend lines [list set off_bank $off]
    return [join $lines \n]\n
}

# Tail step, current, swing and loop gain of each band
proc ::decor::vco::steps_text {plan context design result} {
    variable codes
    set figures [dict get $result figures]
    set tt [typical_corner $context]
    set lines [list "## Tail steps" ""]
    lappend lines "Each band runs on the least tail, in steps of eight fingers, whose worst swing over the corners stays 10 % above the swing row and whose loop gain holds its row. No band runs on less tail than the band above it, since the thermometer lines add segments from band 4 up." ""
    lappend lines "| band | code | tail fingers | core current at $tt (mA) | swing at $tt lo/hi (V) | least swing (V) | where | least loop gain |"
    lappend lines "|---|---|---|---|---|---|---|---|"
    foreach code $codes {
        set least_swing 1e9
        set least_loop 1e9
        set where ""
        foreach corner [dict get $context corners] {
            foreach end {lo hi} {
                set entry [dict get $figures $corner $code $end]
                if {[dict get $entry swing] < $least_swing} {
                    set least_swing [dict get $entry swing]
                    set where "$corner vtune_$end"
                }
                set least_loop [expr {min($least_loop, [dict get $entry loop])}]
            }
        }
        set lo [dict get $figures $tt $code lo]
        set hi [dict get $figures $tt $code hi]
        lappend lines [format "| %d | %s | %d | %.3f | %.3f / %.3f | %.3f | %s | %.2f |" [band_of $code] $code \
            [dict get $lo tail] [expr {[dict get $lo state idd] * 1e3}] [dict get $lo swing] [dict get $hi swing] \
            $least_swing $where $least_loop]
    }
    lappend lines ""
    return $lines
}
