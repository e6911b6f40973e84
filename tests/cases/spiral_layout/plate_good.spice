* spiral extraction with a marker node, a p to n coupling and a continued line
.subckt lo4band_spiral p n
R0 n p sky130_fd_pr__res_generic_m5 w=12 l=12
Cw0 n net_8_n57_m5 1.0e-15
Cw1 n p 85e-15
Cw2 n untied_substrate
+ 190f
Cw3 net_8_n57_m5 p 1.0e-15
Cw4 net_8_n57_m5 untied_substrate 1.0e-15
Cw5 untied_substrate p 0.22p
Rfloat0 net_8_n57_m5 0 1e15
Rfloat1 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends lo4band_spiral
