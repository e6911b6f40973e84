* bank_off case: the extracted form with a3n left unlabelled, so that Magic names it by position
.subckt lo4band_bank outp outn vbias b0 b1 vdd
+ vss t1 t2 t3
X0 a1p t1 a1n vss sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.58 as=0.725 ps=5.58 w=5 l=0.15
X1 a1n t1 a1p vss sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.58 as=0.725 ps=5.58 w=5 l=0.15
X2 a2p t2 a2n vss sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.58 as=0.725 ps=5.58 w=5 l=0.15
X3 a2n t2 a2p vss sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.58 as=0.725 ps=5.58 w=5 l=0.15
X4 a3p t3 net_3120_n210 vss sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.58 as=0.725 ps=5.58 w=5 l=0.15
X5 net_3120_n210 t3 a3p vss sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.58 as=0.725 ps=5.58 w=5 l=0.15
X6 outp a1p sky130_fd_pr__cap_mim_m3_1 l=18.24 w=18.24
X7 outn a1n sky130_fd_pr__cap_mim_m3_1 l=18.24 w=18.24
X8 outp a2p sky130_fd_pr__cap_mim_m3_1 l=18.44 w=18.44
X9 outn a2n sky130_fd_pr__cap_mim_m3_1 l=18.44 w=18.44
X10 outp a3p sky130_fd_pr__cap_mim_m3_1 l=24.62 w=24.62
X11 outn net_3120_n210 sky130_fd_pr__cap_mim_m3_1 l=24.62 w=24.62
X12 nb1 a1p vss sky130_fd_pr__res_xhigh_po_0p35 l=13.58
X13 nb1 a1n vss sky130_fd_pr__res_xhigh_po_0p35 l=13.58
X14 nb3 a3p vss sky130_fd_pr__res_xhigh_po_0p35 l=13.58
X15 nb3 net_3120_n210 vss sky130_fd_pr__res_xhigh_po_0p35 l=13.58
Cw0 a1p vss 6.52e-15
Cw1 net_3120_n210 vss 1.148e-14
Cw2 outn outp 3.1e-16
.ends lo4band_bank
.end
