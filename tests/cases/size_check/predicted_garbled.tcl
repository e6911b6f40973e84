# Predictions with a line that does not end

set corner tt
set vtune_lo 0.4
set vtune_hi 1.4
set load 40e-15
set predicted {{1 11 1561e6 1676e6} {2 10 1762e6 1919e6}
set binding {{ss_cold 1 11 lo 1589e6 1.41 2.473e-12} {ff_hot 4 00 hi 2352e6 1.37 1.129e-12}}
