* core_op test case: ports out of order
.subckt lo4band_core vss vdd ibias outp outn t1 t2 t3
XMN1 outp outn vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=160 nf=32 ad=1 as=1 pd=1 ps=1 m=1
.ends
