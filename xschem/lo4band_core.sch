v {xschem version=3.4.7 file_version=1.2 * Written by DECOR (::decor::xschem::write_cells) from the sizes. Write it again instead of editing it.
}
G {}
K {}
V {}
S {}
E {}
T {lo4band core} -400 -380 0 0 0.6 0.6 {}
T {Complementary cross-coupled pair on a mirrored PMOS tail. MR and MT1 to MT4 set the tail current.
The PMOS pair's n-well is tied to tail. Written by DECOR from the sizes.} -400 -330 0 0 0.3 0.3 {}
C {iopin.sym} -400 -160 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -120 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -80 0 0 {name=p3 lab=ibias}
C {opin.sym} -400 -40 0 0 {name=p4 lab=outp}
C {opin.sym} -400 0 0 0 {name=p5 lab=outn}
T {mirror} -60 -110 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MR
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
spiceprefix=X}
N 20 -30 20 -50 {lab=vdd}
C {lab_pin.sym} 20 -50 0 1 {name=l1 sig_type=std_logic lab=vdd}
N -20 0 -40 0 {lab=ibias}
C {lab_pin.sym} -40 0 0 0 {name=l2 sig_type=std_logic lab=ibias}
N 20 30 20 50 {lab=ibias}
C {lab_pin.sym} 20 50 0 1 {name=l3 sig_type=std_logic lab=ibias}
N 20 0 140 0 {lab=vdd}
C {lab_pin.sym} 140 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {tail} 260 -110 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 0 0 0 {name=MT1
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
spiceprefix=X}
N 340 -30 340 -50 {lab=vdd}
C {lab_pin.sym} 340 -50 0 1 {name=l5 sig_type=std_logic lab=vdd}
N 300 0 280 0 {lab=ibias}
C {lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=ibias}
N 340 30 340 50 {lab=tail}
C {lab_pin.sym} 340 50 0 1 {name=l7 sig_type=std_logic lab=tail}
N 340 0 460 0 {lab=vdd}
C {lab_pin.sym} 460 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 320 140 0 0 {name=MT2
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
spiceprefix=X}
N 340 110 340 90 {lab=vdd}
C {lab_pin.sym} 340 90 0 1 {name=l9 sig_type=std_logic lab=vdd}
N 300 140 280 140 {lab=ibias}
C {lab_pin.sym} 280 140 0 0 {name=l10 sig_type=std_logic lab=ibias}
N 340 170 340 190 {lab=tail}
C {lab_pin.sym} 340 190 0 1 {name=l11 sig_type=std_logic lab=tail}
N 340 140 460 140 {lab=vdd}
C {lab_pin.sym} 460 140 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 320 280 0 0 {name=MT3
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
spiceprefix=X}
N 340 250 340 230 {lab=vdd}
C {lab_pin.sym} 340 230 0 1 {name=l13 sig_type=std_logic lab=vdd}
N 300 280 280 280 {lab=ibias}
C {lab_pin.sym} 280 280 0 0 {name=l14 sig_type=std_logic lab=ibias}
N 340 310 340 330 {lab=tail}
C {lab_pin.sym} 340 330 0 1 {name=l15 sig_type=std_logic lab=tail}
N 340 280 460 280 {lab=vdd}
C {lab_pin.sym} 460 280 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 320 420 0 0 {name=MT4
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
spiceprefix=X}
N 340 390 340 370 {lab=vdd}
C {lab_pin.sym} 340 370 0 1 {name=l17 sig_type=std_logic lab=vdd}
N 300 420 280 420 {lab=ibias}
C {lab_pin.sym} 280 420 0 0 {name=l18 sig_type=std_logic lab=ibias}
N 340 450 340 470 {lab=tail}
C {lab_pin.sym} 340 470 0 1 {name=l19 sig_type=std_logic lab=tail}
N 340 420 460 420 {lab=vdd}
C {lab_pin.sym} 460 420 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {PMOS pair} 580 -110 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 0 0 0 {name=MP1
W=140
L=0.35
nf=28
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
N 660 -30 660 -50 {lab=tail}
C {lab_pin.sym} 660 -50 0 1 {name=l21 sig_type=std_logic lab=tail}
N 620 0 600 0 {lab=outn}
C {lab_pin.sym} 600 0 0 0 {name=l22 sig_type=std_logic lab=outn}
N 660 30 660 50 {lab=outp}
C {lab_pin.sym} 660 50 0 1 {name=l23 sig_type=std_logic lab=outp}
N 660 0 780 0 {lab=tail}
C {lab_pin.sym} 780 0 0 1 {name=l24 sig_type=std_logic lab=tail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 140 0 0 {name=MP2
W=140
L=0.35
nf=28
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
N 660 110 660 90 {lab=tail}
C {lab_pin.sym} 660 90 0 1 {name=l25 sig_type=std_logic lab=tail}
N 620 140 600 140 {lab=outp}
C {lab_pin.sym} 600 140 0 0 {name=l26 sig_type=std_logic lab=outp}
N 660 170 660 190 {lab=outn}
C {lab_pin.sym} 660 190 0 1 {name=l27 sig_type=std_logic lab=outn}
N 660 140 780 140 {lab=tail}
C {lab_pin.sym} 780 140 0 1 {name=l28 sig_type=std_logic lab=tail}
T {NMOS pair} 900 -110 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 0 0 0 {name=MN1
W=140
L=0.15
nf=28
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
N 980 -30 980 -50 {lab=outp}
C {lab_pin.sym} 980 -50 0 1 {name=l29 sig_type=std_logic lab=outp}
N 940 0 920 0 {lab=outn}
C {lab_pin.sym} 920 0 0 0 {name=l30 sig_type=std_logic lab=outn}
N 980 30 980 50 {lab=vss}
C {lab_pin.sym} 980 50 0 1 {name=l31 sig_type=std_logic lab=vss}
N 980 0 1100 0 {lab=vss}
C {lab_pin.sym} 1100 0 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 140 0 0 {name=MN2
W=140
L=0.15
nf=28
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
N 980 110 980 90 {lab=outn}
C {lab_pin.sym} 980 90 0 1 {name=l33 sig_type=std_logic lab=outn}
N 940 140 920 140 {lab=outp}
C {lab_pin.sym} 920 140 0 0 {name=l34 sig_type=std_logic lab=outp}
N 980 170 980 190 {lab=vss}
C {lab_pin.sym} 980 190 0 1 {name=l35 sig_type=std_logic lab=vss}
N 980 140 1100 140 {lab=vss}
C {lab_pin.sym} 1100 140 0 1 {name=l36 sig_type=std_logic lab=vss}
