* core_op test case: extracted form with a garbled capacitor value
.subckt lo4band_core vdd vss ibias outp outn t1 t2 t3
X0 outp outn vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.15
X1 vss outp outn vss sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.15
X2 outp outn tail tail sky130_fd_pr__pfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.35
X3 tail outp outn tail sky130_fd_pr__pfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.35
X4 tail ibias vdd vdd sky130_fd_pr__pfet_01v8 ad=2.9 pd=20.29 as=2.9 ps=20.29 w=20 l=0.5
X5 vdd ibias tail vdd sky130_fd_pr__pfet_01v8 ad=2.9 pd=20.29 as=2.9 ps=20.29 w=20 l=0.5
X6 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 ad=2.9 pd=20.29
+ as=2.9 ps=20.29 w=20 l=0.5
Cw0 outn outp 2.98193e-1.5
Cw1 outp vss 4.88726e-15
Cw2 outn vss 4.83954e-15
Cw3 tail vdd 4.8626e-14
.ends lo4band_core
