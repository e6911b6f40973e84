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
L 4 -120 -120 120 -120 {}
L 4 120 -120 120 120 {}
L 4 120 120 -120 120 {}
L 4 -120 120 -120 -120 {}
L 7 120 -80 140 -80 {}
L 7 120 -40 140 -40 {}
L 7 -140 -40 -120 -40 {}
L 7 -140 0 -120 0 {}
L 7 -140 40 -120 40 {}
L 7 0 -140 0 -120 {}
L 7 0 120 0 140 {}
L 7 120 0 140 0 {}
L 7 120 40 140 40 {}
L 7 120 80 140 80 {}
B 5 137.5 -82.5 142.5 -77.5 {name=outp dir=inout}
B 5 137.5 -42.5 142.5 -37.5 {name=outn dir=inout}
B 5 -142.5 -42.5 -137.5 -37.5 {name=vbias dir=in}
B 5 -142.5 -2.5 -137.5 2.5 {name=b0 dir=in}
B 5 -142.5 37.5 -137.5 42.5 {name=b1 dir=in}
B 5 -2.5 -142.5 2.5 -137.5 {name=vdd dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=vss dir=inout}
B 5 137.5 -2.5 142.5 2.5 {name=t1 dir=out}
B 5 137.5 37.5 142.5 42.5 {name=t2 dir=out}
B 5 137.5 77.5 142.5 82.5 {name=t3 dir=out}
T {outp} 115 -87 0 1 0.2 0.2 {}
T {outn} 115 -47 0 1 0.2 0.2 {}
T {vbias} -115 -47 0 0 0.2 0.2 {}
T {b0} -115 -7 0 0 0.2 0.2 {}
T {b1} -115 33 0 0 0.2 0.2 {}
T {vdd} 5 -117 0 0 0.2 0.2 {}
T {vss} 5 103 0 0 0.2 0.2 {}
T {t1} 115 -7 0 1 0.2 0.2 {}
T {t2} 115 33 0 1 0.2 0.2 {}
T {t3} 115 73 0 1 0.2 0.2 {}
T {switched bank} 0 -30 0 0 0.25 0.25 {hcenter=true}
T {@symname} 0 -5 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 15 0 0 0.25 0.25 {hcenter=true}
