# lo4band sizes for the oscillation check's tests
# Set lines only, in um. These are the xschem writer's small test sizes with
# three changes. The core is the first cut's, because the small core
# oscillates in band 4 alone. The ladder is included from beside the netlist
# as decor size vco writes it. Each varactor is one 20 um unit (vm 1), because
# the kit's cap_var_lvt symbol writes both VM= and m= in simulation form and
# the model scales by vm as well, so 4 units of 5 um simulate as 16.
# These sizes are not a design for the plan's bands.
# Branch 0 has no varactor path and branch 1 has one, and the divider of 4
# over 5 equal units puts vbias at 1.0 V from 1.8 V.

# Core
set core_nmos_fingers 32
set core_nmos_finger_w 5.0
set core_nmos_l 0.15
set core_pmos_fingers 32
set core_pmos_finger_w 5.0
set core_pmos_l 0.35
set core_tail_fingers 152
set core_ref_fingers 4
set core_mirror_finger_w 20.0
set core_mirror_l 0.5

# Spiral
set spiral_turns 4
set spiral_outer 260
set spiral_width 15
set spiral_space 2
set spiral_model lo4band_spiral_ladder.spice
set spiral_marker_w 15
set spiral_marker_l 1

# Always-on varactor pair
set varactor_cap_units 2
set varactor_cap_w 20
set varactor_cap_l 20
set varactor_units 3
set varactor_vm 1
set varactor_w 20
set varactor_l 0.18
set bias_resistor_w 0.35
set bias_resistor_l 50

# Branch 0, capacitors only
set bank0_mim_units 2
set bank0_mim_w 25
set bank0_mim_l 25
set bank0_var_units 0
set bank0_switch_fingers 8
set bank0_switch_finger_w 5
set bank0_switch_l 0.15

# Branch 1, with a varactor path
set bank1_mim_units 3
set bank1_mim_w 20
set bank1_mim_l 20
set bank1_var_units 2
set bank1_gate_cap_units 1
set bank1_gate_cap_w 25
set bank1_gate_cap_l 25
set bank1_var_vm 1
set bank1_var_w 20
set bank1_var_l 0.18
set bank1_well_cap_units 2
set bank1_well_cap_w 15
set bank1_well_cap_l 15
set bank1_switch_fingers 4
set bank1_switch_finger_w 5
set bank1_switch_l 0.15

# Switch-node drivers
set driver_pmos_w 1
set driver_nmos_w 0.5
set driver_l 0.15

# Bias divider and its decoupling
set divider_top_units 4
set divider_bottom_units 5
set divider_resistor_w 0.35
set divider_resistor_l 20
set decap_units 2
set decap_w 30
set decap_l 30
