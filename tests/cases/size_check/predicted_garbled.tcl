# Predictions with a line that does not end

set corner tt
set vtune_lo 0.4
set vtune_hi 1.4
set load 40e-15
set predicted {{1 11 1561e6 1676e6} {2 10 1762e6 1919e6}
