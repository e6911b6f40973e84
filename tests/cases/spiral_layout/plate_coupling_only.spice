* spiral extraction with the p to n coupling and no capacitor to the substrate
.subckt lo4band_spiral p n
R0 n p sky130_fd_pr__res_generic_m5 w=12 l=12
Cw1 n p 85e-15
.ends lo4band_spiral
