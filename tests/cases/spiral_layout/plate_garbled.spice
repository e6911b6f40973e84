* spiral extraction with a capacitor value that is not a number
.subckt lo4band_spiral p n
R0 n p sky130_fd_pr__res_generic_m5 w=12 l=12
Cw1 n p 85e-15
Cw2 n untied_substrate 1.9e-13
Cw5 p untied_substrate 2.2e-1x3
.ends lo4band_spiral
