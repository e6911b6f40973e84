* spiral extraction holding a device that is neither a capacitor nor a resistor
.subckt lo4band_spiral p n
R0 n p sky130_fd_pr__res_generic_m5 w=12 l=12
Cw2 n untied_substrate 1.9e-13
Cw5 p untied_substrate 2.2e-13
D0 untied_substrate p sky130_fd_pr__diode_pw2nd_05v5 area=1
.ends lo4band_spiral
