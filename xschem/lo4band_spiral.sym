v {xschem version=3.4.7 file_version=1.2 * Written by DECOR (::decor::xschem::write_cells) from the sizes. Write it again instead of editing it.
}
G {}
K {type=subcircuit
format="@name @pinlist lo4band_spiral_ladder temp=\{spiral_temp\} freq=\{spiral_freq\}"
lvs_format="@name @pinlist @symname"
spice_sym_def="tcleval([expr \{$lvs_netlist ? \{.subckt lo4band_spiral p n
RMARKER p n sky130_fd_pr__res_generic_m5 W=20 L=20 m=1
.ends\} : \{.include lo4band_spiral_ladder.spice\}\}])"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -60 120 -60 {}
L 4 120 -60 120 60 {}
L 4 120 60 -120 60 {}
L 4 -120 60 -120 -60 {}
L 7 0 -80 0 -60 {}
L 7 0 60 0 80 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=p dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=n dir=inout}
T {p} 5 -57 0 0 0.2 0.2 {}
T {n} 5 43 0 0 0.2 0.2 {}
T {met5 spiral} 0 -30 0 0 0.25 0.25 {hcenter=true}
T {@symname} 0 -5 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 15 0 0 0.25 0.25 {hcenter=true}
