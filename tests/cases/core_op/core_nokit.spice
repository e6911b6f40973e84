* core_op test case: a device model that no kit has, beside the kit's mirror
.subckt lo4band_core vdd vss ibias outp outn t1 t2 t3
XMN1 outp outn vss vss nokit__nfet L=0.15 W=160 nf=32 ad=1 as=1 pd=1 ps=1 m=1
XMN2 outn outp vss vss nokit__nfet L=0.15 W=160 nf=32 ad=1 as=1 pd=1 ps=1 m=1
XMR ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=80 nf=4 ad=1 as=1 pd=1 ps=1 m=1
XMT1 tail ibias vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=760 nf=38 ad=1 as=1 pd=1 ps=1 m=1
.ends
