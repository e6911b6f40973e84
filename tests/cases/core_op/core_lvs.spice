* core_op test case: LVS form, no junction areas
.subckt lo4band_core vdd vss ibias outp outn t1 t2 t3
XMN1 outp outn vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=160 nf=32 m=1
XMN2 outn outp vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=160 nf=32 m=1
.ends
