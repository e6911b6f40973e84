# Predictions that name band 3 twice and band 4 never

set corner tt
set vtune_lo 0.4
set vtune_hi 1.4
set load 40e-15
set predicted {{1 11 1382e6 1387e6} {2 10 1905e6 1911e6} {3 01 1742e6 1740e6} {3 01 2506e6 2471e6}}
