** bank_off case: the bank defined twice
.subckt lo4band_bank outp outn vtune vbias b0 b1 vdd vss
*.PININFO outp:B outn:B vtune:I vbias:I b0:I b1:I vdd:B vss:B
XCM0_1P outp a0p sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XCM0_1N outn a0n sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XMS0 a0p b0 a0n vss sky130_fd_pr__nfet_01v8 L=0.15 W=160 nf=32 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XRS0P nb0 a0p vss sky130_fd_pr__res_xhigh_po W=0.35 L=13.58 mult=1 m=1
XRS0N nb0 a0n vss sky130_fd_pr__res_xhigh_po W=0.35 L=13.58 mult=1 m=1
XCM1_1P outp a1p sky130_fd_pr__cap_mim_m3_1 W=11.82 L=11.82 MF=1 m=1
XCM1_1N outn a1n sky130_fd_pr__cap_mim_m3_1 W=11.82 L=11.82 MF=1 m=1
XMS1 a1p b1 a1n vss sky130_fd_pr__nfet_01v8 L=0.15 W=160 nf=32 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XRS1P nb1 a1p vss sky130_fd_pr__res_xhigh_po W=0.35 L=13.58 mult=1 m=1
XRS1N nb1 a1n vss sky130_fd_pr__res_xhigh_po W=0.35 L=13.58 mult=1 m=1
.ends
.subckt lo4band_bank outp outn vtune vbias b0 b1 vdd vss
*.PININFO outp:B outn:B vtune:I vbias:I b0:I b1:I vdd:B vss:B
XCM0_1P outp a0p sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XCM0_1N outn a0n sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XMS0 a0p b0 a0n vss sky130_fd_pr__nfet_01v8 L=0.15 W=160 nf=32 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XRS0P nb0 a0p vss sky130_fd_pr__res_xhigh_po W=0.35 L=13.58 mult=1 m=1
XRS0N nb0 a0n vss sky130_fd_pr__res_xhigh_po W=0.35 L=13.58 mult=1 m=1
XCM1_1P outp a1p sky130_fd_pr__cap_mim_m3_1 W=11.82 L=11.82 MF=1 m=1
XCM1_1N outn a1n sky130_fd_pr__cap_mim_m3_1 W=11.82 L=11.82 MF=1 m=1
XMS1 a1p b1 a1n vss sky130_fd_pr__nfet_01v8 L=0.15 W=160 nf=32 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XRS1P nb1 a1p vss sky130_fd_pr__res_xhigh_po W=0.35 L=13.58 mult=1 m=1
XRS1N nb1 a1n vss sky130_fd_pr__res_xhigh_po W=0.35 L=13.58 mult=1 m=1
.ends
