# Predictions with capacitances given in pF

set corner tt
set vtune_lo 0.4
set vtune_hi 1.4
set load 40e-15
set predicted {{1 11 1561e6 1676e6} {2 10 1762e6 1919e6} {3 01 1913e6 2108e6} {4 00 2107e6 2355e6}}
set swing {{1 11 1.22 1.33} {2 10 1.30 1.44} {3 01 1.34 1.50} {4 00 1.38 1.56}}
set capacitance {{1 11 2.563 2.223} {2 10 2.011e-12 1.696e-12} {3 01 1.706e-12 1.405e-12} {4 00 1.407e-12 1.126e-12}}
set binding {{ss_cold 1 11 lo 1589e6 1.41 2.473e-12} {ff_hot 4 00 hi 2352e6 1.37 1.129e-12}}
