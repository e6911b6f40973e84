v {xschem version=3.4.7 file_version=1.2 * Written by DECOR (::decor::xschem::write_cells) from the sizes. Write it again instead of editing it.
}
G {}
K {}
V {}
S {}
E {}
T {lo4band core} -400 -380 0 0 0.6 0.6 {}
T {Complementary cross-coupled pair on a mirrored PMOS tail. MR and MT1 to MT4 set the tail current in every band,
and tail step k (MTSk) adds to it while line tk is high. The PMOS pair's n-well is tied to tail. Written by DECOR from the sizes.} -400 -330 0 0 0.3 0.3 {}
C {iopin.sym} -400 -160 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -120 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -80 0 0 {name=p3 lab=ibias}
C {opin.sym} -400 -40 0 0 {name=p4 lab=outp}
C {opin.sym} -400 0 0 0 {name=p5 lab=outn}
C {ipin.sym} -400 40 0 0 {name=p6 lab=t1}
C {ipin.sym} -400 80 0 0 {name=p7 lab=t2}
C {ipin.sym} -400 120 0 0 {name=p8 lab=t3}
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
W=520
L=0.5
nf=26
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
W=520
L=0.5
nf=26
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
W=520
L=0.5
nf=26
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
W=520
L=0.5
nf=26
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
T {tail step 1} 580 -110 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 0 0 0 {name=MTS1
W=160
L=0.5
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
N 660 -30 660 -50 {lab=vdd}
C {lab_pin.sym} 660 -50 0 1 {name=l21 sig_type=std_logic lab=vdd}
N 620 0 600 0 {lab=g1}
C {lab_pin.sym} 600 0 0 0 {name=l22 sig_type=std_logic lab=g1}
N 660 30 660 50 {lab=tail}
C {lab_pin.sym} 660 50 0 1 {name=l23 sig_type=std_logic lab=tail}
N 660 0 780 0 {lab=vdd}
C {lab_pin.sym} 780 0 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 640 140 0 0 {name=MPS1
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
N 660 110 660 90 {lab=ibias}
C {lab_pin.sym} 660 90 0 1 {name=l25 sig_type=std_logic lab=ibias}
N 620 140 600 140 {lab=t1b}
C {lab_pin.sym} 600 140 0 0 {name=l26 sig_type=std_logic lab=t1b}
N 660 170 660 190 {lab=g1}
C {lab_pin.sym} 660 190 0 1 {name=l27 sig_type=std_logic lab=g1}
N 660 140 780 140 {lab=vdd}
C {lab_pin.sym} 780 140 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 640 280 0 0 {name=MNS1
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 660 250 660 230 {lab=g1}
C {lab_pin.sym} 660 230 0 1 {name=l29 sig_type=std_logic lab=g1}
N 620 280 600 280 {lab=t1}
C {lab_pin.sym} 600 280 0 0 {name=l30 sig_type=std_logic lab=t1}
N 660 310 660 330 {lab=ibias}
C {lab_pin.sym} 660 330 0 1 {name=l31 sig_type=std_logic lab=ibias}
N 660 280 780 280 {lab=vss}
C {lab_pin.sym} 780 280 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 640 420 0 0 {name=MUS1
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
N 660 390 660 370 {lab=vdd}
C {lab_pin.sym} 660 370 0 1 {name=l33 sig_type=std_logic lab=vdd}
N 620 420 600 420 {lab=t1}
C {lab_pin.sym} 600 420 0 0 {name=l34 sig_type=std_logic lab=t1}
N 660 450 660 470 {lab=g1}
C {lab_pin.sym} 660 470 0 1 {name=l35 sig_type=std_logic lab=g1}
N 660 420 780 420 {lab=vdd}
C {lab_pin.sym} 780 420 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {tail step 2} 900 -110 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 0 0 0 {name=MTS2
W=320
L=0.5
nf=16
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
N 980 -30 980 -50 {lab=vdd}
C {lab_pin.sym} 980 -50 0 1 {name=l37 sig_type=std_logic lab=vdd}
N 940 0 920 0 {lab=g2}
C {lab_pin.sym} 920 0 0 0 {name=l38 sig_type=std_logic lab=g2}
N 980 30 980 50 {lab=tail}
C {lab_pin.sym} 980 50 0 1 {name=l39 sig_type=std_logic lab=tail}
N 980 0 1100 0 {lab=vdd}
C {lab_pin.sym} 1100 0 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 960 140 0 0 {name=MPS2
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
N 980 110 980 90 {lab=ibias}
C {lab_pin.sym} 980 90 0 1 {name=l41 sig_type=std_logic lab=ibias}
N 940 140 920 140 {lab=t2b}
C {lab_pin.sym} 920 140 0 0 {name=l42 sig_type=std_logic lab=t2b}
N 980 170 980 190 {lab=g2}
C {lab_pin.sym} 980 190 0 1 {name=l43 sig_type=std_logic lab=g2}
N 980 140 1100 140 {lab=vdd}
C {lab_pin.sym} 1100 140 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 960 280 0 0 {name=MNS2
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 980 250 980 230 {lab=g2}
C {lab_pin.sym} 980 230 0 1 {name=l45 sig_type=std_logic lab=g2}
N 940 280 920 280 {lab=t2}
C {lab_pin.sym} 920 280 0 0 {name=l46 sig_type=std_logic lab=t2}
N 980 310 980 330 {lab=ibias}
C {lab_pin.sym} 980 330 0 1 {name=l47 sig_type=std_logic lab=ibias}
N 980 280 1100 280 {lab=vss}
C {lab_pin.sym} 1100 280 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 960 420 0 0 {name=MUS2
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
N 980 390 980 370 {lab=vdd}
C {lab_pin.sym} 980 370 0 1 {name=l49 sig_type=std_logic lab=vdd}
N 940 420 920 420 {lab=t2}
C {lab_pin.sym} 920 420 0 0 {name=l50 sig_type=std_logic lab=t2}
N 980 450 980 470 {lab=g2}
C {lab_pin.sym} 980 470 0 1 {name=l51 sig_type=std_logic lab=g2}
N 980 420 1100 420 {lab=vdd}
C {lab_pin.sym} 1100 420 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {tail step 3} 1220 -110 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 0 0 0 {name=MTS3
W=480
L=0.5
nf=24
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
N 1300 -30 1300 -50 {lab=vdd}
C {lab_pin.sym} 1300 -50 0 1 {name=l53 sig_type=std_logic lab=vdd}
N 1260 0 1240 0 {lab=g3}
C {lab_pin.sym} 1240 0 0 0 {name=l54 sig_type=std_logic lab=g3}
N 1300 30 1300 50 {lab=tail}
C {lab_pin.sym} 1300 50 0 1 {name=l55 sig_type=std_logic lab=tail}
N 1300 0 1420 0 {lab=vdd}
C {lab_pin.sym} 1420 0 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1280 140 0 0 {name=MPS3
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
N 1300 110 1300 90 {lab=ibias}
C {lab_pin.sym} 1300 90 0 1 {name=l57 sig_type=std_logic lab=ibias}
N 1260 140 1240 140 {lab=t3b}
C {lab_pin.sym} 1240 140 0 0 {name=l58 sig_type=std_logic lab=t3b}
N 1300 170 1300 190 {lab=g3}
C {lab_pin.sym} 1300 190 0 1 {name=l59 sig_type=std_logic lab=g3}
N 1300 140 1420 140 {lab=vdd}
C {lab_pin.sym} 1420 140 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1280 280 0 0 {name=MNS3
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 1300 250 1300 230 {lab=g3}
C {lab_pin.sym} 1300 230 0 1 {name=l61 sig_type=std_logic lab=g3}
N 1260 280 1240 280 {lab=t3}
C {lab_pin.sym} 1240 280 0 0 {name=l62 sig_type=std_logic lab=t3}
N 1300 310 1300 330 {lab=ibias}
C {lab_pin.sym} 1300 330 0 1 {name=l63 sig_type=std_logic lab=ibias}
N 1300 280 1420 280 {lab=vss}
C {lab_pin.sym} 1420 280 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1280 420 0 0 {name=MUS3
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
N 1300 390 1300 370 {lab=vdd}
C {lab_pin.sym} 1300 370 0 1 {name=l65 sig_type=std_logic lab=vdd}
N 1260 420 1240 420 {lab=t3}
C {lab_pin.sym} 1240 420 0 0 {name=l66 sig_type=std_logic lab=t3}
N 1300 450 1300 470 {lab=g3}
C {lab_pin.sym} 1300 470 0 1 {name=l67 sig_type=std_logic lab=g3}
N 1300 420 1420 420 {lab=vdd}
C {lab_pin.sym} 1420 420 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {line inverters} 1540 -110 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MIP1
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
N 1620 -30 1620 -50 {lab=vdd}
C {lab_pin.sym} 1620 -50 0 1 {name=l69 sig_type=std_logic lab=vdd}
N 1580 0 1560 0 {lab=t1}
C {lab_pin.sym} 1560 0 0 0 {name=l70 sig_type=std_logic lab=t1}
N 1620 30 1620 50 {lab=t1b}
C {lab_pin.sym} 1620 50 0 1 {name=l71 sig_type=std_logic lab=t1b}
N 1620 0 1740 0 {lab=vdd}
C {lab_pin.sym} 1740 0 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 140 0 0 {name=MIN1
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 1620 110 1620 90 {lab=t1b}
C {lab_pin.sym} 1620 90 0 1 {name=l73 sig_type=std_logic lab=t1b}
N 1580 140 1560 140 {lab=t1}
C {lab_pin.sym} 1560 140 0 0 {name=l74 sig_type=std_logic lab=t1}
N 1620 170 1620 190 {lab=vss}
C {lab_pin.sym} 1620 190 0 1 {name=l75 sig_type=std_logic lab=vss}
N 1620 140 1740 140 {lab=vss}
C {lab_pin.sym} 1740 140 0 1 {name=l76 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 280 0 0 {name=MIP2
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
N 1620 250 1620 230 {lab=vdd}
C {lab_pin.sym} 1620 230 0 1 {name=l77 sig_type=std_logic lab=vdd}
N 1580 280 1560 280 {lab=t2}
C {lab_pin.sym} 1560 280 0 0 {name=l78 sig_type=std_logic lab=t2}
N 1620 310 1620 330 {lab=t2b}
C {lab_pin.sym} 1620 330 0 1 {name=l79 sig_type=std_logic lab=t2b}
N 1620 280 1740 280 {lab=vdd}
C {lab_pin.sym} 1740 280 0 1 {name=l80 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 420 0 0 {name=MIN2
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 1620 390 1620 370 {lab=t2b}
C {lab_pin.sym} 1620 370 0 1 {name=l81 sig_type=std_logic lab=t2b}
N 1580 420 1560 420 {lab=t2}
C {lab_pin.sym} 1560 420 0 0 {name=l82 sig_type=std_logic lab=t2}
N 1620 450 1620 470 {lab=vss}
C {lab_pin.sym} 1620 470 0 1 {name=l83 sig_type=std_logic lab=vss}
N 1620 420 1740 420 {lab=vss}
C {lab_pin.sym} 1740 420 0 1 {name=l84 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 560 0 0 {name=MIP3
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
N 1620 530 1620 510 {lab=vdd}
C {lab_pin.sym} 1620 510 0 1 {name=l85 sig_type=std_logic lab=vdd}
N 1580 560 1560 560 {lab=t3}
C {lab_pin.sym} 1560 560 0 0 {name=l86 sig_type=std_logic lab=t3}
N 1620 590 1620 610 {lab=t3b}
C {lab_pin.sym} 1620 610 0 1 {name=l87 sig_type=std_logic lab=t3b}
N 1620 560 1740 560 {lab=vdd}
C {lab_pin.sym} 1740 560 0 1 {name=l88 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 700 0 0 {name=MIN3
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 1620 670 1620 650 {lab=t3b}
C {lab_pin.sym} 1620 650 0 1 {name=l89 sig_type=std_logic lab=t3b}
N 1580 700 1560 700 {lab=t3}
C {lab_pin.sym} 1560 700 0 0 {name=l90 sig_type=std_logic lab=t3}
N 1620 730 1620 750 {lab=vss}
C {lab_pin.sym} 1620 750 0 1 {name=l91 sig_type=std_logic lab=vss}
N 1620 700 1740 700 {lab=vss}
C {lab_pin.sym} 1740 700 0 1 {name=l92 sig_type=std_logic lab=vss}
T {PMOS pair} 1860 -110 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1920 0 0 0 {name=MP1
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
N 1940 -30 1940 -50 {lab=tail}
C {lab_pin.sym} 1940 -50 0 1 {name=l93 sig_type=std_logic lab=tail}
N 1900 0 1880 0 {lab=outn}
C {lab_pin.sym} 1880 0 0 0 {name=l94 sig_type=std_logic lab=outn}
N 1940 30 1940 50 {lab=outp}
C {lab_pin.sym} 1940 50 0 1 {name=l95 sig_type=std_logic lab=outp}
N 1940 0 2060 0 {lab=tail}
C {lab_pin.sym} 2060 0 0 1 {name=l96 sig_type=std_logic lab=tail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1920 140 0 0 {name=MP2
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
N 1940 110 1940 90 {lab=tail}
C {lab_pin.sym} 1940 90 0 1 {name=l97 sig_type=std_logic lab=tail}
N 1900 140 1880 140 {lab=outp}
C {lab_pin.sym} 1880 140 0 0 {name=l98 sig_type=std_logic lab=outp}
N 1940 170 1940 190 {lab=outn}
C {lab_pin.sym} 1940 190 0 1 {name=l99 sig_type=std_logic lab=outn}
N 1940 140 2060 140 {lab=tail}
C {lab_pin.sym} 2060 140 0 1 {name=l100 sig_type=std_logic lab=tail}
T {NMOS pair} 2180 -110 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2240 0 0 0 {name=MN1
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
N 2260 -30 2260 -50 {lab=outp}
C {lab_pin.sym} 2260 -50 0 1 {name=l101 sig_type=std_logic lab=outp}
N 2220 0 2200 0 {lab=outn}
C {lab_pin.sym} 2200 0 0 0 {name=l102 sig_type=std_logic lab=outn}
N 2260 30 2260 50 {lab=vss}
C {lab_pin.sym} 2260 50 0 1 {name=l103 sig_type=std_logic lab=vss}
N 2260 0 2380 0 {lab=vss}
C {lab_pin.sym} 2380 0 0 1 {name=l104 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2240 140 0 0 {name=MN2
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
N 2260 110 2260 90 {lab=outn}
C {lab_pin.sym} 2260 90 0 1 {name=l105 sig_type=std_logic lab=outn}
N 2220 140 2200 140 {lab=outp}
C {lab_pin.sym} 2200 140 0 0 {name=l106 sig_type=std_logic lab=outp}
N 2260 170 2260 190 {lab=vss}
C {lab_pin.sym} 2260 190 0 1 {name=l107 sig_type=std_logic lab=vss}
N 2260 140 2380 140 {lab=vss}
C {lab_pin.sym} 2380 140 0 1 {name=l108 sig_type=std_logic lab=vss}
