# bank_op case: a divider with a fractional unit count
set divider_top_units 4
set divider_bottom_units 5.5
