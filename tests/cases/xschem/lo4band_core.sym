v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 7 0 -80 0 -60 {}
L 7 0 60 0 80 {}
L 7 -80 0 -60 0 {}
L 7 60 -20 80 -20 {}
L 7 60 20 80 20 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=ibias dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=outp dir=out}
B 5 77.5 17.5 82.5 22.5 {name=outn dir=out}
T {@symname} 0 -10 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 10 0 0 0.25 0.25 {hcenter=true}
T {vdd} 5 -57.5 0 0 0.2 0.2 {}
T {vss} 5 42.5 0 0 0.2 0.2 {}
T {ibias} -55 -15 0 0 0.2 0.2 {}
T {outp} 55 -35 0 1 0.2 0.2 {}
T {outn} 55 5 0 1 0.2 0.2 {}
