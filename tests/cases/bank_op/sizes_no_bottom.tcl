# bank_op case: sizes without the divider's bottom units
set divider_top_units 4
set divider_resistor_w 0.35
set divider_resistor_l 5.45
