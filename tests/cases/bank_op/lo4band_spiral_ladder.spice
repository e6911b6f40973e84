* bank_op case: a stand-in for DECOR's spiral ladder, one inductor with its DC resistance
.subckt lo4band_spiral_ladder p n temp=27 freq=2e+09
L1 p mid 4n
R1 mid n 1.5
.ends
