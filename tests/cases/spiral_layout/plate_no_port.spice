* spiral extraction whose subcircuit lacks the port n
.subckt lo4band_spiral p m
R0 m p sky130_fd_pr__res_generic_m5 w=12 l=12
Cw2 m untied_substrate 1.9e-13
Cw5 p untied_substrate 2.2e-13
.ends lo4band_spiral
