v {xschem version=3.4.7 file_version=1.2 * Written by DECOR (::decor::xschem::write_cells) from the sizes. Write it again instead of editing it.
}
G {}
K {}
V {}
S {}
E {}
T {lo4band spiral} -400 -380 0 0 0.6 0.6 {}
T {LVS view of the met5 spiral: the resistor marker at the trace's midpoint, which Magic
extracts as one res_generic_m5. Simulations use the ladder model instead. Written by DECOR from the sizes.} -400 -330 0 0 0.3 0.3 {}
C {iopin.sym} -400 -160 0 0 {name=p1 lab=p}
C {iopin.sym} -400 -120 0 0 {name=p2 lab=n}
T {marker} -60 -110 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_generic_m5.sym} 0 0 0 0 {name=RMARKER W=20 L=20 model=res_generic_m5 mult=1}
N 0 -30 0 -50 {lab=p}
C {lab_pin.sym} 0 -50 0 1 {name=l1 sig_type=std_logic lab=p}
N 0 30 0 50 {lab=n}
C {lab_pin.sym} 0 50 0 1 {name=l2 sig_type=std_logic lab=n}
