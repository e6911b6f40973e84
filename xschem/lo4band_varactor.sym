v {xschem version=3.4.7 file_version=1.2 * Written by DECOR (::decor::xschem::write_cells) from the sizes. Write it again instead of editing it.
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -60 120 -60 {}
L 4 120 -60 120 60 {}
L 4 120 60 -120 60 {}
L 4 -120 60 -120 -60 {}
L 7 120 -20 140 -20 {}
L 7 120 20 140 20 {}
L 7 -140 -20 -120 -20 {}
L 7 -140 20 -120 20 {}
L 7 0 60 0 80 {}
B 5 137.5 -22.5 142.5 -17.5 {name=outp dir=inout}
B 5 137.5 17.5 142.5 22.5 {name=outn dir=inout}
B 5 -142.5 -22.5 -137.5 -17.5 {name=vtune dir=in}
B 5 -142.5 17.5 -137.5 22.5 {name=vbias dir=in}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {outp} 115 -27 0 1 0.2 0.2 {}
T {outn} 115 13 0 1 0.2 0.2 {}
T {vtune} -115 -27 0 0 0.2 0.2 {}
T {vbias} -115 13 0 0 0.2 0.2 {}
T {vss} 5 43 0 0 0.2 0.2 {}
T {varactor pair} 0 -30 0 0 0.25 0.25 {hcenter=true}
T {@symname} 0 -5 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 15 0 0 0.25 0.25 {hcenter=true}
