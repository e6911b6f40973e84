v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lo4band core} -220 -580 0 0 0.6 0.6 {}
T {Complementary cross-coupled pair on a mirrored PMOS tail.
MR and MT1..MT4 set the tail to 38 x I(ibias).
The PMOS pair's n-well is tied to tail.} -220 -530 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 -340 0 0 {name=MR
W=80
L=0.5
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 80 -370 80 -400 {lab=vdd}
N 80 -310 80 -280 {lab=ibias}
N 80 -280 20 -280 {lab=ibias}
N 20 -280 20 -340 {lab=ibias}
N 20 -340 40 -340 {lab=ibias}
N 80 -280 120 -280 {lab=ibias}
C {lab_pin.sym} 120 -280 0 1 {name=p1 sig_type=std_logic lab=ibias}
N 80 -340 180 -340 {lab=vdd}
C {lab_pin.sym} 180 -340 0 1 {name=p2 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 340 -340 0 0 {name=MT1
W=760
L=0.5
nf=38
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 360 -370 360 -400 {lab=vdd}
N 360 -310 360 -260 {lab=tail}
N 320 -340 300 -340 {lab=ibias}
C {lab_pin.sym} 300 -340 0 0 {name=p3 sig_type=std_logic lab=ibias}
N 360 -340 460 -340 {lab=vdd}
C {lab_pin.sym} 460 -340 0 1 {name=p4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 620 -340 0 0 {name=MT2
W=760
L=0.5
nf=38
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 640 -370 640 -400 {lab=vdd}
N 640 -310 640 -260 {lab=tail}
N 600 -340 580 -340 {lab=ibias}
C {lab_pin.sym} 580 -340 0 0 {name=p5 sig_type=std_logic lab=ibias}
N 640 -340 740 -340 {lab=vdd}
C {lab_pin.sym} 740 -340 0 1 {name=p6 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 900 -340 0 0 {name=MT3
W=760
L=0.5
nf=38
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 920 -370 920 -400 {lab=vdd}
N 920 -310 920 -260 {lab=tail}
N 880 -340 860 -340 {lab=ibias}
C {lab_pin.sym} 860 -340 0 0 {name=p7 sig_type=std_logic lab=ibias}
N 920 -340 1020 -340 {lab=vdd}
C {lab_pin.sym} 1020 -340 0 1 {name=p8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1180 -340 0 0 {name=MT4
W=760
L=0.5
nf=38
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1200 -370 1200 -400 {lab=vdd}
N 1200 -310 1200 -260 {lab=tail}
N 1160 -340 1140 -340 {lab=ibias}
C {lab_pin.sym} 1140 -340 0 0 {name=p9 sig_type=std_logic lab=ibias}
N 1200 -340 1300 -340 {lab=vdd}
C {lab_pin.sym} 1300 -340 0 1 {name=p10 sig_type=std_logic lab=vdd}
N 80 -400 360 -400 {lab=vdd}
N 360 -400 640 -400 {lab=vdd}
N 640 -400 920 -400 {lab=vdd}
N 920 -400 1200 -400 {lab=vdd}
N 40 -400 80 -400 {lab=vdd}
C {lab_pin.sym} 40 -400 0 0 {name=p11 sig_type=std_logic lab=vdd}
N 360 -260 600 -260 {lab=tail}
N 600 -260 640 -260 {lab=tail}
N 640 -260 920 -260 {lab=tail}
N 920 -260 960 -260 {lab=tail}
N 960 -260 1200 -260 {lab=tail}
N 320 -260 360 -260 {lab=tail}
C {lab_pin.sym} 320 -260 0 0 {name=p12 sig_type=std_logic lab=tail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 580 -180 0 0 {name=MP1
W=160
L=0.35
nf=32
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 980 -180 0 1 {name=MP2
W=160
L=0.35
nf=32
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 600 -210 600 -260 {lab=tail}
N 960 -210 960 -260 {lab=tail}
N 600 -180 700 -180 {lab=tail}
C {lab_pin.sym} 700 -180 0 1 {name=p13 sig_type=std_logic lab=tail}
N 960 -180 860 -180 {lab=tail}
C {lab_pin.sym} 860 -180 0 0 {name=p14 sig_type=std_logic lab=tail}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 580 -80 0 0 {name=MN1
W=160
L=0.15
nf=32
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 980 -80 0 1 {name=MN2
W=160
L=0.15
nf=32
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 600 -80 700 -80 {lab=vss}
C {lab_pin.sym} 700 -80 0 1 {name=p15 sig_type=std_logic lab=vss}
N 960 -80 860 -80 {lab=vss}
C {lab_pin.sym} 860 -80 0 0 {name=p16 sig_type=std_logic lab=vss}
N 600 -50 600 -20 {lab=vss}
N 960 -50 960 -20 {lab=vss}
N 600 -20 780 -20 {lab=vss}
N 780 -20 960 -20 {lab=vss}
N 780 -20 780 10 {lab=vss}
C {lab_pin.sym} 780 10 3 0 {name=p17 sig_type=std_logic lab=vss}
N 600 -150 600 -130 {lab=outp}
N 600 -130 600 -110 {lab=outp}
N 600 -130 680 -130 {lab=outp}
C {lab_pin.sym} 680 -130 0 1 {name=p18 sig_type=std_logic lab=outp}
N 960 -150 960 -130 {lab=outn}
N 960 -130 960 -110 {lab=outn}
N 960 -130 880 -130 {lab=outn}
C {lab_pin.sym} 880 -130 0 0 {name=p19 sig_type=std_logic lab=outn}
N 560 -180 520 -180 {lab=outn}
N 520 -180 520 -130 {lab=outn}
N 520 -130 520 -80 {lab=outn}
N 520 -80 560 -80 {lab=outn}
C {lab_pin.sym} 520 -130 0 0 {name=p20 sig_type=std_logic lab=outn}
N 1000 -180 1040 -180 {lab=outp}
N 1040 -180 1040 -130 {lab=outp}
N 1040 -130 1040 -80 {lab=outp}
N 1040 -80 1000 -80 {lab=outp}
C {lab_pin.sym} 1040 -130 0 1 {name=p21 sig_type=std_logic lab=outp}
C {iopin.sym} -200 -400 0 0 {name=p101 lab=vdd}
C {iopin.sym} -200 -360 0 0 {name=p102 lab=vss}
C {ipin.sym} -200 -320 0 0 {name=p103 lab=ibias}
C {opin.sym} -200 -280 0 0 {name=p104 lab=outp}
C {opin.sym} -200 -240 0 0 {name=p105 lab=outn}
