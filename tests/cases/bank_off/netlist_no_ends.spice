** bank_off case: a bank without .ends
.subckt lo4band_bank outp outn vbias b0 b1 vdd vss t1 t2 t3
*.PININFO outp:B outn:B vbias:I b0:I b1:I vdd:B vss:B t1:O t2:O t3:O
XCM1_1P outp a1p sky130_fd_pr__cap_mim_m3_1 W=18.24 L=18.24 MF=1 m=1
XCM1_1N outn a1n sky130_fd_pr__cap_mim_m3_1 W=18.24 L=18.24 MF=1 m=1
XMS1 a1p t1 a1n vss sky130_fd_pr__nfet_01v8 L=0.15 W=120 nf=24 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'  ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XRS1P nb1 a1p vss sky130_fd_pr__res_xhigh_po W=0.35 L=13.58 mult=1 m=1
XRS1N nb1 a1n vss sky130_fd_pr__res_xhigh_po W=0.35 L=13.58 mult=1 m=1
XCM2_1P outp a2p sky130_fd_pr__cap_mim_m3_1 W=18.44 L=18.44 MF=1 m=1
XCM2_1N outn a2n sky130_fd_pr__cap_mim_m3_1 W=18.44 L=18.44 MF=1 m=1
XMS2 a2p t2 a2n vss sky130_fd_pr__nfet_01v8 L=0.15 W=120 nf=24 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'  ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XRS2P nb2 a2p vss sky130_fd_pr__res_xhigh_po W=0.35 L=13.58 mult=1 m=1
XRS2N nb2 a2n vss sky130_fd_pr__res_xhigh_po W=0.35 L=13.58 mult=1 m=1
XCM3_1P outp a3p sky130_fd_pr__cap_mim_m3_1 W=24.62 L=24.62 MF=1 m=1
XCM3_1N outn a3n sky130_fd_pr__cap_mim_m3_1 W=24.62 L=24.62 MF=1 m=1
XMS3 a3p t3 a3n vss sky130_fd_pr__nfet_01v8 L=0.15 W=120 nf=24 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'  ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XRS3P nb3 a3p vss sky130_fd_pr__res_xhigh_po W=0.35 L=13.58 mult=1 m=1
XRS3N nb3 a3n vss sky130_fd_pr__res_xhigh_po W=0.35 L=13.58 mult=1 m=1
