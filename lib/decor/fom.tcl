# DECOR oscillator figure of merit

namespace eval ::decor::fom {}

# Figure of merit in the reference paper's form
#
# FOM = L(offset) - 20 log(f0 / offset) + 10 log(P / 1 mW), negative for any
# real oscillator (-186 dB in the paper's Table II). The positive form is its
# negative. pn in dBc/Hz, frequencies in Hz, power in W.
proc ::decor::fom::paper {pn f0 offset power} {
    return [expr {$pn - 20.0 * log10($f0 / $offset) + 10.0 * log10($power / 1e-3)}]
}

# Supply power that a figure of merit implies
#
# Takes the paper's negative form. Returns the power in W.
proc ::decor::fom::implied_power {pn f0 offset fom} {
    set dbm [expr {$fom - $pn + 20.0 * log10($f0 / $offset)}]
    return [expr {1e-3 * pow(10.0, $dbm / 10.0)}]
}

# Check the common inputs
proc ::decor::fom::check {pn f0 offset} {
    if {$pn >= 0} {
        ::decor::fail "fom: -pn $pn dBc/Hz is not below the carrier; give phase noise as a negative dBc/Hz"
    }
    if {$f0 <= 0 || $offset <= 0} {
        ::decor::fail "fom: -f0 and -offset must be positive frequencies"
    }
    if {$offset >= $f0} {
        ::decor::fail "fom: -offset [::decor::units::format $offset Hz] is not below -f0 [::decor::units::format $f0 Hz]"
    }
}

# Figure of merit from a measured supply power
proc ::decor::fom::from_power {pn f0 offset power} {
    check $pn $f0 $offset
    if {$power <= 0} {
        ::decor::fail "fom: -power must be a positive power in W"
    }
    set fom [paper $pn $f0 $offset $power]
    return [dict create pn $pn f0 $f0 offset $offset power $power \
        power_dbm [expr {10.0 * log10($power / 1e-3)}] fom $fom fom_positive [expr {-$fom}]]
}

# Supply power from a published figure of merit
#
# A figure of merit is always far from zero, so its sign tells the form. A
# negative one is the paper's, and a positive one is the form that the
# benches print.
proc ::decor::fom::from_fom {pn f0 offset fom} {
    check $pn $f0 $offset
    if {$fom == 0} {
        ::decor::fail "fom: -fom 0 is neither form of a figure of merit"
    }
    if {$fom < 0} {
        set form paper
        set paper_fom $fom
    } else {
        set form positive
        set paper_fom [expr {-$fom}]
    }
    set power [implied_power $pn $f0 $offset $paper_fom]
    return [dict create pn $pn f0 $f0 offset $offset form $form \
        fom $paper_fom fom_positive [expr {-$paper_fom}] \
        power $power power_dbm [expr {10.0 * log10($power / 1e-3)}]]
}

# decor fom
proc ::decor::fom::command {args} {
    set values [::decor::options fom {pn {} f0 {} offset {} power {{}} fom {{}}} $args]
    set pn [::decor::units::parse [dict get $values pn] "fom: -pn"]
    set f0 [::decor::units::parse [dict get $values f0] "fom: -f0"]
    set offset [::decor::units::parse [dict get $values offset] "fom: -offset"]
    set has_power [expr {[dict get $values power] ne ""}]
    set has_fom [expr {[dict get $values fom] ne ""}]
    if {$has_power == $has_fom} {
        ::decor::fail "fom: give one of -power W and -fom DB"
    }
    if {$has_power} {
        set result [from_power $pn $f0 $offset [::decor::units::parse [dict get $values power] "fom: -power"]]
        puts [format "decor fom: %.2f dBc/Hz at %s from %s with %s (%.2f dBm)" $pn \
            [::decor::units::format $offset Hz] [::decor::units::format $f0 Hz] \
            [::decor::units::format [dict get $result power] W] [dict get $result power_dbm]]
    } else {
        set result [from_fom $pn $f0 $offset [::decor::units::parse [dict get $values fom] "fom: -fom"]]
        puts [format "decor fom: %.2f dBc/Hz at %s from %s with a FOM of %.2f dB, read in the %s form" $pn \
            [::decor::units::format $offset Hz] [::decor::units::format $f0 Hz] \
            [dict get $values fom] [dict get $result form]]
        puts [format "implied supply power %s (%.3f dBm)" \
            [::decor::units::format [dict get $result power] W] [dict get $result power_dbm]]
    }
    puts [format "FOM %.3f dB in the paper's form, %.3f dB in the positive form" \
        [dict get $result fom] [dict get $result fom_positive]]
    return $result
}
