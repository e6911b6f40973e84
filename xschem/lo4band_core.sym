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
L 4 -120 -100 120 -100 {}
L 4 120 -100 120 100 {}
L 4 120 100 -120 100 {}
L 4 -120 100 -120 -100 {}
L 7 0 -120 0 -100 {}
L 7 0 100 0 120 {}
L 7 -140 -60 -120 -60 {}
L 7 120 -20 140 -20 {}
L 7 120 20 140 20 {}
L 7 -140 -20 -120 -20 {}
L 7 -140 20 -120 20 {}
L 7 -140 60 -120 60 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
B 5 -142.5 -62.5 -137.5 -57.5 {name=ibias dir=in}
B 5 137.5 -22.5 142.5 -17.5 {name=outp dir=out}
B 5 137.5 17.5 142.5 22.5 {name=outn dir=out}
B 5 -142.5 -22.5 -137.5 -17.5 {name=t1 dir=in}
B 5 -142.5 17.5 -137.5 22.5 {name=t2 dir=in}
B 5 -142.5 57.5 -137.5 62.5 {name=t3 dir=in}
T {vdd} 5 -97 0 0 0.2 0.2 {}
T {vss} 5 83 0 0 0.2 0.2 {}
T {ibias} -115 -67 0 0 0.2 0.2 {}
T {outp} 115 -27 0 1 0.2 0.2 {}
T {outn} 115 13 0 1 0.2 0.2 {}
T {t1} -115 -27 0 0 0.2 0.2 {}
T {t2} -115 13 0 0 0.2 0.2 {}
T {t3} -115 53 0 0 0.2 0.2 {}
T {LC VCO core} 0 -30 0 0 0.25 0.25 {hcenter=true}
T {@symname} 0 -5 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 15 0 0 0.25 0.25 {hcenter=true}
