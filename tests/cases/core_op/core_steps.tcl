# core_op test case: a core with three tail steps
# Set lines in um, merged over the small sizes of the xschem writer's tests.
# The tail is 96 fingers in every band and 152 in band 1, with steps of 16, 16 and 24.

set core_nmos_fingers 28
set core_nmos_finger_w 5.0
set core_nmos_l 0.15
set core_pmos_fingers 28
set core_pmos_finger_w 5.0
set core_pmos_l 0.35
set core_tail_fingers 96
set core_ref_fingers 4
set core_mirror_finger_w 20.0
set core_mirror_l 0.5
set core_tail_step1 16
set core_tail_step2 16
set core_tail_step3 24
