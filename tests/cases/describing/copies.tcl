# Copies that the describing-function tests and their canned logs share

# A 100 fF capacitor at 1.65 GHz and a 1 kohm resistor at 2.45 GHz, 0.3 V
proc linear_copies {} {
    return [list \
        [::decor::describing::drive_copy 0 "capacitor at 1.65 GHz" 0.3 1.65e9 {{c@ t@ 0 100f}}] \
        [::decor::describing::drive_copy 1 "resistor at 2.45 GHz" 0.3 2.45e9 {{r@ t@ 0 1k}}]]
}

# Present core sizes
proc core_options {tails amplitudes frequencies} {
    return [dict create nmos_fingers 28 nmos_finger_w 5 nmos_l 0.15 pmos_fingers 28 pmos_finger_w 5 pmos_l 0.35 \
        tail_fingers_list $tails ref_fingers 4 mirror_finger_w 20 mirror_l 0.5 ibias 100e-6 vdd 1.8 \
        amplitudes $amplitudes frequencies $frequencies]
}

# One varactor finger of the present sizes, with a coupling of about 18 Cmin
proc varactor_options {vtunes amplitudes frequencies} {
    return [dict create finger_w 5 finger_l 0.18 coupling 52e-15 gate_extra 1.5e-15 gate_resistor 1.71e8 \
        bias 1.0 vtunes $vtunes amplitudes $amplitudes frequencies $frequencies]
}
