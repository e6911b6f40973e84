* bank_off case: the extracted form, with a1n left unlabelled so that Magic names it a_3120_n210#

.subckt lo4band_bank outp outn vtune vbias b0 b1 vdd
+ vss
X0 a0p b0 a0n vss sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.58 as=0.725 ps=5.58 w=5 l=0.15
X1 a0n b0 a0p vss sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.58 as=0.725 ps=5.58 w=5 l=0.15
X2 a1p b1 a_3120_n210# vss sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.58 as=0.725 ps=5.58 w=5 l=0.15
X3 a_3120_n210# b1 a1p vss sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.58 as=0.725 ps=5.58 w=5 l=0.15
X4 outp a0p sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X5 outn a0n sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X6 outp a1p sky130_fd_pr__cap_mim_m3_1 l=11.82 w=11.82
X7 outn a_3120_n210# sky130_fd_pr__cap_mim_m3_1 l=11.82 w=11.82
X8 nb0 a0p vss sky130_fd_pr__res_xhigh_po w=0.35 l=13.58
X9 nb0 a0n vss sky130_fd_pr__res_xhigh_po w=0.35 l=13.58
X10 nb1 a1p vss sky130_fd_pr__res_xhigh_po w=0.35 l=13.58
X11 nb1 a_3120_n210# vss sky130_fd_pr__res_xhigh_po w=0.35 l=13.58
C0 a0p vss 1.52f
C1 a_3120_n210# vss 1.48f
C2 outp outn 0.31f
.ends
.end
