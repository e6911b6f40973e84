# lo4band sizes for the oscillation check's tests
# Set lines only, in um. They are the sizes that decor size vco gave
# lo4band with three thermometer MIM branches and the always-on varactor pair,
# rounded, so that every band oscillates. They are not kept in step with the
# plan, and the check's tests do not depend on them meeting it. The tail
# takes no step with the thermometer lines, so every band runs on all of it.
# The ladder is included from beside the netlist as decor size vco writes it,
# and make_inputs.tcl writes it for the spiral given here.

# Core
set core_nmos_fingers 28
set core_nmos_finger_w 5.0
set core_nmos_l 0.15
set core_pmos_fingers 28
set core_pmos_finger_w 5.0
set core_pmos_l 0.35
set core_tail_fingers 152
set core_ref_fingers 4
set core_tail_step1 0
set core_tail_step2 0
set core_tail_step3 0
set core_mirror_finger_w 20.0
set core_mirror_l 0.5

# Spiral, met4 strapped
set spiral_turns 4
set spiral_outer 240
set spiral_width 15
set spiral_space 2
set spiral_strap 1
set spiral_marker_w 15
set spiral_marker_l 15
set spiral_model lo4band_spiral_ladder.spice

# Always-on varactor pair, coupled by MIMs and biased through the gate resistors
set varactor_units 10
set varactor_vm 20
set varactor_w 4.9
set varactor_l 0.18
set varactor_coupling_ratio 15
set varactor_cap_units 5
set varactor_cap_w 29.1
set varactor_cap_l 29.1
set gate_resistor_units 4
set gate_resistor_w 0.35
set gate_resistor_l 33.9

# Branches t1 to t3
set bank1_mim_units 1
set bank1_mim_w 18.2
set bank1_mim_l 18.2
set bank1_switch_fingers 24
set bank1_switch_finger_w 5.0
set bank1_switch_l 0.15
set bank2_mim_units 1
set bank2_mim_w 18.4
set bank2_mim_l 18.4
set bank2_switch_fingers 24
set bank2_switch_finger_w 5.0
set bank2_switch_l 0.15
set bank3_mim_units 1
set bank3_mim_w 24.6
set bank3_mim_l 24.6
set bank3_switch_fingers 24
set bank3_switch_finger_w 5.0
set bank3_switch_l 0.15

# Switch-node resistors, decoder and drivers
set bias_resistor_w 0.35
set bias_resistor_l 13.6
set logic_nmos_w 1.0
set logic_pmos_w 2.0
set line_nmos_w 2.0
set line_pmos_w 4.0
set driver_nmos_w 1.0
set driver_pmos_w 2.0
set logic_l 0.15

# Bias divider and its decoupling
set divider_resistor_w 0.35
set divider_resistor_l 5.45
set divider_top_units 4
set divider_bottom_units 5
set decap_units 2
set decap_w 22.2
set decap_l 22.2
