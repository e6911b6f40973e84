v {xschem version=3.4.7 file_version=1.2 * Written by DECOR (::decor::xschem::write_cells) from the sizes. Write it again instead of editing it.
}
G {}
K {}
V {}
S {}
E {}
T {lo4band bank} -400 -380 0 0 0.6 0.6 {}
T {Three thermometer MIM branches. Branch tk is switched by decoder line tk (t1 = b0 or b1, t2 = b1,
t3 = b0 and b1), and its driver holds both switch nodes at vbias while the switch is off and at vss while it is on.
The lines t1 to t3 also leave the cell for the core's tail steps. Written by DECOR from the sizes.} -400 -330 0 0 0.3 0.3 {}
C {iopin.sym} -400 -160 0 0 {name=p1 lab=outp}
C {iopin.sym} -400 -120 0 0 {name=p2 lab=outn}
C {ipin.sym} -400 -80 0 0 {name=p3 lab=vbias}
C {ipin.sym} -400 -40 0 0 {name=p4 lab=b0}
C {ipin.sym} -400 0 0 0 {name=p5 lab=b1}
C {iopin.sym} -400 40 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 80 0 0 {name=p7 lab=vss}
C {opin.sym} -400 120 0 0 {name=p8 lab=t1}
C {opin.sym} -400 160 0 0 {name=p9 lab=t2}
C {opin.sym} -400 200 0 0 {name=p10 lab=t3}
T {decoder} -60 -170 0 0 0.5 0.5 {}
T {t1 = b0 or b1} -60 -110 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MNORP1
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
N 20 -30 20 -50 {lab=vdd}
C {lab_pin.sym} 20 -50 0 1 {name=l1 sig_type=std_logic lab=vdd}
N -20 0 -40 0 {lab=b0}
C {lab_pin.sym} -40 0 0 0 {name=l2 sig_type=std_logic lab=b0}
N 20 30 20 50 {lab=nor1}
C {lab_pin.sym} 20 50 0 1 {name=l3 sig_type=std_logic lab=nor1}
N 20 0 140 0 {lab=vdd}
C {lab_pin.sym} 140 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 140 0 0 {name=MNORP2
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
N 20 110 20 90 {lab=nor1}
C {lab_pin.sym} 20 90 0 1 {name=l5 sig_type=std_logic lab=nor1}
N -20 140 -40 140 {lab=b1}
C {lab_pin.sym} -40 140 0 0 {name=l6 sig_type=std_logic lab=b1}
N 20 170 20 190 {lab=t1b}
C {lab_pin.sym} 20 190 0 1 {name=l7 sig_type=std_logic lab=t1b}
N 20 140 140 140 {lab=vdd}
C {lab_pin.sym} 140 140 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 280 0 0 {name=MNORN1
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
N 20 250 20 230 {lab=t1b}
C {lab_pin.sym} 20 230 0 1 {name=l9 sig_type=std_logic lab=t1b}
N -20 280 -40 280 {lab=b0}
C {lab_pin.sym} -40 280 0 0 {name=l10 sig_type=std_logic lab=b0}
N 20 310 20 330 {lab=vss}
C {lab_pin.sym} 20 330 0 1 {name=l11 sig_type=std_logic lab=vss}
N 20 280 140 280 {lab=vss}
C {lab_pin.sym} 140 280 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 420 0 0 {name=MNORN2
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
N 20 390 20 370 {lab=t1b}
C {lab_pin.sym} 20 370 0 1 {name=l13 sig_type=std_logic lab=t1b}
N -20 420 -40 420 {lab=b1}
C {lab_pin.sym} -40 420 0 0 {name=l14 sig_type=std_logic lab=b1}
N 20 450 20 470 {lab=vss}
C {lab_pin.sym} 20 470 0 1 {name=l15 sig_type=std_logic lab=vss}
N 20 420 140 420 {lab=vss}
C {lab_pin.sym} 140 420 0 1 {name=l16 sig_type=std_logic lab=vss}
T {t2 = b1} 260 -110 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 0 0 0 {name=MBUFP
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
N 340 -30 340 -50 {lab=vdd}
C {lab_pin.sym} 340 -50 0 1 {name=l17 sig_type=std_logic lab=vdd}
N 300 0 280 0 {lab=b1}
C {lab_pin.sym} 280 0 0 0 {name=l18 sig_type=std_logic lab=b1}
N 340 30 340 50 {lab=t2b}
C {lab_pin.sym} 340 50 0 1 {name=l19 sig_type=std_logic lab=t2b}
N 340 0 460 0 {lab=vdd}
C {lab_pin.sym} 460 0 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 320 140 0 0 {name=MBUFN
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
N 340 110 340 90 {lab=t2b}
C {lab_pin.sym} 340 90 0 1 {name=l21 sig_type=std_logic lab=t2b}
N 300 140 280 140 {lab=b1}
C {lab_pin.sym} 280 140 0 0 {name=l22 sig_type=std_logic lab=b1}
N 340 170 340 190 {lab=vss}
C {lab_pin.sym} 340 190 0 1 {name=l23 sig_type=std_logic lab=vss}
N 340 140 460 140 {lab=vss}
C {lab_pin.sym} 460 140 0 1 {name=l24 sig_type=std_logic lab=vss}
T {t3 = b0 and b1} 580 -110 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 0 0 0 {name=MNANDP1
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
N 660 -30 660 -50 {lab=vdd}
C {lab_pin.sym} 660 -50 0 1 {name=l25 sig_type=std_logic lab=vdd}
N 620 0 600 0 {lab=b0}
C {lab_pin.sym} 600 0 0 0 {name=l26 sig_type=std_logic lab=b0}
N 660 30 660 50 {lab=t3b}
C {lab_pin.sym} 660 50 0 1 {name=l27 sig_type=std_logic lab=t3b}
N 660 0 780 0 {lab=vdd}
C {lab_pin.sym} 780 0 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 640 140 0 0 {name=MNANDP2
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
N 660 110 660 90 {lab=vdd}
C {lab_pin.sym} 660 90 0 1 {name=l29 sig_type=std_logic lab=vdd}
N 620 140 600 140 {lab=b1}
C {lab_pin.sym} 600 140 0 0 {name=l30 sig_type=std_logic lab=b1}
N 660 170 660 190 {lab=t3b}
C {lab_pin.sym} 660 190 0 1 {name=l31 sig_type=std_logic lab=t3b}
N 660 140 780 140 {lab=vdd}
C {lab_pin.sym} 780 140 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 640 280 0 0 {name=MNANDN1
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
N 660 250 660 230 {lab=t3b}
C {lab_pin.sym} 660 230 0 1 {name=l33 sig_type=std_logic lab=t3b}
N 620 280 600 280 {lab=b0}
C {lab_pin.sym} 600 280 0 0 {name=l34 sig_type=std_logic lab=b0}
N 660 310 660 330 {lab=nand3}
C {lab_pin.sym} 660 330 0 1 {name=l35 sig_type=std_logic lab=nand3}
N 660 280 780 280 {lab=vss}
C {lab_pin.sym} 780 280 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 640 420 0 0 {name=MNANDN2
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
N 660 390 660 370 {lab=nand3}
C {lab_pin.sym} 660 370 0 1 {name=l37 sig_type=std_logic lab=nand3}
N 620 420 600 420 {lab=b1}
C {lab_pin.sym} 600 420 0 0 {name=l38 sig_type=std_logic lab=b1}
N 660 450 660 470 {lab=vss}
C {lab_pin.sym} 660 470 0 1 {name=l39 sig_type=std_logic lab=vss}
N 660 420 780 420 {lab=vss}
C {lab_pin.sym} 780 420 0 1 {name=l40 sig_type=std_logic lab=vss}
T {line inverters} 900 -110 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 0 0 0 {name=MLP1
W=4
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
N 980 -30 980 -50 {lab=vdd}
C {lab_pin.sym} 980 -50 0 1 {name=l41 sig_type=std_logic lab=vdd}
N 940 0 920 0 {lab=t1b}
C {lab_pin.sym} 920 0 0 0 {name=l42 sig_type=std_logic lab=t1b}
N 980 30 980 50 {lab=t1}
C {lab_pin.sym} 980 50 0 1 {name=l43 sig_type=std_logic lab=t1}
N 980 0 1100 0 {lab=vdd}
C {lab_pin.sym} 1100 0 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 960 140 0 0 {name=MLN1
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
model=nfet_01v8
spiceprefix=X}
N 980 110 980 90 {lab=t1}
C {lab_pin.sym} 980 90 0 1 {name=l45 sig_type=std_logic lab=t1}
N 940 140 920 140 {lab=t1b}
C {lab_pin.sym} 920 140 0 0 {name=l46 sig_type=std_logic lab=t1b}
N 980 170 980 190 {lab=vss}
C {lab_pin.sym} 980 190 0 1 {name=l47 sig_type=std_logic lab=vss}
N 980 140 1100 140 {lab=vss}
C {lab_pin.sym} 1100 140 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 960 280 0 0 {name=MLP2
W=4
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
N 980 250 980 230 {lab=vdd}
C {lab_pin.sym} 980 230 0 1 {name=l49 sig_type=std_logic lab=vdd}
N 940 280 920 280 {lab=t2b}
C {lab_pin.sym} 920 280 0 0 {name=l50 sig_type=std_logic lab=t2b}
N 980 310 980 330 {lab=t2}
C {lab_pin.sym} 980 330 0 1 {name=l51 sig_type=std_logic lab=t2}
N 980 280 1100 280 {lab=vdd}
C {lab_pin.sym} 1100 280 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 960 420 0 0 {name=MLN2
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
model=nfet_01v8
spiceprefix=X}
N 980 390 980 370 {lab=t2}
C {lab_pin.sym} 980 370 0 1 {name=l53 sig_type=std_logic lab=t2}
N 940 420 920 420 {lab=t2b}
C {lab_pin.sym} 920 420 0 0 {name=l54 sig_type=std_logic lab=t2b}
N 980 450 980 470 {lab=vss}
C {lab_pin.sym} 980 470 0 1 {name=l55 sig_type=std_logic lab=vss}
N 980 420 1100 420 {lab=vss}
C {lab_pin.sym} 1100 420 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 960 560 0 0 {name=MLP3
W=4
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
N 980 530 980 510 {lab=vdd}
C {lab_pin.sym} 980 510 0 1 {name=l57 sig_type=std_logic lab=vdd}
N 940 560 920 560 {lab=t3b}
C {lab_pin.sym} 920 560 0 0 {name=l58 sig_type=std_logic lab=t3b}
N 980 590 980 610 {lab=t3}
C {lab_pin.sym} 980 610 0 1 {name=l59 sig_type=std_logic lab=t3}
N 980 560 1100 560 {lab=vdd}
C {lab_pin.sym} 1100 560 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 960 700 0 0 {name=MLN3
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
model=nfet_01v8
spiceprefix=X}
N 980 670 980 650 {lab=t3}
C {lab_pin.sym} 980 650 0 1 {name=l61 sig_type=std_logic lab=t3}
N 940 700 920 700 {lab=t3b}
C {lab_pin.sym} 920 700 0 0 {name=l62 sig_type=std_logic lab=t3b}
N 980 730 980 750 {lab=vss}
C {lab_pin.sym} 980 750 0 1 {name=l63 sig_type=std_logic lab=vss}
N 980 700 1100 700 {lab=vss}
C {lab_pin.sym} 1100 700 0 1 {name=l64 sig_type=std_logic lab=vss}
T {branch t1} -60 930 0 0 0.5 0.5 {}
T {MIM, outp} -60 990 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1100 0 0 {name=CM1_1P model=cap_mim_m3_1 W=15.38 L=15.38 MF=1 spiceprefix=X}
N 0 1070 0 1050 {lab=outp}
C {lab_pin.sym} 0 1050 0 1 {name=l65 sig_type=std_logic lab=outp}
N 0 1130 0 1150 {lab=a1p}
C {lab_pin.sym} 0 1150 0 1 {name=l66 sig_type=std_logic lab=a1p}
T {MIM, outn} 260 990 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 1100 0 0 {name=CM1_1N model=cap_mim_m3_1 W=15.38 L=15.38 MF=1 spiceprefix=X}
N 320 1070 320 1050 {lab=outn}
C {lab_pin.sym} 320 1050 0 1 {name=l67 sig_type=std_logic lab=outn}
N 320 1130 320 1150 {lab=a1n}
C {lab_pin.sym} 320 1150 0 1 {name=l68 sig_type=std_logic lab=a1n}
T {switch} 580 990 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 1100 0 0 {name=MS1
W=40
L=0.15
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 660 1070 660 1050 {lab=a1p}
C {lab_pin.sym} 660 1050 0 1 {name=l69 sig_type=std_logic lab=a1p}
N 620 1100 600 1100 {lab=t1}
C {lab_pin.sym} 600 1100 0 0 {name=l70 sig_type=std_logic lab=t1}
N 660 1130 660 1150 {lab=a1n}
C {lab_pin.sym} 660 1150 0 1 {name=l71 sig_type=std_logic lab=a1n}
N 660 1100 780 1100 {lab=vss}
C {lab_pin.sym} 780 1100 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 640 1240 0 0 {name=RS1P W=0.35 L=13.58 model=res_xhigh_po spiceprefix=X mult=1}
N 640 1210 640 1190 {lab=a1p}
C {lab_pin.sym} 640 1190 0 1 {name=l73 sig_type=std_logic lab=a1p}
N 640 1270 640 1290 {lab=nb1}
C {lab_pin.sym} 640 1290 0 1 {name=l74 sig_type=std_logic lab=nb1}
N 620 1240 600 1240 {lab=vss}
C {lab_pin.sym} 600 1240 0 0 {name=l75 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 640 1380 0 0 {name=RS1N W=0.35 L=13.58 model=res_xhigh_po spiceprefix=X mult=1}
N 640 1350 640 1330 {lab=a1n}
C {lab_pin.sym} 640 1330 0 1 {name=l76 sig_type=std_logic lab=a1n}
N 640 1410 640 1430 {lab=nb1}
C {lab_pin.sym} 640 1430 0 1 {name=l77 sig_type=std_logic lab=nb1}
N 620 1380 600 1380 {lab=vss}
C {lab_pin.sym} 600 1380 0 0 {name=l78 sig_type=std_logic lab=vss}
T {driver} 900 990 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 1100 0 0 {name=MDP1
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
N 980 1070 980 1050 {lab=vbias}
C {lab_pin.sym} 980 1050 0 1 {name=l79 sig_type=std_logic lab=vbias}
N 940 1100 920 1100 {lab=t1}
C {lab_pin.sym} 920 1100 0 0 {name=l80 sig_type=std_logic lab=t1}
N 980 1130 980 1150 {lab=nb1}
C {lab_pin.sym} 980 1150 0 1 {name=l81 sig_type=std_logic lab=nb1}
N 980 1100 1100 1100 {lab=vbias}
C {lab_pin.sym} 1100 1100 0 1 {name=l82 sig_type=std_logic lab=vbias}
C {sky130_fd_pr/nfet_01v8.sym} 960 1240 0 0 {name=MDN1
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
N 980 1210 980 1190 {lab=nb1}
C {lab_pin.sym} 980 1190 0 1 {name=l83 sig_type=std_logic lab=nb1}
N 940 1240 920 1240 {lab=t1}
C {lab_pin.sym} 920 1240 0 0 {name=l84 sig_type=std_logic lab=t1}
N 980 1270 980 1290 {lab=vss}
C {lab_pin.sym} 980 1290 0 1 {name=l85 sig_type=std_logic lab=vss}
N 980 1240 1100 1240 {lab=vss}
C {lab_pin.sym} 1100 1240 0 1 {name=l86 sig_type=std_logic lab=vss}
T {branch t2} -60 1610 0 0 0.5 0.5 {}
T {MIM, outp} -60 1670 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1780 0 0 {name=CM2_1P model=cap_mim_m3_1 W=22.32 L=22.32 MF=1 spiceprefix=X}
N 0 1750 0 1730 {lab=outp}
C {lab_pin.sym} 0 1730 0 1 {name=l87 sig_type=std_logic lab=outp}
N 0 1810 0 1830 {lab=a2p}
C {lab_pin.sym} 0 1830 0 1 {name=l88 sig_type=std_logic lab=a2p}
T {MIM, outn} 260 1670 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 1780 0 0 {name=CM2_1N model=cap_mim_m3_1 W=22.32 L=22.32 MF=1 spiceprefix=X}
N 320 1750 320 1730 {lab=outn}
C {lab_pin.sym} 320 1730 0 1 {name=l89 sig_type=std_logic lab=outn}
N 320 1810 320 1830 {lab=a2n}
C {lab_pin.sym} 320 1830 0 1 {name=l90 sig_type=std_logic lab=a2n}
T {switch} 580 1670 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 1780 0 0 {name=MS2
W=120
L=0.15
nf=24
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 660 1750 660 1730 {lab=a2p}
C {lab_pin.sym} 660 1730 0 1 {name=l91 sig_type=std_logic lab=a2p}
N 620 1780 600 1780 {lab=t2}
C {lab_pin.sym} 600 1780 0 0 {name=l92 sig_type=std_logic lab=t2}
N 660 1810 660 1830 {lab=a2n}
C {lab_pin.sym} 660 1830 0 1 {name=l93 sig_type=std_logic lab=a2n}
N 660 1780 780 1780 {lab=vss}
C {lab_pin.sym} 780 1780 0 1 {name=l94 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 640 1920 0 0 {name=RS2P W=0.35 L=13.58 model=res_xhigh_po spiceprefix=X mult=1}
N 640 1890 640 1870 {lab=a2p}
C {lab_pin.sym} 640 1870 0 1 {name=l95 sig_type=std_logic lab=a2p}
N 640 1950 640 1970 {lab=nb2}
C {lab_pin.sym} 640 1970 0 1 {name=l96 sig_type=std_logic lab=nb2}
N 620 1920 600 1920 {lab=vss}
C {lab_pin.sym} 600 1920 0 0 {name=l97 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 640 2060 0 0 {name=RS2N W=0.35 L=13.58 model=res_xhigh_po spiceprefix=X mult=1}
N 640 2030 640 2010 {lab=a2n}
C {lab_pin.sym} 640 2010 0 1 {name=l98 sig_type=std_logic lab=a2n}
N 640 2090 640 2110 {lab=nb2}
C {lab_pin.sym} 640 2110 0 1 {name=l99 sig_type=std_logic lab=nb2}
N 620 2060 600 2060 {lab=vss}
C {lab_pin.sym} 600 2060 0 0 {name=l100 sig_type=std_logic lab=vss}
T {driver} 900 1670 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 1780 0 0 {name=MDP2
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
N 980 1750 980 1730 {lab=vbias}
C {lab_pin.sym} 980 1730 0 1 {name=l101 sig_type=std_logic lab=vbias}
N 940 1780 920 1780 {lab=t2}
C {lab_pin.sym} 920 1780 0 0 {name=l102 sig_type=std_logic lab=t2}
N 980 1810 980 1830 {lab=nb2}
C {lab_pin.sym} 980 1830 0 1 {name=l103 sig_type=std_logic lab=nb2}
N 980 1780 1100 1780 {lab=vbias}
C {lab_pin.sym} 1100 1780 0 1 {name=l104 sig_type=std_logic lab=vbias}
C {sky130_fd_pr/nfet_01v8.sym} 960 1920 0 0 {name=MDN2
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
N 980 1890 980 1870 {lab=nb2}
C {lab_pin.sym} 980 1870 0 1 {name=l105 sig_type=std_logic lab=nb2}
N 940 1920 920 1920 {lab=t2}
C {lab_pin.sym} 920 1920 0 0 {name=l106 sig_type=std_logic lab=t2}
N 980 1950 980 1970 {lab=vss}
C {lab_pin.sym} 980 1970 0 1 {name=l107 sig_type=std_logic lab=vss}
N 980 1920 1100 1920 {lab=vss}
C {lab_pin.sym} 1100 1920 0 1 {name=l108 sig_type=std_logic lab=vss}
T {branch t3} -60 2290 0 0 0.5 0.5 {}
T {MIM, outp} -60 2350 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2460 0 0 {name=CM3_1P model=cap_mim_m3_1 W=25.65 L=25.65 MF=1 spiceprefix=X}
N 0 2430 0 2410 {lab=outp}
C {lab_pin.sym} 0 2410 0 1 {name=l109 sig_type=std_logic lab=outp}
N 0 2490 0 2510 {lab=a3p}
C {lab_pin.sym} 0 2510 0 1 {name=l110 sig_type=std_logic lab=a3p}
T {MIM, outn} 260 2350 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 2460 0 0 {name=CM3_1N model=cap_mim_m3_1 W=25.65 L=25.65 MF=1 spiceprefix=X}
N 320 2430 320 2410 {lab=outn}
C {lab_pin.sym} 320 2410 0 1 {name=l111 sig_type=std_logic lab=outn}
N 320 2490 320 2510 {lab=a3n}
C {lab_pin.sym} 320 2510 0 1 {name=l112 sig_type=std_logic lab=a3n}
T {switch} 580 2350 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 2460 0 0 {name=MS3
W=120
L=0.15
nf=24
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 660 2430 660 2410 {lab=a3p}
C {lab_pin.sym} 660 2410 0 1 {name=l113 sig_type=std_logic lab=a3p}
N 620 2460 600 2460 {lab=t3}
C {lab_pin.sym} 600 2460 0 0 {name=l114 sig_type=std_logic lab=t3}
N 660 2490 660 2510 {lab=a3n}
C {lab_pin.sym} 660 2510 0 1 {name=l115 sig_type=std_logic lab=a3n}
N 660 2460 780 2460 {lab=vss}
C {lab_pin.sym} 780 2460 0 1 {name=l116 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 640 2600 0 0 {name=RS3P W=0.35 L=13.58 model=res_xhigh_po spiceprefix=X mult=1}
N 640 2570 640 2550 {lab=a3p}
C {lab_pin.sym} 640 2550 0 1 {name=l117 sig_type=std_logic lab=a3p}
N 640 2630 640 2650 {lab=nb3}
C {lab_pin.sym} 640 2650 0 1 {name=l118 sig_type=std_logic lab=nb3}
N 620 2600 600 2600 {lab=vss}
C {lab_pin.sym} 600 2600 0 0 {name=l119 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 640 2740 0 0 {name=RS3N W=0.35 L=13.58 model=res_xhigh_po spiceprefix=X mult=1}
N 640 2710 640 2690 {lab=a3n}
C {lab_pin.sym} 640 2690 0 1 {name=l120 sig_type=std_logic lab=a3n}
N 640 2770 640 2790 {lab=nb3}
C {lab_pin.sym} 640 2790 0 1 {name=l121 sig_type=std_logic lab=nb3}
N 620 2740 600 2740 {lab=vss}
C {lab_pin.sym} 600 2740 0 0 {name=l122 sig_type=std_logic lab=vss}
T {driver} 900 2350 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 2460 0 0 {name=MDP3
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
N 980 2430 980 2410 {lab=vbias}
C {lab_pin.sym} 980 2410 0 1 {name=l123 sig_type=std_logic lab=vbias}
N 940 2460 920 2460 {lab=t3}
C {lab_pin.sym} 920 2460 0 0 {name=l124 sig_type=std_logic lab=t3}
N 980 2490 980 2510 {lab=nb3}
C {lab_pin.sym} 980 2510 0 1 {name=l125 sig_type=std_logic lab=nb3}
N 980 2460 1100 2460 {lab=vbias}
C {lab_pin.sym} 1100 2460 0 1 {name=l126 sig_type=std_logic lab=vbias}
C {sky130_fd_pr/nfet_01v8.sym} 960 2600 0 0 {name=MDN3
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
N 980 2570 980 2550 {lab=nb3}
C {lab_pin.sym} 980 2550 0 1 {name=l127 sig_type=std_logic lab=nb3}
N 940 2600 920 2600 {lab=t3}
C {lab_pin.sym} 920 2600 0 0 {name=l128 sig_type=std_logic lab=t3}
N 980 2630 980 2650 {lab=vss}
C {lab_pin.sym} 980 2650 0 1 {name=l129 sig_type=std_logic lab=vss}
N 980 2600 1100 2600 {lab=vss}
C {lab_pin.sym} 1100 2600 0 1 {name=l130 sig_type=std_logic lab=vss}
