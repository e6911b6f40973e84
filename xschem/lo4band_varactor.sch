v {xschem version=3.4.7 file_version=1.2 * Written by DECOR (::decor::xschem::write_cells) from the sizes. Write it again instead of editing it.
}
G {}
K {}
V {}
S {}
E {}
T {lo4band varactor} -400 -380 0 0 0.6 0.6 {}
T {Always-on varactor pair. Each gate is coupled to its tank node through MIM and biased at vbias
through res_xhigh_po, and the n-well sits on vtune, so frequency rises with vtune. Written by DECOR from the sizes.} -400 -330 0 0 0.3 0.3 {}
C {iopin.sym} -400 -160 0 0 {name=p1 lab=outp}
C {iopin.sym} -400 -120 0 0 {name=p2 lab=outn}
C {ipin.sym} -400 -80 0 0 {name=p3 lab=vtune}
C {ipin.sym} -400 -40 0 0 {name=p4 lab=vbias}
C {iopin.sym} -400 0 0 0 {name=p5 lab=vss}
T {coupling, outp} -60 -110 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CG1P model=cap_mim_m3_1 W=29.34 L=29.34 MF=1 spiceprefix=X}
N 0 -30 0 -50 {lab=outp}
C {lab_pin.sym} 0 -50 0 1 {name=l1 sig_type=std_logic lab=outp}
N 0 30 0 50 {lab=gp}
C {lab_pin.sym} 0 50 0 1 {name=l2 sig_type=std_logic lab=gp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 140 0 0 {name=CG2P model=cap_mim_m3_1 W=29.34 L=29.34 MF=1 spiceprefix=X}
N 0 110 0 90 {lab=outp}
C {lab_pin.sym} 0 90 0 1 {name=l3 sig_type=std_logic lab=outp}
N 0 170 0 190 {lab=gp}
C {lab_pin.sym} 0 190 0 1 {name=l4 sig_type=std_logic lab=gp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 280 0 0 {name=CG3P model=cap_mim_m3_1 W=29.34 L=29.34 MF=1 spiceprefix=X}
N 0 250 0 230 {lab=outp}
C {lab_pin.sym} 0 230 0 1 {name=l5 sig_type=std_logic lab=outp}
N 0 310 0 330 {lab=gp}
C {lab_pin.sym} 0 330 0 1 {name=l6 sig_type=std_logic lab=gp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 420 0 0 {name=CG4P model=cap_mim_m3_1 W=29.34 L=29.34 MF=1 spiceprefix=X}
N 0 390 0 370 {lab=outp}
C {lab_pin.sym} 0 370 0 1 {name=l7 sig_type=std_logic lab=outp}
N 0 450 0 470 {lab=gp}
C {lab_pin.sym} 0 470 0 1 {name=l8 sig_type=std_logic lab=gp}
T {varactors, outp} 260 -110 0 0 0.4 0.4 {}
C {lo4band_cap_var.sym} 320 0 0 0 {name=CV1P model=cap_var_lvt W=4.86 L=0.18 VM=19 spiceprefix=X}
N 320 -30 320 -50 {lab=gp}
C {lab_pin.sym} 320 -50 0 1 {name=l9 sig_type=std_logic lab=gp}
N 320 30 320 50 {lab=vtune}
C {lab_pin.sym} 320 50 0 1 {name=l10 sig_type=std_logic lab=vtune}
N 280 20 260 20 {lab=vss}
C {lab_pin.sym} 260 20 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lo4band_cap_var.sym} 320 140 0 0 {name=CV2P model=cap_var_lvt W=4.86 L=0.18 VM=19 spiceprefix=X}
N 320 110 320 90 {lab=gp}
C {lab_pin.sym} 320 90 0 1 {name=l12 sig_type=std_logic lab=gp}
N 320 170 320 190 {lab=vtune}
C {lab_pin.sym} 320 190 0 1 {name=l13 sig_type=std_logic lab=vtune}
N 280 160 260 160 {lab=vss}
C {lab_pin.sym} 260 160 0 0 {name=l14 sig_type=std_logic lab=vss}
C {lo4band_cap_var.sym} 320 280 0 0 {name=CV3P model=cap_var_lvt W=4.86 L=0.18 VM=19 spiceprefix=X}
N 320 250 320 230 {lab=gp}
C {lab_pin.sym} 320 230 0 1 {name=l15 sig_type=std_logic lab=gp}
N 320 310 320 330 {lab=vtune}
C {lab_pin.sym} 320 330 0 1 {name=l16 sig_type=std_logic lab=vtune}
N 280 300 260 300 {lab=vss}
C {lab_pin.sym} 260 300 0 0 {name=l17 sig_type=std_logic lab=vss}
C {lo4band_cap_var.sym} 320 420 0 0 {name=CV4P model=cap_var_lvt W=4.86 L=0.18 VM=19 spiceprefix=X}
N 320 390 320 370 {lab=gp}
C {lab_pin.sym} 320 370 0 1 {name=l18 sig_type=std_logic lab=gp}
N 320 450 320 470 {lab=vtune}
C {lab_pin.sym} 320 470 0 1 {name=l19 sig_type=std_logic lab=vtune}
N 280 440 260 440 {lab=vss}
C {lab_pin.sym} 260 440 0 0 {name=l20 sig_type=std_logic lab=vss}
C {lo4band_cap_var.sym} 320 560 0 0 {name=CV5P model=cap_var_lvt W=4.86 L=0.18 VM=19 spiceprefix=X}
N 320 530 320 510 {lab=gp}
C {lab_pin.sym} 320 510 0 1 {name=l21 sig_type=std_logic lab=gp}
N 320 590 320 610 {lab=vtune}
C {lab_pin.sym} 320 610 0 1 {name=l22 sig_type=std_logic lab=vtune}
N 280 580 260 580 {lab=vss}
C {lab_pin.sym} 260 580 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lo4band_cap_var.sym} 320 700 0 0 {name=CV6P model=cap_var_lvt W=4.86 L=0.18 VM=19 spiceprefix=X}
N 320 670 320 650 {lab=gp}
C {lab_pin.sym} 320 650 0 1 {name=l24 sig_type=std_logic lab=gp}
N 320 730 320 750 {lab=vtune}
C {lab_pin.sym} 320 750 0 1 {name=l25 sig_type=std_logic lab=vtune}
N 280 720 260 720 {lab=vss}
C {lab_pin.sym} 260 720 0 0 {name=l26 sig_type=std_logic lab=vss}
C {lo4band_cap_var.sym} 320 840 0 0 {name=CV7P model=cap_var_lvt W=4.86 L=0.18 VM=19 spiceprefix=X}
N 320 810 320 790 {lab=gp}
C {lab_pin.sym} 320 790 0 1 {name=l27 sig_type=std_logic lab=gp}
N 320 870 320 890 {lab=vtune}
C {lab_pin.sym} 320 890 0 1 {name=l28 sig_type=std_logic lab=vtune}
N 280 860 260 860 {lab=vss}
C {lab_pin.sym} 260 860 0 0 {name=l29 sig_type=std_logic lab=vss}
C {lo4band_cap_var.sym} 320 980 0 0 {name=CV8P model=cap_var_lvt W=4.86 L=0.18 VM=19 spiceprefix=X}
N 320 950 320 930 {lab=gp}
C {lab_pin.sym} 320 930 0 1 {name=l30 sig_type=std_logic lab=gp}
N 320 1010 320 1030 {lab=vtune}
C {lab_pin.sym} 320 1030 0 1 {name=l31 sig_type=std_logic lab=vtune}
N 280 1000 260 1000 {lab=vss}
C {lab_pin.sym} 260 1000 0 0 {name=l32 sig_type=std_logic lab=vss}
C {lo4band_cap_var.sym} 320 1120 0 0 {name=CV9P model=cap_var_lvt W=4.86 L=0.18 VM=19 spiceprefix=X}
N 320 1090 320 1070 {lab=gp}
C {lab_pin.sym} 320 1070 0 1 {name=l33 sig_type=std_logic lab=gp}
N 320 1150 320 1170 {lab=vtune}
C {lab_pin.sym} 320 1170 0 1 {name=l34 sig_type=std_logic lab=vtune}
N 280 1140 260 1140 {lab=vss}
C {lab_pin.sym} 260 1140 0 0 {name=l35 sig_type=std_logic lab=vss}
T {bias, outp} 580 -110 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_xhigh_po.sym} 640 0 0 0 {name=RG1P W=0.35 L=33.91 model=res_xhigh_po spiceprefix=X mult=1}
N 640 -30 640 -50 {lab=gp}
C {lab_pin.sym} 640 -50 0 1 {name=l36 sig_type=std_logic lab=gp}
N 640 30 640 50 {lab=gp1}
C {lab_pin.sym} 640 50 0 1 {name=l37 sig_type=std_logic lab=gp1}
N 620 0 600 0 {lab=vss}
C {lab_pin.sym} 600 0 0 0 {name=l38 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 640 140 0 0 {name=RG2P W=0.35 L=33.91 model=res_xhigh_po spiceprefix=X mult=1}
N 640 110 640 90 {lab=gp1}
C {lab_pin.sym} 640 90 0 1 {name=l39 sig_type=std_logic lab=gp1}
N 640 170 640 190 {lab=gp2}
C {lab_pin.sym} 640 190 0 1 {name=l40 sig_type=std_logic lab=gp2}
N 620 140 600 140 {lab=vss}
C {lab_pin.sym} 600 140 0 0 {name=l41 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 640 280 0 0 {name=RG3P W=0.35 L=33.91 model=res_xhigh_po spiceprefix=X mult=1}
N 640 250 640 230 {lab=gp2}
C {lab_pin.sym} 640 230 0 1 {name=l42 sig_type=std_logic lab=gp2}
N 640 310 640 330 {lab=gp3}
C {lab_pin.sym} 640 330 0 1 {name=l43 sig_type=std_logic lab=gp3}
N 620 280 600 280 {lab=vss}
C {lab_pin.sym} 600 280 0 0 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 640 420 0 0 {name=RG4P W=0.35 L=33.91 model=res_xhigh_po spiceprefix=X mult=1}
N 640 390 640 370 {lab=gp3}
C {lab_pin.sym} 640 370 0 1 {name=l45 sig_type=std_logic lab=gp3}
N 640 450 640 470 {lab=vbias}
C {lab_pin.sym} 640 470 0 1 {name=l46 sig_type=std_logic lab=vbias}
N 620 420 600 420 {lab=vss}
C {lab_pin.sym} 600 420 0 0 {name=l47 sig_type=std_logic lab=vss}
T {coupling, outn} 900 -110 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 0 0 0 {name=CG1N model=cap_mim_m3_1 W=29.34 L=29.34 MF=1 spiceprefix=X}
N 960 -30 960 -50 {lab=outn}
C {lab_pin.sym} 960 -50 0 1 {name=l48 sig_type=std_logic lab=outn}
N 960 30 960 50 {lab=gn}
C {lab_pin.sym} 960 50 0 1 {name=l49 sig_type=std_logic lab=gn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 140 0 0 {name=CG2N model=cap_mim_m3_1 W=29.34 L=29.34 MF=1 spiceprefix=X}
N 960 110 960 90 {lab=outn}
C {lab_pin.sym} 960 90 0 1 {name=l50 sig_type=std_logic lab=outn}
N 960 170 960 190 {lab=gn}
C {lab_pin.sym} 960 190 0 1 {name=l51 sig_type=std_logic lab=gn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 280 0 0 {name=CG3N model=cap_mim_m3_1 W=29.34 L=29.34 MF=1 spiceprefix=X}
N 960 250 960 230 {lab=outn}
C {lab_pin.sym} 960 230 0 1 {name=l52 sig_type=std_logic lab=outn}
N 960 310 960 330 {lab=gn}
C {lab_pin.sym} 960 330 0 1 {name=l53 sig_type=std_logic lab=gn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 420 0 0 {name=CG4N model=cap_mim_m3_1 W=29.34 L=29.34 MF=1 spiceprefix=X}
N 960 390 960 370 {lab=outn}
C {lab_pin.sym} 960 370 0 1 {name=l54 sig_type=std_logic lab=outn}
N 960 450 960 470 {lab=gn}
C {lab_pin.sym} 960 470 0 1 {name=l55 sig_type=std_logic lab=gn}
T {varactors, outn} 1220 -110 0 0 0.4 0.4 {}
C {lo4band_cap_var.sym} 1280 0 0 0 {name=CV1N model=cap_var_lvt W=4.86 L=0.18 VM=19 spiceprefix=X}
N 1280 -30 1280 -50 {lab=gn}
C {lab_pin.sym} 1280 -50 0 1 {name=l56 sig_type=std_logic lab=gn}
N 1280 30 1280 50 {lab=vtune}
C {lab_pin.sym} 1280 50 0 1 {name=l57 sig_type=std_logic lab=vtune}
N 1240 20 1220 20 {lab=vss}
C {lab_pin.sym} 1220 20 0 0 {name=l58 sig_type=std_logic lab=vss}
C {lo4band_cap_var.sym} 1280 140 0 0 {name=CV2N model=cap_var_lvt W=4.86 L=0.18 VM=19 spiceprefix=X}
N 1280 110 1280 90 {lab=gn}
C {lab_pin.sym} 1280 90 0 1 {name=l59 sig_type=std_logic lab=gn}
N 1280 170 1280 190 {lab=vtune}
C {lab_pin.sym} 1280 190 0 1 {name=l60 sig_type=std_logic lab=vtune}
N 1240 160 1220 160 {lab=vss}
C {lab_pin.sym} 1220 160 0 0 {name=l61 sig_type=std_logic lab=vss}
C {lo4band_cap_var.sym} 1280 280 0 0 {name=CV3N model=cap_var_lvt W=4.86 L=0.18 VM=19 spiceprefix=X}
N 1280 250 1280 230 {lab=gn}
C {lab_pin.sym} 1280 230 0 1 {name=l62 sig_type=std_logic lab=gn}
N 1280 310 1280 330 {lab=vtune}
C {lab_pin.sym} 1280 330 0 1 {name=l63 sig_type=std_logic lab=vtune}
N 1240 300 1220 300 {lab=vss}
C {lab_pin.sym} 1220 300 0 0 {name=l64 sig_type=std_logic lab=vss}
C {lo4band_cap_var.sym} 1280 420 0 0 {name=CV4N model=cap_var_lvt W=4.86 L=0.18 VM=19 spiceprefix=X}
N 1280 390 1280 370 {lab=gn}
C {lab_pin.sym} 1280 370 0 1 {name=l65 sig_type=std_logic lab=gn}
N 1280 450 1280 470 {lab=vtune}
C {lab_pin.sym} 1280 470 0 1 {name=l66 sig_type=std_logic lab=vtune}
N 1240 440 1220 440 {lab=vss}
C {lab_pin.sym} 1220 440 0 0 {name=l67 sig_type=std_logic lab=vss}
C {lo4band_cap_var.sym} 1280 560 0 0 {name=CV5N model=cap_var_lvt W=4.86 L=0.18 VM=19 spiceprefix=X}
N 1280 530 1280 510 {lab=gn}
C {lab_pin.sym} 1280 510 0 1 {name=l68 sig_type=std_logic lab=gn}
N 1280 590 1280 610 {lab=vtune}
C {lab_pin.sym} 1280 610 0 1 {name=l69 sig_type=std_logic lab=vtune}
N 1240 580 1220 580 {lab=vss}
C {lab_pin.sym} 1220 580 0 0 {name=l70 sig_type=std_logic lab=vss}
C {lo4band_cap_var.sym} 1280 700 0 0 {name=CV6N model=cap_var_lvt W=4.86 L=0.18 VM=19 spiceprefix=X}
N 1280 670 1280 650 {lab=gn}
C {lab_pin.sym} 1280 650 0 1 {name=l71 sig_type=std_logic lab=gn}
N 1280 730 1280 750 {lab=vtune}
C {lab_pin.sym} 1280 750 0 1 {name=l72 sig_type=std_logic lab=vtune}
N 1240 720 1220 720 {lab=vss}
C {lab_pin.sym} 1220 720 0 0 {name=l73 sig_type=std_logic lab=vss}
C {lo4band_cap_var.sym} 1280 840 0 0 {name=CV7N model=cap_var_lvt W=4.86 L=0.18 VM=19 spiceprefix=X}
N 1280 810 1280 790 {lab=gn}
C {lab_pin.sym} 1280 790 0 1 {name=l74 sig_type=std_logic lab=gn}
N 1280 870 1280 890 {lab=vtune}
C {lab_pin.sym} 1280 890 0 1 {name=l75 sig_type=std_logic lab=vtune}
N 1240 860 1220 860 {lab=vss}
C {lab_pin.sym} 1220 860 0 0 {name=l76 sig_type=std_logic lab=vss}
C {lo4band_cap_var.sym} 1280 980 0 0 {name=CV8N model=cap_var_lvt W=4.86 L=0.18 VM=19 spiceprefix=X}
N 1280 950 1280 930 {lab=gn}
C {lab_pin.sym} 1280 930 0 1 {name=l77 sig_type=std_logic lab=gn}
N 1280 1010 1280 1030 {lab=vtune}
C {lab_pin.sym} 1280 1030 0 1 {name=l78 sig_type=std_logic lab=vtune}
N 1240 1000 1220 1000 {lab=vss}
C {lab_pin.sym} 1220 1000 0 0 {name=l79 sig_type=std_logic lab=vss}
C {lo4band_cap_var.sym} 1280 1120 0 0 {name=CV9N model=cap_var_lvt W=4.86 L=0.18 VM=19 spiceprefix=X}
N 1280 1090 1280 1070 {lab=gn}
C {lab_pin.sym} 1280 1070 0 1 {name=l80 sig_type=std_logic lab=gn}
N 1280 1150 1280 1170 {lab=vtune}
C {lab_pin.sym} 1280 1170 0 1 {name=l81 sig_type=std_logic lab=vtune}
N 1240 1140 1220 1140 {lab=vss}
C {lab_pin.sym} 1220 1140 0 0 {name=l82 sig_type=std_logic lab=vss}
T {bias, outn} 1540 -110 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1600 0 0 0 {name=RG1N W=0.35 L=33.91 model=res_xhigh_po spiceprefix=X mult=1}
N 1600 -30 1600 -50 {lab=gn}
C {lab_pin.sym} 1600 -50 0 1 {name=l83 sig_type=std_logic lab=gn}
N 1600 30 1600 50 {lab=gn1}
C {lab_pin.sym} 1600 50 0 1 {name=l84 sig_type=std_logic lab=gn1}
N 1580 0 1560 0 {lab=vss}
C {lab_pin.sym} 1560 0 0 0 {name=l85 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 1600 140 0 0 {name=RG2N W=0.35 L=33.91 model=res_xhigh_po spiceprefix=X mult=1}
N 1600 110 1600 90 {lab=gn1}
C {lab_pin.sym} 1600 90 0 1 {name=l86 sig_type=std_logic lab=gn1}
N 1600 170 1600 190 {lab=gn2}
C {lab_pin.sym} 1600 190 0 1 {name=l87 sig_type=std_logic lab=gn2}
N 1580 140 1560 140 {lab=vss}
C {lab_pin.sym} 1560 140 0 0 {name=l88 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 1600 280 0 0 {name=RG3N W=0.35 L=33.91 model=res_xhigh_po spiceprefix=X mult=1}
N 1600 250 1600 230 {lab=gn2}
C {lab_pin.sym} 1600 230 0 1 {name=l89 sig_type=std_logic lab=gn2}
N 1600 310 1600 330 {lab=gn3}
C {lab_pin.sym} 1600 330 0 1 {name=l90 sig_type=std_logic lab=gn3}
N 1580 280 1560 280 {lab=vss}
C {lab_pin.sym} 1560 280 0 0 {name=l91 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 1600 420 0 0 {name=RG4N W=0.35 L=33.91 model=res_xhigh_po spiceprefix=X mult=1}
N 1600 390 1600 370 {lab=gn3}
C {lab_pin.sym} 1600 370 0 1 {name=l92 sig_type=std_logic lab=gn3}
N 1600 450 1600 470 {lab=vbias}
C {lab_pin.sym} 1600 470 0 1 {name=l93 sig_type=std_logic lab=vbias}
N 1580 420 1560 420 {lab=vss}
C {lab_pin.sym} 1560 420 0 0 {name=l94 sig_type=std_logic lab=vss}
