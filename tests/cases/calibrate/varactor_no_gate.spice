* lo4band_varactor of the good case whose outp-side varactors sit on net_6_1, away from the MIMs
* The gate nodes carry Magic's kind of names, net_5_1 on the outp side and
* net_9_2 on the outn side, so the fit must find them by their devices.
.subckt lo4band_varactor outp outn vtune vbias vss
X0 outp net_5_1 sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X1 outp net_5_1 sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X2 outn net_9_2 sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X3 outn net_9_2 sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X4 net_6_1 vtune vss sky130_fd_pr__cap_var_lvt w=4.81 l=0.18
X5 net_6_1 vtune vss sky130_fd_pr__cap_var_lvt w=4.81 l=0.18
X6 net_6_1 vtune vss sky130_fd_pr__cap_var_lvt w=4.81 l=0.18
X7 net_6_1 vtune vss sky130_fd_pr__cap_var_lvt w=4.81 l=0.18
X8 net_9_2 vtune vss sky130_fd_pr__cap_var_lvt w=4.81 l=0.18
X9 net_9_2 vtune vss sky130_fd_pr__cap_var_lvt w=4.81 l=0.18
X10 net_9_2 vtune vss sky130_fd_pr__cap_var_lvt w=4.81 l=0.18
X11 net_9_2 vtune vss sky130_fd_pr__cap_var_lvt w=4.81 l=0.18
X12 net_5_1 vbias vss sky130_fd_pr__res_xhigh_po_0p35 l=33.91
X13 net_9_2 vbias vss sky130_fd_pr__res_xhigh_po_0p35 l=33.91
Cw0 net_5_1 vtune 4e-15
Cw1 net_9_2 vtune 4e-15
Cw2 net_5_1 vss 3e-15
Cw3 net_9_2 vss 3e-15
Cw4 net_5_1 vbias 5e-16
Cw5 net_9_2 vbias 5e-16
Cw6 net_5_1 net_9_2 2.5e-16
Cw7 net_5_1 outp 4e-14
Cw8 net_9_2 outn 4e-14
Cw9 outp vss 6e-15
Cw10 outn vss 6e-15
Cw11 outn outp 1e-15
Cw12 outp vtune 5e-16
Cw13 outn vtune 5e-16
Cw14 vbias vss 2e-14
.ends lo4band_varactor
