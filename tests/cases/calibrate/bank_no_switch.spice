* lo4band_bank of the good case without the switch of its second branch
* Two branches, a 10 um MIM a side with a 2-finger switch on line t1 and a
* 20 um MIM a side with a 4-finger switch on line t2, and a dummy MIM.
.subckt lo4band_bank outp outn vbias b0 b1 vdd vss
X0 outp net_20_7 sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X1 outn net_21_7 sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X2 outp net_40_3 sky130_fd_pr__cap_mim_m3_1 l=20 w=20
X3 outn net_41_3 sky130_fd_pr__cap_mim_m3_1 l=20 w=20
X4 vss vss sky130_fd_pr__cap_mim_m3_1 l=20 w=20
X5 net_20_7 t1 net_21_7 vss sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.15
X6 net_21_7 t1 net_20_7 vss sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.15
X11 nb1 net_20_7 vss sky130_fd_pr__res_xhigh_po_0p35 l=13.58
X12 nb1 net_21_7 vss sky130_fd_pr__res_xhigh_po_0p35 l=13.58
X13 nb2 net_40_3 vss sky130_fd_pr__res_xhigh_po_0p35 l=13.58
X14 nb2 net_41_3 vss sky130_fd_pr__res_xhigh_po_0p35 l=13.58
X15 t1 b0 vss vss sky130_fd_pr__nfet_01v8 ad=0.62 pd=3.24 as=0.62 ps=3.24 w=1 l=0.15
X16 t2 b1 vdd vdd sky130_fd_pr__pfet_01v8 ad=1.24 pd=5.24 as=1.24 ps=5.24 w=2 l=0.15
Cw0 net_20_7 net_21_7 1.4e-15
Cw1 net_40_3 net_41_3 2.8e-15
Cw2 net_20_7 t1 4e-16
Cw3 net_21_7 t1 4e-16
Cw4 net_40_3 t2 8e-16
Cw5 net_41_3 t2 8e-16
Cw6 net_20_7 outp 9e-15
Cw7 net_21_7 outn 9e-15
Cw8 net_40_3 outp 3.6e-14
Cw9 net_41_3 outn 3.6e-14
Cw10 net_20_7 vss 5e-15
Cw11 net_21_7 vss 5e-15
Cw12 net_40_3 vss 1e-14
Cw13 net_41_3 vss 1e-14
Cw14 net_41_3 outp 1e-16
Cw15 net_20_7 net_40_3 3e-16
Cw16 outp vss 4e-15
Cw17 outn vss 4e-15
Cw18 outp t1 1e-16
Cw19 t1 t2 5e-15
.ends lo4band_bank
