# The same binding point twice

set corner tt
set vtune_lo 0.4
set vtune_hi 1.4
set load 40e-15
set predicted {{1 11 1561e6 1676e6} {2 10 1762e6 1919e6} {3 01 1913e6 2108e6} {4 00 2107e6 2355e6}}
set swing {{1 11 1.22 1.33} {2 10 1.30 1.44} {3 01 1.34 1.50} {4 00 1.38 1.56}}
set capacitance {{1 11 2.563e-12 2.223e-12} {2 10 2.011e-12 1.696e-12} {3 01 1.706e-12 1.405e-12} {4 00 1.407e-12 1.126e-12}}
set binding {{ss_cold 1 11 lo 1589e6 1.41 2.473e-12} {ss_cold 1 11 lo 1589e6 1.41 2.473e-12}}
set off_bank {tt 1.24e-13 tt_cold 1.23e-13 tt_hot 1.25e-13 ss_cold 1.33e-13 ss_hot 1.35e-13 ff_cold 1.13e-13 ff_hot 1.15e-13}
