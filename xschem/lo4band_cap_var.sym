v {xschem version=3.4.7 file_version=1.2 * Written by DECOR (::decor::xschem::write_cells) from the sizes. Write it again instead of editing it.
}
G {}
K {type=primitive
format="@spiceprefix@name @pinlist sky130_fd_pr__cap_var_lvt W=@W L=@L VM=@VM"
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__cap_var_lvt W=@W L=@L m=@VM"
template="name=C1 model=cap_var_lvt W=5 L=0.18 VM=1 spiceprefix=X"
}
V {}
S {}
E {}
L 4 0 -30 0 -5 {}
L 4 -10 -5 10 -5 {}
L 4 -10 5 10 5 {}
L 4 0 5 0 30 {}
L 4 -40 20 -10 20 {}
L 4 -10 20 -10 12 {}
B 5 -2.5 -32.5 2.5 -27.5 {name=c0 dir=inout}
B 5 -2.5 27.5 2.5 32.5 {name=c1 dir=inout}
B 5 -42.5 17.5 -37.5 22.5 {name=b dir=inout}
T {@name} 15 -28.75 0 0 0.2 0.2 {}
T {cap_var_lvt} 15 -11.25 0 0 0.2 0.2 {}
T {@W / @L x @VM} 15 6.25 0 0 0.2 0.2 {layer=13}
