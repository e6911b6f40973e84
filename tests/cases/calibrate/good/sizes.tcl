# Sizes of the small case of tests/calibrate.test
set varactor_units 2
set varactor_vm 2
set varactor_w 4.81
set varactor_l 0.18
set varactor_cap_units 2
set varactor_cap_w 10
set varactor_cap_l 10
set bank1_mim_units 1
set bank1_mim_w 10
set bank1_mim_l 10
set bank1_switch_fingers 2
set bank2_mim_units 1
set bank2_mim_w 20
set bank2_mim_l 20
set bank2_switch_fingers 4
