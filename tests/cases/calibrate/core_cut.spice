* lo4band_core of the good case cut short before its last cards and .ends
* Four pair fingers have their gate on outp and four on outn.
* Per node, outp 2 x 10 + 30 + 20 + 2 = 72 fF and outn 2 x 10 + 34 + 16 = 70 fF.
.subckt lo4band_core vdd vss ibias outp outn
X0 outp outn vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.15
X1 vss outn outp vss sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.15
X2 outn outp vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.15
X3 vss outp outn vss sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.15
X4 outp outn tail tail sky130_fd_pr__pfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.35
X5 tail outn outp tail sky130_fd_pr__pfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.35
X6 outn outp tail tail sky130_fd_pr__pfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.35
X7 tail outp outn tail sky130_fd_pr__pfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.35
X8 tail ibias vdd vdd sky130_fd_pr__pfet_01v8 ad=2.9 pd=20.29 as=2.9 ps=20.29
+ w=20 l=0.5
X9 vdd ibias ibias vdd sky130_fd_pr__pfet_01v8 ad=2.9 pd=20.29 as=2.9 ps=20.29 w=20 l=0.5
Cw0 outn outp 1e-14
Cw1 outp vss 3e-14
Cw2 outn vss 3.4e-14
Cw3 outp tail 2e-14
Cw4 outn tail 1.6e-14
