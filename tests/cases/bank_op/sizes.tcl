# bank_op case: the divider lines of the sizes, 4 units over 5
set divider_top_units 4
set divider_bottom_units 5
set divider_resistor_w 0.35
set divider_resistor_l 5.45
