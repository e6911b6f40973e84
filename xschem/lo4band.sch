v {xschem version=3.4.7 file_version=1.2 * Written by DECOR (::decor::xschem::write_cells) from the sizes. Write it again instead of editing it.
}
G {}
K {}
V {}
S {}
E {}
T {lo4band} -400 -380 0 0 0.6 0.6 {}
T {Four-band LC VCO: the core, the met5 spiral between outp and outn, the always-on varactor pair,
the three thermometer MIM branches with their decoder, and the vbias divider with its decoupling.
Written by DECOR from the sizes.} -400 -330 0 0 0.3 0.3 {}
C {iopin.sym} -400 -160 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -120 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -80 0 0 {name=p3 lab=ibias}
C {ipin.sym} -400 -40 0 0 {name=p4 lab=vtune}
C {ipin.sym} -400 0 0 0 {name=p5 lab=b0}
C {ipin.sym} -400 40 0 0 {name=p6 lab=b1}
C {opin.sym} -400 80 0 0 {name=p7 lab=outp}
C {opin.sym} -400 120 0 0 {name=p8 lab=outn}
T {core} -60 -210 0 0 0.4 0.4 {}
C {lo4band_core.sym} 0 0 0 0 {name=XCORE}
N 0 -120 0 -140 {lab=vdd}
C {lab_pin.sym} 0 -140 0 1 {name=l1 sig_type=std_logic lab=vdd}
N 0 120 0 140 {lab=vss}
C {lab_pin.sym} 0 140 0 1 {name=l2 sig_type=std_logic lab=vss}
N -140 -60 -160 -60 {lab=ibias}
C {lab_pin.sym} -160 -60 0 0 {name=l3 sig_type=std_logic lab=ibias}
N 140 -20 160 -20 {lab=outp}
C {lab_pin.sym} 160 -20 0 1 {name=l4 sig_type=std_logic lab=outp}
N 140 20 160 20 {lab=outn}
C {lab_pin.sym} 160 20 0 1 {name=l5 sig_type=std_logic lab=outn}
N -140 -20 -160 -20 {lab=t1}
C {lab_pin.sym} -160 -20 0 0 {name=l6 sig_type=std_logic lab=t1}
N -140 20 -160 20 {lab=t2}
C {lab_pin.sym} -160 20 0 0 {name=l7 sig_type=std_logic lab=t2}
N -140 60 -160 60 {lab=t3}
C {lab_pin.sym} -160 60 0 0 {name=l8 sig_type=std_logic lab=t3}
T {spiral} 580 -170 0 0 0.4 0.4 {}
C {lo4band_spiral.sym} 640 0 0 0 {name=XSPIRAL}
N 640 -80 640 -100 {lab=outp}
C {lab_pin.sym} 640 -100 0 1 {name=l9 sig_type=std_logic lab=outp}
N 640 80 640 100 {lab=outn}
C {lab_pin.sym} 640 100 0 1 {name=l10 sig_type=std_logic lab=outn}
T {varactor pair} 1220 -170 0 0 0.4 0.4 {}
C {lo4band_varactor.sym} 1280 0 0 0 {name=XVARACTOR}
N 1420 -20 1440 -20 {lab=outp}
C {lab_pin.sym} 1440 -20 0 1 {name=l11 sig_type=std_logic lab=outp}
N 1420 20 1440 20 {lab=outn}
C {lab_pin.sym} 1440 20 0 1 {name=l12 sig_type=std_logic lab=outn}
N 1140 -20 1120 -20 {lab=vtune}
C {lab_pin.sym} 1120 -20 0 0 {name=l13 sig_type=std_logic lab=vtune}
N 1140 20 1120 20 {lab=vbias}
C {lab_pin.sym} 1120 20 0 0 {name=l14 sig_type=std_logic lab=vbias}
N 1280 80 1280 100 {lab=vss}
C {lab_pin.sym} 1280 100 0 1 {name=l15 sig_type=std_logic lab=vss}
T {switched bank} 1860 -230 0 0 0.4 0.4 {}
C {lo4band_bank.sym} 1920 0 0 0 {name=XBANK}
N 2060 -80 2080 -80 {lab=outp}
C {lab_pin.sym} 2080 -80 0 1 {name=l16 sig_type=std_logic lab=outp}
N 2060 -40 2080 -40 {lab=outn}
C {lab_pin.sym} 2080 -40 0 1 {name=l17 sig_type=std_logic lab=outn}
N 1780 -40 1760 -40 {lab=vbias}
C {lab_pin.sym} 1760 -40 0 0 {name=l18 sig_type=std_logic lab=vbias}
N 1780 0 1760 0 {lab=b0}
C {lab_pin.sym} 1760 0 0 0 {name=l19 sig_type=std_logic lab=b0}
N 1780 40 1760 40 {lab=b1}
C {lab_pin.sym} 1760 40 0 0 {name=l20 sig_type=std_logic lab=b1}
N 1920 -140 1920 -160 {lab=vdd}
C {lab_pin.sym} 1920 -160 0 1 {name=l21 sig_type=std_logic lab=vdd}
N 1920 140 1920 160 {lab=vss}
C {lab_pin.sym} 1920 160 0 1 {name=l22 sig_type=std_logic lab=vss}
N 2060 0 2080 0 {lab=t1}
C {lab_pin.sym} 2080 0 0 1 {name=l23 sig_type=std_logic lab=t1}
N 2060 40 2080 40 {lab=t2}
C {lab_pin.sym} 2080 40 0 1 {name=l24 sig_type=std_logic lab=t2}
N 2060 80 2080 80 {lab=t3}
C {lab_pin.sym} 2080 80 0 1 {name=l25 sig_type=std_logic lab=t3}
T {divider, vdd to vbias} 2500 -110 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_xhigh_po.sym} 2560 0 0 0 {name=RT1 W=0.35 L=5.45 model=res_xhigh_po spiceprefix=X mult=1}
N 2560 -30 2560 -50 {lab=vdd}
C {lab_pin.sym} 2560 -50 0 1 {name=l26 sig_type=std_logic lab=vdd}
N 2560 30 2560 50 {lab=div_top1}
C {lab_pin.sym} 2560 50 0 1 {name=l27 sig_type=std_logic lab=div_top1}
N 2540 0 2520 0 {lab=vss}
C {lab_pin.sym} 2520 0 0 0 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 2560 140 0 0 {name=RT2 W=0.35 L=5.45 model=res_xhigh_po spiceprefix=X mult=1}
N 2560 110 2560 90 {lab=div_top1}
C {lab_pin.sym} 2560 90 0 1 {name=l29 sig_type=std_logic lab=div_top1}
N 2560 170 2560 190 {lab=div_top2}
C {lab_pin.sym} 2560 190 0 1 {name=l30 sig_type=std_logic lab=div_top2}
N 2540 140 2520 140 {lab=vss}
C {lab_pin.sym} 2520 140 0 0 {name=l31 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 2560 280 0 0 {name=RT3 W=0.35 L=5.45 model=res_xhigh_po spiceprefix=X mult=1}
N 2560 250 2560 230 {lab=div_top2}
C {lab_pin.sym} 2560 230 0 1 {name=l32 sig_type=std_logic lab=div_top2}
N 2560 310 2560 330 {lab=div_top3}
C {lab_pin.sym} 2560 330 0 1 {name=l33 sig_type=std_logic lab=div_top3}
N 2540 280 2520 280 {lab=vss}
C {lab_pin.sym} 2520 280 0 0 {name=l34 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 2560 420 0 0 {name=RT4 W=0.35 L=5.45 model=res_xhigh_po spiceprefix=X mult=1}
N 2560 390 2560 370 {lab=div_top3}
C {lab_pin.sym} 2560 370 0 1 {name=l35 sig_type=std_logic lab=div_top3}
N 2560 450 2560 470 {lab=vbias}
C {lab_pin.sym} 2560 470 0 1 {name=l36 sig_type=std_logic lab=vbias}
N 2540 420 2520 420 {lab=vss}
C {lab_pin.sym} 2520 420 0 0 {name=l37 sig_type=std_logic lab=vss}
T {divider, vbias to vss} 2820 -110 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_xhigh_po.sym} 2880 0 0 0 {name=RB1 W=0.35 L=5.45 model=res_xhigh_po spiceprefix=X mult=1}
N 2880 -30 2880 -50 {lab=vbias}
C {lab_pin.sym} 2880 -50 0 1 {name=l38 sig_type=std_logic lab=vbias}
N 2880 30 2880 50 {lab=div_bottom1}
C {lab_pin.sym} 2880 50 0 1 {name=l39 sig_type=std_logic lab=div_bottom1}
N 2860 0 2840 0 {lab=vss}
C {lab_pin.sym} 2840 0 0 0 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 2880 140 0 0 {name=RB2 W=0.35 L=5.45 model=res_xhigh_po spiceprefix=X mult=1}
N 2880 110 2880 90 {lab=div_bottom1}
C {lab_pin.sym} 2880 90 0 1 {name=l41 sig_type=std_logic lab=div_bottom1}
N 2880 170 2880 190 {lab=div_bottom2}
C {lab_pin.sym} 2880 190 0 1 {name=l42 sig_type=std_logic lab=div_bottom2}
N 2860 140 2840 140 {lab=vss}
C {lab_pin.sym} 2840 140 0 0 {name=l43 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 2880 280 0 0 {name=RB3 W=0.35 L=5.45 model=res_xhigh_po spiceprefix=X mult=1}
N 2880 250 2880 230 {lab=div_bottom2}
C {lab_pin.sym} 2880 230 0 1 {name=l44 sig_type=std_logic lab=div_bottom2}
N 2880 310 2880 330 {lab=div_bottom3}
C {lab_pin.sym} 2880 330 0 1 {name=l45 sig_type=std_logic lab=div_bottom3}
N 2860 280 2840 280 {lab=vss}
C {lab_pin.sym} 2840 280 0 0 {name=l46 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 2880 420 0 0 {name=RB4 W=0.35 L=5.45 model=res_xhigh_po spiceprefix=X mult=1}
N 2880 390 2880 370 {lab=div_bottom3}
C {lab_pin.sym} 2880 370 0 1 {name=l47 sig_type=std_logic lab=div_bottom3}
N 2880 450 2880 470 {lab=div_bottom4}
C {lab_pin.sym} 2880 470 0 1 {name=l48 sig_type=std_logic lab=div_bottom4}
N 2860 420 2840 420 {lab=vss}
C {lab_pin.sym} 2840 420 0 0 {name=l49 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 2880 560 0 0 {name=RB5 W=0.35 L=5.45 model=res_xhigh_po spiceprefix=X mult=1}
N 2880 530 2880 510 {lab=div_bottom4}
C {lab_pin.sym} 2880 510 0 1 {name=l50 sig_type=std_logic lab=div_bottom4}
N 2880 590 2880 610 {lab=vss}
C {lab_pin.sym} 2880 610 0 1 {name=l51 sig_type=std_logic lab=vss}
N 2860 560 2840 560 {lab=vss}
C {lab_pin.sym} 2840 560 0 0 {name=l52 sig_type=std_logic lab=vss}
T {vbias decoupling} 3140 -110 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3200 0 0 0 {name=CD1 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
N 3200 -30 3200 -50 {lab=vbias}
C {lab_pin.sym} 3200 -50 0 1 {name=l53 sig_type=std_logic lab=vbias}
N 3200 30 3200 50 {lab=vss}
C {lab_pin.sym} 3200 50 0 1 {name=l54 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3200 140 0 0 {name=CD2 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
N 3200 110 3200 90 {lab=vbias}
C {lab_pin.sym} 3200 90 0 1 {name=l55 sig_type=std_logic lab=vbias}
N 3200 170 3200 190 {lab=vss}
C {lab_pin.sym} 3200 190 0 1 {name=l56 sig_type=std_logic lab=vss}
