# Small lo4band sizes for the xschem writer's tests
# Set lines only, in um. The three branches differ in units and switch size.
# The divider of 4 over 5 equal units puts vbias at 1.0 V from 1.8 V.

# Core
set core_nmos_fingers 4
set core_nmos_finger_w 5.0
set core_nmos_l 0.15
set core_pmos_fingers 6
set core_pmos_finger_w 5.0
set core_pmos_l 0.35
set core_tail_fingers 8
set core_ref_fingers 2
set core_mirror_finger_w 10.0
set core_mirror_l 0.5

# Spiral
set spiral_turns 4
set spiral_outer 260
set spiral_width 15
set spiral_space 2
set spiral_model spiral/lo4band_spiral_ladder.spice
set spiral_marker_w 15
set spiral_marker_l 1

# Always-on varactor pair
set varactor_cap_units 2
set varactor_cap_w 20
set varactor_cap_l 20
set varactor_units 3
set varactor_vm 4
set varactor_w 5
set varactor_l 0.18
set gate_resistor_units 3
set gate_resistor_w 0.35
set gate_resistor_l 40

# Branches t1 to t3
set bank1_mim_units 1
set bank1_mim_w 25
set bank1_mim_l 25
set bank1_switch_fingers 8
set bank1_switch_finger_w 5
set bank1_switch_l 0.15
set bank2_mim_units 2
set bank2_mim_w 20
set bank2_mim_l 20
set bank2_switch_fingers 4
set bank2_switch_finger_w 5
set bank2_switch_l 0.15
set bank3_mim_units 3
set bank3_mim_w 15
set bank3_mim_l 15
set bank3_switch_fingers 6
set bank3_switch_finger_w 5
set bank3_switch_l 0.15

# Switch-node resistors, decoder and drivers
set bias_resistor_w 0.35
set bias_resistor_l 50
set logic_nmos_w 0.5
set logic_pmos_w 1
set line_nmos_w 1
set line_pmos_w 2
set driver_nmos_w 0.5
set driver_pmos_w 1
set logic_l 0.15

# Bias divider and its decoupling
set divider_top_units 4
set divider_bottom_units 5
set divider_resistor_w 0.35
set divider_resistor_l 20
set decap_units 2
set decap_w 30
set decap_l 30
